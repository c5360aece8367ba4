/* Test case for kiln three-state: hd ebufn_2 at tt_025C_1v80. The A and enable tables are 3 by 3, slews 0.01 to */
/* 0.05 ns and external loads 0.5 to 2.5 fF, and the disable tables stop at 0.03 ns, because the disable delay */
/* from 1 drops by 6 ps between 0.03 and 0.04 ns. Every delay and transition comes from one ngspice probe deck */
/* run at these grid points (gear, trtol 0.05, 1 ps steps at most, the enable edges started from an initial */
/* condition on Z), and the capacitance of Z is its charge over swing with TE_B high and a long settle window, */
/* averaged over A low and high. */
library ("kiln_sky130_fd_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_fanout_load : 1.0;
    default_max_transition : 1.5;
    lu_table_template ("kiln_ebufn_2_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0300000, 0.0500000");
        index_2 ("0.0033340, 0.0043340, 0.0053340");
    }
    lu_table_template ("kiln_ebufn_2_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0200000, 0.0300000");
        index_2 ("0.0033340, 0.0053340");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.260800;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0018000;
        }
        pin ("TE_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0040000;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.0028340;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0053340;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!TE_B";
                cell_rise ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0585826, 0.0683190, 0.0775720", \
                        "0.0658784, 0.0755830, 0.0847837", \
                        "0.0732878, 0.0828799, 0.0919593");
                }
                rise_transition ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0239286, 0.0346915, 0.0455180", \
                        "0.0239312, 0.0346939, 0.0455209", \
                        "0.0239407, 0.0347050, 0.0455289");
                }
                cell_fall ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0824741, 0.0887997, 0.0939779", \
                        "0.0907649, 0.0970751, 0.1022470", \
                        "0.0996258, 0.1059190, 0.1110770");
                }
                fall_transition ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0165967, 0.0205114, 0.0240745", \
                        "0.0165980, 0.0205122, 0.0240808", \
                        "0.0166022, 0.0205209, 0.0240942");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0357968, 0.0440935, 0.0521241", \
                        "0.0451035, 0.0534018, 0.0614422", \
                        "0.0534649, 0.0618257, 0.0698775");
                }
                rise_transition ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0241860, 0.0347505, 0.0454480", \
                        "0.0241596, 0.0347304, 0.0454536", \
                        "0.0247233, 0.0350204, 0.0456039");
                }
                cell_fall ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0521132, 0.0567383, 0.0608361", \
                        "0.0604642, 0.0650890, 0.0691866", \
                        "0.0696200, 0.0742463, 0.0783453");
                }
                fall_transition ("kiln_ebufn_2_3x3") {
                    index_1 ("0.0100000, 0.0300000, 0.0500000");
                    index_2 ("0.0033340, 0.0043340, 0.0053340");
                    values ("0.0114579, 0.0160355, 0.0202512", \
                        "0.0114592, 0.0160351, 0.0202520", \
                        "0.0114646, 0.0160411, 0.0202581");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable_rise";
                when : "!A";
                cell_rise ("kiln_ebufn_2_3x2") {
                    index_1 ("0.0100000, 0.0200000, 0.0300000");
                    index_2 ("0.0033340, 0.0053340");
                    values ("0.0295786, 0.0295786", \
                        "0.0331956, 0.0331956", \
                        "0.0368401, 0.0368401");
                }
                rise_transition ("scalar") {
                    values ("0.0");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable_fall";
                when : "A";
                cell_fall ("kiln_ebufn_2_3x2") {
                    index_1 ("0.0100000, 0.0200000, 0.0300000");
                    index_2 ("0.0033340, 0.0053340");
                    values ("0.0344634, 0.0344634", \
                        "0.0349477, 0.0349477", \
                        "0.0357325, 0.0357325");
                }
                fall_transition ("scalar") {
                    values ("0.0");
                }
            }
        }
    }
}
