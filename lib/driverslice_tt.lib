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
    cell_leakage_power : 323.96;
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
            "0.0131736, 0.0162354, 0.0228544, 0.0334829, 0.0474728, 0.0752468, 0.123497", \
            "0.0192454, 0.0224437, 0.028953, 0.0396043, 0.0536821, 0.0815301, 0.129963", \
            "0.0258564, 0.030896, 0.0394253, 0.050232, 0.0642072, 0.0920871, 0.140713", \
            "0.0342285, 0.0417594, 0.0546043, 0.0701974, 0.0858352, 0.11363, 0.162202", \
            "0.0444987, 0.0553526, 0.0742911, 0.0977134, 0.121292, 0.156616, 0.205639", \
            "0.0592212, 0.0751498, 0.103751, 0.140116, 0.177524, 0.234372, 0.306741", \
            "0.0758999, 0.0988538, 0.140139, 0.19378, 0.250319, 0.338643, 0.453752" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.00826323, 0.0122717, 0.0213127, 0.0363037, 0.0564201, 0.096818, 0.166916", \
            "0.0106916, 0.0135887, 0.0215658, 0.0363819, 0.0565532, 0.0966085, 0.167021", \
            "0.0169045, 0.0200482, 0.0258622, 0.0380395, 0.0565411, 0.096552, 0.167234", \
            "0.0259483, 0.0305638, 0.038511, 0.0486202, 0.0633045, 0.0982807, 0.166969", \
            "0.0395089, 0.0465715, 0.0584137, 0.0728746, 0.0876778, 0.115135, 0.173352", \
            "0.0649407, 0.0760232, 0.0951713, 0.118375, 0.141767, 0.17719, 0.224251", \
            "0.109099, 0.125336, 0.153987, 0.190037, 0.22826, 0.284463, 0.355786" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0114982, 0.0137632, 0.0185854, 0.0263048, 0.0365322, 0.0567619, 0.0920889", \
            "0.0173935, 0.0202102, 0.0250888, 0.032888, 0.0431443, 0.0634847, 0.0989379", \
            "0.0238433, 0.0281499, 0.0353799, 0.0440708, 0.0543363, 0.0746874, 0.110116", \
            "0.0323012, 0.038837, 0.0499174, 0.0632163, 0.0764536, 0.0972892, 0.13263", \
            "0.0430612, 0.0526885, 0.0693895, 0.0897056, 0.109917, 0.139932, 0.178265", \
            "0.0588765, 0.0737295, 0.0995305, 0.131877, 0.164678, 0.213917, 0.275842", \
            "0.0781125, 0.0996608, 0.138297, 0.18756, 0.238631, 0.316831, 0.417059" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00564377, 0.00837948, 0.0145418, 0.0248071, 0.0385009, 0.0658195, 0.113712", \
            "0.00850623, 0.0101702, 0.0151136, 0.0248094, 0.0385015, 0.0658997, 0.113807", \
            "0.0137608, 0.0161158, 0.0201116, 0.0274596, 0.0392384, 0.0658392, 0.113698", \
            "0.0222198, 0.0257714, 0.0316364, 0.038945, 0.0475563, 0.0693513, 0.114063", \
            "0.0354175, 0.0410143, 0.050178, 0.0610563, 0.0720301, 0.0891678, 0.124407", \
            "0.0608443, 0.0699552, 0.0855244, 0.103771, 0.121539, 0.147912, 0.181788", \
            "0.105475, 0.119627, 0.144232, 0.17439, 0.204207, 0.247339, 0.30158" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0154661, 0.0158114, 0.0162528, 0.01657, 0.0167594, 0.0168674, 0.016943", \
            "0.0151156, 0.0153127, 0.0156721, 0.016059, 0.016333, 0.016589, 0.0167582", \
            "0.0151358, 0.0152138, 0.0153796, 0.0156559, 0.015925, 0.0162506, 0.0164774", \
            "0.0155651, 0.0155135, 0.015513, 0.0155347, 0.0156359, 0.0158606, 0.0161138", \
            "0.0168375, 0.0166196, 0.0163387, 0.016146, 0.0159966, 0.015839, 0.0158606", \
            "0.0207286, 0.0202038, 0.0194427, 0.0186954, 0.0181111, 0.0175213, 0.0167677", \
            "0.0303065, 0.0293628, 0.0278328, 0.0261756, 0.0247451, 0.02298, 0.021306" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00423701, -0.003873, -0.00346218, -0.003194, -0.00305136, -0.0029416, -0.00287603", \
            "-0.00471353, -0.00444401, -0.00401117, -0.00362101, -0.00336612, -0.00314483, -0.00300041", \
            "-0.00479917, -0.00466738, -0.00437959, -0.00401997, -0.00371203, -0.00340027, -0.00317019", \
            "-0.00443561, -0.0044554, -0.00440518, -0.00423875, -0.0040158, -0.00369625, -0.00340597", \
            "-0.00320458, -0.0034143, -0.0036673, -0.00381811, -0.00385001, -0.00375251, -0.00354775", \
            "0.000641675, 0.000122801, -0.000651703, -0.00138681, -0.00192855, -0.0024886, -0.00283083", \
            "0.0102142, 0.00926491, 0.00771236, 0.00600791, 0.0045551, 0.00284141, 0.00117409" \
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
    cell_leakage_power : 324.843;
    leakage_power () {
      when : "!A&!B";
      value : 76.2037;
    }
    leakage_power () {
      when : "!A&B";
      value : 145.398;
    }
    leakage_power () {
      when : "A&!B";
      value : 77.1796;
    }
    leakage_power () {
      when : "A&B";
      value : 324.843;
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
      rise_capacitance : 0.00743687;
      fall_capacitance : 0.00743965;
      capacitance : 0.00743965;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00816622;
      fall_capacitance : 0.00814249;
      capacitance : 0.00816622;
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
            "0.0196908, 0.0263669, 0.0407777, 0.0642148, 0.0952217, 0.156875, 0.265174", \
            "0.0256509, 0.0322807, 0.0467871, 0.0703385, 0.101504, 0.163531, 0.271703", \
            "0.0352852, 0.04282, 0.0571862, 0.0808258, 0.112075, 0.173991, 0.28248", \
            "0.0481588, 0.059547, 0.0783058, 0.102193, 0.133458, 0.195478, 0.303845", \
            "0.0648135, 0.0816759, 0.10975, 0.143232, 0.176789, 0.238817, 0.347286", \
            "0.0905518, 0.115937, 0.159598, 0.213106, 0.266658, 0.346505, 0.456229", \
            "0.124618, 0.161509, 0.226043, 0.307259, 0.391468, 0.518148, 0.679704" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0156997, 0.0246565, 0.0448905, 0.0785235, 0.12341, 0.212668, 0.370126", \
            "0.0162045, 0.0246956, 0.0448957, 0.0784202, 0.123321, 0.21311, 0.370235", \
            "0.0217003, 0.0279716, 0.0455194, 0.0785271, 0.123399, 0.212837, 0.370099", \
            "0.0334972, 0.0405003, 0.0538246, 0.0812965, 0.123573, 0.21289, 0.37007", \
            "0.0510212, 0.0614986, 0.0789862, 0.101311, 0.135456, 0.215145, 0.37025", \
            "0.0830009, 0.0998263, 0.127739, 0.161313, 0.195101, 0.255522, 0.38489", \
            "0.135686, 0.161383, 0.204993, 0.258269, 0.311799, 0.391438, 0.496789" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0204221, 0.0271805, 0.041889, 0.0660344, 0.0980998, 0.16206, 0.27392", \
            "0.0258415, 0.032598, 0.0474141, 0.0716949, 0.103824, 0.167882, 0.279806", \
            "0.034525, 0.042321, 0.0570196, 0.081329, 0.11355, 0.177644, 0.289641", \
            "0.0459492, 0.0572634, 0.0763874, 0.101038, 0.133157, 0.197315, 0.309307", \
            "0.060444, 0.0768719, 0.104564, 0.138458, 0.173281, 0.237045, 0.348981", \
            "0.0815078, 0.106178, 0.148438, 0.200913, 0.254343, 0.335959, 0.449419", \
            "0.105651, 0.141509, 0.204292, 0.283147, 0.364641, 0.490131, 0.65327" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0150679, 0.0236113, 0.0428413, 0.0748418, 0.11747, 0.202772, 0.352005", \
            "0.0155094, 0.0235885, 0.0428298, 0.0748434, 0.117487, 0.202815, 0.352008", \
            "0.0208248, 0.0268441, 0.0434251, 0.0748182, 0.117408, 0.202808, 0.352073", \
            "0.0313334, 0.0384461, 0.051697, 0.0779829, 0.117746, 0.202779, 0.352072", \
            "0.0477441, 0.0577419, 0.074906, 0.0972826, 0.129417, 0.205102, 0.352087", \
            "0.0788607, 0.0945583, 0.120702, 0.152757, 0.185948, 0.245116, 0.366787", \
            "0.132217, 0.155999, 0.196106, 0.244544, 0.294767, 0.371916, 0.47592" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.023355, 0.0299418, 0.0442706, 0.0676883, 0.0986815, 0.160455, 0.268345", \
            "0.0294121, 0.0360388, 0.0504611, 0.0739963, 0.105033, 0.166858, 0.274822", \
            "0.0399767, 0.046673, 0.0610865, 0.0846447, 0.11576, 0.177632, 0.285567", \
            "0.0559358, 0.0657212, 0.0827083, 0.106281, 0.137366, 0.199252, 0.307252", \
            "0.0772413, 0.0916878, 0.117006, 0.148462, 0.181067, 0.242882, 0.350828", \
            "0.110496, 0.132577, 0.172196, 0.222289, 0.273658, 0.351404, 0.460405", \
            "0.155336, 0.187518, 0.246415, 0.323016, 0.403454, 0.52683, 0.685717" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0195807, 0.0285714, 0.0488448, 0.0824871, 0.127262, 0.21671, 0.37321", \
            "0.0196723, 0.0286256, 0.0487843, 0.0824235, 0.127259, 0.216708, 0.373123", \
            "0.023395, 0.0307206, 0.0491366, 0.0824156, 0.127218, 0.216753, 0.373271", \
            "0.0349157, 0.0416833, 0.0561919, 0.0849881, 0.127349, 0.216781, 0.373221", \
            "0.0531879, 0.063172, 0.0803495, 0.103143, 0.138315, 0.218553, 0.373192", \
            "0.086061, 0.102628, 0.130181, 0.162669, 0.196143, 0.257773, 0.387781", \
            "0.137591, 0.163706, 0.207749, 0.260455, 0.313659, 0.392361, 0.498185" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0239674, 0.0305364, 0.0450684, 0.0691341, 0.101132, 0.165065, 0.276893", \
            "0.030109, 0.0367487, 0.0513963, 0.0755367, 0.107635, 0.171622, 0.283523", \
            "0.0391398, 0.0460889, 0.060804, 0.0850412, 0.117136, 0.181197, 0.293147", \
            "0.0520289, 0.0612964, 0.0785978, 0.103264, 0.135481, 0.199628, 0.311677", \
            "0.0687391, 0.0822962, 0.10608, 0.137084, 0.171682, 0.236074, 0.348281", \
            "0.0906629, 0.113041, 0.150987, 0.197585, 0.24605, 0.32414, 0.439261", \
            "0.113298, 0.148156, 0.207793, 0.280857, 0.355102, 0.468578, 0.621048" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0150773, 0.0236222, 0.0428224, 0.0748533, 0.117497, 0.202782, 0.352006", \
            "0.015113, 0.023615, 0.0428082, 0.0748411, 0.117548, 0.202647, 0.351791", \
            "0.0171128, 0.0247102, 0.0429476, 0.0747823, 0.117485, 0.202801, 0.35206", \
            "0.0236888, 0.03149, 0.0474597, 0.0764339, 0.117587, 0.20266, 0.351756", \
            "0.0366169, 0.0458184, 0.0633894, 0.0889347, 0.125081, 0.20445, 0.352093", \
            "0.0663558, 0.0787605, 0.100886, 0.130647, 0.165956, 0.232691, 0.363224", \
            "0.121741, 0.13907, 0.170405, 0.210468, 0.254001, 0.327716, 0.444111" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0104696, 0.0107246, 0.0109536, 0.0110822, 0.0111294, 0.0111499, 0.0111451", \
            "0.0101141, 0.0103482, 0.0106591, 0.0108812, 0.0109998, 0.0110755, 0.0111031", \
            "0.00996825, 0.0101076, 0.0103659, 0.0106327, 0.0107942, 0.0109411, 0.0110119", \
            "0.0100521, 0.0100882, 0.0101805, 0.0103633, 0.010531, 0.0107275, 0.0108235", \
            "0.0105277, 0.0104408, 0.0103741, 0.0103311, 0.0103816, 0.0104983, 0.0106327", \
            "0.0121871, 0.0118919, 0.0115062, 0.0111989, 0.0109634, 0.0106938, 0.0105462", \
            "0.0165352, 0.0159093, 0.015012, 0.0141411, 0.0134474, 0.012681, 0.0117894" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00130807, -0.00114542, -0.00100502, -0.000928253, -0.000890803, -0.00086328, -0.000847195", \
            "-0.00160523, -0.00141711, -0.00120097, -0.00105642, -0.000977843, -0.000916167, -0.000878919", \
            "-0.00175986, -0.00161743, -0.00139846, -0.00121167, -0.00109234, -0.000990311, -0.000924332", \
            "-0.0017086, -0.00166569, -0.00154072, -0.00137143, -0.00123387, -0.00109428, -0.000993176", \
            "-0.00126323, -0.00134376, -0.00140001, -0.00137519, -0.00129678, -0.00117813, -0.00106486", \
            "0.000362453, 5.99953e-05, -0.000318526, -0.000611442, -0.000801871, -0.000920156, -0.000947642", \
            "0.0046917, 0.00405726, 0.00312323, 0.00221601, 0.00153229, 0.000814389, 0.000213394" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.0147368, 0.014807, 0.0148634, 0.0148774, 0.0148479, 0.0147623, 0.0145979", \
            "0.0144647, 0.0145572, 0.0146679, 0.0147334, 0.0147375, 0.0146828, 0.0145628", \
            "0.0143183, 0.014386, 0.0144975, 0.0145843, 0.014623, 0.014597, 0.0144974", \
            "0.0143667, 0.0143693, 0.0143974, 0.014449, 0.0144854, 0.0144843, 0.0143871", \
            "0.0147791, 0.0147052, 0.0146131, 0.0145155, 0.0144692, 0.0143982, 0.0142853", \
            "0.0163098, 0.01608, 0.0157396, 0.0154119, 0.0151178, 0.0147503, 0.0144178", \
            "0.0203598, 0.0199144, 0.0191797, 0.0183599, 0.0176589, 0.0167878, 0.0157426" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00234307, -0.00225875, -0.00218491, -0.00214348, -0.00212274, -0.00210715, -0.00209797", \
            "-0.00254601, -0.00243117, -0.00230412, -0.00222045, -0.00217479, -0.00213884, -0.00211716", \
            "-0.00269009, -0.00258779, -0.00244188, -0.00232225, -0.00224859, -0.00218596, -0.00214591", \
            "-0.00276135, -0.0026999, -0.00258597, -0.00245725, -0.00235891, -0.00226385, -0.00219628", \
            "-0.00267136, -0.00266695, -0.00262881, -0.00255245, -0.00246623, -0.00235857, -0.00226636", \
            "-0.00185557, -0.00200141, -0.00216121, -0.002263, -0.00230257, -0.00230224, -0.00226433", \
            "0.00147411, 0.000952133, 0.000236707, -0.000387106, -0.000824008, -0.00125567, -0.00157501" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126568;
      fall_capacitance : 0.00126567;
      capacitance : 0.00126568;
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
