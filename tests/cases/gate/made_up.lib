/* Made-up library for the unit tests of kiln three-state: no value below comes from a simulation. */
library ("made_up") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 0.75;
    cell ("made_up__ebufn_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.0028;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!TE_B";
                cell_rise ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0600, 0.9600, 1.8600", \
                        "0.0800, 0.9810, 1.8820", \
                        "0.1000, 1.0020, 1.9040");
                }
                rise_transition ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0250, 1.1250, 2.2250", \
                        "0.0350, 1.1360, 2.2370", \
                        "0.0450, 1.1470, 2.2490");
                }
                cell_fall ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0800, 0.6800, 1.2800", \
                        "0.1100, 0.7110, 1.3120", \
                        "0.1400, 0.7420, 1.3440");
                }
                fall_transition ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0170, 0.5170, 1.0170", \
                        "0.0250, 0.5260, 1.0270", \
                        "0.0330, 0.5350, 1.0370");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0360, 0.9360, 1.8360", \
                        "0.0560, 0.9570, 1.8580", \
                        "0.0760, 0.9780, 1.8800");
                }
                rise_transition ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0240, 1.1240, 2.2240", \
                        "0.0340, 1.1350, 2.2360", \
                        "0.0440, 1.1460, 2.2480");
                }
                cell_fall ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0520, 0.5520, 1.0520", \
                        "0.0770, 0.5780, 1.0790", \
                        "0.1020, 0.6040, 1.1060");
                }
                fall_transition ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.006, 0.02");
                    values ("0.0110, 0.5110, 1.0110", \
                        "0.0190, 0.5200, 1.0210", \
                        "0.0270, 0.5290, 1.0310");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.02");
                    values ("0.0300, 0.0300", \
                        "0.0450, 0.0460", \
                        "0.0600, 0.0620");
                }
                cell_fall ("made_up") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.003, 0.02");
                    values ("0.0340, 0.0340", \
                        "-0.0260, -0.0250", \
                        "-0.0860, -0.0840");
                }
            }
        }
    }
}
