/* Two made-up three-state buffers: one disable group with both edges, and one group per edge. */
library ("test_kit__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.11, 0.65");
        index_2 ("0.009, 0.05");
    }
    cell ("test_ebufn") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("TE_B") { direction : "input"; capacitance : 0.004; }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.11, 0.65");
                    index_2 ("0.009, 0.05");
                    values ("0.5, 0.6", "0.7, 0.8");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_2x2") {
                    index_1 ("0.11, 0.65");
                    index_2 ("0.009, 0.05");
                    values ("0.050, 0.0505", "0.080, 0.0812");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.11, 0.65");
                    index_2 ("0.009, 0.05");
                    values ("0.038, 0.0383", "0.025, 0.0247");
                }
                rise_transition ("scalar") { values ("0.0"); }
                fall_transition ("scalar") { values ("0.0"); }
            }
        }
    }
    cell ("test_ebufn_split") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("TE_B") { direction : "input"; capacitance : 0.004; }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable_rise";
                when : "(!A)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.11, 0.65");
                    index_2 ("0.009, 0.05");
                    values ("0.050, 0.0505", "0.080, 0.0812");
                }
                rise_transition ("scalar") { values ("0.0"); }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable_fall";
                when : "(A)";
                cell_fall ("delay_2x2") {
                    index_1 ("0.11, 0.65");
                    index_2 ("0.009, 0.05");
                    values ("0.038, 0.0383", "0.025, 0.0247");
                }
                fall_transition ("scalar") { values ("0.0"); }
            }
        }
    }
}
