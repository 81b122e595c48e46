/* Written by python -m esmaj.char --corner typ_1p20V_25C --corner slow_1p08V_125C --netlists build/extracted --lef build/lef/esmaj.lef --out-dir build/lib esmaj_atmr_1 esmaj_atmrst_1 esmaj_cel2_1
   Do not edit; rebuild it with the same command. Delays, slews, energies, capacitances and
   leakage come from ngspice runs of the netlists that signoff extract writes, with the kit's
   tt models at 1.2 V and 25 C, and the kit's thresholds and index values.
   Energy is the supply energy of an edge less the standing current of the state before the
   output's 50% crossing and of the state after it, and for a rising output less the load's
   C V2. Leakage is the power from every source at the operating point of each state, which
   for a voter with one input against the others is its static contention current. */
library (esmaj_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (esmaj_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : esmaj_typ_1p20V_25C;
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
    cell_leakage_power : 1.04937e+08;
    leakage_power () {
      value : 124.109;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1.41835e+08;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.41835e+08;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1.37997e+08;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.41835e+08;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1.37997e+08;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1.37997e+08;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 146.126;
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
            "0.0551931, 0.152568, 0.217125, 0.323674, 0.501941, 0.798966, 1.29397", \
            "0.0788274, 0.176967, 0.241521, 0.348098, 0.526405, 0.823472, 1.3185", \
            "0.0926388, 0.199983, 0.264203, 0.370562, 0.548758, 0.845762, 1.34075", \
            "0.105279, 0.242481, 0.307896, 0.413561, 0.591272, 0.887981, 1.3828", \
            "0.111399, 0.301947, 0.383261, 0.498734, 0.676331, 0.972164, 1.4664", \
            "0.099979, 0.36699, 0.480045, 0.629676, 0.838052, 1.14236, 1.63504", \
            "0.0470681, 0.415592, 0.576923, 0.787401, 1.06554, 1.44127, 1.97452" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254967, 0.148666, 0.237748, 0.38543, 0.632782, 1.0451, 1.73234", \
            "0.0326904, 0.148818, 0.23777, 0.385434, 0.632778, 1.04511, 1.73236", \
            "0.0474948, 0.151114, 0.23805, 0.385437, 0.632769, 1.04511, 1.73235", \
            "0.0717237, 0.170823, 0.247963, 0.387833, 0.632796, 1.04511, 1.73236", \
            "0.110032, 0.229874, 0.298393, 0.419345, 0.645191, 1.04592, 1.73235", \
            "0.170628, 0.336213, 0.413273, 0.531044, 0.727231, 1.08856, 1.74119", \
            "0.269383, 0.504744, 0.608723, 0.749833, 0.956729, 1.28409, 1.85993" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064782, 0.173394, 0.244169, 0.360769, 0.55575, 0.880517, 1.42169", \
            "0.09284, 0.201356, 0.272241, 0.388974, 0.584044, 0.908889, 1.45011", \
            "0.117698, 0.230553, 0.301272, 0.417932, 0.612985, 0.93783, 1.47906", \
            "0.154456, 0.289023, 0.359247, 0.4754, 0.670144, 0.994829, 1.53597", \
            "0.209652, 0.39121, 0.473321, 0.592039, 0.785683, 1.10965, 1.65036", \
            "0.296171, 0.549331, 0.659033, 0.808039, 1.01952, 1.34216, 1.88136", \
            "0.438696, 0.791103, 0.945281, 1.14848, 1.42236, 1.80041, 2.34846" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289959, 0.161859, 0.256842, 0.414298, 0.678081, 1.1178, 1.85071", \
            "0.0325051, 0.162025, 0.256875, 0.414293, 0.678092, 1.1178, 1.85072", \
            "0.0441217, 0.162867, 0.25695, 0.414304, 0.67808, 1.11781, 1.85072", \
            "0.0664598, 0.175149, 0.261733, 0.414689, 0.678091, 1.11781, 1.85072", \
            "0.103983, 0.224694, 0.297943, 0.433799, 0.682291, 1.11782, 1.85073", \
            "0.164582, 0.322794, 0.401884, 0.523964, 0.738404, 1.13835, 1.85121", \
            "0.263292, 0.485899, 0.586024, 0.726795, 0.938681, 1.2815, 1.92186" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00171822, 0.00163068, 0.00140691, 0.00101359, 0.000337822, -0.000797326, -0.00269708", \
            "0.00016886, -5.57715e-05, -0.000264865, -0.0006431, -0.00130566, -0.0024383, -0.0043297", \
            "-0.000560394, -0.000993963, -0.00121354, -0.00159419, -0.0022541, -0.00337719, -0.00526292", \
            "-0.00160982, -0.00246093, -0.002729, -0.00313824, -0.0038155, -0.00494348, -0.0068386", \
            "-0.00313174, -0.00481104, -0.00525191, -0.00579806, -0.00655498, -0.00773668, -0.00965872", \
            "-0.00569153, -0.00866707, -0.00947856, -0.0103932, -0.0114936, -0.0128885, -0.0149618", \
            "-0.0104833, -0.0151556, -0.0166344, -0.0182801, -0.0201408, -0.022301, -0.0249524" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00544935, 0.00615962, 0.00643961, 0.00690877, 0.00768926, 0.00895395, 0.0110745", \
            "0.00419813, 0.00479778, 0.00512435, 0.00561838, 0.00640055, 0.00765687, 0.00973546", \
            "0.00359947, 0.00405149, 0.00436621, 0.00485675, 0.00563718, 0.00691524, 0.00899169", \
            "0.00276214, 0.00294588, 0.00321833, 0.00368295, 0.00445378, 0.00571905, 0.00780776", \
            "0.0014859, 0.00118795, 0.00138217, 0.00176045, 0.00245537, 0.00366467, 0.00572761", \
            "-0.000813234, -0.00184323, -0.0018028, -0.00156366, -0.00103462, 2.07779e-06, 0.00193824", \
            "-0.00528611, -0.00725741, -0.00756872, -0.00765064, -0.00738833, -0.00660453, -0.00504436" \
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
            "0.055199, 0.152573, 0.21713, 0.323678, 0.501945, 0.79897, 1.29397", \
            "0.0788346, 0.176974, 0.241528, 0.348105, 0.526412, 0.823479, 1.3185", \
            "0.0926464, 0.199991, 0.264211, 0.370569, 0.548765, 0.84577, 1.34076", \
            "0.105288, 0.242488, 0.307904, 0.413569, 0.591279, 0.887989, 1.38281", \
            "0.11141, 0.301942, 0.383258, 0.498731, 0.67633, 0.972159, 1.4664", \
            "0.0999881, 0.366979, 0.480036, 0.629669, 0.838046, 1.14235, 1.63503", \
            "0.0470771, 0.415593, 0.576924, 0.7874, 1.06554, 1.44127, 1.97452" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254964, 0.148666, 0.237748, 0.38543, 0.632782, 1.0451, 1.73234", \
            "0.0326886, 0.148818, 0.23777, 0.385434, 0.632778, 1.04511, 1.73236", \
            "0.0474938, 0.151114, 0.23805, 0.385437, 0.632769, 1.04511, 1.73235", \
            "0.071723, 0.170823, 0.247963, 0.387833, 0.632796, 1.04511, 1.73236", \
            "0.110033, 0.229887, 0.298401, 0.41935, 0.645193, 1.04592, 1.73235", \
            "0.170628, 0.336232, 0.413291, 0.531056, 0.727239, 1.08857, 1.7412", \
            "0.269383, 0.504753, 0.608731, 0.749843, 0.956737, 1.28409, 1.85993" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0647878, 0.1734, 0.244175, 0.360775, 0.555756, 0.880523, 1.42169", \
            "0.0928469, 0.201363, 0.272248, 0.388981, 0.584051, 0.908896, 1.45012", \
            "0.117706, 0.23056, 0.30128, 0.41794, 0.612993, 0.937837, 1.47906", \
            "0.154464, 0.289032, 0.359255, 0.475408, 0.670152, 0.994837, 1.53598", \
            "0.209635, 0.391194, 0.473325, 0.592048, 0.785692, 1.10966, 1.65037", \
            "0.29617, 0.549336, 0.659041, 0.808046, 1.01953, 1.34217, 1.88136", \
            "0.438703, 0.791111, 0.945291, 1.14849, 1.42236, 1.80042, 2.34847" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289945, 0.161859, 0.256842, 0.414298, 0.678081, 1.1178, 1.85071", \
            "0.0325055, 0.162025, 0.256875, 0.414292, 0.678092, 1.1178, 1.85072", \
            "0.0441211, 0.162867, 0.25695, 0.414304, 0.67808, 1.11781, 1.85072", \
            "0.066459, 0.175149, 0.261733, 0.414689, 0.678091, 1.11781, 1.85072", \
            "0.103982, 0.224714, 0.297946, 0.433793, 0.682291, 1.11782, 1.85073", \
            "0.164575, 0.322795, 0.401886, 0.523965, 0.738404, 1.13835, 1.85121", \
            "0.263291, 0.485903, 0.586026, 0.726795, 0.938682, 1.2815, 1.92186" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00174158, 0.00165454, 0.00143079, 0.00103629, 0.000361754, -0.000774537, -0.0026742", \
            "0.000192183, -3.19507e-05, -0.000242232, -0.000619248, -0.00128298, -0.00240357, -0.00429487", \
            "-0.00053716, -0.000971379, -0.00118974, -0.00157037, -0.00223145, -0.00335449, -0.00525214", \
            "-0.00158612, -0.00243722, -0.00270527, -0.0031145, -0.00379173, -0.00492086, -0.0068159", \
            "-0.00310819, -0.00478621, -0.00522828, -0.00577442, -0.00653012, -0.00771417, -0.00963615", \
            "-0.00566943, -0.00864369, -0.00945519, -0.010371, -0.0114714, -0.0128663, -0.0149395", \
            "-0.0104593, -0.015134, -0.0166116, -0.0182585, -0.0201313, -0.0222794, -0.0249189" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00542609, 0.00613627, 0.0064378, 0.00690565, 0.00764276, 0.00895276, 0.0110608", \
            "0.00417566, 0.00477318, 0.00510209, 0.00559241, 0.00637081, 0.00764365, 0.00969776", \
            "0.00357707, 0.00402684, 0.0043427, 0.00483434, 0.0056242, 0.00688998, 0.00896597", \
            "0.00273866, 0.00292352, 0.00319351, 0.00365924, 0.0044287, 0.00569372, 0.00778198", \
            "0.00146209, 0.00116647, 0.00135952, 0.00173653, 0.00242771, 0.00363917, 0.00570173", \
            "-0.000836252, -0.00186508, -0.00182947, -0.0015904, -0.00104586, -2.37371e-05, 0.00191214", \
            "-0.00531364, -0.00728375, -0.00758306, -0.00767701, -0.00740272, -0.00661896, -0.00507088" \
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
            "0.0567643, 0.154193, 0.218731, 0.32531, 0.503661, 0.800779, 1.29583", \
            "0.0808017, 0.178837, 0.24338, 0.349986, 0.528364, 0.825521, 1.3206", \
            "0.0947447, 0.202037, 0.266247, 0.372632, 0.55088, 0.847976, 1.34303", \
            "0.107642, 0.244634, 0.310065, 0.415749, 0.593504, 0.890288, 1.38517", \
            "0.113809, 0.304192, 0.385478, 0.500973, 0.678603, 0.97449, 1.46879", \
            "0.102506, 0.369374, 0.482379, 0.631949, 0.840314, 1.14467, 1.63739", \
            "0.0495656, 0.418043, 0.579344, 0.789771, 1.06785, 1.44355, 1.97684" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253632, 0.148666, 0.237708, 0.385414, 0.632789, 1.04509, 1.73234", \
            "0.0320566, 0.148816, 0.237729, 0.385417, 0.632789, 1.0451, 1.73236", \
            "0.0470722, 0.151155, 0.238006, 0.385438, 0.632778, 1.04511, 1.73236", \
            "0.0714596, 0.170647, 0.248025, 0.387809, 0.6328, 1.0451, 1.73236", \
            "0.109787, 0.229652, 0.298245, 0.419327, 0.645206, 1.04593, 1.73235", \
            "0.170666, 0.336087, 0.413111, 0.530894, 0.727203, 1.08858, 1.74121", \
            "0.269325, 0.504674, 0.608589, 0.749682, 0.956589, 1.28401, 1.85993" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0663545, 0.174977, 0.245745, 0.362383, 0.557417, 0.882226, 1.42339", \
            "0.094736, 0.203205, 0.274094, 0.390857, 0.585977, 0.91087, 1.4521", \
            "0.119831, 0.232624, 0.303347, 0.420013, 0.61512, 0.940009, 1.48125", \
            "0.156658, 0.291249, 0.361481, 0.47764, 0.672426, 0.997155, 1.53832", \
            "0.21202, 0.393413, 0.475587, 0.594375, 0.788038, 1.11205, 1.65279", \
            "0.298582, 0.551621, 0.661316, 0.810342, 1.02191, 1.34459, 1.8838", \
            "0.44116, 0.793501, 0.947641, 1.15081, 1.42467, 1.80277, 2.35088" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291058, 0.161898, 0.256847, 0.41429, 0.678084, 1.1178, 1.8507", \
            "0.0324449, 0.162029, 0.256862, 0.414273, 0.678087, 1.11781, 1.85072", \
            "0.0439233, 0.162791, 0.256979, 0.414313, 0.678089, 1.11781, 1.85072", \
            "0.0661445, 0.175183, 0.26175, 0.4147, 0.678081, 1.11781, 1.85072", \
            "0.103795, 0.224681, 0.297946, 0.433886, 0.682345, 1.11781, 1.85072", \
            "0.164476, 0.322642, 0.40177, 0.524, 0.738494, 1.13843, 1.85121", \
            "0.26324, 0.485707, 0.585847, 0.726676, 0.938668, 1.2816, 1.92197" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00158498, 0.00148573, 0.00125789, 0.0008619, 0.000193455, -0.000946885, -0.00286919", \
            "-2.22607e-05, -0.000248529, -0.000461462, -0.000840752, -0.00150022, -0.00262531, -0.00453804", \
            "-0.00075669, -0.00119811, -0.00142126, -0.00180373, -0.00246357, -0.00358917, -0.00549499", \
            "-0.00182476, -0.00267834, -0.00294963, -0.00336221, -0.00404192, -0.00518046, -0.00708114", \
            "-0.00336192, -0.0050449, -0.00549105, -0.00604182, -0.00680509, -0.00799907, -0.00993353", \
            "-0.00595431, -0.00893552, -0.0097507, -0.0106718, -0.0117758, -0.0132015, -0.0152889", \
            "-0.0108037, -0.0154809, -0.0169657, -0.0186208, -0.0204948, -0.0226772, -0.0253484" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00566107, 0.00638894, 0.00667952, 0.00719953, 0.00797092, 0.0092794, 0.0114179", \
            "0.00441069, 0.00502048, 0.00536179, 0.00588994, 0.00670159, 0.00801825, 0.0101503", \
            "0.00381469, 0.00428097, 0.00461573, 0.00514193, 0.00597008, 0.00728723, 0.00941445", \
            "0.00300035, 0.00319444, 0.00349006, 0.0039963, 0.00481604, 0.0061205, 0.0082478", \
            "0.00175399, 0.00147417, 0.00170005, 0.00214095, 0.0028813, 0.00412533, 0.00621395", \
            "-0.000482427, -0.00149357, -0.0014105, -0.00106188, -0.000456408, 0.00059013, 0.00251639", \
            "-0.00484163, -0.00678753, -0.00700273, -0.00691388, -0.00653222, -0.00577593, -0.00425862" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00182952;
      rise_capacitance : 0.00182898;
      rise_capacitance_range (0.00182898, 0.00182898);
      fall_capacitance : 0.00183006;
      fall_capacitance_range (0.00183005, 0.00183006);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00195303;
      rise_capacitance : 0.00195251;
      rise_capacitance_range (0.00195251, 0.00195251);
      fall_capacitance : 0.00195355;
      fall_capacitance_range (0.00195355, 0.00195355);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00222418;
      rise_capacitance : 0.00222317;
      rise_capacitance_range (0.00222317, 0.00222317);
      fall_capacitance : 0.00222518;
      fall_capacitance_range (0.00222518, 0.00222518);
    }
  }
  cell (esmaj_atmrst_1) {
    area : 19.9584;
    cell_leakage_power : 1.5283e+08;
    leakage_power () {
      value : 186.476;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 2.10322e+08;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 2.10322e+08;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1.97225e+08;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 2.10322e+08;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1.97225e+08;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1.97225e+08;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 244.091;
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
            "0.104466, 0.295243, 0.425712, 0.641269, 1.00202, 1.6031, 2.6048", \
            "0.127035, 0.319122, 0.450105, 0.666007, 1.02697, 1.62819, 2.62995", \
            "0.151035, 0.343821, 0.475035, 0.691156, 1.0523, 1.65363, 2.65546", \
            "0.187386, 0.391767, 0.523472, 0.740055, 1.10157, 1.70318, 2.70519", \
            "0.235222, 0.485035, 0.620165, 0.838357, 1.20115, 1.80368, 2.80631", \
            "0.292382, 0.6327, 0.796069, 1.03246, 1.40008, 2.00602, 3.01098", \
            "0.352069, 0.837668, 1.05519, 1.35287, 1.77647, 2.40258, 3.41607" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0517252, 0.286576, 0.450468, 0.721605, 1.17565, 1.93238, 3.19369", \
            "0.0521419, 0.286611, 0.450528, 0.721645, 1.17568, 1.93243, 3.19372", \
            "0.0557499, 0.286624, 0.450537, 0.721648, 1.17568, 1.93244, 3.19373", \
            "0.0699786, 0.28776, 0.45056, 0.721666, 1.17569, 1.93244, 3.19373", \
            "0.094066, 0.308398, 0.459782, 0.722653, 1.1757, 1.93245, 3.19374", \
            "0.125916, 0.372581, 0.516525, 0.75678, 1.18533, 1.93247, 3.19375", \
            "0.163962, 0.477587, 0.63921, 0.884387, 1.27851, 1.97293, 3.19642" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14303, 0.357718, 0.50231, 0.740872, 1.13988, 1.8045, 2.91184", \
            "0.168443, 0.38596, 0.531341, 0.77047, 1.16985, 1.83471, 2.94219", \
            "0.203267, 0.421248, 0.567063, 0.806566, 1.20621, 1.87123, 2.97881", \
            "0.278484, 0.499005, 0.64538, 0.885435, 1.28555, 1.95088, 3.05865", \
            "0.41659, 0.660295, 0.808295, 1.04972, 1.45094, 2.11711, 3.22544", \
            "0.662226, 0.97729, 1.1346, 1.38104, 1.78595, 2.45475, 3.56489", \
            "1.10571, 1.54345, 1.74657, 2.02931, 2.44847, 3.12675, 4.24324" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0550751, 0.282505, 0.441021, 0.703081, 1.14187, 1.87319, 3.09204", \
            "0.0552338, 0.282535, 0.44099, 0.703066, 1.14187, 1.87319, 3.09205", \
            "0.055526, 0.282539, 0.44097, 0.703059, 1.14187, 1.87318, 3.09205", \
            "0.0601699, 0.282512, 0.44097, 0.703047, 1.14186, 1.87317, 3.09204", \
            "0.0759792, 0.28407, 0.440994, 0.703043, 1.14183, 1.87316, 3.09203", \
            "0.09769, 0.311948, 0.453233, 0.703928, 1.14183, 1.87315, 3.09202", \
            "0.123762, 0.383212, 0.525644, 0.749315, 1.15339, 1.87314, 3.09201" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00628683, 0.00653202, 0.00649794, 0.00641007, 0.00623229, 0.00591457, 0.00535903", \
            "0.00366652, 0.00410667, 0.00412461, 0.00408046, 0.00392344, 0.00362497, 0.00307664", \
            "0.00256909, 0.00316865, 0.00322135, 0.00319766, 0.00307722, 0.00278992, 0.00225922", \
            "0.00121888, 0.00225623, 0.00241482, 0.00248113, 0.0024194, 0.00218613, 0.0016582", \
            "-0.00072682, 0.00107311, 0.00157665, 0.00194249, 0.00211821, 0.00201801, 0.00161147", \
            "-0.00424379, -0.0012691, -0.000275624, 0.000789049, 0.00172666, 0.00219089, 0.00217864", \
            "-0.0112403, -0.00678082, -0.0050509, -0.00305436, -0.000850927, 0.00129648, 0.00264915" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154135, 0.0248798, 0.0310731, 0.0411837, 0.059018, 0.0877235, 0.133082", \
            "0.0131346, 0.0232412, 0.0295684, 0.039855, 0.0570281, 0.0854968, 0.132878", \
            "0.0127415, 0.0229489, 0.0293458, 0.0396931, 0.0568698, 0.0853731, 0.132748", \
            "0.013433, 0.0240425, 0.0305303, 0.040991, 0.0582275, 0.0867549, 0.134173", \
            "0.0151349, 0.0276367, 0.0344269, 0.0451365, 0.0625527, 0.0912387, 0.138759", \
            "0.0176532, 0.0344628, 0.0424116, 0.054041, 0.0721449, 0.101303, 0.149125", \
            "0.0206763, 0.0441709, 0.0548412, 0.0693639, 0.0898547, 0.12068, 0.169637" \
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
            "0.104528, 0.295344, 0.425973, 0.6419, 1.00308, 1.60436, 2.60599", \
            "0.127072, 0.319173, 0.450252, 0.666453, 1.02783, 1.62928, 2.63102", \
            "0.151049, 0.343838, 0.475119, 0.691484, 1.05301, 1.6546, 2.65644", \
            "0.187365, 0.391734, 0.52347, 0.740217, 1.10206, 1.70395, 2.70603", \
            "0.235189, 0.484956, 0.62009, 0.838351, 1.20136, 1.80417, 2.80693", \
            "0.292373, 0.632616, 0.795978, 1.03238, 1.40008, 2.0062, 3.01134", \
            "0.352074, 0.837658, 1.05515, 1.35282, 1.77642, 2.40258, 3.4162" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0517333, 0.286575, 0.450472, 0.721602, 1.17565, 1.93238, 3.19369", \
            "0.0521421, 0.286611, 0.450527, 0.721643, 1.17568, 1.93243, 3.19372", \
            "0.0557563, 0.286624, 0.450536, 0.721645, 1.17568, 1.93244, 3.19372", \
            "0.0699937, 0.287763, 0.45056, 0.721665, 1.17569, 1.93244, 3.19373", \
            "0.0940838, 0.308419, 0.459793, 0.722654, 1.1757, 1.93245, 3.19374", \
            "0.125921, 0.372621, 0.516561, 0.7568, 1.18533, 1.93247, 3.19375", \
            "0.163961, 0.477598, 0.639227, 0.884409, 1.27852, 1.97293, 3.19642" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143212, 0.35795, 0.502726, 0.741512, 1.14062, 1.80518, 2.91237", \
            "0.168542, 0.386088, 0.531608, 0.77095, 1.17047, 1.83531, 2.94268", \
            "0.203268, 0.421302, 0.567225, 0.806924, 1.20673, 1.87178, 2.97927", \
            "0.278414, 0.498982, 0.645425, 0.885637, 1.28592, 1.95133, 3.05905", \
            "0.416532, 0.660234, 0.808263, 1.04977, 1.45114, 2.11741, 3.22576", \
            "0.66221, 0.97718, 1.13458, 1.381, 1.78599, 2.45489, 3.5651", \
            "1.10564, 1.54345, 1.74655, 2.0293, 2.44847, 3.12678, 4.24332" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0550705, 0.282508, 0.441021, 0.703079, 1.14187, 1.87319, 3.09204", \
            "0.0552592, 0.282537, 0.440986, 0.703067, 1.14187, 1.87318, 3.09205", \
            "0.0555362, 0.28254, 0.440971, 0.70306, 1.14187, 1.87318, 3.09205", \
            "0.0602452, 0.282512, 0.44097, 0.703047, 1.14186, 1.87317, 3.09204", \
            "0.0759906, 0.284075, 0.440994, 0.703042, 1.14183, 1.87316, 3.09203", \
            "0.0976951, 0.311983, 0.453265, 0.703912, 1.14183, 1.87315, 3.09202", \
            "0.123774, 0.383213, 0.525647, 0.749326, 1.1534, 1.87314, 3.09201" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00633364, 0.0065828, 0.00655736, 0.00650282, 0.00635357, 0.00603218, 0.00543773", \
            "0.00367655, 0.00411653, 0.00414341, 0.00411327, 0.00399671, 0.00368169, 0.0030936", \
            "0.00256233, 0.00316258, 0.00322289, 0.00321765, 0.00311363, 0.00283317, 0.00226209", \
            "0.00119105, 0.00223125, 0.00239448, 0.00247457, 0.00242926, 0.00218986, 0.00163258", \
            "-0.000774559, 0.00102651, 0.00153407, 0.00190468, 0.00207273, 0.00197708, 0.00155177", \
            "-0.0043237, -0.00133707, -0.000339868, 0.000721446, 0.00165022, 0.00210519, 0.00206046", \
            "-0.0113834, -0.00688698, -0.00514024, -0.00313425, -0.000981843, 0.00113993, 0.00245826" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153618, 0.0251021, 0.0313884, 0.0416834, 0.0588621, 0.087334, 0.134784", \
            "0.0131404, 0.0233066, 0.0297123, 0.0401077, 0.0573127, 0.0858303, 0.13332", \
            "0.0127521, 0.0230282, 0.0294943, 0.0399292, 0.0571851, 0.0857269, 0.133211", \
            "0.013461, 0.0241501, 0.0307178, 0.0412443, 0.0585502, 0.0871338, 0.134653", \
            "0.0152396, 0.0278209, 0.0347085, 0.0454869, 0.0629526, 0.0916898, 0.139287", \
            "0.0178858, 0.0347945, 0.0429077, 0.0546126, 0.0727084, 0.101877, 0.149762", \
            "0.021121, 0.0448409, 0.0557406, 0.0703244, 0.090766, 0.121526, 0.170493" \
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
            "0.105534, 0.296317, 0.426946, 0.642847, 1.004, 1.60528, 2.6069", \
            "0.128106, 0.320197, 0.451267, 0.667463, 1.02883, 1.63028, 2.63202", \
            "0.152175, 0.344963, 0.476242, 0.692604, 1.05412, 1.65571, 2.65755", \
            "0.188566, 0.392944, 0.52468, 0.741427, 1.10326, 1.70515, 2.70723", \
            "0.236462, 0.486198, 0.621348, 0.839608, 1.20262, 1.80542, 2.80818", \
            "0.293685, 0.63386, 0.797225, 1.03365, 1.40135, 2.00747, 3.01261", \
            "0.353441, 0.838947, 1.05641, 1.35407, 1.77768, 2.40386, 3.41748" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051837, 0.286563, 0.450483, 0.721599, 1.17566, 1.93242, 3.1937", \
            "0.0519869, 0.286599, 0.450518, 0.721635, 1.17568, 1.93243, 3.19372", \
            "0.0556538, 0.286609, 0.450527, 0.721635, 1.17568, 1.93244, 3.19373", \
            "0.0701535, 0.287752, 0.450555, 0.721656, 1.17569, 1.93245, 3.19373", \
            "0.0939892, 0.308472, 0.459832, 0.72266, 1.17571, 1.93246, 3.19374", \
            "0.125905, 0.372568, 0.516567, 0.75684, 1.18535, 1.93247, 3.19375", \
            "0.163953, 0.477551, 0.639194, 0.884403, 1.27856, 1.97296, 3.19642" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.144223, 0.358899, 0.503654, 0.742422, 1.14152, 1.80607, 2.91326", \
            "0.16953, 0.387076, 0.532586, 0.771921, 1.17144, 1.83628, 2.94365", \
            "0.204383, 0.422415, 0.568332, 0.808024, 1.20783, 1.87287, 2.98037", \
            "0.279614, 0.500215, 0.646659, 0.886869, 1.28714, 1.95256, 3.06029", \
            "0.417723, 0.661524, 0.809562, 1.05108, 1.45244, 2.11872, 3.22707", \
            "0.663412, 0.978523, 1.13588, 1.38232, 1.78733, 2.45624, 3.56645", \
            "1.10693, 1.54468, 1.74781, 2.0306, 2.44981, 3.12814, 4.24469" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.055187, 0.282518, 0.441019, 0.703074, 1.14186, 1.87319, 3.09204", \
            "0.0553626, 0.282548, 0.440978, 0.703067, 1.14187, 1.87319, 3.09205", \
            "0.0556309, 0.282547, 0.440984, 0.703066, 1.14187, 1.87318, 3.09205", \
            "0.0601657, 0.28253, 0.440959, 0.703051, 1.14185, 1.87317, 3.09204", \
            "0.0761046, 0.28407, 0.441005, 0.703038, 1.14183, 1.87315, 3.09203", \
            "0.0976707, 0.312015, 0.453312, 0.703932, 1.14182, 1.87314, 3.09201", \
            "0.123805, 0.383265, 0.525711, 0.749399, 1.15343, 1.87314, 3.092" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0061861, 0.00642493, 0.0063969, 0.00633886, 0.00617958, 0.00583315, 0.00520479", \
            "0.00349429, 0.00392979, 0.00395174, 0.00392103, 0.00378157, 0.00347635, 0.00285252", \
            "0.00237078, 0.00296573, 0.00302196, 0.00302052, 0.0029049, 0.00259716, 0.00200055", \
            "0.000995823, 0.00202807, 0.00218633, 0.00225737, 0.00221112, 0.00195425, 0.00139183", \
            "-0.000977529, 0.000812857, 0.00131793, 0.00168506, 0.00183743, 0.00174396, 0.00127027", \
            "-0.0045358, -0.00156462, -0.000564191, 0.000486134, 0.00139371, 0.00186614, 0.00178252", \
            "-0.0116161, -0.00713902, -0.00539844, -0.00342279, -0.00125553, 0.000853614, 0.00212801" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156059, 0.0252818, 0.031601, 0.041886, 0.0590669, 0.0875594, 0.135023", \
            "0.013326, 0.0235052, 0.0299052, 0.0402976, 0.0575046, 0.0860416, 0.133543", \
            "0.0129461, 0.0232244, 0.0296916, 0.0401429, 0.0573649, 0.0859491, 0.133444", \
            "0.0136545, 0.02435, 0.0309209, 0.0414458, 0.0587401, 0.0873645, 0.134892", \
            "0.0154351, 0.028026, 0.0349302, 0.0457082, 0.0631841, 0.0919344, 0.139556", \
            "0.0180881, 0.0350153, 0.0431326, 0.054836, 0.0729498, 0.1021, 0.150009", \
            "0.0213409, 0.0450725, 0.0559853, 0.0705989, 0.0910149, 0.121789, 0.170778" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00234358;
      rise_capacitance : 0.00234214;
      rise_capacitance_range (0.00234214, 0.00234214);
      fall_capacitance : 0.00234503;
      fall_capacitance_range (0.002345, 0.00234503);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0024966;
      rise_capacitance : 0.00249516;
      rise_capacitance_range (0.00249516, 0.00249516);
      fall_capacitance : 0.00249803;
      fall_capacitance_range (0.00249803, 0.00249803);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00266796;
      rise_capacitance : 0.0026661;
      rise_capacitance_range (0.0026661, 0.0026661);
      fall_capacitance : 0.00266982;
      fall_capacitance_range (0.00266982, 0.00266982);
    }
  }
  cell (esmaj_cel2_1) {
    area : 16.3296;
    cell_leakage_power : 121.882;
    leakage_power () {
      value : 125.724;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 125.419;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 133.669;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 133.79;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 120.541;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 92.1509;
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
            "0.123943, 0.197517, 0.241188, 0.312204, 0.430408, 0.627054, 0.954541", \
            "0.152851, 0.226185, 0.270025, 0.34116, 0.459434, 0.656069, 0.98353", \
            "0.180623, 0.253901, 0.297792, 0.369052, 0.487457, 0.684176, 1.01167", \
            "0.229996, 0.304756, 0.348646, 0.419968, 0.538495, 0.735345, 1.06293", \
            "0.304828, 0.384348, 0.428514, 0.499749, 0.618092, 0.814782, 1.14233", \
            "0.410817, 0.499882, 0.544863, 0.616187, 0.734339, 0.930762, 1.25793", \
            "0.556555, 0.662386, 0.710053, 0.782219, 0.900282, 1.09658, 1.4237" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375212, 0.117597, 0.177071, 0.277357, 0.44648, 0.729114, 1.20048", \
            "0.0374197, 0.117677, 0.17714, 0.277331, 0.44646, 0.729093, 1.20042", \
            "0.0375501, 0.117652, 0.177151, 0.277361, 0.446416, 0.729085, 1.20042", \
            "0.0418429, 0.11878, 0.177693, 0.277496, 0.446451, 0.729077, 1.20042", \
            "0.0515419, 0.123751, 0.180679, 0.279063, 0.447082, 0.729263, 1.20043", \
            "0.0671884, 0.134296, 0.187893, 0.283203, 0.449238, 0.730527, 1.20107", \
            "0.088318, 0.154138, 0.202548, 0.292301, 0.454229, 0.733354, 1.20291" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.140012, 0.209998, 0.24794, 0.307896, 0.406473, 0.56978, 0.841432", \
            "0.165559, 0.235316, 0.27335, 0.33337, 0.431968, 0.595272, 0.866903", \
            "0.189701, 0.259473, 0.297604, 0.35772, 0.456385, 0.619723, 0.891367", \
            "0.232188, 0.303875, 0.342214, 0.402474, 0.501247, 0.664678, 0.936375", \
            "0.294936, 0.371437, 0.410662, 0.471438, 0.570412, 0.73361, 1.00513", \
            "0.37958, 0.464713, 0.505475, 0.567117, 0.666276, 0.82959, 1.10104", \
            "0.485472, 0.585214, 0.629276, 0.693051, 0.793055, 0.956519, 1.22796" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0404705, 0.104924, 0.150436, 0.22755, 0.359289, 0.581036, 0.95173", \
            "0.0403983, 0.104939, 0.150421, 0.227526, 0.35925, 0.581008, 0.9517", \
            "0.0407612, 0.10505, 0.150472, 0.227543, 0.359259, 0.58101, 0.951696", \
            "0.0451534, 0.106762, 0.151489, 0.228064, 0.35941, 0.581021, 0.951699", \
            "0.053821, 0.113155, 0.1563, 0.231372, 0.361223, 0.581738, 0.951777", \
            "0.0685367, 0.124785, 0.165558, 0.237779, 0.365241, 0.584207, 0.953406", \
            "0.0887178, 0.144783, 0.18209, 0.249855, 0.372914, 0.588558, 0.956223" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00646542, 0.00702873, 0.00708513, 0.00709089, 0.00706687, 0.00702614, 0.00696467", \
            "0.00626956, 0.0067677, 0.00686191, 0.00690661, 0.00690302, 0.00686574, 0.00680168", \
            "0.00611206, 0.00658353, 0.00670312, 0.00678626, 0.00681861, 0.00680417, 0.00675095", \
            "0.00601421, 0.00639567, 0.00652709, 0.0066437, 0.00672188, 0.00674707, 0.00671914", \
            "0.00613053, 0.00638565, 0.00650569, 0.0066316, 0.00674292, 0.00681133, 0.00682556", \
            "0.00674306, 0.00679944, 0.00689145, 0.00700534, 0.00712201, 0.00722152, 0.00727679", \
            "0.00829238, 0.00806051, 0.0081069, 0.00818929, 0.00829435, 0.00840313, 0.00849336" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114777, 0.0119881, 0.0120398, 0.0120591, 0.0120683, 0.0120819, 0.0121142", \
            "0.0113392, 0.0118794, 0.0119508, 0.0119903, 0.0120114, 0.0120129, 0.0120441", \
            "0.0112594, 0.0117474, 0.0118581, 0.0119304, 0.0119721, 0.0119875, 0.0120188", \
            "0.011203, 0.0116193, 0.0117594, 0.0118772, 0.0119574, 0.0120012, 0.0120444", \
            "0.0113864, 0.01167, 0.0118134, 0.0119579, 0.0120729, 0.0121506, 0.0122133", \
            "0.0121742, 0.012204, 0.0123266, 0.0124735, 0.0126085, 0.012718, 0.0128105", \
            "0.0139228, 0.0136266, 0.0137072, 0.0138262, 0.0139473, 0.0140729, 0.0142201" \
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
            "0.128762, 0.202704, 0.246678, 0.317965, 0.436399, 0.633115, 0.960514", \
            "0.157674, 0.231251, 0.275212, 0.346579, 0.465071, 0.661849, 0.989279", \
            "0.187788, 0.261163, 0.305188, 0.376615, 0.495212, 0.692086, 1.01961", \
            "0.242334, 0.317063, 0.361016, 0.432471, 0.551172, 0.748215, 1.07592", \
            "0.321125, 0.401035, 0.445111, 0.516524, 0.635027, 0.831857, 1.15961", \
            "0.42812, 0.519649, 0.564078, 0.63493, 0.752979, 0.949763, 1.27728", \
            "0.572209, 0.683027, 0.730571, 0.8018, 0.919086, 1.1151, 1.44242" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037245, 0.117611, 0.177168, 0.277413, 0.446539, 0.729227, 1.20056", \
            "0.0372932, 0.117499, 0.177067, 0.27734, 0.446449, 0.72909, 1.20045", \
            "0.0375638, 0.117709, 0.177152, 0.277341, 0.446447, 0.729092, 1.20042", \
            "0.0432415, 0.119022, 0.177623, 0.277453, 0.446478, 0.729082, 1.20041", \
            "0.0559705, 0.124811, 0.181465, 0.279692, 0.447568, 0.729436, 1.20043", \
            "0.0745812, 0.137427, 0.189338, 0.28393, 0.450126, 0.731528, 1.20185", \
            "0.0972851, 0.161135, 0.206707, 0.293996, 0.454838, 0.734131, 1.20423" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.140918, 0.211228, 0.249381, 0.309525, 0.408195, 0.571471, 0.842997", \
            "0.167828, 0.237841, 0.276018, 0.336208, 0.434918, 0.598224, 0.869732", \
            "0.19641, 0.266281, 0.304516, 0.364778, 0.46357, 0.626941, 0.89849", \
            "0.248423, 0.319673, 0.357992, 0.418326, 0.517214, 0.680702, 0.952348", \
            "0.320982, 0.397168, 0.436144, 0.496951, 0.596108, 0.759313, 1.03082", \
            "0.413753, 0.500265, 0.540309, 0.601154, 0.699889, 0.863358, 1.13535", \
            "0.527642, 0.631052, 0.674854, 0.737328, 0.835909, 0.998552, 1.26984" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403406, 0.10484, 0.15035, 0.227554, 0.359308, 0.581074, 0.951824", \
            "0.0406456, 0.10486, 0.150261, 0.227542, 0.359273, 0.580991, 0.951734", \
            "0.0409099, 0.104861, 0.150404, 0.227548, 0.359259, 0.581005, 0.951715", \
            "0.0460458, 0.106819, 0.151339, 0.227912, 0.359368, 0.58101, 0.951697", \
            "0.0588029, 0.114366, 0.157232, 0.232011, 0.361763, 0.582031, 0.951756", \
            "0.0773706, 0.128647, 0.167499, 0.23871, 0.36602, 0.58543, 0.954538", \
            "0.0998478, 0.152935, 0.187418, 0.25219, 0.373496, 0.589074, 0.957437" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00679214, 0.00746904, 0.00760533, 0.00769174, 0.00773061, 0.00771525, 0.00763891", \
            "0.00648895, 0.00707092, 0.00721832, 0.00732969, 0.00739411, 0.00740233, 0.00734382", \
            "0.00635765, 0.00685426, 0.00700771, 0.00714147, 0.00723589, 0.00727642, 0.00724676", \
            "0.00629146, 0.00665165, 0.00680253, 0.00695321, 0.00708167, 0.00716534, 0.00718166", \
            "0.00649554, 0.00671589, 0.00684071, 0.00698211, 0.00712221, 0.00723798, 0.00731009", \
            "0.00733283, 0.00728229, 0.0073692, 0.00748361, 0.00761084, 0.00773658, 0.00783836", \
            "0.00921203, 0.00881324, 0.00884246, 0.00891277, 0.00901173, 0.00913103, 0.00925211" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112001, 0.0118751, 0.0119998, 0.0121106, 0.0120683, 0.0120628, 0.0120225", \
            "0.0110329, 0.0116633, 0.0117974, 0.0118727, 0.0118668, 0.0118322, 0.0118008", \
            "0.010971, 0.0115333, 0.0116725, 0.0117609, 0.0117804, 0.0117477, 0.011727", \
            "0.0110143, 0.011457, 0.0116066, 0.0117084, 0.0117304, 0.0117192, 0.0117253", \
            "0.0114181, 0.0116356, 0.0117681, 0.011836, 0.01182, 0.0118078, 0.0118576", \
            "0.0124606, 0.0123739, 0.0124512, 0.0124353, 0.0123055, 0.0122348, 0.0123249", \
            "0.0145769, 0.0141203, 0.014112, 0.0139258, 0.0135532, 0.0133353, 0.0134642" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00333858;
      rise_capacitance : 0.00328147;
      rise_capacitance_range (0.00328147, 0.00328147);
      fall_capacitance : 0.00339569;
      fall_capacitance_range (0.00339569, 0.00339569);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0038209;
      rise_capacitance : 0.00381681;
      rise_capacitance_range (0.00381681, 0.00381681);
      fall_capacitance : 0.00382498;
      fall_capacitance_range (0.00382498, 0.00382498);
    }
  }
}
