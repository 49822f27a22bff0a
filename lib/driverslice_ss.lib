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
    cell_leakage_power : 1899.95;
    leakage_power () {
      when : "!A";
      value : 527.145;
    }
    leakage_power () {
      when : "A";
      value : 1899.95;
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
      rise_capacitance : 0.0121766;
      fall_capacitance : 0.0121762;
      capacitance : 0.0121766;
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
            "0.0184025, 0.0232033, 0.0334395, 0.0499692, 0.0717088, 0.115061, 0.190974", \
            "0.0247534, 0.0294416, 0.0396777, 0.0563748, 0.0782841, 0.121845, 0.197441", \
            "0.0345771, 0.0404647, 0.0506979, 0.0673225, 0.0892469, 0.13289, 0.208966", \
            "0.0474052, 0.0565335, 0.0717408, 0.0898745, 0.111726, 0.155456, 0.231418", \
            "0.063535, 0.0776089, 0.101085, 0.129033, 0.156694, 0.20086, 0.276726", \
            "0.0862955, 0.108393, 0.146536, 0.192807, 0.238761, 0.306274, 0.39116", \
            "0.111684, 0.144791, 0.202769, 0.275769, 0.350062, 0.460754, 0.599913" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0126485, 0.0188305, 0.0328409, 0.0561422, 0.086997, 0.149442, 0.258264", \
            "0.0131326, 0.0188661, 0.0328142, 0.0561431, 0.0872271, 0.149427, 0.257824", \
            "0.0189297, 0.0227789, 0.0340058, 0.0561159, 0.087115, 0.1494, 0.257966", \
            "0.0303732, 0.03545, 0.0443615, 0.0614497, 0.0886531, 0.14948, 0.258208", \
            "0.0481407, 0.0559504, 0.0690509, 0.0851461, 0.105352, 0.155666, 0.258201", \
            "0.0816388, 0.0946808, 0.116643, 0.142512, 0.168316, 0.207322, 0.28635", \
            "0.136384, 0.157989, 0.193852, 0.237494, 0.279274, 0.341214, 0.420148" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0170358, 0.0211114, 0.0297777, 0.0437833, 0.0622174, 0.0990419, 0.163394", \
            "0.023522, 0.0275531, 0.0362784, 0.0504114, 0.068934, 0.105921, 0.170209", \
            "0.0332176, 0.0385554, 0.047599, 0.0617691, 0.0804039, 0.117299, 0.18164", \
            "0.0463881, 0.0546913, 0.0685027, 0.0849422, 0.103508, 0.140548, 0.204972", \
            "0.0639718, 0.0767301, 0.0981224, 0.123592, 0.148696, 0.187206, 0.251723", \
            "0.0910713, 0.111545, 0.146623, 0.188963, 0.230791, 0.292148, 0.369215", \
            "0.126237, 0.157254, 0.211737, 0.279361, 0.347483, 0.449055, 0.575576" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0100248, 0.0149689, 0.0260749, 0.0446233, 0.0693096, 0.118825, 0.205372", \
            "0.0106712, 0.015004, 0.0260938, 0.044598, 0.0693232, 0.118673, 0.205141", \
            "0.0163936, 0.0191825, 0.0277262, 0.0446823, 0.0693251, 0.118772, 0.205252", \
            "0.0269439, 0.0311929, 0.038451, 0.0507412, 0.0714215, 0.118773, 0.205359", \
            "0.0440603, 0.0506843, 0.0616532, 0.0748407, 0.0895659, 0.126905, 0.206234", \
            "0.0770771, 0.0887569, 0.107612, 0.129291, 0.150533, 0.182484, 0.238636", \
            "0.132117, 0.151666, 0.184158, 0.221532, 0.256964, 0.308316, 0.373269" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0122684, 0.0125336, 0.0127996, 0.0129568, 0.0130208, 0.0130724, 0.0131134", \
            "0.0118866, 0.0121079, 0.0124214, 0.0126747, 0.0128293, 0.0129665, 0.0130367", \
            "0.011714, 0.0118541, 0.0121008, 0.0123732, 0.0125705, 0.0127678, 0.0128823", \
            "0.0117287, 0.0117884, 0.0119007, 0.0120797, 0.0122626, 0.0125053, 0.0126813", \
            "0.0120525, 0.0120096, 0.0120012, 0.0120179, 0.0120668, 0.0122125, 0.0123961", \
            "0.013304, 0.0130978, 0.0128242, 0.012609, 0.0124865, 0.0122771, 0.0121832", \
            "0.0166925, 0.0162178, 0.0155324, 0.0148536, 0.0143231, 0.0137757, 0.0131882" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00284362, -0.00258433, -0.00233458, -0.00219237, -0.00212046, -0.00206643, -0.00203502", \
            "-0.00327913, -0.00302284, -0.00268602, -0.00243246, -0.00228458, -0.00216858, -0.00209651", \
            "-0.00350567, -0.00332624, -0.00301938, -0.0027163, -0.00250569, -0.00231667, -0.00218912", \
            "-0.00352308, -0.00344629, -0.00326886, -0.00301843, -0.00278972, -0.00253405, -0.00233884", \
            "-0.00317981, -0.00321136, -0.00321359, -0.00313007, -0.00299272, -0.00276627, -0.00253003", \
            "-0.0018711, -0.00206032, -0.00232015, -0.00252977, -0.00264261, -0.00267083, -0.00259848", \
            "0.00163988, 0.00121054, 0.000558321, -9.60251e-05, -0.000615674, -0.00119987, -0.00163904" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118291;
      fall_capacitance : 0.00118398;
      capacitance : 0.00118398;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126531;
      fall_capacitance : 0.00126545;
      capacitance : 0.00126545;
    }
  }
  cell (slice_nand2_x2) {
    area : 638.4;
    cell_leakage_power : 1899.39;
    leakage_power () {
      when : "!A&!B";
      value : 81.6301;
    }
    leakage_power () {
      when : "!A&B";
      value : 262.024;
    }
    leakage_power () {
      when : "A&!B";
      value : 230.228;
    }
    leakage_power () {
      when : "A&B";
      value : 1899.39;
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
      rise_capacitance : 0.00682958;
      fall_capacitance : 0.00682668;
      capacitance : 0.00682958;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00758;
      fall_capacitance : 0.00755491;
      capacitance : 0.00758;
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
            "0.0259263, 0.035022, 0.0548194, 0.0874086, 0.130631, 0.217342, 0.36897", \
            "0.0321301, 0.0413302, 0.0613681, 0.0941085, 0.137384, 0.224206, 0.375817", \
            "0.0431259, 0.0522504, 0.0723805, 0.10524, 0.148835, 0.235404, 0.386536", \
            "0.0605038, 0.0734481, 0.0947247, 0.127705, 0.171331, 0.25797, 0.409162", \
            "0.0832216, 0.103231, 0.135498, 0.173054, 0.216662, 0.303604, 0.455274", \
            "0.116631, 0.149235, 0.202734, 0.265069, 0.325935, 0.417629, 0.569276", \
            "0.154496, 0.20531, 0.290125, 0.392274, 0.492589, 0.639055, 0.821044" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0217241, 0.0341262, 0.0619001, 0.108432, 0.170652, 0.294416, 0.511537", \
            "0.0216607, 0.0340983, 0.0619553, 0.10866, 0.170321, 0.294753, 0.512282", \
            "0.02459, 0.0349756, 0.0620288, 0.10836, 0.170711, 0.294581, 0.51078", \
            "0.0372627, 0.0446515, 0.0660284, 0.108675, 0.17055, 0.29462, 0.511735", \
            "0.0589996, 0.0698302, 0.0880264, 0.120983, 0.174642, 0.294389, 0.512358", \
            "0.100983, 0.118757, 0.148215, 0.182819, 0.220976, 0.316325, 0.514826", \
            "0.169327, 0.199412, 0.248268, 0.304646, 0.35949, 0.44111, 0.590841" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0392957, 0.0538364, 0.0857228, 0.138249, 0.208056, 0.347504, 0.59141", \
            "0.0441028, 0.0588623, 0.0910466, 0.143807, 0.213741, 0.353294, 0.597213", \
            "0.0535041, 0.0681469, 0.100456, 0.153448, 0.223503, 0.363104, 0.607266", \
            "0.0724151, 0.0882057, 0.120173, 0.173186, 0.243354, 0.383186, 0.627552", \
            "0.0989546, 0.122021, 0.161051, 0.213742, 0.283821, 0.423548, 0.667651", \
            "0.14191, 0.177761, 0.238052, 0.311904, 0.387476, 0.526218, 0.769843", \
            "0.200816, 0.254302, 0.34704, 0.460619, 0.576155, 0.75228, 0.998103" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0323643, 0.0508681, 0.0924109, 0.161683, 0.253988, 0.438832, 0.762543", \
            "0.0323562, 0.0508158, 0.0924971, 0.161776, 0.254254, 0.43912, 0.762254", \
            "0.0330323, 0.0508505, 0.0924036, 0.161834, 0.254069, 0.439193, 0.762502", \
            "0.0425323, 0.0563003, 0.0932596, 0.161621, 0.254097, 0.438885, 0.761764", \
            "0.0645646, 0.0791487, 0.107773, 0.166358, 0.253979, 0.439048, 0.762557", \
            "0.106564, 0.128601, 0.165508, 0.212816, 0.282083, 0.444493, 0.762386", \
            "0.174442, 0.20957, 0.266952, 0.33498, 0.406556, 0.531123, 0.796927" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.029502, 0.038609, 0.0585682, 0.0913229, 0.134676, 0.221282, 0.372437", \
            "0.0358691, 0.0450775, 0.0651436, 0.0979691, 0.141375, 0.228003, 0.379212", \
            "0.0469187, 0.0561606, 0.0762803, 0.109189, 0.152692, 0.239308, 0.390584", \
            "0.0669648, 0.078373, 0.0988822, 0.131822, 0.175357, 0.262042, 0.413306", \
            "0.0944001, 0.111901, 0.141465, 0.177423, 0.220977, 0.307643, 0.458924", \
            "0.136355, 0.16501, 0.213898, 0.272902, 0.331675, 0.422254, 0.573316", \
            "0.186944, 0.231713, 0.310064, 0.406464, 0.503157, 0.64615, 0.825853" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0258753, 0.038278, 0.0663023, 0.112807, 0.174627, 0.298633, 0.515425", \
            "0.0258353, 0.0382829, 0.0662603, 0.112826, 0.174664, 0.298682, 0.515174", \
            "0.0274419, 0.0387629, 0.0663172, 0.112816, 0.174859, 0.298748, 0.515444", \
            "0.0380986, 0.0466006, 0.0694055, 0.113027, 0.174864, 0.298786, 0.515416", \
            "0.0598921, 0.0706291, 0.0894776, 0.123899, 0.17818, 0.298706, 0.515252", \
            "0.102541, 0.119935, 0.148948, 0.183464, 0.222997, 0.318867, 0.51749", \
            "0.170575, 0.201326, 0.249415, 0.305685, 0.360027, 0.442044, 0.591602" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0448591, 0.0591041, 0.0907414, 0.143141, 0.212889, 0.352291, 0.596339", \
            "0.0511838, 0.0656039, 0.0974683, 0.150026, 0.219854, 0.359313, 0.603291", \
            "0.0616177, 0.0760864, 0.108127, 0.160849, 0.230823, 0.37035, 0.614595", \
            "0.0811062, 0.0958041, 0.127859, 0.180734, 0.250946, 0.390595, 0.634985", \
            "0.110517, 0.130243, 0.166684, 0.219769, 0.290052, 0.430073, 0.674704", \
            "0.158948, 0.190066, 0.243605, 0.312108, 0.387465, 0.527893, 0.772936", \
            "0.221385, 0.272159, 0.357562, 0.461384, 0.568021, 0.738087, 0.98824" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0323497, 0.0508689, 0.0925268, 0.161829, 0.254103, 0.438653, 0.761741", \
            "0.0323167, 0.0508796, 0.0925069, 0.16175, 0.254077, 0.439088, 0.761915", \
            "0.0323706, 0.0508678, 0.0923999, 0.161833, 0.254238, 0.438698, 0.76298", \
            "0.0361103, 0.052644, 0.0925589, 0.161863, 0.254235, 0.438765, 0.762974", \
            "0.0503216, 0.0663331, 0.100505, 0.163816, 0.254048, 0.43915, 0.762919", \
            "0.084726, 0.104452, 0.141308, 0.19481, 0.271781, 0.442737, 0.761929", \
            "0.151605, 0.178633, 0.226589, 0.289718, 0.363952, 0.504828, 0.785616" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.00827568, 0.0083972, 0.00847669, 0.00851222, 0.0085268, 0.00852183, 0.00855747", \
            "0.00806019, 0.00822526, 0.00837872, 0.00847096, 0.00848683, 0.00851534, 0.00852938", \
            "0.0078806, 0.00803441, 0.00823054, 0.00835809, 0.00843379, 0.00847429, 0.00845593", \
            "0.00777826, 0.0078725, 0.00804065, 0.00819963, 0.00830417, 0.00837815, 0.00841595", \
            "0.00783036, 0.00785669, 0.00792213, 0.00802938, 0.00813813, 0.00825931, 0.00836191", \
            "0.00828689, 0.008193, 0.00811319, 0.00808327, 0.00805076, 0.00807452, 0.0081512", \
            "0.00969742, 0.00942796, 0.00907815, 0.00878569, 0.00859906, 0.00835725, 0.00815961" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.000770181, -0.000669737, -0.000589787, -0.000547831, -0.000527884, -0.000513259, -0.000505118", \
            "-0.000995578, -0.000852649, -0.000709504, -0.000622646, -0.000577889, -0.000543838, -0.000523691", \
            "-0.00116963, -0.00103068, -0.000853178, -0.000723506, -0.00064867, -0.000587573, -0.000550138", \
            "-0.00126573, -0.00117567, -0.0010182, -0.000863156, -0.000758032, -0.000661265, -0.000596346", \
            "-0.00119586, -0.00117886, -0.00111077, -0.000995278, -0.000884724, -0.000763919, -0.000667769", \
            "-0.00070797, -0.00079395, -0.000883563, -0.000925146, -0.000903666, -0.000833348, -0.000746491", \
            "0.000743778, 0.00050024, 0.000171397, -0.000118431, -0.000310095, -0.000492707, -0.000578197" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.0112085, 0.0112389, 0.0112494, 0.01123, 0.0111862, 0.0111255, 0.0109945", \
            "0.0110536, 0.0111135, 0.0111543, 0.0111657, 0.0111364, 0.011082, 0.0109575", \
            "0.0109124, 0.010983, 0.0110575, 0.0110914, 0.0110884, 0.0110426, 0.0109365", \
            "0.0108146, 0.0108635, 0.0109382, 0.0109922, 0.0110061, 0.0109768, 0.010889", \
            "0.0108502, 0.0108619, 0.0108764, 0.0108998, 0.0109112, 0.0108927, 0.0108146", \
            "0.0112471, 0.0111721, 0.0110882, 0.0110168, 0.010925, 0.0108425, 0.0107112", \
            "0.0125288, 0.0123284, 0.0120253, 0.0117382, 0.0115313, 0.0111913, 0.0108497" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00167674, -0.00162263, -0.00157782, -0.00155356, -0.00154181, -0.0015332, -0.00152825", \
            "-0.0018246, -0.00173798, -0.00165208, -0.00159914, -0.00157249, -0.00155171, -0.00153939", \
            "-0.00195746, -0.00186359, -0.00174856, -0.00166555, -0.00161809, -0.00158029, -0.00155619", \
            "-0.00206669, -0.00199112, -0.00187423, -0.00176656, -0.00169451, -0.00163047, -0.00158758", \
            "-0.00211685, -0.00207201, -0.00199011, -0.00188855, -0.00180229, -0.00171135, -0.00164246", \
            "-0.0020007, -0.00200667, -0.00199424, -0.0019565, -0.00190187, -0.00181556, -0.00172939", \
            "-0.00120405, -0.00133844, -0.00149628, -0.00161476, -0.00168095, -0.00171947, -0.00171165" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.0012653;
      fall_capacitance : 0.00126547;
      capacitance : 0.00126547;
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
