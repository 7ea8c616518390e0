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
  lu_table_template ("delay_template_16x19") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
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
      capacitance : 0.002055122;
      rise_capacitance : 0.002054244;
      fall_capacitance : 0.002056;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.181284;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_16x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.01721775, 0.01902138, 0.02078942, 0.02252813, 0.02424175, 0.02871968, 0.03309222, 0.03741617, 0.04170304, 0.05299405, 0.06416078, 0.08632661, 0.1157614, 0.1451217, 0.2037476, 0.3601109, 0.5164001, 0.9336665, 1.350903", \
            "0.02295731, 0.02464408, 0.02632066, 0.02798676, 0.02964513, 0.03403493, 0.03838074, 0.04268272, 0.04695894, 0.05824781, 0.06939819, 0.09168042, 0.1212291, 0.1506714, 0.2093944, 0.365876, 0.5222137, 0.9395307, 1.356788", \
            "0.02960238, 0.03159399, 0.03324559, 0.03485576, 0.03646436, 0.04076018, 0.04503975, 0.0493014, 0.05355047, 0.06482143, 0.07600698, 0.09821665, 0.127832, 0.1573262, 0.2161305, 0.372718, 0.529104, 0.9464785, 1.363757", \
            "0.03495713, 0.03732628, 0.0394883, 0.04149082, 0.04336602, 0.04770832, 0.05193, 0.0561545, 0.06036817, 0.07159015, 0.08275919, 0.1049905, 0.1346204, 0.1641408, 0.2229957, 0.3796708, 0.5361012, 0.9535271, 1.370828", \
            "0.04534259, 0.04847661, 0.05132787, 0.05396085, 0.05641595, 0.06231093, 0.06751884, 0.07223428, 0.07646485, 0.08756715, 0.09866758, 0.12083, 0.1504206, 0.1799462, 0.2388483, 0.3956399, 0.5521498, 0.9696748, 1.387021", \
            "0.05409563, 0.05789563, 0.06134335, 0.06452701, 0.06748582, 0.07458686, 0.08082329, 0.0864587, 0.09162488, 0.103792, 0.1148255, 0.1369114, 0.1664218, 0.1959073, 0.2547878, 0.4116303, 0.568186, 0.9857876, 1.403171", \
            "0.07099131, 0.07605643, 0.08066248, 0.08491133, 0.08886634, 0.09833224, 0.1066368, 0.114095, 0.1209164, 0.1369405, 0.1507659, 0.1743685, 0.2037034, 0.2330753, 0.2918382, 0.4486298, 0.605223, 1.02293, 1.440379", \
            "0.08541268, 0.09149274, 0.09704325, 0.1021677, 0.1069473, 0.1183985, 0.1284494, 0.1374744, 0.1457239, 0.1650485, 0.1816658, 0.2098759, 0.2412845, 0.2705492, 0.3291674, 0.4858096, 0.6423763, 1.060115, 1.477602", \
            "0.1003957, 0.1074284, 0.1138732, 0.1198478, 0.1254253, 0.1388385, 0.1506407, 0.1612518, 0.1709525, 0.1936559, 0.2131388, 0.2461206, 0.282624, 0.3139385, 0.3724026, 0.5288283, 0.6853227, 1.103033, 1.520539", \
            "0.1142955, 0.1221414, 0.1293338, 0.1360243, 0.1422904, 0.1573982, 0.1707231, 0.1827409, 0.1937455, 0.2194908, 0.241572, 0.2789032, 0.3200816, 0.3552764, 0.4157836, 0.5719851, 0.7283781, 1.146013, 1.563514", \
            "0.1274761, 0.1360068, 0.1438649, 0.1511895, 0.158056, 0.1746498, 0.1893411, 0.202618, 0.2147749, 0.2433011, 0.2677826, 0.3091261, 0.3546658, 0.3934817, 0.459131, 0.6152445, 0.771523, 1.189048, 1.606526", \
            "0.1401384, 0.149286, 0.1577216, 0.1655965, 0.1729946, 0.1909433, 0.2068579, 0.2212704, 0.2345011, 0.2655767, 0.292269, 0.3373747, 0.3870079, 0.4292404, 0.5004647, 0.6585849, 0.81474, 1.232134, 1.649572", \
            "0.1679237, 0.1782888, 0.1878765, 0.1968417, 0.2052964, 0.2258818, 0.244251, 0.2609442, 0.2763257, 0.3126119, 0.3439003, 0.3968589, 0.4551299, 0.5046184, 0.5877543, 0.7587162, 0.9145869, 1.331613, 1.748919", \
            "0.1943709, 0.2057551, 0.2163147, 0.2262051, 0.2355402, 0.2583406, 0.2787656, 0.2974019, 0.3146149, 0.3553885, 0.390691, 0.4506219, 0.5166626, 0.5727292, 0.6667494, 0.857848, 1.014669, 1.431287, 1.848414", \
            "0.2199263, 0.2321816, 0.2435793, 0.2542754, 0.2643841, 0.2891153, 0.3113271, 0.3316481, 0.3504689, 0.3951932, 0.434066, 0.5002734, 0.5733983, 0.6355221, 0.7396239, 0.9504512, 1.114919, 1.531119, 1.948039", \
            "0.2448062, 0.25786, 0.2699929, 0.2814002, 0.2921968, 0.3186448, 0.3424628, 0.3642816, 0.3845298, 0.4327955, 0.474881, 0.5468096, 0.6264615, 0.6942079, 0.8077371, 1.03716, 1.214531, 1.631087, 2.047777");
        }
        rise_transition ("delay_template_16x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.01129203, 0.01348652, 0.01568206, 0.01787722, 0.02007233, 0.02593606, 0.03179569, 0.03763715, 0.04349166, 0.05910696, 0.07472004, 0.1059491, 0.147644, 0.1893438, 0.272738, 0.4954311, 0.7181236, 1.312785, 1.907447", \
            "0.01162302, 0.01356135, 0.01568539, 0.01788298, 0.0200759, 0.02593683, 0.03178526, 0.03765115, 0.0435066, 0.05912368, 0.07477031, 0.1059669, 0.1476709, 0.189368, 0.2727496, 0.4954405, 0.7181293, 1.312789, 1.907449", \
            "0.01433893, 0.01588582, 0.01757513, 0.01934717, 0.02120102, 0.02639141, 0.03185634, 0.03764793, 0.04349813, 0.0591211, 0.07477111, 0.106011, 0.1477053, 0.1893671, 0.2727623, 0.4954481, 0.7181314, 1.312792, 1.907451", \
            "0.01794153, 0.01918479, 0.02056324, 0.02205896, 0.02366167, 0.02829445, 0.03327503, 0.0385085, 0.04392105, 0.05912556, 0.07475865, 0.106023, 0.1476976, 0.1893788, 0.2727549, 0.4954483, 0.7181336, 1.312791, 1.907451", \
            "0.02358497, 0.02569842, 0.02764852, 0.02949071, 0.03123526, 0.03498401, 0.0390057, 0.04337966, 0.04806403, 0.06145577, 0.07575322, 0.1059967, 0.1477029, 0.1893824, 0.2727709, 0.495444, 0.7181338, 1.312792, 1.90745", \
            "0.02878236, 0.03122414, 0.0334988, 0.03558345, 0.03753721, 0.04238982, 0.04666003, 0.05036782, 0.05437687, 0.06627679, 0.07934287, 0.1075452, 0.1476901, 0.1893867, 0.2727627, 0.4954471, 0.7181357, 1.31279, 1.907452", \
            "0.03917002, 0.04242004, 0.04537493, 0.04806731, 0.05057742, 0.05661959, 0.06194497, 0.06681269, 0.07142463, 0.08218293, 0.092886, 0.1170155, 0.152887, 0.1913326, 0.2727592, 0.4954479, 0.7181345, 1.312791, 1.907451", \
            "0.04798433, 0.05196441, 0.05553877, 0.05882552, 0.06186251, 0.06911354, 0.07540543, 0.08115458, 0.08644998, 0.09907161, 0.1101762, 0.1312448, 0.1634617, 0.1988127, 0.2752114, 0.4954483, 0.7181324, 1.312792, 1.90745", \
            "0.05684039, 0.06158046, 0.06584617, 0.06971808, 0.07336082, 0.08192484, 0.08929805, 0.09596109, 0.1020924, 0.1164055, 0.1289904, 0.1509726, 0.1796578, 0.2118683, 0.2830686, 0.4954485, 0.7181315, 1.312792, 1.90745", \
            "0.06483086, 0.07015618, 0.07505809, 0.07951214, 0.08364881, 0.09346658, 0.101932, 0.1095081, 0.1163532, 0.1324319, 0.1463876, 0.1705709, 0.1986279, 0.2281036, 0.2945798, 0.4977878, 0.7181349, 1.312791, 1.907451", \
            "0.07220017, 0.07811402, 0.0835033, 0.08844381, 0.09305481, 0.1039868, 0.1134812, 0.1218964, 0.1295212, 0.1473612, 0.1626475, 0.1889102, 0.218958, 0.2465915, 0.3088128, 0.5034407, 0.7182848, 1.31279, 1.907452", \
            "0.07912036, 0.08549641, 0.0913928, 0.09679903, 0.1018279, 0.1138115, 0.1242217, 0.1334557, 0.141867, 0.1613516, 0.1779862, 0.20629, 0.2383235, 0.2666399, 0.3251306, 0.5116864, 0.7206001, 1.312792, 1.907451", \
            "0.09401533, 0.1013277, 0.1080572, 0.114302, 0.1201722, 0.1343107, 0.1466372, 0.1576711, 0.1676878, 0.1908531, 0.2104711, 0.2434255, 0.2800297, 0.3118915, 0.3682534, 0.5381543, 0.7343756, 1.31279, 1.907451", \
            "0.1079645, 0.1159384, 0.1233818, 0.1303602, 0.1368959, 0.1527657, 0.1667664, 0.1793419, 0.190814, 0.2173485, 0.2397844, 0.2772637, 0.3183584, 0.3536663, 0.4148403, 0.5722813, 0.7569074, 1.31403, 1.907451", \
            "0.1212383, 0.1298193, 0.1378472, 0.1453751, 0.1524988, 0.1698487, 0.1853048, 0.1992369, 0.2119866, 0.2416284, 0.2667367, 0.3085325, 0.3540003, 0.3927265, 0.4589945, 0.6119237, 0.7859112, 1.322142, 1.907452", \
            "0.134121, 0.1431791, 0.1516917, 0.1597087, 0.1673467, 0.1860001, 0.2026763, 0.2178127, 0.2317168, 0.2641931, 0.2917829, 0.3377019, 0.3874623, 0.4295403, 0.5008667, 0.6555136, 0.8199316, 1.336457, 1.908206");
        }
        cell_fall ("delay_template_16x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.01026619, 0.01106174, 0.01183578, 0.01259245, 0.01333514, 0.01526912, 0.01715533, 0.01901183, 0.02084866, 0.02569884, 0.03050466, 0.04010503, 0.05290822, 0.06569481, 0.09125003, 0.1594526, 0.2276411, 0.4097127, 0.5917787", \
            "0.01387317, 0.01500297, 0.01603222, 0.01698339, 0.0178703, 0.01996124, 0.02186451, 0.02374266, 0.02560291, 0.03050836, 0.03536287, 0.04499114, 0.05776241, 0.07047687, 0.09604703, 0.1642649, 0.2324587, 0.4145376, 0.5966059", \
            "0.01634056, 0.01782333, 0.01918053, 0.02043473, 0.02160402, 0.02441699, 0.02689444, 0.02912932, 0.03118238, 0.03612794, 0.04099682, 0.0506582, 0.06347421, 0.07624076, 0.1017349, 0.169965, 0.2381661, 0.4202499, 0.602321", \
            "0.01803027, 0.01980854, 0.02143493, 0.02293993, 0.0243451, 0.02772378, 0.03070232, 0.03338892, 0.03585332, 0.0416611, 0.04668938, 0.0563508, 0.06918545, 0.08197505, 0.1075015, 0.1757458, 0.243952, 0.4260403, 0.6081135", \
            "0.02037916, 0.02272327, 0.02486692, 0.02684932, 0.028703, 0.03316196, 0.03708809, 0.04063593, 0.04388313, 0.05153373, 0.05814553, 0.06943829, 0.08242336, 0.09521053, 0.1207591, 0.1890062, 0.2572138, 0.4393067, 0.6213813", \
            "0.02148994, 0.02431595, 0.02689758, 0.02928316, 0.03150874, 0.03687187, 0.04158977, 0.04585097, 0.04976398, 0.05894966, 0.06688632, 0.08039872, 0.09545056, 0.1085259, 0.1340509, 0.202263, 0.27046, 0.4525462, 0.6346179", \
            "0.0215949, 0.02534061, 0.02875933, 0.03192015, 0.03487224, 0.04196688, 0.04821752, 0.05384574, 0.05901256, 0.07115147, 0.0816186, 0.09940848, 0.1191359, 0.1360557, 0.1648021, 0.2329148, 0.3010458, 0.483073, 0.6651243", \
            "0.01977752, 0.02429054, 0.02841171, 0.03222311, 0.0357747, 0.04432655, 0.05185391, 0.05863838, 0.06485259, 0.07946377, 0.09204466, 0.1134126, 0.1371058, 0.157366, 0.1916594, 0.2637278, 0.3317409, 0.5136496, 0.6956595", \
            "0.01629899, 0.02158083, 0.02640331, 0.03086035, 0.03502442, 0.04503831, 0.05384507, 0.06179222, 0.06907607, 0.08617981, 0.1009116, 0.1259128, 0.1535694, 0.1772029, 0.2171314, 0.299102, 0.3672587, 0.5489657, 0.7309014", \
            "0.0118569, 0.01782526, 0.02326291, 0.02830609, 0.03300357, 0.04431625, 0.0542834, 0.06325838, 0.07149217, 0.09084828, 0.1074945, 0.1357465, 0.1669899, 0.1936639, 0.2386564, 0.3307718, 0.4029228, 0.5843651, 0.7662003", \
            "0.006736332, 0.01331774, 0.01932723, 0.02487929, 0.03007351, 0.04257358, 0.05357584, 0.0635054, 0.07261424, 0.0940037, 0.1124356, 0.1436682, 0.1781967, 0.2076489, 0.2572995, 0.3587521, 0.4378063, 0.6198494, 0.801557", \
            "0.001113732, 0.008257776, 0.01478394, 0.02081638, 0.02645813, 0.0400394, 0.05202555, 0.06282032, 0.07273403, 0.09603588, 0.1160961, 0.150119, 0.1876939, 0.2197442, 0.2737277, 0.3838892, 0.469565, 0.6554141, 0.8369716", \
            "-0.01323352, -0.004939836, 0.002637676, 0.009664854, 0.01623393, 0.03206577, 0.04603719, 0.05866996, 0.07024409, 0.09748871, 0.1209582, 0.1607792, 0.2047714, 0.2422572, 0.3053449, 0.4337792, 0.5333562, 0.7376949, 0.9188212", \
            "-0.02892348, -0.01963448, -0.0111415, -0.003242837, 0.004131213, 0.02194422, 0.03767415, 0.05190277, 0.0649584, 0.09570154, 0.1222131, 0.1672161, 0.2169477, 0.2593134, 0.3305895, 0.4754614, 0.5875513, 0.816709, 1.000965", \
            "-0.04553883, -0.03537401, -0.02605014, -0.01739904, -0.009286935, 0.0102927, 0.02760887, 0.04328141, 0.05767662, 0.09158914, 0.120865, 0.1705925, 0.2255717, 0.2724166, 0.3512024, 0.5111859, 0.6347853, 0.8869296, 1.08339", \
            "-0.06285182, -0.05189122, -0.04182266, -0.03246185, -0.02369867, -0.002497415, 0.01626606, 0.03326432, 0.04888644, 0.08571853, 0.1175461, 0.171634, 0.2314763, 0.2824842, 0.3682563, 0.5423222, 0.6766467, 0.9502273, 1.16294");
        }
        fall_transition ("delay_template_16x19") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.004491987, 0.005354096, 0.006236261, 0.007117261, 0.008003147, 0.01036124, 0.0127159, 0.01507763, 0.01743614, 0.02372815, 0.03001804, 0.04260216, 0.05938868, 0.07617789, 0.1097599, 0.1994409, 0.2891291, 0.5286251, 0.7681223", \
            "0.006887191, 0.007645273, 0.008264647, 0.008864625, 0.009505507, 0.01137262, 0.01338168, 0.01549107, 0.01765898, 0.02373426, 0.03002252, 0.04262106, 0.05942842, 0.07625099, 0.1098083, 0.1994624, 0.2891481, 0.5286349, 0.7681306", \
            "0.00931513, 0.01026079, 0.01113574, 0.01194915, 0.01271834, 0.01461566, 0.01621895, 0.01793419, 0.01977267, 0.02504442, 0.03070202, 0.04267758, 0.05942766, 0.07623813, 0.1098511, 0.1995006, 0.2891687, 0.5286474, 0.768138", \
            "0.01152649, 0.0126412, 0.01365912, 0.0146077, 0.01549413, 0.0176682, 0.01963611, 0.02143263, 0.0230456, 0.02763235, 0.03272631, 0.04378477, 0.05963905, 0.0762313, 0.1098377, 0.1994866, 0.2891674, 0.5286457, 0.7681361", \
            "0.01608193, 0.01751891, 0.01882835, 0.02004472, 0.02117559, 0.02391748, 0.02636881, 0.02859909, 0.03068898, 0.03569409, 0.04005312, 0.04926702, 0.06313587, 0.07811058, 0.1100178, 0.1994812, 0.2891634, 0.5286431, 0.7681341", \
            "0.02011437, 0.02184567, 0.02341809, 0.02485842, 0.02621626, 0.02944944, 0.03232242, 0.03493089, 0.03734485, 0.0431413, 0.04822127, 0.05712912, 0.06929444, 0.08282862, 0.1124076, 0.1994912, 0.2891572, 0.5286394, 0.7681319", \
            "0.02829717, 0.03060075, 0.03268249, 0.03459598, 0.03636953, 0.04060598, 0.04432073, 0.04767046, 0.0507746, 0.05809833, 0.06450032, 0.07561456, 0.08836346, 0.09964467, 0.1245511, 0.2027295, 0.2892167, 0.5286447, 0.7681362", \
            "0.03557871, 0.03835228, 0.04087233, 0.04317001, 0.04530805, 0.05038045, 0.05484183, 0.05883489, 0.0624948, 0.07118377, 0.07870982, 0.09169013, 0.1063796, 0.1192792, 0.1420775, 0.2124513, 0.2931291, 0.5286475, 0.7681381", \
            "0.04331552, 0.0465647, 0.04950909, 0.05219827, 0.05469582, 0.06063304, 0.06582856, 0.0704852, 0.07474202, 0.08477055, 0.09350181, 0.1083684, 0.1251273, 0.1397249, 0.1650279, 0.2286896, 0.3033852, 0.5288474, 0.7681362", \
            "0.05057652, 0.05423692, 0.05755067, 0.06059728, 0.06342213, 0.07013958, 0.07600215, 0.08126854, 0.08605524, 0.09736323, 0.1070733, 0.1236822, 0.1423073, 0.1584792, 0.1864099, 0.2485899, 0.3178317, 0.5326207, 0.7681371", \
            "0.0574877, 0.06153495, 0.06518184, 0.06853983, 0.07166405, 0.07908495, 0.08556859, 0.09134958, 0.09669269, 0.1090763, 0.119804, 0.1380245, 0.1583902, 0.1760366, 0.2063693, 0.2710441, 0.3353551, 0.5402561, 0.7687528", \
            "0.06413811, 0.06851731, 0.07249198, 0.07611981, 0.07952096, 0.08759076, 0.09465571, 0.1009582, 0.1067436, 0.1202401, 0.131834, 0.1515778, 0.1736088, 0.1926074, 0.2252253, 0.2943504, 0.355293, 0.5508923, 0.7724506", \
            "0.07871106, 0.08379775, 0.0884255, 0.09264588, 0.09662501, 0.1060319, 0.1142683, 0.1216403, 0.1283778, 0.1441488, 0.1576812, 0.1806273, 0.206131, 0.2280583, 0.2654765, 0.3440662, 0.4075212, 0.5839398, 0.7908189", \
            "0.09249064, 0.09821667, 0.1033861, 0.1081545, 0.112599, 0.123212, 0.1325069, 0.1408366, 0.1484573, 0.1662578, 0.1815485, 0.207419, 0.2360713, 0.2606285, 0.3024195, 0.389646, 0.4595454, 0.6257761, 0.8192995", \
            "0.1057931, 0.1120171, 0.1176913, 0.1229283, 0.1278123, 0.1395285, 0.1497854, 0.1589955, 0.1674123, 0.1870826, 0.2039557, 0.2325294, 0.2640924, 0.2911131, 0.3369322, 0.4321402, 0.5080303, 0.6740071, 0.8551983", \
            "0.1186642, 0.1253411, 0.1314838, 0.1371533, 0.1424463, 0.1551555, 0.1662915, 0.1763138, 0.1854762, 0.2068952, 0.2252786, 0.2563473, 0.2906504, 0.319953, 0.3695579, 0.4722515, 0.5537585, 0.7268214, 0.8968553");
        }
      }
    }
  }
}
