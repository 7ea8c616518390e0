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
  lu_table_template ("delay_template_26x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26");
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
        cell_rise ("delay_template_26x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.718575, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.04436351, 0.05615907, 0.06529055, 0.08205555, 0.1145443, 0.1576952, 0.2288301, 0.347797, 0.5459916, 0.8762669", \
            "0.05295498, 0.06469196, 0.0738039, 0.09063461, 0.1231008, 0.1662695, 0.237431, 0.3564091, 0.5546124, 0.8848923", \
            "0.06167697, 0.07333401, 0.08242617, 0.09926243, 0.1317871, 0.1749797, 0.2461663, 0.3651642, 0.5633817, 0.8936682", \
            "0.07019217, 0.08181454, 0.09088, 0.1076814, 0.1401879, 0.1833995, 0.2546052, 0.3736206, 0.5718474, 0.9021416", \
            "0.07791802, 0.08985625, 0.09891442, 0.1156867, 0.1482014, 0.1914208, 0.2626293, 0.3816595, 0.5798963, 0.9101962", \
            "0.08479098, 0.0972133, 0.106355, 0.1231059, 0.1556484, 0.1988508, 0.2700681, 0.3891006, 0.5873449, 0.9176493", \
            "0.09107803, 0.1039519, 0.1132362, 0.1300297, 0.1625409, 0.2057181, 0.276929, 0.3959624, 0.5942074, 0.9245283", \
            "0.09689258, 0.1102136, 0.1196232, 0.1365017, 0.1689793, 0.2121275, 0.2833231, 0.4023525, 0.6005965, 0.9309046", \
            "0.1023157, 0.1160752, 0.1256186, 0.1425562, 0.1750344, 0.2181373, 0.2893107, 0.4083302, 0.6065712, 0.936878", \
            "0.1122555, 0.1268584, 0.1366924, 0.1537423, 0.1862713, 0.2292877, 0.3003963, 0.4193872, 0.6176153, 0.9479154", \
            "0.1211999, 0.1365865, 0.1467331, 0.163933, 0.1964321, 0.2394725, 0.3104982, 0.4294435, 0.6276447, 0.9579337", \
            "0.1293674, 0.1454822, 0.155955, 0.1733338, 0.2057991, 0.2488681, 0.3198205, 0.4387128, 0.6368862, 0.9671579", \
            "0.1369172, 0.1537034, 0.1645064, 0.1820907, 0.2145513, 0.2575577, 0.3285289, 0.4473511, 0.6454883, 0.9757393", \
            "0.15059, 0.1685756, 0.1800387, 0.198095, 0.2305842, 0.2734768, 0.3444845, 0.4631779, 0.6612227, 0.9914226", \
            "0.1627872, 0.1818046, 0.1939076, 0.2125022, 0.2450749, 0.2878655, 0.3587698, 0.4774804, 0.675421, 1.005559", \
            "0.173872, 0.1937883, 0.206501, 0.225668, 0.258379, 0.3010952, 0.3718961, 0.4906322, 0.6884561, 1.018523", \
            "0.1840766, 0.204794, 0.218082, 0.2378405, 0.2707704, 0.3133904, 0.3840994, 0.5027794, 0.7005767, 1.030567", \
            "0.1935638, 0.2149851, 0.2288187, 0.2491843, 0.2823713, 0.3249396, 0.3955514, 0.5141462, 0.7119484, 1.041855", \
            "0.2024618, 0.2245242, 0.2388718, 0.2598387, 0.2933302, 0.3358623, 0.4063824, 0.5248988, 0.7227124, 1.05253", \
            "0.2188266, 0.2419958, 0.257291, 0.2794516, 0.31368, 0.3561909, 0.4265477, 0.5449134, 0.7426695, 1.072398", \
            "0.2336789, 0.2577844, 0.2739281, 0.2972496, 0.3323385, 0.3749053, 0.4451313, 0.5633655, 0.7609953, 1.090716", \
            "0.2473472, 0.2722586, 0.2891754, 0.3135974, 0.3496349, 0.3923597, 0.4624856, 0.5805994, 0.7781153, 1.107839", \
            "0.2719685, 0.2982124, 0.3164889, 0.3429545, 0.3810461, 0.4242997, 0.4943409, 0.612303, 0.8096258, 1.139197", \
            "0.2938717, 0.3211862, 0.3406214, 0.3689446, 0.4091598, 0.4532157, 0.5233114, 0.6412262, 0.8384394, 1.167843", \
            "0.3137418, 0.3419481, 0.3624021, 0.3924211, 0.4347408, 0.4798125, 0.5500935, 0.668057, 0.8652603, 1.194536", \
            "0.3320236, 0.360995, 0.3823432, 0.4139098, 0.4583036, 0.5045484, 0.5751422, 0.6932206, 0.8905242, 1.219734");
        }
        rise_transition ("delay_template_26x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.718575, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.01138533, 0.02184768, 0.03269426, 0.05524128, 0.1013471, 0.1635781, 0.266641, 0.4392533, 0.7269696, 1.206513", \
            "0.01139027, 0.02188369, 0.03271622, 0.05524574, 0.1013455, 0.1636092, 0.2666602, 0.4392684, 0.7269746, 1.206517", \
            "0.01145146, 0.02195072, 0.03276907, 0.05526699, 0.1013601, 0.1636132, 0.2666625, 0.4392655, 0.7269776, 1.206518", \
            "0.01203051, 0.02214998, 0.03286646, 0.05530761, 0.101352, 0.1636079, 0.2666575, 0.4392681, 0.7269746, 1.206517", \
            "0.01327972, 0.02271751, 0.03315287, 0.05540183, 0.1013937, 0.1636134, 0.2666654, 0.4392611, 0.7269791, 1.206519", \
            "0.01443906, 0.02359369, 0.03368435, 0.05558747, 0.1014238, 0.1636155, 0.2666632, 0.4392649, 0.7269778, 1.206518", \
            "0.01554707, 0.02457735, 0.03436713, 0.05592478, 0.1014756, 0.1636163, 0.2666585, 0.4392677, 0.7269755, 1.206517", \
            "0.01661076, 0.02550135, 0.03509521, 0.05633146, 0.101618, 0.163628, 0.2666562, 0.4392683, 0.7269744, 1.206517", \
            "0.01762594, 0.02643491, 0.03581819, 0.05677645, 0.1018043, 0.1636786, 0.2666577, 0.4392679, 0.726975, 1.206517", \
            "0.0195817, 0.02830195, 0.03730833, 0.05774609, 0.1022461, 0.1638997, 0.2666851, 0.4392624, 0.7269788, 1.206519", \
            "0.02140873, 0.03014014, 0.03880279, 0.05867846, 0.102755, 0.1641231, 0.2668137, 0.4392686, 0.7269765, 1.206516", \
            "0.02312531, 0.03192895, 0.0403483, 0.05965219, 0.1032686, 0.1644058, 0.2669835, 0.4392746, 0.7269795, 1.206519", \
            "0.02476612, 0.03366945, 0.04187205, 0.06067333, 0.1037972, 0.1646875, 0.2671425, 0.4393913, 0.726977, 1.206518", \
            "0.02781555, 0.03697453, 0.0449195, 0.06285285, 0.104893, 0.1653299, 0.2674837, 0.4396296, 0.7269816, 1.206517", \
            "0.03064137, 0.04008086, 0.04787824, 0.06506428, 0.1060289, 0.1659704, 0.2678727, 0.4398724, 0.7271492, 1.206518", \
            "0.03329661, 0.04300993, 0.05076383, 0.06733092, 0.1072812, 0.1665993, 0.2682921, 0.4401156, 0.7273227, 1.206518", \
            "0.03578084, 0.04574742, 0.05356342, 0.0696021, 0.1085878, 0.1672707, 0.2686954, 0.4403903, 0.7274918, 1.20659", \
            "0.03815976, 0.04836934, 0.05621537, 0.07191709, 0.1099396, 0.1679893, 0.2690531, 0.4406599, 0.7276682, 1.206711", \
            "0.04045255, 0.0508474, 0.05882315, 0.07423098, 0.111332, 0.1687616, 0.269438, 0.4409366, 0.7278517, 1.206834", \
            "0.0447708, 0.05549119, 0.06374289, 0.07874966, 0.1142602, 0.1704188, 0.2702606, 0.4415229, 0.7282283, 1.207076", \
            "0.0488246, 0.05985626, 0.06840717, 0.0833231, 0.1174247, 0.1722394, 0.2711881, 0.4420414, 0.7286256, 1.207318", \
            "0.05268001, 0.06390749, 0.07280666, 0.08771799, 0.1206779, 0.1742432, 0.2722222, 0.442618, 0.729054, 1.207576", \
            "0.05988746, 0.07150376, 0.0809614, 0.09620443, 0.1274282, 0.1786361, 0.2746319, 0.443944, 0.7299528, 1.208127", \
            "0.06660646, 0.07845826, 0.0884411, 0.1041873, 0.1343709, 0.1834869, 0.2774599, 0.4455579, 0.7309613, 1.208779", \
            "0.07293592, 0.08496916, 0.09538572, 0.1117746, 0.1413769, 0.1886827, 0.2806693, 0.4474462, 0.7321783, 1.209566", \
            "0.07892943, 0.09113409, 0.101989, 0.1189623, 0.148405, 0.1941019, 0.2841765, 0.4495986, 0.733622, 1.210433");
        }
        cell_fall ("delay_template_26x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.718575, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.05171655, 0.0637337, 0.07231971, 0.08691589, 0.1134944, 0.1481257, 0.2049133, 0.2997108, 0.4575351, 0.72047", \
            "0.05988447, 0.07184895, 0.08042452, 0.09506545, 0.1216725, 0.1562415, 0.2130344, 0.3078396, 0.4656674, 0.728604", \
            "0.06821393, 0.08011962, 0.08868739, 0.1033556, 0.1300611, 0.1647092, 0.221522, 0.3163387, 0.474175, 0.737117", \
            "0.07648996, 0.08834184, 0.09690601, 0.1115903, 0.1383399, 0.1730187, 0.2298453, 0.324674, 0.4825174, 0.7454642", \
            "0.0844024, 0.09628829, 0.1048597, 0.1195582, 0.146316, 0.1809983, 0.2378335, 0.3326736, 0.4905262, 0.753477", \
            "0.09140713, 0.1037087, 0.1123302, 0.1270514, 0.1538318, 0.1885183, 0.2453682, 0.3402118, 0.4980656, 0.7610214", \
            "0.09777942, 0.1104849, 0.1192969, 0.1340858, 0.1608777, 0.1955701, 0.2524147, 0.3472582, 0.5051126, 0.7680698", \
            "0.1036421, 0.1167109, 0.125687, 0.1406653, 0.1674781, 0.2021693, 0.2589915, 0.3538297, 0.5116841, 0.7746376", \
            "0.1090826, 0.1225055, 0.1316243, 0.1467804, 0.1736864, 0.2083484, 0.2651523, 0.3599762, 0.5178212, 0.7807732", \
            "0.1189789, 0.1330856, 0.1424911, 0.1578833, 0.1850923, 0.2197447, 0.2764796, 0.37126, 0.5290818, 0.7920197", \
            "0.1277968, 0.1425447, 0.1522378, 0.1678727, 0.1952075, 0.2300511, 0.2867021, 0.3814203, 0.5392066, 0.8021214", \
            "0.1357741, 0.1511193, 0.1610999, 0.1769855, 0.2044412, 0.2393673, 0.2960693, 0.3907061, 0.5484438, 0.8113317", \
            "0.143078, 0.1589833, 0.1692476, 0.1853892, 0.212975, 0.2478877, 0.3047385, 0.39929, 0.5569683, 0.8198234", \
            "0.1561513, 0.1730579, 0.18388, 0.200544, 0.2284111, 0.2633307, 0.3202312, 0.4148455, 0.5723869, 0.8351582", \
            "0.1676324, 0.1854109, 0.1967731, 0.2139653, 0.2421514, 0.2770962, 0.333909, 0.4287219, 0.586114, 0.8487862", \
            "0.1779217, 0.1964758, 0.2083452, 0.2260695, 0.2545946, 0.289587, 0.3463304, 0.4411132, 0.5985751, 0.861134", \
            "0.1872802, 0.2065152, 0.2188736, 0.237128, 0.2660205, 0.3010783, 0.3577582, 0.4524486, 0.6100481, 0.8724859", \
            "0.1958753, 0.2157295, 0.2285449, 0.2473301, 0.276606, 0.311748, 0.3683778, 0.4629818, 0.6207088, 0.8830281", \
            "0.2038498, 0.224261, 0.23751, 0.2568214, 0.2865011, 0.3217469, 0.3783398, 0.4728622, 0.630544, 0.8929144", \
            "0.2182835, 0.2396845, 0.2537429, 0.2740659, 0.3046073, 0.3401172, 0.3966777, 0.4910529, 0.6485756, 0.9111203", \
            "0.2311235, 0.2533762, 0.2681739, 0.2894743, 0.3209156, 0.3567652, 0.4133447, 0.5076036, 0.6649857, 0.9276756", \
            "0.2427218, 0.2657079, 0.2811912, 0.3034294, 0.3357997, 0.3720501, 0.4287092, 0.5228866, 0.680146, 0.9427035", \
            "0.2630817, 0.2873172, 0.3039879, 0.3279942, 0.362249, 0.3994522, 0.4564309, 0.5505706, 0.7076606, 0.9699853", \
            "0.2806015, 0.3058548, 0.3235618, 0.349187, 0.3853199, 0.4236141, 0.4810889, 0.5753585, 0.7324065, 0.9945572", \
            "0.2960129, 0.3221379, 0.3407484, 0.367855, 0.4058265, 0.4453027, 0.5034119, 0.5979395, 0.7551017, 1.01716", \
            "0.3097715, 0.3366482, 0.3560793, 0.3845511, 0.4243109, 0.465024, 0.5238752, 0.6187582, 0.7761735, 1.038257");
        }
        fall_transition ("delay_template_26x10") {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.718575, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.01275295, 0.02150304, 0.02964801, 0.04599116, 0.0793948, 0.1250763, 0.201368, 0.3294852, 0.5431443, 0.8992825", \
            "0.0127568, 0.0215254, 0.02967677, 0.04599305, 0.0793979, 0.1250817, 0.2013894, 0.3295058, 0.5431563, 0.8992874", \
            "0.01277505, 0.02157917, 0.02972736, 0.04602843, 0.07940105, 0.1251124, 0.2013835, 0.3294994, 0.5431486, 0.899291", \
            "0.01292584, 0.02170227, 0.0298173, 0.04607719, 0.07941475, 0.1250919, 0.2013912, 0.3295063, 0.5431563, 0.8992869", \
            "0.01377201, 0.02204884, 0.03003595, 0.04617997, 0.07948043, 0.1251172, 0.201382, 0.3295014, 0.5431541, 0.8992899", \
            "0.01498502, 0.02284897, 0.03053752, 0.04641333, 0.07955409, 0.1251579, 0.2013976, 0.3295048, 0.5431531, 0.8992906", \
            "0.01605753, 0.02386311, 0.03133727, 0.04688508, 0.07974026, 0.1252074, 0.201405, 0.3295058, 0.5431539, 0.8992903", \
            "0.01711355, 0.02486447, 0.03223431, 0.04751479, 0.07998452, 0.1252728, 0.2014087, 0.3295042, 0.5431553, 0.8992892", \
            "0.01813548, 0.0258132, 0.03311443, 0.04820092, 0.08039849, 0.1254291, 0.2014385, 0.329508, 0.5431551, 0.8992896", \
            "0.02010092, 0.02767941, 0.0347466, 0.04960209, 0.08126048, 0.1259496, 0.2015592, 0.3295092, 0.5431513, 0.8992909", \
            "0.02195495, 0.02949532, 0.0363792, 0.05087514, 0.08225275, 0.126517, 0.201894, 0.3295365, 0.543156, 0.8992887", \
            "0.02370964, 0.03125039, 0.03796848, 0.05214116, 0.08316454, 0.1271406, 0.2022613, 0.3296868, 0.5431502, 0.899291", \
            "0.02537631, 0.03295751, 0.03954661, 0.05338051, 0.08396754, 0.1277755, 0.2026417, 0.3299496, 0.5431606, 0.8992903", \
            "0.02850266, 0.03619309, 0.04258653, 0.0559098, 0.08566531, 0.1289856, 0.2034299, 0.3304522, 0.5433848, 0.8992897", \
            "0.03138365, 0.03923527, 0.04550983, 0.05836804, 0.08733727, 0.1300604, 0.2042655, 0.330954, 0.5437614, 0.899295", \
            "0.03406977, 0.04206216, 0.04832255, 0.06081293, 0.08900814, 0.1311107, 0.2049893, 0.3314623, 0.5441246, 0.8994641", \
            "0.03659028, 0.04477006, 0.05100861, 0.06320476, 0.09072652, 0.1322219, 0.2055949, 0.3319925, 0.5444715, 0.8997513", \
            "0.03899731, 0.04731569, 0.05359942, 0.06557296, 0.092417, 0.1333471, 0.2062424, 0.3325295, 0.5448235, 0.9000183", \
            "0.04130659, 0.04975967, 0.05611632, 0.06790009, 0.09418617, 0.1345121, 0.2069065, 0.3329787, 0.545177, 0.9002746", \
            "0.04564725, 0.05433928, 0.06086958, 0.07240624, 0.09766245, 0.1368868, 0.2083025, 0.3337398, 0.545887, 0.9007688", \
            "0.04969185, 0.05860232, 0.06532155, 0.07680215, 0.1012471, 0.1394003, 0.2098095, 0.3345519, 0.5466237, 0.9012577", \
            "0.05353562, 0.06266226, 0.06955272, 0.08106578, 0.1048411, 0.1420215, 0.2114362, 0.3354538, 0.5471856, 0.9017483", \
            "0.06072323, 0.0701148, 0.07747498, 0.08919265, 0.1120216, 0.1475094, 0.2150442, 0.3375551, 0.5483664, 0.9027888", \
            "0.06735718, 0.07702033, 0.08479013, 0.09685748, 0.1191115, 0.1532607, 0.2190374, 0.3400532, 0.5498521, 0.9038089", \
            "0.0736234, 0.08342502, 0.0916041, 0.1041343, 0.1261193, 0.1591282, 0.2233559, 0.3429114, 0.5516641, 0.9048555", \
            "0.07954506, 0.08955267, 0.09803646, 0.1109953, 0.1330061, 0.1651031, 0.2278656, 0.3460724, 0.5537948, 0.9061581");
        }
      }
    }
  }
}
