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
      capacitance : 0.00133115502;
      rise_capacitance : 0.001331156035;
      fall_capacitance : 0.001331154004;
    }
    pin ("GATE_N") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001331156919;
      rise_capacitance : 0.001331156919;
      fall_capacitance : 0.001331156919;
      clock : "true";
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
          values ("0.2124948177, 0.2190776388, 0.2330915087, 0.2647970291, 0.339700134, 0.5188924999, 0.9507732469", \
                  "0.2167213422, 0.2233037086, 0.2373165352, 0.2690277672, 0.343914233, 0.5230956025, 0.9549879943", \
                  "0.2255698066, 0.2321529852, 0.2461646358, 0.2778768389, 0.3527760592, 0.5319723749, 0.9638409519", \
                  "0.2380030744, 0.2445855483, 0.2585976389, 0.2903098954, 0.3652014416, 0.5443898117, 0.9762615583", \
                  "0.2523634356, 0.2589474114, 0.272961511, 0.3046677399, 0.3795731989, 0.5587720033, 0.9906411623", \
                  "0.2616974519, 0.2682814361, 0.2822936088, 0.3140049139, 0.3889046596, 0.5680644433, 0.9999681158", \
                  "0.246644516, 0.25322901, 0.2672432133, 0.2989463381, 0.3738495032, 0.5530438085, 0.9849249534");
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01504264751, 0.02185975492, 0.03880311042, 0.08147823785, 0.1864450997, 0.4406079881, 1.055564657", \
                  "0.0150542624, 0.02185509404, 0.03881150178, 0.08144943143, 0.1864109909, 0.4406673485, 1.055576664", \
                  "0.01505833896, 0.02183712815, 0.03879732207, 0.08149428487, 0.1863309063, 0.4405869067, 1.055602682", \
                  "0.01505588039, 0.02185314681, 0.03881044286, 0.08146722547, 0.186370929, 0.4406502301, 1.05559472", \
                  "0.01504795993, 0.02186453449, 0.03879382158, 0.08150137918, 0.1864036516, 0.4404986546, 1.055598183", \
                  "0.01506216128, 0.0218435444, 0.03879580568, 0.08149777763, 0.1863446578, 0.4406207284, 1.055604762", \
                  "0.01505104734, 0.02186811819, 0.03880517173, 0.08148565868, 0.1864439862, 0.4405945968, 1.055536412");
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.1394860173, 0.1442967706, 0.153140909, 0.1696417544, 0.2036131708, 0.2818808748, 0.4702697374", \
                  "0.1447580301, 0.1495697825, 0.158413314, 0.1749149447, 0.2088857785, 0.2871496534, 0.4755624396", \
                  "0.1582719303, 0.163083019, 0.1719266658, 0.188427998, 0.2223975008, 0.3006632818, 0.4890716766", \
                  "0.1877717883, 0.1925826008, 0.2014264261, 0.217927635, 0.2518981994, 0.3301650732, 0.5185670561", \
                  "0.2374733859, 0.2422847128, 0.2511308483, 0.2676361226, 0.3016109945, 0.3798761026, 0.5682897223", \
                  "0.3187971558, 0.3236133945, 0.3324622049, 0.3489728671, 0.3829516968, 0.461216973, 0.6496341753", \
                  "0.4573103233, 0.4621339989, 0.4709929269, 0.4875207991, 0.5215180325, 0.5997948184, 0.788204173");
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01065296938, 0.01397165262, 0.02118296573, 0.03764374014, 0.07783744415, 0.1787781794, 0.4263417324", \
                  "0.01065535508, 0.01397292517, 0.0211870751, 0.03764972844, 0.0778094799, 0.1786980116, 0.426219977", \
                  "0.0106563252, 0.01396974497, 0.02118813986, 0.03765276988, 0.07781118087, 0.1787513129, 0.4262971859", \
                  "0.01065615055, 0.01397056487, 0.02118826688, 0.03764983709, 0.07782516526, 0.1787682047, 0.4263297607", \
                  "0.01066760265, 0.01398348772, 0.02120266692, 0.03766200368, 0.07781052579, 0.178692819, 0.4262172383", \
                  "0.01068958895, 0.01400357175, 0.02121651235, 0.03767391601, 0.07780069722, 0.1786627229, 0.4262126977", \
                  "0.01074245454, 0.01405656101, 0.02126645576, 0.03769438438, 0.07785616865, 0.1787464331, 0.4262764182");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : "falling_edge";
        timing_sense : "non_unate";
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.2330985656, 0.2396808249, 0.2536937011, 0.2854054031, 0.3602926671, 0.5394737658, 0.9713653268", \
                  "0.2382937798, 0.2448760945, 0.2588886137, 0.2906009771, 0.3654906658, 0.5446756286, 0.9765573783", \
                  "0.251562029, 0.2581449829, 0.2721585576, 0.3038636129, 0.3787711827, 0.5579678805, 0.9898409117", \
                  "0.2819550244, 0.288537321, 0.3025499074, 0.3342621776, 0.4091514018, 0.588335582, 1.02021909", \
                  "0.335289868, 0.3418719021, 0.3558848271, 0.3875976486, 0.4624866872, 0.6416686573, 1.073555133", \
                  "0.4213150521, 0.427896763, 0.4419111532, 0.4736195982, 0.5485158114, 0.7277186603, 1.159589949", \
                  "0.5635813894, 0.5701604666, 0.5841762652, 0.6158929294, 0.690796389, 0.8699723698, 1.301832676");
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01505323332, 0.02185427649, 0.0388110277, 0.08144968143, 0.1864103626, 0.4406673937, 1.055577115", \
                  "0.01505394877, 0.02185345819, 0.03881052615, 0.08145860115, 0.1863957861, 0.4406612999, 1.055587452", \
                  "0.01504435795, 0.02185727581, 0.0387909177, 0.08149477468, 0.1864313551, 0.4405547318, 1.055583673", \
                  "0.01505369071, 0.02185355402, 0.03881057464, 0.08145686081, 0.1863988984, 0.4406630082, 1.055585496", \
                  "0.01505086789, 0.02185206944, 0.0388097479, 0.08145246431, 0.1864054525, 0.4406664278, 1.055581015", \
                  "0.01503146779, 0.02185116803, 0.03879735018, 0.08147848783, 0.1863518419, 0.4406031306, 1.055551537", \
                  "0.01501061476, 0.02183059715, 0.03879092006, 0.08145946111, 0.1864437428, 0.4406369351, 1.055584847");
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.1476704753, 0.1525785005, 0.1614935082, 0.1780381499, 0.2120250934, 0.2902909979, 0.4786935647", \
                  "0.1528928796, 0.1578013449, 0.1667166024, 0.1832603863, 0.2172493793, 0.2955161808, 0.4839122259", \
                  "0.1661867641, 0.1710944014, 0.1800096115, 0.1965543997, 0.2305413261, 0.3088032346, 0.4972163812", \
                  "0.1976371428, 0.2025456615, 0.2114609876, 0.2280055337, 0.2619942965, 0.340258577, 0.5286671163", \
                  "0.258147818, 0.2630598783, 0.2719797455, 0.2885308407, 0.3225273387, 0.4007968236, 0.5891967288", \
                  "0.3573589588, 0.3622781344, 0.3712041832, 0.387769919, 0.4217828255, 0.5000542371, 0.6884664218", \
                  "0.5192717638, 0.5242094125, 0.5331588125, 0.5497606705, 0.5838105501, 0.6621073934, 0.8505091632");
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.6507428163, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01095104209, 0.01423978073, 0.02136642899, 0.03773604702, 0.07785210449, 0.1787660716, 0.4263182332", \
                  "0.01095014851, 0.01424110467, 0.02136005813, 0.03773707804, 0.07786970757, 0.1787706907, 0.4263214595", \
                  "0.0109513116, 0.01424129772, 0.02136382165, 0.03774374948, 0.07782326868, 0.1787229455, 0.4262322921", \
                  "0.01095135311, 0.0142391044, 0.02136561318, 0.03772931512, 0.07785273493, 0.1787193271, 0.4262434612", \
                  "0.01097869257, 0.01426790172, 0.02138919132, 0.03775662977, 0.07787846566, 0.1787672494, 0.4263095024", \
                  "0.01103181538, 0.01432008954, 0.0214383485, 0.03780043384, 0.07789258812, 0.17870669, 0.4262880191", \
                  "0.01115815664, 0.01444811145, 0.02154784416, 0.0378747938, 0.07794052053, 0.1788017561, 0.4263414455");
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
      capacitance : 0.002631692985;
      rise_capacitance : 0.002638666641;
      fall_capacitance : 0.002624719328;
      clock : "true";
      clock_gate_clock_pin : "true";
    }
    pin ("GATE") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001280811808;
      rise_capacitance : 0.00128720733;
      fall_capacitance : 0.001274416286;
      clock_gate_enable_pin : "true";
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
          values ("0.0614778506, 0.06882114114, 0.08384835565, 0.1162938816, 0.1911959216, 0.3701675198, 0.8019216592", \
                  "0.0652012265, 0.07254537837, 0.08756234153, 0.119997194, 0.1949275948, 0.3739171291, 0.8056620964", \
                  "0.07309597721, 0.08042497999, 0.09538632746, 0.1277501242, 0.2027134469, 0.3818073584, 0.8135808736", \
                  "0.08964332512, 0.09717596376, 0.1123305781, 0.1446798143, 0.219676385, 0.3988986039, 0.830802438", \
                  "0.1149879068, 0.1231376944, 0.1389524721, 0.1718139029, 0.247173305, 0.4265325622, 0.8585631559", \
                  "0.1321451474, 0.1411378543, 0.1578330331, 0.1912123271, 0.2665285358, 0.4462802041, 0.8783643777", \
                  "0.1423998781, 0.1523241444, 0.1700280866, 0.2040385884, 0.2793949715, 0.4590965327, 0.8914400573", \
                  "0.1522612613, 0.1641533656, 0.184476344, 0.2203416132, 0.2960047474, 0.4755468215, 0.9082203572", \
                  "0.1517640109, 0.1652644705, 0.1881203694, 0.226299509, 0.3026381699, 0.4820339931, 0.9145904812");
        }
        rise_transition ("delay_template_9x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.4665268125, 0.6507428163, 1.075371408, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01657152871, 0.02371370498, 0.04067857381, 0.08279256989, 0.187425605, 0.4417846365, 1.056771223", \
                  "0.01658153061, 0.02372169511, 0.04065914344, 0.08284664994, 0.1873580984, 0.441782049, 1.056777599", \
                  "0.01663062418, 0.02374356285, 0.04071096245, 0.08286099467, 0.1874585915, 0.4416388049, 1.056776155", \
                  "0.01759511072, 0.02470051161, 0.0413757909, 0.08310264085, 0.1873577179, 0.4417415971, 1.056724262", \
                  "0.02029152549, 0.02718967356, 0.04348376458, 0.08447847862, 0.1881167662, 0.4417833001, 1.056764667", \
                  "0.02371449754, 0.03038143, 0.04596248194, 0.08579787958, 0.1887173438, 0.4422358942, 1.056791298", \
                  "0.02699588776, 0.03366481632, 0.04867706407, 0.08731706363, 0.1890515867, 0.4426643359, 1.057087884", \
                  "0.03352733235, 0.0408169441, 0.05533558832, 0.0914249857, 0.1903915501, 0.4429188586, 1.057575864", \
                  "0.03893353922, 0.04702272252, 0.06194592837, 0.09621198438, 0.1921701552, 0.4433831999, 1.057949971");
        }
        cell_fall ("delay_template_9x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.4665268125, 0.6507428163, 1.075371408, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.06506464215, 0.07001367339, 0.07910664746, 0.09597627358, 0.1303200481, 0.2088201546, 0.3973663427", \
                  "0.07056320762, 0.07550802396, 0.08459958971, 0.1014757689, 0.1358248693, 0.2143320199, 0.4028722861", \
                  "0.08395769901, 0.0888820102, 0.09794348339, 0.1148186031, 0.149189201, 0.2277123956, 0.4162591904", \
                  "0.1157757684, 0.1206649213, 0.1296918858, 0.1465946877, 0.1810402707, 0.2596300235, 0.4482043704", \
                  "0.1768855673, 0.1827857515, 0.1929661002, 0.211000902, 0.2464000294, 0.3251860376, 0.5137698261", \
                  "0.2300417076, 0.2370858857, 0.2488729726, 0.2684064643, 0.3048833336, 0.3844848391, 0.5731772856", \
                  "0.2742933615, 0.2822851466, 0.295523669, 0.3166579146, 0.3542428098, 0.4341074119, 0.6232819244", \
                  "0.3590974734, 0.3687731309, 0.3846939394, 0.409331195, 0.4496202251, 0.5304322389, 0.7195418449", \
                  "0.4311534742, 0.4420811081, 0.4600703799, 0.4876286171, 0.5307464116, 0.6127382584, 0.8016894621");
        }
        fall_transition ("delay_template_9x7") {
          index_1 ("0.01, 0.023050581, 0.05313292846, 0.1224744871, 0.2823108087, 0.4665268125, 0.6507428163, 1.075371408, 1.5");
          index_2 ("0.0005, 0.001209135588, 0.002924017738, 0.007071067812, 0.01709975947, 0.04135185542, 0.1");
          values ("0.01168506351, 0.01502064034, 0.02228923076, 0.03881386964, 0.07897330987, 0.1797133939, 0.4271279803", \
                  "0.01168555627, 0.01501870939, 0.0222922927, 0.03882836009, 0.07895147909, 0.1797644782, 0.4272311273", \
                  "0.01168402465, 0.01503449641, 0.02231882636, 0.03883260609, 0.07898283785, 0.1797372073, 0.4272301679", \
                  "0.01186783065, 0.01521344978, 0.02248671296, 0.03894271884, 0.07896897663, 0.1797966617, 0.4273052606", \
                  "0.01619875424, 0.01940013825, 0.02611306545, 0.04176251701, 0.08063156192, 0.1801396709, 0.4273404274", \
                  "0.02066689128, 0.02417376525, 0.03074569715, 0.04548041832, 0.0831670638, 0.181651168, 0.4275560288", \
                  "0.02446002797, 0.02831473861, 0.0351226022, 0.04927262276, 0.08557188563, 0.182860553, 0.4284086699", \
                  "0.03152681767, 0.03610542911, 0.04370752447, 0.05758017934, 0.09132390077, 0.1850754467, 0.4295652995", \
                  "0.03715038182, 0.04231464126, 0.05067108314, 0.06502176069, 0.09712190939, 0.1877359094, 0.4301665788");
        }
      }
    }
  }
}
