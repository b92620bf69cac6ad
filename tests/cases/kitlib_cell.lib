/* A made-up kit Liberty for the table reader's tests; its numbers are not from any simulation */
library (kitlib_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4, 8");
  }
  cell (TESTx1_ASAP7_75t_R) {
area : 0.1
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4, 8");
          values ( \
            "5, 7, 11, 19", \
            "6, 9, 14, 25", \
            "9, 13, 21, 37" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4, 8");
          values ( \
            "8, 12, 20, 36", \
            "9, 13, 21, 37", \
            "12, 16, 24, 40" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "4, 6, 10, 18", \
            "5, 8, 13, 24", \
            "8, 12, 20, 36" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4, 8");
          values ( \
            "7, 11, 19, 35", \
            "8, 12, 20, 36", \
            "11, 15, 23, 39" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
