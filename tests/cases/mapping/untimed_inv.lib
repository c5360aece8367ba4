/* Test input for the mapping check: the test cells with the timing group of test__inv_1 taken out.
   The values are made up and were never characterised. */
library (mapping_test_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;

  /* abc derives its gain model from the first and second-to-last load
     points, so every table has at least three of them. */
  lu_table_template (test_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }

  cell (test__a21oi_2) {
    area : 7.5;
    pin (A1) { direction : input; capacitance : 0.0024; }
    pin (A2) { direction : input; capacitance : 0.0024; }
    pin (B1) { direction : input; capacitance : 0.0024; }
    pin (Y) {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (test_3x3) { values ("0.04, 0.09, 0.52", "0.07, 0.13, 0.57", "0.21, 0.30, 0.80"); }
        cell_fall (test_3x3) { values ("0.03, 0.07, 0.41", "0.06, 0.11, 0.46", "0.18, 0.26, 0.68"); }
        rise_transition (test_3x3) { values ("0.03, 0.12, 0.95", "0.05, 0.14, 0.96", "0.22, 0.30, 1.02"); }
        fall_transition (test_3x3) { values ("0.02, 0.09, 0.72", "0.04, 0.11, 0.73", "0.19, 0.25, 0.80"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (test_3x3) { values ("0.04, 0.09, 0.52", "0.07, 0.13, 0.57", "0.21, 0.30, 0.80"); }
        cell_fall (test_3x3) { values ("0.03, 0.07, 0.41", "0.06, 0.11, 0.46", "0.18, 0.26, 0.68"); }
        rise_transition (test_3x3) { values ("0.03, 0.12, 0.95", "0.05, 0.14, 0.96", "0.22, 0.30, 1.02"); }
        fall_transition (test_3x3) { values ("0.02, 0.09, 0.72", "0.04, 0.11, 0.73", "0.19, 0.25, 0.80"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (test_3x3) { values ("0.04, 0.09, 0.52", "0.07, 0.13, 0.57", "0.21, 0.30, 0.80"); }
        cell_fall (test_3x3) { values ("0.03, 0.07, 0.41", "0.06, 0.11, 0.46", "0.18, 0.26, 0.68"); }
        rise_transition (test_3x3) { values ("0.03, 0.12, 0.95", "0.05, 0.14, 0.96", "0.22, 0.30, 1.02"); }
        fall_transition (test_3x3) { values ("0.02, 0.09, 0.72", "0.04, 0.11, 0.73", "0.19, 0.25, 0.80"); }
      }
    }
  }

  cell (test__inv_1) {
    area : 3.75;
    pin (A) { direction : input; capacitance : 0.0024; }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }

  cell (test__nand2_1) {
    area : 3.75;
    pin (A) { direction : input; capacitance : 0.0024; }
    pin (B) { direction : input; capacitance : 0.0024; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (test_3x3) { values ("0.04, 0.09, 0.52", "0.07, 0.13, 0.57", "0.21, 0.30, 0.80"); }
        cell_fall (test_3x3) { values ("0.03, 0.07, 0.41", "0.06, 0.11, 0.46", "0.18, 0.26, 0.68"); }
        rise_transition (test_3x3) { values ("0.03, 0.12, 0.95", "0.05, 0.14, 0.96", "0.22, 0.30, 1.02"); }
        fall_transition (test_3x3) { values ("0.02, 0.09, 0.72", "0.04, 0.11, 0.73", "0.19, 0.25, 0.80"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (test_3x3) { values ("0.04, 0.09, 0.52", "0.07, 0.13, 0.57", "0.21, 0.30, 0.80"); }
        cell_fall (test_3x3) { values ("0.03, 0.07, 0.41", "0.06, 0.11, 0.46", "0.18, 0.26, 0.68"); }
        rise_transition (test_3x3) { values ("0.03, 0.12, 0.95", "0.05, 0.14, 0.96", "0.22, 0.30, 1.02"); }
        fall_transition (test_3x3) { values ("0.02, 0.09, 0.72", "0.04, 0.11, 0.73", "0.19, 0.25, 0.80"); }
      }
    }
  }

  cell (test__buf_1) {
    area : 3.75;
    pin (A) { direction : input; capacitance : 0.0024; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (test_3x3) { values ("0.04, 0.09, 0.52", "0.07, 0.13, 0.57", "0.21, 0.30, 0.80"); }
        cell_fall (test_3x3) { values ("0.03, 0.07, 0.41", "0.06, 0.11, 0.46", "0.18, 0.26, 0.68"); }
        rise_transition (test_3x3) { values ("0.03, 0.12, 0.95", "0.05, 0.14, 0.96", "0.22, 0.30, 1.02"); }
        fall_transition (test_3x3) { values ("0.02, 0.09, 0.72", "0.04, 0.11, 0.73", "0.19, 0.25, 0.80"); }
      }
    }
  }
}
