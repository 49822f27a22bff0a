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
            "0.00523665, 0.00551, 0.00580381, 0.00598589, 0.00607392, 0.00615238, 0.00619148", \
            "0.00483804, 0.0050667, 0.00539806, 0.00568101, 0.005858, 0.00600255, 0.00609284", \
            "0.00466631, 0.00480836, 0.00506771, 0.00535833, 0.00558423, 0.0058028, 0.00597193", \
            "0.0046878, 0.00474416, 0.00486713, 0.00505655, 0.00526229, 0.00551718, 0.00573438", \
            "0.00503657, 0.00499181, 0.00497551, 0.00500379, 0.00507428, 0.00524324, 0.00545281", \
            "0.00635899, 0.0061474, 0.00586773, 0.00564169, 0.00550764, 0.00535689, 0.00532398", \
            "0.00993086, 0.00944748, 0.00873731, 0.00804196, 0.00749325, 0.00689509, 0.00636224" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00444756, 0.00470928, 0.00496867, 0.00512269, 0.00521247, 0.00529935, 0.00539539", \
            "0.00400333, 0.00426284, 0.00460911, 0.00486692, 0.00503089, 0.00517999, 0.00530471", \
            "0.00377224, 0.00395386, 0.00426224, 0.00457412, 0.00479332, 0.00501757, 0.00518484", \
            "0.00376017, 0.00383965, 0.00400931, 0.00425822, 0.00448613, 0.00476636, 0.00500519", \
            "0.00412781, 0.00408945, 0.00408143, 0.00416151, 0.00428529, 0.0044952, 0.00477749", \
            "0.00551865, 0.0053152, 0.00504128, 0.00480955, 0.00468288, 0.00461039, 0.00464904", \
            "0.00922716, 0.00878567, 0.00810052, 0.00740412, 0.0068419, 0.00619999, 0.00569717" \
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
            "0.00382204, 0.00398675, 0.00411205, 0.00417917, 0.00419776, 0.00420347, 0.00420345", \
            "0.00355706, 0.00375853, 0.00396976, 0.00409387, 0.0041555, 0.00419297, 0.0042126", \
            "0.00336538, 0.00353677, 0.00377527, 0.00395496, 0.00407123, 0.00414036, 0.00416849", \
            "0.00327239, 0.00336755, 0.00355279, 0.00375216, 0.00389723, 0.00401821, 0.00411054", \
            "0.00334862, 0.00336656, 0.00342811, 0.00355608, 0.00369589, 0.00385872, 0.00398304", \
            "0.00383433, 0.00373676, 0.00364842, 0.00359789, 0.00359757, 0.0036707, 0.00381105", \
            "0.00529385, 0.00502212, 0.00467056, 0.00437415, 0.00417482, 0.00394789, 0.00382171" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00340188, 0.00349343, 0.00356588, 0.00360555, 0.00362975, 0.00365915, 0.00369592", \
            "0.0032036, 0.00333737, 0.00346461, 0.00354471, 0.00358715, 0.00363051, 0.00367681", \
            "0.00304329, 0.00317828, 0.00334053, 0.00345514, 0.00352318, 0.00358867, 0.00364612", \
            "0.00295193, 0.00304525, 0.00319336, 0.0033305, 0.00342756, 0.00351908, 0.00360852", \
            "0.00302878, 0.0030449, 0.00310929, 0.00321881, 0.00331357, 0.0034224, 0.00352363", \
            "0.00354551, 0.00344551, 0.0033482, 0.00330345, 0.00330892, 0.00335625, 0.00341877", \
            "0.00509177, 0.00482027, 0.00445466, 0.00413492, 0.0039244, 0.00368249, 0.00357323" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.00560322, 0.00563716, 0.00566126, 0.00566397, 0.00564726, 0.0056075, 0.00553672", \
            "0.00541123, 0.00547788, 0.00554385, 0.00557768, 0.0055762, 0.00555601, 0.00548569", \
            "0.00525321, 0.00532829, 0.00542205, 0.00548476, 0.00551121, 0.00550013, 0.00544936", \
            "0.00515378, 0.00520221, 0.00528803, 0.00536892, 0.00541317, 0.0054323, 0.00540459", \
            "0.00519788, 0.00520103, 0.00522127, 0.00526622, 0.00530613, 0.00534561, 0.00532777", \
            "0.00561056, 0.00553786, 0.00545039, 0.00536503, 0.00531672, 0.00528908, 0.00524494", \
            "0.00692155, 0.00672676, 0.00643724, 0.00615688, 0.00593427, 0.00563722, 0.00540257" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00425174, 0.00429451, 0.00433021, 0.00435442, 0.0043709, 0.00439234, 0.00442642", \
            "0.00413679, 0.00420932, 0.00427762, 0.00432222, 0.00434883, 0.00438093, 0.00441918", \
            "0.00402982, 0.00411244, 0.00420694, 0.00427579, 0.00431864, 0.00436196, 0.00440573", \
            "0.00393939, 0.00400869, 0.00411209, 0.00420152, 0.00426481, 0.00433016, 0.00438892", \
            "0.00390668, 0.00394911, 0.00402324, 0.00411907, 0.00419359, 0.0042821, 0.00436713", \
            "0.00404947, 0.00403396, 0.00404159, 0.00408707, 0.004132, 0.00422018, 0.00432295", \
            "0.00487395, 0.00473049, 0.00455708, 0.00443134, 0.00437168, 0.00433311, 0.00436205" \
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
