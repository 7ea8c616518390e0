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
  lu_table_template ("delay_template_11x12") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("delay_template_11x13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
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
      capacitance : 0.002483711;
      rise_capacitance : 0.002484072;
      fall_capacitance : 0.00248335;
    }
    pin ("B") {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.002414978;
      rise_capacitance : 0.002426444;
      fall_capacitance : 0.002403511;
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.166636;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.02875554, 0.03211156, 0.0353885, 0.04382832, 0.05207551, 0.07338372, 0.094451, 0.1495821, 0.2045507, 0.3490975, 0.4935658, 0.8738802, 1.254162", \
            "0.03378206, 0.03711303, 0.04040571, 0.04889883, 0.05720981, 0.07863864, 0.09986814, 0.1552102, 0.2102846, 0.3549534, 0.4994739, 0.8798425, 1.260145", \
            "0.0471394, 0.05032444, 0.05350281, 0.06185251, 0.07013208, 0.0916774, 0.1129815, 0.1686108, 0.2238585, 0.3687555, 0.5133796, 0.893866, 1.274217", \
            "0.06124921, 0.06531878, 0.0690651, 0.07767736, 0.08582786, 0.1072456, 0.1285429, 0.1842518, 0.2396036, 0.3846833, 0.5294051, 0.9100076, 1.290409", \
            "0.07308098, 0.07795433, 0.08242867, 0.09283885, 0.1018918, 0.1231486, 0.1443595, 0.2000309, 0.2554206, 0.4006102, 0.545405, 0.926106, 1.306553", \
            "0.09596577, 0.1024398, 0.1083696, 0.1221032, 0.1339488, 0.1598566, 0.1814506, 0.2368545, 0.2921866, 0.437445, 0.5823364, 0.9632006, 1.343732", \
            "0.1152795, 0.1231157, 0.1302893, 0.1468932, 0.1611716, 0.1922619, 0.2177539, 0.2740889, 0.3292824, 0.4744584, 0.6193727, 1.000327, 1.38092", \
            "0.1528096, 0.1631891, 0.1727216, 0.1948288, 0.2138714, 0.2551438, 0.2887736, 0.3588505, 0.4155465, 0.5603085, 0.7051114, 1.086076, 1.466735", \
            "0.1850861, 0.1974636, 0.2088792, 0.2354695, 0.2584358, 0.3083449, 0.3489592, 0.433176, 0.4999141, 0.6466796, 0.7912583, 1.17205, 1.552691", \
            "0.2499266, 0.2658166, 0.2805358, 0.3151131, 0.3452733, 0.4113679, 0.465408, 0.5773513, 0.6654383, 0.8447168, 0.9908515, 1.370914, 1.751308", \
            "0.3078845, 0.3264292, 0.3436688, 0.3843693, 0.4201012, 0.4990532, 0.5640813, 0.6993175, 0.8057091, 1.02106, 1.189192, 1.570509, 1.950487");
        }
        rise_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.02395012, 0.02823534, 0.032528, 0.04379539, 0.05507356, 0.08475947, 0.1144439, 0.1926185, 0.2707883, 0.476625, 0.682461, 1.224446, 1.76643", \
            "0.02394997, 0.02824251, 0.03251633, 0.04380603, 0.05510275, 0.0848115, 0.1144845, 0.1926391, 0.2707979, 0.4766321, 0.6824678, 1.224448, 1.766433", \
            "0.02629692, 0.02987212, 0.03359875, 0.04399389, 0.05510234, 0.08479513, 0.114507, 0.1926494, 0.2708052, 0.4766389, 0.6824718, 1.224452, 1.766435", \
            "0.03328367, 0.03607155, 0.03910293, 0.04792049, 0.05754887, 0.08509714, 0.1145204, 0.1926647, 0.2708204, 0.476643, 0.6824725, 1.224451, 1.766433", \
            "0.04051034, 0.04382973, 0.04668554, 0.05413095, 0.06264835, 0.08782387, 0.1153074, 0.192648, 0.2708163, 0.4766344, 0.682469, 1.224452, 1.766435", \
            "0.05437539, 0.05846682, 0.06230082, 0.07128793, 0.07920009, 0.09983026, 0.123602, 0.1942322, 0.2708159, 0.476634, 0.6824703, 1.224452, 1.766435", \
            "0.06664185, 0.07151104, 0.07597878, 0.08637308, 0.09564654, 0.1162693, 0.137001, 0.2013145, 0.2731624, 0.4766371, 0.6824718, 1.224452, 1.766435", \
            "0.09044908, 0.09700976, 0.1029498, 0.1166596, 0.1284145, 0.1543122, 0.1762187, 0.2300865, 0.2925388, 0.4795536, 0.6824682, 1.224452, 1.766435", \
            "0.110458, 0.118465, 0.1257712, 0.1425114, 0.1567661, 0.1875859, 0.2130338, 0.2683968, 0.3232284, 0.4944822, 0.6860363, 1.224452, 1.766435", \
            "0.1490223, 0.159745, 0.1695828, 0.1923389, 0.2117371, 0.2531957, 0.2865389, 0.3562305, 0.4133158, 0.5573911, 0.7256814, 1.227487, 1.766435", \
            "0.1822373, 0.1949411, 0.2067199, 0.2341979, 0.2578982, 0.3087819, 0.3495038, 0.432986, 0.499458, 0.6425802, 0.7917549, 1.25488, 1.769386");
        }
        cell_fall ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.02235223, 0.02468309, 0.02697682, 0.03290604, 0.03876759, 0.05407697, 0.06930043, 0.1092651, 0.1491756, 0.2542029, 0.359205, 0.635659, 0.9121028", \
            "0.0262871, 0.02866095, 0.03100083, 0.03704174, 0.04297802, 0.05835218, 0.07356163, 0.1136011, 0.153548, 0.258612, 0.3636293, 0.640099, 0.9165488", \
            "0.03512261, 0.03806459, 0.04078886, 0.04712447, 0.05309316, 0.06860935, 0.08394871, 0.1240672, 0.164075, 0.2692142, 0.3742632, 0.6507664, 0.9272296", \
            "0.04164672, 0.04545226, 0.04897402, 0.05723489, 0.06447337, 0.08067201, 0.09602979, 0.1362204, 0.1762682, 0.2814649, 0.3865412, 0.6630759, 0.9395517", \
            "0.04619814, 0.05072741, 0.05490882, 0.06472107, 0.07329895, 0.09232262, 0.1082671, 0.1484415, 0.1884942, 0.293714, 0.3988059, 0.6753606, 0.9518458", \
            "0.05274709, 0.05864961, 0.06410404, 0.07686205, 0.08800517, 0.1126198, 0.133094, 0.1768953, 0.2168638, 0.3220331, 0.4271215, 0.7036852, 0.9801771", \
            "0.05618642, 0.06323456, 0.06973565, 0.08496397, 0.09823671, 0.1275309, 0.1518357, 0.203459, 0.2454954, 0.3504938, 0.4555281, 0.7320501, 1.008531", \
            "0.05806853, 0.06724635, 0.07572223, 0.09559372, 0.1129316, 0.1511138, 0.1827232, 0.2495321, 0.30337, 0.416615, 0.5213702, 0.7976272, 1.074017", \
            "0.05532745, 0.06623145, 0.07631834, 0.09998611, 0.1206381, 0.166174, 0.203848, 0.2833416, 0.347195, 0.4799067, 0.5876895, 0.8634771, 1.139689", \
            "0.04032133, 0.05437125, 0.06738935, 0.09798675, 0.1247747, 0.1840207, 0.2331345, 0.3367336, 0.4197269, 0.591214, 0.7274626, 1.01625, 1.291771", \
            "0.01876691, 0.03531792, 0.05066367, 0.08680326, 0.1184989, 0.1887922, 0.2472214, 0.3706727, 0.4695847, 0.6735252, 0.8349348, 1.167671, 1.444775");
        }
        fall_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.01724362, 0.02017219, 0.02310326, 0.03082423, 0.03852031, 0.05876843, 0.07901184, 0.1323278, 0.1856382, 0.3260132, 0.4663867, 0.8360046, 1.205622", \
            "0.0172448, 0.0201493, 0.02309341, 0.03081452, 0.03852321, 0.05880675, 0.07906166, 0.1323589, 0.1856647, 0.3260236, 0.4663976, 0.8360116, 1.205627", \
            "0.02251923, 0.02460695, 0.02682563, 0.03314435, 0.03990651, 0.05896395, 0.07909588, 0.1323847, 0.1856944, 0.3260341, 0.4664088, 0.8360175, 1.205628", \
            "0.02876531, 0.03155259, 0.03418636, 0.04033002, 0.04595382, 0.06254169, 0.08072827, 0.1324113, 0.1856987, 0.3260462, 0.4664044, 0.8360176, 1.20563", \
            "0.03445405, 0.03754499, 0.04046955, 0.04750332, 0.0539057, 0.06887418, 0.08535443, 0.1336631, 0.1856773, 0.3260465, 0.466411, 0.8360126, 1.205631", \
            "0.04624732, 0.05007067, 0.05359078, 0.06203004, 0.06952374, 0.08690438, 0.1019311, 0.1436374, 0.190577, 0.3260462, 0.4664038, 0.8360177, 1.20563", \
            "0.05660763, 0.06112109, 0.06526835, 0.07500071, 0.08352841, 0.1030875, 0.1199706, 0.1592783, 0.2018786, 0.3287408, 0.4664103, 0.836017, 1.205629", \
            "0.07731225, 0.08313725, 0.08848581, 0.1009454, 0.1117945, 0.135853, 0.1562506, 0.2015061, 0.2406307, 0.3509457, 0.4758702, 0.8360181, 1.205629", \
            "0.09533465, 0.1022811, 0.1086414, 0.123448, 0.1362884, 0.164551, 0.18814, 0.2395793, 0.283129, 0.3861441, 0.5001186, 0.8395096, 1.205628", \
            "0.1315162, 0.1405451, 0.1488312, 0.1681306, 0.1848614, 0.2214757, 0.2516841, 0.3160039, 0.368915, 0.4845931, 0.5858495, 0.8837789, 1.219868", \
            "0.1636873, 0.1743529, 0.184184, 0.2071203, 0.2270384, 0.2706932, 0.3066228, 0.3824246, 0.4438751, 0.5753571, 0.6859062, 0.9587478, 1.267857");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.02875554, 0.03211156, 0.0353885, 0.04382832, 0.05207551, 0.07338372, 0.094451, 0.1495821, 0.2045507, 0.3490975, 0.4935658, 0.8738802, 1.254162", \
            "0.03378206, 0.03711303, 0.04040571, 0.04889883, 0.05720981, 0.07863864, 0.09986814, 0.1552102, 0.2102846, 0.3549534, 0.4994739, 0.8798425, 1.260145", \
            "0.0471394, 0.05032444, 0.05350281, 0.06185251, 0.07013208, 0.0916774, 0.1129815, 0.1686108, 0.2238585, 0.3687555, 0.5133796, 0.893866, 1.274217", \
            "0.06124921, 0.06531878, 0.0690651, 0.07767736, 0.08582786, 0.1072456, 0.1285429, 0.1842518, 0.2396036, 0.3846833, 0.5294051, 0.9100076, 1.290409", \
            "0.07308098, 0.07795433, 0.08242867, 0.09283885, 0.1018918, 0.1231486, 0.1443595, 0.2000309, 0.2554206, 0.4006102, 0.545405, 0.926106, 1.306553", \
            "0.09596577, 0.1024398, 0.1083696, 0.1221032, 0.1339488, 0.1598566, 0.1814506, 0.2368545, 0.2921866, 0.437445, 0.5823364, 0.9632006, 1.343732", \
            "0.1152795, 0.1231157, 0.1302893, 0.1468932, 0.1611716, 0.1922619, 0.2177539, 0.2740889, 0.3292824, 0.4744584, 0.6193727, 1.000327, 1.38092", \
            "0.1528096, 0.1631891, 0.1727216, 0.1948288, 0.2138714, 0.2551438, 0.2887736, 0.3588505, 0.4155465, 0.5603085, 0.7051114, 1.086076, 1.466735", \
            "0.1850861, 0.1974636, 0.2088792, 0.2354695, 0.2584358, 0.3083449, 0.3489592, 0.433176, 0.4999141, 0.6466796, 0.7912583, 1.17205, 1.552691", \
            "0.2499266, 0.2658166, 0.2805358, 0.3151131, 0.3452733, 0.4113679, 0.465408, 0.5773513, 0.6654383, 0.8447168, 0.9908515, 1.370914, 1.751308", \
            "0.3078845, 0.3264292, 0.3436688, 0.3843693, 0.4201012, 0.4990532, 0.5640813, 0.6993175, 0.8057091, 1.02106, 1.189192, 1.570509, 1.950487");
        }
        rise_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.02395012, 0.02823534, 0.032528, 0.04379539, 0.05507356, 0.08475947, 0.1144439, 0.1926185, 0.2707883, 0.476625, 0.682461, 1.224446, 1.76643", \
            "0.02394997, 0.02824251, 0.03251633, 0.04380603, 0.05510275, 0.0848115, 0.1144845, 0.1926391, 0.2707979, 0.4766321, 0.6824678, 1.224448, 1.766433", \
            "0.02629692, 0.02987212, 0.03359875, 0.04399389, 0.05510234, 0.08479513, 0.114507, 0.1926494, 0.2708052, 0.4766389, 0.6824718, 1.224452, 1.766435", \
            "0.03328367, 0.03607155, 0.03910293, 0.04792049, 0.05754887, 0.08509714, 0.1145204, 0.1926647, 0.2708204, 0.476643, 0.6824725, 1.224451, 1.766433", \
            "0.04051034, 0.04382973, 0.04668554, 0.05413095, 0.06264835, 0.08782387, 0.1153074, 0.192648, 0.2708163, 0.4766344, 0.682469, 1.224452, 1.766435", \
            "0.05437539, 0.05846682, 0.06230082, 0.07128793, 0.07920009, 0.09983026, 0.123602, 0.1942322, 0.2708159, 0.476634, 0.6824703, 1.224452, 1.766435", \
            "0.06664185, 0.07151104, 0.07597878, 0.08637308, 0.09564654, 0.1162693, 0.137001, 0.2013145, 0.2731624, 0.4766371, 0.6824718, 1.224452, 1.766435", \
            "0.09044908, 0.09700976, 0.1029498, 0.1166596, 0.1284145, 0.1543122, 0.1762187, 0.2300865, 0.2925388, 0.4795536, 0.6824682, 1.224452, 1.766435", \
            "0.110458, 0.118465, 0.1257712, 0.1425114, 0.1567661, 0.1875859, 0.2130338, 0.2683968, 0.3232284, 0.4944822, 0.6860363, 1.224452, 1.766435", \
            "0.1490223, 0.159745, 0.1695828, 0.1923389, 0.2117371, 0.2531957, 0.2865389, 0.3562305, 0.4133158, 0.5573911, 0.7256814, 1.227487, 1.766435", \
            "0.1822373, 0.1949411, 0.2067199, 0.2341979, 0.2578982, 0.3087819, 0.3495038, 0.432986, 0.499458, 0.6425802, 0.7917549, 1.25488, 1.769386");
        }
        cell_fall ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.02235223, 0.02468309, 0.02697682, 0.03290604, 0.03876759, 0.05407697, 0.06930043, 0.1092651, 0.1491756, 0.2542029, 0.359205, 0.635659, 0.9121028", \
            "0.0262871, 0.02866095, 0.03100083, 0.03704174, 0.04297802, 0.05835218, 0.07356163, 0.1136011, 0.153548, 0.258612, 0.3636293, 0.640099, 0.9165488", \
            "0.03512261, 0.03806459, 0.04078886, 0.04712447, 0.05309316, 0.06860935, 0.08394871, 0.1240672, 0.164075, 0.2692142, 0.3742632, 0.6507664, 0.9272296", \
            "0.04164672, 0.04545226, 0.04897402, 0.05723489, 0.06447337, 0.08067201, 0.09602979, 0.1362204, 0.1762682, 0.2814649, 0.3865412, 0.6630759, 0.9395517", \
            "0.04619814, 0.05072741, 0.05490882, 0.06472107, 0.07329895, 0.09232262, 0.1082671, 0.1484415, 0.1884942, 0.293714, 0.3988059, 0.6753606, 0.9518458", \
            "0.05274709, 0.05864961, 0.06410404, 0.07686205, 0.08800517, 0.1126198, 0.133094, 0.1768953, 0.2168638, 0.3220331, 0.4271215, 0.7036852, 0.9801771", \
            "0.05618642, 0.06323456, 0.06973565, 0.08496397, 0.09823671, 0.1275309, 0.1518357, 0.203459, 0.2454954, 0.3504938, 0.4555281, 0.7320501, 1.008531", \
            "0.05806853, 0.06724635, 0.07572223, 0.09559372, 0.1129316, 0.1511138, 0.1827232, 0.2495321, 0.30337, 0.416615, 0.5213702, 0.7976272, 1.074017", \
            "0.05532745, 0.06623145, 0.07631834, 0.09998611, 0.1206381, 0.166174, 0.203848, 0.2833416, 0.347195, 0.4799067, 0.5876895, 0.8634771, 1.139689", \
            "0.04032133, 0.05437125, 0.06738935, 0.09798675, 0.1247747, 0.1840207, 0.2331345, 0.3367336, 0.4197269, 0.591214, 0.7274626, 1.01625, 1.291771", \
            "0.01876691, 0.03531792, 0.05066367, 0.08680326, 0.1184989, 0.1887922, 0.2472214, 0.3706727, 0.4695847, 0.6735252, 0.8349348, 1.167671, 1.444775");
        }
        fall_transition ("delay_template_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.01724362, 0.02017219, 0.02310326, 0.03082423, 0.03852031, 0.05876843, 0.07901184, 0.1323278, 0.1856382, 0.3260132, 0.4663867, 0.8360046, 1.205622", \
            "0.0172448, 0.0201493, 0.02309341, 0.03081452, 0.03852321, 0.05880675, 0.07906166, 0.1323589, 0.1856647, 0.3260236, 0.4663976, 0.8360116, 1.205627", \
            "0.02251923, 0.02460695, 0.02682563, 0.03314435, 0.03990651, 0.05896395, 0.07909588, 0.1323847, 0.1856944, 0.3260341, 0.4664088, 0.8360175, 1.205628", \
            "0.02876531, 0.03155259, 0.03418636, 0.04033002, 0.04595382, 0.06254169, 0.08072827, 0.1324113, 0.1856987, 0.3260462, 0.4664044, 0.8360176, 1.20563", \
            "0.03445405, 0.03754499, 0.04046955, 0.04750332, 0.0539057, 0.06887418, 0.08535443, 0.1336631, 0.1856773, 0.3260465, 0.466411, 0.8360126, 1.205631", \
            "0.04624732, 0.05007067, 0.05359078, 0.06203004, 0.06952374, 0.08690438, 0.1019311, 0.1436374, 0.190577, 0.3260462, 0.4664038, 0.8360177, 1.20563", \
            "0.05660763, 0.06112109, 0.06526835, 0.07500071, 0.08352841, 0.1030875, 0.1199706, 0.1592783, 0.2018786, 0.3287408, 0.4664103, 0.836017, 1.205629", \
            "0.07731225, 0.08313725, 0.08848581, 0.1009454, 0.1117945, 0.135853, 0.1562506, 0.2015061, 0.2406307, 0.3509457, 0.4758702, 0.8360181, 1.205629", \
            "0.09533465, 0.1022811, 0.1086414, 0.123448, 0.1362884, 0.164551, 0.18814, 0.2395793, 0.283129, 0.3861441, 0.5001186, 0.8395096, 1.205628", \
            "0.1315162, 0.1405451, 0.1488312, 0.1681306, 0.1848614, 0.2214757, 0.2516841, 0.3160039, 0.368915, 0.4845931, 0.5858495, 0.8837789, 1.219868", \
            "0.1636873, 0.1743529, 0.184184, 0.2071203, 0.2270384, 0.2706932, 0.3066228, 0.3824246, 0.4438751, 0.5753571, 0.6859062, 0.9587478, 1.267857");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.03766249, 0.04084465, 0.04399671, 0.05219776, 0.06030808, 0.0814572, 0.102468, 0.1575598, 0.212528, 0.3570941, 0.5015789, 1.262214", \
            "0.04303195, 0.04624302, 0.04941662, 0.05765104, 0.06576736, 0.08694294, 0.1080238, 0.1632093, 0.2182246, 0.3628421, 0.5073498, 1.268018", \
            "0.05641432, 0.05961419, 0.06278644, 0.07105747, 0.07923128, 0.1004944, 0.1216242, 0.176951, 0.2320466, 0.3767704, 0.521326, 1.282069", \
            "0.07246143, 0.07565573, 0.07878805, 0.08698833, 0.09513678, 0.1164044, 0.1375535, 0.1929359, 0.2480824, 0.39289, 0.5374887, 1.298308", \
            "0.08682254, 0.09070522, 0.0943605, 0.103184, 0.1112767, 0.1324801, 0.1536016, 0.2089703, 0.2641343, 0.4089918, 0.5536236, 1.314505", \
            "0.1147144, 0.1198355, 0.1246402, 0.1361641, 0.1464844, 0.1699143, 0.1909318, 0.2461595, 0.3012896, 0.4461654, 0.5908344, 1.351818", \
            "0.1383288, 0.1444905, 0.1502965, 0.1641834, 0.1765502, 0.2045421, 0.2282407, 0.2835883, 0.338631, 0.4834394, 0.6281041, 1.389134", \
            "0.184031, 0.1921942, 0.1998934, 0.2183703, 0.2348182, 0.2718468, 0.3029759, 0.3695308, 0.4251817, 0.5696822, 0.7142407, 1.475214", \
            "0.2228949, 0.2327064, 0.2419665, 0.2642274, 0.2841017, 0.3288294, 0.3663632, 0.4462194, 0.5106985, 0.6562753, 0.8006487, 1.561395", \
            "0.2995369, 0.3123018, 0.3243744, 0.3535712, 0.3798031, 0.4391346, 0.4890529, 0.5950469, 0.6800203, 0.8552892, 1.00057, 1.760405", \
            "0.3666577, 0.3816734, 0.3959249, 0.430525, 0.461771, 0.5328688, 0.5929929, 0.7210087, 0.8235707, 1.033954, 1.199688, 1.959855");
        }
        rise_transition ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.03168558, 0.03597324, 0.04028598, 0.05158947, 0.0629053, 0.09266928, 0.1224153, 0.2007121, 0.2789687, 0.4849545, 0.6908864, 1.775106", \
            "0.03168767, 0.03599733, 0.04030139, 0.0516255, 0.06294329, 0.09271704, 0.1224397, 0.2007301, 0.2789882, 0.4849646, 0.690892, 1.775108", \
            "0.03225863, 0.03630349, 0.04042389, 0.05163094, 0.06294986, 0.09275969, 0.1224958, 0.2007518, 0.2789879, 0.484969, 0.690898, 1.775111", \
            "0.03671866, 0.04021964, 0.04384681, 0.05375241, 0.0641192, 0.09277094, 0.1224882, 0.2007558, 0.2790021, 0.4849721, 0.6908974, 1.775109", \
            "0.04334245, 0.04636553, 0.04953241, 0.05843506, 0.06786402, 0.09457948, 0.1228425, 0.2007402, 0.2789934, 0.4849662, 0.6908969, 1.775111", \
            "0.05761898, 0.06149282, 0.06521607, 0.0740252, 0.0818358, 0.1045662, 0.1295773, 0.2017859, 0.2789856, 0.4849691, 0.6908982, 1.775111", \
            "0.07022639, 0.07481151, 0.07901575, 0.08925147, 0.09831265, 0.119216, 0.1415373, 0.2079347, 0.2807554, 0.4849713, 0.6908988, 1.77511", \
            "0.09529059, 0.1013444, 0.1069017, 0.1199563, 0.1313475, 0.1569383, 0.1788166, 0.2346736, 0.2985826, 0.4873916, 0.6908984, 1.775111", \
            "0.1164968, 0.1238429, 0.1306827, 0.1465048, 0.1602072, 0.190429, 0.2156872, 0.2712413, 0.3278514, 0.5014224, 0.694008, 1.77511", \
            "0.1570557, 0.167098, 0.1763597, 0.1979317, 0.2165133, 0.256799, 0.2896366, 0.3589215, 0.4159628, 0.5623706, 0.7322017, 1.77511", \
            "0.1909104, 0.2031628, 0.2144801, 0.2409101, 0.2637713, 0.3132204, 0.353198, 0.4359099, 0.502191, 0.6458964, 0.7969162, 1.777805");
        }
        cell_fall ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.02630075, 0.02858799, 0.03084715, 0.03671751, 0.04254342, 0.05780374, 0.07300307, 0.11294, 0.1528392, 0.2578543, 0.3628517, 0.9157428", \
            "0.03034912, 0.03268527, 0.03499027, 0.04096892, 0.04686012, 0.06217591, 0.07735371, 0.1173459, 0.1572728, 0.2623153, 0.3673237, 0.9202311", \
            "0.03841097, 0.04104477, 0.04357705, 0.04977074, 0.05574076, 0.07123344, 0.0865672, 0.1266686, 0.1666512, 0.2717604, 0.3767968, 0.9297455", \
            "0.0452973, 0.04841352, 0.05136121, 0.0585732, 0.06525825, 0.08138564, 0.09681142, 0.13706, 0.1771116, 0.2823046, 0.3873771, 0.9403795", \
            "0.05057715, 0.05421774, 0.05762921, 0.06582884, 0.07326823, 0.09090003, 0.1069678, 0.1473688, 0.187497, 0.2927841, 0.3978984, 0.9509651", \
            "0.05883841, 0.06361786, 0.06806614, 0.07858949, 0.08791089, 0.1090932, 0.1276161, 0.1709167, 0.211268, 0.3168203, 0.422052, 0.9753004", \
            "0.06379391, 0.06958317, 0.07495417, 0.08761419, 0.09874446, 0.1236122, 0.1447454, 0.1923922, 0.2348138, 0.3407271, 0.4461062, 0.9995837", \
            "0.06841234, 0.0762097, 0.08342471, 0.1003579, 0.1151382, 0.14781, 0.1749781, 0.2333583, 0.2824682, 0.3953591, 0.5012108, 1.055407", \
            "0.06762933, 0.07715861, 0.08596001, 0.1065661, 0.1245187, 0.163991, 0.1965971, 0.2656154, 0.3219301, 0.4460597, 0.5558415, 1.111037", \
            "0.05554613, 0.06838829, 0.08022815, 0.1079215, 0.1319889, 0.1847241, 0.228059, 0.3188188, 0.3913536, 0.5431041, 0.6694099, 1.238549", \
            "0.03604225, 0.05155006, 0.06587333, 0.0993678, 0.1284884, 0.192308, 0.2446997, 0.354129, 0.4410698, 0.6201151, 0.7641204, 1.365051");
        }
        fall_transition ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0172508, 0.02017759, 0.0231094, 0.03081484, 0.03851321, 0.05876805, 0.07901539, 0.1323272, 0.1856366, 0.326013, 0.466387, 1.205622", \
            "0.01728077, 0.02018743, 0.02311721, 0.03082171, 0.03851897, 0.05880227, 0.07906323, 0.1323606, 0.1856659, 0.3260242, 0.4663969, 1.205627", \
            "0.01974217, 0.02226139, 0.02487564, 0.03196205, 0.03922648, 0.05889538, 0.07907696, 0.1324141, 0.1856936, 0.3260479, 0.4664089, 1.205631", \
            "0.024227, 0.02682234, 0.02937989, 0.03592637, 0.04245144, 0.06088728, 0.08011597, 0.13241, 0.1856987, 0.3260415, 0.4664038, 1.205629", \
            "0.02871974, 0.03139886, 0.03402292, 0.04073459, 0.04730351, 0.06442534, 0.08269417, 0.1333013, 0.185714, 0.3260408, 0.4664112, 1.20563", \
            "0.03860149, 0.04162886, 0.04455686, 0.05179161, 0.05866195, 0.07593923, 0.09269882, 0.1390645, 0.1888365, 0.3260814, 0.4664042, 1.20563", \
            "0.04770063, 0.05110615, 0.05437299, 0.06235563, 0.06975247, 0.08772602, 0.1047726, 0.1485433, 0.1954494, 0.3281639, 0.4664547, 1.205631", \
            "0.0666706, 0.07087956, 0.07484305, 0.08447706, 0.09316975, 0.1135376, 0.1318867, 0.1766901, 0.2199722, 0.341364, 0.4728468, 1.20563", \
            "0.0838625, 0.08873053, 0.09331399, 0.104337, 0.1143006, 0.1371616, 0.1573288, 0.2046313, 0.248718, 0.3632078, 0.4873144, 1.20563", \
            "0.1197364, 0.1257443, 0.1314061, 0.1451808, 0.1575484, 0.1857783, 0.2101005, 0.2647073, 0.3127648, 0.4290604, 0.5418661, 1.216228", \
            "0.152148, 0.159048, 0.1656247, 0.1816124, 0.1960569, 0.2289885, 0.2571227, 0.3191093, 0.3721228, 0.4949078, 0.6093576, 1.245135");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.03766249, 0.04084465, 0.04399671, 0.05219776, 0.06030808, 0.0814572, 0.102468, 0.1575598, 0.212528, 0.3570941, 0.5015789, 1.262214", \
            "0.04303195, 0.04624302, 0.04941662, 0.05765104, 0.06576736, 0.08694294, 0.1080238, 0.1632093, 0.2182246, 0.3628421, 0.5073498, 1.268018", \
            "0.05641432, 0.05961419, 0.06278644, 0.07105747, 0.07923128, 0.1004944, 0.1216242, 0.176951, 0.2320466, 0.3767704, 0.521326, 1.282069", \
            "0.07246143, 0.07565573, 0.07878805, 0.08698833, 0.09513678, 0.1164044, 0.1375535, 0.1929359, 0.2480824, 0.39289, 0.5374887, 1.298308", \
            "0.08682254, 0.09070522, 0.0943605, 0.103184, 0.1112767, 0.1324801, 0.1536016, 0.2089703, 0.2641343, 0.4089918, 0.5536236, 1.314505", \
            "0.1147144, 0.1198355, 0.1246402, 0.1361641, 0.1464844, 0.1699143, 0.1909318, 0.2461595, 0.3012896, 0.4461654, 0.5908344, 1.351818", \
            "0.1383288, 0.1444905, 0.1502965, 0.1641834, 0.1765502, 0.2045421, 0.2282407, 0.2835883, 0.338631, 0.4834394, 0.6281041, 1.389134", \
            "0.184031, 0.1921942, 0.1998934, 0.2183703, 0.2348182, 0.2718468, 0.3029759, 0.3695308, 0.4251817, 0.5696822, 0.7142407, 1.475214", \
            "0.2228949, 0.2327064, 0.2419665, 0.2642274, 0.2841017, 0.3288294, 0.3663632, 0.4462194, 0.5106985, 0.6562753, 0.8006487, 1.561395", \
            "0.2995369, 0.3123018, 0.3243744, 0.3535712, 0.3798031, 0.4391346, 0.4890529, 0.5950469, 0.6800203, 0.8552892, 1.00057, 1.760405", \
            "0.3666577, 0.3816734, 0.3959249, 0.430525, 0.461771, 0.5328688, 0.5929929, 0.7210087, 0.8235707, 1.033954, 1.199688, 1.959855");
        }
        rise_transition ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.03168558, 0.03597324, 0.04028598, 0.05158947, 0.0629053, 0.09266928, 0.1224153, 0.2007121, 0.2789687, 0.4849545, 0.6908864, 1.775106", \
            "0.03168767, 0.03599733, 0.04030139, 0.0516255, 0.06294329, 0.09271704, 0.1224397, 0.2007301, 0.2789882, 0.4849646, 0.690892, 1.775108", \
            "0.03225863, 0.03630349, 0.04042389, 0.05163094, 0.06294986, 0.09275969, 0.1224958, 0.2007518, 0.2789879, 0.484969, 0.690898, 1.775111", \
            "0.03671866, 0.04021964, 0.04384681, 0.05375241, 0.0641192, 0.09277094, 0.1224882, 0.2007558, 0.2790021, 0.4849721, 0.6908974, 1.775109", \
            "0.04334245, 0.04636553, 0.04953241, 0.05843506, 0.06786402, 0.09457948, 0.1228425, 0.2007402, 0.2789934, 0.4849662, 0.6908969, 1.775111", \
            "0.05761898, 0.06149282, 0.06521607, 0.0740252, 0.0818358, 0.1045662, 0.1295773, 0.2017859, 0.2789856, 0.4849691, 0.6908982, 1.775111", \
            "0.07022639, 0.07481151, 0.07901575, 0.08925147, 0.09831265, 0.119216, 0.1415373, 0.2079347, 0.2807554, 0.4849713, 0.6908988, 1.77511", \
            "0.09529059, 0.1013444, 0.1069017, 0.1199563, 0.1313475, 0.1569383, 0.1788166, 0.2346736, 0.2985826, 0.4873916, 0.6908984, 1.775111", \
            "0.1164968, 0.1238429, 0.1306827, 0.1465048, 0.1602072, 0.190429, 0.2156872, 0.2712413, 0.3278514, 0.5014224, 0.694008, 1.77511", \
            "0.1570557, 0.167098, 0.1763597, 0.1979317, 0.2165133, 0.256799, 0.2896366, 0.3589215, 0.4159628, 0.5623706, 0.7322017, 1.77511", \
            "0.1909104, 0.2031628, 0.2144801, 0.2409101, 0.2637713, 0.3132204, 0.353198, 0.4359099, 0.502191, 0.6458964, 0.7969162, 1.777805");
        }
        cell_fall ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.02630075, 0.02858799, 0.03084715, 0.03671751, 0.04254342, 0.05780374, 0.07300307, 0.11294, 0.1528392, 0.2578543, 0.3628517, 0.9157428", \
            "0.03034912, 0.03268527, 0.03499027, 0.04096892, 0.04686012, 0.06217591, 0.07735371, 0.1173459, 0.1572728, 0.2623153, 0.3673237, 0.9202311", \
            "0.03841097, 0.04104477, 0.04357705, 0.04977074, 0.05574076, 0.07123344, 0.0865672, 0.1266686, 0.1666512, 0.2717604, 0.3767968, 0.9297455", \
            "0.0452973, 0.04841352, 0.05136121, 0.0585732, 0.06525825, 0.08138564, 0.09681142, 0.13706, 0.1771116, 0.2823046, 0.3873771, 0.9403795", \
            "0.05057715, 0.05421774, 0.05762921, 0.06582884, 0.07326823, 0.09090003, 0.1069678, 0.1473688, 0.187497, 0.2927841, 0.3978984, 0.9509651", \
            "0.05883841, 0.06361786, 0.06806614, 0.07858949, 0.08791089, 0.1090932, 0.1276161, 0.1709167, 0.211268, 0.3168203, 0.422052, 0.9753004", \
            "0.06379391, 0.06958317, 0.07495417, 0.08761419, 0.09874446, 0.1236122, 0.1447454, 0.1923922, 0.2348138, 0.3407271, 0.4461062, 0.9995837", \
            "0.06841234, 0.0762097, 0.08342471, 0.1003579, 0.1151382, 0.14781, 0.1749781, 0.2333583, 0.2824682, 0.3953591, 0.5012108, 1.055407", \
            "0.06762933, 0.07715861, 0.08596001, 0.1065661, 0.1245187, 0.163991, 0.1965971, 0.2656154, 0.3219301, 0.4460597, 0.5558415, 1.111037", \
            "0.05554613, 0.06838829, 0.08022815, 0.1079215, 0.1319889, 0.1847241, 0.228059, 0.3188188, 0.3913536, 0.5431041, 0.6694099, 1.238549", \
            "0.03604225, 0.05155006, 0.06587333, 0.0993678, 0.1284884, 0.192308, 0.2446997, 0.354129, 0.4410698, 0.6201151, 0.7641204, 1.365051");
        }
        fall_transition ("delay_template_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0172508, 0.02017759, 0.0231094, 0.03081484, 0.03851321, 0.05876805, 0.07901539, 0.1323272, 0.1856366, 0.326013, 0.466387, 1.205622", \
            "0.01728077, 0.02018743, 0.02311721, 0.03082171, 0.03851897, 0.05880227, 0.07906323, 0.1323606, 0.1856659, 0.3260242, 0.4663969, 1.205627", \
            "0.01974217, 0.02226139, 0.02487564, 0.03196205, 0.03922648, 0.05889538, 0.07907696, 0.1324141, 0.1856936, 0.3260479, 0.4664089, 1.205631", \
            "0.024227, 0.02682234, 0.02937989, 0.03592637, 0.04245144, 0.06088728, 0.08011597, 0.13241, 0.1856987, 0.3260415, 0.4664038, 1.205629", \
            "0.02871974, 0.03139886, 0.03402292, 0.04073459, 0.04730351, 0.06442534, 0.08269417, 0.1333013, 0.185714, 0.3260408, 0.4664112, 1.20563", \
            "0.03860149, 0.04162886, 0.04455686, 0.05179161, 0.05866195, 0.07593923, 0.09269882, 0.1390645, 0.1888365, 0.3260814, 0.4664042, 1.20563", \
            "0.04770063, 0.05110615, 0.05437299, 0.06235563, 0.06975247, 0.08772602, 0.1047726, 0.1485433, 0.1954494, 0.3281639, 0.4664547, 1.205631", \
            "0.0666706, 0.07087956, 0.07484305, 0.08447706, 0.09316975, 0.1135376, 0.1318867, 0.1766901, 0.2199722, 0.341364, 0.4728468, 1.20563", \
            "0.0838625, 0.08873053, 0.09331399, 0.104337, 0.1143006, 0.1371616, 0.1573288, 0.2046313, 0.248718, 0.3632078, 0.4873144, 1.20563", \
            "0.1197364, 0.1257443, 0.1314061, 0.1451808, 0.1575484, 0.1857783, 0.2101005, 0.2647073, 0.3127648, 0.4290604, 0.5418661, 1.216228", \
            "0.152148, 0.159048, 0.1656247, 0.1816124, 0.1960569, 0.2289885, 0.2571227, 0.3191093, 0.3721228, 0.4949078, 0.6093576, 1.245135");
        }
      }
    }
  }
}
