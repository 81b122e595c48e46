/* Written by python -m esmaj.char --corner typ_1p20V_25C --corner slow_1p08V_125C --netlists build/extracted --lef build/lef/esmaj.lef --out-dir build/lib esmaj_atmr_1 esmaj_cel2_1
   Do not edit; rebuild it with the same command. Delays, slews, energies, capacitances and
   leakage come from ngspice runs of the netlists that signoff extract writes, with the kit's
   tt models at 1.2 V and 25 C, and the kit's thresholds and index values.
   Energy is the supply energy of an edge less the standing current at the end of its window,
   and for a rising output less the load's C V2. Leakage is the power from every source at the
   operating point of each state, which for a voter with one input against the others is its
   static contention current. */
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
            "0.00198941, 0.00227572, 0.00229972, 0.00231533, 0.00232374, 0.00232856, 0.0023286", \
            "0.000780352, 0.000932376, 0.000971039, 0.00100184, 0.00102362, 0.00103111, 0.00103959", \
            "0.000351655, 0.000330068, 0.000356968, 0.000384519, 0.000408519, 0.00042532, 0.000439322", \
            "-0.000152239, -0.000476779, -0.000493783, -0.00049749, -0.000492703, -0.000481923, -0.000477957", \
            "-0.000654725, -0.0016027, -0.0017315, -0.00183447, -0.00190978, -0.00195608, -0.00198126", \
            "-0.00126836, -0.00321912, -0.00359672, -0.00393707, -0.00423769, -0.00446473, -0.00464712", \
            "-0.00228322, -0.00554116, -0.00640075, -0.00723867, -0.00803192, -0.00875002, -0.00935484" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00513854, 0.00544066, 0.00544924, 0.00546787, 0.00550299, 0.00548593, 0.00548549", \
            "0.00353565, 0.00371667, 0.00376991, 0.00381616, 0.00385053, 0.00385702, 0.00386784", \
            "0.00258967, 0.00260928, 0.00265462, 0.00269766, 0.00272952, 0.00275822, 0.00275805", \
            "0.00111716, 0.000783502, 0.000785195, 0.000805855, 0.000827249, 0.000846506, 0.000858601", \
            "-0.00136892, -0.00236386, -0.00248328, -0.00256057, -0.00260873, -0.00264301, -0.00265615", \
            "-0.00599003, -0.00799157, -0.00837221, -0.008705, -0.00898646, -0.00918796, -0.00932179", \
            "-0.0149898, -0.0183134, -0.0192165, -0.0200783, -0.0208671, -0.0215338, -0.0220771" \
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
            "0.00201279, 0.0022996, 0.00232361, 0.00233804, 0.00234769, 0.00235137, 0.0023515", \
            "0.000803703, 0.000956223, 0.000993697, 0.00102572, 0.00104633, 0.00106587, 0.00107444", \
            "0.000374889, 0.000352681, 0.000380793, 0.000408361, 0.000431193, 0.000448045, 0.000450132", \
            "-0.000128509, -0.000453034, -0.000470028, -0.000473719, -0.000468903, -0.000459277, -0.000455233", \
            "-0.000631128, -0.0015779, -0.00170788, -0.00181084, -0.00188492, -0.00193359, -0.00195871", \
            "-0.00124623, -0.00319579, -0.00357338, -0.00391492, -0.00421553, -0.00444255, -0.00462491", \
            "-0.00225923, -0.00551958, -0.00637797, -0.00721709, -0.00802236, -0.00872847, -0.00932132" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00511527, 0.00541729, 0.00544741, 0.00546473, 0.00545647, 0.00548472, 0.00547179", \
            "0.00351315, 0.00369204, 0.00374763, 0.00379017, 0.00382077, 0.00384377, 0.00383011", \
            "0.00256724, 0.0025846, 0.00263108, 0.00267522, 0.00271651, 0.00273293, 0.00273229", \
            "0.00109365, 0.000761109, 0.000760344, 0.00078211, 0.000802146, 0.000821138, 0.000832793", \
            "-0.00139267, -0.00238527, -0.00250595, -0.00258452, -0.00263643, -0.00266854, -0.00268206", \
            "-0.00601304, -0.00801344, -0.00839891, -0.00873177, -0.00899773, -0.0092138, -0.00934791", \
            "-0.0150174, -0.0183398, -0.0192308, -0.0201047, -0.0208815, -0.0215483, -0.0221036" \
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
            "0.00186667, 0.00214598, 0.00216904, 0.00218713, 0.00221202, 0.00222749, 0.00223129", \
            "0.000606545, 0.000760519, 0.000798404, 0.000833183, 0.000867111, 0.000898058, 0.000911635", \
            "0.000177911, 0.000152164, 0.000178459, 0.000209069, 0.000242101, 0.000272355, 0.000292777", \
            "-0.00033505, -0.000658454, -0.000675718, -0.000678192, -0.000667015, -0.000650785, -0.000625736", \
            "-0.000836548, -0.0017836, -0.00191436, -0.00201735, -0.00209034, -0.0021328, -0.00214356", \
            "-0.00145173, -0.00340318, -0.00378015, -0.00412183, -0.0044163, -0.00465709, -0.00482641", \
            "-0.00246489, -0.00572433, -0.00658413, -0.00742479, -0.00821863, -0.00893768, -0.00953211" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00533858, 0.00563947, 0.00564499, 0.00568444, 0.00566113, 0.00567948, 0.00569607", \
            "0.00372009, 0.00390419, 0.0039576, 0.00400006, 0.00401459, 0.00404281, 0.00405584", \
            "0.00277108, 0.00279514, 0.00284028, 0.00287654, 0.00290555, 0.0029363, 0.00294755", \
            "0.0013013, 0.000968403, 0.000971572, 0.000980643, 0.00099837, 0.00102112, 0.00103903", \
            "-0.00118584, -0.0021749, -0.00229791, -0.0023832, -0.00244868, -0.00247541, -0.00248196", \
            "-0.00580661, -0.00780527, -0.00819721, -0.00853083, -0.00881968, -0.0090223, -0.00915999", \
            "-0.0148142, -0.0181312, -0.0190298, -0.0199057, -0.0207001, -0.0213841, -0.021916" \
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
            "0.00648378, 0.00705273, 0.00711373, 0.00712715, 0.00711624, 0.00709763, 0.00707274", \
            "0.00630075, 0.00680264, 0.00690132, 0.00695356, 0.00696305, 0.00694789, 0.00692037", \
            "0.00615564, 0.00662904, 0.00675296, 0.00684356, 0.00688899, 0.00689672, 0.00688004", \
            "0.00608179, 0.00646181, 0.00659729, 0.00672118, 0.00681242, 0.00685986, 0.00686847", \
            "0.00624295, 0.00649055, 0.00661417, 0.00674697, 0.00687128, 0.00696204, 0.00701283", \
            "0.00693922, 0.00697681, 0.00707152, 0.00719162, 0.00732112, 0.00744318, 0.00753497", \
            "0.00864715, 0.008375, 0.00842257, 0.00850993, 0.00862758, 0.00875929, 0.00888604" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114586, 0.0119631, 0.0120098, 0.0120206, 0.0120188, 0.0120175, 0.0120228", \
            "0.0113101, 0.0118455, 0.0119116, 0.0119419, 0.0119519, 0.011939, 0.0119436", \
            "0.0112204, 0.0117044, 0.0118093, 0.0118717, 0.0119025, 0.0119041, 0.011909", \
            "0.0111451, 0.0115591, 0.0116928, 0.0117997, 0.0118693, 0.0119007, 0.011918", \
            "0.0112929, 0.0115772, 0.0117133, 0.0118455, 0.0119522, 0.012022, 0.0120608", \
            "0.0120164, 0.0120531, 0.0121662, 0.0122988, 0.0124297, 0.012539, 0.0126122", \
            "0.0136542, 0.0133869, 0.0134589, 0.0135724, 0.0137139, 0.0138602, 0.0139881" \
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
            "0.00680189, 0.00748343, 0.00762266, 0.0077142, 0.00776236, 0.00776197, 0.00770843", \
            "0.00650621, 0.0070921, 0.00724232, 0.00735881, 0.00743269, 0.00745596, 0.00742015", \
            "0.00638202, 0.00688209, 0.00703828, 0.00717723, 0.00728134, 0.00733706, 0.00732998", \
            "0.00632942, 0.00669232, 0.00684584, 0.00700184, 0.00714045, 0.0072396, 0.00727833", \
            "0.00655841, 0.00678024, 0.00690752, 0.00705445, 0.00720552, 0.00733726, 0.00743147", \
            "0.00744171, 0.00739052, 0.00747953, 0.00759984, 0.00773955, 0.00788219, 0.00800543", \
            "0.0094078, 0.00900414, 0.00903495, 0.00911195, 0.00922623, 0.00936409, 0.00950546" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111743, 0.0118404, 0.0119651, 0.0120973, 0.0121285, 0.0122223, 0.0122608", \
            "0.0109956, 0.0116172, 0.011753, 0.0118611, 0.0119416, 0.0120161, 0.0120571", \
            "0.0109202, 0.011464, 0.0116145, 0.0117475, 0.0118696, 0.0119577, 0.0120183", \
            "0.010937, 0.0113729, 0.01153, 0.0116924, 0.0118496, 0.0119827, 0.0120713", \
            "0.0112919, 0.0115099, 0.0116519, 0.011816, 0.011999, 0.0121777, 0.0123127", \
            "0.0122441, 0.0121552, 0.0122612, 0.0124076, 0.0125935, 0.0128002, 0.0129842", \
            "0.0141957, 0.0137405, 0.0137887, 0.0138988, 0.0140756, 0.0143002, 0.0145288" \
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
