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
  lu_table_template ("delay_template_17x18") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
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
      capacitance : 0.01914506;
      rise_capacitance : 0.0191365;
      fall_capacitance : 0.01915361;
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
        cell_rise ("delay_template_17x18") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.01830876, 0.01901373, 0.01973078, 0.02221312, 0.02464465, 0.0288627, 0.03297869, 0.03701726, 0.04100164, 0.05496539, 0.06870775, 0.0959302, 0.1442053, 0.1923435, 0.2884913, 0.4599979, 0.6314565, 0.9743321", \
            "0.02388278, 0.02451489, 0.02516567, 0.02752044, 0.02984208, 0.0339343, 0.03800987, 0.04203371, 0.04601637, 0.06007808, 0.07392486, 0.101311, 0.1497612, 0.1979998, 0.294253, 0.4658388, 0.6373364, 0.9802748", \
            "0.03078361, 0.03154167, 0.03220126, 0.03441294, 0.03664563, 0.04064138, 0.04459482, 0.04852543, 0.05245704, 0.06646717, 0.08030582, 0.107749, 0.1563238, 0.2046424, 0.3010005, 0.472678, 0.6442201, 0.9871769", \
            "0.03621919, 0.03714491, 0.03805801, 0.04098354, 0.04366382, 0.04763204, 0.05154877, 0.05541026, 0.05932573, 0.07318218, 0.08696914, 0.1144005, 0.1630131, 0.2113835, 0.3078206, 0.4795758, 0.651158, 0.994158", \
            "0.04684877, 0.0480696, 0.04927157, 0.0531019, 0.0565778, 0.06210717, 0.06701583, 0.07148072, 0.07547471, 0.08914808, 0.1028267, 0.1301347, 0.1787279, 0.2271404, 0.3236707, 0.4955461, 0.6672038, 1.010283", \
            "0.05584595, 0.05728967, 0.05870033, 0.06336403, 0.06756026, 0.0742144, 0.08010582, 0.0854328, 0.09032833, 0.1053579, 0.1189366, 0.1461319, 0.1946205, 0.2430205, 0.339573, 0.5115222, 0.6832301, 1.026374", \
            "0.06489423, 0.06664653, 0.06830061, 0.07378347, 0.07871643, 0.08653548, 0.0934184, 0.09963738, 0.1053565, 0.122961, 0.1376832, 0.1647458, 0.2131085, 0.2614545, 0.3579872, 0.5299696, 0.7017167, 1.044918", \
            "0.07310302, 0.07505887, 0.07693679, 0.0831792, 0.08878923, 0.09763074, 0.1054425, 0.1124956, 0.1189787, 0.1388307, 0.1554253, 0.1834795, 0.2317167, 0.279995, 0.3764786, 0.5484596, 0.720228, 1.06347", \
            "0.08780297, 0.09014115, 0.09243191, 0.09991459, 0.1066909, 0.117418, 0.1268731, 0.1353948, 0.1432236, 0.167174, 0.1870974, 0.2201635, 0.2691615, 0.317295, 0.4136411, 0.5855548, 0.757327, 1.100612", \
            "0.1030035, 0.1057482, 0.108361, 0.1170925, 0.1249952, 0.1375391, 0.1486428, 0.158672, 0.1678676, 0.1960085, 0.2193629, 0.2579601, 0.3125355, 0.3605273, 0.4566883, 0.6284657, 0.8002001, 1.143485", \
            "0.1170949, 0.1201348, 0.1230755, 0.1328356, 0.1416873, 0.155827, 0.1683793, 0.1797233, 0.1901398, 0.2220384, 0.2485227, 0.2921732, 0.3535909, 0.4039156, 0.4998935, 0.67151, 0.8431769, 1.186424", \
            "0.1304314, 0.1337381, 0.1369512, 0.1476047, 0.1573081, 0.1728363, 0.1866604, 0.1991834, 0.2107079, 0.2460427, 0.2753869, 0.3237343, 0.3915404, 0.4467071, 0.5432174, 0.7146582, 0.8862402, 1.229421", \
            "0.1432217, 0.1467698, 0.1502145, 0.16166, 0.172109, 0.1888904, 0.2038608, 0.2174632, 0.2299989, 0.2684823, 0.300501, 0.3532312, 0.4270555, 0.4869325, 0.5866307, 0.7578909, 0.9293754, 1.272472", \
            "0.1712659, 0.1752823, 0.1791786, 0.1922044, 0.2041339, 0.2233808, 0.2406286, 0.256379, 0.2709298, 0.3158682, 0.35341, 0.4153409, 0.5019262, 0.5718629, 0.685688, 0.8577907, 1.029033, 1.371879", \
            "0.1979356, 0.2023483, 0.2066298, 0.2209709, 0.2341292, 0.2554399, 0.2746183, 0.2921843, 0.3084532, 0.3589442, 0.4013262, 0.4714571, 0.5695736, 0.648695, 0.7769633, 0.9579404, 1.128934, 1.471491", \
            "0.2236717, 0.2284227, 0.2330327, 0.2485206, 0.2627598, 0.2858622, 0.3067146, 0.3258578, 0.3436346, 0.3990125, 0.4456993, 0.5232385, 0.6319379, 0.7195642, 0.8612887, 1.058038, 1.229023, 1.571268", \
            "0.2487186, 0.2537747, 0.2586843, 0.2751855, 0.2903862, 0.3150862, 0.3374359, 0.3579811, 0.3770952, 0.4368429, 0.4874287, 0.5717308, 0.6902253, 0.7857919, 0.9401769, 1.153742, 1.329253, 1.671185");
        }
        rise_transition ("delay_template_17x18") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.01181443, 0.01265656, 0.01347041, 0.01649744, 0.01949094, 0.02486139, 0.03022367, 0.03560043, 0.04095711, 0.06013243, 0.07929523, 0.1176321, 0.1860673, 0.2545023, 0.3913709, 0.6356951, 0.8800191, 1.368667", \
            "0.01224033, 0.01286104, 0.01366399, 0.01670003, 0.01971074, 0.02502893, 0.03033038, 0.03572189, 0.04102104, 0.06020968, 0.07932752, 0.1176649, 0.1860957, 0.254515, 0.3913807, 0.6357018, 0.8800232, 1.36867", \
            "0.01511101, 0.01548659, 0.01623636, 0.01845161, 0.0208664, 0.02569635, 0.03046383, 0.03579202, 0.04116206, 0.06026011, 0.07936559, 0.1177013, 0.1861144, 0.2545276, 0.3913922, 0.6357084, 0.8800282, 1.36867", \
            "0.01858391, 0.01896945, 0.01929571, 0.02123357, 0.02330521, 0.02766262, 0.03210341, 0.0367282, 0.04172845, 0.06026018, 0.07938183, 0.117667, 0.1861152, 0.2545307, 0.3913929, 0.6357083, 0.8800275, 1.368672", \
            "0.02450425, 0.02539414, 0.02634303, 0.02892316, 0.03122176, 0.03439971, 0.03793204, 0.04190956, 0.04610622, 0.06240295, 0.08005723, 0.1176959, 0.1861124, 0.2545217, 0.3913897, 0.6357078, 0.8800286, 1.368671", \
            "0.02963388, 0.0306501, 0.03166246, 0.03453508, 0.03729602, 0.04184453, 0.0457478, 0.04903261, 0.05258717, 0.06700549, 0.08318846, 0.1184825, 0.1860949, 0.2545357, 0.3913878, 0.6357033, 0.8800258, 1.368673", \
            "0.03511805, 0.03616874, 0.03730983, 0.04063022, 0.04396138, 0.0489927, 0.05348377, 0.05763683, 0.06152911, 0.07422556, 0.08886403, 0.1217013, 0.1862858, 0.254536, 0.3913887, 0.6357042, 0.8800253, 1.368673", \
            "0.04015682, 0.04122489, 0.04252571, 0.04639569, 0.05005874, 0.05560438, 0.06059464, 0.06521609, 0.06950929, 0.08272263, 0.09598501, 0.1265392, 0.1881521, 0.2545409, 0.3913901, 0.6357052, 0.8800246, 1.368673", \
            "0.04897298, 0.05041332, 0.05195306, 0.0567786, 0.0610614, 0.06777895, 0.07375272, 0.07909046, 0.08404547, 0.09960309, 0.1129723, 0.1396259, 0.1958195, 0.2579466, 0.3913927, 0.6357069, 0.8800257, 1.368673", \
            "0.05788862, 0.05976647, 0.06144851, 0.06721326, 0.07232008, 0.08034411, 0.08730115, 0.0935475, 0.09935825, 0.1171064, 0.1322471, 0.1583874, 0.2090557, 0.2667666, 0.3933872, 0.6357084, 0.880028, 1.36867", \
            "0.06599649, 0.06806241, 0.07001958, 0.07660528, 0.08242622, 0.09161993, 0.09958947, 0.1067618, 0.1132889, 0.1332158, 0.1499919, 0.1785838, 0.2254896, 0.279211, 0.3995267, 0.6357041, 0.8800257, 1.368673", \
            "0.0734486, 0.07567783, 0.07790483, 0.08520058, 0.09170618, 0.1019571, 0.1109039, 0.1188609, 0.1261457, 0.148215, 0.1666037, 0.1975581, 0.2441502, 0.2942956, 0.4087451, 0.6371892, 0.880027, 1.368673", \
            "0.08043982, 0.08290887, 0.08532323, 0.09320593, 0.1003514, 0.1115899, 0.1214105, 0.1301585, 0.1381777, 0.1623183, 0.18228, 0.2155579, 0.2643313, 0.3113859, 0.420375, 0.6415035, 0.8800258, 1.368673", \
            "0.09546458, 0.0983261, 0.1010312, 0.1102074, 0.1184792, 0.1317225, 0.1433659, 0.1538214, 0.1633254, 0.192051, 0.2155295, 0.254112, 0.3093174, 0.3560299, 0.4540154, 0.6595696, 0.8860989, 1.368672", \
            "0.1095118, 0.112628, 0.1156455, 0.1257342, 0.1350251, 0.149864, 0.1630709, 0.1749868, 0.1858639, 0.218774, 0.2456592, 0.2893799, 0.3508343, 0.4020305, 0.4945351, 0.6860646, 0.9015555, 1.369156", \
            "0.1229036, 0.1262279, 0.1294894, 0.1404059, 0.1504381, 0.1666999, 0.1812363, 0.1944227, 0.2065044, 0.2432727, 0.2733203, 0.3220045, 0.389645, 0.4452044, 0.5395737, 0.7187412, 0.9239599, 1.375634", \
            "0.1358597, 0.1393711, 0.1428071, 0.1544213, 0.1651493, 0.1825865, 0.1982727, 0.2125803, 0.2257529, 0.2660093, 0.2990492, 0.3525146, 0.4262241, 0.4861028, 0.5863981, 0.7561658, 0.9517958, 1.388393");
        }
        cell_fall ("delay_template_17x18") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.01090905, 0.01123035, 0.01153669, 0.01259006, 0.01363123, 0.01542428, 0.0171731, 0.01889365, 0.02059563, 0.02659207, 0.03252408, 0.04432933, 0.0653327, 0.08630787, 0.1282338, 0.2030521, 0.2778617, 0.4274736", \
            "0.01457819, 0.01498081, 0.0153787, 0.01681429, 0.01803962, 0.02000301, 0.02175544, 0.0235057, 0.02521149, 0.03126359, 0.03722503, 0.0490687, 0.07010331, 0.09109419, 0.1330353, 0.2078662, 0.2826803, 0.432297", \
            "0.01703288, 0.01757436, 0.01810868, 0.02003886, 0.02163135, 0.02428731, 0.02664944, 0.02873572, 0.03075092, 0.03687314, 0.04284941, 0.05470447, 0.07576857, 0.09677326, 0.1387254, 0.2135668, 0.288387, 0.4380088", \
            "0.01884031, 0.0194985, 0.02014097, 0.02237255, 0.02437144, 0.02755803, 0.03034138, 0.03293278, 0.03523271, 0.042468, 0.04858066, 0.0604492, 0.0815139, 0.1025304, 0.144499, 0.2193484, 0.2941726, 0.4437983", \
            "0.02133461, 0.02223918, 0.02313267, 0.02603399, 0.02868617, 0.03284483, 0.03654577, 0.03993376, 0.04299968, 0.05249131, 0.0604519, 0.07372131, 0.09476676, 0.1157725, 0.1577462, 0.2326021, 0.3074304, 0.4570608", \
            "0.02260513, 0.02370116, 0.02478388, 0.02824725, 0.03142677, 0.0364498, 0.04091563, 0.04494478, 0.04862854, 0.06005805, 0.06958215, 0.08545749, 0.1080853, 0.1290566, 0.1710013, 0.2458439, 0.3206682, 0.4702958", \
            "0.02314652, 0.02440813, 0.02565039, 0.0297368, 0.03344512, 0.03931301, 0.04451928, 0.04923581, 0.05357712, 0.06692607, 0.0780487, 0.09654535, 0.1227618, 0.144442, 0.1863206, 0.261125, 0.3359346, 0.48555", \
            "0.022998, 0.02445758, 0.02583059, 0.03046514, 0.03465901, 0.04128575, 0.04717571, 0.0525082, 0.05740502, 0.07246151, 0.08503608, 0.1058906, 0.1354017, 0.1595443, 0.2016901, 0.2764328, 0.3512173, 0.5008117", \
            "0.02138472, 0.0231343, 0.02480243, 0.03038321, 0.03541938, 0.04343335, 0.05051719, 0.05695364, 0.06284436, 0.08095127, 0.09606846, 0.1211208, 0.1564746, 0.1852912, 0.2325493, 0.3071484, 0.3818535, 0.5313764", \
            "0.01809345, 0.02016357, 0.02211579, 0.02864194, 0.03454456, 0.04391125, 0.05221271, 0.05973563, 0.06663645, 0.08783926, 0.1055429, 0.1348224, 0.1760844, 0.2096504, 0.2645213, 0.3427105, 0.4172784, 0.5666751", \
            "0.0138495, 0.01613464, 0.01837997, 0.02573316, 0.0323939, 0.04299107, 0.05236738, 0.06085833, 0.06868414, 0.09265298, 0.1126479, 0.1457369, 0.1923139, 0.2301517, 0.291884, 0.378238, 0.4528266, 0.6020541", \
            "0.00885879, 0.01141987, 0.01386333, 0.02201885, 0.02934639, 0.04105197, 0.0514227, 0.06080501, 0.06943096, 0.09595465, 0.1180655, 0.1546469, 0.2061049, 0.2478654, 0.3159052, 0.4108727, 0.4884948, 0.637513", \
            "0.003369678, 0.006144042, 0.008805884, 0.01763958, 0.02563939, 0.03834436, 0.04962906, 0.05984593, 0.06923263, 0.09809662, 0.1221747, 0.1620106, 0.2180076, 0.2634244, 0.3373449, 0.4403517, 0.5238983, 0.6730527", \
            "-0.0106987, -0.007484592, -0.004394608, 0.005879887, 0.01517676, 0.02999661, 0.04316114, 0.05507468, 0.06604589, 0.09980283, 0.1279857, 0.1746107, 0.2401291, 0.2932182, 0.3794742, 0.4993443, 0.5962896, 0.7552648", \
            "-0.02616574, -0.02256266, -0.01908626, -0.007564895, 0.002873382, 0.01953625, 0.03434269, 0.04777972, 0.06014969, 0.09823723, 0.1300651, 0.1827698, 0.2568364, 0.3168108, 0.4141687, 0.5492218, 0.658226, 0.8356914", \
            "-0.04258648, -0.03864554, -0.03483614, -0.02219931, -0.01072547, 0.007585441, 0.02388762, 0.03868446, 0.05231218, 0.09433991, 0.1294846, 0.1877237, 0.2696148, 0.33591, 0.4434715, 0.5924809, 0.7125709, 0.9077384", \
            "-0.05971813, -0.05546868, -0.05136192, -0.03770461, -0.02531746, -0.005486595, 0.01217876, 0.02822382, 0.04301683, 0.08864905, 0.1268573, 0.1902239, 0.27937, 0.3515544, 0.4686151, 0.630637, 0.7610645, 0.9727376");
        }
        fall_transition ("delay_template_17x18") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.004845835, 0.005110661, 0.005490525, 0.0066849, 0.007879, 0.009984772, 0.01216326, 0.01432849, 0.01646888, 0.02417476, 0.03188507, 0.04731318, 0.074864, 0.1024189, 0.1575375, 0.2559368, 0.354336, 0.551136", \
            "0.007577993, 0.007812711, 0.007990139, 0.008584727, 0.009492853, 0.01121202, 0.01295935, 0.01490548, 0.01680101, 0.02429189, 0.03203676, 0.04739406, 0.07492975, 0.1024817, 0.1575658, 0.2559572, 0.3543535, 0.5511477", \
            "0.01034741, 0.01071213, 0.01087022, 0.01183904, 0.01277521, 0.01458829, 0.01603556, 0.017521, 0.01907732, 0.02570484, 0.03271912, 0.04749298, 0.07500096, 0.1025329, 0.1576063, 0.2559777, 0.3543683, 0.5511573", \
            "0.01265325, 0.01307315, 0.01311937, 0.01445095, 0.01560466, 0.01746354, 0.01935918, 0.02105258, 0.02244499, 0.02809899, 0.03453003, 0.04824505, 0.07495586, 0.1025025, 0.1576123, 0.2559738, 0.3543674, 0.5511557", \
            "0.01672172, 0.01745442, 0.01806281, 0.01954465, 0.02114725, 0.02357497, 0.02591093, 0.02791811, 0.02995333, 0.03615046, 0.04139814, 0.05310228, 0.07691063, 0.1028517, 0.157606, 0.2559789, 0.3543641, 0.5511525", \
            "0.02088015, 0.02151686, 0.02204657, 0.02413161, 0.02616187, 0.02899197, 0.0317238, 0.03408955, 0.0364019, 0.04349381, 0.04974462, 0.06036375, 0.08169126, 0.1056699, 0.1578087, 0.255982, 0.354359, 0.55115", \
            "0.02508543, 0.02576944, 0.02649155, 0.02898671, 0.03112028, 0.03475576, 0.0377724, 0.04051932, 0.04318803, 0.05133651, 0.05830871, 0.07013332, 0.0893464, 0.1112827, 0.1602172, 0.2559662, 0.3543691, 0.5511572", \
            "0.02899122, 0.02977602, 0.03060358, 0.0335162, 0.03597076, 0.03980225, 0.04340505, 0.04654163, 0.04940542, 0.05846059, 0.06613717, 0.07929208, 0.09857913, 0.1186614, 0.1646146, 0.2565461, 0.3543641, 0.5511551", \
            "0.0362036, 0.03726469, 0.03830562, 0.0416761, 0.04473799, 0.04947988, 0.05366903, 0.05740258, 0.0608939, 0.07155235, 0.08059761, 0.09581807, 0.1180958, 0.1369169, 0.1775952, 0.2623989, 0.3553144, 0.5511574", \
            "0.04403693, 0.04522895, 0.04646135, 0.05037359, 0.05396072, 0.05946322, 0.0643559, 0.06876325, 0.07280022, 0.08521436, 0.09563928, 0.1131024, 0.1384028, 0.1596023, 0.1971677, 0.2746482, 0.3618661, 0.5511838", \
            "0.0513284, 0.05275446, 0.05408026, 0.05856114, 0.06256558, 0.06881022, 0.0743611, 0.07933578, 0.08388555, 0.09783187, 0.1095014, 0.1290048, 0.1570521, 0.1804429, 0.2199363, 0.2909465, 0.3729543, 0.5540999", \
            "0.05827288, 0.05984361, 0.06136316, 0.06629306, 0.07070445, 0.07761094, 0.08374118, 0.08922894, 0.09424225, 0.1096399, 0.1224695, 0.1438502, 0.1744718, 0.1999485, 0.2426508, 0.3102115, 0.3873698, 0.5609351", \
            "0.06499776, 0.06668135, 0.06828492, 0.07366111, 0.07845993, 0.08600491, 0.09266178, 0.0986347, 0.1040742, 0.1208156, 0.13474, 0.1579197, 0.1909579, 0.2183278, 0.2640942, 0.3317097, 0.4043798, 0.5708162", \
            "0.07966911, 0.0816334, 0.08351006, 0.08977911, 0.09536811, 0.1041988, 0.1119509, 0.1189286, 0.1253366, 0.1448738, 0.1611246, 0.188029, 0.2261995, 0.2576093, 0.3097892, 0.3849787, 0.4509252, 0.6022802", \
            "0.09355373, 0.09579178, 0.09788285, 0.104922, 0.111205, 0.1211496, 0.1299177, 0.1378255, 0.1450489, 0.1671311, 0.1854632, 0.2157652, 0.2585886, 0.2936799, 0.3517118, 0.4347757, 0.5041937, 0.6426892", \
            "0.1069472, 0.1093504, 0.1116829, 0.1193741, 0.1262991, 0.1372673, 0.1469497, 0.1556673, 0.1636437, 0.1880698, 0.208316, 0.2417493, 0.2888741, 0.327378, 0.3908358, 0.4811862, 0.5563202, 0.6896186", \
            "0.1199159, 0.1225092, 0.1250163, 0.1332977, 0.1408239, 0.1527212, 0.1632458, 0.1727313, 0.1814231, 0.2079912, 0.2300334, 0.2663939, 0.317551, 0.3592519, 0.4277771, 0.5249735, 0.6054849, 0.741384");
        }
      }
    }
  }
}
