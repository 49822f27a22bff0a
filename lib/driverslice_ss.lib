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
    cell_leakage_power : 1901.62;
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
            "0.0187041, 0.0235256, 0.0337945, 0.0503358, 0.0721633, 0.115553, 0.191292", \
            "0.0250403, 0.0297195, 0.0400321, 0.0567296, 0.0786948, 0.12213, 0.197836", \
            "0.0349795, 0.0408019, 0.0510171, 0.0676621, 0.0896591, 0.133286, 0.209021", \
            "0.0480209, 0.057035, 0.0720935, 0.09018, 0.112036, 0.155773, 0.231807", \
            "0.0645865, 0.0783862, 0.101706, 0.129493, 0.157064, 0.201096, 0.276995", \
            "0.0885407, 0.110222, 0.147839, 0.193715, 0.23944, 0.306755, 0.391508", \
            "0.116949, 0.149125, 0.206403, 0.278195, 0.351868, 0.46253, 0.600758" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0128813, 0.019063, 0.0331095, 0.056396, 0.087369, 0.149654, 0.25809", \
            "0.013323, 0.0190915, 0.033114, 0.0563347, 0.0875028, 0.14936, 0.258067", \
            "0.0190172, 0.0229533, 0.0342919, 0.0562804, 0.0875008, 0.149623, 0.258179", \
            "0.0305728, 0.035657, 0.0443889, 0.0615202, 0.0889321, 0.149674, 0.258234", \
            "0.0484243, 0.0560339, 0.0691944, 0.0850242, 0.105102, 0.155755, 0.258228", \
            "0.0816149, 0.0945185, 0.116427, 0.142507, 0.168327, 0.207858, 0.28645", \
            "0.136035, 0.157135, 0.193366, 0.236834, 0.279344, 0.34117, 0.419688" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.016334, 0.0200754, 0.0280166, 0.0408924, 0.0578136, 0.0916786, 0.150777", \
            "0.0228528, 0.0265378, 0.0345601, 0.0475137, 0.0645949, 0.0984737, 0.157393", \
            "0.032192, 0.0373367, 0.0459085, 0.0588998, 0.0760197, 0.110017, 0.169144", \
            "0.0447901, 0.0527719, 0.0660728, 0.0820136, 0.0990603, 0.133109, 0.192314", \
            "0.0613733, 0.0735833, 0.0943661, 0.118943, 0.14329, 0.179723, 0.238674", \
            "0.0861922, 0.105881, 0.13971, 0.180676, 0.221279, 0.28097, 0.355389", \
            "0.117067, 0.146897, 0.199468, 0.264984, 0.331043, 0.42977, 0.552303" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00940007, 0.01393, 0.0241181, 0.0411108, 0.0637961, 0.109138, 0.188434", \
            "0.0101934, 0.0140785, 0.0241463, 0.0411123, 0.0637158, 0.109156, 0.188369", \
            "0.0160773, 0.018686, 0.0261276, 0.0413704, 0.0637888, 0.109116, 0.188474", \
            "0.026411, 0.0304464, 0.037383, 0.048257, 0.0665995, 0.109113, 0.188495", \
            "0.043394, 0.0497983, 0.060232, 0.0727005, 0.0861536, 0.118861, 0.190028", \
            "0.075963, 0.0872681, 0.105394, 0.126063, 0.146358, 0.176936, 0.226648", \
            "0.130888, 0.149683, 0.180825, 0.216813, 0.251343, 0.300679, 0.363136" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0125368, 0.0128025, 0.013098, 0.013274, 0.0133584, 0.0134328, 0.0134209", \
            "0.0121379, 0.012364, 0.0126964, 0.0129688, 0.0131405, 0.0132762, 0.0133593", \
            "0.0119691, 0.0121068, 0.0123585, 0.0126381, 0.0128623, 0.0130634, 0.0132005", \
            "0.0119915, 0.0120491, 0.0121556, 0.0123375, 0.0125279, 0.0127717, 0.012991", \
            "0.0123396, 0.0122955, 0.0122778, 0.0122856, 0.012327, 0.0124757, 0.0126744", \
            "0.0136617, 0.0134515, 0.0131636, 0.0129337, 0.0128036, 0.0125932, 0.012469", \
            "0.0172342, 0.0167472, 0.0160374, 0.0153327, 0.0147707, 0.0141705, 0.0135841" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00285799, -0.00259763, -0.00234392, -0.00219799, -0.00212424, -0.00206913, -0.00203692", \
            "-0.00330197, -0.00304293, -0.00270178, -0.00244513, -0.00229359, -0.0021738, -0.00209934", \
            "-0.00353188, -0.00335075, -0.00304066, -0.00273297, -0.0025188, -0.00232357, -0.00219427", \
            "-0.00354389, -0.0034652, -0.00329022, -0.00303712, -0.00280581, -0.00254515, -0.0023472", \
            "-0.0031756, -0.00321405, -0.00322009, -0.00313874, -0.00300233, -0.00277495, -0.00252675", \
            "-0.00178495, -0.00198479, -0.00225847, -0.0024859, -0.00260372, -0.0026507, -0.00258617", \
            "0.00192556, 0.00148332, 0.00080124, 0.000112464, -0.000439919, -0.00105737, -0.00153807" \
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
    cell_leakage_power : 1705.87;
    leakage_power () {
      when : "!A&!B";
      value : 101.201;
    }
    leakage_power () {
      when : "!A&B";
      value : 359.928;
    }
    leakage_power () {
      when : "A&!B";
      value : 315.178;
    }
    leakage_power () {
      when : "A&B";
      value : 1705.87;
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
      rise_capacitance : 0.00718888;
      fall_capacitance : 0.00718743;
      capacitance : 0.00718888;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00791024;
      fall_capacitance : 0.00788091;
      capacitance : 0.00791024;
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
            "0.0290521, 0.039334, 0.0616386, 0.0980932, 0.146571, 0.243042, 0.412042", \
            "0.0350193, 0.0454333, 0.0680028, 0.104744, 0.153176, 0.249954, 0.41914", \
            "0.0459011, 0.0561485, 0.0787605, 0.11569, 0.164367, 0.261472, 0.430445", \
            "0.0648207, 0.0781116, 0.100965, 0.137859, 0.186598, 0.28401, 0.453134", \
            "0.0902094, 0.110581, 0.143764, 0.183201, 0.23192, 0.329178, 0.498145", \
            "0.129723, 0.162704, 0.217324, 0.28147, 0.344445, 0.443241, 0.612432", \
            "0.181651, 0.232073, 0.317893, 0.421771, 0.524883, 0.675981, 0.865671" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0246351, 0.0384725, 0.069593, 0.121609, 0.191043, 0.329393, 0.571816", \
            "0.0245793, 0.0384175, 0.0695898, 0.121696, 0.191051, 0.329379, 0.571309", \
            "0.0267307, 0.0388542, 0.069666, 0.121435, 0.190904, 0.329629, 0.571818", \
            "0.0388339, 0.0472404, 0.0725118, 0.121608, 0.191064, 0.329456, 0.572426", \
            "0.0611413, 0.0726122, 0.0922469, 0.131143, 0.193229, 0.329567, 0.571967", \
            "0.102874, 0.122257, 0.153117, 0.189678, 0.234435, 0.345675, 0.572619", \
            "0.170526, 0.201797, 0.252946, 0.313389, 0.371189, 0.460696, 0.636796" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0315189, 0.0425214, 0.0666712, 0.106496, 0.159424, 0.265109, 0.449962", \
            "0.0366625, 0.0478308, 0.0721899, 0.112179, 0.16521, 0.271008, 0.456036", \
            "0.0463451, 0.0573888, 0.081833, 0.121978, 0.175031, 0.280926, 0.466013", \
            "0.0629792, 0.077028, 0.10178, 0.141829, 0.195034, 0.300947, 0.486017", \
            "0.0847949, 0.105419, 0.139924, 0.182626, 0.235481, 0.341366, 0.526501", \
            "0.117749, 0.149802, 0.20408, 0.269796, 0.336563, 0.443883, 0.628246", \
            "0.156959, 0.205654, 0.289014, 0.39112, 0.495053, 0.651797, 0.85617" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0248852, 0.0389295, 0.0704328, 0.122868, 0.192881, 0.332522, 0.577167", \
            "0.0248863, 0.0388754, 0.0704536, 0.122882, 0.192724, 0.332596, 0.577591", \
            "0.026881, 0.0392136, 0.0704414, 0.12293, 0.192916, 0.332705, 0.577498", \
            "0.0385498, 0.0476213, 0.0731058, 0.122901, 0.192874, 0.332855, 0.577151", \
            "0.0588856, 0.0710856, 0.0928622, 0.132754, 0.195225, 0.332833, 0.577529", \
            "0.099237, 0.117905, 0.14944, 0.189003, 0.235713, 0.348042, 0.578087", \
            "0.165939, 0.196357, 0.246166, 0.305543, 0.365797, 0.46131, 0.640908" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0343827, 0.0446108, 0.0669443, 0.10357, 0.152066, 0.248733, 0.417568", \
            "0.0405707, 0.0509079, 0.0734007, 0.110108, 0.158696, 0.255394, 0.424255", \
            "0.0515088, 0.061865, 0.0844388, 0.121277, 0.16992, 0.266711, 0.435605", \
            "0.0729811, 0.084438, 0.10696, 0.143823, 0.19253, 0.289418, 0.458436", \
            "0.103997, 0.121468, 0.151405, 0.189508, 0.23813, 0.335012, 0.504045", \
            "0.153824, 0.182228, 0.231291, 0.291388, 0.351845, 0.449875, 0.618697", \
            "0.220267, 0.264141, 0.342116, 0.439571, 0.538239, 0.685287, 0.872303" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0300741, 0.0439933, 0.0753009, 0.127203, 0.196372, 0.334483, 0.576799", \
            "0.0300649, 0.0440068, 0.0752043, 0.127268, 0.196509, 0.334457, 0.576657", \
            "0.0308676, 0.0440258, 0.0752742, 0.127174, 0.196522, 0.33467, 0.576698", \
            "0.039868, 0.0501757, 0.0770771, 0.127173, 0.196538, 0.334779, 0.576042", \
            "0.0622914, 0.0736082, 0.0944173, 0.135609, 0.198339, 0.334879, 0.57677", \
            "0.105481, 0.123694, 0.153873, 0.190505, 0.237024, 0.349674, 0.577392", \
            "0.173715, 0.204849, 0.256257, 0.314978, 0.373058, 0.462383, 0.637823" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0366762, 0.0474302, 0.0713923, 0.111087, 0.16395, 0.269629, 0.454566", \
            "0.0432203, 0.0541051, 0.0782063, 0.117995, 0.170879, 0.276583, 0.46137", \
            "0.053709, 0.0646411, 0.0888651, 0.128805, 0.181804, 0.287591, 0.472606", \
            "0.0719446, 0.0841993, 0.108576, 0.148632, 0.201795, 0.307673, 0.492591", \
            "0.0979353, 0.11479, 0.145416, 0.187338, 0.24063, 0.346853, 0.532077", \
            "0.137772, 0.165405, 0.212519, 0.27156, 0.335022, 0.443728, 0.629641", \
            "0.181762, 0.22795, 0.305346, 0.398325, 0.492419, 0.63858, 0.842557" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0249057, 0.0389181, 0.0704883, 0.122842, 0.192708, 0.332678, 0.577428", \
            "0.0249027, 0.0389054, 0.0704107, 0.12291, 0.192823, 0.332629, 0.577341", \
            "0.0250685, 0.038938, 0.0703673, 0.122919, 0.192844, 0.332771, 0.577581", \
            "0.0303087, 0.0421981, 0.0713042, 0.122886, 0.19287, 0.332738, 0.577159", \
            "0.0439518, 0.0568962, 0.082536, 0.128027, 0.193904, 0.332818, 0.577761", \
            "0.0770701, 0.0937015, 0.123841, 0.166865, 0.220812, 0.342791, 0.578049", \
            "0.142283, 0.165659, 0.206561, 0.258485, 0.318085, 0.423989, 0.621991" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00847946, 0.0086406, 0.00875994, 0.00881869, 0.00885271, 0.00883662, 0.00881934", \
            "0.00821422, 0.00840688, 0.00861327, 0.00874125, 0.00880119, 0.00881609, 0.00883553", \
            "0.00801591, 0.00818276, 0.00841809, 0.00858992, 0.00869187, 0.00878151, 0.00880203", \
            "0.0079205, 0.00800767, 0.00818813, 0.00838383, 0.00853654, 0.00865837, 0.00877393", \
            "0.00800334, 0.00801873, 0.00807111, 0.0081803, 0.00830418, 0.00847579, 0.00857731", \
            "0.00852122, 0.00841797, 0.00832174, 0.00825694, 0.00822206, 0.00825424, 0.00837088", \
            "0.0100814, 0.00980048, 0.00942475, 0.00910658, 0.00889328, 0.00858332, 0.00838676" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.000748656, -0.000653131, -0.000577833, -0.00053883, -0.000520349, -0.000506789, -0.000499116", \
            "-0.000963737, -0.000824735, -0.00068862, -0.000607326, -0.000565659, -0.000534044, -0.000515536", \
            "-0.00113384, -0.000995874, -0.00082325, -0.000700107, -0.000630498, -0.000574028, -0.000539516", \
            "-0.00122685, -0.00113538, -0.000978844, -0.000828355, -0.000729363, -0.000640134, -0.000580585", \
            "-0.00114133, -0.00112813, -0.00105746, -0.000945047, -0.00084052, -0.000727424, -0.000641048", \
            "-0.000590861, -0.000692054, -0.000795533, -0.000837218, -0.000828547, -0.000767661, -0.000694267", \
            "0.0010555, 0.000777654, 0.000408412, 7.24847e-05, -0.000153065, -0.000335637, -0.000455517" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.0118301, 0.0118561, 0.0118788, 0.0118681, 0.0118318, 0.0117567, 0.0116316", \
            "0.0116356, 0.0116978, 0.0117602, 0.011776, 0.0117641, 0.0117013, 0.011587", \
            "0.0114726, 0.0115463, 0.0116315, 0.011684, 0.0116933, 0.0116391, 0.0115529", \
            "0.0113705, 0.011415, 0.0114939, 0.0115591, 0.0115902, 0.0115623, 0.011489", \
            "0.0114197, 0.0114236, 0.0114266, 0.0114549, 0.0114737, 0.0114669, 0.0114033", \
            "0.011864, 0.011785, 0.0116899, 0.0115768, 0.01149, 0.0114015, 0.0112924", \
            "0.0132689, 0.0130637, 0.0127543, 0.0124446, 0.0122002, 0.011801, 0.0114415" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00164034, -0.00159466, -0.00155694, -0.00153668, -0.00152666, -0.00151954, -0.00151549", \
            "-0.00176995, -0.00169403, -0.00162017, -0.00157583, -0.00155284, -0.00153521, -0.00152508", \
            "-0.00189059, -0.00180513, -0.00170316, -0.00163109, -0.00159107, -0.00155882, -0.00153917", \
            "-0.00198974, -0.00192069, -0.0018135, -0.00171822, -0.0016561, -0.00160147, -0.00156538", \
            "-0.00202628, -0.00198869, -0.00191462, -0.00182273, -0.00174666, -0.00166776, -0.00160993", \
            "-0.00187103, -0.00188849, -0.0018902, -0.00186181, -0.00181703, -0.00174562, -0.00167428", \
            "-0.000977358, -0.00112751, -0.00131121, -0.00145213, -0.00153569, -0.00159282, -0.00160701" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126553;
      fall_capacitance : 0.00126563;
      capacitance : 0.00126563;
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
