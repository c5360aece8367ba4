/* One made-up inverter whose delay grid has 3 slews and 4 loads. */
library ("kiln_two_axes__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.75;
    default_max_transition : 1.25;
    lu_table_template ("delay_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.2, 1.5");
        index_2 ("0.0005, 0.003, 0.02, 0.13");
    }
    cell ("test_inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.0005, 0.003, 0.02, 0.13");
                    values ("0.021, 0.035, 0.12, 0.71", \
                        "0.052, 0.068, 0.15, 0.74", \
                        "0.21, 0.25, 0.36, 0.95");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.0005, 0.003, 0.02, 0.13");
                    values ("0.017, 0.026, 0.081, 0.44", \
                        "0.047, 0.059, 0.12, 0.48", \
                        "0.19, 0.22, 0.31, 0.68");
                }
            }
        }
    }
}
