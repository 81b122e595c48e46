/* Written by python -m esmaj.char --corner typ_1p20V_25C --corner slow_1p08V_125C --netlists build/extracted --lef build/lef/esmaj.lef --out-dir build/lib esmaj_atmr_1 esmaj_cel2_1
   Do not edit; rebuild it with the same command. Delays, slews, energies, capacitances and
   leakage come from ngspice runs of the netlists that signoff extract writes, with the kit's
   ss models at 1.08 V and 125 C, and the kit's thresholds and index values.
   Energy is the supply energy of an edge less the standing current at the end of its window,
   and for a rising output less the load's C V2. Leakage is the power from every source at the
   operating point of each state, which for a voter with one input against the others is its
   static contention current. */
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
            "0.0015777, 0.00180312, 0.00182323, 0.00184294, 0.0018608, 0.00186177, 0.00185439", \
            "0.000392127, 0.000584191, 0.000619273, 0.0006505, 0.000677948, 0.000699214, 0.000693257", \
            "-0.000358556, -0.000232807, -0.000195155, -0.000159801, -0.000127478, -0.000106727, -0.000104541", \
            "-0.0015414, -0.00153107, -0.00150395, -0.00147242, -0.00143968, -0.00141643, -0.00140468", \
            "-0.00351787, -0.00373894, -0.00375178, -0.0037508, -0.00373951, -0.00371205, -0.00370948", \
            "-0.00700962, -0.00773226, -0.00783852, -0.00792542, -0.0079855, -0.00802227, -0.00805296", \
            "-0.013641, -0.0152026, -0.0155152, -0.0158005, -0.0160509, -0.0162539, -0.0164051" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00456316, 0.00481833, 0.00481717, 0.00482365, 0.00485053, 0.00485068, 0.00482717", \
            "0.00380408, 0.0040197, 0.00405577, 0.00407627, 0.00409533, 0.00410083, 0.00409811", \
            "0.00344694, 0.00359732, 0.00363359, 0.00366218, 0.00369094, 0.00369818, 0.00371709", \
            "0.0030355, 0.00304807, 0.00307749, 0.00310659, 0.00313722, 0.00315696, 0.00316862", \
            "0.00259948, 0.00232716, 0.00231835, 0.00231766, 0.0023324, 0.00234616, 0.00236082", \
            "0.00212552, 0.00132315, 0.00121165, 0.00111954, 0.00105626, 0.00102964, 0.00100687", \
            "0.00146488, -0.000126519, -0.000473643, -0.000784213, -0.00104672, -0.00125563, -0.00139862" \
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
            "0.00159564, 0.00182146, 0.00184156, 0.00186124, 0.00187905, 0.0018821, 0.00187458", \
            "0.000410449, 0.000602491, 0.000637557, 0.00066984, 0.000696165, 0.00070872, 0.000713446", \
            "-0.000339528, -0.000214552, -0.000176913, -0.000140499, -0.000108211, -8.64374e-05, -8.43477e-05", \
            "-0.00152247, -0.00151183, -0.00148471, -0.0014532, -0.00142047, -0.00139617, -0.00138447", \
            "-0.00349882, -0.00371988, -0.00373272, -0.00373173, -0.00371502, -0.00370266, -0.00370006", \
            "-0.00699097, -0.00771356, -0.0078198, -0.00790665, -0.00796774, -0.00800222, -0.00802191", \
            "-0.0136221, -0.0151836, -0.0154918, -0.015777, -0.0160314, -0.0162449, -0.0163956" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00456254, 0.00478242, 0.00479965, 0.00480941, 0.00481258, 0.00483012, 0.00480462", \
            "0.00378604, 0.00400105, 0.00403714, 0.00405875, 0.0040768, 0.00408779, 0.00408632", \
            "0.00342737, 0.00357648, 0.0036171, 0.00364896, 0.00366914, 0.00368512, 0.00369448", \
            "0.00301653, 0.00302934, 0.00305879, 0.00309116, 0.00310997, 0.00313736, 0.00314593", \
            "0.00257955, 0.00230942, 0.00229847, 0.00229672, 0.00231259, 0.00232752, 0.002338", \
            "0.00210648, 0.00130845, 0.00119048, 0.00109732, 0.00103624, 0.00100644, 0.000983781", \
            "0.00144762, -0.000150243, -0.000494123, -0.000812245, -0.00107474, -0.00126851, -0.00142226" \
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
            "0.0014365, 0.00166357, 0.00168188, 0.00169936, 0.00171632, 0.00172263, 0.00172054", \
            "0.000234141, 0.000428181, 0.000462607, 0.000493831, 0.000520543, 0.000533385, 0.000533187", \
            "-0.000522056, -0.000394461, -0.000357404, -0.000320875, -0.000289121, -0.000266798, -0.000269192", \
            "-0.00170701, -0.00169541, -0.00166877, -0.00163695, -0.00160444, -0.00157582, -0.00156773", \
            "-0.00368515, -0.00390439, -0.00391855, -0.00391687, -0.00390083, -0.00389173, -0.00388016", \
            "-0.0071776, -0.00789988, -0.0080059, -0.00809346, -0.00815502, -0.00818849, -0.00821727", \
            "-0.0138093, -0.0153703, -0.0156762, -0.0159671, -0.0162173, -0.0164256, -0.0165783" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00476, 0.00499834, 0.00501285, 0.00501912, 0.00502193, 0.0050223, 0.00501822", \
            "0.00397676, 0.00419384, 0.00423034, 0.00424716, 0.00427095, 0.00427604, 0.00427121", \
            "0.00361689, 0.00376888, 0.0038076, 0.00383446, 0.00385785, 0.00387164, 0.00388311", \
            "0.00320463, 0.00321767, 0.00324711, 0.00327619, 0.00330289, 0.00332471, 0.00333119", \
            "0.00276767, 0.00249819, 0.00248347, 0.00248512, 0.00249445, 0.00251647, 0.00252725", \
            "0.00229383, 0.00149276, 0.00137536, 0.001286, 0.001223, 0.00119108, 0.00118108", \
            "0.00163774, 4.13482e-05, -0.000310567, -0.000615436, -0.000886808, -0.00108385, -0.00123047" \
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
            "0.00527507, 0.00572216, 0.00576057, 0.00576446, 0.00575142, 0.00573159, 0.00570757", \
            "0.00513764, 0.00558464, 0.00564466, 0.00566307, 0.00565313, 0.00562763, 0.00559688", \
            "0.00508301, 0.00548823, 0.00556362, 0.00560311, 0.00560916, 0.00559119, 0.00556254", \
            "0.0049691, 0.00533954, 0.00543529, 0.00550788, 0.00554669, 0.00555249, 0.0055357", \
            "0.00490227, 0.00521271, 0.00531627, 0.00541365, 0.00549043, 0.00553408, 0.00554326", \
            "0.00502887, 0.00523605, 0.00533123, 0.00543363, 0.00553305, 0.00561135, 0.00565736", \
            "0.00556865, 0.00561747, 0.00569022, 0.00578143, 0.00588374, 0.00598158, 0.00606123" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00906334, 0.00950984, 0.00953948, 0.00957557, 0.00954275, 0.00957472, 0.00958203", \
            "0.00901567, 0.00946343, 0.00950605, 0.00952044, 0.00950729, 0.0094998, 0.00950427", \
            "0.00897703, 0.00939391, 0.00945668, 0.0094804, 0.00947833, 0.00947622, 0.00947305", \
            "0.00887199, 0.00926611, 0.00935426, 0.00941257, 0.00943678, 0.00944428, 0.00944689", \
            "0.00879652, 0.00913334, 0.00924054, 0.00933283, 0.00939589, 0.00943295, 0.00944939", \
            "0.00891051, 0.00913417, 0.00923856, 0.00934531, 0.0094406, 0.00950988, 0.00955091", \
            "0.00943787, 0.00948211, 0.00956603, 0.00966812, 0.00977765, 0.00987691, 0.00995101" \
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
            "0.00552814, 0.00605752, 0.00616027, 0.00622427, 0.00624465, 0.00621737, 0.00615564", \
            "0.00531875, 0.00583002, 0.00594139, 0.00601768, 0.00605187, 0.00603629, 0.00597982", \
            "0.0052228, 0.00568617, 0.00579977, 0.00588895, 0.00594225, 0.0059449, 0.00590125", \
            "0.00510367, 0.00550238, 0.00562081, 0.00572893, 0.00581127, 0.00585055, 0.00583485", \
            "0.00506375, 0.00537369, 0.00548984, 0.00560953, 0.00571899, 0.00580049, 0.00583017", \
            "0.00527701, 0.00546013, 0.00555916, 0.00567128, 0.00578919, 0.00589464, 0.00597206", \
            "0.00596792, 0.00596328, 0.00603297, 0.00612547, 0.00623547, 0.00634751, 0.00644892" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00888858, 0.0094661, 0.00953046, 0.00960707, 0.0096661, 0.00970801, 0.00976881", \
            "0.00879997, 0.00932207, 0.00942556, 0.00950404, 0.0095714, 0.0096159, 0.0096472", \
            "0.0087371, 0.00921459, 0.00932586, 0.00942467, 0.00950792, 0.0095672, 0.00959525", \
            "0.00865516, 0.00907789, 0.00920218, 0.00932806, 0.00944113, 0.00952639, 0.00956871", \
            "0.00866673, 0.00899348, 0.00912086, 0.00926646, 0.00941746, 0.00954308, 0.00961669", \
            "0.00892232, 0.00910022, 0.00921373, 0.00935804, 0.0095281, 0.00969196, 0.0098077", \
            "0.00963248, 0.0095948, 0.00967932, 0.00980789, 0.00997887, 0.0101624, 0.0103198" \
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
