/* Variation case for OpenSTA: a buffer and a D flop with ocv_sigma tables on every delay, slew and constraint table. */
library ("pocv_case") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");

  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;

  /* Constraint tables get their own template, because OpenSTA warns (1251) on a check table with delay axes. */
  lu_table_template ("delay_template_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("constraint_template_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }

  cell ("pocv_buf") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.060, 0.180", \
                  "0.110, 0.230");
        }
        cell_fall ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.050, 0.150", \
                  "0.100, 0.200");
        }
        rise_transition ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.030, 0.250", \
                  "0.060, 0.280");
        }
        fall_transition ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.025, 0.200", \
                  "0.050, 0.230");
        }
        ocv_sigma_cell_rise ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.020, 0.020", \
                  "0.020, 0.020");
        }
        ocv_sigma_cell_rise ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.030, 0.030", \
                  "0.030, 0.030");
        }
        ocv_sigma_cell_fall ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.020, 0.020", \
                  "0.020, 0.020");
        }
        ocv_sigma_cell_fall ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.030, 0.030", \
                  "0.030, 0.030");
        }
        ocv_sigma_rise_transition ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
        ocv_sigma_rise_transition ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.003, 0.003", \
                  "0.003, 0.003");
        }
        ocv_sigma_fall_transition ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
        ocv_sigma_fall_transition ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.003, 0.003", \
                  "0.003, 0.003");
        }
      }
    }
  }

  cell ("pocv_dff") {
    area : 20;
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.080, 0.140", \
                  "0.060, 0.120");
        }
        fall_constraint ("constraint_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.070, 0.130", \
                  "0.050, 0.110");
        }
        ocv_sigma_rise_constraint ("constraint_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
        ocv_sigma_rise_constraint ("constraint_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
        ocv_sigma_fall_constraint ("constraint_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
        ocv_sigma_fall_constraint ("constraint_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.020, -0.060", \
                  "0.010, -0.030");
        }
        fall_constraint ("constraint_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.010, -0.050", \
                  "0.020, -0.020");
        }
        ocv_sigma_rise_constraint ("constraint_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
        ocv_sigma_rise_constraint ("constraint_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
        ocv_sigma_fall_constraint ("constraint_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
        ocv_sigma_fall_constraint ("constraint_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.000, 0.000", \
                  "0.000, 0.000");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.250, 0.370", \
                  "0.290, 0.410");
        }
        cell_fall ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.230, 0.330", \
                  "0.270, 0.370");
        }
        rise_transition ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.040, 0.260", \
                  "0.040, 0.260");
        }
        fall_transition ("delay_template_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.035, 0.210", \
                  "0.035, 0.210");
        }
        ocv_sigma_cell_rise ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.008, 0.008", \
                  "0.008, 0.008");
        }
        ocv_sigma_cell_rise ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.012, 0.012", \
                  "0.012, 0.012");
        }
        ocv_sigma_cell_fall ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.008, 0.008", \
                  "0.008, 0.008");
        }
        ocv_sigma_cell_fall ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.012, 0.012", \
                  "0.012, 0.012");
        }
        ocv_sigma_rise_transition ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
        ocv_sigma_rise_transition ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.003, 0.003", \
                  "0.003, 0.003");
        }
        ocv_sigma_fall_transition ("delay_template_2x2") {
          sigma_type : "early";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
        ocv_sigma_fall_transition ("delay_template_2x2") {
          sigma_type : "late";
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.003, 0.003", \
                  "0.003, 0.003");
        }
      }
    }
  }
}
