/* Hand-written header for the reader tests.
   The waveform table is deliberately not a straight ramp. */
library ("taildelay_cases") {
  define(driver_model, library, string);
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit "1ps";
  voltage_unit : "1mV";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1ohm";
  capacitive_load_unit (1, "ff");
  default_max_transition : 1200;
  default_fanout_load : 1;
  default_operating_conditions : "case_typical";
  operating_conditions ("case_typical") {
    voltage : 1.7;
    process : 1;
    temperature : 30;
    tree_type : "balanced_tree";
  }
  lu_table_template ("wave_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("wave_template") {
    index_1 ("20, 200, 1000");
    index_2 ("0, 0.5, 1");
    driver_waveform_name : "bent";
    values ("1, 18, 36", \
            "4, 170, 345", /* middle row */ \
            "10, 900, 1750");
  }
  voltage_map ("VPWR", 1.7);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.7);
  voltage_map ("VNB", 0);
  driver_model : "ramp";
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 30;
  nom_voltage : 1.7;
  output_threshold_pct_fall : 40;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 70;

  cell ("case_cell") {
    this body is not Liberty and must never be parsed {{{
  }
}
