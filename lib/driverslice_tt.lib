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
  cell (slice_inv_x2) {
    area : 638.4;
    cell_leakage_power : 125.058;
    leakage_power () {
      when : "!A";
      value : 81.8898;
    }
    leakage_power () {
      when : "A";
      value : 168.227;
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
      rise_capacitance : 0.00730635;
      fall_capacitance : 0.00730563;
      capacitance : 0.00730635;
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
            "0.0146317, 0.0201969, 0.032154, 0.0517585, 0.0776009, 0.129359, 0.219569", \
            "0.0208941, 0.026318, 0.0382821, 0.0579649, 0.0839655, 0.135689, 0.225951", \
            "0.0283392, 0.0362564, 0.0489271, 0.0685615, 0.0944928, 0.146214, 0.236849", \
            "0.0378535, 0.0497872, 0.0684432, 0.0900905, 0.116091, 0.167923, 0.258337", \
            "0.0495447, 0.0670413, 0.0949887, 0.127411, 0.15914, 0.211165, 0.301665", \
            "0.0659525, 0.0921406, 0.13528, 0.187091, 0.238234, 0.313719, 0.410552", \
            "0.0838875, 0.121633, 0.185472, 0.263837, 0.344026, 0.464097, 0.616393" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0102266, 0.0177582, 0.0346275, 0.0628891, 0.100217, 0.175833, 0.306872", \
            "0.0120504, 0.0182497, 0.034601, 0.0628632, 0.100498, 0.175473, 0.30658", \
            "0.0185617, 0.0233843, 0.0364906, 0.0628736, 0.100311, 0.175374, 0.307096", \
            "0.0284076, 0.0356974, 0.0474337, 0.0685792, 0.101952, 0.175576, 0.306416", \
            "0.0434309, 0.0544178, 0.0715358, 0.0918988, 0.117846, 0.181066, 0.30728", \
            "0.0712676, 0.0888163, 0.11649, 0.14856, 0.180376, 0.230852, 0.331085", \
            "0.118163, 0.144732, 0.187441, 0.239392, 0.289808, 0.364232, 0.459075" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0130868, 0.0174372, 0.0268024, 0.042083, 0.0623384, 0.102806, 0.173314", \
            "0.0194105, 0.0239192, 0.0333039, 0.0487053, 0.069033, 0.10937, 0.180187", \
            "0.026893, 0.0337882, 0.0444738, 0.0598155, 0.0801762, 0.120799, 0.19151", \
            "0.0369296, 0.0474634, 0.0637792, 0.0824419, 0.10276, 0.143304, 0.213975", \
            "0.0500235, 0.0657284, 0.0905858, 0.119011, 0.146603, 0.188672, 0.259138", \
            "0.0701352, 0.0943216, 0.133572, 0.179902, 0.225005, 0.291047, 0.373681", \
            "0.0961043, 0.131853, 0.191322, 0.263234, 0.33513, 0.441947, 0.575946" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00744469, 0.0129233, 0.0252441, 0.0457884, 0.0731024, 0.127954, 0.22354", \
            "0.009508, 0.0137023, 0.0252518, 0.0457936, 0.0731771, 0.127815, 0.223542", \
            "0.0153299, 0.019125, 0.0277847, 0.046161, 0.0731777, 0.127892, 0.223787", \
            "0.0245393, 0.0302351, 0.039267, 0.0529172, 0.0755896, 0.127901, 0.223854", \
            "0.039055, 0.0479138, 0.0613409, 0.0767565, 0.0938298, 0.136125, 0.224579", \
            "0.0666422, 0.0814478, 0.104032, 0.129315, 0.153573, 0.190076, 0.255049", \
            "0.114133, 0.137455, 0.174087, 0.216313, 0.256035, 0.314295, 0.386745" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00378964, 0.00402585, 0.00423914, 0.00435304, 0.00439373, 0.00440314, 0.00436143", \
            "0.00355388, 0.00373192, 0.00397582, 0.00415712, 0.00425444, 0.00431572, 0.00431207", \
            "0.00352582, 0.00360367, 0.00377133, 0.00395617, 0.00408394, 0.0041863, 0.00423868", \
            "0.00370662, 0.00369224, 0.0037144, 0.00379847, 0.00390785, 0.00403175, 0.00408409", \
            "0.00431784, 0.00416505, 0.00402398, 0.00392763, 0.00387954, 0.00390711, 0.00395412", \
            "0.00625482, 0.00585742, 0.00536026, 0.00495488, 0.00468036, 0.00431601, 0.00405354", \
            "0.0111139, 0.0103511, 0.00927881, 0.00825223, 0.0074508, 0.006571, 0.00564753" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00257044, 0.0028108, 0.00301638, 0.0031294, 0.00319584, 0.00328054, 0.00335871", \
            "0.00228129, 0.00250509, 0.00277651, 0.00296902, 0.00308892, 0.00319514, 0.00331114", \
            "0.00219339, 0.00232465, 0.00255199, 0.00277486, 0.00293265, 0.00310085, 0.00323712", \
            "0.00233433, 0.00234472, 0.00243959, 0.0025931, 0.00273963, 0.00293156, 0.0031248", \
            "0.00291194, 0.00277425, 0.00265684, 0.00264656, 0.00267771, 0.00279142, 0.00295015", \
            "0.00481484, 0.00441968, 0.00393362, 0.00354756, 0.00330181, 0.00311741, 0.00300423", \
            "0.00965206, 0.00888442, 0.00779983, 0.0067612, 0.00596864, 0.00510082, 0.00439547" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118308;
      fall_capacitance : 0.00118428;
      capacitance : 0.00118428;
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
  cell (slice_inv_x8) {
    area : 638.4;
    cell_leakage_power : 481.981;
    leakage_power () {
      when : "!A";
      value : 316.042;
    }
    leakage_power () {
      when : "A";
      value : 647.92;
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
      rise_capacitance : 0.0249997;
      fall_capacitance : 0.0250009;
      capacitance : 0.0250009;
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
            "0.0121968, 0.0137588, 0.0171731, 0.0226592, 0.0297881, 0.0438299, 0.0680624", \
            "0.0180103, 0.0199371, 0.0233535, 0.0287604, 0.0358824, 0.0500094, 0.0744222", \
            "0.024004, 0.0269096, 0.0322646, 0.0392206, 0.0465308, 0.0605804, 0.0850082", \
            "0.0315034, 0.0357929, 0.0438368, 0.0543159, 0.0652709, 0.0821199, 0.106548", \
            "0.0406102, 0.0467659, 0.0583691, 0.0739126, 0.0903205, 0.115656, 0.148522", \
            "0.0535304, 0.0624716, 0.0796702, 0.103065, 0.128468, 0.168582, 0.22148", \
            "0.0679148, 0.080593, 0.105267, 0.139158, 0.176503, 0.23667, 0.318499" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.00702509, 0.00903039, 0.0135543, 0.021051, 0.0310856, 0.0512675, 0.086282", \
            "0.0099345, 0.0112065, 0.0146641, 0.0213311, 0.0311202, 0.0512964, 0.0865261", \
            "0.0157872, 0.0175225, 0.0208577, 0.0257155, 0.0335091, 0.0516464, 0.0864792", \
            "0.0242434, 0.0269187, 0.0318624, 0.0383202, 0.0451512, 0.0591121, 0.089044", \
            "0.0370531, 0.0410814, 0.0485492, 0.0582286, 0.0684315, 0.0842377, 0.10744", \
            "0.0610657, 0.0673858, 0.0788682, 0.0947703, 0.111063, 0.136304, 0.169166", \
            "0.103484, 0.112398, 0.129596, 0.15314, 0.178509, 0.219259, 0.271624" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0107648, 0.0119321, 0.0144422, 0.0184523, 0.0236188, 0.0338405, 0.0516031", \
            "0.0163525, 0.0179834, 0.0209699, 0.0249471, 0.0301766, 0.0404363, 0.0582722", \
            "0.0222585, 0.0247459, 0.0293235, 0.0352201, 0.0413539, 0.0516441, 0.0694353", \
            "0.0299148, 0.0336926, 0.040647, 0.0496694, 0.0590381, 0.0733253, 0.0921124", \
            "0.0395613, 0.0450911, 0.0554491, 0.0689954, 0.0832708, 0.105148, 0.133123", \
            "0.0536315, 0.0620187, 0.0778693, 0.0990822, 0.121645, 0.157046, 0.202848", \
            "0.0704215, 0.0825145, 0.105844, 0.137437, 0.172059, 0.226561, 0.29914" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00480163, 0.00616941, 0.00925071, 0.0143781, 0.0212077, 0.0349228, 0.0588827", \
            "0.00797228, 0.00877209, 0.0107683, 0.0149757, 0.0212755, 0.0349252, 0.0588613", \
            "0.0129177, 0.0142705, 0.0167391, 0.0199745, 0.0246478, 0.0359799, 0.0588673", \
            "0.0209117, 0.0229654, 0.0266736, 0.0315551, 0.0366846, 0.0451662, 0.0633659", \
            "0.0333665, 0.0365835, 0.042416, 0.0498762, 0.0575328, 0.069344, 0.0849055", \
            "0.057605, 0.0628747, 0.0726253, 0.0849996, 0.0980473, 0.117266, 0.1419", \
            "0.100358, 0.108363, 0.123687, 0.143648, 0.164943, 0.197074, 0.237411" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0108627, 0.011286, 0.0119908, 0.0126954, 0.0132101, 0.0136933, 0.0140512", \
            "0.0102815, 0.0105001, 0.0109511, 0.0115525, 0.0121299, 0.0128232, 0.0134234", \
            "0.0104031, 0.0104803, 0.0106648, 0.010974, 0.0113808, 0.0120112, 0.0127099", \
            "0.0113636, 0.0112801, 0.0111991, 0.0112049, 0.0112852, 0.0115212, 0.0120118", \
            "0.0140363, 0.0137567, 0.0133193, 0.0128821, 0.0125721, 0.0123203, 0.0121459", \
            "0.0220422, 0.021399, 0.0203286, 0.0191108, 0.0180335, 0.0166963, 0.0155014", \
            "0.0414687, 0.040374, 0.0383933, 0.0359277, 0.0335532, 0.0303531, 0.0269613" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0103716, 0.0108496, 0.0115747, 0.0122267, 0.0126498, 0.0130538, 0.0133548", \
            "0.0095449, 0.00984362, 0.0104181, 0.0111184, 0.0117076, 0.0123555, 0.0128695", \
            "0.00948666, 0.00961637, 0.0099175, 0.0103823, 0.0108956, 0.0115994, 0.0122805", \
            "0.0103227, 0.0102694, 0.0102514, 0.0103549, 0.0105808, 0.0110043, 0.0115981", \
            "0.0129064, 0.012634, 0.0122234, 0.0118331, 0.0116009, 0.0114684, 0.0115708", \
            "0.0208341, 0.0201994, 0.0191107, 0.0178723, 0.0167981, 0.015497, 0.0144072", \
            "0.0402248, 0.0391319, 0.0371199, 0.0345905, 0.0321341, 0.0288372, 0.0254207" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118324;
      fall_capacitance : 0.00118383;
      capacitance : 0.00118383;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126548;
      fall_capacitance : 0.00126549;
      capacitance : 0.00126549;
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
  cell (slice_nand2_x4) {
    area : 638.4;
    cell_leakage_power : 296.531;
    leakage_power () {
      when : "!A&!B";
      value : 137.999;
    }
    leakage_power () {
      when : "!A&B";
      value : 283.591;
    }
    leakage_power () {
      when : "A&!B";
      value : 147.155;
    }
    leakage_power () {
      when : "A&B";
      value : 617.38;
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
      rise_capacitance : 0.0133054;
      fall_capacitance : 0.0133107;
      capacitance : 0.0133107;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.0137168;
      fall_capacitance : 0.0136687;
      capacitance : 0.0137168;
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
            "0.0182468, 0.0221088, 0.0303495, 0.043619, 0.0609822, 0.0953535, 0.155298", \
            "0.0242664, 0.0279771, 0.0361982, 0.0495948, 0.0670568, 0.101671, 0.161767", \
            "0.0334552, 0.0382227, 0.0466812, 0.0599722, 0.0775022, 0.112216, 0.172273", \
            "0.0455079, 0.0526312, 0.0653395, 0.0814019, 0.0988546, 0.133565, 0.19398", \
            "0.0612159, 0.0715971, 0.0905318, 0.114549, 0.139264, 0.177023, 0.237212", \
            "0.0862156, 0.101599, 0.130236, 0.167854, 0.2072, 0.267441, 0.345027", \
            "0.120894, 0.143182, 0.184799, 0.240243, 0.299886, 0.394025, 0.516983" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0137234, 0.0186908, 0.0298774, 0.0485439, 0.0733972, 0.123099, 0.210211", \
            "0.0144749, 0.0188414, 0.029809, 0.0485211, 0.0732686, 0.123115, 0.209881", \
            "0.0204599, 0.0234866, 0.0320159, 0.0487676, 0.0733882, 0.123133, 0.210023", \
            "0.031571, 0.0358615, 0.043669, 0.0563263, 0.0767223, 0.123077, 0.210153", \
            "0.0478664, 0.0543907, 0.0663554, 0.0813764, 0.0976312, 0.135044, 0.21249", \
            "0.0774817, 0.08806, 0.107218, 0.131414, 0.155995, 0.19411, 0.252847", \
            "0.127111, 0.142981, 0.171559, 0.209652, 0.249413, 0.310124, 0.387824" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0175146, 0.0209733, 0.0284807, 0.0406869, 0.056778, 0.0888318, 0.144817", \
            "0.023062, 0.0264695, 0.0339873, 0.0462668, 0.0624673, 0.0946078, 0.150623", \
            "0.0307341, 0.0353748, 0.0437314, 0.0559532, 0.0721395, 0.10433, 0.160432", \
            "0.0404547, 0.0472032, 0.059452, 0.075222, 0.0919753, 0.12407, 0.180153", \
            "0.0523792, 0.0621388, 0.0799776, 0.102874, 0.126879, 0.164196, 0.220063", \
            "0.068535, 0.0832337, 0.11012, 0.145569, 0.182772, 0.240423, 0.316285", \
            "0.084273, 0.105615, 0.145302, 0.19765, 0.25401, 0.342478, 0.459352" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0117432, 0.0160303, 0.025653, 0.0416606, 0.0629884, 0.105616, 0.180183", \
            "0.0127339, 0.0163875, 0.0256399, 0.0416681, 0.0629712, 0.105591, 0.180219", \
            "0.018667, 0.0214748, 0.0285124, 0.0424318, 0.0629336, 0.105569, 0.180127", \
            "0.0282037, 0.032331, 0.0399705, 0.0509409, 0.0675976, 0.106364, 0.180205", \
            "0.0434434, 0.0492867, 0.0601194, 0.0741137, 0.0895168, 0.119973, 0.184251", \
            "0.0727942, 0.0819796, 0.0987417, 0.119847, 0.14234, 0.177349, 0.228759", \
            "0.123347, 0.137463, 0.163066, 0.195663, 0.230574, 0.283256, 0.353933" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0223426, 0.026091, 0.034234, 0.0474387, 0.0647881, 0.0992009, 0.159146", \
            "0.0283668, 0.0321322, 0.0403312, 0.0536139, 0.0710384, 0.105528, 0.16554", \
            "0.03886, 0.0428087, 0.050961, 0.0642353, 0.0816836, 0.116238, 0.176292", \
            "0.054405, 0.0602975, 0.071353, 0.0859422, 0.103381, 0.137877, 0.197979", \
            "0.0752626, 0.0839073, 0.100301, 0.122061, 0.145157, 0.181705, 0.241693", \
            "0.108412, 0.121476, 0.146631, 0.180782, 0.217555, 0.275082, 0.350471", \
            "0.154769, 0.173633, 0.210429, 0.261275, 0.317283, 0.407001, 0.526528" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.01774, 0.0227727, 0.0339951, 0.0526356, 0.0775341, 0.127116, 0.213889", \
            "0.0178599, 0.0227833, 0.0340212, 0.0526738, 0.0775147, 0.127088, 0.213947", \
            "0.0217972, 0.0257085, 0.035355, 0.0527849, 0.0775296, 0.127181, 0.213893", \
            "0.0329047, 0.037144, 0.0450289, 0.0590813, 0.0803977, 0.127322, 0.213997", \
            "0.0500912, 0.0564117, 0.0678132, 0.0825654, 0.0992501, 0.137851, 0.216149", \
            "0.0810189, 0.0910999, 0.109568, 0.133458, 0.157547, 0.195299, 0.25496", \
            "0.129338, 0.14514, 0.174153, 0.21167, 0.251794, 0.311624, 0.388642" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0210852, 0.0244125, 0.0317448, 0.0438263, 0.059844, 0.0918692, 0.147848", \
            "0.0272848, 0.0306329, 0.0380549, 0.0502133, 0.0663123, 0.0983831, 0.154338", \
            "0.0359252, 0.0397915, 0.0474629, 0.0597045, 0.0758619, 0.10797, 0.163982", \
            "0.0477454, 0.052977, 0.0631282, 0.0774367, 0.0940647, 0.126336, 0.182466", \
            "0.0623168, 0.0702003, 0.084931, 0.10457, 0.126157, 0.162393, 0.218886", \
            "0.0793676, 0.0926871, 0.117051, 0.148461, 0.181439, 0.233262, 0.304741", \
            "0.0926033, 0.113659, 0.152273, 0.20227, 0.254552, 0.33509, 0.440815" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0117796, 0.0160437, 0.025654, 0.0416536, 0.0629932, 0.10555, 0.180227", \
            "0.0118662, 0.0160787, 0.0256472, 0.0416476, 0.0629591, 0.105607, 0.18021", \
            "0.0143479, 0.0179406, 0.0265948, 0.041797, 0.0629812, 0.105608, 0.180206", \
            "0.0203736, 0.0245754, 0.0331777, 0.046463, 0.0654427, 0.10596, 0.180174", \
            "0.0323384, 0.0375895, 0.0477234, 0.0622735, 0.0796735, 0.114674, 0.1829", \
            "0.0603996, 0.0676314, 0.0812992, 0.0997008, 0.120108, 0.156174, 0.214537", \
            "0.114691, 0.124474, 0.143567, 0.169197, 0.197388, 0.243048, 0.309688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00741834, 0.0078011, 0.00829125, 0.00865021, 0.00886184, 0.00903844, 0.00914546", \
            "0.00680229, 0.00709002, 0.00758413, 0.00808043, 0.00843812, 0.00876448, 0.00899038", \
            "0.00660579, 0.00675432, 0.00707667, 0.0075167, 0.00791235, 0.00836006, 0.00872124", \
            "0.0068331, 0.00685385, 0.00694277, 0.00714366, 0.00741805, 0.00785132, 0.00828631", \
            "0.00781149, 0.00768786, 0.00753702, 0.00745755, 0.00743514, 0.00756961, 0.00788765", \
            "0.011055, 0.0106867, 0.0101265, 0.00955992, 0.00913289, 0.00868411, 0.00828311", \
            "0.019409, 0.0186615, 0.0174321, 0.016068, 0.0148751, 0.0134056, 0.0120001" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00889773, 0.00914061, 0.00941972, 0.00961183, 0.00972611, 0.00982855, 0.00990419", \
            "0.00836383, 0.00860384, 0.00895609, 0.00926282, 0.0094663, 0.00965476, 0.00979361", \
            "0.00813046, 0.00828314, 0.00857489, 0.00890231, 0.00915818, 0.00942687, 0.0096395", \
            "0.00829211, 0.00832525, 0.00843569, 0.00863196, 0.00885488, 0.00914856, 0.0094116", \
            "0.00921792, 0.00909999, 0.00894912, 0.00888845, 0.00889324, 0.00901517, 0.00923289", \
            "0.0124461, 0.0120512, 0.011455, 0.0108782, 0.0104431, 0.0100267, 0.00968191", \
            "0.020813, 0.0200395, 0.0187332, 0.0172739, 0.0160058, 0.0145202, 0.013084" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.00849911, 0.00860525, 0.00874246, 0.00884203, 0.00889383, 0.00891358, 0.00888143", \
            "0.00794832, 0.0080733, 0.00827458, 0.00846286, 0.00859092, 0.00869134, 0.00871499", \
            "0.00769391, 0.00777332, 0.00793301, 0.0081257, 0.00828866, 0.00845509, 0.00854465", \
            "0.00781358, 0.00781896, 0.00784849, 0.00793237, 0.00804464, 0.00819824, 0.00832749", \
            "0.00864503, 0.00854897, 0.00841066, 0.00828823, 0.00820515, 0.0081799, 0.00820181", \
            "0.0116049, 0.0113402, 0.0108902, 0.0103828, 0.00993945, 0.009397, 0.00890164", \
            "0.0193224, 0.0188258, 0.0179256, 0.0167903, 0.0156909, 0.0142337, 0.012709" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0149653, 0.0150923, 0.0152367, 0.0153409, 0.0154035, 0.0154655, 0.0155318", \
            "0.0145954, 0.0147448, 0.014958, 0.0151391, 0.0152599, 0.0153756, 0.015471", \
            "0.0143612, 0.0144779, 0.0146814, 0.0148989, 0.0150656, 0.0152353, 0.0153765", \
            "0.0142784, 0.0143434, 0.0144799, 0.0146542, 0.0148364, 0.015057, 0.0152486", \
            "0.0145156, 0.0145036, 0.0145159, 0.0145955, 0.0147165, 0.0148922, 0.0151134", \
            "0.016157, 0.0159598, 0.0156771, 0.0154387, 0.015293, 0.015231, 0.0152413", \
            "0.0225658, 0.0219391, 0.0209127, 0.0198324, 0.0189618, 0.0179927, 0.0172349" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126563;
      fall_capacitance : 0.00126567;
      capacitance : 0.00126567;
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
