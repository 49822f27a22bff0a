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
    cell_leakage_power : 314.057;
    leakage_power () {
      when : "!A";
      value : 149.925;
    }
    leakage_power () {
      when : "A";
      value : 314.057;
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
      rise_capacitance : 0.0126525;
      fall_capacitance : 0.0126516;
      capacitance : 0.0126525;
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
            "0.0129879, 0.0160401, 0.0226355, 0.033271, 0.0471997, 0.0748905, 0.123313", \
            "0.0190102, 0.0222563, 0.0287635, 0.0394299, 0.0534835, 0.0812958, 0.129745", \
            "0.025508, 0.0306142, 0.0392112, 0.0500243, 0.0640542, 0.0918367, 0.140459", \
            "0.0336376, 0.0412983, 0.0542787, 0.0699353, 0.0856345, 0.113463, 0.161933", \
            "0.0434715, 0.0545115, 0.0737334, 0.0972599, 0.120985, 0.156368, 0.205433", \
            "0.0567762, 0.073101, 0.102135, 0.13898, 0.176655, 0.23386, 0.306375", \
            "0.0703366, 0.0938179, 0.135967, 0.190581, 0.247892, 0.337018, 0.452481" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.00808886, 0.0120927, 0.0211544, 0.0362187, 0.0562426, 0.0964716, 0.166755", \
            "0.0106244, 0.0135174, 0.0214183, 0.0362781, 0.0563857, 0.096612, 0.166907", \
            "0.0168016, 0.0199149, 0.0257755, 0.0378663, 0.0565913, 0.0963327, 0.167118", \
            "0.0258206, 0.0304992, 0.0384247, 0.0485156, 0.0632327, 0.0982852, 0.166981", \
            "0.0394679, 0.04656, 0.0585415, 0.0728771, 0.0876549, 0.115069, 0.173098", \
            "0.0653005, 0.0763801, 0.0955293, 0.118682, 0.142227, 0.177, 0.224614", \
            "0.109414, 0.126062, 0.155108, 0.191601, 0.229542, 0.285546, 0.356809" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0118965, 0.0143548, 0.0195989, 0.0280053, 0.0391218, 0.0611795, 0.0996042", \
            "0.017924, 0.0208662, 0.026073, 0.0345837, 0.0456886, 0.0677948, 0.106336", \
            "0.0246543, 0.0291337, 0.0366454, 0.0457334, 0.0568911, 0.0790309, 0.117701", \
            "0.0335864, 0.0403674, 0.0518661, 0.065641, 0.0793316, 0.101696, 0.140271", \
            "0.0451283, 0.055184, 0.0724439, 0.0934361, 0.11437, 0.145379, 0.185747", \
            "0.0628704, 0.0781709, 0.10502, 0.138452, 0.172549, 0.2231, 0.287015", \
            "0.0860046, 0.108467, 0.148319, 0.19913, 0.252032, 0.332607, 0.436003" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00599992, 0.00897896, 0.0156998, 0.0268722, 0.0417949, 0.0715768, 0.123708", \
            "0.00865086, 0.0105667, 0.0161409, 0.0268685, 0.0417847, 0.0715433, 0.123686", \
            "0.0140825, 0.0165249, 0.0207568, 0.0291186, 0.0423753, 0.0716204, 0.123874", \
            "0.0226252, 0.026322, 0.0325225, 0.0401245, 0.0497794, 0.074253, 0.123754", \
            "0.03598, 0.0418053, 0.051339, 0.0626883, 0.0741865, 0.092843, 0.132678", \
            "0.0614635, 0.0711455, 0.087242, 0.10615, 0.124952, 0.152186, 0.187575", \
            "0.106179, 0.121019, 0.14647, 0.177863, 0.208836, 0.253875, 0.310165" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0151525, 0.0154925, 0.0159052, 0.0162064, 0.0163634, 0.0164667, 0.0165483", \
            "0.0147987, 0.015005, 0.0153595, 0.0157258, 0.0159797, 0.0162231, 0.0163743", \
            "0.0148133, 0.0148971, 0.0150665, 0.0153375, 0.0155924, 0.0158907, 0.0161007", \
            "0.0152115, 0.0151665, 0.0151763, 0.0152028, 0.0153124, 0.0155427, 0.0157743", \
            "0.0164231, 0.0162094, 0.015939, 0.015756, 0.0156286, 0.0154839, 0.0155295", \
            "0.0201329, 0.0196143, 0.0188768, 0.0181459, 0.0175946, 0.0170126, 0.0163226", \
            "0.0292565, 0.0283318, 0.0268408, 0.0252317, 0.0238484, 0.0221401, 0.0205297" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00421337, -0.00385234, -0.00344681, -0.00318263, -0.00304341, -0.00293663, -0.00287274", \
            "-0.00468222, -0.00441449, -0.00398612, -0.0036011, -0.00335175, -0.00313472, -0.0029943", \
            "-0.00476963, -0.00463845, -0.00435477, -0.00399718, -0.00369705, -0.00338511, -0.00315928", \
            "-0.00442992, -0.00444425, -0.00439241, -0.00422503, -0.00400195, -0.00368296, -0.00339512", \
            "-0.00327413, -0.00346904, -0.00370349, -0.00384398, -0.00386309, -0.00375799, -0.00355012", \
            "0.000377608, -0.000128866, -0.000863929, -0.00155803, -0.00206762, -0.00259359, -0.00291341", \
            "0.00947882, 0.00854938, 0.00704215, 0.00541007, 0.00403712, 0.00239771, 0.000831661" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00118307;
      fall_capacitance : 0.00118412;
      capacitance : 0.00118412;
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126561;
      fall_capacitance : 0.00126553;
      capacitance : 0.00126561;
    }
  }
  cell (slice_nand2_x2) {
    area : 638.4;
    cell_leakage_power : 310.763;
    leakage_power () {
      when : "!A&!B";
      value : 81.9623;
    }
    leakage_power () {
      when : "!A&B";
      value : 119.446;
    }
    leakage_power () {
      when : "A&!B";
      value : 69.371;
    }
    leakage_power () {
      when : "A&B";
      value : 310.763;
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
      rise_capacitance : 0.0070626;
      fall_capacitance : 0.00706288;
      capacitance : 0.00706288;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00781844;
      fall_capacitance : 0.00779834;
      capacitance : 0.00781844;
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
            "0.0177539, 0.0236688, 0.0364408, 0.0573073, 0.0849947, 0.140138, 0.236954", \
            "0.0238557, 0.0297269, 0.042581, 0.0636274, 0.091364, 0.146683, 0.243449", \
            "0.0328138, 0.0401954, 0.0531281, 0.0742142, 0.102109, 0.157433, 0.25424", \
            "0.044297, 0.0554395, 0.0736113, 0.0956504, 0.123523, 0.179019, 0.27556", \
            "0.0584353, 0.0749711, 0.102387, 0.134786, 0.166906, 0.22226, 0.31932", \
            "0.0776304, 0.102991, 0.146165, 0.198286, 0.250114, 0.326999, 0.42801", \
            "0.0966099, 0.13405, 0.198788, 0.279029, 0.361396, 0.484473, 0.640423" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0138656, 0.0218949, 0.0399817, 0.0700776, 0.110236, 0.190255, 0.331241", \
            "0.0147036, 0.0219462, 0.0399058, 0.0701085, 0.110065, 0.190121, 0.330742", \
            "0.0207797, 0.025921, 0.0411064, 0.070032, 0.110239, 0.190407, 0.330693", \
            "0.0321064, 0.0387927, 0.0507313, 0.0742959, 0.110994, 0.190617, 0.331027", \
            "0.0495125, 0.059405, 0.0757196, 0.0959722, 0.125214, 0.194041, 0.33121", \
            "0.0819651, 0.0981606, 0.124523, 0.155821, 0.187477, 0.240397, 0.351224", \
            "0.136253, 0.16072, 0.202635, 0.252854, 0.30293, 0.377084, 0.473027" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0248734, 0.0337524, 0.0530568, 0.0847396, 0.126807, 0.210737, 0.357499", \
            "0.0300569, 0.0389476, 0.0584171, 0.0903198, 0.132477, 0.216478, 0.363277", \
            "0.0395629, 0.0484806, 0.06786, 0.0997831, 0.142059, 0.22608, 0.373015", \
            "0.0532334, 0.0659878, 0.0876275, 0.119358, 0.161586, 0.245781, 0.392706", \
            "0.0715853, 0.0899115, 0.121055, 0.159348, 0.201561, 0.285402, 0.432211", \
            "0.101397, 0.128545, 0.175583, 0.234171, 0.294112, 0.386699, 0.532648", \
            "0.143571, 0.182652, 0.25165, 0.338788, 0.42939, 0.569587, 0.752979" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0194246, 0.0306573, 0.0558393, 0.0979012, 0.15383, 0.26574, 0.461603", \
            "0.019409, 0.0306281, 0.0558798, 0.097828, 0.153811, 0.265902, 0.461927", \
            "0.0234911, 0.0323859, 0.0558509, 0.0979031, 0.153879, 0.265865, 0.46153", \
            "0.0347428, 0.0431639, 0.0615603, 0.0989112, 0.153821, 0.265733, 0.461994", \
            "0.0519044, 0.0635385, 0.0840905, 0.113355, 0.160324, 0.265818, 0.461949", \
            "0.0838555, 0.101977, 0.132415, 0.16982, 0.209302, 0.293146, 0.467743", \
            "0.137292, 0.164145, 0.210392, 0.267448, 0.325018, 0.415533, 0.551479" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0202221, 0.0260903, 0.0388589, 0.0597896, 0.0874968, 0.142713, 0.239243", \
            "0.0263948, 0.0323066, 0.0451452, 0.0661348, 0.0939011, 0.149168, 0.245707", \
            "0.0364836, 0.0429673, 0.0558448, 0.076863, 0.10463, 0.159968, 0.256514", \
            "0.0505318, 0.0602932, 0.0769747, 0.0985172, 0.126276, 0.181627, 0.278162", \
            "0.0685093, 0.0830309, 0.108087, 0.13878, 0.169817, 0.225164, 0.321692", \
            "0.0942068, 0.116611, 0.156207, 0.20552, 0.255597, 0.330768, 0.430971", \
            "0.122965, 0.156091, 0.215676, 0.291893, 0.371049, 0.491366, 0.64509" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0167994, 0.0248716, 0.0429357, 0.0729818, 0.113137, 0.193208, 0.33346", \
            "0.0171809, 0.0248777, 0.0428966, 0.0730104, 0.11314, 0.193008, 0.333457", \
            "0.0218598, 0.0279273, 0.0437432, 0.0730295, 0.113153, 0.193269, 0.333471", \
            "0.0333284, 0.0398993, 0.0523042, 0.0767561, 0.113752, 0.193288, 0.33335", \
            "0.0513108, 0.0609951, 0.076836, 0.0973716, 0.12718, 0.196794, 0.333436", \
            "0.0842276, 0.0999753, 0.12617, 0.157127, 0.18832, 0.241395, 0.353446", \
            "0.136768, 0.162163, 0.204554, 0.255057, 0.304059, 0.378254, 0.474699" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0286964, 0.0373474, 0.0564683, 0.0880516, 0.130017, 0.21387, 0.360472", \
            "0.0347183, 0.0434539, 0.0627018, 0.0944375, 0.136475, 0.220389, 0.367096", \
            "0.0440724, 0.052799, 0.0721108, 0.103918, 0.146065, 0.230182, 0.377005", \
            "0.0585505, 0.0695769, 0.0903048, 0.122197, 0.164454, 0.248679, 0.395701", \
            "0.0783464, 0.0939061, 0.121463, 0.158219, 0.200988, 0.285311, 0.432389", \
            "0.107982, 0.132854, 0.175295, 0.228199, 0.284183, 0.376781, 0.524269", \
            "0.148639, 0.186203, 0.251015, 0.331394, 0.414191, 0.543141, 0.720972" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0194323, 0.0306382, 0.0558334, 0.0978717, 0.153713, 0.265593, 0.461707", \
            "0.0194352, 0.0306197, 0.0558447, 0.0979112, 0.15374, 0.265637, 0.461653", \
            "0.0207435, 0.0310838, 0.0558541, 0.0978737, 0.153865, 0.265777, 0.461737", \
            "0.0275306, 0.0370507, 0.0587179, 0.0983697, 0.153874, 0.265699, 0.461566", \
            "0.0409711, 0.0521206, 0.0738043, 0.107744, 0.157998, 0.265854, 0.461837", \
            "0.0717447, 0.0861473, 0.11264, 0.14947, 0.193675, 0.285263, 0.465915", \
            "0.126168, 0.146785, 0.183531, 0.23114, 0.284325, 0.377305, 0.528789" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0102746, 0.0104727, 0.0106457, 0.0107252, 0.0107606, 0.010772, 0.0107204", \
            "0.00996652, 0.0101793, 0.0104361, 0.0105942, 0.010675, 0.0107132, 0.010706", \
            "0.00981687, 0.00996351, 0.0101986, 0.0104061, 0.0105347, 0.0106304, 0.010652", \
            "0.00986775, 0.00991527, 0.0100312, 0.0101811, 0.0103167, 0.0104455, 0.0105055", \
            "0.0102861, 0.0102046, 0.0101626, 0.010164, 0.0101969, 0.0102799, 0.0103531", \
            "0.0117971, 0.0115094, 0.0111461, 0.010872, 0.0107031, 0.0104599, 0.0103003", \
            "0.0157758, 0.0151774, 0.0143094, 0.0134712, 0.0128246, 0.0121446, 0.0113742" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00137146, -0.00120121, -0.00105188, -0.000969642, -0.000929354, -0.000899334, -0.000881808", \
            "-0.00167969, -0.00148854, -0.00126381, -0.00110966, -0.00102492, -0.000958017, -0.000917255", \
            "-0.00183578, -0.00169676, -0.00147531, -0.00127838, -0.0011513, -0.0010402, -0.00096789", \
            "-0.0017978, -0.00175172, -0.00162854, -0.0014575, -0.00131197, -0.00116093, -0.00104852", \
            "-0.00139996, -0.00147121, -0.00151643, -0.00147962, -0.00140444, -0.00127231, -0.00114342", \
            "4.17752e-05, -0.000219812, -0.000549727, -0.000825793, -0.000974701, -0.00108169, -0.0010848", \
            "0.00391271, 0.00332675, 0.00249822, 0.00171479, 0.00112356, 0.000442971, -7.93329e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "0.0140052, 0.0140603, 0.0141013, 0.0141071, 0.0140759, 0.0139869, 0.0138261", \
            "0.0137734, 0.0138639, 0.0139516, 0.0139921, 0.0139872, 0.0139183, 0.0137814", \
            "0.0136368, 0.0137088, 0.0138136, 0.0138779, 0.0138989, 0.013865, 0.0137341", \
            "0.0136684, 0.0136886, 0.0137172, 0.0137688, 0.0137896, 0.0137681, 0.0136636", \
            "0.0140412, 0.0139684, 0.0139, 0.0138175, 0.0137706, 0.0137027, 0.0135754", \
            "0.0154501, 0.0152201, 0.0148918, 0.0145899, 0.0143522, 0.0139874, 0.0137017", \
            "0.0191831, 0.0187441, 0.0180161, 0.0172187, 0.0165643, 0.01579, 0.0148198" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.00243063, -0.00233205, -0.00224421, -0.00219477, -0.0021701, -0.00215157, -0.00214073", \
            "-0.00265722, -0.00252933, -0.00238401, -0.00228594, -0.00223207, -0.00218947, -0.00216333", \
            "-0.00281468, -0.00270364, -0.00254212, -0.00240543, -0.00231937, -0.00224534, -0.00219777", \
            "-0.00290236, -0.00283337, -0.0027071, -0.00256354, -0.00245101, -0.00233953, -0.00225894", \
            "-0.00284582, -0.0028276, -0.00277447, -0.00268632, -0.00258743, -0.00246032, -0.00234938", \
            "-0.00212289, -0.00224795, -0.00237896, -0.00245687, -0.00248264, -0.00246033, -0.00239702", \
            "0.00093625, 0.000439853, -0.000218527, -0.00077733, -0.00116803, -0.00155231, -0.0018307" \
          );
        }
      }
    }
    pin (p2c) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      rise_capacitance : 0.00126555;
      fall_capacitance : 0.0012658;
      capacitance : 0.0012658;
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
