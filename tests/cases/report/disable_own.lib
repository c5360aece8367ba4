/* Made-up disable tables of test_ebufn in the form that Kiln writes them, every entry different. */
library ("kiln_test_kit__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("kiln_test_ebufn_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.2, 0.8");
        index_2 ("0.004, 0.104");
    }
    cell ("test_ebufn") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("TE_B") { direction : "input"; capacitance : 0.004; }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("kiln_test_ebufn_3x2") {
                    index_1 ("0.02, 0.2, 0.8");
                    index_2 ("0.004, 0.104");
                    values ("0.030, 0.031", "0.050, 0.053", "0.090, 0.096");
                }
                cell_fall ("kiln_test_ebufn_3x2") {
                    index_1 ("0.02, 0.2, 0.8");
                    index_2 ("0.004, 0.104");
                    values ("0.040, 0.042", "0.036, 0.035", "0.020, 0.017");
                }
            }
        }
    }
}
