/* Written by python -m esmaj.char --corner typ_1p20V_25C --corner slow_1p08V_125C --netlists build/extracted --lef build/lef/esmaj.lef --out-dir build/lib esmaj_atmr_1 esmaj_atmrst_1 esmaj_cel2_1
   Do not edit; rebuild it with the same command. Delays, slews, energies, capacitances and
   leakage come from ngspice runs of the netlists that signoff extract writes, with the kit's
   ss models at 1.08 V and 125 C, and the kit's thresholds and index values.
   Energy is the supply energy of an edge less the standing current of the state before the
   output's 50% crossing and of the state after it, and for a rising output less the load's
   C V2. Leakage is the power from every source at the operating point of each state, which
   for a voter with one input against the others is its static contention current. */
library (esmaj_slow_1p08V_125C) {
  comment : "Esmaj radiation-hardened cells for IHP SG13G2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (esmaj_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : esmaj_slow_1p08V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (esmaj_atmr_1) {
    area : 12.7008;
    cell_leakage_power : 5.19904e+07;
    leakage_power () {
      value : 594.233;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 6.78877e+07;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 6.78877e+07;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 7.07529e+07;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 6.78877e+07;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 7.07529e+07;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 7.07529e+07;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 800.607;
      when : "A&B&C";
    }
    pin (X) {
      direction : "output";
      function : "(A&B) | (A&C) | (B&C)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0968757, 0.263059, 0.372638, 0.553544, 0.856164, 1.36021, 2.20006", \
            "0.124196, 0.290174, 0.399896, 0.580914, 0.883632, 1.38777, 2.22769", \
            "0.154545, 0.321029, 0.430698, 0.611714, 0.914457, 1.41864, 2.2586", \
            "0.200976, 0.382431, 0.491536, 0.672204, 0.974762, 1.47887, 2.31882", \
            "0.262009, 0.501758, 0.611742, 0.79112, 1.09282, 1.59643, 2.43612", \
            "0.342046, 0.694162, 0.834092, 1.02922, 1.32946, 1.83142, 2.67007", \
            "0.450335, 0.971822, 1.17551, 1.43668, 1.79265, 2.30561, 3.14117" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0437647, 0.251126, 0.400827, 0.648866, 1.06438, 1.757, 2.91139", \
            "0.0449266, 0.251198, 0.40084, 0.648875, 1.06439, 1.75699, 2.91139", \
            "0.0531671, 0.251343, 0.400832, 0.648876, 1.06438, 1.757, 2.91139", \
            "0.0824419, 0.254254, 0.401137, 0.648877, 1.06438, 1.757, 2.91139", \
            "0.134634, 0.288573, 0.417067, 0.651872, 1.06439, 1.757, 2.91139", \
            "0.218503, 0.404075, 0.510298, 0.707346, 1.08393, 1.75754, 2.91139", \
            "0.351505, 0.626514, 0.742099, 0.922592, 1.23409, 1.8311, 2.92378" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098122, 0.269383, 0.381954, 0.567585, 0.877947, 1.39487, 2.2562", \
            "0.123349, 0.294538, 0.407287, 0.593064, 0.903554, 1.42057, 2.28198", \
            "0.150476, 0.322196, 0.434937, 0.620739, 0.931283, 1.44836, 2.3098", \
            "0.18897, 0.376332, 0.48854, 0.674052, 0.984453, 1.50148, 2.36292", \
            "0.233879, 0.480821, 0.595652, 0.779849, 1.08941, 1.60597, 2.46715", \
            "0.280801, 0.639798, 0.787897, 0.993147, 1.30235, 1.81712, 2.67721", \
            "0.323248, 0.849557, 1.063, 1.33911, 1.71384, 2.2462, 3.10254" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044334, 0.256594, 0.40805, 0.659056, 1.0795, 1.78033, 2.94844", \
            "0.045384, 0.256624, 0.408058, 0.659058, 1.07951, 1.78033, 2.94844", \
            "0.0534758, 0.25679, 0.408089, 0.659056, 1.07951, 1.78034, 2.94844", \
            "0.0818906, 0.260925, 0.408574, 0.65907, 1.0795, 1.78034, 2.94844", \
            "0.134494, 0.300626, 0.429282, 0.664259, 1.07955, 1.78034, 2.94844", \
            "0.219687, 0.42441, 0.535494, 0.731231, 1.10655, 1.78225, 2.94844", \
            "0.353477, 0.654448, 0.781487, 0.970965, 1.28241, 1.87458, 2.96828" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00189464, 0.00259062, 0.00292118, 0.00345288, 0.00432612, 0.00575147, 0.00811773", \
            "0.000969444, 0.00163211, 0.0019782, 0.00252178, 0.0034048, 0.00485062, 0.00721846", \
            "0.000486263, 0.00108469, 0.00143336, 0.0019811, 0.00286898, 0.00431431, 0.00669037", \
            "-0.000200389, 0.000326117, 0.000662993, 0.00120601, 0.0020936, 0.00354107, 0.00592657", \
            "-0.00127285, -0.000810786, -0.000510743, -1.75462e-06, 0.000861608, 0.00231155, 0.00468698", \
            "-0.00307651, -0.00279433, -0.00250179, -0.00203578, -0.00124863, 0.000131734, 0.00247066", \
            "-0.0064778, -0.0065481, -0.00627924, -0.00582422, -0.00507102, -0.00382714, -0.00161814" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00424659, 0.00402945, 0.00373381, 0.00324778, 0.00242149, 0.000974006, -0.00146913", \
            "0.00323619, 0.00298117, 0.00272617, 0.00225587, 0.00141996, -2.51719e-05, -0.00244979", \
            "0.00262379, 0.00230359, 0.00205283, 0.00159268, 0.000764815, -0.000681479, -0.0030867", \
            "0.00174435, 0.00124582, 0.000997637, 0.00054301, -0.000285541, -0.00172467, -0.00414131", \
            "0.000460297, -0.000483025, -0.000760797, -0.00123318, -0.00208122, -0.00353597, -0.00595724", \
            "-0.00158883, -0.00336307, -0.00380481, -0.00440907, -0.00534593, -0.00685808, -0.00933048", \
            "-0.00525662, -0.00826518, -0.0090666, -0.0100505, -0.011387, -0.0131732, -0.015789" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0968857, 0.263069, 0.372648, 0.553554, 0.856174, 1.36022, 2.20007", \
            "0.124207, 0.290184, 0.399906, 0.580924, 0.883642, 1.38778, 2.2277", \
            "0.154556, 0.32104, 0.430709, 0.611725, 0.914468, 1.41865, 2.25861", \
            "0.200988, 0.382443, 0.491548, 0.672216, 0.974774, 1.47888, 2.31883", \
            "0.262024, 0.501769, 0.611754, 0.791133, 1.09283, 1.59644, 2.43613", \
            "0.342062, 0.694175, 0.834105, 1.02924, 1.32947, 1.83143, 2.67009", \
            "0.450352, 0.971839, 1.17553, 1.4367, 1.79266, 2.30563, 3.14118" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0437639, 0.251127, 0.400827, 0.648866, 1.06438, 1.757, 2.91139", \
            "0.0449273, 0.251198, 0.40084, 0.648875, 1.06439, 1.75699, 2.91139", \
            "0.0531645, 0.251342, 0.400832, 0.648876, 1.06438, 1.757, 2.91139", \
            "0.0824397, 0.254254, 0.401137, 0.648876, 1.06438, 1.757, 2.91139", \
            "0.134631, 0.288573, 0.417067, 0.651872, 1.06439, 1.757, 2.91139", \
            "0.218502, 0.404072, 0.510298, 0.707345, 1.08393, 1.75754, 2.91139", \
            "0.351504, 0.626518, 0.742099, 0.922592, 1.23409, 1.8311, 2.92378" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098129, 0.269391, 0.381962, 0.567592, 0.877954, 1.39487, 2.25621", \
            "0.12336, 0.294548, 0.407298, 0.593074, 0.903564, 1.42058, 2.28199", \
            "0.150488, 0.322208, 0.434949, 0.620751, 0.931295, 1.44837, 2.30981", \
            "0.188984, 0.376345, 0.488553, 0.674065, 0.984466, 1.50149, 2.36293", \
            "0.233855, 0.480825, 0.595658, 0.779855, 1.08942, 1.60598, 2.46715", \
            "0.280801, 0.639812, 0.78791, 0.993157, 1.30236, 1.81714, 2.67722", \
            "0.323267, 0.849578, 1.06302, 1.33913, 1.71385, 2.24622, 3.10255" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044335, 0.256594, 0.40805, 0.659056, 1.0795, 1.78033, 2.94844", \
            "0.045385, 0.256624, 0.408059, 0.659058, 1.07951, 1.78033, 2.94844", \
            "0.0534753, 0.25679, 0.408089, 0.659056, 1.07951, 1.78034, 2.94844", \
            "0.0818891, 0.260925, 0.408574, 0.65907, 1.0795, 1.78034, 2.94844", \
            "0.134542, 0.300632, 0.429285, 0.66426, 1.07955, 1.78034, 2.94844", \
            "0.21971, 0.424408, 0.535494, 0.731248, 1.10655, 1.78225, 2.94844", \
            "0.35348, 0.654457, 0.781487, 0.970966, 1.28241, 1.87458, 2.96828" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0019126, 0.00260898, 0.00293951, 0.00347117, 0.00434434, 0.00577173, 0.00813782", \
            "0.000987783, 0.00165042, 0.00199648, 0.00254111, 0.00342298, 0.00486006, 0.00723856", \
            "0.000505306, 0.00110295, 0.0014516, 0.00200039, 0.00288821, 0.00433453, 0.00671046", \
            "-0.000181451, 0.000345358, 0.000682213, 0.0012252, 0.00211276, 0.00356124, 0.00594667", \
            "-0.00125379, -0.000791751, -0.00049172, 1.72676e-05, 0.000886024, 0.00232083, 0.00469627", \
            "-0.00305788, -0.0027757, -0.00248315, -0.00201711, -0.00123099, 0.000151631, 0.00250155", \
            "-0.00645895, -0.00652917, -0.00625597, -0.00580085, -0.0050518, -0.00381841, -0.00160886" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00424595, 0.00399353, 0.00371628, 0.00323352, 0.00238353, 0.000953455, -0.00149163", \
            "0.00321813, 0.00296249, 0.00270753, 0.00223834, 0.00140141, -3.82022e-05, -0.00246153", \
            "0.00260419, 0.00228273, 0.00203632, 0.00157943, 0.000742994, -0.000694539, -0.00310927", \
            "0.00172535, 0.00122708, 0.000978914, 0.000527554, -0.000312791, -0.00174427, -0.00416395", \
            "0.000440452, -0.000500755, -0.000780671, -0.00125412, -0.00210102, -0.00355458, -0.00597998", \
            "-0.00160784, -0.00337777, -0.00382597, -0.0044313, -0.00536596, -0.00688125, -0.00935349", \
            "-0.00527388, -0.0082889, -0.0090871, -0.0100785, -0.011415, -0.013186, -0.0158125" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0995394, 0.265746, 0.375305, 0.556191, 0.858798, 1.36284, 2.20268", \
            "0.126918, 0.29287, 0.40259, 0.583601, 0.886317, 1.39046, 2.23037", \
            "0.157542, 0.323956, 0.433628, 0.614641, 0.917382, 1.42156, 2.26152", \
            "0.204429, 0.385654, 0.494777, 0.675453, 0.978015, 1.48213, 2.32208", \
            "0.266067, 0.505225, 0.615205, 0.7946, 1.0963, 1.59993, 2.43962", \
            "0.34655, 0.697911, 0.837724, 1.03284, 1.33307, 1.83504, 2.6737", \
            "0.455133, 0.976003, 1.17944, 1.44044, 1.79633, 2.3093, 3.14486" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0437195, 0.251173, 0.400837, 0.648876, 1.06439, 1.75699, 2.91139", \
            "0.0448346, 0.251213, 0.400833, 0.648884, 1.06439, 1.75699, 2.91139", \
            "0.0525705, 0.251331, 0.400853, 0.648871, 1.06439, 1.757, 2.91139", \
            "0.0816605, 0.254175, 0.40114, 0.648885, 1.06439, 1.75699, 2.91139", \
            "0.133902, 0.288275, 0.416946, 0.651838, 1.0644, 1.757, 2.91139", \
            "0.217984, 0.403388, 0.509867, 0.707141, 1.08387, 1.75754, 2.91139", \
            "0.351191, 0.625746, 0.741358, 0.922045, 1.23379, 1.831, 2.92377" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100703, 0.271964, 0.384523, 0.570133, 0.880487, 1.3974, 2.25873", \
            "0.126178, 0.297349, 0.410093, 0.595857, 0.906347, 1.42336, 2.28476", \
            "0.153699, 0.325366, 0.438102, 0.623914, 0.934459, 1.45153, 2.31297", \
            "0.192687, 0.379887, 0.492127, 0.677645, 0.988055, 1.50509, 2.36652", \
            "0.238171, 0.484621, 0.59949, 0.78371, 1.09329, 1.60985, 2.47103", \
            "0.285499, 0.643833, 0.791847, 0.997119, 1.30635, 1.82114, 2.68123", \
            "0.328154, 0.85397, 1.0672, 1.34316, 1.71785, 2.25028, 3.10662" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0445093, 0.256553, 0.408056, 0.659053, 1.0795, 1.78033, 2.94843", \
            "0.045397, 0.256598, 0.408064, 0.659054, 1.07951, 1.78034, 2.94844", \
            "0.0531343, 0.25681, 0.408068, 0.65905, 1.0795, 1.78034, 2.94844", \
            "0.0813242, 0.26083, 0.408587, 0.659076, 1.07951, 1.78034, 2.94844", \
            "0.133809, 0.300424, 0.429224, 0.664279, 1.07954, 1.78034, 2.94844", \
            "0.21928, 0.423874, 0.535194, 0.731164, 1.10661, 1.78225, 2.94844", \
            "0.353233, 0.653794, 0.780827, 0.970541, 1.28225, 1.87459, 2.96834" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00176095, 0.00245868, 0.00278739, 0.00331683, 0.00418914, 0.0056198, 0.00799135", \
            "0.000819139, 0.00148374, 0.00182918, 0.00237276, 0.00325504, 0.00469243, 0.00706604", \
            "0.000331222, 0.000931327, 0.00127943, 0.00182836, 0.00271566, 0.00416257, 0.00653406", \
            "-0.000356246, 0.00017091, 0.00050738, 0.00105073, 0.00193811, 0.00339095, 0.00577283", \
            "-0.00142866, -0.000966393, -0.000667653, -0.000157898, 0.000710237, 0.00214182, 0.00452628", \
            "-0.00323175, -0.00295128, -0.00265879, -0.00219346, -0.0014078, -2.41423e-05, 0.00231673", \
            "-0.00663252, -0.00670379, -0.00642896, -0.00597994, -0.00522686, -0.00398826, -0.00178071" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00443628, 0.00420236, 0.00392285, 0.00343716, 0.00258675, 0.00113876, -0.00128594", \
            "0.00340098, 0.00314761, 0.00289355, 0.00242012, 0.00158882, 0.000142493, -0.0022853", \
            "0.00278476, 0.00246647, 0.00221874, 0.0017574, 0.000924019, -0.000516617, -0.00293043", \
            "0.00190312, 0.00140571, 0.00115817, 0.000704179, -0.000128561, -0.00156671, -0.00398974", \
            "0.000616521, -0.000322309, -0.000605111, -0.00107439, -0.00192831, -0.00337616, -0.00580271", \
            "-0.00143363, -0.00320428, -0.00365019, -0.0042506, -0.00518842, -0.00670747, -0.00916883", \
            "-0.00509748, -0.00810893, -0.00891208, -0.00988803, -0.0112347, -0.0130123, -0.0156341" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00178964;
      rise_capacitance : 0.0017894;
      rise_capacitance_range (0.0017894, 0.0017894);
      fall_capacitance : 0.00178988;
      fall_capacitance_range (0.00178988, 0.00178988);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0019132;
      rise_capacitance : 0.00191295;
      rise_capacitance_range (0.00191295, 0.00191295);
      fall_capacitance : 0.00191344;
      fall_capacitance_range (0.00191344, 0.00191344);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00219106;
      rise_capacitance : 0.0021909;
      rise_capacitance_range (0.0021909, 0.0021909);
      fall_capacitance : 0.00219121;
      fall_capacitance_range (0.00219121, 0.00219121);
    }
  }
  cell (esmaj_atmrst_1) {
    area : 19.9584;
    cell_leakage_power : 7.62623e+07;
    leakage_power () {
      value : 979.658;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1.0164e+08;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.0164e+08;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1.01725e+08;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.0164e+08;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1.01725e+08;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1.01725e+08;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 1278.8;
      when : "A&B&C";
    }
    pin (X) {
      direction : "output";
      function : "(A&B) | (A&C) | (B&C)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17893, 0.496306, 0.713812, 1.07288, 1.67311, 2.67264, 4.33812", \
            "0.201379, 0.52093, 0.738945, 1.09842, 1.69902, 2.69883, 4.36448", \
            "0.230457, 0.550394, 0.768711, 1.12845, 1.72929, 2.72929, 4.39505", \
            "0.29134, 0.612093, 0.830718, 1.1908, 1.792, 2.79232, 4.45831", \
            "0.393957, 0.735741, 0.955131, 1.3159, 1.91781, 2.91877, 4.58524", \
            "0.553005, 0.980359, 1.20557, 1.56914, 2.17329, 3.17605, 4.84386", \
            "0.794103, 1.39657, 1.6748, 2.07137, 2.68405, 3.6931, 5.36542" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0864032, 0.473037, 0.74275, 1.18887, 1.93587, 3.18088, 5.2559", \
            "0.0865203, 0.473034, 0.742738, 1.18886, 1.93586, 3.18087, 5.25589", \
            "0.0868973, 0.473031, 0.74276, 1.18886, 1.93585, 3.18087, 5.25589", \
            "0.0925413, 0.473054, 0.742764, 1.18886, 1.93585, 3.18086, 5.25588", \
            "0.119932, 0.474676, 0.742768, 1.18885, 1.93584, 3.18085, 5.25587", \
            "0.16584, 0.512247, 0.758883, 1.19024, 1.93585, 3.18084, 5.25586", \
            "0.22878, 0.632136, 0.863795, 1.25222, 1.95241, 3.18084, 5.25586" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.206123, 0.514133, 0.723687, 1.06927, 1.64702, 2.60931, 4.21269", \
            "0.227517, 0.539125, 0.749354, 1.09546, 1.6736, 2.63614, 4.23967", \
            "0.25697, 0.570061, 0.78075, 1.12724, 1.70564, 2.66834, 4.27196", \
            "0.326101, 0.640587, 0.851808, 1.1988, 1.77761, 2.74058, 4.34435", \
            "0.461231, 0.790049, 1.00245, 1.35051, 1.93022, 2.89385, 4.49804", \
            "0.695391, 1.09283, 1.30985, 1.66159, 2.24417, 3.20988, 4.81549", \
            "1.10041, 1.64866, 1.90842, 2.27974, 2.87248, 3.84554, 5.45613" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0825602, 0.424751, 0.663332, 1.0579, 1.71854, 2.81961, 4.65473", \
            "0.082695, 0.424749, 0.663331, 1.05789, 1.71854, 2.81961, 4.65473", \
            "0.0828267, 0.424748, 0.663311, 1.05787, 1.71852, 2.8196, 4.65472", \
            "0.0843686, 0.424735, 0.663301, 1.05786, 1.7185, 2.81958, 4.6547", \
            "0.102905, 0.424892, 0.663295, 1.05785, 1.71849, 2.81956, 4.65468", \
            "0.135853, 0.44395, 0.667674, 1.05784, 1.71846, 2.81954, 4.65466", \
            "0.180275, 0.532554, 0.733797, 1.08603, 1.72, 2.81952, 4.65464" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00633786, 0.00855497, 0.00993087, 0.0121579, 0.0158223, 0.0218718, 0.0319112", \
            "0.00467266, 0.00704275, 0.00844712, 0.0106989, 0.0143823, 0.0204425, 0.0305076", \
            "0.00381312, 0.00623021, 0.00765327, 0.00991643, 0.0136135, 0.0196951, 0.0297635", \
            "0.00293532, 0.00548477, 0.00693555, 0.0092284, 0.0129492, 0.0190524, 0.0291285", \
            "0.00192209, 0.00501457, 0.00655687, 0.00891766, 0.0126996, 0.0188457, 0.0289692", \
            "0.000327871, 0.00464846, 0.00653618, 0.00918348, 0.013163, 0.0194702, 0.0296996", \
            "-0.00318186, 0.00334054, 0.00599559, 0.00945469, 0.0141867, 0.0210328, 0.0316364" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107935, 0.0149496, 0.0176192, 0.0220178, 0.0292818, 0.0413155, 0.0614229", \
            "0.0091101, 0.0135524, 0.0162892, 0.0206971, 0.0279848, 0.040052, 0.0601571", \
            "0.00821506, 0.0127852, 0.0155579, 0.0199933, 0.0272934, 0.0393635, 0.059491", \
            "0.0075631, 0.0122833, 0.0150921, 0.0195545, 0.026861, 0.0389671, 0.0591034", \
            "0.00714712, 0.0125524, 0.0154752, 0.0200175, 0.0274, 0.0395328, 0.0596837", \
            "0.00657675, 0.0137211, 0.017088, 0.0219558, 0.0295592, 0.0418551, 0.0621137", \
            "0.00480686, 0.0149977, 0.0194803, 0.0254134, 0.0338776, 0.0467805, 0.0674593" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178936, 0.496311, 0.713817, 1.07288, 1.67311, 2.67264, 4.33813", \
            "0.201384, 0.520935, 0.73895, 1.09843, 1.69903, 2.69884, 4.36449", \
            "0.230463, 0.5504, 0.768717, 1.12846, 1.7293, 2.72929, 4.39506", \
            "0.291346, 0.612099, 0.830724, 1.1908, 1.79201, 2.79232, 4.45831", \
            "0.39396, 0.735746, 0.955135, 1.31591, 1.91781, 2.91877, 4.58524", \
            "0.553005, 0.98036, 1.20557, 1.56914, 2.17329, 3.17605, 4.84387", \
            "0.794086, 1.39654, 1.67479, 2.07136, 2.68405, 3.6931, 5.36543" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0864032, 0.473037, 0.74275, 1.18887, 1.93587, 3.18088, 5.2559", \
            "0.0865206, 0.473034, 0.742738, 1.18886, 1.93586, 3.18087, 5.25589", \
            "0.086897, 0.473031, 0.74276, 1.18886, 1.93585, 3.18087, 5.25589", \
            "0.0925409, 0.473054, 0.742764, 1.18886, 1.93585, 3.18086, 5.25588", \
            "0.119932, 0.474676, 0.742768, 1.18885, 1.93584, 3.18085, 5.25587", \
            "0.165843, 0.512249, 0.758884, 1.19024, 1.93585, 3.18084, 5.25586", \
            "0.228789, 0.632152, 0.863803, 1.25222, 1.95241, 3.18084, 5.25586" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.206126, 0.514136, 0.723689, 1.06927, 1.64702, 2.60931, 4.21269", \
            "0.227522, 0.539131, 0.74936, 1.09547, 1.67361, 2.63614, 4.23967", \
            "0.256976, 0.570067, 0.780755, 1.12724, 1.70565, 2.66835, 4.27197", \
            "0.326107, 0.640593, 0.851814, 1.1988, 1.77762, 2.74059, 4.34436", \
            "0.461236, 0.790054, 1.00246, 1.35051, 1.93023, 2.89386, 4.49804", \
            "0.695375, 1.09285, 1.30982, 1.66155, 2.24413, 3.20985, 4.81545", \
            "1.1004, 1.64867, 1.90843, 2.27975, 2.87249, 3.84555, 5.45614" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.08256, 0.424751, 0.663332, 1.0579, 1.71854, 2.81961, 4.65473", \
            "0.0826952, 0.424749, 0.663331, 1.05789, 1.71854, 2.81961, 4.65473", \
            "0.0828264, 0.424748, 0.663311, 1.05787, 1.71852, 2.8196, 4.65472", \
            "0.0843684, 0.424735, 0.663301, 1.05786, 1.7185, 2.81958, 4.6547", \
            "0.102906, 0.424892, 0.663295, 1.05785, 1.71849, 2.81956, 4.65468", \
            "0.135864, 0.443976, 0.667677, 1.05784, 1.71846, 2.81954, 4.65466", \
            "0.180279, 0.532555, 0.733801, 1.08604, 1.72, 2.81952, 4.65464" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00635217, 0.00856897, 0.00994488, 0.012172, 0.015832, 0.0218815, 0.031921", \
            "0.00468772, 0.00705782, 0.00846111, 0.0107129, 0.014392, 0.0204631, 0.0305174", \
            "0.00382709, 0.00624418, 0.00766834, 0.00993043, 0.013634, 0.0197157, 0.0297733", \
            "0.00294926, 0.0054998, 0.0069506, 0.00923806, 0.0129697, 0.0190622, 0.0291491", \
            "0.00193706, 0.00502862, 0.00657297, 0.0089273, 0.0127201, 0.0188663, 0.0289791", \
            "0.000342752, 0.00466446, 0.00655112, 0.00919307, 0.0131835, 0.01948, 0.0297204", \
            "-0.00316824, 0.00336286, 0.0060158, 0.00947498, 0.0141963, 0.0210427, 0.0316574" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107787, 0.0149349, 0.017624, 0.0220021, 0.0292596, 0.0413042, 0.0614117", \
            "0.00909106, 0.0135377, 0.0162723, 0.0206825, 0.0279735, 0.0400407, 0.0601567", \
            "0.00819924, 0.0127683, 0.015541, 0.0199776, 0.0272604, 0.0393521, 0.0594798", \
            "0.00754833, 0.0122675, 0.0150752, 0.0195398, 0.0268603, 0.0389557, 0.0590813", \
            "0.00713228, 0.0125355, 0.0154582, 0.0200027, 0.0273669, 0.0395214, 0.0596723", \
            "0.00656178, 0.013703, 0.0170806, 0.0219441, 0.0295368, 0.0418544, 0.0621023", \
            "0.00478838, 0.0149718, 0.0194684, 0.0254015, 0.0338549, 0.0467687, 0.0674369" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.180612, 0.497889, 0.715348, 1.07438, 1.6746, 2.67413, 4.33961", \
            "0.202956, 0.522476, 0.74047, 1.09993, 1.70052, 2.70032, 4.36598", \
            "0.232102, 0.552017, 0.770317, 1.13004, 1.73087, 2.73087, 4.39664", \
            "0.293122, 0.613867, 0.832485, 1.19255, 1.79375, 2.79406, 4.46005", \
            "0.395901, 0.73764, 0.957028, 1.3178, 1.91969, 2.92065, 4.58712", \
            "0.55515, 0.982336, 1.20754, 1.57111, 2.17526, 3.17801, 4.84582", \
            "0.796456, 1.39863, 1.67682, 2.07339, 2.68606, 3.69511, 5.36742" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0863705, 0.473015, 0.742727, 1.18886, 1.93586, 3.18088, 5.25589", \
            "0.086596, 0.473017, 0.742723, 1.18885, 1.93586, 3.18086, 5.25588", \
            "0.0868256, 0.473041, 0.742762, 1.18886, 1.93585, 3.18087, 5.25589", \
            "0.092387, 0.473056, 0.742757, 1.18886, 1.93585, 3.18086, 5.25588", \
            "0.119886, 0.474664, 0.742775, 1.18886, 1.93584, 3.18085, 5.25587", \
            "0.16571, 0.512221, 0.758895, 1.19024, 1.93585, 3.18085, 5.25586", \
            "0.228718, 0.632013, 0.863743, 1.25221, 1.95243, 3.18085, 5.25585" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.207753, 0.515645, 0.725169, 1.07073, 1.64848, 2.61076, 4.21415", \
            "0.229149, 0.540691, 0.7509, 1.097, 1.67513, 2.63767, 4.2412", \
            "0.258648, 0.571707, 0.782382, 1.12886, 1.70726, 2.66997, 4.27359", \
            "0.327953, 0.642426, 0.853639, 1.20062, 1.77944, 2.74241, 4.34618", \
            "0.463134, 0.792033, 1.00444, 1.35249, 1.93221, 2.89584, 4.50003", \
            "0.697359, 1.09486, 1.31185, 1.6636, 2.24619, 3.21191, 4.81752", \
            "1.10245, 1.65066, 1.91046, 2.28182, 2.87458, 3.84765, 5.45824" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0824821, 0.424758, 0.663338, 1.0579, 1.71854, 2.81961, 4.65473", \
            "0.0827345, 0.424757, 0.663335, 1.05789, 1.71854, 2.81961, 4.65473", \
            "0.0827459, 0.424735, 0.663316, 1.05788, 1.71852, 2.8196, 4.65472", \
            "0.0843066, 0.424729, 0.663308, 1.05786, 1.71851, 2.81958, 4.6547", \
            "0.102832, 0.424887, 0.6633, 1.05784, 1.71849, 2.81956, 4.65468", \
            "0.135801, 0.443992, 0.667725, 1.05783, 1.71847, 2.81954, 4.65466", \
            "0.180178, 0.532608, 0.733884, 1.0861, 1.72002, 2.81952, 4.65464" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00623218, 0.00843401, 0.00980203, 0.012019, 0.0156651, 0.0216878, 0.0317113", \
            "0.00454417, 0.00690349, 0.00830201, 0.0105479, 0.0142196, 0.0202639, 0.0302807", \
            "0.00367413, 0.00608298, 0.00749918, 0.00975446, 0.0134452, 0.0195002, 0.0295313", \
            "0.00278558, 0.00532727, 0.00677226, 0.00905836, 0.012759, 0.0188465, 0.0288855", \
            "0.00176626, 0.0048442, 0.00638162, 0.00873585, 0.0124977, 0.0186284, 0.0287155", \
            "0.000159828, 0.00446291, 0.00634462, 0.00897782, 0.0129485, 0.0192301, 0.029435", \
            "-0.00337029, 0.00313362, 0.00578051, 0.009234, 0.0139362, 0.020758, 0.0313391" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109553, 0.0150831, 0.0177979, 0.0221718, 0.0294416, 0.0415189, 0.0616122", \
            "0.00925472, 0.0136956, 0.0164416, 0.0208425, 0.0281323, 0.040221, 0.0603542", \
            "0.00835904, 0.0129262, 0.0157048, 0.0201437, 0.0274393, 0.0395412, 0.0596745", \
            "0.00770375, 0.0124243, 0.0152345, 0.0196991, 0.0270253, 0.0391408, 0.0592812", \
            "0.00728714, 0.01269, 0.0156267, 0.0201654, 0.0275583, 0.0397094, 0.0598826", \
            "0.00672176, 0.0138669, 0.0172396, 0.0221095, 0.029727, 0.0420376, 0.0623118", \
            "0.00495749, 0.015151, 0.0196447, 0.0255895, 0.0340537, 0.0469747, 0.0676667" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00228727;
      rise_capacitance : 0.00228725;
      rise_capacitance_range (0.00228725, 0.00228725);
      fall_capacitance : 0.00228729;
      fall_capacitance_range (0.00228729, 0.00228729);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00244032;
      rise_capacitance : 0.0024403;
      rise_capacitance_range (0.0024403, 0.0024403);
      fall_capacitance : 0.00244034;
      fall_capacitance_range (0.00244034, 0.00244034);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00261843;
      rise_capacitance : 0.00261865;
      rise_capacitance_range (0.00261865, 0.00261865);
      fall_capacitance : 0.0026182;
      fall_capacitance_range (0.0026182, 0.0026182);
    }
  }
  cell (esmaj_cel2_1) {
    area : 16.3296;
    cell_leakage_power : 537.458;
    leakage_power () {
      value : 508.828;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 557.967;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 574.246;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 563.114;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 645.907;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 374.689;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (Q) {
      direction : "output";
      state_function : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204557, 0.320796, 0.389548, 0.501285, 0.687298, 0.996678, 1.5119", \
            "0.236362, 0.352535, 0.421426, 0.533244, 0.719246, 1.02856, 1.54369", \
            "0.266848, 0.382742, 0.451728, 0.563694, 0.749793, 1.05916, 1.57429", \
            "0.327229, 0.443128, 0.512255, 0.624437, 0.810757, 1.12027, 1.63548", \
            "0.433717, 0.553036, 0.62216, 0.734328, 0.920783, 1.23048, 1.74584", \
            "0.594363, 0.723901, 0.793742, 0.905857, 1.09191, 1.40107, 1.91617", \
            "0.823356, 0.973887, 1.04582, 1.15834, 1.34404, 1.65277, 2.16714" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0598751, 0.184764, 0.27726, 0.432962, 0.695849, 1.13504, 1.86746", \
            "0.0595538, 0.184751, 0.277157, 0.432861, 0.695746, 1.13491, 1.86731", \
            "0.0598265, 0.184795, 0.27721, 0.432879, 0.695705, 1.13489, 1.86729", \
            "0.0606208, 0.184943, 0.277252, 0.432879, 0.695709, 1.13487, 1.86727", \
            "0.0697306, 0.18779, 0.278613, 0.4333, 0.695756, 1.13487, 1.86726", \
            "0.089301, 0.198462, 0.285539, 0.437077, 0.697491, 1.13547, 1.86729", \
            "0.122059, 0.221573, 0.301834, 0.447086, 0.703042, 1.13874, 1.86919" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.221312, 0.335827, 0.399276, 0.500455, 0.667568, 0.944811, 1.40613", \
            "0.250305, 0.364797, 0.428354, 0.529577, 0.696655, 0.973835, 1.43509", \
            "0.277158, 0.391417, 0.455076, 0.55639, 0.723523, 1.00072, 1.46196", \
            "0.329843, 0.444288, 0.508137, 0.609654, 0.776951, 1.05423, 1.5155", \
            "0.419744, 0.538368, 0.602703, 0.704368, 0.871766, 1.14916, 1.61052", \
            "0.548644, 0.677185, 0.743009, 0.845517, 1.01307, 1.29008, 1.75092", \
            "0.717126, 0.864486, 0.933363, 1.03741, 1.2052, 1.48209, 1.94267" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646088, 0.173027, 0.250389, 0.38151, 0.60454, 0.97906, 1.60455", \
            "0.0645585, 0.172967, 0.250395, 0.381435, 0.604486, 0.978961, 1.60442", \
            "0.0645722, 0.172974, 0.250392, 0.381414, 0.60446, 0.978967, 1.6044", \
            "0.0655868, 0.173254, 0.250441, 0.381466, 0.604485, 0.978966, 1.60439", \
            "0.0745243, 0.177404, 0.253049, 0.382646, 0.604752, 0.978994, 1.60439", \
            "0.0930933, 0.190086, 0.262679, 0.388995, 0.608426, 0.980613, 1.60481", \
            "0.124448, 0.2146, 0.28182, 0.402343, 0.616626, 0.985602, 1.60808" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00524921, 0.00568774, 0.00571957, 0.005712, 0.00567925, 0.00562705, 0.00554996", \
            "0.00509976, 0.00553991, 0.00559353, 0.00560052, 0.00557083, 0.00551297, 0.0054292", \
            "0.00503365, 0.0054336, 0.00550273, 0.0055308, 0.00551702, 0.00546664, 0.005385", \
            "0.00489687, 0.00526515, 0.00535491, 0.00541607, 0.00543485, 0.00540817, 0.00533843", \
            "0.00478598, 0.00509991, 0.00519805, 0.00528402, 0.00534043, 0.00535144, 0.00530772", \
            "0.00483083, 0.00505162, 0.00514235, 0.00523337, 0.00531186, 0.0053573, 0.00535059", \
            "0.00521821, 0.00529927, 0.00536932, 0.0054492, 0.00552947, 0.00559401, 0.00562128" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00908284, 0.00953308, 0.00956978, 0.00961363, 0.00958314, 0.0096258, 0.00965138", \
            "0.00904106, 0.00949148, 0.00954226, 0.00956481, 0.00955621, 0.00955539, 0.00957776", \
            "0.00900905, 0.0094274, 0.00949918, 0.00953129, 0.00953288, 0.00953644, 0.00955078", \
            "0.00891768, 0.00930472, 0.00940954, 0.00947664, 0.00950273, 0.00951397, 0.00953327", \
            "0.00886878, 0.00920003, 0.0093207, 0.00942187, 0.00948283, 0.00951985, 0.00955166", \
            "0.00903212, 0.00924196, 0.00936513, 0.00948074, 0.00956574, 0.00961926, 0.00968017", \
            "0.00965408, 0.00966834, 0.00977893, 0.00988732, 0.00996987, 0.0100463, 0.0101278" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213293, 0.330155, 0.39936, 0.511516, 0.697769, 1.00712, 1.52211", \
            "0.24236, 0.358955, 0.42818, 0.540389, 0.726685, 1.03607, 1.55105", \
            "0.272929, 0.389163, 0.458405, 0.570687, 0.757105, 1.0666, 1.58163", \
            "0.336398, 0.452467, 0.521746, 0.634164, 0.82077, 1.1305, 1.64571", \
            "0.449439, 0.568954, 0.638089, 0.750387, 0.93708, 1.24707, 1.7626", \
            "0.611535, 0.74296, 0.81241, 0.924539, 1.11107, 1.42035, 1.93571", \
            "0.833087, 0.990519, 1.06167, 1.17312, 1.35833, 1.66729, 2.18251" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0598438, 0.184728, 0.277271, 0.432992, 0.695909, 1.13514, 1.86755", \
            "0.0598049, 0.184723, 0.277186, 0.432906, 0.695783, 1.13498, 1.8674", \
            "0.059813, 0.184692, 0.277162, 0.432864, 0.695745, 1.13493, 1.86733", \
            "0.0604086, 0.184898, 0.277232, 0.432872, 0.695708, 1.13487, 1.86727", \
            "0.0727122, 0.188168, 0.278838, 0.433306, 0.695767, 1.13488, 1.86725", \
            "0.0989516, 0.200914, 0.287058, 0.438337, 0.69856, 1.13611, 1.86731", \
            "0.136717, 0.229496, 0.305928, 0.448822, 0.704491, 1.1406, 1.87081" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22279, 0.337947, 0.401754, 0.503199, 0.670364, 0.94748, 1.40858", \
            "0.250395, 0.365285, 0.429142, 0.530632, 0.697827, 0.974912, 1.43595", \
            "0.279554, 0.394153, 0.458047, 0.559618, 0.726912, 1.00406, 1.4651", \
            "0.339862, 0.45433, 0.518327, 0.620066, 0.787552, 1.06487, 1.52598", \
            "0.443709, 0.561904, 0.626055, 0.727765, 0.895303, 1.17279, 1.63406", \
            "0.584178, 0.712747, 0.777901, 0.880151, 1.0482, 1.32528, 1.78606", \
            "0.759088, 0.909952, 0.977542, 1.07996, 1.24672, 1.52357, 1.98504" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646036, 0.17296, 0.250387, 0.381477, 0.604595, 0.979147, 1.60464", \
            "0.0645631, 0.172865, 0.250317, 0.381377, 0.604488, 0.978997, 1.60449", \
            "0.0645802, 0.172917, 0.250252, 0.381392, 0.604476, 0.978968, 1.60442", \
            "0.0651765, 0.173137, 0.250361, 0.381418, 0.604468, 0.978958, 1.60438", \
            "0.0775084, 0.177904, 0.253188, 0.382549, 0.604719, 0.978981, 1.60437", \
            "0.103191, 0.192623, 0.264101, 0.390451, 0.609694, 0.981556, 1.60487", \
            "0.140575, 0.222387, 0.285815, 0.403905, 0.617755, 0.987708, 1.61027" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0055187, 0.00604338, 0.00614265, 0.00620001, 0.0062101, 0.00616869, 0.00608579", \
            "0.00530461, 0.00581168, 0.00591953, 0.00598892, 0.00601266, 0.00598307, 0.00590567", \
            "0.00520413, 0.00566362, 0.00577365, 0.00585566, 0.00589833, 0.00588707, 0.00582273", \
            "0.00507599, 0.00547138, 0.00558605, 0.00568642, 0.00575775, 0.00578335, 0.00574743", \
            "0.00501889, 0.00532636, 0.0054384, 0.00554918, 0.00564688, 0.00571511, 0.00572545", \
            "0.00520091, 0.00538288, 0.00547713, 0.00557819, 0.00568294, 0.00577589, 0.0058356", \
            "0.00583412, 0.00583063, 0.00589421, 0.00597172, 0.006066, 0.00616697, 0.00625367" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0089218, 0.00950884, 0.0095565, 0.00957196, 0.00953523, 0.00949077, 0.00951056", \
            "0.00884318, 0.0093742, 0.00945597, 0.00946165, 0.0094222, 0.00937739, 0.00937194", \
            "0.00879155, 0.00927674, 0.00936103, 0.00937509, 0.00934022, 0.00930712, 0.00930273", \
            "0.00873289, 0.00916092, 0.00924738, 0.00926404, 0.00923589, 0.00922246, 0.00924104", \
            "0.00878897, 0.0091171, 0.00918469, 0.00917207, 0.00913621, 0.00915131, 0.00921901", \
            "0.00912529, 0.00929769, 0.00931071, 0.00920522, 0.00910154, 0.00913091, 0.00927404", \
            "0.00998216, 0.00992664, 0.00983414, 0.00954222, 0.00927948, 0.00928455, 0.00952823" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00322857;
      rise_capacitance : 0.00317286;
      rise_capacitance_range (0.00317286, 0.00317286);
      fall_capacitance : 0.00328428;
      fall_capacitance_range (0.00328428, 0.00328428);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00371309;
      rise_capacitance : 0.00371097;
      rise_capacitance_range (0.00371097, 0.00371097);
      fall_capacitance : 0.0037152;
      fall_capacitance_range (0.0037152, 0.0037152);
    }
  }
}
