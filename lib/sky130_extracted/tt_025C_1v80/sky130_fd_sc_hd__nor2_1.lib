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
  lu_table_template ("delay_template_11x13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("delay_template_13x17") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
  }
  cell ("sky130_fd_sc_hd__nor2_1") {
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
      capacitance : 0.0024479;
      rise_capacitance : 0.002441406;
      fall_capacitance : 0.002454394;
    }
    pin ("B") {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.002500069;
      rise_capacitance : 0.002499556;
      fall_capacitance : 0.002500583;
    }
    pin ("Y") {
      direction : output;
      function : "(!A&!B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.0860695;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.06382476, 0.06933385, 0.07478734, 0.08747954, 0.1000162, 0.129231, 0.1581898, 0.2260705, 0.2937102, 0.4529302, 0.6119977, 0.986998, 1.361921", \
            "0.06849712, 0.07393978, 0.079357, 0.09204299, 0.1046414, 0.1340534, 0.1631896, 0.2313849, 0.2992219, 0.4586965, 0.6178949, 0.9930413, 1.368032", \
            "0.08101712, 0.08637142, 0.09170415, 0.104221, 0.116669, 0.1459824, 0.1751419, 0.2435184, 0.3115541, 0.4713822, 0.6308001, 1.006224, 1.381354", \
            "0.09494989, 0.1002707, 0.1055673, 0.1180144, 0.130404, 0.1595562, 0.1886135, 0.2569045, 0.3249627, 0.4849349, 0.6444913, 1.020135, 1.39539", \
            "0.1083669, 0.1137816, 0.1190991, 0.1315146, 0.143866, 0.1729253, 0.2019074, 0.2700865, 0.338104, 0.4980946, 0.6577158, 1.033501, 1.408854", \
            "0.1343306, 0.1408381, 0.1471095, 0.1611966, 0.1744031, 0.2035397, 0.2324541, 0.3004946, 0.3684131, 0.5283181, 0.6879635, 1.063905, 1.439403", \
            "0.1569513, 0.1643128, 0.1713455, 0.1869673, 0.2015998, 0.2336056, 0.2629062, 0.3309501, 0.3988326, 0.5586649, 0.7182831, 1.094264, 1.469839", \
            "0.200986, 0.2104181, 0.219318, 0.238679, 0.2563838, 0.2940683, 0.3281977, 0.400973, 0.4690012, 0.6288899, 0.7884893, 1.164464, 1.540101", \
            "0.2378184, 0.2492091, 0.259899, 0.2829536, 0.3037799, 0.3472277, 0.3857482, 0.4662368, 0.5387522, 0.6991686, 0.8588656, 1.23489, 1.610551", \
            "0.3096113, 0.324632, 0.3387238, 0.3690699, 0.3963247, 0.4523305, 0.5007557, 0.5984065, 0.6833354, 0.8597708, 1.020981, 1.397504, 1.773311", \
            "0.3738491, 0.391508, 0.4081201, 0.4440082, 0.4763388, 0.5428778, 0.6001928, 0.7141467, 0.8110855, 1.007468, 1.180958, 1.560051, 1.936202");
        }
        rise_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.05180246, 0.05888099, 0.06596909, 0.08265662, 0.0993318, 0.1386299, 0.1778997, 0.2704759, 0.3630268, 0.5812758, 0.7995079, 1.314205, 1.828894", \
            "0.05182479, 0.05890067, 0.06600345, 0.08268087, 0.09937763, 0.1386522, 0.1779224, 0.2704934, 0.3630388, 0.5812823, 0.7995128, 1.314209, 1.828896", \
            "0.05186838, 0.05894084, 0.06601766, 0.08271327, 0.09940752, 0.1386949, 0.1779453, 0.27051, 0.3630549, 0.5812928, 0.7995207, 1.314213, 1.828899", \
            "0.05260718, 0.05941925, 0.06630687, 0.08279757, 0.09944053, 0.1386899, 0.1779486, 0.270512, 0.3630544, 0.5812933, 0.7995209, 1.314213, 1.828899", \
            "0.05560791, 0.06207554, 0.06859942, 0.08422703, 0.1001196, 0.138756, 0.1779486, 0.2705126, 0.3630519, 0.5812933, 0.7995208, 1.314213, 1.828899", \
            "0.06542891, 0.07123629, 0.07707624, 0.0914515, 0.1062872, 0.1424875, 0.1797631, 0.2705251, 0.3630419, 0.5812891, 0.7995185, 1.314212, 1.828898", \
            "0.07467316, 0.08108486, 0.08736629, 0.1017593, 0.1153323, 0.1494134, 0.1851233, 0.2727352, 0.3631842, 0.5812887, 0.7995174, 1.31421, 1.828897", \
            "0.09626231, 0.1030141, 0.1096474, 0.1247554, 0.1393827, 0.1728179, 0.2048905, 0.2859184, 0.3715041, 0.582217, 0.7995206, 1.314213, 1.828899", \
            "0.1170159, 0.1243018, 0.1313147, 0.1472773, 0.1625586, 0.196948, 0.2300635, 0.3062378, 0.3870093, 0.5896933, 0.8012353, 1.314213, 1.828899", \
            "0.1602143, 0.168742, 0.176944, 0.1952797, 0.212513, 0.2502816, 0.2855865, 0.3642812, 0.4401012, 0.6247584, 0.8234565, 1.317494, 1.828899", \
            "0.1972087, 0.2069086, 0.2162614, 0.2371478, 0.2566281, 0.2986381, 0.3370579, 0.4202373, 0.4984304, 0.676109, 0.8625687, 1.33626, 1.833715");
        }
        cell_fall ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.01809753, 0.01937791, 0.02063084, 0.02350641, 0.02630348, 0.0327187, 0.03902161, 0.05367756, 0.06818488, 0.1021886, 0.1360761, 0.2158506, 0.2955453", \
            "0.0230221, 0.02426512, 0.02549381, 0.02834061, 0.03113084, 0.0375595, 0.04385759, 0.05845388, 0.07287043, 0.106876, 0.1407644, 0.2205399, 0.3002354", \
            "0.03325687, 0.03485597, 0.03636228, 0.03965306, 0.04264494, 0.04901393, 0.05527104, 0.06988789, 0.08436122, 0.1183059, 0.1521937, 0.2319692, 0.3116642", \
            "0.04101809, 0.04309491, 0.0450606, 0.04933829, 0.05323423, 0.06135625, 0.06845422, 0.08318673, 0.09763904, 0.1315886, 0.1654662, 0.2452315, 0.3249221", \
            "0.04665594, 0.0491413, 0.05149125, 0.05660392, 0.06126571, 0.07096281, 0.07942766, 0.09639027, 0.1110031, 0.1448987, 0.1787537, 0.2584932, 0.3381724", \
            "0.05542232, 0.05867821, 0.06175294, 0.06848291, 0.07460066, 0.08735883, 0.09846002, 0.1206373, 0.1393107, 0.175761, 0.2095019, 0.2891276, 0.3687558", \
            "0.06083445, 0.06474444, 0.06843587, 0.07648829, 0.0838406, 0.0991561, 0.1124853, 0.1390665, 0.1614014, 0.2046996, 0.2404367, 0.319874, 0.3994183", \
            "0.06660679, 0.07174079, 0.07658474, 0.08721073, 0.09690853, 0.1171404, 0.1347645, 0.1698424, 0.1992166, 0.255923, 0.3024354, 0.3911799, 0.4704189", \
            "0.06703156, 0.07318422, 0.07903554, 0.09179306, 0.1034591, 0.1278059, 0.1490124, 0.1912197, 0.226521, 0.2945517, 0.3501822, 0.455927, 0.5418502", \
            "0.05742536, 0.06552464, 0.07321273, 0.09008165, 0.1054968, 0.1376857, 0.1657454, 0.2216135, 0.2683107, 0.3581367, 0.4313575, 0.5698896, 0.6818566", \
            "0.03947569, 0.04918328, 0.05842484, 0.07866363, 0.09718576, 0.1358874, 0.1696532, 0.2369423, 0.2932023, 0.4013477, 0.4893801, 0.6555633, 0.7894715");
        }
        fall_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.01328691, 0.01476795, 0.01623118, 0.01964251, 0.02303588, 0.03101151, 0.03894889, 0.05770682, 0.07649251, 0.1208638, 0.1652653, 0.2700078, 0.3747511", \
            "0.01332927, 0.01470804, 0.01610227, 0.01944485, 0.02285819, 0.03092663, 0.03892612, 0.0577503, 0.07655164, 0.1209099, 0.1652997, 0.2700248, 0.3747693", \
            "0.01847925, 0.01967107, 0.02076338, 0.02329157, 0.02599015, 0.03277372, 0.03993081, 0.05782088, 0.07655605, 0.1209275, 0.165338, 0.2700518, 0.3747825", \
            "0.02443643, 0.02595508, 0.02738138, 0.03049682, 0.03333066, 0.03920442, 0.04527975, 0.06102498, 0.0780158, 0.1209385, 0.1653364, 0.2700525, 0.3747841", \
            "0.02974321, 0.03150839, 0.03317841, 0.03681383, 0.04011828, 0.04697066, 0.05299962, 0.06688229, 0.08234217, 0.1224037, 0.1653676, 0.2700511, 0.3747843", \
            "0.0404531, 0.04276245, 0.04494234, 0.04959459, 0.05380467, 0.06249539, 0.06999975, 0.08520432, 0.09833224, 0.1326813, 0.1710912, 0.2702643, 0.3747814", \
            "0.0499073, 0.05269341, 0.05527759, 0.06083815, 0.06581088, 0.07606686, 0.08490981, 0.1025296, 0.1174603, 0.1485588, 0.1830733, 0.2750308, 0.3751771", \
            "0.06900498, 0.07268672, 0.07611034, 0.08343923, 0.08997369, 0.1032594, 0.1146446, 0.1370704, 0.1558607, 0.1926344, 0.2234947, 0.3014111, 0.3904554", \
            "0.08583002, 0.09028955, 0.09445507, 0.1033082, 0.1111427, 0.1270813, 0.1406211, 0.1672071, 0.1893267, 0.2322578, 0.2679381, 0.3402653, 0.4198117", \
            "0.1198058, 0.1258214, 0.1314172, 0.1432863, 0.1537875, 0.1749703, 0.192845, 0.2275715, 0.2561891, 0.3111083, 0.3562483, 0.4434316, 0.5160281", \
            "0.1498359, 0.1572247, 0.1640764, 0.178579, 0.1913954, 0.2170984, 0.2386947, 0.2804272, 0.3146127, 0.3797726, 0.4329679, 0.5348955, 0.6189691");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.06382476, 0.06933385, 0.07478734, 0.08747954, 0.1000162, 0.129231, 0.1581898, 0.2260705, 0.2937102, 0.4529302, 0.6119977, 0.986998, 1.361921", \
            "0.06849712, 0.07393978, 0.079357, 0.09204299, 0.1046414, 0.1340534, 0.1631896, 0.2313849, 0.2992219, 0.4586965, 0.6178949, 0.9930413, 1.368032", \
            "0.08101712, 0.08637142, 0.09170415, 0.104221, 0.116669, 0.1459824, 0.1751419, 0.2435184, 0.3115541, 0.4713822, 0.6308001, 1.006224, 1.381354", \
            "0.09494989, 0.1002707, 0.1055673, 0.1180144, 0.130404, 0.1595562, 0.1886135, 0.2569045, 0.3249627, 0.4849349, 0.6444913, 1.020135, 1.39539", \
            "0.1083669, 0.1137816, 0.1190991, 0.1315146, 0.143866, 0.1729253, 0.2019074, 0.2700865, 0.338104, 0.4980946, 0.6577158, 1.033501, 1.408854", \
            "0.1343306, 0.1408381, 0.1471095, 0.1611966, 0.1744031, 0.2035397, 0.2324541, 0.3004946, 0.3684131, 0.5283181, 0.6879635, 1.063905, 1.439403", \
            "0.1569513, 0.1643128, 0.1713455, 0.1869673, 0.2015998, 0.2336056, 0.2629062, 0.3309501, 0.3988326, 0.5586649, 0.7182831, 1.094264, 1.469839", \
            "0.200986, 0.2104181, 0.219318, 0.238679, 0.2563838, 0.2940683, 0.3281977, 0.400973, 0.4690012, 0.6288899, 0.7884893, 1.164464, 1.540101", \
            "0.2378184, 0.2492091, 0.259899, 0.2829536, 0.3037799, 0.3472277, 0.3857482, 0.4662368, 0.5387522, 0.6991686, 0.8588656, 1.23489, 1.610551", \
            "0.3096113, 0.324632, 0.3387238, 0.3690699, 0.3963247, 0.4523305, 0.5007557, 0.5984065, 0.6833354, 0.8597708, 1.020981, 1.397504, 1.773311", \
            "0.3738491, 0.391508, 0.4081201, 0.4440082, 0.4763388, 0.5428778, 0.6001928, 0.7141467, 0.8110855, 1.007468, 1.180958, 1.560051, 1.936202");
        }
        rise_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.05180246, 0.05888099, 0.06596909, 0.08265662, 0.0993318, 0.1386299, 0.1778997, 0.2704759, 0.3630268, 0.5812758, 0.7995079, 1.314205, 1.828894", \
            "0.05182479, 0.05890067, 0.06600345, 0.08268087, 0.09937763, 0.1386522, 0.1779224, 0.2704934, 0.3630388, 0.5812823, 0.7995128, 1.314209, 1.828896", \
            "0.05186838, 0.05894084, 0.06601766, 0.08271327, 0.09940752, 0.1386949, 0.1779453, 0.27051, 0.3630549, 0.5812928, 0.7995207, 1.314213, 1.828899", \
            "0.05260718, 0.05941925, 0.06630687, 0.08279757, 0.09944053, 0.1386899, 0.1779486, 0.270512, 0.3630544, 0.5812933, 0.7995209, 1.314213, 1.828899", \
            "0.05560791, 0.06207554, 0.06859942, 0.08422703, 0.1001196, 0.138756, 0.1779486, 0.2705126, 0.3630519, 0.5812933, 0.7995208, 1.314213, 1.828899", \
            "0.06542891, 0.07123629, 0.07707624, 0.0914515, 0.1062872, 0.1424875, 0.1797631, 0.2705251, 0.3630419, 0.5812891, 0.7995185, 1.314212, 1.828898", \
            "0.07467316, 0.08108486, 0.08736629, 0.1017593, 0.1153323, 0.1494134, 0.1851233, 0.2727352, 0.3631842, 0.5812887, 0.7995174, 1.31421, 1.828897", \
            "0.09626231, 0.1030141, 0.1096474, 0.1247554, 0.1393827, 0.1728179, 0.2048905, 0.2859184, 0.3715041, 0.582217, 0.7995206, 1.314213, 1.828899", \
            "0.1170159, 0.1243018, 0.1313147, 0.1472773, 0.1625586, 0.196948, 0.2300635, 0.3062378, 0.3870093, 0.5896933, 0.8012353, 1.314213, 1.828899", \
            "0.1602143, 0.168742, 0.176944, 0.1952797, 0.212513, 0.2502816, 0.2855865, 0.3642812, 0.4401012, 0.6247584, 0.8234565, 1.317494, 1.828899", \
            "0.1972087, 0.2069086, 0.2162614, 0.2371478, 0.2566281, 0.2986381, 0.3370579, 0.4202373, 0.4984304, 0.676109, 0.8625687, 1.33626, 1.833715");
        }
        cell_fall ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.01809753, 0.01937791, 0.02063084, 0.02350641, 0.02630348, 0.0327187, 0.03902161, 0.05367756, 0.06818488, 0.1021886, 0.1360761, 0.2158506, 0.2955453", \
            "0.0230221, 0.02426512, 0.02549381, 0.02834061, 0.03113084, 0.0375595, 0.04385759, 0.05845388, 0.07287043, 0.106876, 0.1407644, 0.2205399, 0.3002354", \
            "0.03325687, 0.03485597, 0.03636228, 0.03965306, 0.04264494, 0.04901393, 0.05527104, 0.06988789, 0.08436122, 0.1183059, 0.1521937, 0.2319692, 0.3116642", \
            "0.04101809, 0.04309491, 0.0450606, 0.04933829, 0.05323423, 0.06135625, 0.06845422, 0.08318673, 0.09763904, 0.1315886, 0.1654662, 0.2452315, 0.3249221", \
            "0.04665594, 0.0491413, 0.05149125, 0.05660392, 0.06126571, 0.07096281, 0.07942766, 0.09639027, 0.1110031, 0.1448987, 0.1787537, 0.2584932, 0.3381724", \
            "0.05542232, 0.05867821, 0.06175294, 0.06848291, 0.07460066, 0.08735883, 0.09846002, 0.1206373, 0.1393107, 0.175761, 0.2095019, 0.2891276, 0.3687558", \
            "0.06083445, 0.06474444, 0.06843587, 0.07648829, 0.0838406, 0.0991561, 0.1124853, 0.1390665, 0.1614014, 0.2046996, 0.2404367, 0.319874, 0.3994183", \
            "0.06660679, 0.07174079, 0.07658474, 0.08721073, 0.09690853, 0.1171404, 0.1347645, 0.1698424, 0.1992166, 0.255923, 0.3024354, 0.3911799, 0.4704189", \
            "0.06703156, 0.07318422, 0.07903554, 0.09179306, 0.1034591, 0.1278059, 0.1490124, 0.1912197, 0.226521, 0.2945517, 0.3501822, 0.455927, 0.5418502", \
            "0.05742536, 0.06552464, 0.07321273, 0.09008165, 0.1054968, 0.1376857, 0.1657454, 0.2216135, 0.2683107, 0.3581367, 0.4313575, 0.5698896, 0.6818566", \
            "0.03947569, 0.04918328, 0.05842484, 0.07866363, 0.09718576, 0.1358874, 0.1696532, 0.2369423, 0.2932023, 0.4013477, 0.4893801, 0.6555633, 0.7894715");
        }
        fall_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00083964, 0.00117928, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.01328691, 0.01476795, 0.01623118, 0.01964251, 0.02303588, 0.03101151, 0.03894889, 0.05770682, 0.07649251, 0.1208638, 0.1652653, 0.2700078, 0.3747511", \
            "0.01332927, 0.01470804, 0.01610227, 0.01944485, 0.02285819, 0.03092663, 0.03892612, 0.0577503, 0.07655164, 0.1209099, 0.1652997, 0.2700248, 0.3747693", \
            "0.01847925, 0.01967107, 0.02076338, 0.02329157, 0.02599015, 0.03277372, 0.03993081, 0.05782088, 0.07655605, 0.1209275, 0.165338, 0.2700518, 0.3747825", \
            "0.02443643, 0.02595508, 0.02738138, 0.03049682, 0.03333066, 0.03920442, 0.04527975, 0.06102498, 0.0780158, 0.1209385, 0.1653364, 0.2700525, 0.3747841", \
            "0.02974321, 0.03150839, 0.03317841, 0.03681383, 0.04011828, 0.04697066, 0.05299962, 0.06688229, 0.08234217, 0.1224037, 0.1653676, 0.2700511, 0.3747843", \
            "0.0404531, 0.04276245, 0.04494234, 0.04959459, 0.05380467, 0.06249539, 0.06999975, 0.08520432, 0.09833224, 0.1326813, 0.1710912, 0.2702643, 0.3747814", \
            "0.0499073, 0.05269341, 0.05527759, 0.06083815, 0.06581088, 0.07606686, 0.08490981, 0.1025296, 0.1174603, 0.1485588, 0.1830733, 0.2750308, 0.3751771", \
            "0.06900498, 0.07268672, 0.07611034, 0.08343923, 0.08997369, 0.1032594, 0.1146446, 0.1370704, 0.1558607, 0.1926344, 0.2234947, 0.3014111, 0.3904554", \
            "0.08583002, 0.09028955, 0.09445507, 0.1033082, 0.1111427, 0.1270813, 0.1406211, 0.1672071, 0.1893267, 0.2322578, 0.2679381, 0.3402653, 0.4198117", \
            "0.1198058, 0.1258214, 0.1314172, 0.1432863, 0.1537875, 0.1749703, 0.192845, 0.2275715, 0.2561891, 0.3111083, 0.3562483, 0.4434316, 0.5160281", \
            "0.1498359, 0.1572247, 0.1640764, 0.178579, 0.1913954, 0.2170984, 0.2386947, 0.2804272, 0.3146127, 0.3797726, 0.4329679, 0.5348955, 0.6189691");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.05112936, 0.05396491, 0.05677955, 0.05957188, 0.0623459, 0.06883124, 0.07524715, 0.08792631, 0.102701, 0.1173515, 0.1464297, 0.2144557, 0.2821664, 0.4414639, 0.6005663, 0.975603, 1.350542", \
            "0.05423856, 0.05702362, 0.0597943, 0.06255338, 0.06530088, 0.07173677, 0.0781615, 0.09091984, 0.1058145, 0.1205943, 0.1499101, 0.2183401, 0.2863039, 0.4459305, 0.605199, 0.9804224, 1.355446", \
            "0.06556534, 0.06826645, 0.07096521, 0.07365175, 0.07634269, 0.08266186, 0.08896589, 0.1015004, 0.1162924, 0.1310268, 0.1603565, 0.2290178, 0.2972371, 0.4573113, 0.6168588, 0.9924342, 1.367634", \
            "0.08008981, 0.08271253, 0.08534546, 0.08797769, 0.09061956, 0.09684416, 0.1030693, 0.1154843, 0.1301332, 0.1447564, 0.1739335, 0.2424637, 0.3107001, 0.4709505, 0.630671, 1.006521, 1.381879", \
            "0.09434547, 0.09731912, 0.1001986, 0.1029227, 0.1054834, 0.1115671, 0.1177057, 0.1300186, 0.1445559, 0.1590908, 0.1881292, 0.2564667, 0.3246247, 0.4848745, 0.6446673, 1.020686, 1.396163", \
            "0.1210462, 0.1248576, 0.1285265, 0.1320871, 0.1355401, 0.1433038, 0.1506185, 0.1642177, 0.1787196, 0.1930665, 0.2218344, 0.289762, 0.3576808, 0.5176952, 0.6774623, 1.053619, 1.429253", \
            "0.1434403, 0.1479452, 0.1523009, 0.156515, 0.1605933, 0.1697725, 0.1784145, 0.1943967, 0.2115537, 0.2273323, 0.2561849, 0.3237485, 0.3914337, 0.5511378, 0.7107695, 1.086868, 1.462551", \
            "0.1865609, 0.1923883, 0.1980151, 0.2034589, 0.208735, 0.2205809, 0.2317326, 0.2523418, 0.2743929, 0.2945909, 0.3309486, 0.4032748, 0.4704611, 0.6294381, 0.7886637, 1.164343, 1.539919", \
            "0.2233873, 0.2302343, 0.2368364, 0.24324, 0.2494594, 0.2634481, 0.2766297, 0.3010174, 0.327119, 0.3510286, 0.3939958, 0.4790208, 0.5503902, 0.7086606, 0.8674512, 1.242579, 1.617904", \
            "0.2616525, 0.2694244, 0.2769491, 0.2842522, 0.2913452, 0.3073551, 0.3224688, 0.3504953, 0.3805665, 0.4081431, 0.4577131, 0.5556357, 0.6375245, 0.8006355, 0.9589153, 1.33335, 1.708313", \
            "0.2971957, 0.3057344, 0.31401, 0.3220574, 0.329881, 0.3475682, 0.3643029, 0.3954264, 0.4289038, 0.4596586, 0.5150318, 0.624459, 0.7158092, 0.8930593, 1.050872, 1.424579, 1.799138", \
            "0.3309243, 0.3401211, 0.3490471, 0.3577213, 0.3661727, 0.3853018, 0.4034349, 0.4372334, 0.4736982, 0.5072609, 0.5678105, 0.6876496, 0.7876617, 0.9812079, 1.143191, 1.516158, 1.890286", \
            "0.3633545, 0.3731272, 0.3826213, 0.391855, 0.4008529, 0.4212462, 0.4406074, 0.476774, 0.5158824, 0.5519633, 0.6171843, 0.7465451, 0.854567, 1.063332, 1.235616, 1.608023, 1.981698");
        }
        rise_transition ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.05177203, 0.05532209, 0.05886909, 0.06241217, 0.06595201, 0.07430639, 0.08265355, 0.09933226, 0.1189828, 0.1386291, 0.1778999, 0.2704761, 0.3630268, 0.5812759, 0.7995082, 1.314205, 1.828894", \
            "0.05175095, 0.05530666, 0.05887068, 0.06242902, 0.06598509, 0.07436502, 0.08270955, 0.09935979, 0.1190228, 0.138666, 0.1779264, 0.2704915, 0.3630382, 0.5812838, 0.7995149, 1.314209, 1.828895", \
            "0.0514002, 0.0550141, 0.05863522, 0.06223002, 0.06580433, 0.07425691, 0.0826398, 0.09940827, 0.119067, 0.1387008, 0.1779431, 0.2705067, 0.3630535, 0.5812902, 0.7995188, 1.314212, 1.828899", \
            "0.05480695, 0.05787187, 0.06099368, 0.06416325, 0.06738187, 0.07511257, 0.08299394, 0.09916818, 0.1189738, 0.1386762, 0.1779497, 0.2705097, 0.3630548, 0.5812911, 0.799519, 1.314212, 1.828898", \
            "0.06067484, 0.06341073, 0.06620578, 0.06908505, 0.07197479, 0.07903652, 0.08631454, 0.1013558, 0.1197648, 0.1386942, 0.1779077, 0.2705097, 0.3630548, 0.581291, 0.7995188, 1.314211, 1.828898", \
            "0.07653368, 0.07978006, 0.08276239, 0.08508952, 0.08748144, 0.09329465, 0.09944581, 0.1123071, 0.1284519, 0.1453864, 0.1809221, 0.2704269, 0.3630477, 0.5812853, 0.7995168, 1.314212, 1.828898", \
            "0.0885301, 0.09199789, 0.09541925, 0.09875927, 0.1019638, 0.1092564, 0.116299, 0.1277787, 0.1421458, 0.1573817, 0.1898816, 0.2735862, 0.3631006, 0.5812931, 0.7995207, 1.314213, 1.828899", \
            "0.1133966, 0.1176596, 0.1217296, 0.1257114, 0.1295463, 0.1382003, 0.1464086, 0.1617986, 0.178513, 0.1942136, 0.2219817, 0.2947843, 0.375325, 0.5818868, 0.7995205, 1.314213, 1.828899", \
            "0.1346265, 0.1396215, 0.1444057, 0.1490052, 0.15353, 0.1636166, 0.17308, 0.1906576, 0.2095903, 0.2270993, 0.2592693, 0.3267299, 0.3998937, 0.5923302, 0.8007076, 1.314212, 1.828898", \
            "0.1558579, 0.1616057, 0.1671445, 0.1724926, 0.1776768, 0.1892953, 0.2001977, 0.2202525, 0.2417376, 0.2614726, 0.2972435, 0.3700754, 0.4370328, 0.6153944, 0.8124075, 1.31421, 1.828898", \
            "0.1747587, 0.1811546, 0.1873612, 0.1933538, 0.199154, 0.2121478, 0.2243695, 0.2468329, 0.2707769, 0.292647, 0.3320413, 0.4112738, 0.4795819, 0.6464072, 0.8331819, 1.316557, 1.828899", \
            "0.1921017, 0.1990682, 0.20582, 0.212359, 0.2186897, 0.2329448, 0.2463446, 0.2710188, 0.2972814, 0.3212286, 0.3641754, 0.449616, 0.5229455, 0.6830167, 0.8605617, 1.326556, 1.828885", \
            "0.208343, 0.215809, 0.2230342, 0.2300511, 0.2368612, 0.2522001, 0.2666489, 0.2933358, 0.3217866, 0.3477228, 0.3940924, 0.4856765, 0.5634122, 0.7235392, 0.8929707, 1.342771, 1.832407");
        }
        cell_fall ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.01533774, 0.01592773, 0.01651229, 0.01709113, 0.01766792, 0.01901354, 0.02034581, 0.02298395, 0.02606543, 0.0291257, 0.03521808, 0.04959563, 0.06393769, 0.09772247, 0.1314876, 0.2111028, 0.2907087", \
            "0.02009869, 0.02069689, 0.02129068, 0.02188114, 0.02246762, 0.02383723, 0.02519236, 0.0278716, 0.03099273, 0.03408799, 0.04023234, 0.05459768, 0.06887398, 0.102657, 0.136431, 0.2160592, 0.2956702", \
            "0.02773153, 0.02871459, 0.02965975, 0.03057023, 0.03144986, 0.03341706, 0.03525458, 0.03862817, 0.04221345, 0.04545733, 0.05163193, 0.06607253, 0.08043062, 0.1142006, 0.1479904, 0.2276344, 0.3072533", \
            "0.03286498, 0.03417489, 0.03543394, 0.03664598, 0.03781809, 0.04043491, 0.04288093, 0.04735598, 0.0521016, 0.05641473, 0.06411511, 0.07931873, 0.09367623, 0.1274804, 0.1612714, 0.2409207, 0.3205431", \
            "0.03623489, 0.03781579, 0.03933875, 0.04080012, 0.04221827, 0.04537713, 0.0483305, 0.05374372, 0.0594671, 0.06466646, 0.07392445, 0.0919802, 0.1069943, 0.140767, 0.174541, 0.2541789, 0.3337972", \
            "0.04058235, 0.04267747, 0.04469345, 0.04663642, 0.04851859, 0.05271707, 0.0566421, 0.06383136, 0.07143306, 0.07834021, 0.0905915, 0.1144045, 0.1340091, 0.1715598, 0.2052416, 0.2847827, 0.3643619", \
            "0.04225882, 0.0447858, 0.04722224, 0.04956269, 0.05182154, 0.0568808, 0.06161299, 0.07028818, 0.0794587, 0.0877785, 0.1025662, 0.1312285, 0.1547569, 0.1996041, 0.2361252, 0.3154934, 0.3949964", \
            "0.04083984, 0.04419921, 0.04741241, 0.05051723, 0.05351707, 0.06022737, 0.06649839, 0.07799169, 0.09016334, 0.1011875, 0.1207998, 0.158799, 0.1898801, 0.2488319, 0.2965255, 0.3867074, 0.465935", \
            "0.03522467, 0.03926941, 0.04315667, 0.04690734, 0.05051359, 0.05860123, 0.06616645, 0.08002905, 0.09469609, 0.1079949, 0.1316353, 0.1774136, 0.2148585, 0.2856927, 0.34283, 0.4504214, 0.5372762", \
            "0.02568372, 0.03042184, 0.0349774, 0.0393697, 0.04361552, 0.05309837, 0.06194995, 0.07819607, 0.09537687, 0.1109701, 0.138676, 0.192312, 0.2361599, 0.3190388, 0.3857561, 0.5110024, 0.6117778", \
            "0.01395796, 0.01931478, 0.02446472, 0.02942823, 0.03422297, 0.04494923, 0.0549717, 0.07333917, 0.09279103, 0.1104361, 0.1417788, 0.2024661, 0.2520747, 0.3457761, 0.4211241, 0.5622842, 0.6755952", \
            "0.0006688167, 0.006584703, 0.01227559, 0.01776268, 0.0230642, 0.03492556, 0.04600331, 0.0663191, 0.08783602, 0.1073544, 0.1420305, 0.2091911, 0.2640781, 0.3677156, 0.4509946, 0.6068028, 0.7316492", \
            "-0.01381046, -0.007368073, -0.001184772, 0.00478113, 0.01054848, 0.02345463, 0.0355151, 0.05764218, 0.08106789, 0.1023335, 0.1401016, 0.2132698, 0.2730712, 0.3859658, 0.4766387, 0.6461101, 0.7817213");
        }
        fall_transition ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.00945626, 0.01017355, 0.01089276, 0.0116092, 0.01232779, 0.01402014, 0.01571277, 0.01909875, 0.02309254, 0.02708694, 0.03506296, 0.05388244, 0.07269614, 0.1170854, 0.1614762, 0.2661835, 0.3708912", \
            "0.01028787, 0.01089327, 0.01151255, 0.01214085, 0.01278074, 0.0143114, 0.01588788, 0.01911211, 0.02309217, 0.02708072, 0.03507033, 0.05392023, 0.07276237, 0.1171401, 0.1615163, 0.2662048, 0.3709011", \
            "0.01615012, 0.0168011, 0.01742436, 0.01803248, 0.01861981, 0.01996159, 0.0211763, 0.02354753, 0.02660087, 0.02983137, 0.03671175, 0.05420444, 0.0727526, 0.1171433, 0.1615495, 0.2662266, 0.3709211", \
            "0.02202005, 0.02281981, 0.02359128, 0.0243494, 0.02507491, 0.02673062, 0.0282922, 0.03122027, 0.03438805, 0.0372989, 0.04289954, 0.0579982, 0.0746927, 0.1171718, 0.161549, 0.2662277, 0.3709228", \
            "0.02730033, 0.02824389, 0.02914393, 0.0300317, 0.0308712, 0.03280343, 0.03461542, 0.0379713, 0.04162397, 0.0449769, 0.05109663, 0.06445162, 0.07946617, 0.1189613, 0.1616511, 0.2662269, 0.3709232", \
            "0.03806529, 0.03928925, 0.04046749, 0.04160619, 0.04269557, 0.04514246, 0.04745383, 0.05171329, 0.05629851, 0.06048687, 0.06810401, 0.08338218, 0.09641092, 0.1298747, 0.1678423, 0.2665127, 0.3709206", \
            "0.04760997, 0.04907343, 0.05047807, 0.0518316, 0.05314168, 0.05608454, 0.05880558, 0.06386333, 0.06921225, 0.07416343, 0.08303721, 0.1007367, 0.1156971, 0.1464058, 0.1803005, 0.2716001, 0.3714027", \
            "0.06700175, 0.06893771, 0.07080613, 0.07258767, 0.07431158, 0.07814916, 0.08177691, 0.08833995, 0.09533367, 0.1016539, 0.1130102, 0.1353566, 0.1541221, 0.190904, 0.221754, 0.2986519, 0.3871984", \
            "0.08429172, 0.08664065, 0.08885282, 0.09102959, 0.09308767, 0.09772341, 0.1020439, 0.1099245, 0.1182481, 0.1258062, 0.1392867, 0.1656891, 0.1876993, 0.2305035, 0.2662047, 0.3381548, 0.4170312", \
            "0.1026585, 0.1054114, 0.1080095, 0.1105328, 0.1129569, 0.1183675, 0.1233933, 0.1325731, 0.1422975, 0.1511082, 0.1667636, 0.1973395, 0.2226794, 0.2716836, 0.3122606, 0.3912201, 0.4619845", \
            "0.1198609, 0.1229756, 0.1259385, 0.1287598, 0.1315164, 0.137616, 0.143316, 0.1536802, 0.1646566, 0.1745651, 0.1922153, 0.226555, 0.2549115, 0.3095301, 0.3545467, 0.4416598, 0.5142526", \
            "0.1362526, 0.1396848, 0.1429593, 0.146097, 0.1491284, 0.1558978, 0.1621718, 0.173662, 0.1857677, 0.1967184, 0.2161704, 0.2539689, 0.2851438, 0.3449372, 0.3940537, 0.4887003, 0.5672118", \
            "0.1519968, 0.1557236, 0.1592864, 0.162704, 0.1660144, 0.1733895, 0.1802313, 0.19273, 0.2059152, 0.217831, 0.2389842, 0.2800216, 0.3137955, 0.3784478, 0.4313981, 0.5331109, 0.6171554");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.05112936, 0.05396491, 0.05677955, 0.05957188, 0.0623459, 0.06883124, 0.07524715, 0.08792631, 0.102701, 0.1173515, 0.1464297, 0.2144557, 0.2821664, 0.4414639, 0.6005663, 0.975603, 1.350542", \
            "0.05423856, 0.05702362, 0.0597943, 0.06255338, 0.06530088, 0.07173677, 0.0781615, 0.09091984, 0.1058145, 0.1205943, 0.1499101, 0.2183401, 0.2863039, 0.4459305, 0.605199, 0.9804224, 1.355446", \
            "0.06556534, 0.06826645, 0.07096521, 0.07365175, 0.07634269, 0.08266186, 0.08896589, 0.1015004, 0.1162924, 0.1310268, 0.1603565, 0.2290178, 0.2972371, 0.4573113, 0.6168588, 0.9924342, 1.367634", \
            "0.08008981, 0.08271253, 0.08534546, 0.08797769, 0.09061956, 0.09684416, 0.1030693, 0.1154843, 0.1301332, 0.1447564, 0.1739335, 0.2424637, 0.3107001, 0.4709505, 0.630671, 1.006521, 1.381879", \
            "0.09434547, 0.09731912, 0.1001986, 0.1029227, 0.1054834, 0.1115671, 0.1177057, 0.1300186, 0.1445559, 0.1590908, 0.1881292, 0.2564667, 0.3246247, 0.4848745, 0.6446673, 1.020686, 1.396163", \
            "0.1210462, 0.1248576, 0.1285265, 0.1320871, 0.1355401, 0.1433038, 0.1506185, 0.1642177, 0.1787196, 0.1930665, 0.2218344, 0.289762, 0.3576808, 0.5176952, 0.6774623, 1.053619, 1.429253", \
            "0.1434403, 0.1479452, 0.1523009, 0.156515, 0.1605933, 0.1697725, 0.1784145, 0.1943967, 0.2115537, 0.2273323, 0.2561849, 0.3237485, 0.3914337, 0.5511378, 0.7107695, 1.086868, 1.462551", \
            "0.1865609, 0.1923883, 0.1980151, 0.2034589, 0.208735, 0.2205809, 0.2317326, 0.2523418, 0.2743929, 0.2945909, 0.3309486, 0.4032748, 0.4704611, 0.6294381, 0.7886637, 1.164343, 1.539919", \
            "0.2233873, 0.2302343, 0.2368364, 0.24324, 0.2494594, 0.2634481, 0.2766297, 0.3010174, 0.327119, 0.3510286, 0.3939958, 0.4790208, 0.5503902, 0.7086606, 0.8674512, 1.242579, 1.617904", \
            "0.2616525, 0.2694244, 0.2769491, 0.2842522, 0.2913452, 0.3073551, 0.3224688, 0.3504953, 0.3805665, 0.4081431, 0.4577131, 0.5556357, 0.6375245, 0.8006355, 0.9589153, 1.33335, 1.708313", \
            "0.2971957, 0.3057344, 0.31401, 0.3220574, 0.329881, 0.3475682, 0.3643029, 0.3954264, 0.4289038, 0.4596586, 0.5150318, 0.624459, 0.7158092, 0.8930593, 1.050872, 1.424579, 1.799138", \
            "0.3309243, 0.3401211, 0.3490471, 0.3577213, 0.3661727, 0.3853018, 0.4034349, 0.4372334, 0.4736982, 0.5072609, 0.5678105, 0.6876496, 0.7876617, 0.9812079, 1.143191, 1.516158, 1.890286", \
            "0.3633545, 0.3731272, 0.3826213, 0.391855, 0.4008529, 0.4212462, 0.4406074, 0.476774, 0.5158824, 0.5519633, 0.6171843, 0.7465451, 0.854567, 1.063332, 1.235616, 1.608023, 1.981698");
        }
        rise_transition ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.05177203, 0.05532209, 0.05886909, 0.06241217, 0.06595201, 0.07430639, 0.08265355, 0.09933226, 0.1189828, 0.1386291, 0.1778999, 0.2704761, 0.3630268, 0.5812759, 0.7995082, 1.314205, 1.828894", \
            "0.05175095, 0.05530666, 0.05887068, 0.06242902, 0.06598509, 0.07436502, 0.08270955, 0.09935979, 0.1190228, 0.138666, 0.1779264, 0.2704915, 0.3630382, 0.5812838, 0.7995149, 1.314209, 1.828895", \
            "0.0514002, 0.0550141, 0.05863522, 0.06223002, 0.06580433, 0.07425691, 0.0826398, 0.09940827, 0.119067, 0.1387008, 0.1779431, 0.2705067, 0.3630535, 0.5812902, 0.7995188, 1.314212, 1.828899", \
            "0.05480695, 0.05787187, 0.06099368, 0.06416325, 0.06738187, 0.07511257, 0.08299394, 0.09916818, 0.1189738, 0.1386762, 0.1779497, 0.2705097, 0.3630548, 0.5812911, 0.799519, 1.314212, 1.828898", \
            "0.06067484, 0.06341073, 0.06620578, 0.06908505, 0.07197479, 0.07903652, 0.08631454, 0.1013558, 0.1197648, 0.1386942, 0.1779077, 0.2705097, 0.3630548, 0.581291, 0.7995188, 1.314211, 1.828898", \
            "0.07653368, 0.07978006, 0.08276239, 0.08508952, 0.08748144, 0.09329465, 0.09944581, 0.1123071, 0.1284519, 0.1453864, 0.1809221, 0.2704269, 0.3630477, 0.5812853, 0.7995168, 1.314212, 1.828898", \
            "0.0885301, 0.09199789, 0.09541925, 0.09875927, 0.1019638, 0.1092564, 0.116299, 0.1277787, 0.1421458, 0.1573817, 0.1898816, 0.2735862, 0.3631006, 0.5812931, 0.7995207, 1.314213, 1.828899", \
            "0.1133966, 0.1176596, 0.1217296, 0.1257114, 0.1295463, 0.1382003, 0.1464086, 0.1617986, 0.178513, 0.1942136, 0.2219817, 0.2947843, 0.375325, 0.5818868, 0.7995205, 1.314213, 1.828899", \
            "0.1346265, 0.1396215, 0.1444057, 0.1490052, 0.15353, 0.1636166, 0.17308, 0.1906576, 0.2095903, 0.2270993, 0.2592693, 0.3267299, 0.3998937, 0.5923302, 0.8007076, 1.314212, 1.828898", \
            "0.1558579, 0.1616057, 0.1671445, 0.1724926, 0.1776768, 0.1892953, 0.2001977, 0.2202525, 0.2417376, 0.2614726, 0.2972435, 0.3700754, 0.4370328, 0.6153944, 0.8124075, 1.31421, 1.828898", \
            "0.1747587, 0.1811546, 0.1873612, 0.1933538, 0.199154, 0.2121478, 0.2243695, 0.2468329, 0.2707769, 0.292647, 0.3320413, 0.4112738, 0.4795819, 0.6464072, 0.8331819, 1.316557, 1.828899", \
            "0.1921017, 0.1990682, 0.20582, 0.212359, 0.2186897, 0.2329448, 0.2463446, 0.2710188, 0.2972814, 0.3212286, 0.3641754, 0.449616, 0.5229455, 0.6830167, 0.8605617, 1.326556, 1.828885", \
            "0.208343, 0.215809, 0.2230342, 0.2300511, 0.2368612, 0.2522001, 0.2666489, 0.2933358, 0.3217866, 0.3477228, 0.3940924, 0.4856765, 0.5634122, 0.7235392, 0.8929707, 1.342771, 1.832407");
        }
        cell_fall ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.01533774, 0.01592773, 0.01651229, 0.01709113, 0.01766792, 0.01901354, 0.02034581, 0.02298395, 0.02606543, 0.0291257, 0.03521808, 0.04959563, 0.06393769, 0.09772247, 0.1314876, 0.2111028, 0.2907087", \
            "0.02009869, 0.02069689, 0.02129068, 0.02188114, 0.02246762, 0.02383723, 0.02519236, 0.0278716, 0.03099273, 0.03408799, 0.04023234, 0.05459768, 0.06887398, 0.102657, 0.136431, 0.2160592, 0.2956702", \
            "0.02773153, 0.02871459, 0.02965975, 0.03057023, 0.03144986, 0.03341706, 0.03525458, 0.03862817, 0.04221345, 0.04545733, 0.05163193, 0.06607253, 0.08043062, 0.1142006, 0.1479904, 0.2276344, 0.3072533", \
            "0.03286498, 0.03417489, 0.03543394, 0.03664598, 0.03781809, 0.04043491, 0.04288093, 0.04735598, 0.0521016, 0.05641473, 0.06411511, 0.07931873, 0.09367623, 0.1274804, 0.1612714, 0.2409207, 0.3205431", \
            "0.03623489, 0.03781579, 0.03933875, 0.04080012, 0.04221827, 0.04537713, 0.0483305, 0.05374372, 0.0594671, 0.06466646, 0.07392445, 0.0919802, 0.1069943, 0.140767, 0.174541, 0.2541789, 0.3337972", \
            "0.04058235, 0.04267747, 0.04469345, 0.04663642, 0.04851859, 0.05271707, 0.0566421, 0.06383136, 0.07143306, 0.07834021, 0.0905915, 0.1144045, 0.1340091, 0.1715598, 0.2052416, 0.2847827, 0.3643619", \
            "0.04225882, 0.0447858, 0.04722224, 0.04956269, 0.05182154, 0.0568808, 0.06161299, 0.07028818, 0.0794587, 0.0877785, 0.1025662, 0.1312285, 0.1547569, 0.1996041, 0.2361252, 0.3154934, 0.3949964", \
            "0.04083984, 0.04419921, 0.04741241, 0.05051723, 0.05351707, 0.06022737, 0.06649839, 0.07799169, 0.09016334, 0.1011875, 0.1207998, 0.158799, 0.1898801, 0.2488319, 0.2965255, 0.3867074, 0.465935", \
            "0.03522467, 0.03926941, 0.04315667, 0.04690734, 0.05051359, 0.05860123, 0.06616645, 0.08002905, 0.09469609, 0.1079949, 0.1316353, 0.1774136, 0.2148585, 0.2856927, 0.34283, 0.4504214, 0.5372762", \
            "0.02568372, 0.03042184, 0.0349774, 0.0393697, 0.04361552, 0.05309837, 0.06194995, 0.07819607, 0.09537687, 0.1109701, 0.138676, 0.192312, 0.2361599, 0.3190388, 0.3857561, 0.5110024, 0.6117778", \
            "0.01395796, 0.01931478, 0.02446472, 0.02942823, 0.03422297, 0.04494923, 0.0549717, 0.07333917, 0.09279103, 0.1104361, 0.1417788, 0.2024661, 0.2520747, 0.3457761, 0.4211241, 0.5622842, 0.6755952", \
            "0.0006688167, 0.006584703, 0.01227559, 0.01776268, 0.0230642, 0.03492556, 0.04600331, 0.0663191, 0.08783602, 0.1073544, 0.1420305, 0.2091911, 0.2640781, 0.3677156, 0.4509946, 0.6068028, 0.7316492", \
            "-0.01381046, -0.007368073, -0.001184772, 0.00478113, 0.01054848, 0.02345463, 0.0355151, 0.05764218, 0.08106789, 0.1023335, 0.1401016, 0.2132698, 0.2730712, 0.3859658, 0.4766387, 0.6461101, 0.7817213");
        }
        fall_transition ("delay_template_13x17") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.00066982, 0.00083964, 0.00100946, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.003726072, 0.004670745, 0.00656009, 0.01101624, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
          values ("0.00945626, 0.01017355, 0.01089276, 0.0116092, 0.01232779, 0.01402014, 0.01571277, 0.01909875, 0.02309254, 0.02708694, 0.03506296, 0.05388244, 0.07269614, 0.1170854, 0.1614762, 0.2661835, 0.3708912", \
            "0.01028787, 0.01089327, 0.01151255, 0.01214085, 0.01278074, 0.0143114, 0.01588788, 0.01911211, 0.02309217, 0.02708072, 0.03507033, 0.05392023, 0.07276237, 0.1171401, 0.1615163, 0.2662048, 0.3709011", \
            "0.01615012, 0.0168011, 0.01742436, 0.01803248, 0.01861981, 0.01996159, 0.0211763, 0.02354753, 0.02660087, 0.02983137, 0.03671175, 0.05420444, 0.0727526, 0.1171433, 0.1615495, 0.2662266, 0.3709211", \
            "0.02202005, 0.02281981, 0.02359128, 0.0243494, 0.02507491, 0.02673062, 0.0282922, 0.03122027, 0.03438805, 0.0372989, 0.04289954, 0.0579982, 0.0746927, 0.1171718, 0.161549, 0.2662277, 0.3709228", \
            "0.02730033, 0.02824389, 0.02914393, 0.0300317, 0.0308712, 0.03280343, 0.03461542, 0.0379713, 0.04162397, 0.0449769, 0.05109663, 0.06445162, 0.07946617, 0.1189613, 0.1616511, 0.2662269, 0.3709232", \
            "0.03806529, 0.03928925, 0.04046749, 0.04160619, 0.04269557, 0.04514246, 0.04745383, 0.05171329, 0.05629851, 0.06048687, 0.06810401, 0.08338218, 0.09641092, 0.1298747, 0.1678423, 0.2665127, 0.3709206", \
            "0.04760997, 0.04907343, 0.05047807, 0.0518316, 0.05314168, 0.05608454, 0.05880558, 0.06386333, 0.06921225, 0.07416343, 0.08303721, 0.1007367, 0.1156971, 0.1464058, 0.1803005, 0.2716001, 0.3714027", \
            "0.06700175, 0.06893771, 0.07080613, 0.07258767, 0.07431158, 0.07814916, 0.08177691, 0.08833995, 0.09533367, 0.1016539, 0.1130102, 0.1353566, 0.1541221, 0.190904, 0.221754, 0.2986519, 0.3871984", \
            "0.08429172, 0.08664065, 0.08885282, 0.09102959, 0.09308767, 0.09772341, 0.1020439, 0.1099245, 0.1182481, 0.1258062, 0.1392867, 0.1656891, 0.1876993, 0.2305035, 0.2662047, 0.3381548, 0.4170312", \
            "0.1026585, 0.1054114, 0.1080095, 0.1105328, 0.1129569, 0.1183675, 0.1233933, 0.1325731, 0.1422975, 0.1511082, 0.1667636, 0.1973395, 0.2226794, 0.2716836, 0.3122606, 0.3912201, 0.4619845", \
            "0.1198609, 0.1229756, 0.1259385, 0.1287598, 0.1315164, 0.137616, 0.143316, 0.1536802, 0.1646566, 0.1745651, 0.1922153, 0.226555, 0.2549115, 0.3095301, 0.3545467, 0.4416598, 0.5142526", \
            "0.1362526, 0.1396848, 0.1429593, 0.146097, 0.1491284, 0.1558978, 0.1621718, 0.173662, 0.1857677, 0.1967184, 0.2161704, 0.2539689, 0.2851438, 0.3449372, 0.3940537, 0.4887003, 0.5672118", \
            "0.1519968, 0.1557236, 0.1592864, 0.162704, 0.1660144, 0.1733895, 0.1802313, 0.19273, 0.2059152, 0.217831, 0.2389842, 0.2800216, 0.3137955, 0.3784478, 0.4313981, 0.5331109, 0.6171554");
        }
      }
    }
  }
}
