/* driverslice_tt: written by driverslice.characterise from ngspice runs on the netlists of signoff extract; do not edit */
library (driverslice_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (driverslice_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : driverslice_tt;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 240.991;
    leakage_power () {
      when : "!A";
      value : 158.021;
    }
    leakage_power () {
      when : "A";
      value : 323.96;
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
      rise_capacitance : 0.0130679;
      fall_capacitance : 0.0130689;
      capacitance : 0.0130689;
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
            "0.013174, 0.016233, 0.0228571, 0.0334953, 0.0474579, 0.075174, 0.123499", \
            "0.0192456, 0.0224477, 0.0289359, 0.0396048, 0.0536872, 0.0815428, 0.130017", \
            "0.0258565, 0.0308949, 0.0394264, 0.0502336, 0.0642623, 0.0920679, 0.140715", \
            "0.0342371, 0.0417594, 0.0546046, 0.0701879, 0.0858395, 0.113669, 0.162093", \
            "0.044514, 0.0553534, 0.0743555, 0.0977346, 0.121304, 0.156608, 0.205676", \
            "0.0592147, 0.0751525, 0.103684, 0.140145, 0.177642, 0.234423, 0.306736", \
            "0.0758999, 0.0988021, 0.140139, 0.19388, 0.250339, 0.338614, 0.453727" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0082641, 0.0122735, 0.0213134, 0.0363486, 0.0563584, 0.0965262, 0.166674", \
            "0.0106701, 0.0135815, 0.0214823, 0.0363188, 0.0565606, 0.0967665, 0.167129", \
            "0.0169057, 0.0200467, 0.0258622, 0.0381028, 0.0567073, 0.0964944, 0.167283", \
            "0.0259291, 0.0305632, 0.0385144, 0.0485073, 0.063273, 0.0984084, 0.16668", \
            "0.0396048, 0.0464741, 0.0584938, 0.0729187, 0.0875997, 0.115219, 0.173457", \
            "0.0651012, 0.0758145, 0.095081, 0.118437, 0.14189, 0.176866, 0.224312", \
            "0.109099, 0.125367, 0.153982, 0.190746, 0.228202, 0.284474, 0.35548" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0114977, 0.0137632, 0.0185852, 0.0263048, 0.0365322, 0.0567619, 0.0920889", \
            "0.0173926, 0.0202097, 0.0250881, 0.0328936, 0.0431424, 0.0634848, 0.0988262", \
            "0.0238416, 0.02815, 0.0353777, 0.0440658, 0.0543154, 0.0746874, 0.110109", \
            "0.0322926, 0.0388253, 0.0499174, 0.0632163, 0.0764525, 0.0972844, 0.132618", \
            "0.043011, 0.0527369, 0.0693799, 0.0897056, 0.109917, 0.139932, 0.178265", \
            "0.0588838, 0.0736366, 0.0995413, 0.131834, 0.164664, 0.213918, 0.275842", \
            "0.0781125, 0.0996608, 0.138295, 0.187485, 0.238628, 0.316823, 0.417067" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00564378, 0.00837948, 0.0145379, 0.0248071, 0.0385009, 0.0658195, 0.113712", \
            "0.00850375, 0.0101674, 0.015103, 0.0248034, 0.0385021, 0.0658993, 0.113792", \
            "0.013759, 0.0161154, 0.0201368, 0.0274654, 0.0392936, 0.0658392, 0.113693", \
            "0.0221924, 0.0257687, 0.0316364, 0.038945, 0.047548, 0.0693497, 0.114058", \
            "0.0354594, 0.0410129, 0.0501676, 0.0610563, 0.0720301, 0.0891678, 0.124407", \
            "0.0608323, 0.0700407, 0.0855031, 0.103771, 0.121599, 0.147914, 0.181788", \
            "0.105475, 0.119627, 0.144228, 0.174238, 0.204209, 0.247322, 0.30159" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00606876, 0.00641371, 0.00685861, 0.00718694, 0.00737389, 0.00752262, 0.00760092", \
            "0.00571061, 0.00591688, 0.00628481, 0.006674, 0.00695947, 0.00723709, 0.00741885", \
            "0.00572768, 0.00580836, 0.00599041, 0.00627383, 0.00655336, 0.00689388, 0.00715303", \
            "0.00615692, 0.00610795, 0.00610314, 0.00615493, 0.00628039, 0.00653842, 0.00682789", \
            "0.00743236, 0.00721339, 0.00693483, 0.00673511, 0.00661294, 0.00652209, 0.0066068", \
            "0.0113237, 0.0107995, 0.0100371, 0.00929493, 0.00871333, 0.00809807, 0.00750084", \
            "0.0209017, 0.0199608, 0.018431, 0.016775, 0.0153536, 0.0135954, 0.0118933" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00517183, 0.00553868, 0.00595687, 0.00623548, 0.00639739, 0.00654695, 0.00668294", \
            "0.00469371, 0.0049644, 0.00540037, 0.00579778, 0.00606215, 0.0063266, 0.00653851", \
            "0.00460941, 0.00474469, 0.00502712, 0.00538554, 0.00569502, 0.00603685, 0.00632348", \
            "0.00496974, 0.00495251, 0.00500345, 0.00516813, 0.00537816, 0.00569141, 0.00602191", \
            "0.0061955, 0.00599516, 0.00573849, 0.00558252, 0.00555724, 0.0056363, 0.00581068", \
            "0.0100466, 0.00952828, 0.00875443, 0.00801254, 0.00746478, 0.0069007, 0.00654047", \
            "0.0196166, 0.0186668, 0.0171109, 0.0154095, 0.0139425, 0.0122088, 0.0105127" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118306;
      fall_capacitance : 0.00118408;
      capacitance : 0.00118408;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126545;
      fall_capacitance : 0.00126533;
      capacitance : 0.00126545;
    }
  }
  cell (slice_nand2_x2) {
    area : 638.4;
    cell_leakage_power : 148.266;
    leakage_power () {
      when : "!A&!B";
      value : 68.9995;
    }
    leakage_power () {
      when : "!A&B";
      value : 141.795;
    }
    leakage_power () {
      when : "A&!B";
      value : 73.5774;
    }
    leakage_power () {
      when : "A&B";
      value : 308.69;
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
      rise_capacitance : 0.00714866;
      fall_capacitance : 0.00715115;
      capacitance : 0.00715115;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00790909;
      fall_capacitance : 0.0078854;
      capacitance : 0.00790909;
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
            "0.020498, 0.0279364, 0.0439131, 0.069849, 0.104328, 0.172849, 0.292751", \
            "0.0264235, 0.0337854, 0.049865, 0.0760335, 0.110616, 0.179177, 0.299274", \
            "0.0363065, 0.0443042, 0.060251, 0.0864444, 0.121109, 0.189832, 0.309692", \
            "0.0497322, 0.0618736, 0.0817001, 0.107882, 0.142454, 0.211378, 0.331448", \
            "0.0673437, 0.0853429, 0.11495, 0.150076, 0.185901, 0.254721, 0.374975", \
            "0.0952525, 0.122323, 0.168389, 0.224538, 0.280534, 0.363967, 0.484102", \
            "0.134029, 0.173217, 0.241205, 0.32649, 0.414676, 0.546902, 0.715332" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0165211, 0.0264668, 0.0488495, 0.0861566, 0.135658, 0.23483, 0.409186", \
            "0.0168945, 0.0264242, 0.0488261, 0.0861282, 0.135584, 0.234934, 0.409159", \
            "0.0220933, 0.0292971, 0.0491142, 0.0859717, 0.135577, 0.235337, 0.409186", \
            "0.0340304, 0.0416425, 0.056703, 0.0881002, 0.135573, 0.235364, 0.408418", \
            "0.0517494, 0.0630849, 0.0814572, 0.106208, 0.145749, 0.236655, 0.409219", \
            "0.0837816, 0.101659, 0.131572, 0.167058, 0.202507, 0.272027, 0.420226", \
            "0.136578, 0.163479, 0.210309, 0.266668, 0.323105, 0.406756, 0.523404" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.019622, 0.0263598, 0.0410438, 0.0651798, 0.0972137, 0.161178, 0.273032", \
            "0.0250878, 0.0318292, 0.0466166, 0.0708701, 0.102979, 0.167022, 0.27894", \
            "0.0335518, 0.0415672, 0.056258, 0.0805341, 0.112708, 0.176789, 0.28879", \
            "0.0444984, 0.0561274, 0.0755162, 0.100279, 0.13238, 0.196508, 0.308506", \
            "0.0581348, 0.0750616, 0.103295, 0.137531, 0.172495, 0.236319, 0.348162", \
            "0.0771852, 0.102612, 0.146046, 0.199054, 0.252974, 0.334914, 0.448522", \
            "0.096835, 0.134231, 0.198532, 0.278961, 0.361508, 0.487511, 0.651551" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0143164, 0.0228801, 0.0420902, 0.0740718, 0.116736, 0.202036, 0.351273", \
            "0.0148892, 0.0228522, 0.0420697, 0.074055, 0.116692, 0.202082, 0.351268", \
            "0.0203806, 0.0263292, 0.0428095, 0.0740603, 0.116723, 0.201847, 0.351149", \
            "0.0307292, 0.0379276, 0.0512952, 0.0773444, 0.117017, 0.201946, 0.351392", \
            "0.0470662, 0.0572445, 0.0744522, 0.096724, 0.128959, 0.204547, 0.351146", \
            "0.0783288, 0.0942889, 0.120379, 0.152389, 0.18571, 0.244276, 0.36698", \
            "0.13148, 0.156226, 0.196837, 0.245994, 0.295787, 0.371649, 0.47721" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0246619, 0.0319647, 0.0478497, 0.0738309, 0.108183, 0.176696, 0.296364", \
            "0.0306886, 0.0380368, 0.0540186, 0.0801084, 0.114523, 0.183085, 0.302801", \
            "0.0413641, 0.0486716, 0.0646414, 0.0907648, 0.125248, 0.193894, 0.313642", \
            "0.0580924, 0.0684437, 0.0863426, 0.112421, 0.146884, 0.215514, 0.33537", \
            "0.0806408, 0.0959654, 0.122621, 0.155586, 0.190719, 0.259224, 0.378974", \
            "0.116539, 0.139931, 0.181655, 0.234186, 0.287877, 0.369083, 0.488811", \
            "0.16647, 0.200521, 0.262564, 0.342994, 0.427194, 0.556033, 0.721665" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0207691, 0.0307947, 0.0531995, 0.0905139, 0.140085, 0.239221, 0.412686", \
            "0.0207872, 0.0308015, 0.0531879, 0.0905232, 0.140118, 0.23919, 0.412448", \
            "0.0241678, 0.0324782, 0.0533556, 0.0905233, 0.140153, 0.239286, 0.412541", \
            "0.0355481, 0.042895, 0.0595065, 0.0922541, 0.140156, 0.23927, 0.412712", \
            "0.0541012, 0.0648032, 0.0830877, 0.108747, 0.149097, 0.240035, 0.412736", \
            "0.0874037, 0.105063, 0.13387, 0.168683, 0.203893, 0.274636, 0.422834", \
            "0.138935, 0.166735, 0.212668, 0.26941, 0.324819, 0.40709, 0.524279" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.023163, 0.0297089, 0.0442315, 0.0682634, 0.100289, 0.164167, 0.275982", \
            "0.0293493, 0.0359695, 0.0505944, 0.0747072, 0.106775, 0.170768, 0.282652", \
            "0.0383082, 0.0453424, 0.0600372, 0.0842429, 0.116333, 0.180373, 0.292279", \
            "0.0509594, 0.0603808, 0.0778027, 0.102503, 0.134721, 0.198832, 0.310836", \
            "0.0671313, 0.0810001, 0.105052, 0.136246, 0.170918, 0.235258, 0.347426", \
            "0.0874934, 0.110539, 0.149204, 0.196278, 0.244989, 0.323248, 0.438548", \
            "0.105749, 0.142094, 0.203451, 0.277799, 0.352895, 0.467018, 0.619787" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0143311, 0.0228815, 0.0420677, 0.0740944, 0.116768, 0.20203, 0.351228", \
            "0.0143674, 0.0228828, 0.0420687, 0.0740822, 0.116717, 0.202047, 0.351217", \
            "0.0164786, 0.0240567, 0.0421969, 0.0740873, 0.11677, 0.20205, 0.351323", \
            "0.0229873, 0.0308291, 0.0468496, 0.0757747, 0.116915, 0.201865, 0.350976", \
            "0.035777, 0.0451033, 0.0627777, 0.0883673, 0.124462, 0.203716, 0.351112", \
            "0.0654118, 0.0781172, 0.100307, 0.130136, 0.16551, 0.232413, 0.362642", \
            "0.121286, 0.139035, 0.170261, 0.21042, 0.253861, 0.327367, 0.4437" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0042321, 0.00449684, 0.00473403, 0.00486587, 0.00491673, 0.00495157, 0.00493195", \
            "0.00388884, 0.00412938, 0.00444705, 0.00467356, 0.00479772, 0.00488331, 0.00490316", \
            "0.00374457, 0.00389099, 0.00415751, 0.00442559, 0.00460372, 0.00476354, 0.00484646", \
            "0.00382152, 0.00385701, 0.00396848, 0.0041657, 0.00435081, 0.0045562, 0.00469783", \
            "0.00426906, 0.00418398, 0.00412159, 0.00411667, 0.00419406, 0.00434094, 0.00448893", \
            "0.00582241, 0.00553718, 0.00517574, 0.00488663, 0.00466775, 0.00447493, 0.00444682", \
            "0.00989692, 0.00928562, 0.00842532, 0.00760393, 0.00695243, 0.00624157, 0.00547222" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00431878, 0.00447481, 0.00460739, 0.0046818, 0.00472273, 0.00476564, 0.00481341", \
            "0.00404311, 0.00422463, 0.00442825, 0.00456409, 0.00464163, 0.00471669, 0.00477592", \
            "0.003893, 0.00403492, 0.0042437, 0.00441926, 0.00453512, 0.0046364, 0.00472919", \
            "0.00393749, 0.00398524, 0.00410406, 0.00426304, 0.00438954, 0.00453002, 0.00465698", \
            "0.00435251, 0.00427295, 0.00422859, 0.00424318, 0.00431404, 0.00442999, 0.00455256", \
            "0.00588926, 0.0055881, 0.00521844, 0.00493053, 0.00477299, 0.00461118, 0.00459836", \
            "0.00996904, 0.00933569, 0.00841807, 0.00755139, 0.00689567, 0.00619824, 0.00556856" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.00494582, 0.00501829, 0.0050798, 0.00510457, 0.00509837, 0.00506119, 0.00497689", \
            "0.00467751, 0.00477513, 0.00489251, 0.00496827, 0.00499443, 0.00498364, 0.00491954", \
            "0.00453331, 0.00460561, 0.00472443, 0.00482697, 0.00488405, 0.00490557, 0.00486611", \
            "0.00457081, 0.00457862, 0.00462376, 0.00469726, 0.00475488, 0.00479704, 0.00478207", \
            "0.00495531, 0.00488478, 0.00480174, 0.00474406, 0.0047324, 0.00472491, 0.00470093", \
            "0.00638429, 0.00616572, 0.0058458, 0.00554373, 0.00528788, 0.00502924, 0.00482099", \
            "0.010173, 0.00974385, 0.00904253, 0.00827684, 0.00762726, 0.00684121, 0.00601412" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00718777, 0.00726585, 0.00733376, 0.00737749, 0.00740425, 0.00743647, 0.00747366", \
            "0.00700977, 0.00711858, 0.00723549, 0.00731312, 0.00736282, 0.00741308, 0.00746232", \
            "0.00687849, 0.00697897, 0.0071167, 0.00722739, 0.00729954, 0.00737107, 0.00744362", \
            "0.00681397, 0.006881, 0.00699318, 0.00711911, 0.00721963, 0.00730943, 0.00739882", \
            "0.00689579, 0.00690473, 0.00695681, 0.00703678, 0.00712728, 0.00724988, 0.00735741", \
            "0.0076515, 0.00751215, 0.00736359, 0.00728462, 0.00728436, 0.00729556, 0.00736411", \
            "0.0107379, 0.0102363, 0.00955352, 0.00896625, 0.00856335, 0.00820547, 0.00794534" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126548;
      fall_capacitance : 0.00126519;
      capacitance : 0.00126548;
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
      rise_capacitance : 0.00130458;
      fall_capacitance : 0.00130467;
      capacitance : 0.00130467;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.0012499;
      fall_capacitance : 0.00125055;
      capacitance : 0.00125055;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00138738;
      fall_capacitance : 0.00138735;
      capacitance : 0.00138738;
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
      rise_capacitance : 0.0012358;
      fall_capacitance : 0.00123585;
      capacitance : 0.00123585;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118181;
      fall_capacitance : 0.00118192;
      capacitance : 0.00118192;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126549;
      fall_capacitance : 0.00126524;
      capacitance : 0.00126549;
    }
  }
}
