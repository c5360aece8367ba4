// Transparent latch that no combinational library can implement
module latch (
    input  wire enable,
    input  wire data,
    output reg  q
);

    always @*
        if (enable)
            q = data;

endmodule
