/* driverslice_ss: written by driverslice.characterise from ngspice runs on the netlists of signoff extract; do not edit */
library (driverslice_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (driverslice_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : driverslice_ss;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.45, 1");
    index_2 ("0.002, 0.006, 0.015, 0.03, 0.05, 0.09, 0.16");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.45, 1");
    index_2 ("0.002, 0.006, 0.015, 0.03, 0.05, 0.09, 0.16");
  }
  cell (slice_inv_x4) {
    area : 638.4;
    cell_leakage_power : 1242.73;
    leakage_power () {
      when : "!A";
      value : 583.838;
    }
    leakage_power () {
      when : "A";
      value : 1901.62;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.0125753;
      fall_capacitance : 0.0125727;
      capacitance : 0.0125753;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0187048, 0.0235328, 0.0337895, 0.0503744, 0.0721019, 0.115536, 0.191279", \
            "0.0250407, 0.0297383, 0.0399985, 0.0567048, 0.078696, 0.122224, 0.197942", \
            "0.0349797, 0.0408008, 0.0510155, 0.0676859, 0.0896787, 0.13326, 0.2092", \
            "0.0480248, 0.0570321, 0.072099, 0.090186, 0.112118, 0.15562, 0.231587", \
            "0.0645844, 0.0783768, 0.101687, 0.129476, 0.15707, 0.201079, 0.276988", \
            "0.0885616, 0.110216, 0.147808, 0.193617, 0.239381, 0.306714, 0.391553", \
            "0.116948, 0.149238, 0.206208, 0.278287, 0.351719, 0.462139, 0.600845" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0128785, 0.0191044, 0.0330942, 0.0563774, 0.0873354, 0.149627, 0.258378", \
            "0.0133231, 0.0190854, 0.0330684, 0.0563884, 0.0875028, 0.149567, 0.258377", \
            "0.0190143, 0.022961, 0.0343095, 0.0564267, 0.0875231, 0.149613, 0.258257", \
            "0.0305635, 0.0356059, 0.0444579, 0.0615853, 0.0889517, 0.149493, 0.257998", \
            "0.0484247, 0.0561964, 0.0691306, 0.08495, 0.105097, 0.155914, 0.258004", \
            "0.081602, 0.0947189, 0.116504, 0.142305, 0.167844, 0.207458, 0.286265", \
            "0.136035, 0.156922, 0.193005, 0.236775, 0.279298, 0.340878, 0.419306" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.016334, 0.0200754, 0.0280117, 0.0408911, 0.0578142, 0.0916799, 0.150805", \
            "0.0228528, 0.0265431, 0.0345629, 0.0475135, 0.0645949, 0.0984737, 0.157393", \
            "0.032192, 0.0373354, 0.0459047, 0.0589062, 0.0760201, 0.110008, 0.169144", \
            "0.044815, 0.0527708, 0.0660728, 0.0820226, 0.0990655, 0.133067, 0.192307", \
            "0.0613733, 0.0735803, 0.0943536, 0.118943, 0.14329, 0.179723, 0.238753", \
            "0.0861922, 0.10601, 0.139696, 0.180676, 0.221279, 0.28097, 0.355392", \
            "0.117067, 0.146897, 0.199467, 0.264982, 0.331043, 0.42977, 0.552303" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00940007, 0.01393, 0.0241204, 0.0411108, 0.0637969, 0.109136, 0.188333", \
            "0.0101934, 0.0140771, 0.0241444, 0.0411122, 0.0637158, 0.109156, 0.188369", \
            "0.0160773, 0.0186866, 0.0261394, 0.0413628, 0.0637871, 0.109074, 0.188474", \
            "0.0264221, 0.0304648, 0.037383, 0.0482866, 0.0666121, 0.109153, 0.188422", \
            "0.043394, 0.0497868, 0.0602423, 0.0727005, 0.0861536, 0.118861, 0.190092", \
            "0.075963, 0.0872855, 0.105398, 0.126063, 0.146358, 0.176936, 0.22638", \
            "0.130888, 0.149683, 0.180827, 0.216809, 0.251343, 0.300679, 0.363134" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0052082, 0.00548162, 0.00577533, 0.00595742, 0.0060455, 0.00612396, 0.00616304", \
            "0.00480957, 0.00503821, 0.00536959, 0.0056525, 0.00582955, 0.00597407, 0.00606443", \
            "0.00463779, 0.00477985, 0.00503921, 0.00532983, 0.00555575, 0.00577433, 0.00594349", \
            "0.00465931, 0.00471569, 0.00483862, 0.00502805, 0.0052338, 0.00548871, 0.00570593", \
            "0.00500807, 0.00496331, 0.00494702, 0.00497529, 0.00504577, 0.00521476, 0.00542435", \
            "0.00633051, 0.00611891, 0.00583925, 0.00561321, 0.00547916, 0.0053284, 0.00529552", \
            "0.00990236, 0.00941899, 0.00870883, 0.00801347, 0.00746478, 0.00686662, 0.00633379" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00447601, 0.00473774, 0.00499713, 0.00515115, 0.00524093, 0.00532783, 0.00542389", \
            "0.00403182, 0.00429132, 0.00463759, 0.00489541, 0.00505938, 0.00520849, 0.00533322", \
            "0.00380073, 0.00398235, 0.00429074, 0.00460261, 0.00482181, 0.00504607, 0.00521337", \
            "0.00378866, 0.00386814, 0.0040378, 0.00428672, 0.00451464, 0.00479487, 0.00503372", \
            "0.0041563, 0.00411794, 0.00410992, 0.00419001, 0.0043138, 0.00452373, 0.00480603", \
            "0.00554714, 0.0053437, 0.00506978, 0.00483805, 0.00471139, 0.00463892, 0.00467759", \
            "0.00925566, 0.00881417, 0.00812902, 0.00743263, 0.00687041, 0.00622852, 0.00572572" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118389;
      fall_capacitance : 0.00118418;
      capacitance : 0.00118418;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126559;
      fall_capacitance : 0.00126559;
      capacitance : 0.00126559;
    }
  }
  cell (slice_nand2_x2) {
    area : 638.4;
    cell_leakage_power : 577.57;
    leakage_power () {
      when : "!A&!B";
      value : 99.129;
    }
    leakage_power () {
      when : "!A&B";
      value : 358.892;
    }
    leakage_power () {
      when : "A&!B";
      value : 314.141;
    }
    leakage_power () {
      when : "A&B";
      value : 1538.12;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00690997;
      fall_capacitance : 0.00690946;
      capacitance : 0.00690997;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00766418;
      fall_capacitance : 0.00763412;
      capacitance : 0.00766418;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A & B)";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0303689, 0.0417813, 0.0665107, 0.106958, 0.160662, 0.267791, 0.454861", \
            "0.036242, 0.0477746, 0.0727595, 0.113467, 0.167376, 0.274665, 0.46168", \
            "0.0471038, 0.0584709, 0.0835326, 0.124493, 0.17856, 0.285766, 0.473288", \
            "0.0666231, 0.0807693, 0.105726, 0.146719, 0.200868, 0.308374, 0.496234", \
            "0.0930658, 0.114751, 0.149699, 0.192002, 0.246127, 0.353842, 0.541494", \
            "0.13495, 0.169987, 0.227438, 0.294518, 0.360309, 0.468289, 0.656086", \
            "0.191523, 0.244967, 0.33545, 0.444259, 0.55156, 0.708884, 0.909487" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0258242, 0.0411916, 0.0755829, 0.133381, 0.209847, 0.362834, 0.632443", \
            "0.0258461, 0.0411974, 0.0757831, 0.133362, 0.209744, 0.363106, 0.632794", \
            "0.0275351, 0.0413776, 0.0757615, 0.133039, 0.210037, 0.363798, 0.63207", \
            "0.0393252, 0.0490618, 0.0776979, 0.133092, 0.209751, 0.36354, 0.631138", \
            "0.0620369, 0.0743146, 0.0961984, 0.140714, 0.211569, 0.363356, 0.632467", \
            "0.104424, 0.124703, 0.157498, 0.196057, 0.247841, 0.375556, 0.633103", \
            "0.171848, 0.205332, 0.260482, 0.32251, 0.384597, 0.482694, 0.684814" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0301493, 0.0411388, 0.0652615, 0.10505, 0.157941, 0.263655, 0.448685", \
            "0.0353713, 0.0465141, 0.0708539, 0.110822, 0.163739, 0.26955, 0.454476", \
            "0.0451077, 0.0561426, 0.0805248, 0.120596, 0.173663, 0.27947, 0.464535", \
            "0.0612099, 0.0756013, 0.10052, 0.140506, 0.193697, 0.29961, 0.484697", \
            "0.0821659, 0.103387, 0.138398, 0.181322, 0.2342, 0.340001, 0.52515", \
            "0.112921, 0.14606, 0.201518, 0.267994, 0.335003, 0.442642, 0.626771", \
            "0.147723, 0.198279, 0.283902, 0.38734, 0.492455, 0.649583, 0.854605" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0236066, 0.03767, 0.0691867, 0.121636, 0.19156, 0.331515, 0.576262", \
            "0.0236233, 0.0376191, 0.0691609, 0.121602, 0.191564, 0.331275, 0.575932", \
            "0.0258429, 0.0381354, 0.0691731, 0.121662, 0.191664, 0.331565, 0.576318", \
            "0.0375745, 0.0468957, 0.0721093, 0.121634, 0.191619, 0.33156, 0.576294", \
            "0.0579471, 0.070322, 0.0918084, 0.131989, 0.194053, 0.331256, 0.576334", \
            "0.098108, 0.117138, 0.148853, 0.187869, 0.234796, 0.347417, 0.577175", \
            "0.164643, 0.195984, 0.246266, 0.305498, 0.365644, 0.460043, 0.638839" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0364003, 0.0477324, 0.0724739, 0.113066, 0.166816, 0.273952, 0.461123", \
            "0.0425403, 0.0540035, 0.0789166, 0.119604, 0.173417, 0.280632, 0.46778", \
            "0.0534553, 0.0649394, 0.0899434, 0.130765, 0.184664, 0.291927, 0.479242", \
            "0.0753879, 0.0875332, 0.11249, 0.153335, 0.207315, 0.314711, 0.50198", \
            "0.107844, 0.126304, 0.157766, 0.199098, 0.25299, 0.360345, 0.547765", \
            "0.160674, 0.190634, 0.242191, 0.304983, 0.368029, 0.475466, 0.662561", \
            "0.232523, 0.27896, 0.360991, 0.462812, 0.565599, 0.71869, 0.917048" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0318781, 0.0473341, 0.0820364, 0.139499, 0.216326, 0.369297, 0.637394", \
            "0.0318771, 0.0473342, 0.0820084, 0.139506, 0.216335, 0.369309, 0.637655", \
            "0.0323823, 0.0473291, 0.0820296, 0.139571, 0.216265, 0.369451, 0.637051", \
            "0.0407213, 0.052567, 0.0832675, 0.139479, 0.216372, 0.369646, 0.637726", \
            "0.0631418, 0.0753319, 0.0987636, 0.145907, 0.217325, 0.369313, 0.637662", \
            "0.106486, 0.126743, 0.158491, 0.197235, 0.251516, 0.380155, 0.637397", \
            "0.175284, 0.208601, 0.262989, 0.324027, 0.385866, 0.483778, 0.688171" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0353198, 0.0460507, 0.0699706, 0.109668, 0.162526, 0.268209, 0.453174", \
            "0.0419099, 0.0527684, 0.0768473, 0.116621, 0.169493, 0.27513, 0.459961", \
            "0.0524551, 0.0633759, 0.0875309, 0.127439, 0.180405, 0.286197, 0.471161", \
            "0.0704819, 0.0829069, 0.107298, 0.147314, 0.200425, 0.306313, 0.49128", \
            "0.0959631, 0.113121, 0.144039, 0.186093, 0.239341, 0.345511, 0.530752", \
            "0.134336, 0.162667, 0.210505, 0.26999, 0.333649, 0.44252, 0.628173", \
            "0.174674, 0.222406, 0.301428, 0.395563, 0.490265, 0.636927, 0.841125" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0236075, 0.0376683, 0.0691095, 0.121586, 0.191447, 0.33151, 0.576306", \
            "0.0236509, 0.0376634, 0.0691339, 0.121618, 0.191536, 0.331423, 0.576114", \
            "0.0238592, 0.0376897, 0.0691713, 0.121694, 0.191665, 0.331554, 0.576415", \
            "0.0293304, 0.0411244, 0.0700784, 0.121623, 0.191638, 0.331577, 0.575911", \
            "0.0427916, 0.0558355, 0.0815263, 0.126917, 0.192706, 0.331399, 0.576308", \
            "0.0755424, 0.0925007, 0.12288, 0.165489, 0.219703, 0.341768, 0.576852", \
            "0.140491, 0.164719, 0.20585, 0.258081, 0.316933, 0.423685, 0.621049" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00359486, 0.00375956, 0.00388475, 0.00395168, 0.00397023, 0.00397614, 0.00397622", \
            "0.00332991, 0.00353124, 0.00374233, 0.00386646, 0.00392809, 0.00396554, 0.00398525", \
            "0.00313846, 0.00330971, 0.00354805, 0.00372772, 0.0038438, 0.00391309, 0.00394123", \
            "0.00304529, 0.00314064, 0.00332577, 0.00352496, 0.00366999, 0.00379103, 0.00388325", \
            "0.00312123, 0.00313917, 0.00320131, 0.00332914, 0.00346872, 0.0036315, 0.00375584", \
            "0.00360709, 0.00350956, 0.00342102, 0.0033709, 0.0033707, 0.00344367, 0.0035838", \
            "0.00506655, 0.00479483, 0.00444337, 0.00414688, 0.00394748, 0.00372097, 0.00359475" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0036308, 0.00372259, 0.00379518, 0.00383493, 0.00385911, 0.00388855, 0.00392544", \
            "0.00343192, 0.00356597, 0.00369336, 0.00377361, 0.00381611, 0.00385958, 0.00390596", \
            "0.00327122, 0.00340643, 0.00356893, 0.00368362, 0.00375175, 0.00381735, 0.00387503", \
            "0.00317939, 0.00327333, 0.0034215, 0.0035587, 0.00365582, 0.00374756, 0.00383712", \
            "0.00325631, 0.00327269, 0.00333687, 0.00344681, 0.00354168, 0.00365059, 0.00375198", \
            "0.00377293, 0.00367314, 0.00357587, 0.00353074, 0.00353667, 0.00358417, 0.0036468", \
            "0.00531911, 0.00504785, 0.0046823, 0.00436261, 0.00415206, 0.00390961, 0.0038012" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.00421243, 0.00424634, 0.00427039, 0.00427259, 0.00425642, 0.00421715, 0.00414863", \
            "0.00402038, 0.00408693, 0.00415303, 0.00418672, 0.00418549, 0.00416614, 0.00409774", \
            "0.00386284, 0.00393765, 0.00403167, 0.00409424, 0.00412061, 0.00411027, 0.0040615", \
            "0.00376318, 0.0038119, 0.00389797, 0.00397878, 0.00402334, 0.00404273, 0.00401693", \
            "0.00380624, 0.00380939, 0.00383058, 0.00387674, 0.00391695, 0.00395665, 0.00394059", \
            "0.00422001, 0.00414677, 0.00405892, 0.00397504, 0.00392766, 0.0039016, 0.00385913", \
            "0.00553276, 0.00533735, 0.0050476, 0.00476728, 0.00454508, 0.00425016, 0.0040182" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00573332, 0.00577622, 0.00581186, 0.00583625, 0.00585269, 0.00587426, 0.00590816", \
            "0.00561776, 0.00569076, 0.00575899, 0.00580341, 0.00583008, 0.0058624, 0.00590072", \
            "0.00551165, 0.00559452, 0.00568893, 0.00575764, 0.00580051, 0.00584388, 0.0058877", \
            "0.00542091, 0.00549075, 0.00559389, 0.00568312, 0.00574625, 0.00581177, 0.00587048", \
            "0.00538879, 0.00543208, 0.00550534, 0.00560162, 0.00567582, 0.00576411, 0.00584904", \
            "0.00553086, 0.00551559, 0.00552403, 0.00557004, 0.00561489, 0.00570329, 0.00580585", \
            "0.00635549, 0.00621227, 0.00603836, 0.00591304, 0.00585408, 0.0058152, 0.00584516" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.0012654;
      fall_capacitance : 0.00126572;
      capacitance : 0.00126572;
    }
  }
  cell (slice_tap) {
    area : 638.4;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00130456;
      fall_capacitance : 0.0013049;
      capacitance : 0.0013049;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00125042;
      fall_capacitance : 0.00125083;
      capacitance : 0.00125083;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00138779;
      fall_capacitance : 0.0013876;
      capacitance : 0.00138779;
    }
  }
  cell (slice_rail) {
    area : 638.4;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00123577;
      fall_capacitance : 0.00123605;
      capacitance : 0.00123605;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118154;
      fall_capacitance : 0.00118175;
      capacitance : 0.00118175;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126556;
      fall_capacitance : 0.00126558;
      capacitance : 0.00126558;
    }
  }
}
