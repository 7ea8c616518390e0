library ("sg13g2_stdcell_typ_1p20V_25C") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions ("sg13g2_stdcell_typ_1p20V_25C") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template ("delay_template_25x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  cell ("sg13g2_buf_8") {
    area : 23.5872;
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin ("A") {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.009690167;
      rise_capacitance : 0.009689333;
      fall_capacitance : 0.009691;
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_25x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.04425684, 0.05606162, 0.06520016, 0.08202866, 0.1145443, 0.1576952, 0.2288301, 0.347797, 0.5459916, 0.8762669", \
            "0.05290023, 0.0646238, 0.07378453, 0.09054964, 0.1231008, 0.1662695, 0.237431, 0.3564091, 0.5546124, 0.8848923", \
            "0.06174169, 0.07337694, 0.08247313, 0.09924218, 0.1317871, 0.1749797, 0.2461663, 0.3651642, 0.5633817, 0.8936682", \
            "0.0700803, 0.08180881, 0.09088328, 0.1076277, 0.1401879, 0.1833995, 0.2546052, 0.3736206, 0.5718474, 0.9021416", \
            "0.07791246, 0.08986101, 0.09895421, 0.1156777, 0.1482014, 0.1914208, 0.2626293, 0.3816595, 0.5798963, 0.9101962", \
            "0.0847545, 0.09729455, 0.1064564, 0.1231676, 0.1556484, 0.1988508, 0.2700681, 0.3891006, 0.5873449, 0.9176493", \
            "0.0910654, 0.1040455, 0.1133821, 0.1300956, 0.1625409, 0.2057181, 0.276929, 0.3959624, 0.5942074, 0.9245283", \
            "0.09684832, 0.1102931, 0.1197754, 0.1365805, 0.1689793, 0.2121275, 0.2833231, 0.4023525, 0.6005965, 0.9309046", \
            "0.1023057, 0.1161228, 0.1257481, 0.1426512, 0.1750344, 0.2181373, 0.2893107, 0.4083302, 0.6065712, 0.936878", \
            "0.112227, 0.1268833, 0.1367976, 0.1538444, 0.1862713, 0.2292877, 0.3003963, 0.4193872, 0.6176153, 0.9479154", \
            "0.1211725, 0.1365864, 0.1468065, 0.1640288, 0.1964321, 0.2394725, 0.3104982, 0.4294435, 0.6276447, 0.9579337", \
            "0.1293549, 0.1454896, 0.1560142, 0.1734229, 0.2057991, 0.2488681, 0.3198205, 0.4387128, 0.6368862, 0.9671579", \
            "0.136908, 0.1536977, 0.1645478, 0.1821651, 0.2145513, 0.2575577, 0.3285289, 0.4473511, 0.6454883, 0.9757393", \
            "0.1505834, 0.1685673, 0.1800552, 0.1981533, 0.2305842, 0.2734768, 0.3444845, 0.4631779, 0.6612227, 0.9914226", \
            "0.1627998, 0.1817793, 0.1939175, 0.2125467, 0.2450749, 0.2878655, 0.3587698, 0.4774804, 0.675421, 1.005559", \
            "0.1738847, 0.1937804, 0.206493, 0.2257035, 0.258379, 0.3010952, 0.3718961, 0.4906322, 0.6884561, 1.018523", \
            "0.1840903, 0.2047724, 0.2180783, 0.2378655, 0.2707704, 0.3133904, 0.3840994, 0.5027794, 0.7005767, 1.030567", \
            "0.2024648, 0.224514, 0.238872, 0.2598525, 0.2933302, 0.3358623, 0.4063824, 0.5248988, 0.7227124, 1.05253", \
            "0.218836, 0.2419767, 0.257274, 0.2794615, 0.31368, 0.3561909, 0.4265477, 0.5449134, 0.7426695, 1.072398", \
            "0.2336815, 0.2577692, 0.2739245, 0.297244, 0.3323385, 0.3749053, 0.4451313, 0.5633655, 0.7609953, 1.090716", \
            "0.2473432, 0.272246, 0.2891726, 0.3135941, 0.3496349, 0.3923597, 0.4624856, 0.5805994, 0.7781153, 1.107839", \
            "0.2719662, 0.2982064, 0.3164891, 0.3429537, 0.3810461, 0.4242997, 0.4943409, 0.612303, 0.8096258, 1.139197", \
            "0.2938634, 0.321194, 0.3406225, 0.3689446, 0.4091598, 0.4532157, 0.5233114, 0.6412262, 0.8384394, 1.167843", \
            "0.3137353, 0.3419565, 0.3624047, 0.3924211, 0.4347408, 0.4798125, 0.5500935, 0.668057, 0.8652603, 1.194536", \
            "0.3320218, 0.3609917, 0.3823432, 0.4139098, 0.4583036, 0.5045484, 0.5751422, 0.6932206, 0.8905242, 1.219734");
        }
        rise_transition ("delay_template_25x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.01179891, 0.02208886, 0.03280159, 0.05526368, 0.1013471, 0.1635781, 0.266641, 0.4392533, 0.7269696, 1.206513", \
            "0.01205008, 0.02232005, 0.03296634, 0.05535121, 0.1013455, 0.1636092, 0.2666602, 0.4392684, 0.7269746, 1.206517", \
            "0.01207941, 0.02245538, 0.03309587, 0.05536931, 0.1013601, 0.1636132, 0.2666625, 0.4392655, 0.7269776, 1.206518", \
            "0.01272537, 0.02254388, 0.03314815, 0.05538398, 0.101352, 0.1636079, 0.2666575, 0.4392681, 0.7269746, 1.206517", \
            "0.01393413, 0.02318099, 0.0334095, 0.05550337, 0.1013937, 0.1636134, 0.2666654, 0.4392611, 0.7269791, 1.206519", \
            "0.01539146, 0.02421495, 0.03409201, 0.05567937, 0.1014238, 0.1636155, 0.2666632, 0.4392649, 0.7269778, 1.206518", \
            "0.01645773, 0.02524079, 0.03477237, 0.05610221, 0.1014756, 0.1636163, 0.2666585, 0.4392677, 0.7269755, 1.206517", \
            "0.01745879, 0.02622244, 0.03556441, 0.05653684, 0.101618, 0.163628, 0.2666562, 0.4392683, 0.7269744, 1.206517", \
            "0.01836817, 0.02719289, 0.0363047, 0.0569615, 0.1018043, 0.1636786, 0.2666577, 0.4392679, 0.726975, 1.206517", \
            "0.02038281, 0.02905232, 0.03788567, 0.0579738, 0.1022461, 0.1638997, 0.2666851, 0.4392624, 0.7269788, 1.206519", \
            "0.0220273, 0.03082947, 0.03928853, 0.05893986, 0.102755, 0.1641231, 0.2668137, 0.4392686, 0.7269765, 1.206516", \
            "0.02357465, 0.03253275, 0.04081594, 0.05986561, 0.1032686, 0.1644058, 0.2669835, 0.4392746, 0.7269795, 1.206519", \
            "0.02520812, 0.03429321, 0.04234822, 0.06095654, 0.1037972, 0.1646875, 0.2671425, 0.4393913, 0.726977, 1.206518", \
            "0.02823591, 0.03745938, 0.04534345, 0.06306168, 0.104893, 0.1653299, 0.2674837, 0.4396296, 0.7269816, 1.206517", \
            "0.03096639, 0.04055198, 0.04824543, 0.06532158, 0.1060289, 0.1659704, 0.2678727, 0.4398724, 0.7271492, 1.206518", \
            "0.03362172, 0.04334744, 0.05113831, 0.06753721, 0.1072812, 0.1665993, 0.2682921, 0.4401156, 0.7273227, 1.206518", \
            "0.0360743, 0.04610717, 0.05379495, 0.06976325, 0.1085878, 0.1672707, 0.2686954, 0.4403903, 0.7274918, 1.20659", \
            "0.04068089, 0.05110442, 0.05910416, 0.07440381, 0.111332, 0.1687616, 0.269438, 0.4409366, 0.7278517, 1.206834", \
            "0.04490337, 0.05575221, 0.06398675, 0.07891774, 0.1142602, 0.1704188, 0.2702606, 0.4415229, 0.7282283, 1.207076", \
            "0.04898148, 0.05998763, 0.06856485, 0.08341174, 0.1174247, 0.1722394, 0.2711881, 0.4420414, 0.7286256, 1.207318", \
            "0.0527665, 0.06410089, 0.07291675, 0.08775597, 0.1206779, 0.1742432, 0.2722222, 0.442618, 0.729054, 1.207576", \
            "0.05990589, 0.07156257, 0.08104374, 0.09621803, 0.1274282, 0.1786361, 0.2746319, 0.443944, 0.7299528, 1.208127", \
            "0.06665447, 0.07850884, 0.08846352, 0.1041873, 0.1343709, 0.1834869, 0.2774599, 0.4455579, 0.7309613, 1.208779", \
            "0.07297382, 0.08501167, 0.09545525, 0.1117746, 0.1413769, 0.1886827, 0.2806693, 0.4474462, 0.7321783, 1.209566", \
            "0.07899223, 0.09113782, 0.101989, 0.1189623, 0.148405, 0.1941019, 0.2841765, 0.4495986, 0.733622, 1.210433");
        }
        cell_fall ("delay_template_25x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.05157988, 0.06359723, 0.07219621, 0.08683692, 0.1134944, 0.1481257, 0.2049133, 0.2997108, 0.4575351, 0.72047", \
            "0.05977177, 0.07172953, 0.08031568, 0.09494547, 0.1216057, 0.1562415, 0.2130344, 0.3078396, 0.4656674, 0.728604", \
            "0.06826454, 0.08016682, 0.08873078, 0.103374, 0.1300483, 0.1647092, 0.221522, 0.3163387, 0.474175, 0.737117", \
            "0.07657622, 0.08844123, 0.09699717, 0.1116355, 0.1383439, 0.1730187, 0.2298453, 0.324674, 0.4825174, 0.7454642", \
            "0.08435826, 0.09631004, 0.1049176, 0.1195914, 0.1463098, 0.1809983, 0.2378335, 0.3326736, 0.4905262, 0.753477", \
            "0.0914485, 0.1037151, 0.1123717, 0.1270993, 0.1538278, 0.1885183, 0.2453682, 0.3402118, 0.4980656, 0.7610214", \
            "0.09777404, 0.1105499, 0.1193391, 0.1341461, 0.1608893, 0.1955701, 0.2524147, 0.3472582, 0.5051126, 0.7680698", \
            "0.1036829, 0.1167461, 0.1257744, 0.1407344, 0.1675087, 0.2021693, 0.2589915, 0.3538297, 0.5116841, 0.7746376", \
            "0.1090892, 0.1225571, 0.1317005, 0.1468597, 0.1737155, 0.2083484, 0.2651523, 0.3599762, 0.5178212, 0.7807732", \
            "0.1189831, 0.1330908, 0.1425441, 0.1579659, 0.1851174, 0.2197447, 0.2764796, 0.37126, 0.5290818, 0.7920197", \
            "0.127831, 0.1425629, 0.1522824, 0.1679448, 0.1952426, 0.2300511, 0.2867021, 0.3814203, 0.5392066, 0.8021214", \
            "0.1357996, 0.1511227, 0.1611341, 0.1770486, 0.2044696, 0.2393673, 0.2960693, 0.3907061, 0.5484438, 0.8113317", \
            "0.1431115, 0.1589764, 0.1692674, 0.1854414, 0.2129962, 0.2478877, 0.3047385, 0.39929, 0.5569683, 0.8198234", \
            "0.1561526, 0.1730624, 0.1838914, 0.2005812, 0.2284337, 0.2633307, 0.3202312, 0.4148455, 0.5723869, 0.8351582", \
            "0.1676502, 0.1853887, 0.1967653, 0.2139973, 0.2421688, 0.2770962, 0.333909, 0.4287219, 0.586114, 0.8487862", \
            "0.1779424, 0.1964501, 0.2083515, 0.2260861, 0.254611, 0.289587, 0.3463304, 0.4411132, 0.5985751, 0.861134", \
            "0.1872891, 0.2064953, 0.2188716, 0.2371406, 0.2660325, 0.3010783, 0.3577582, 0.4524486, 0.6100481, 0.8724859", \
            "0.20387, 0.2242627, 0.2374985, 0.2568183, 0.2865065, 0.3217469, 0.3783398, 0.4728622, 0.630544, 0.8929144", \
            "0.2182893, 0.2396842, 0.2537417, 0.2740754, 0.3046101, 0.3401172, 0.3966777, 0.4910529, 0.6485756, 0.9111203", \
            "0.2311267, 0.2533639, 0.2681604, 0.2894814, 0.3209156, 0.3567652, 0.4133447, 0.5076036, 0.6649857, 0.9276756", \
            "0.242721, 0.2657105, 0.2811794, 0.3034235, 0.3357997, 0.3720501, 0.4287092, 0.5228866, 0.680146, 0.9427035", \
            "0.2630769, 0.2873093, 0.3039783, 0.3279841, 0.362249, 0.3994522, 0.4564309, 0.5505706, 0.7076606, 0.9699853", \
            "0.2806001, 0.3058602, 0.3235569, 0.3491757, 0.3853199, 0.4236141, 0.4810889, 0.5753585, 0.7324065, 0.9945572", \
            "0.2960067, 0.3221418, 0.3407464, 0.367855, 0.4058265, 0.4453027, 0.5034119, 0.5979395, 0.7551017, 1.01716", \
            "0.309769, 0.3366476, 0.3560761, 0.3845511, 0.4243109, 0.465024, 0.5238752, 0.6187582, 0.7761735, 1.038257");
        }
        fall_transition ("delay_template_25x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.01294014, 0.02170764, 0.02977547, 0.04601215, 0.0793948, 0.1250763, 0.201368, 0.3294852, 0.5431443, 0.8992825", \
            "0.01343491, 0.02191775, 0.03003748, 0.04610897, 0.07940536, 0.1250817, 0.2013894, 0.3295058, 0.5431563, 0.8992874", \
            "0.0132726, 0.02194268, 0.03008229, 0.04619069, 0.07945739, 0.1251124, 0.2013835, 0.3294994, 0.5431486, 0.899291", \
            "0.01353834, 0.02205058, 0.03012428, 0.04618876, 0.07941855, 0.1250919, 0.2013912, 0.3295063, 0.5431563, 0.8992869", \
            "0.01416959, 0.02252259, 0.03048585, 0.04635335, 0.07950545, 0.1251172, 0.201382, 0.3295014, 0.5431541, 0.8992899", \
            "0.01546324, 0.02325015, 0.03087202, 0.04669249, 0.07962154, 0.1251579, 0.2013976, 0.3295048, 0.5431531, 0.8992906", \
            "0.01667893, 0.0243173, 0.03172412, 0.04711103, 0.07979238, 0.1252074, 0.201405, 0.3295058, 0.5431539, 0.8992903", \
            "0.0177101, 0.025236, 0.03264147, 0.04774314, 0.08002149, 0.1252728, 0.2014087, 0.3295042, 0.5431553, 0.8992892", \
            "0.01865656, 0.02634204, 0.03348567, 0.04842446, 0.08043911, 0.1254291, 0.2014385, 0.329508, 0.5431551, 0.8992896", \
            "0.02064699, 0.02820245, 0.03517463, 0.04985582, 0.08134858, 0.1259496, 0.2015592, 0.3295092, 0.5431513, 0.8992909", \
            "0.02239094, 0.02992621, 0.03682237, 0.05111568, 0.08230256, 0.126517, 0.201894, 0.3295365, 0.543156, 0.8992887", \
            "0.02418885, 0.03167336, 0.03836685, 0.05240701, 0.0832169, 0.1271406, 0.2022613, 0.3296868, 0.5431502, 0.899291", \
            "0.02577751, 0.03340062, 0.03983188, 0.05363246, 0.08403833, 0.1277755, 0.2026417, 0.3299496, 0.5431606, 0.8992903", \
            "0.02885116, 0.03653059, 0.04296766, 0.05612956, 0.0856885, 0.1289856, 0.2034299, 0.3304522, 0.5433848, 0.8992897", \
            "0.03162954, 0.0394624, 0.04581349, 0.05858742, 0.08738742, 0.1300604, 0.2042655, 0.330954, 0.5437614, 0.899295", \
            "0.0342518, 0.04232903, 0.04864589, 0.06104029, 0.0890905, 0.1311107, 0.2049893, 0.3314623, 0.5441246, 0.8994641", \
            "0.03677345, 0.04503958, 0.05129667, 0.06338919, 0.09079469, 0.1322219, 0.2055949, 0.3319925, 0.5444715, 0.8997513", \
            "0.04145027, 0.04999128, 0.05632108, 0.06804361, 0.09418782, 0.1345121, 0.2069065, 0.3329787, 0.545177, 0.9002746", \
            "0.04570658, 0.05445384, 0.06102791, 0.07255319, 0.09771817, 0.1368868, 0.2083025, 0.3337398, 0.545887, 0.9007688", \
            "0.04972992, 0.05873651, 0.06550063, 0.0769086, 0.1012471, 0.1394003, 0.2098095, 0.3345519, 0.5466237, 0.9012577", \
            "0.05362534, 0.06276098, 0.06972012, 0.08112415, 0.1048411, 0.1420215, 0.2114362, 0.3354538, 0.5471856, 0.9017483", \
            "0.06072869, 0.07022677, 0.07754576, 0.08926658, 0.1120216, 0.1475094, 0.2150442, 0.3375551, 0.5483664, 0.9027888", \
            "0.06741201, 0.07707172, 0.08479443, 0.09687313, 0.1191115, 0.1532607, 0.2190374, 0.3400532, 0.5498521, 0.9038089", \
            "0.07363468, 0.08349521, 0.09164056, 0.1041343, 0.1261193, 0.1591282, 0.2233559, 0.3429114, 0.5516641, 0.9048555", \
            "0.07956851, 0.08956153, 0.09806754, 0.1109953, 0.1330061, 0.1651031, 0.2278656, 0.3460724, 0.5537948, 0.9061581");
        }
      }
    }
  }
}
