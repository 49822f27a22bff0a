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
  cell (slice_inv_x2) {
    area : 638.4;
    cell_leakage_power : 654.698;
    leakage_power () {
      when : "!A";
      value : 292.747;
    }
    leakage_power () {
      when : "A";
      value : 1016.65;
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
      rise_capacitance : 0.00705054;
      fall_capacitance : 0.00704801;
      capacitance : 0.00705054;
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
            "0.0210073, 0.0296543, 0.0483225, 0.0788871, 0.119454, 0.20038, 0.341915", \
            "0.027257, 0.0358944, 0.054675, 0.0854405, 0.125968, 0.20687, 0.3487", \
            "0.0378692, 0.046918, 0.0656439, 0.0964801, 0.137113, 0.218183, 0.360235", \
            "0.0524631, 0.0665248, 0.0881419, 0.118888, 0.159634, 0.240922, 0.382779", \
            "0.0712662, 0.0930049, 0.126373, 0.164247, 0.204998, 0.286245, 0.427707", \
            "0.0985265, 0.13326, 0.188312, 0.251046, 0.311522, 0.40045, 0.542121", \
            "0.130295, 0.182709, 0.269066, 0.370169, 0.469523, 0.61379, 0.792448" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0158827, 0.0275489, 0.053679, 0.0973133, 0.155452, 0.271809, 0.474139", \
            "0.0160281, 0.0275646, 0.0537018, 0.0972756, 0.155326, 0.27154, 0.475212", \
            "0.0207767, 0.0295844, 0.0536952, 0.0971098, 0.15535, 0.271635, 0.475401", \
            "0.0331358, 0.0412073, 0.0594057, 0.098244, 0.155458, 0.271449, 0.474773", \
            "0.0525192, 0.0646431, 0.0838232, 0.112622, 0.16133, 0.271567, 0.474565", \
            "0.0889106, 0.109131, 0.14004, 0.175708, 0.212259, 0.297184, 0.479687", \
            "0.147872, 0.181316, 0.233311, 0.29145, 0.346822, 0.428711, 0.562156" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0189973, 0.0261885, 0.0416397, 0.0670516, 0.10086, 0.168464, 0.286643", \
            "0.0254308, 0.0326515, 0.04828, 0.0738433, 0.107734, 0.175214, 0.293041", \
            "0.0358494, 0.0439646, 0.0595841, 0.0852745, 0.119176, 0.186764, 0.30508", \
            "0.0504546, 0.0631623, 0.0827196, 0.108343, 0.142208, 0.209875, 0.327594", \
            "0.0700715, 0.0896862, 0.120013, 0.154135, 0.188858, 0.25622, 0.374515", \
            "0.100719, 0.13241, 0.182673, 0.239575, 0.294218, 0.373736, 0.491204", \
            "0.14005, 0.189297, 0.268782, 0.361358, 0.451678, 0.582452, 0.743787" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0123888, 0.0214472, 0.0418562, 0.0758094, 0.121211, 0.211797, 0.370383", \
            "0.0126999, 0.0214534, 0.0418488, 0.0758563, 0.121084, 0.211599, 0.370207", \
            "0.0177292, 0.0238878, 0.0420541, 0.0758069, 0.121091, 0.211641, 0.370258", \
            "0.0291814, 0.0356903, 0.0487112, 0.0774136, 0.121212, 0.211722, 0.370203", \
            "0.0476224, 0.0576449, 0.0732097, 0.0940278, 0.129144, 0.212335, 0.370279", \
            "0.0831853, 0.100778, 0.126771, 0.155522, 0.184138, 0.24329, 0.378156", \
            "0.142469, 0.17205, 0.21735, 0.265552, 0.311595, 0.377501, 0.472792" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00321586, 0.00337704, 0.00349669, 0.00354816, 0.00356101, 0.00354928, 0.00352127", \
            "0.00298977, 0.00316159, 0.00334249, 0.00344651, 0.00350353, 0.00351506, 0.0034971", \
            "0.00287163, 0.0029961, 0.00317438, 0.00331723, 0.00340836, 0.00345134, 0.00347146", \
            "0.00285825, 0.00291032, 0.00302279, 0.00315672, 0.00325726, 0.00334497, 0.00338339", \
            "0.00300758, 0.00298944, 0.00300032, 0.00304534, 0.00311588, 0.00320277, 0.00328017", \
            "0.00364452, 0.00349236, 0.00333935, 0.00324615, 0.00316177, 0.00313074, 0.00313983", \
            "0.00542307, 0.00505552, 0.00459384, 0.00420789, 0.00394348, 0.00361998, 0.00330831" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00223221, 0.00238942, 0.00250287, 0.00256573, 0.00260511, 0.00265528, 0.00273185", \
            "0.00198988, 0.00217938, 0.00236416, 0.00247731, 0.00254168, 0.00260875, 0.00268429", \
            "0.00184013, 0.00199309, 0.00220138, 0.00235858, 0.00245505, 0.00255135, 0.00265979", \
            "0.00180103, 0.00188112, 0.00203381, 0.00220799, 0.00233516, 0.00245156, 0.00256658", \
            "0.00195626, 0.00194142, 0.00198392, 0.00207016, 0.00218234, 0.00231585, 0.00245905", \
            "0.00263105, 0.0024869, 0.00232301, 0.00224655, 0.00221059, 0.00223498, 0.00231731", \
            "0.00447896, 0.00413562, 0.00369046, 0.00328848, 0.0030083, 0.00274536, 0.00254467" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118347;
      fall_capacitance : 0.00118431;
      capacitance : 0.00118431;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126569;
      fall_capacitance : 0.00126559;
      capacitance : 0.00126569;
    }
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
  cell (slice_inv_x8) {
    area : 638.4;
    cell_leakage_power : 2485.46;
    leakage_power () {
      when : "!A";
      value : 1167.67;
    }
    leakage_power () {
      when : "A";
      value : 3803.25;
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
      rise_capacitance : 0.024018;
      fall_capacitance : 0.0240167;
      capacitance : 0.024018;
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
            "0.0171379, 0.0196278, 0.0249839, 0.0334978, 0.0445695, 0.0664739, 0.104478", \
            "0.0235556, 0.0259226, 0.0311762, 0.0397177, 0.0508909, 0.072942, 0.111005", \
            "0.032821, 0.0361881, 0.0423133, 0.0507297, 0.0618552, 0.0839242, 0.12204", \
            "0.0446948, 0.0499087, 0.0594748, 0.0717353, 0.0844384, 0.10636, 0.144597", \
            "0.0595454, 0.0674928, 0.0821542, 0.101121, 0.120722, 0.150503, 0.190067", \
            "0.0808367, 0.093042, 0.116316, 0.14688, 0.179153, 0.228496, 0.291476", \
            "0.105633, 0.123562, 0.158138, 0.204844, 0.25542, 0.334047, 0.437303" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0109836, 0.0140611, 0.0210701, 0.0326619, 0.048277, 0.0792609, 0.133798", \
            "0.0117218, 0.0143386, 0.0210224, 0.0326887, 0.0482415, 0.079373, 0.133527", \
            "0.0180845, 0.019664, 0.0243341, 0.0339308, 0.0482817, 0.0793983, 0.133568", \
            "0.0286722, 0.0315343, 0.0370847, 0.0441941, 0.0552669, 0.0814605, 0.133697", \
            "0.045538, 0.0498972, 0.0582039, 0.0689377, 0.0801544, 0.0994861, 0.142101", \
            "0.0767265, 0.0842687, 0.0983986, 0.116219, 0.134269, 0.162033, 0.197713", \
            "0.128486, 0.14056, 0.162505, 0.192571, 0.22336, 0.269305, 0.327159" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.015097, 0.0170519, 0.0211869, 0.0278077, 0.0364022, 0.0533505, 0.0829504", \
            "0.0216797, 0.0235534, 0.0276856, 0.034365, 0.0430584, 0.0601225, 0.089814", \
            "0.0302999, 0.0332756, 0.0387307, 0.0456945, 0.0543889, 0.0715379, 0.101181", \
            "0.0418422, 0.0465043, 0.0549496, 0.0658012, 0.0770038, 0.0946519, 0.124312", \
            "0.056844, 0.0639141, 0.0769689, 0.0938562, 0.111265, 0.137558, 0.171153", \
            "0.0790885, 0.0903453, 0.111519, 0.139046, 0.167842, 0.211686, 0.267604", \
            "0.10637, 0.123273, 0.155324, 0.198396, 0.244322, 0.315401, 0.407632" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00800249, 0.0102697, 0.0153747, 0.0238748, 0.0351631, 0.0578622, 0.0974292", \
            "0.00915724, 0.0109038, 0.0154081, 0.0238672, 0.0352099, 0.0578593, 0.0974406", \
            "0.0150633, 0.0166098, 0.0195609, 0.0258532, 0.0358144, 0.0578793, 0.0974617", \
            "0.0249482, 0.0272773, 0.0315321, 0.0372366, 0.0439815, 0.0615325, 0.0979244", \
            "0.0410237, 0.0447825, 0.0514272, 0.0598625, 0.0686645, 0.082485, 0.109663", \
            "0.071841, 0.0784173, 0.0903108, 0.104801, 0.119493, 0.141298, 0.170051", \
            "0.124017, 0.134951, 0.154417, 0.180006, 0.20548, 0.24306, 0.289636" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0093503, 0.00972837, 0.010268, 0.0107236, 0.0110173, 0.0112679, 0.0114577", \
            "0.00863555, 0.00890298, 0.00938149, 0.00991713, 0.0103502, 0.0107981, 0.011143", \
            "0.00836779, 0.00852075, 0.00883251, 0.00925928, 0.00968325, 0.0102244, 0.0107139", \
            "0.00847461, 0.00852416, 0.0086565, 0.00886424, 0.00913975, 0.00958756, 0.010114", \
            "0.00924903, 0.0091793, 0.0091013, 0.00908366, 0.00913333, 0.00926847, 0.00959423", \
            "0.0120181, 0.0117458, 0.0113199, 0.0108806, 0.0105431, 0.0102153, 0.00996546", \
            "0.019359, 0.0187629, 0.0177665, 0.0166353, 0.0156269, 0.0143788, 0.0131803" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0089721, 0.00934747, 0.00985408, 0.0102489, 0.0104909, 0.010703, 0.0108722", \
            "0.00813886, 0.00845413, 0.00898428, 0.00952719, 0.00992981, 0.0103227, 0.0106141", \
            "0.00776217, 0.00795538, 0.00834317, 0.00884496, 0.00929973, 0.0098311, 0.0102666", \
            "0.00781723, 0.00788653, 0.00806396, 0.00835695, 0.00870285, 0.00921051, 0.00977189", \
            "0.00861783, 0.00856062, 0.00850203, 0.00850306, 0.00860426, 0.00885154, 0.00925422", \
            "0.0115235, 0.0112692, 0.0108614, 0.0104198, 0.0100858, 0.00975943, 0.00961349", \
            "0.0191143, 0.0185891, 0.0176583, 0.0165425, 0.0155325, 0.0142551, 0.0130048" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118355;
      fall_capacitance : 0.00118374;
      capacitance : 0.00118374;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126543;
      fall_capacitance : 0.00126562;
      capacitance : 0.00126562;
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
  cell (slice_nand2_x4) {
    area : 638.4;
    cell_leakage_power : 1155.14;
    leakage_power () {
      when : "!A&!B";
      value : 198.258;
    }
    leakage_power () {
      when : "!A&B";
      value : 717.784;
    }
    leakage_power () {
      when : "A&!B";
      value : 628.283;
    }
    leakage_power () {
      when : "A&B";
      value : 3076.24;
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
      rise_capacitance : 0.0128263;
      fall_capacitance : 0.0128276;
      capacitance : 0.0128276;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.0132258;
      fall_capacitance : 0.0131668;
      capacitance : 0.0132258;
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
            "0.0268543, 0.0327894, 0.0455146, 0.0659696, 0.093041, 0.146733, 0.240642", \
            "0.0327817, 0.0387094, 0.0515933, 0.0723569, 0.099564, 0.153439, 0.247368", \
            "0.0437917, 0.0494986, 0.0622454, 0.083073, 0.110485, 0.164427, 0.25841", \
            "0.0616249, 0.0699817, 0.0846951, 0.105293, 0.13258, 0.186831, 0.281349", \
            "0.0854713, 0.0982627, 0.120919, 0.149175, 0.178053, 0.232125, 0.326203", \
            "0.122798, 0.143389, 0.180099, 0.226658, 0.274008, 0.345039, 0.441084", \
            "0.173438, 0.20421, 0.260718, 0.33427, 0.410538, 0.526771, 0.673561" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0215276, 0.0292153, 0.0464731, 0.0752743, 0.113406, 0.190533, 0.32474", \
            "0.0214786, 0.0291928, 0.0464386, 0.0751975, 0.113496, 0.19024, 0.324642", \
            "0.0241673, 0.0304388, 0.0463805, 0.0753161, 0.113492, 0.190513, 0.324875", \
            "0.0367936, 0.041116, 0.0529573, 0.0772146, 0.113698, 0.190482, 0.32443", \
            "0.0577703, 0.0651064, 0.0777421, 0.095737, 0.124568, 0.192856, 0.324985", \
            "0.097155, 0.109421, 0.130789, 0.156979, 0.184073, 0.232982, 0.340241", \
            "0.160424, 0.179956, 0.215745, 0.259354, 0.304341, 0.370701, 0.457037" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0266796, 0.0323216, 0.0446065, 0.0646809, 0.0912259, 0.144119, 0.236571", \
            "0.0319302, 0.037615, 0.050029, 0.0702572, 0.0969384, 0.149939, 0.242549", \
            "0.0418415, 0.0473477, 0.0597082, 0.0799699, 0.106681, 0.159862, 0.252508", \
            "0.0561608, 0.0645295, 0.0796746, 0.100024, 0.126663, 0.179801, 0.272504", \
            "0.0747298, 0.0870491, 0.109436, 0.137868, 0.167734, 0.220482, 0.313038", \
            "0.101429, 0.120855, 0.155688, 0.200694, 0.247514, 0.319273, 0.41602", \
            "0.130674, 0.159709, 0.213126, 0.282533, 0.355335, 0.468139, 0.614367" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0193994, 0.0264158, 0.0422135, 0.0684316, 0.103434, 0.173354, 0.295676", \
            "0.0193926, 0.0264249, 0.0421726, 0.0684309, 0.103404, 0.173251, 0.295576", \
            "0.0226406, 0.0282095, 0.0423648, 0.068426, 0.1034, 0.173284, 0.295567", \
            "0.0343599, 0.0396799, 0.050113, 0.0714498, 0.103877, 0.173335, 0.295611", \
            "0.0537094, 0.0607898, 0.0737724, 0.0912723, 0.116968, 0.176938, 0.295647", \
            "0.0911502, 0.102598, 0.122783, 0.148338, 0.175601, 0.221283, 0.316291", \
            "0.153995, 0.171784, 0.204679, 0.245185, 0.287113, 0.351064, 0.438667" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0328081, 0.0386128, 0.0512649, 0.0718537, 0.0989337, 0.152743, 0.246492", \
            "0.0389065, 0.044785, 0.057565, 0.0782666, 0.105465, 0.159337, 0.253176", \
            "0.04985, 0.0557146, 0.0685127, 0.0893112, 0.116582, 0.170568, 0.264473", \
            "0.0710394, 0.0780045, 0.0911051, 0.111866, 0.13913, 0.193203, 0.287188", \
            "0.101277, 0.111821, 0.131473, 0.157095, 0.184934, 0.23891, 0.332871", \
            "0.150096, 0.167095, 0.199105, 0.241153, 0.285328, 0.353063, 0.448098", \
            "0.216438, 0.242441, 0.292294, 0.359277, 0.43076, 0.541277, 0.683913" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0271863, 0.0349005, 0.0523396, 0.0811285, 0.119471, 0.19633, 0.330288", \
            "0.0271566, 0.0349107, 0.0523451, 0.0811948, 0.119609, 0.196117, 0.330385", \
            "0.0280693, 0.0352348, 0.0523204, 0.0811528, 0.119486, 0.196344, 0.330411", \
            "0.0374426, 0.042961, 0.0567015, 0.0824335, 0.119489, 0.196357, 0.330428", \
            "0.0587264, 0.0658138, 0.0787169, 0.0982264, 0.128737, 0.198004, 0.330285", \
            "0.0993512, 0.111042, 0.131874, 0.157915, 0.185199, 0.235903, 0.345539", \
            "0.163197, 0.182837, 0.217656, 0.261002, 0.305269, 0.370342, 0.458818" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0319376, 0.0373532, 0.0493955, 0.0693098, 0.0957695, 0.148643, 0.241085", \
            "0.0384876, 0.0439969, 0.0561633, 0.0761655, 0.102719, 0.155657, 0.248083", \
            "0.0490668, 0.0545903, 0.0668258, 0.0869292, 0.113545, 0.166598, 0.259094", \
            "0.0662958, 0.073076, 0.0864891, 0.106728, 0.133452, 0.186579, 0.2792", \
            "0.0899785, 0.0996497, 0.118045, 0.143371, 0.172148, 0.225534, 0.318354", \
            "0.124316, 0.140648, 0.170624, 0.209555, 0.251015, 0.318068, 0.415282", \
            "0.157607, 0.185368, 0.235729, 0.299953, 0.366259, 0.46787, 0.602851" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0194325, 0.026452, 0.042201, 0.0684196, 0.103411, 0.173271, 0.295465", \
            "0.0194739, 0.0264353, 0.0421948, 0.0684257, 0.103387, 0.173335, 0.295619", \
            "0.0199536, 0.0265826, 0.0422283, 0.0684261, 0.103417, 0.173285, 0.295568", \
            "0.0257238, 0.0315967, 0.0451609, 0.0694426, 0.103405, 0.17327, 0.295711", \
            "0.0382884, 0.0453913, 0.0596981, 0.0809081, 0.110621, 0.175051, 0.295613", \
            "0.068977, 0.0788167, 0.0970116, 0.121981, 0.151249, 0.205163, 0.309147", \
            "0.130804, 0.144799, 0.170878, 0.204395, 0.241079, 0.302304, 0.397436" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00636114, 0.00662653, 0.00691697, 0.007108, 0.00720763, 0.00729669, 0.00736342", \
            "0.00584073, 0.00611025, 0.00649952, 0.00682295, 0.00702327, 0.00719553, 0.00730661", \
            "0.00550979, 0.00570812, 0.00606125, 0.00644091, 0.00672075, 0.00699555, 0.00719304", \
            "0.00538965, 0.0054843, 0.00569496, 0.00599964, 0.00630342, 0.00665399, 0.00695638", \
            "0.00559253, 0.00559848, 0.00564992, 0.00576046, 0.00593842, 0.00625355, 0.00660776", \
            "0.00664533, 0.00651104, 0.0063304, 0.00619587, 0.00613026, 0.0061127, 0.00624942", \
            "0.00968489, 0.00933404, 0.00879755, 0.00824889, 0.00781215, 0.00734856, 0.00691434" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00749214, 0.00764498, 0.00780491, 0.00791028, 0.00797047, 0.00802274, 0.00806985", \
            "0.00708192, 0.00727519, 0.00752165, 0.00771129, 0.0078283, 0.00792939, 0.00801134", \
            "0.00678571, 0.00695583, 0.00722146, 0.007467, 0.00763592, 0.00779995, 0.00792217", \
            "0.0066542, 0.0067498, 0.00694731, 0.00718121, 0.00737887, 0.00760261, 0.00777096", \
            "0.00686455, 0.00686888, 0.00691342, 0.00701789, 0.00717014, 0.00737824, 0.0075842", \
            "0.0079834, 0.007845, 0.0076528, 0.00750081, 0.00742574, 0.00739452, 0.0074898", \
            "0.0111874, 0.0108418, 0.0102912, 0.00971338, 0.00924459, 0.00873844, 0.0082914" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.00730773, 0.00736286, 0.00742725, 0.00746695, 0.00748437, 0.00747461, 0.0074336", \
            "0.00690245, 0.00699728, 0.00712873, 0.00723619, 0.00729582, 0.00733017, 0.0073184", \
            "0.0065926, 0.00668567, 0.00683824, 0.00699143, 0.00709795, 0.0071866, 0.00721816", \
            "0.00641873, 0.00647263, 0.0065827, 0.00672622, 0.00685062, 0.00698614, 0.00706919", \
            "0.0065362, 0.00653619, 0.0065516, 0.00659639, 0.00666835, 0.00677811, 0.0068785", \
            "0.00741995, 0.00732716, 0.00718441, 0.00704948, 0.00694126, 0.00683684, 0.00679787", \
            "0.010132, 0.00989482, 0.00949383, 0.00903098, 0.00862588, 0.0081291, 0.00758496" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0119626, 0.0120358, 0.0121123, 0.0121671, 0.0122002, 0.0122343, 0.0122669", \
            "0.0117111, 0.0118181, 0.0119535, 0.0120565, 0.012124, 0.0121889, 0.0122366", \
            "0.0114981, 0.0116072, 0.0117703, 0.0119163, 0.0120191, 0.0121205, 0.0121962", \
            "0.0113439, 0.0114212, 0.011562, 0.0117244, 0.0118566, 0.0120012, 0.0121266", \
            "0.0113119, 0.0113505, 0.0114392, 0.0115567, 0.0116865, 0.0118576, 0.0120221", \
            "0.0116657, 0.0116317, 0.0115979, 0.0116007, 0.0116554, 0.0117499, 0.0119017", \
            "0.013419, 0.0132265, 0.0129351, 0.0126556, 0.0124534, 0.0122764, 0.0122201" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126555;
      fall_capacitance : 0.0012657;
      capacitance : 0.0012657;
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
