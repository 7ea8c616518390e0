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
          values ("0.01324255, 0.01395813, 0.01469924, 0.01723224, 0.01970118, 0.0239683, 0.02810711, 0.03215614, 0.03614814, 0.04316977, 0.05010567, 0.0638361, 0.0910302, 0.1392758, 0.1873978, 0.2835288, 0.4550227, 0.6264805, 0.9693503", \
            "0.01926156, 0.01991475, 0.02056199, 0.02287323, 0.02521926, 0.02932275, 0.03336188, 0.03736453, 0.0413368, 0.04837597, 0.0553479, 0.06915295, 0.09649263, 0.1448892, 0.1930992, 0.2893177, 0.4609115, 0.6323987, 0.9753022", \
            "0.02433759, 0.02541714, 0.02646833, 0.02954598, 0.03218133, 0.03611476, 0.04007128, 0.04402148, 0.04791937, 0.05490675, 0.06183809, 0.07564349, 0.1030189, 0.15152, 0.1997985, 0.2961101, 0.467749, 0.6392739, 0.9822114", \
            "0.02879534, 0.03002375, 0.03117818, 0.03492991, 0.03815362, 0.04304956, 0.0470608, 0.05091728, 0.05481326, 0.06170366, 0.06861405, 0.08235804, 0.1097222, 0.1582612, 0.2065846, 0.3029664, 0.4746739, 0.646232, 0.9892083", \
            "0.03321009, 0.03470246, 0.0360539, 0.04042321, 0.04417662, 0.04985322, 0.05474095, 0.05907553, 0.06290598, 0.06974665, 0.07661056, 0.09028464, 0.1176094, 0.16614, 0.2144932, 0.3109217, 0.4826902, 0.6542824, 0.9972942", \
            "0.0371801, 0.03889197, 0.04045426, 0.04539258, 0.0496261, 0.05601991, 0.06151293, 0.06639727, 0.07084244, 0.07786659, 0.08467371, 0.09831387, 0.1255524, 0.1740679, 0.222426, 0.3188853, 0.4906948, 0.6623179, 1.005361", \
            "0.04428156, 0.04632757, 0.04820128, 0.05419049, 0.05929797, 0.06704473, 0.07365159, 0.07951132, 0.08481692, 0.09328665, 0.1008706, 0.1144748, 0.1416171, 0.1900279, 0.2383681, 0.3348445, 0.5067155, 0.6783802, 1.021479", \
            "0.05149966, 0.05386413, 0.05609737, 0.06312996, 0.06912314, 0.07824472, 0.08600641, 0.09287302, 0.09906449, 0.1089559, 0.1177598, 0.1331562, 0.1602784, 0.2085692, 0.2568567, 0.3533113, 0.5252073, 0.6969041, 1.04005", \
            "0.05806273, 0.06072842, 0.06325654, 0.07118125, 0.0779994, 0.0883437, 0.09713991, 0.1049254, 0.1119449, 0.1231401, 0.1330646, 0.1503773, 0.1790438, 0.227216, 0.2754386, 0.3718452, 0.5437356, 0.7154488, 1.058628", \
            "0.06420087, 0.06713885, 0.06991039, 0.07864908, 0.0861875, 0.09762568, 0.1073973, 0.1160366, 0.1238139, 0.1362138, 0.147187, 0.1663062, 0.1976937, 0.2459364, 0.2940901, 0.3904349, 0.5622986, 0.7340159, 1.077216", \
            "0.07004812, 0.07322852, 0.07620575, 0.08567948, 0.09385233, 0.1063302, 0.1169955, 0.126402, 0.1348961, 0.1484221, 0.1603905, 0.1812054, 0.215274, 0.2647114, 0.3127964, 0.4090714, 0.5808933, 0.7526049, 1.095817", \
            "0.08278158, 0.08640921, 0.08982315, 0.100737, 0.1101996, 0.1247247, 0.1371926, 0.1482389, 0.1582281, 0.1741236, 0.1881878, 0.2126032, 0.2524045, 0.308018, 0.3560742, 0.4521689, 0.6238586, 0.7955316, 1.138735", \
            "0.09481831, 0.09882078, 0.1025763, 0.1146765, 0.1252219, 0.1415031, 0.1555499, 0.1680333, 0.1793363, 0.1973376, 0.2132934, 0.2409648, 0.2860015, 0.3486241, 0.3994867, 0.4954111, 0.6669452, 0.8385506, 1.181714", \
            "0.1063801, 0.1106847, 0.1147611, 0.1278955, 0.1393788, 0.157203, 0.1726265, 0.1863732, 0.1988453, 0.2187635, 0.2364353, 0.2671137, 0.316998, 0.3861504, 0.442027, 0.5387616, 0.7101262, 0.8816488, 1.224746", \
            "0.1175854, 0.1221839, 0.1265427, 0.1405907, 0.1529042, 0.1720752, 0.1887411, 0.2036305, 0.2171743, 0.2388381, 0.2580807, 0.2915365, 0.3459545, 0.4212683, 0.4819298, 0.5821934, 0.7533845, 0.9248125, 1.267826", \
            "0.142539, 0.1476992, 0.1525947, 0.1684384, 0.1824012, 0.2042479, 0.2233637, 0.2405169, 0.2561955, 0.281382, 0.3038522, 0.3430408, 0.4069325, 0.4952851, 0.5661667, 0.6810049, 0.8533282, 1.02452, 1.367288", \
            "0.1666244, 0.1722446, 0.17759, 0.1949335, 0.2102837, 0.2343728, 0.2555386, 0.2746115, 0.2920977, 0.3202855, 0.3455262, 0.3897151, 0.4620353, 0.5621606, 0.6423646, 0.7718042, 0.9535045, 1.124457, 1.46694", \
            "0.1901221, 0.1961411, 0.2018753, 0.2205269, 0.2370709, 0.2631177, 0.2860629, 0.3068022, 0.3258581, 0.3566723, 0.3843588, 0.4329897, 0.5129014, 0.6238125, 0.712639, 0.8556824, 1.053525, 1.224571, 1.566749", \
            "0.2017089, 0.2079073, 0.2138175, 0.2330584, 0.2501568, 0.2770928, 0.3008593, 0.3223545, 0.3421281, 0.374144, 0.4029447, 0.4536309, 0.5370817, 0.6530688, 0.7459921, 0.8955206, 1.101939, 1.27468, 1.616705", \
            "0.2132072, 0.2195735, 0.2256491, 0.2454486, 0.2630663, 0.2908458, 0.3153805, 0.3376091, 0.358061, 0.391216, 0.4210802, 0.4737189, 0.5605522, 0.6814359, 0.7783176, 0.9341477, 1.148925, 1.324819, 1.666691");
        }
        rise_transition ("delay_template_20x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.00675253, 0.007638491, 0.008468653, 0.01145323, 0.0144539, 0.01982824, 0.0251935, 0.03056361, 0.03593197, 0.0455033, 0.05509325, 0.07425901, 0.1125943, 0.1810297, 0.2494638, 0.3863316, 0.6306566, 0.8749802, 1.363628", \
            "0.008676746, 0.008960514, 0.009730029, 0.01209555, 0.01474393, 0.02003329, 0.0253666, 0.03069454, 0.0360232, 0.04560636, 0.05516756, 0.0743006, 0.1126246, 0.1810561, 0.2494763, 0.3863417, 0.630661, 0.8749857, 1.363632", \
            "0.01261849, 0.01307288, 0.01332136, 0.01500311, 0.01689799, 0.02138412, 0.02610213, 0.03097787, 0.03612181, 0.04563813, 0.05518975, 0.07435318, 0.1126769, 0.181056, 0.2494974, 0.3863504, 0.6306666, 0.8749857, 1.363633", \
            "0.0150528, 0.01544684, 0.01636434, 0.01869915, 0.02017617, 0.02386198, 0.02804584, 0.03264068, 0.03720836, 0.04605844, 0.05523051, 0.07436976, 0.1126763, 0.1810623, 0.2494944, 0.3863446, 0.630667, 0.8749896, 1.363634", \
            "0.01719875, 0.01785709, 0.01902057, 0.02170166, 0.02416373, 0.02768204, 0.03112035, 0.03517651, 0.03949904, 0.04763096, 0.05631006, 0.07444425, 0.1126584, 0.1810761, 0.2494842, 0.3863529, 0.6306697, 0.8749897, 1.363631", \
            "0.01940193, 0.02018344, 0.02121031, 0.02446592, 0.02713259, 0.0315685, 0.03492606, 0.03845287, 0.04232269, 0.04994926, 0.0580562, 0.07536891, 0.1126679, 0.1810672, 0.2494984, 0.3863523, 0.6306661, 0.8749868, 1.363635", \
            "0.02305319, 0.02465759, 0.02554019, 0.0296287, 0.03275078, 0.03777974, 0.04225349, 0.04612417, 0.04953576, 0.05600626, 0.06327259, 0.07904816, 0.1137746, 0.1810771, 0.2494877, 0.3863535, 0.6306698, 0.8749897, 1.363631", \
            "0.02741636, 0.02875044, 0.03044869, 0.03492591, 0.03854451, 0.04445809, 0.04945585, 0.05389281, 0.05806012, 0.06462195, 0.0709406, 0.08512363, 0.1173127, 0.1814502, 0.2494848, 0.3863529, 0.6306697, 0.8749898, 1.363632", \
            "0.03120352, 0.03300504, 0.03444534, 0.03961552, 0.04396029, 0.05061144, 0.05614519, 0.06110897, 0.06569148, 0.07306556, 0.07975428, 0.09259093, 0.1225074, 0.1835408, 0.2495685, 0.386352, 0.6306694, 0.8749899, 1.363633", \
            "0.03455157, 0.03668459, 0.03856051, 0.04424442, 0.04908565, 0.05631999, 0.06237507, 0.06787638, 0.07283356, 0.08086552, 0.0881293, 0.1010164, 0.1288682, 0.1870074, 0.2508471, 0.3863507, 0.630669, 0.87499, 1.363633", \
            "0.03791834, 0.0400817, 0.04215258, 0.04838654, 0.05373178, 0.06165637, 0.06833846, 0.07430865, 0.07963577, 0.08823455, 0.09599387, 0.1098813, 0.1361276, 0.1915798, 0.2533295, 0.3863494, 0.6306684, 0.8749899, 1.363634", \
            "0.04502097, 0.04745948, 0.04987872, 0.05726043, 0.06354421, 0.07302433, 0.08097107, 0.0879088, 0.09410446, 0.1040492, 0.1129493, 0.1286193, 0.155269, 0.2052029, 0.2625017, 0.3886009, 0.6306642, 0.8749884, 1.363635", \
            "0.05142437, 0.05416263, 0.05683801, 0.06514164, 0.07237562, 0.08316462, 0.09228499, 0.1002358, 0.107354, 0.1186192, 0.1285796, 0.1460043, 0.1752936, 0.2219895, 0.2752423, 0.3949854, 0.6306706, 0.8749899, 1.363632", \
            "0.05754293, 0.06054327, 0.06343757, 0.07256394, 0.08050234, 0.09252284, 0.1026917, 0.1115767, 0.1194856, 0.132037, 0.1430766, 0.1622208, 0.1939994, 0.2409251, 0.2905975, 0.4044282, 0.6323343, 0.8749895, 1.363632", \
            "0.06343042, 0.06661183, 0.06969137, 0.07951168, 0.08808899, 0.101199, 0.1123494, 0.1221093, 0.1308376, 0.1446304, 0.1566821, 0.1775154, 0.2117332, 0.2612679, 0.3079368, 0.4162569, 0.6368034, 0.874991, 1.363634", \
            "0.07635958, 0.07988704, 0.08332621, 0.09443239, 0.1042301, 0.1194517, 0.1325803, 0.144159, 0.1545598, 0.1709579, 0.1853128, 0.2099362, 0.2496947, 0.305809, 0.3529657, 0.4503306, 0.6551951, 0.8813527, 1.363634", \
            "0.08878179, 0.09258173, 0.09626504, 0.1083569, 0.1191584, 0.1360945, 0.1508154, 0.1639437, 0.1757963, 0.1945268, 0.2110022, 0.239187, 0.2843562, 0.3469572, 0.398677, 0.4911864, 0.6819742, 0.8970529, 1.364186", \
            "0.1009053, 0.1049091, 0.1088134, 0.1216601, 0.1332673, 0.1516142, 0.1677434, 0.1821755, 0.1952979, 0.2161585, 0.2345298, 0.266047, 0.3164122, 0.3853936, 0.4415806, 0.536454, 0.714915, 0.919685, 1.37084", \
            "0.1068992, 0.110997, 0.1149268, 0.128151, 0.1401101, 0.1590977, 0.1758282, 0.190839, 0.2045472, 0.2263787, 0.2456308, 0.278749, 0.3316139, 0.4037538, 0.4621571, 0.5600685, 0.7332238, 0.9331007, 1.376604", \
            "0.1128452, 0.1170078, 0.1210617, 0.1345598, 0.1468235, 0.1663945, 0.1836906, 0.1992884, 0.2135127, 0.2362731, 0.2563854, 0.2910316, 0.3463417, 0.4215944, 0.4822011, 0.583184, 0.7525769, 0.9477217, 1.38377");
        }
        cell_fall ("delay_template_20x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.008484727, 0.008812466, 0.009139807, 0.01027112, 0.01134124, 0.01319037, 0.01496438, 0.0166991, 0.01840892, 0.02142417, 0.02441069, 0.03034639, 0.04214779, 0.06314694, 0.08411917, 0.1260428, 0.2008592, 0.2756681, 0.4252792", \
            "0.01090107, 0.01139306, 0.01199517, 0.01377953, 0.01526617, 0.01757982, 0.01958143, 0.02132212, 0.023055, 0.0260953, 0.02909025, 0.03506396, 0.04689827, 0.06792476, 0.0889131, 0.1308501, 0.205675, 0.2804894, 0.4301044", \
            "0.01233348, 0.01303478, 0.013833, 0.01617594, 0.01814561, 0.02120301, 0.0238334, 0.026204, 0.02827367, 0.03171258, 0.03472078, 0.04070577, 0.05255536, 0.0735969, 0.09459414, 0.1365466, 0.2113813, 0.2861984, 0.4358173", \
            "0.01337733, 0.01426004, 0.01508468, 0.01791349, 0.02030148, 0.02396785, 0.0271184, 0.02991062, 0.03246624, 0.03649569, 0.04010761, 0.04644897, 0.05830778, 0.07936234, 0.1003651, 0.1423203, 0.2171632, 0.2919843, 0.4416072", \
            "0.01401843, 0.0150479, 0.01603483, 0.01933896, 0.02209743, 0.02637984, 0.03008359, 0.03337662, 0.03629786, 0.04103056, 0.04524847, 0.05260969, 0.06494586, 0.08598557, 0.1069931, 0.1489549, 0.2238008, 0.2986238, 0.4482485", \
            "0.0143407, 0.01551011, 0.01663228, 0.02030152, 0.02351294, 0.0283214, 0.03245894, 0.03615005, 0.03953216, 0.04485602, 0.04960768, 0.05787159, 0.07153934, 0.09263302, 0.1136274, 0.1555777, 0.2304242, 0.305248, 0.454874", \
            "0.0142139, 0.01573695, 0.01707733, 0.02150414, 0.02534018, 0.03112959, 0.03611761, 0.04056097, 0.04455015, 0.05096874, 0.05665329, 0.06659914, 0.08292945, 0.1059662, 0.1269261, 0.1688462, 0.2436747, 0.3184922, 0.4681133", \
            "0.01340115, 0.01511547, 0.01678727, 0.02196253, 0.02639155, 0.03318983, 0.03901436, 0.04419129, 0.04888605, 0.0563916, 0.06304868, 0.07465139, 0.09370713, 0.1204299, 0.1423218, 0.1841792, 0.2589639, 0.3337641, 0.4833704", \
            "0.01203553, 0.01404176, 0.01584102, 0.02168794, 0.02672394, 0.03444552, 0.04102287, 0.04687629, 0.05218162, 0.06064622, 0.06818111, 0.08128085, 0.1027775, 0.1328561, 0.1573029, 0.199563, 0.2742821, 0.3490552, 0.4986378", \
            "0.01034939, 0.01248284, 0.01453407, 0.02101901, 0.02657545, 0.03509935, 0.04237826, 0.04885134, 0.05472598, 0.06407581, 0.07238696, 0.08688056, 0.1106208, 0.1437671, 0.1706843, 0.214997, 0.2896291, 0.3643655, 0.5139161", \
            "0.00831763, 0.01067181, 0.01291221, 0.01993454, 0.0260109, 0.03527555, 0.04323758, 0.0502767, 0.05667841, 0.06687115, 0.07590894, 0.09168774, 0.1175003, 0.1535261, 0.1827278, 0.2303916, 0.3050129, 0.3797021, 0.5292095", \
            "0.002903451, 0.005702747, 0.008272555, 0.01652848, 0.02361687, 0.03447692, 0.0437779, 0.05203362, 0.0595171, 0.07144951, 0.082041, 0.1005114, 0.1306849, 0.1727361, 0.2067438, 0.2621036, 0.3405903, 0.4151385, 0.564516", \
            "-0.00323813, -0.000105618, 0.002829609, 0.01212437, 0.02013923, 0.03239491, 0.0429165, 0.05223917, 0.06069129, 0.0741951, 0.08616514, 0.1070334, 0.1411344, 0.1886269, 0.2269489, 0.289237, 0.3760677, 0.4507003, 0.599904", \
            "-0.00988744, -0.006443839, -0.003194054, 0.007063457, 0.01588729, 0.02940919, 0.04103179, 0.05134311, 0.06068069, 0.0755964, 0.08884416, 0.1119326, 0.1496232, 0.2020912, 0.2443888, 0.3130392, 0.4085391, 0.4863818, 0.635373", \
            "-0.01690925, -0.01317794, -0.009657662, 0.001454442, 0.01105555, 0.0257576, 0.03837438, 0.04959471, 0.05976265, 0.07599355, 0.09042329, 0.115548, 0.1565958, 0.2136894, 0.259704, 0.3342827, 0.4378611, 0.5217243, 0.6709201", \
            "-0.03407999, -0.02977365, -0.02571765, -0.01282773, -0.001671445, 0.01541425, 0.03012956, 0.04322089, 0.05507741, 0.07405079, 0.0909115, 0.120312, 0.1683792, 0.2351795, 0.2889644, 0.3759949, 0.4965389, 0.5938495, 0.7531508", \
            "-0.05218859, -0.04739281, -0.04287246, -0.02845809, -0.015984, 0.003215563, 0.01976257, 0.03448489, 0.04785798, 0.06924412, 0.08827756, 0.121487, 0.1757989, 0.251323, 0.3120864, 0.410323, 0.5461377, 0.655547, 0.8334613", \
            "-0.07092952, -0.06570704, -0.0607825, -0.04503891, -0.03136327, -0.01028745, 0.007895842, 0.0241066, 0.03883304, 0.06240413, 0.08340399, 0.1200613, 0.1800801, 0.2635776, 0.3307534, 0.439288, 0.5891382, 0.7096763, 0.9053385", \
            "-0.0804894, -0.07507381, -0.06996177, -0.05359825, -0.03936936, -0.01743471, 0.001527105, 0.01841626, 0.03377932, 0.05838083, 0.08030344, 0.1185768, 0.1812861, 0.2685438, 0.3387523, 0.4521583, 0.6086579, 0.7344683, 0.9385377", \
            "-0.0901428, -0.08454638, -0.07925838, -0.06230724, -0.04755322, -0.02479061, -0.005100005, 0.01246806, 0.02843438, 0.05401888, 0.07682584, 0.1166649, 0.181958, 0.2728564, 0.3459927, 0.4641135, 0.6270543, 0.7579686, 0.9701764");
        }
        fall_transition ("delay_template_20x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.003156052, 0.003284353, 0.003608259, 0.00466478, 0.005793461, 0.007981511, 0.01013186, 0.01230157, 0.01444204, 0.01829251, 0.02214607, 0.0298527, 0.0452799, 0.07282967, 0.1003855, 0.1555029, 0.2539028, 0.3523016, 0.5491019", \
            "0.005754635, 0.006116435, 0.006116159, 0.007282439, 0.008239864, 0.009734031, 0.01140701, 0.01318975, 0.01514168, 0.01865039, 0.0223701, 0.02998551, 0.04535102, 0.07290801, 0.1004459, 0.155539, 0.2539267, 0.3523201, 0.5491125", \
            "0.007847994, 0.008433498, 0.008438819, 0.009869442, 0.01091543, 0.01294819, 0.01474612, 0.01631835, 0.01779174, 0.02070617, 0.02400945, 0.0308769, 0.04551731, 0.07297003, 0.1004785, 0.1555605, 0.253949, 0.352322, 0.5491177", \
            "0.009314393, 0.01006133, 0.01061587, 0.0122086, 0.01355066, 0.01583726, 0.01776793, 0.01958081, 0.02132219, 0.02384451, 0.02677898, 0.03295085, 0.04649553, 0.07297509, 0.1004971, 0.1555724, 0.2539419, 0.3523344, 0.5491233", \
            "0.01134859, 0.01209623, 0.01279889, 0.01451794, 0.01607423, 0.01880767, 0.02086395, 0.02301739, 0.02489692, 0.02801005, 0.03072296, 0.03617897, 0.0486821, 0.07362558, 0.1004713, 0.1555682, 0.2539482, 0.3523265, 0.5491155", \
            "0.01330273, 0.01406444, 0.01441756, 0.016616, 0.01844665, 0.02143139, 0.02384282, 0.02621623, 0.02822941, 0.03169956, 0.03477942, 0.04018963, 0.05152207, 0.07516726, 0.1009676, 0.1555775, 0.2539352, 0.3523362, 0.5491233", \
            "0.01621989, 0.01714245, 0.01787845, 0.02052436, 0.02289826, 0.02639172, 0.02932739, 0.03203441, 0.03439043, 0.03839662, 0.04199661, 0.04835645, 0.05902017, 0.0801022, 0.1039292, 0.1558441, 0.2539353, 0.3523357, 0.5491222", \
            "0.01935273, 0.02070915, 0.02160865, 0.02488061, 0.02760428, 0.03156121, 0.03511092, 0.03814451, 0.04092633, 0.04546826, 0.04955794, 0.05676116, 0.06894727, 0.08800988, 0.109725, 0.1583786, 0.2539475, 0.3523307, 0.5491223", \
            "0.02261089, 0.02399504, 0.02511255, 0.0287668, 0.0317838, 0.03640219, 0.04024781, 0.04383176, 0.04693942, 0.05196019, 0.0564916, 0.06445632, 0.07787128, 0.09734556, 0.1172188, 0.1629346, 0.2545862, 0.3523305, 0.5491181", \
            "0.02569187, 0.02707439, 0.02844155, 0.03240762, 0.03583967, 0.04095259, 0.04528146, 0.04902752, 0.05252668, 0.05804532, 0.06298794, 0.0717151, 0.08629055, 0.1073856, 0.1260406, 0.1689617, 0.2569238, 0.3523626, 0.5491234", \
            "0.02852965, 0.03017609, 0.03153837, 0.03597063, 0.03968938, 0.04525203, 0.04996075, 0.05412118, 0.05783279, 0.06385461, 0.06915485, 0.07853698, 0.09423158, 0.1168125, 0.1357276, 0.1761154, 0.2606365, 0.3533572, 0.5491184", \
            "0.03508512, 0.03680867, 0.03848861, 0.04366032, 0.04798691, 0.05453116, 0.06000139, 0.06483567, 0.06922342, 0.07623732, 0.08241001, 0.09326557, 0.1112359, 0.1369212, 0.1583576, 0.1959126, 0.2730709, 0.3600719, 0.5491691", \
            "0.04120308, 0.04324958, 0.0450779, 0.050854, 0.05576163, 0.06318143, 0.06935484, 0.07487842, 0.07983144, 0.08766899, 0.09464991, 0.1068111, 0.1268692, 0.1554258, 0.1790824, 0.2188377, 0.2895194, 0.3712892, 0.5521866", \
            "0.04718765, 0.04935528, 0.05142116, 0.05781693, 0.06321978, 0.07135406, 0.07820492, 0.08429456, 0.08976029, 0.09843478, 0.1061164, 0.1195074, 0.1415189, 0.1726797, 0.1984071, 0.241432, 0.3088953, 0.3858336, 0.5591159", \
            "0.05296478, 0.055319, 0.05753969, 0.06440639, 0.07031682, 0.07914417, 0.08664574, 0.09324443, 0.09919491, 0.1086228, 0.1169806, 0.1315092, 0.1553701, 0.1889957, 0.2166846, 0.2627715, 0.3305289, 0.4029428, 0.5690816", \
            "0.06580068, 0.06848612, 0.07103295, 0.07898248, 0.08583228, 0.0961426, 0.1048998, 0.1125956, 0.1195471, 0.1305882, 0.140354, 0.1573074, 0.1850135, 0.2239011, 0.2556801, 0.3082873, 0.3837947, 0.4497109, 0.6007323", \
            "0.07816834, 0.08114169, 0.08391761, 0.09282695, 0.1004568, 0.1120568, 0.1219206, 0.1306293, 0.1384909, 0.1509586, 0.1619715, 0.1811279, 0.212355, 0.2559814, 0.2915035, 0.3499994, 0.4334562, 0.5030621, 0.6412974", \
            "0.09021036, 0.09342522, 0.09644631, 0.1061064, 0.1144332, 0.1272142, 0.1380841, 0.147704, 0.1563735, 0.1701619, 0.1823391, 0.2034971, 0.2379626, 0.2860001, 0.3249812, 0.3889594, 0.4797531, 0.5551048, 0.6883782", \
            "0.09618651, 0.09944869, 0.1025865, 0.1125963, 0.1212817, 0.1345555, 0.1459289, 0.1559556, 0.165016, 0.1794078, 0.1921471, 0.2142525, 0.2502679, 0.3003841, 0.3410139, 0.4075878, 0.5018755, 0.5799609, 0.7138213", \
            "0.1021014, 0.1054415, 0.1086691, 0.11899, 0.1279955, 0.1417925, 0.1535916, 0.1640512, 0.1734858, 0.1884741, 0.2017427, 0.2247688, 0.2622554, 0.3144059, 0.3566306, 0.425734, 0.5234187, 0.6041722, 0.7402606");
        }
      }
    }
  }
}
