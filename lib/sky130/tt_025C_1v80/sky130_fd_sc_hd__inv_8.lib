library ("sky130_fd_sc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0000000000, "pf");
  input_threshold_pct_fall : 50.000000000;
  input_threshold_pct_rise : 50.000000000;
  output_threshold_pct_fall : 50.000000000;
  output_threshold_pct_rise : 50.000000000;
  slew_lower_threshold_pct_fall : 20.000000000;
  slew_lower_threshold_pct_rise : 20.000000000;
  slew_upper_threshold_pct_fall : 80.00000000;
  slew_upper_threshold_pct_rise : 80.00000000;
  slew_derate_from_library : 1.0000000000;
  nom_process : 1.0000000000;
  nom_temperature : 25.000000000;
  nom_voltage : 1.8000000000;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000;
    process : 1.0000000000;
    temperature : 25.000000000;
    tree_type : "balanced_tree";
  }
  lu_table_template ("delay_template_20x19") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin ("A") {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.01644064;
      rise_capacitance : 0.01644106;
      fall_capacitance : 0.01644022;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 1.03547;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_20x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.01328924, 0.0140295, 0.01475994, 0.0173041, 0.01976934, 0.02402418, 0.02814437, 0.03217361, 0.03614814, 0.04316977, 0.05010567, 0.0638361, 0.0910302, 0.1392758, 0.1873978, 0.2835288, 0.4550227, 0.6264805, 0.9693503", \
            "0.01939403, 0.02005848, 0.02071108, 0.02303684, 0.02534982, 0.02943474, 0.03346936, 0.03746538, 0.041427, 0.04842969, 0.05535728, 0.06916372, 0.09649263, 0.1448892, 0.1930992, 0.2893177, 0.4609115, 0.6323987, 0.9753022", \
            "0.0245745, 0.02561934, 0.02659895, 0.02970125, 0.03231091, 0.03626066, 0.04020196, 0.04413722, 0.0480548, 0.05501154, 0.06193512, 0.07568042, 0.1030189, 0.15152, 0.1997985, 0.2961101, 0.467749, 0.6392739, 0.9822114", \
            "0.02893898, 0.03019422, 0.03136826, 0.03507414, 0.03825758, 0.04313324, 0.0471641, 0.05104031, 0.05491569, 0.06182522, 0.06871438, 0.08243205, 0.1097222, 0.1582612, 0.2065846, 0.3029664, 0.4746739, 0.646232, 0.9892083", \
            "0.03336161, 0.03483572, 0.03621312, 0.04055691, 0.04427136, 0.0499415, 0.05480846, 0.0591264, 0.06296746, 0.06981672, 0.07666597, 0.0903367, 0.1176094, 0.16614, 0.2144932, 0.3109217, 0.4826902, 0.6542824, 0.9972942", \
            "0.03733567, 0.03900967, 0.04057437, 0.0454986, 0.04970907, 0.05610882, 0.06159101, 0.06646309, 0.07089024, 0.0779044, 0.08471773, 0.09834095, 0.1255524, 0.1740679, 0.222426, 0.3188853, 0.4906948, 0.6623179, 1.005361", \
            "0.04438611, 0.04641749, 0.0483133, 0.05428765, 0.05938443, 0.06712102, 0.07371855, 0.07956204, 0.08485988, 0.09332502, 0.1008908, 0.1145032, 0.1416171, 0.1900279, 0.2383681, 0.3348445, 0.5067155, 0.6783802, 1.021479", \
            "0.05156415, 0.05394285, 0.05616912, 0.0631931, 0.0691924, 0.07829653, 0.08605885, 0.09290863, 0.09910426, 0.1089887, 0.1177765, 0.1331588, 0.1602784, 0.2085692, 0.2568567, 0.3533113, 0.5252073, 0.6969041, 1.04005", \
            "0.0581115, 0.06078791, 0.0633012, 0.07124095, 0.07804405, 0.08838102, 0.09718339, 0.1049604, 0.1119818, 0.1231543, 0.1330777, 0.1503832, 0.1790438, 0.227216, 0.2754386, 0.3718452, 0.5437356, 0.7154488, 1.058628", \
            "0.06424398, 0.06718344, 0.06994224, 0.07869561, 0.08622026, 0.09766892, 0.1074299, 0.1160537, 0.1238442, 0.1362255, 0.1471962, 0.1663062, 0.1976937, 0.2459364, 0.2940901, 0.3904349, 0.5622986, 0.7340159, 1.077216", \
            "0.07008677, 0.07325515, 0.0762368, 0.08571704, 0.09389099, 0.1063533, 0.1170041, 0.1264192, 0.1349122, 0.1484263, 0.1604027, 0.1812054, 0.215274, 0.2647114, 0.3127964, 0.4090714, 0.5808933, 0.7526049, 1.095817", \
            "0.08280853, 0.08642295, 0.08983537, 0.1007425, 0.1102125, 0.1247391, 0.1372033, 0.1482516, 0.1582323, 0.1741236, 0.1881878, 0.2126032, 0.2524045, 0.308018, 0.3560742, 0.4521689, 0.6238586, 0.7955316, 1.138735", \
            "0.09482558, 0.09881583, 0.102587, 0.1146899, 0.1252318, 0.1415225, 0.155553, 0.1680333, 0.1793363, 0.1973376, 0.2132934, 0.2409648, 0.2860015, 0.3486241, 0.3994867, 0.4954111, 0.6669452, 0.8385506, 1.181714", \
            "0.1063796, 0.1106942, 0.1147721, 0.1279052, 0.13939, 0.1571957, 0.1726265, 0.1863732, 0.1988453, 0.2187635, 0.2364353, 0.2671137, 0.316998, 0.3861504, 0.442027, 0.5387616, 0.7101262, 0.8816488, 1.224746", \
            "0.117591, 0.1221971, 0.1265453, 0.1405871, 0.1529096, 0.1720752, 0.1887411, 0.2036305, 0.2171743, 0.2388381, 0.2580807, 0.2915365, 0.3459545, 0.4212683, 0.4819298, 0.5821934, 0.7533845, 0.9248125, 1.267826", \
            "0.1425359, 0.1476923, 0.1525915, 0.1684273, 0.1824012, 0.2042479, 0.2233637, 0.2405169, 0.2561955, 0.281382, 0.3038522, 0.3430408, 0.4069325, 0.4952851, 0.5661667, 0.6810049, 0.8533282, 1.02452, 1.367288", \
            "0.1666204, 0.1722394, 0.177587, 0.1949335, 0.2102837, 0.2343728, 0.2555386, 0.2746115, 0.2920977, 0.3202855, 0.3455262, 0.3897151, 0.4620353, 0.5621606, 0.6423646, 0.7718042, 0.9535045, 1.124457, 1.46694", \
            "0.1901221, 0.1961411, 0.2018753, 0.2205269, 0.2370709, 0.2631177, 0.2860629, 0.3068022, 0.3258581, 0.3566723, 0.3843588, 0.4329897, 0.5129014, 0.6238125, 0.712639, 0.8556824, 1.053525, 1.224571, 1.566749", \
            "0.2017089, 0.2079073, 0.2138175, 0.2330584, 0.2501568, 0.2770928, 0.3008593, 0.3223545, 0.3421281, 0.374144, 0.4029447, 0.4536309, 0.5370817, 0.6530688, 0.7459921, 0.8955206, 1.101939, 1.27468, 1.616705", \
            "0.2132072, 0.2195735, 0.2256491, 0.2454486, 0.2630663, 0.2908458, 0.3153805, 0.3376091, 0.358061, 0.391216, 0.4210802, 0.4737189, 0.5605522, 0.6814359, 0.7783176, 0.9341477, 1.148925, 1.324819, 1.666691");
        }
        rise_transition ("delay_template_20x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.00669358, 0.007538395, 0.008383472, 0.01139607, 0.01441041, 0.01979508, 0.02517767, 0.03055001, 0.03593197, 0.0455033, 0.05509325, 0.07425901, 0.1125943, 0.1810297, 0.2494638, 0.3863316, 0.6306566, 0.8749802, 1.363628", \
            "0.007992905, 0.008593649, 0.009226386, 0.01170932, 0.01443029, 0.01979352, 0.02517517, 0.0305457, 0.03592757, 0.04551282, 0.05512668, 0.07429723, 0.1126246, 0.1810561, 0.2494763, 0.3863417, 0.630661, 0.8749857, 1.363632", \
            "0.01151084, 0.01220371, 0.01260738, 0.0144144, 0.01658751, 0.02096097, 0.02569888, 0.03067824, 0.03592098, 0.04552539, 0.05510696, 0.07429279, 0.1126769, 0.181056, 0.2494974, 0.3863504, 0.6306666, 0.8749857, 1.363633", \
            "0.01359356, 0.01447693, 0.01531707, 0.01801622, 0.01974632, 0.02345293, 0.02766226, 0.03219913, 0.03695098, 0.04583525, 0.05512783, 0.07430366, 0.1126763, 0.1810623, 0.2494944, 0.3863446, 0.630667, 0.8749896, 1.363634", \
            "0.0159911, 0.01698391, 0.01791777, 0.02089692, 0.02352919, 0.02712679, 0.03078256, 0.03484005, 0.03916942, 0.0474152, 0.05609552, 0.07437682, 0.1126584, 0.1810761, 0.2494842, 0.3863529, 0.6306697, 0.8749897, 1.363631", \
            "0.01828163, 0.01938226, 0.02040862, 0.02368896, 0.02653951, 0.03100831, 0.03450304, 0.03812271, 0.04208484, 0.04973449, 0.05791825, 0.07533738, 0.1126679, 0.1810672, 0.2494984, 0.3863523, 0.6306661, 0.8749868, 1.363635", \
            "0.02249209, 0.02381031, 0.0250456, 0.0288855, 0.03220674, 0.03731492, 0.04176634, 0.0458664, 0.04923455, 0.05580002, 0.06306009, 0.07892708, 0.1137746, 0.1810771, 0.2494877, 0.3863535, 0.6306698, 0.8749897, 1.363631", \
            "0.02682024, 0.02839005, 0.02984421, 0.03436441, 0.03820604, 0.04404065, 0.04906861, 0.05362757, 0.05782091, 0.06446641, 0.0707723, 0.08503083, 0.1173127, 0.1814502, 0.2494848, 0.3863529, 0.6306697, 0.8749898, 1.363632", \
            "0.03072133, 0.03252009, 0.03417638, 0.03934842, 0.04369566, 0.05023302, 0.05586638, 0.06085372, 0.06542579, 0.07294536, 0.07967138, 0.09251287, 0.1225074, 0.1835408, 0.2495685, 0.386352, 0.6306694, 0.8749899, 1.363633", \
            "0.03431577, 0.03630663, 0.03816093, 0.04392873, 0.04875674, 0.0560379, 0.06223465, 0.06769248, 0.07263383, 0.08073857, 0.08801873, 0.1010164, 0.1288682, 0.1870074, 0.2508471, 0.3863507, 0.630669, 0.87499, 1.363633", \
            "0.03766509, 0.03983865, 0.04186049, 0.04817156, 0.05348229, 0.06148688, 0.06823392, 0.07414286, 0.07954782, 0.08819425, 0.09591018, 0.1098813, 0.1361276, 0.1915798, 0.2533295, 0.3863494, 0.6306684, 0.8749899, 1.363634", \
            "0.04472921, 0.04727374, 0.04963354, 0.05708975, 0.06338235, 0.07285834, 0.08088391, 0.08781902, 0.09413773, 0.1040492, 0.1129493, 0.1286193, 0.155269, 0.2052029, 0.2625017, 0.3886009, 0.6306642, 0.8749884, 1.363635", \
            "0.05126035, 0.05406118, 0.05670218, 0.06506129, 0.07229557, 0.08310081, 0.09227424, 0.1002358, 0.107354, 0.1186192, 0.1285796, 0.1460043, 0.1752936, 0.2219895, 0.2752423, 0.3949854, 0.6306706, 0.8749899, 1.363632", \
            "0.0574086, 0.0604154, 0.06330543, 0.07245278, 0.08043058, 0.09249195, 0.1026917, 0.1115767, 0.1194856, 0.132037, 0.1430766, 0.1622208, 0.1939994, 0.2409251, 0.2905975, 0.4044282, 0.6323343, 0.8749895, 1.363632", \
            "0.0633113, 0.06649665, 0.06959177, 0.07944759, 0.08805251, 0.101199, 0.1123494, 0.1221093, 0.1308376, 0.1446304, 0.1566821, 0.1775154, 0.2117332, 0.2612679, 0.3079368, 0.4162569, 0.6368034, 0.874991, 1.363634", \
            "0.07629462, 0.0798702, 0.08327068, 0.09441745, 0.1042301, 0.1194517, 0.1325803, 0.144159, 0.1545598, 0.1709579, 0.1853128, 0.2099362, 0.2496947, 0.305809, 0.3529657, 0.4503306, 0.6551951, 0.8813527, 1.363634", \
            "0.08872059, 0.09259253, 0.09627361, 0.1083569, 0.1191584, 0.1360945, 0.1508154, 0.1639437, 0.1757963, 0.1945268, 0.2110022, 0.239187, 0.2843562, 0.3469572, 0.398677, 0.4911864, 0.6819742, 0.8970529, 1.364186", \
            "0.1009053, 0.1049091, 0.1088134, 0.1216601, 0.1332673, 0.1516142, 0.1677434, 0.1821755, 0.1952979, 0.2161585, 0.2345298, 0.266047, 0.3164122, 0.3853936, 0.4415806, 0.536454, 0.714915, 0.919685, 1.37084", \
            "0.1068992, 0.110997, 0.1149268, 0.128151, 0.1401101, 0.1590977, 0.1758282, 0.190839, 0.2045472, 0.2263787, 0.2456308, 0.278749, 0.3316139, 0.4037538, 0.4621571, 0.5600685, 0.7332238, 0.9331007, 1.376604", \
            "0.1128452, 0.1170078, 0.1210617, 0.1345598, 0.1468235, 0.1663945, 0.1836906, 0.1992884, 0.2135127, 0.2362731, 0.2563854, 0.2910316, 0.3463417, 0.4215944, 0.4822011, 0.583184, 0.7525769, 0.9477217, 1.38377");
        }
        cell_fall ("delay_template_20x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.008511064, 0.008843627, 0.009171021, 0.0103043, 0.01138981, 0.01324119, 0.01502183, 0.01675913, 0.01846959, 0.02148011, 0.02445851, 0.03036416, 0.04214779, 0.06314694, 0.08411917, 0.1260428, 0.2008592, 0.2756681, 0.4252792", \
            "0.01102757, 0.01161532, 0.01216904, 0.01392942, 0.01544643, 0.01776034, 0.0197125, 0.02146374, 0.02319388, 0.02624133, 0.02925591, 0.03522096, 0.04703154, 0.06794744, 0.0889131, 0.1308501, 0.205675, 0.2804894, 0.4301044", \
            "0.01260922, 0.01337945, 0.01410533, 0.01641466, 0.01840829, 0.02145942, 0.02407483, 0.02639296, 0.02849519, 0.03185632, 0.03487227, 0.04085466, 0.05270627, 0.07369604, 0.09459414, 0.1365466, 0.2113813, 0.2861984, 0.4358173", \
            "0.01355509, 0.01448014, 0.01535063, 0.01811871, 0.02051004, 0.02417167, 0.02731349, 0.03009856, 0.0326246, 0.03666127, 0.04025705, 0.04654782, 0.05840376, 0.07942604, 0.1003651, 0.1423203, 0.2171632, 0.2919843, 0.4416072", \
            "0.01417813, 0.01526019, 0.01627765, 0.01951295, 0.02230418, 0.02657903, 0.03024906, 0.03350492, 0.03646002, 0.04117601, 0.04537113, 0.05271448, 0.06500774, 0.08603373, 0.1069931, 0.1489549, 0.2238008, 0.2986238, 0.4482485", \
            "0.01446168, 0.01568709, 0.01683774, 0.02049475, 0.02364694, 0.02847273, 0.03261628, 0.03629577, 0.03962581, 0.04495455, 0.04968937, 0.05796405, 0.07159962, 0.09266378, 0.1136274, 0.1555777, 0.2304242, 0.305248, 0.454874", \
            "0.01435875, 0.01583702, 0.01722545, 0.02163279, 0.0254281, 0.03123231, 0.03621537, 0.040634, 0.04464312, 0.05104227, 0.05673506, 0.06666468, 0.08298599, 0.1059852, 0.1269261, 0.1688462, 0.2436747, 0.3184922, 0.4681133", \
            "0.013503, 0.01523674, 0.01686517, 0.02203368, 0.02647949, 0.03327826, 0.03911173, 0.04428112, 0.04896753, 0.05645514, 0.06310373, 0.07470698, 0.09374987, 0.1204421, 0.1423218, 0.1841792, 0.2589639, 0.3337641, 0.4833704", \
            "0.01212726, 0.01409218, 0.01593447, 0.02178369, 0.02681396, 0.03450905, 0.04110195, 0.04695214, 0.05224699, 0.06070663, 0.06822002, 0.08133053, 0.1027992, 0.132853, 0.1573029, 0.199563, 0.2742821, 0.3490552, 0.4986378", \
            "0.01038369, 0.01255964, 0.01459851, 0.02106921, 0.02663906, 0.03514585, 0.04244015, 0.0489118, 0.05477019, 0.06412325, 0.0724276, 0.08691547, 0.1106286, 0.1437671, 0.1706843, 0.214997, 0.2896291, 0.3643655, 0.5139161", \
            "0.008361006, 0.01072932, 0.01295522, 0.01999988, 0.02606705, 0.03533791, 0.04328727, 0.05033244, 0.05670738, 0.06689661, 0.07593652, 0.09170066, 0.1174929, 0.1535261, 0.1827278, 0.2303916, 0.3050129, 0.3797021, 0.5292095", \
            "0.00294484, 0.005716151, 0.008319521, 0.01656745, 0.02365903, 0.0345079, 0.04381723, 0.05206591, 0.05954229, 0.07147112, 0.0820614, 0.1005016, 0.1306849, 0.1727361, 0.2067438, 0.2621036, 0.3405903, 0.4151385, 0.564516", \
            "-0.00321349, -8.557354e-05, 0.002849038, 0.01215617, 0.02016863, 0.03242195, 0.04294103, 0.05225794, 0.06071463, 0.0742012, 0.08617752, 0.1070334, 0.1411344, 0.1886269, 0.2269489, 0.289237, 0.3760677, 0.4507003, 0.599904", \
            "-0.009872222, -0.006428938, -0.003194796, 0.007070829, 0.01590802, 0.02943141, 0.04104932, 0.05135092, 0.06068765, 0.07559443, 0.08884416, 0.1119326, 0.1496232, 0.2020912, 0.2443888, 0.3130392, 0.4085391, 0.4863818, 0.635373", \
            "-0.01689555, -0.01316631, -0.009663586, 0.001465563, 0.01106779, 0.02576786, 0.0383816, 0.04959221, 0.05976174, 0.07599355, 0.09042329, 0.115548, 0.1565958, 0.2136894, 0.259704, 0.3342827, 0.4378611, 0.5217243, 0.6709201", \
            "-0.03407615, -0.02976701, -0.02571684, -0.0128255, -0.001680571, 0.01541762, 0.03012956, 0.04322089, 0.05507741, 0.07405079, 0.0909115, 0.120312, 0.1683792, 0.2351795, 0.2889644, 0.3759949, 0.4965389, 0.5938495, 0.7531508", \
            "-0.05219198, -0.04739478, -0.04287326, -0.02846252, -0.015984, 0.003215563, 0.01976257, 0.03448489, 0.04785798, 0.06924412, 0.08827756, 0.121487, 0.1757989, 0.251323, 0.3120864, 0.410323, 0.5461377, 0.655547, 0.8334613", \
            "-0.07093778, -0.06571168, -0.06079206, -0.04503891, -0.03136327, -0.01028745, 0.007895842, 0.0241066, 0.03883304, 0.06240413, 0.08340399, 0.1200613, 0.1800801, 0.2635776, 0.3307534, 0.439288, 0.5891382, 0.7096763, 0.9053385", \
            "-0.08048955, -0.07506681, -0.06996177, -0.05359825, -0.03936936, -0.01743471, 0.001527105, 0.01841626, 0.03377932, 0.05838083, 0.08030344, 0.1185768, 0.1812861, 0.2685438, 0.3387523, 0.4521583, 0.6086579, 0.7344683, 0.9385377", \
            "-0.0901428, -0.08454638, -0.07925838, -0.06230724, -0.04755322, -0.02479061, -0.005100005, 0.01246806, 0.02843438, 0.05401888, 0.07682584, 0.1166649, 0.181958, 0.2728564, 0.3459927, 0.4641135, 0.6270543, 0.7579686, 0.9701764");
        }
        fall_transition ("delay_template_20x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.002931739, 0.003195156, 0.003471773, 0.004529883, 0.00572549, 0.007890775, 0.01005586, 0.01221654, 0.01438514, 0.01825071, 0.02211257, 0.02983372, 0.0452799, 0.07282967, 0.1003855, 0.1555029, 0.2539028, 0.3523016, 0.5491019", \
            "0.005009333, 0.005395662, 0.005758174, 0.006924133, 0.007940153, 0.009424222, 0.01111619, 0.01294315, 0.01485579, 0.01843025, 0.02213317, 0.02983971, 0.04530557, 0.07287729, 0.1004459, 0.155539, 0.2539267, 0.3523201, 0.5491125", \
            "0.006943544, 0.00743611, 0.007893407, 0.009356091, 0.01063385, 0.01262311, 0.0143791, 0.01586694, 0.01741316, 0.02041926, 0.02364517, 0.03053537, 0.04531307, 0.07289726, 0.1004785, 0.1555605, 0.253949, 0.352322, 0.5491177", \
            "0.008719551, 0.009305828, 0.009856899, 0.01158831, 0.01307354, 0.01538334, 0.01739617, 0.01923326, 0.02092083, 0.02359656, 0.02639974, 0.03257383, 0.04622276, 0.07289035, 0.1004971, 0.1555724, 0.2539419, 0.3523344, 0.5491233", \
            "0.01060333, 0.01129578, 0.01193755, 0.01394619, 0.01567002, 0.01830758, 0.02060382, 0.02267396, 0.02456825, 0.02766502, 0.03047423, 0.03590375, 0.04839008, 0.07353386, 0.1004713, 0.1555682, 0.2539482, 0.3523265, 0.5491155", \
            "0.01235706, 0.01314667, 0.01387108, 0.01614867, 0.01808903, 0.02103743, 0.02358027, 0.02586462, 0.02796932, 0.03136333, 0.03445336, 0.03993379, 0.05137547, 0.07504969, 0.1009676, 0.1555775, 0.2539352, 0.3523362, 0.5491233", \
            "0.01559901, 0.01655675, 0.01744256, 0.0201964, 0.02252448, 0.02604891, 0.02906091, 0.03174766, 0.03419553, 0.03813771, 0.04170867, 0.04809128, 0.05892843, 0.08005985, 0.1039292, 0.1558441, 0.2539353, 0.3523357, 0.5491222", \
            "0.01903622, 0.0201658, 0.02121286, 0.0244522, 0.02718597, 0.03129103, 0.0347913, 0.03789669, 0.04071456, 0.04524521, 0.04932165, 0.05654586, 0.0687559, 0.08797616, 0.109725, 0.1583786, 0.2539475, 0.3523307, 0.5491223", \
            "0.02226381, 0.02353958, 0.02473374, 0.02840741, 0.03150512, 0.03613524, 0.0400901, 0.0435704, 0.0467301, 0.05179114, 0.05630051, 0.06430858, 0.0777415, 0.09735189, 0.1172188, 0.1629346, 0.2545862, 0.3523305, 0.5491181", \
            "0.02533631, 0.02675389, 0.02807198, 0.03214096, 0.03556266, 0.04069735, 0.04505349, 0.0488964, 0.05234365, 0.05789819, 0.0628775, 0.07159523, 0.08622493, 0.1073856, 0.1260406, 0.1689617, 0.2569238, 0.3523626, 0.5491234", \
            "0.02830826, 0.02985351, 0.03127617, 0.03571935, 0.03943677, 0.0450322, 0.0497696, 0.05393712, 0.05770298, 0.06370967, 0.06907515, 0.07850548, 0.09417149, 0.1168125, 0.1357276, 0.1761154, 0.2606365, 0.3533572, 0.5491184", \
            "0.03482632, 0.03662254, 0.03828859, 0.04346937, 0.04783521, 0.05438646, 0.05991024, 0.06479072, 0.06918245, 0.07616297, 0.08237181, 0.09321054, 0.1112359, 0.1369212, 0.1583576, 0.1959126, 0.2730709, 0.3600719, 0.5491691", \
            "0.04104552, 0.04305312, 0.04492201, 0.05074026, 0.05566121, 0.06307276, 0.06931985, 0.07479212, 0.07976632, 0.08764492, 0.09464723, 0.1068111, 0.1268692, 0.1554258, 0.1790824, 0.2188377, 0.2895194, 0.3712892, 0.5521866", \
            "0.0470257, 0.04923052, 0.05127653, 0.05768469, 0.06311489, 0.07125497, 0.07817839, 0.08424642, 0.08973376, 0.09840396, 0.1061164, 0.1195074, 0.1415189, 0.1726797, 0.1984071, 0.241432, 0.3088953, 0.3858336, 0.5591159", \
            "0.05281435, 0.0551975, 0.05741881, 0.06434846, 0.07024319, 0.07910789, 0.08661975, 0.09323833, 0.0991955, 0.1086228, 0.1169806, 0.1315092, 0.1553701, 0.1889957, 0.2166846, 0.2627715, 0.3305289, 0.4029428, 0.5690816", \
            "0.06570303, 0.06840878, 0.07095521, 0.07895624, 0.08580045, 0.09610171, 0.1048998, 0.1125956, 0.1195471, 0.1305882, 0.140354, 0.1573074, 0.1850135, 0.2239011, 0.2556801, 0.3082873, 0.3837947, 0.4497109, 0.6007323", \
            "0.07812151, 0.08109282, 0.08388897, 0.09277599, 0.1004568, 0.1120568, 0.1219206, 0.1306293, 0.1384909, 0.1509586, 0.1619715, 0.1811279, 0.212355, 0.2559814, 0.2915035, 0.3499994, 0.4334562, 0.5030621, 0.6412974", \
            "0.0902074, 0.09339601, 0.09644191, 0.1061064, 0.1144332, 0.1272142, 0.1380841, 0.147704, 0.1563735, 0.1701619, 0.1823391, 0.2034971, 0.2379626, 0.2860001, 0.3249812, 0.3889594, 0.4797531, 0.5551048, 0.6883782", \
            "0.09618677, 0.09943841, 0.1025865, 0.1125963, 0.1212817, 0.1345555, 0.1459289, 0.1559556, 0.165016, 0.1794078, 0.1921471, 0.2142525, 0.2502679, 0.3003841, 0.3410139, 0.4075878, 0.5018755, 0.5799609, 0.7138213", \
            "0.1021014, 0.1054415, 0.1086691, 0.11899, 0.1279955, 0.1417925, 0.1535916, 0.1640512, 0.1734858, 0.1884741, 0.2017427, 0.2247688, 0.2622554, 0.3144059, 0.3566306, 0.425734, 0.5234187, 0.6041722, 0.7402606");
        }
      }
    }
  }
}
