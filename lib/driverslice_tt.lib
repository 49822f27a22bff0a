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
            "0.00610383, 0.00644882, 0.00689366, 0.00722201, 0.00740897, 0.00755768, 0.00763608", \
            "0.00574579, 0.00595203, 0.00632001, 0.00670914, 0.00699462, 0.00727226, 0.00745399", \
            "0.00576284, 0.00584355, 0.00602562, 0.00630902, 0.00658855, 0.00692907, 0.00718821", \
            "0.00619211, 0.00614312, 0.0061383, 0.00619011, 0.0063156, 0.0065736, 0.00686307", \
            "0.00746755, 0.00724857, 0.00697, 0.00677029, 0.00664812, 0.0065573, 0.006642", \
            "0.0113589, 0.0108347, 0.0100722, 0.00933011, 0.00874851, 0.00813325, 0.00753602", \
            "0.0209369, 0.019996, 0.0184662, 0.0168102, 0.0153888, 0.0136306, 0.0119285" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00513669, 0.00550354, 0.00592174, 0.00620035, 0.00636226, 0.00651183, 0.00664781", \
            "0.00465854, 0.00492923, 0.00536521, 0.00576262, 0.00602699, 0.00629145, 0.00650336", \
            "0.00457425, 0.00470953, 0.00499195, 0.00535037, 0.00565986, 0.00600168, 0.00628832", \
            "0.00493456, 0.00491734, 0.00496828, 0.00513297, 0.00534298, 0.00565624, 0.00598674", \
            "0.00616033, 0.00595999, 0.00570332, 0.00554735, 0.00552207, 0.00560112, 0.0057755", \
            "0.0100115, 0.00949311, 0.00871926, 0.00797737, 0.00742961, 0.00686553, 0.00650529", \
            "0.0195814, 0.0186316, 0.0170757, 0.0153743, 0.0139074, 0.0121736, 0.0104775" \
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
            "0.00451905, 0.0047838, 0.00502094, 0.0051529, 0.00520415, 0.00523885, 0.00521939", \
            "0.00417536, 0.00441617, 0.00473426, 0.00496084, 0.00508509, 0.00517049, 0.00519045", \
            "0.00403123, 0.00417748, 0.00444415, 0.00471251, 0.00489074, 0.00505073, 0.0051336", \
            "0.00410892, 0.00414425, 0.00425506, 0.00445248, 0.00463777, 0.00484325, 0.00498501", \
            "0.0045562, 0.0044712, 0.00440877, 0.00440328, 0.00448081, 0.00462785, 0.00477592", \
            "0.00610954, 0.00582435, 0.00546285, 0.00517404, 0.00495461, 0.00476153, 0.00473368", \
            "0.0101839, 0.00957273, 0.00871258, 0.00789116, 0.00723956, 0.00652891, 0.00575887" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00403031, 0.00418601, 0.00431833, 0.00439278, 0.00443368, 0.00447654, 0.00452424", \
            "0.00375511, 0.00393643, 0.0041398, 0.00427557, 0.00435304, 0.00442804, 0.00448724", \
            "0.0036056, 0.00374697, 0.00395556, 0.00413114, 0.00424698, 0.00434817, 0.0044409", \
            "0.00365003, 0.00369748, 0.00381632, 0.00397505, 0.00410168, 0.00424203, 0.00436885", \
            "0.00406525, 0.00398544, 0.0039409, 0.00395614, 0.00402627, 0.00414224, 0.00426477", \
            "0.00560205, 0.00530069, 0.00493092, 0.00464291, 0.00448559, 0.00432388, 0.00431076", \
            "0.00968204, 0.00904838, 0.00813066, 0.00726387, 0.00660821, 0.00591078, 0.0052819" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.00676289, 0.00683488, 0.00689694, 0.00692236, 0.00691601, 0.00687828, 0.00679372", \
            "0.00649395, 0.00659129, 0.00670917, 0.0067854, 0.00681177, 0.00680081, 0.00673577", \
            "0.00634935, 0.00642161, 0.00654047, 0.00664354, 0.00670086, 0.00672269, 0.00668236", \
            "0.00638862, 0.00639594, 0.0064399, 0.00651315, 0.00657093, 0.00661336, 0.00659824", \
            "0.00677267, 0.00670314, 0.00661964, 0.00656094, 0.00654802, 0.00654026, 0.0065162", \
            "0.0082008, 0.00798273, 0.00766338, 0.00736153, 0.00710428, 0.00684429, 0.00663478", \
            "0.0119869, 0.0115588, 0.0108579, 0.0100925, 0.0094431, 0.00865645, 0.00782769" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00525181, 0.00533, 0.00539784, 0.00544148, 0.00546853, 0.00550078, 0.00553807", \
            "0.00507283, 0.00518157, 0.00529838, 0.00537602, 0.00542584, 0.00547614, 0.00552538", \
            "0.00494204, 0.00504218, 0.00518017, 0.00529123, 0.00536346, 0.00543504, 0.00550752", \
            "0.00487707, 0.00494327, 0.00505622, 0.00518246, 0.00528336, 0.00537363, 0.00546325", \
            "0.00495976, 0.00496777, 0.0050188, 0.00509977, 0.00518952, 0.00531261, 0.00542049", \
            "0.00571494, 0.00557559, 0.00542718, 0.00534752, 0.00534611, 0.0053579, 0.00542631", \
            "0.00880222, 0.00829966, 0.00761763, 0.00703079, 0.00662766, 0.00626867, 0.00600861" \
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
