/* A small corner header for the reader's tests: 3 by 3 grids and a driver whose rows are not proportional. */
library (header_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  default_max_transition : 40;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000, 2000");
    index_2 ("0, 1, 2");
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "case:rise";
    index_1 ("10, 20, 40");
    index_2 ("0, 0.1, 0.5, 0.9, 1");
    values ( \
      "0, 1, 6, 11, 14", \
      "0, 3, 13, 23, 27", \
      "0, 5, 24, 45, 60" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "case:fall";
    index_1 ("10, 20, 40");
    index_2 ("0, 0.1, 0.5, 0.9, 1");
    values ( \
      "0, 1, 6, 11, 14", \
      "0, 3, 13, 23, 27", \
      "0, 5, 24, 45, 60" \
    );
  }
  cell (unused) {
    area : 1;
  }
}
