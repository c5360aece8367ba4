// 4-bit magnitude comparator with a parity output over both operands
module compare4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       greater,
    output wire       equal,
    output wire       less,
    output wire       parity
);

    assign greater = a > b;
    assign equal   = a == b;
    assign less    = a < b;
    assign parity  = ^{a, b};

endmodule
