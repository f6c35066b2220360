/* Written by togglecurrent report from build/lib/sg13g2_csm_typ_0p80V_25C.lib, made by make check at commit c1551d577847. */
library (sg13g2_csm_typ_0p80V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 0.8;
  voltage_map (VDD, 0.8);
  voltage_map (VSS, 0);
  default_operating_conditions : typ_0p80V_25C;
  operating_conditions (typ_0p80V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 0.8;
  }
  lu_table_template (delay_template_13x10_189e93) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
    );
  }
  lu_table_template (delay_template_13x11_07724f) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
    );
  }
  cell (sg13g2_nand2_2) {
    area : 10.8864;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006245;
      rise_capacitance : 0.006239;
      fall_capacitance : 0.006245;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006146;
      rise_capacitance : 0.006146;
      fall_capacitance : 0.00584;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A | !B";
      max_capacitance : 0.267563;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x11_07724f) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0382864, 0.0498931, 0.0608662, 0.0822769, 0.124546, 0.208536, 0.322794, 0.511647, 0.8278, 1.35468, 2.23279", \
            "0.05809, 0.0696641, 0.0808169, 0.1025, 0.145094, 0.229339, 0.343711, 0.53264, 0.84884, 1.37575, 2.25388", \
            "0.0683958, 0.079877, 0.091023, 0.112784, 0.15542, 0.239753, 0.354174, 0.543137, 0.859359, 1.38628, 2.26442", \
            "0.0786019, 0.0901843, 0.101287, 0.123051, 0.165708, 0.250187, 0.364652, 0.553647, 0.86989, 1.39683, 2.27497", \
            "0.0961565, 0.110668, 0.121868, 0.143608, 0.186385, 0.27089, 0.385435, 0.574481, 0.890764, 1.41773, 2.29589", \
            "0.111712, 0.129086, 0.142464, 0.16428, 0.207084, 0.291624, 0.406226, 0.595326, 0.911641, 1.43863, 2.31681", \
            "0.139142, 0.161777, 0.179133, 0.205849, 0.248743, 0.333345, 0.448018, 0.637188, 0.953565, 1.4806, 2.3588", \
            "0.162949, 0.190489, 0.211567, 0.24396, 0.290617, 0.375173, 0.489875, 0.679087, 0.995516, 1.52258, 2.40081", \
            "0.203739, 0.240392, 0.268237, 0.310939, 0.371774, 0.459222, 0.573885, 0.763125, 1.07961, 1.60673, 2.48499", \
            "0.238403, 0.283378, 0.317513, 0.369669, 0.443855, 0.54357, 0.658086, 0.847282, 1.16376, 1.6909, 2.5692", \
            "0.343044, 0.417641, 0.473886, 0.55941, 0.679786, 0.840607, 0.991804, 1.18439, 1.50058, 2.02758, 2.90583", \
            "0.418077, 0.518174, 0.593706, 0.708404, 0.869801, 1.08365, 1.28394, 1.52056, 1.83805, 2.36471, 3.24273", \
            "0.477076, 0.59985, 0.692881, 0.834153, 1.03297, 1.29567, 1.54081, 1.82924, 2.17631, 2.70239, 3.57998" \
          );
        }
        rise_transition (delay_template_13x11_07724f) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0244137, 0.0389278, 0.0534953, 0.08261, 0.14084, 0.257285, 0.415952, 0.67835, 1.11772, 1.84999, 3.07048", \
            "0.02454, 0.0389462, 0.0534995, 0.082605, 0.140834, 0.257286, 0.415941, 0.678346, 1.11776, 1.85, 3.07051", \
            "0.0265176, 0.0392287, 0.053505, 0.0826284, 0.140834, 0.257297, 0.415944, 0.678357, 1.11772, 1.85003, 3.07051", \
            "0.0296561, 0.0408655, 0.0539302, 0.082625, 0.1409, 0.257285, 0.415934, 0.678342, 1.11772, 1.84999, 3.0705", \
            "0.038003, 0.0465373, 0.0576576, 0.0834469, 0.140832, 0.257283, 0.415948, 0.678347, 1.11776, 1.85003, 3.07049", \
            "0.0461369, 0.0543183, 0.063672, 0.0867596, 0.140858, 0.257296, 0.41593, 0.678354, 1.11772, 1.84999, 3.07052", \
            "0.0614594, 0.0717602, 0.0799586, 0.0981851, 0.14546, 0.257281, 0.41595, 0.678345, 1.11776, 1.85002, 3.07048", \
            "0.0758515, 0.0879098, 0.0977598, 0.113946, 0.154837, 0.258457, 0.415944, 0.678342, 1.11771, 1.85, 3.07079", \
            "0.103078, 0.118353, 0.130662, 0.149865, 0.182528, 0.271065, 0.416933, 0.678422, 1.11776, 1.85003, 3.07053", \
            "0.128626, 0.146955, 0.161376, 0.184227, 0.218529, 0.292785, 0.425961, 0.678356, 1.11771, 1.84999, 3.07071", \
            "0.221565, 0.250231, 0.272241, 0.307048, 0.357318, 0.427833, 0.518134, 0.71909, 1.12075, 1.85003, 3.0706", \
            "0.30453, 0.34259, 0.372004, 0.416417, 0.480755, 0.570693, 0.659217, 0.815988, 1.16529, 1.85077, 3.07332", \
            "0.38023, 0.428322, 0.464458, 0.518113, 0.596535, 0.702547, 0.80636, 0.946082, 1.24698, 1.87721, 3.07051" \
          );
        }
        cell_fall (delay_template_13x11_07724f) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0660623, 0.0881428, 0.109356, 0.150561, 0.232201, 0.394744, 0.615701, 0.98093, 1.59235, 2.61131, 4.30952", \
            "0.0819488, 0.104305, 0.125779, 0.167801, 0.250595, 0.41338, 0.634638, 1.00006, 1.61161, 2.63064, 4.32891", \
            "0.0909824, 0.113185, 0.134735, 0.177122, 0.259607, 0.422872, 0.644254, 1.00976, 1.62137, 2.64044, 4.33873", \
            "0.100154, 0.122245, 0.143792, 0.186039, 0.268532, 0.432243, 0.653741, 1.01933, 1.63099, 2.6501, 4.34841", \
            "0.119029, 0.140758, 0.162185, 0.204466, 0.287553, 0.451059, 0.672751, 1.03849, 1.65026, 2.66943, 4.36779", \
            "0.137302, 0.159709, 0.180963, 0.223037, 0.305875, 0.469907, 0.691752, 1.05762, 1.66948, 2.68872, 4.38711", \
            "0.169196, 0.197182, 0.219431, 0.261088, 0.343899, 0.507908, 0.729967, 1.09604, 1.70807, 2.72743, 4.42591", \
            "0.197384, 0.230453, 0.25676, 0.299707, 0.38187, 0.546145, 0.768303, 1.13453, 1.74669, 2.76616, 4.46471", \
            "0.246654, 0.289171, 0.322592, 0.375819, 0.459781, 0.623298, 0.845428, 1.2118, 1.82417, 2.84381, 4.54248", \
            "0.289389, 0.340598, 0.380653, 0.443829, 0.53822, 0.701022, 0.922916, 1.28927, 1.90174, 2.92151, 4.62028", \
            "0.424692, 0.506365, 0.56956, 0.667935, 0.811504, 1.01385, 1.2352, 1.60049, 2.2126, 3.23242, 4.93139", \
            "0.529708, 0.636997, 0.720093, 0.849101, 1.03615, 1.29481, 1.5504, 1.91392, 2.52483, 3.54411, 5.24294", \
            "0.618026, 0.748064, 0.849084, 1.00561, 1.23176, 1.5427, 1.84578, 2.22907, 2.83817, 3.85646, 5.55481" \
          );
        }
        fall_transition (delay_template_13x11_07724f) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0450703, 0.071287, 0.0976399, 0.150393, 0.256152, 0.466566, 0.753836, 1.22894, 2.02447, 3.35028, 5.55999", \
            "0.0449579, 0.0712566, 0.0976298, 0.150368, 0.255984, 0.466573, 0.753848, 1.22893, 2.02442, 3.35029, 5.56018", \
            "0.0449103, 0.0712468, 0.0976257, 0.150441, 0.255749, 0.466571, 0.753852, 1.22891, 2.02442, 3.35025, 5.55998", \
            "0.0452005, 0.07127, 0.0976096, 0.150321, 0.255941, 0.466563, 0.753831, 1.22894, 2.02448, 3.35027, 5.55999", \
            "0.0492695, 0.0720902, 0.0976073, 0.150307, 0.255782, 0.466566, 0.753852, 1.22897, 2.0244, 3.3503, 5.56039", \
            "0.0555565, 0.0758072, 0.0991136, 0.150303, 0.2558, 0.466591, 0.753897, 1.22893, 2.02447, 3.35025, 5.55994", \
            "0.0714189, 0.0878966, 0.107588, 0.153157, 0.255733, 0.466571, 0.753846, 1.22895, 2.02445, 3.35022, 5.56038", \
            "0.0860527, 0.104238, 0.120485, 0.161067, 0.256781, 0.46656, 0.753885, 1.22893, 2.02443, 3.35027, 5.56", \
            "0.114435, 0.135663, 0.153467, 0.185922, 0.268974, 0.466624, 0.75383, 1.22894, 2.02444, 3.35023, 5.56036", \
            "0.141253, 0.165642, 0.185502, 0.218908, 0.28986, 0.472465, 0.753841, 1.22896, 2.0244, 3.35023, 5.56004", \
            "0.238004, 0.274465, 0.302889, 0.348155, 0.418639, 0.550834, 0.783951, 1.22986, 2.02445, 3.35026, 5.56002", \
            "0.323121, 0.371527, 0.407899, 0.464917, 0.549676, 0.67956, 0.868235, 1.26431, 2.02445, 3.35081, 5.56003", \
            "0.400432, 0.460375, 0.504825, 0.572898, 0.672761, 0.819393, 0.985154, 1.3345, 2.04214, 3.35039, 5.56033" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x10_189e93) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0451324, 0.0674693, 0.08903, 0.131541, 0.215935, 0.330486, 0.519625, 0.836048, 1.36318, 2.2415", \
            "0.0651416, 0.0877645, 0.109519, 0.152239, 0.236738, 0.351351, 0.540532, 0.856982, 1.38412, 2.26247", \
            "0.0754254, 0.0980741, 0.119858, 0.16264, 0.247201, 0.361848, 0.55105, 0.86751, 1.39466, 2.27301", \
            "0.0858357, 0.108429, 0.130242, 0.173006, 0.257661, 0.372329, 0.56155, 0.878022, 1.40518, 2.28353", \
            "0.105978, 0.12907, 0.150917, 0.193788, 0.278452, 0.393167, 0.582415, 0.898912, 1.42608, 2.30444", \
            "0.12393, 0.149891, 0.171676, 0.214551, 0.299267, 0.414012, 0.603292, 0.919804, 1.44699, 2.32536", \
            "0.155769, 0.189427, 0.21357, 0.256356, 0.341133, 0.455914, 0.64523, 0.961779, 1.48899, 2.36737", \
            "0.183804, 0.224527, 0.25365, 0.298354, 0.38308, 0.497859, 0.68719, 1.00377, 1.53099, 2.40938", \
            "0.232375, 0.28606, 0.324337, 0.381104, 0.467279, 0.582014, 0.771328, 1.08791, 1.61516, 2.49356", \
            "0.274412, 0.339928, 0.386665, 0.455488, 0.551689, 0.666351, 0.855625, 1.17216, 1.6994, 2.57782", \
            "0.345594, 0.43278, 0.49475, 0.586024, 0.712095, 0.835128, 1.02418, 1.34059, 1.86775, 2.74613", \
            "0.405182, 0.512492, 0.588505, 0.700244, 0.853988, 1.00143, 1.19302, 1.50922, 2.03625, 2.91456", \
            "0.583472, 0.75944, 0.884724, 1.06792, 1.319, 1.55738, 1.84096, 2.18527, 2.71126, 3.58888" \
          );
        }
        rise_transition (delay_template_13x10_189e93) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0302122, 0.059499, 0.0887083, 0.14711, 0.263767, 0.422637, 0.685278, 1.12494, 1.8575, 3.07829", \
            "0.0301573, 0.0595319, 0.0887197, 0.147116, 0.263763, 0.42264, 0.685298, 1.12493, 1.85751, 3.07826", \
            "0.0305292, 0.0595455, 0.0887054, 0.147095, 0.263804, 0.422676, 0.685299, 1.12492, 1.85751, 3.07894", \
            "0.032206, 0.0595229, 0.088732, 0.147108, 0.263768, 0.422656, 0.685277, 1.12495, 1.8575, 3.07828", \
            "0.0377856, 0.0616973, 0.0889875, 0.147103, 0.263781, 0.422636, 0.685308, 1.12493, 1.85752, 3.07827", \
            "0.0452997, 0.0662225, 0.0912316, 0.147146, 0.263775, 0.422649, 0.685281, 1.12492, 1.85749, 3.07827", \
            "0.0595332, 0.0795447, 0.100642, 0.150492, 0.26379, 0.422669, 0.685279, 1.12494, 1.85752, 3.07825", \
            "0.0728903, 0.096315, 0.114136, 0.158512, 0.264569, 0.422635, 0.685342, 1.12493, 1.8575, 3.07848", \
            "0.098294, 0.127813, 0.148048, 0.183763, 0.275767, 0.423338, 0.685317, 1.12495, 1.85751, 3.07826", \
            "0.122191, 0.15734, 0.181409, 0.216709, 0.296085, 0.43163, 0.6853, 1.12495, 1.85753, 3.07838", \
            "0.166725, 0.212638, 0.242989, 0.287224, 0.353943, 0.46728, 0.695129, 1.12498, 1.85751, 3.07822", \
            "0.208576, 0.264035, 0.30038, 0.353126, 0.426045, 0.52019, 0.724017, 1.12762, 1.85754, 3.0783", \
            "0.359016, 0.449753, 0.507372, 0.588351, 0.698284, 0.80439, 0.945992, 1.25083, 1.88363, 3.07838" \
          );
        }
        cell_fall (delay_template_13x10_189e93) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0787413, 0.120889, 0.161917, 0.243378, 0.405725, 0.626668, 0.991938, 1.60347, 2.62264, 4.32121", \
            "0.0986233, 0.141384, 0.182902, 0.264847, 0.427581, 0.648722, 1.01412, 1.62574, 2.64496, 4.34357", \
            "0.109085, 0.151805, 0.193478, 0.275576, 0.438475, 0.659702, 1.02516, 1.63682, 2.65607, 4.3547", \
            "0.119428, 0.162106, 0.203805, 0.286034, 0.449049, 0.670356, 1.03588, 1.64757, 2.66685, 4.36549", \
            "0.139635, 0.182129, 0.223845, 0.306224, 0.469456, 0.6909, 1.05653, 1.6683, 2.68762, 4.3863", \
            "0.159542, 0.201923, 0.243597, 0.326031, 0.489388, 0.710946, 1.07667, 1.68851, 2.70788, 4.40658", \
            "0.197705, 0.241353, 0.28299, 0.365435, 0.528948, 0.750684, 1.11657, 1.72854, 2.748, 4.44677", \
            "0.232073, 0.280637, 0.322228, 0.404702, 0.568315, 0.790178, 1.1562, 1.76829, 2.78783, 4.48665", \
            "0.293904, 0.353523, 0.40065, 0.483287, 0.64706, 0.869104, 1.23534, 1.84763, 2.86735, 4.56628", \
            "0.349058, 0.419661, 0.473701, 0.561967, 0.725823, 0.948006, 1.31442, 1.92688, 2.94673, 4.64578", \
            "0.445611, 0.538129, 0.605908, 0.712622, 0.883179, 1.10571, 1.47243, 2.0852, 3.10533, 4.80458", \
            "0.529376, 0.643451, 0.725079, 0.849995, 1.04002, 1.26333, 1.6304, 2.24347, 3.26385, 4.96331", \
            "0.792493, 0.986953, 1.12189, 1.31845, 1.59573, 1.879, 2.2613, 2.87604, 3.8976, 5.59792" \
          );
        }
        fall_transition (delay_template_13x10_189e93) {
          index_1 ( \
            "0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.0445252, 0.0972908, 0.15004, 0.255535, 0.466389, 0.753692, 1.22888, 2.02448, 3.3505, 5.56071", \
            "0.0445134, 0.097293, 0.150042, 0.255564, 0.466387, 0.753696, 1.22887, 2.02447, 3.3505, 5.56095", \
            "0.044494, 0.0972932, 0.150109, 0.255531, 0.46641, 0.753711, 1.22886, 2.02447, 3.35058, 5.56108", \
            "0.0445432, 0.0972952, 0.150056, 0.255509, 0.466385, 0.753705, 1.22886, 2.02447, 3.35051, 5.56066", \
            "0.0445316, 0.0972976, 0.150048, 0.255513, 0.466388, 0.753701, 1.2289, 2.02449, 3.3505, 5.56093", \
            "0.045801, 0.0973092, 0.150043, 0.255538, 0.46639, 0.753765, 1.22886, 2.02448, 3.3505, 5.56075", \
            "0.0523019, 0.0993965, 0.150102, 0.255569, 0.46644, 0.753702, 1.22891, 2.02451, 3.35054, 5.56094", \
            "0.0608847, 0.105099, 0.153031, 0.255513, 0.466387, 0.753731, 1.2289, 2.02447, 3.35049, 5.56063", \
            "0.0772608, 0.123192, 0.165838, 0.260343, 0.466412, 0.753718, 1.22891, 2.02456, 3.35063, 5.56097", \
            "0.0942158, 0.143867, 0.18493, 0.272175, 0.468186, 0.753703, 1.22893, 2.02449, 3.35048, 5.56066", \
            "0.128036, 0.184985, 0.229719, 0.308712, 0.485882, 0.756009, 1.2289, 2.02455, 3.35062, 5.56107", \
            "0.161586, 0.225959, 0.274295, 0.356247, 0.516474, 0.769996, 1.22889, 2.02454, 3.35064, 5.56141", \
            "0.291529, 0.384499, 0.447866, 0.546089, 0.705357, 0.906205, 1.29548, 2.03403, 3.35081, 5.56133" \
          );
        }
      }
    }
  }
}
