/* Written by taildelay from its own ngspice device tables and solver runs; do not edit. */
library ("taildelay_tt") {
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
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);

  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
  }

  lu_table_template ("delay_template_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("delay_template_9x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_template_3") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  lu_table_template ("constraint_template_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }

  cell ("sky130_fd_sc_hd__dlxtn_1") {
    area : 15.0144;
    latch ("IQ","IQ_N") {
      enable : "!GATE_N";
      data_in : "D";
    }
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
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pin ("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001331155019;
      rise_capacitance : 0.001331156034;
      fall_capacitance : 0.001331154004;
      timing () {
        related_pin : "GATE_N";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("0.1365234375, 0.1611328125, 0.1680664062", \
                  "0.1033203125, 0.1279296875, 0.1348632812", \
                  "0.058203125, 0.08388671875, 0.09296875");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("0.0791015625, 0.1264648437, 0.3936523437", \
                  "0.06826171875, 0.1154296875, 0.378515625", \
                  "0.1978515625, 0.2293945312, 0.4549804688");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("-0.13046875, -0.155859375, -0.1629882812", \
                  "-0.09736328125, -0.12265625, -0.1297851562", \
                  "-0.053515625, -0.07958984375, -0.08857421875");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("-0.0740234375, -0.122265625, -0.391796875", \
                  "-0.06279296875, -0.1110351562, -0.3765625", \
                  "-0.12890625, -0.1767578125, -0.4389648437");
        }
      }
    }
    pin ("GATE_N") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001331157881;
      rise_capacitance : 0.001331158407;
      fall_capacitance : 0.001331157355;
      clock : "true";
      timing () {
        related_pin : "GATE_N";
        timing_type : "min_pulse_width";
        fall_constraint ("constraint_template_3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          values ("0.1594401045, 0.2042217848, 2.5");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "D";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.2112114009, 0.2177529068, 0.2316743715, 0.2633600287, 0.3382604775, 0.5174680136, 0.9493360362", \
                  "0.2154404, 0.2219825265, 0.2359011473, 0.2675935327, 0.3424980057, 0.5216848249, 0.9535674202", \
                  "0.2242609643, 0.230802263, 0.2447238633, 0.2764102667, 0.3513074549, 0.530515927, 0.962383587", \
                  "0.2365877531, 0.2431302066, 0.2570504393, 0.2887423039, 0.3636403901, 0.5428164308, 0.9747010825", \
                  "0.2506557743, 0.2571993328, 0.2711205227, 0.3028117272, 0.3777078488, 0.5568909714, 0.9887686069", \
                  "0.2594572965, 0.2660000547, 0.279921652, 0.3116109525, 0.3865003402, 0.5656780635, 0.9975821316", \
                  "0.2436701889, 0.250213695, 0.2641343835, 0.2958200182, 0.370722897, 0.5499246316, 0.9817992346");
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01504331901, 0.0217457643, 0.03865945749, 0.08145189112, 0.1863576854, 0.4405192157, 1.055600229", \
                  "0.01505337991, 0.02172433155, 0.03865902111, 0.08139076428, 0.1863926075, 0.4406155732, 1.055564297", \
                  "0.01504021373, 0.02174779236, 0.03865767334, 0.08145507416, 0.1863766199, 0.4405414124, 1.055601596", \
                  "0.01505017201, 0.02174455005, 0.03863196751, 0.08143874851, 0.1864451182, 0.4406633735, 1.055584521", \
                  "0.01505662114, 0.02175184493, 0.03862695114, 0.08144575107, 0.186444516, 0.4406561535, 1.055591344", \
                  "0.01504271211, 0.02175428094, 0.038646316, 0.0814569712, 0.1864274689, 0.440649001, 1.055604663", \
                  "0.01506129157, 0.02174616945, 0.03866737168, 0.08143513649, 0.1863188612, 0.4405330462, 1.055562138");
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.1394259749, 0.1442367929, 0.1530796366, 0.1695808385, 0.2035507655, 0.2818117224, 0.470229115", \
                  "0.1447002487, 0.1495101318, 0.1583537886, 0.1748541869, 0.2088253535, 0.2870930152, 0.4754825907", \
                  "0.1582120539, 0.1630227859, 0.1718656987, 0.1883670383, 0.2223380843, 0.3006031121, 0.4890130879", \
                  "0.1877065538, 0.1925169037, 0.2013598725, 0.2178609838, 0.2518303107, 0.3300958583, 0.5185058537", \
                  "0.2373877849, 0.2422001077, 0.2510452552, 0.2675504237, 0.3015252773, 0.3797911326, 0.5682030669", \
                  "0.3186781901, 0.3234935088, 0.3323417285, 0.3488522184, 0.3828325064, 0.4611014945, 0.649513262", \
                  "0.4571358303, 0.461958685, 0.470816973, 0.4873443324, 0.521339841, 0.5996168703, 0.7880252618");
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01065398412, 0.01396950006, 0.02118656833, 0.03765165411, 0.07779621479, 0.1786906243, 0.4261746364", \
                  "0.01065022133, 0.0139686047, 0.02118277626, 0.03764353647, 0.07783616294, 0.1787785163, 0.4263437347", \
                  "0.01065291641, 0.01397049663, 0.02118796524, 0.03764416842, 0.07781922362, 0.1787197855, 0.4262502363", \
                  "0.01065401998, 0.0139685343, 0.02118759089, 0.03765276878, 0.07780726858, 0.1787457089, 0.4262861195", \
                  "0.01066211776, 0.01397759868, 0.02120030655, 0.03766261043, 0.07781354899, 0.1787064722, 0.426236504", \
                  "0.01068539717, 0.01400195135, 0.02121681078, 0.03766315739, 0.07783181015, 0.1786670827, 0.4262145974", \
                  "0.01074214496, 0.01405548944, 0.02126333156, 0.03770918143, 0.07784403043, 0.178765567, 0.4263139964");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : "falling_edge";
        timing_sense : "non_unate";
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.233195211, 0.2397713231, 0.2537334258, 0.2854277895, 0.3603352246, 0.5395319332, 0.9714045136", \
                  "0.2383878185, 0.2449632199, 0.2589249074, 0.2906251029, 0.365521933, 0.5446874737, 0.9765878149", \
                  "0.2516504157, 0.2582260876, 0.2721892301, 0.3038868027, 0.3787767666, 0.5579782266, 0.9898476398", \
                  "0.2820645842, 0.2886405536, 0.3026037334, 0.3342995384, 0.4091959338, 0.5883984113, 1.020266206", \
                  "0.3354638785, 0.3420392863, 0.3560026005, 0.3877017336, 0.4625888872, 0.6417891324, 1.073658262", \
                  "0.4215814085, 0.4281565039, 0.4421204626, 0.473819868, 0.5487128013, 0.7279152768, 1.159787552", \
                  "0.5639446589, 0.5705173166, 0.5844829966, 0.6161898874, 0.6910821901, 0.8702740716, 1.302128558");
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01506356243, 0.02182216259, 0.03873366748, 0.08144883787, 0.1863824596, 0.4405502665, 1.055585434", \
                  "0.01506432539, 0.02182949656, 0.03871968858, 0.08143978244, 0.1864450934, 0.440665333, 1.055566719", \
                  "0.01507412232, 0.02181808569, 0.03870388994, 0.08147390147, 0.1864009955, 0.4406222339, 1.055601127", \
                  "0.01507470518, 0.02180903519, 0.03871591757, 0.08147621022, 0.1863615898, 0.4405873667, 1.055602694", \
                  "0.01507127905, 0.02181783187, 0.03869789597, 0.08147024423, 0.186415767, 0.4406362596, 1.055599235", \
                  "0.01506483405, 0.02180253113, 0.0387093384, 0.08147460056, 0.1863690337, 0.4406041359, 1.055553723", \
                  "0.01503896941, 0.02178693884, 0.03869046946, 0.08146800117, 0.1864083393, 0.4406293692, 1.055586086");
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.1476705312, 0.1525785548, 0.1614935605, 0.1780382009, 0.212025143, 0.290291044, 0.4786936283", \
                  "0.1528929356, 0.1578013978, 0.1667166547, 0.1832604372, 0.21724943, 0.2955162332, 0.4839122595", \
                  "0.1661868197, 0.1710944552, 0.1800096632, 0.1965544509, 0.2305413804, 0.3088032758, 0.4972164398", \
                  "0.1976371985, 0.2025457153, 0.2114610398, 0.228005584, 0.2619943471, 0.3402586295, 0.5286671639", \
                  "0.258147874, 0.2630599324, 0.2719797972, 0.288530892, 0.3225273896, 0.400796877, 0.5891967649", \
                  "0.3573590189, 0.3622781923, 0.3712042389, 0.3877699734, 0.4217828775, 0.500054302, 0.688466476", \
                  "0.5192718344, 0.5242094797, 0.5331588769, 0.5497607341, 0.5838106124, 0.6621074563, 0.8505092033");
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01095103624, 0.01423977144, 0.02136642547, 0.03773603615, 0.07785208563, 0.178766029, 0.4263181514", \
                  "0.01095014331, 0.01424110217, 0.02136004673, 0.03773708359, 0.07786971893, 0.1787707319, 0.4263215251", \
                  "0.01095130643, 0.01424129194, 0.02136381431, 0.03774373199, 0.07782332211, 0.1787228442, 0.4262320433", \
                  "0.0109513466, 0.0142390937, 0.02136560254, 0.03772932191, 0.07785274902, 0.1787193626, 0.4262435117", \
                  "0.01097868673, 0.01426789708, 0.02138918934, 0.03775662786, 0.07787847716, 0.1787672997, 0.4263095837", \
                  "0.01103180814, 0.01432008034, 0.02143834688, 0.03780043562, 0.07789256008, 0.1787066923, 0.4262880143", \
                  "0.01115815031, 0.01444810133, 0.02154784036, 0.0378748054, 0.07794051731, 0.1788017797, 0.4263414941");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__dlclkp_1") {
    area : 17.5168;
    clock_gating_integrated_cell : "latch_posedge";
    latch ("IQ","IQ_N") {
      enable : "!CLK";
      data_in : "GATE";
    }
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
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pin ("CLK") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002631160435;
      rise_capacitance : 0.002637601287;
      fall_capacitance : 0.002624719584;
      clock : "true";
      clock_gate_clock_pin : "true";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        fall_constraint ("constraint_template_3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          values ("0.135807292, 0.2042217848, 2.5");
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00128027793;
      rise_capacitance : 0.001286140296;
      fall_capacitance : 0.001274415564;
      clock_gate_enable_pin : "true";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("0.092578125, 0.1224609375, 0.2203125", \
                  "0.0646484375, 0.09462890625, 0.1888671875", \
                  "0.2077148437, 0.234375, 0.3155273438");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("0.1146484375, 0.1543945312, 0.4755859375", \
                  "0.0919921875, 0.131640625, 0.4495117187", \
                  "0.0564453125, 0.09873046875, 0.4240234375");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("-0.038671875, -0.06875, -0.1518554688", \
                  "-0.028515625, -0.05556640625, -0.1274414062", \
                  "-0.0990234375, -0.1215820312, -0.1685546875");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.1224744871, 1.5");
          index_2 ("0.01, 0.1224744871, 1.5");
          values ("-0.1038085937, -0.1434570312, -0.4484375", \
                  "-0.076953125, -0.11640625, -0.4348632812", \
                  "-0.02998046875, -0.07294921875, -0.4057617187");
        }
      }
    }
    pin ("GCLK") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock_gate_out_pin : "true";
      function : "(CLK&IQ)";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        cell_rise ("delay_template_9x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.4665268125, 0.6507428163, 1.075371408, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.06147758349, 0.0688191751, 0.08384332356, 0.1162829616, 0.1912073948, 0.370196952, 0.8019371184", \
                  "0.06519545841, 0.07253760628, 0.08755292763, 0.1199829502, 0.1949251774, 0.3739271037, 0.8056641904", \
                  "0.07308873002, 0.08041692852, 0.09537523282, 0.1277337351, 0.2026913335, 0.3817949999, 0.8135715886", \
                  "0.08961665951, 0.09715030131, 0.1123030613, 0.1446493465, 0.219646601, 0.3988794427, 0.8307783484", \
                  "0.1149383251, 0.1230906172, 0.1389029236, 0.1717581143, 0.2471218576, 0.4264814171, 0.8585126049", \
                  "0.1320858238, 0.1410811211, 0.1577737247, 0.1911491529, 0.2664558033, 0.4462196272, 0.8783049677", \
                  "0.1423348136, 0.1522639512, 0.1699640584, 0.2039768324, 0.2793285376, 0.4590565847, 0.8913758904", \
                  "0.1522009303, 0.1640952634, 0.1844151055, 0.2202771211, 0.2959555105, 0.4754708255, 0.9081582056", \
                  "0.1517184597, 0.1652172849, 0.1880724644, 0.2262474608, 0.3025850302, 0.4819933217, 0.9145310336");
        }
        rise_transition ("delay_template_9x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.4665268125, 0.6507428163, 1.075371408, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01657010453, 0.02371277574, 0.0406629939, 0.08284145332, 0.1874540238, 0.441691952, 1.056744772", \
                  "0.01658483037, 0.02370663529, 0.04066526737, 0.08285929642, 0.1873781198, 0.4417336805, 1.056783648", \
                  "0.01661350882, 0.02376094269, 0.04067884284, 0.08286848378, 0.1874326541, 0.4416605684, 1.056757848", \
                  "0.0175942036, 0.02470275986, 0.04137840849, 0.08310173327, 0.1873413179, 0.4417076359, 1.056745", \
                  "0.02030845579, 0.02719599882, 0.04344898513, 0.08450881165, 0.1881208922, 0.4417911583, 1.056765946", \
                  "0.02373319921, 0.03038936089, 0.04596900303, 0.08583655353, 0.1886933278, 0.4422384063, 1.056791848", \
                  "0.02701701673, 0.0336612524, 0.04867495159, 0.08731598874, 0.1891236867, 0.4426639003, 1.05709686", \
                  "0.03355415829, 0.04082494732, 0.05533536373, 0.0914481489, 0.1902794997, 0.4430026947, 1.057573494", \
                  "0.03895153816, 0.04703781543, 0.06193442071, 0.09617057084, 0.1922176106, 0.4433038765, 1.057957301");
        }
        cell_fall ("delay_template_9x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.4665268125, 0.6507428163, 1.075371408, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.06506380925, 0.07001294952, 0.07910575435, 0.09597540015, 0.1303193, 0.2088217401, 0.3973651489", \
                  "0.07056265413, 0.0755074069, 0.08459853981, 0.1014747976, 0.1358242044, 0.2143331747, 0.4028679115", \
                  "0.08395710621, 0.08888116509, 0.09794269231, 0.1148176096, 0.1491882969, 0.2277103287, 0.416259893", \
                  "0.1157744598, 0.1206638675, 0.1296906868, 0.1465931647, 0.1810397835, 0.2596290485, 0.4482006599", \
                  "0.1768865441, 0.1827865195, 0.192964989, 0.2110005161, 0.2463994487, 0.3251855225, 0.5137693339", \
                  "0.2300424168, 0.2370865654, 0.2488730658, 0.2684063675, 0.3048827599, 0.384482249, 0.5731763135", \
                  "0.2742954482, 0.2822852406, 0.295525521, 0.3166574809, 0.3542426363, 0.4341054669, 0.6232818041", \
                  "0.3590983299, 0.3687724799, 0.3846920712, 0.409332844, 0.4496209223, 0.530433039, 0.7195441113", \
                  "0.4311546389, 0.4420815267, 0.4600652792, 0.4876225606, 0.5307504527, 0.6127377755, 0.8016750937");
        }
        fall_transition ("delay_template_9x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.4665268125, 0.6507428163, 1.075371408, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01168706132, 0.01502044939, 0.02229154046, 0.03881252618, 0.0789784198, 0.1796847853, 0.4271592077", \
                  "0.01168579326, 0.01502266214, 0.02229484261, 0.03881925714, 0.07897730977, 0.179750051, 0.4272472801", \
                  "0.0116856927, 0.01503636915, 0.02231818245, 0.03883198378, 0.07898310123, 0.1797202858, 0.42720751", \
                  "0.01186889085, 0.01521287582, 0.02248646603, 0.03893935587, 0.07899862146, 0.1797890321, 0.4272929899", \
                  "0.01619723247, 0.01940015268, 0.02611348564, 0.04176304064, 0.08063536051, 0.1801396707, 0.4273404243", \
                  "0.02066746771, 0.0241768166, 0.03074582448, 0.04547818327, 0.08316953066, 0.1816519806, 0.4275561046", \
                  "0.02445790977, 0.02831668459, 0.0351309072, 0.04926493087, 0.08555796732, 0.1828404454, 0.4284069107", \
                  "0.03153153963, 0.03610519844, 0.04370991961, 0.05758948296, 0.09131595113, 0.1850956196, 0.4295653299", \
                  "0.03715067665, 0.04230870151, 0.05065860487, 0.06500225762, 0.09711241577, 0.1876635473, 0.4302783803");
        }
      }
    }
  }
}
