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
          values ("0.0183719, 0.0190863, 0.01979428, 0.02227564, 0.02469599, 0.02890122, 0.03299356, 0.03701726, 0.04100164, 0.05496539, 0.06870775, 0.0959302, 0.1442053, 0.1923435, 0.2884913, 0.4599979, 0.6314565, 0.9743321", \
            "0.02403579, 0.02469538, 0.02535639, 0.02769457, 0.03001188, 0.03410278, 0.03814181, 0.04214884, 0.04611607, 0.06008289, 0.07392486, 0.101311, 0.1497612, 0.1979998, 0.294253, 0.4658388, 0.6373364, 0.9802748", \
            "0.03091294, 0.03168589, 0.03233619, 0.03457406, 0.0368094, 0.04079252, 0.04475538, 0.04870345, 0.05263925, 0.06656298, 0.08033462, 0.107749, 0.1563238, 0.2046424, 0.3010005, 0.472678, 0.6442201, 0.9871769", \
            "0.03636844, 0.0372853, 0.0381701, 0.0410982, 0.04375003, 0.04773012, 0.05163341, 0.05553681, 0.05943053, 0.07327552, 0.08703752, 0.1144005, 0.1630131, 0.2113835, 0.3078206, 0.4795758, 0.651158, 0.994158", \
            "0.04697138, 0.04818479, 0.04934836, 0.05320131, 0.05666885, 0.06218598, 0.06707994, 0.07152921, 0.07551687, 0.08918722, 0.1028462, 0.1301347, 0.1787279, 0.2271404, 0.3236707, 0.4955461, 0.6672038, 1.010283", \
            "0.05591362, 0.0573795, 0.05879365, 0.06344939, 0.06763624, 0.07427632, 0.08014714, 0.08546488, 0.09035306, 0.1053832, 0.1189573, 0.1461319, 0.1946205, 0.2430205, 0.339573, 0.5115222, 0.6832301, 1.026374", \
            "0.06497001, 0.06670027, 0.06836208, 0.07384562, 0.07877685, 0.08657831, 0.0934628, 0.09968253, 0.1053909, 0.122977, 0.1376879, 0.1647458, 0.2131085, 0.2614545, 0.3579872, 0.5299696, 0.7017167, 1.044918", \
            "0.07315097, 0.07510869, 0.07699781, 0.08322167, 0.08881175, 0.09766858, 0.1054831, 0.1125241, 0.1189894, 0.1388331, 0.1554351, 0.1834795, 0.2317167, 0.279995, 0.3764786, 0.5484596, 0.720228, 1.06347", \
            "0.08782325, 0.0901778, 0.09244604, 0.09994819, 0.1067077, 0.1174252, 0.1268814, 0.1354136, 0.1432292, 0.1671635, 0.1870974, 0.2201635, 0.2691615, 0.317295, 0.4136411, 0.5855548, 0.757327, 1.100612", \
            "0.1030314, 0.1057541, 0.1083839, 0.1171132, 0.1250012, 0.1375519, 0.1486616, 0.1586831, 0.1678778, 0.1960085, 0.2193629, 0.2579601, 0.3125355, 0.3605273, 0.4566883, 0.6284657, 0.8002001, 1.143485", \
            "0.1171108, 0.1201525, 0.1230807, 0.1328413, 0.1417, 0.155832, 0.1683694, 0.1797233, 0.1901398, 0.2220384, 0.2485227, 0.2921732, 0.3535909, 0.4039156, 0.4998935, 0.67151, 0.8431769, 1.186424", \
            "0.1304415, 0.1337538, 0.1369475, 0.147602, 0.1573018, 0.1728363, 0.1866604, 0.1991834, 0.2107079, 0.2460427, 0.2753869, 0.3237343, 0.3915404, 0.4467071, 0.5432174, 0.7146582, 0.8862402, 1.229421", \
            "0.1432351, 0.1467745, 0.1502082, 0.16166, 0.172109, 0.1888904, 0.2038608, 0.2174632, 0.2299989, 0.2684823, 0.300501, 0.3532312, 0.4270555, 0.4869325, 0.5866307, 0.7578909, 0.9293754, 1.272472", \
            "0.171276, 0.1752822, 0.1791786, 0.1922044, 0.2041339, 0.2233808, 0.2406286, 0.256379, 0.2709298, 0.3158682, 0.35341, 0.4153409, 0.5019262, 0.5718629, 0.685688, 0.8577907, 1.029033, 1.371879", \
            "0.1979356, 0.2023483, 0.2066298, 0.2209709, 0.2341292, 0.2554399, 0.2746183, 0.2921843, 0.3084532, 0.3589442, 0.4013262, 0.4714571, 0.5695736, 0.648695, 0.7769633, 0.9579404, 1.128934, 1.471491", \
            "0.2236717, 0.2284227, 0.2330327, 0.2485206, 0.2627598, 0.2858622, 0.3067146, 0.3258578, 0.3436346, 0.3990125, 0.4456993, 0.5232385, 0.6319379, 0.7195642, 0.8612887, 1.058038, 1.229023, 1.571268", \
            "0.2487186, 0.2537747, 0.2586843, 0.2751855, 0.2903862, 0.3150862, 0.3374359, 0.3579811, 0.3770952, 0.4368429, 0.4874287, 0.5717308, 0.6902253, 0.7857919, 0.9401769, 1.153742, 1.329253, 1.671185");
        }
        rise_transition ("delay_template_17x18") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.01175043, 0.01259405, 0.01343855, 0.01644761, 0.01946405, 0.02484016, 0.03022417, 0.03560043, 0.04095711, 0.06013243, 0.07929523, 0.1176321, 0.1860673, 0.2545023, 0.3913709, 0.6356951, 0.8800191, 1.368667", \
            "0.01177893, 0.01260595, 0.01343748, 0.01644904, 0.01946175, 0.02484391, 0.03022589, 0.03559158, 0.0409742, 0.0601598, 0.07932752, 0.1176649, 0.1860957, 0.254515, 0.3913807, 0.6357018, 0.8800232, 1.36867", \
            "0.0143634, 0.01496088, 0.01558042, 0.01793953, 0.02046071, 0.02522855, 0.03024026, 0.0356019, 0.04096415, 0.06017026, 0.07935908, 0.1177013, 0.1861144, 0.2545276, 0.3913922, 0.6357084, 0.8800282, 1.36867", \
            "0.01794155, 0.0183897, 0.018863, 0.02078784, 0.02295175, 0.02718216, 0.03171953, 0.03649115, 0.0414266, 0.06017248, 0.07935497, 0.117667, 0.1861152, 0.2545307, 0.3913929, 0.6357083, 0.8800275, 1.368672", \
            "0.02386081, 0.02469846, 0.02549822, 0.02816189, 0.0306183, 0.03402751, 0.03763161, 0.04161131, 0.04581996, 0.06223655, 0.07998333, 0.1176959, 0.1861124, 0.2545217, 0.3913897, 0.6357078, 0.8800286, 1.368671", \
            "0.02912732, 0.03008049, 0.03100025, 0.03406709, 0.0368422, 0.04134864, 0.04546035, 0.04877686, 0.05237447, 0.0669181, 0.08318879, 0.1184825, 0.1860949, 0.2545357, 0.3913878, 0.6357033, 0.8800258, 1.368673", \
            "0.03466206, 0.03576973, 0.03682618, 0.04035418, 0.04349401, 0.04859821, 0.0531716, 0.0573947, 0.06131789, 0.07413948, 0.08883176, 0.1217013, 0.1862858, 0.254536, 0.3913887, 0.6357042, 0.8800253, 1.368673", \
            "0.03969226, 0.04095959, 0.04214866, 0.04611887, 0.04970757, 0.05535745, 0.06035567, 0.06497509, 0.0693153, 0.08265361, 0.09600431, 0.1265392, 0.1881521, 0.2545409, 0.3913901, 0.6357052, 0.8800246, 1.368673", \
            "0.04869878, 0.05023911, 0.05171536, 0.05656031, 0.06087258, 0.06765479, 0.07361518, 0.07900672, 0.0840178, 0.09965662, 0.1129723, 0.1396259, 0.1958195, 0.2579466, 0.3913927, 0.6357069, 0.8800257, 1.368673", \
            "0.05771978, 0.05957022, 0.06132839, 0.06706647, 0.07221283, 0.08024732, 0.08721366, 0.0935072, 0.09927325, 0.1171064, 0.1322471, 0.1583874, 0.2090557, 0.2667666, 0.3933872, 0.6357084, 0.880028, 1.36867", \
            "0.06585097, 0.06790455, 0.06994218, 0.07652295, 0.08236306, 0.09158516, 0.099604, 0.1067618, 0.1132889, 0.1332158, 0.1499919, 0.1785838, 0.2254896, 0.279211, 0.3995267, 0.6357041, 0.8800257, 1.368673", \
            "0.07334436, 0.07561824, 0.07783668, 0.0851618, 0.09169154, 0.1019571, 0.1109039, 0.1188609, 0.1261457, 0.148215, 0.1666037, 0.1975581, 0.2441502, 0.2942956, 0.4087451, 0.6371892, 0.880027, 1.368673", \
            "0.08036637, 0.08287631, 0.08526315, 0.09321827, 0.1003514, 0.1115899, 0.1214105, 0.1301585, 0.1381777, 0.1623183, 0.18228, 0.2155579, 0.2643313, 0.3113859, 0.420375, 0.6415035, 0.8800258, 1.368673", \
            "0.09543842, 0.09832649, 0.1010312, 0.1102074, 0.1184792, 0.1317225, 0.1433659, 0.1538214, 0.1633254, 0.192051, 0.2155295, 0.254112, 0.3093174, 0.3560299, 0.4540154, 0.6595696, 0.8860989, 1.368672", \
            "0.1095118, 0.112628, 0.1156455, 0.1257342, 0.1350251, 0.149864, 0.1630709, 0.1749868, 0.1858639, 0.218774, 0.2456592, 0.2893799, 0.3508343, 0.4020305, 0.4945351, 0.6860646, 0.9015555, 1.369156", \
            "0.1229036, 0.1262279, 0.1294894, 0.1404059, 0.1504381, 0.1666999, 0.1812363, 0.1944227, 0.2065044, 0.2432727, 0.2733203, 0.3220045, 0.389645, 0.4452044, 0.5395737, 0.7187412, 0.9239599, 1.375634", \
            "0.1358597, 0.1393711, 0.1428071, 0.1544213, 0.1651493, 0.1825865, 0.1982727, 0.2125803, 0.2257529, 0.2660093, 0.2990492, 0.3525146, 0.4262241, 0.4861028, 0.5863981, 0.7561658, 0.9517958, 1.388393");
        }
        cell_fall ("delay_template_17x18") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.01094911, 0.01126033, 0.01156836, 0.01264142, 0.01368154, 0.0154823, 0.0172343, 0.01895576, 0.02065648, 0.02663255, 0.0325337, 0.04432933, 0.0653327, 0.08630787, 0.1282338, 0.2030521, 0.2778617, 0.4274736", \
            "0.01470664, 0.01514164, 0.01556142, 0.01695104, 0.01820365, 0.02013031, 0.02189886, 0.02364219, 0.02536553, 0.03141907, 0.03738278, 0.04919525, 0.07011164, 0.09109419, 0.1330353, 0.2078662, 0.2826803, 0.432297", \
            "0.01726833, 0.01784216, 0.0183943, 0.02022614, 0.02188155, 0.02451092, 0.02683991, 0.02894989, 0.03089174, 0.03701538, 0.04300123, 0.05486006, 0.07586126, 0.09677326, 0.1387254, 0.2135668, 0.288387, 0.4380088", \
            "0.01903188, 0.01971958, 0.02038397, 0.02258261, 0.02456833, 0.02773212, 0.030532, 0.03307021, 0.03540045, 0.04259118, 0.04867571, 0.06054506, 0.08158297, 0.1025304, 0.144499, 0.2193484, 0.2941726, 0.4437983", \
            "0.02151888, 0.02242793, 0.02330125, 0.02620148, 0.0288229, 0.03299184, 0.03668989, 0.04003901, 0.04312061, 0.05259957, 0.06053558, 0.07376811, 0.09479696, 0.1157725, 0.1577462, 0.2326021, 0.3074304, 0.4570608", \
            "0.02274826, 0.02383976, 0.02489405, 0.02838434, 0.03153916, 0.03655499, 0.04099848, 0.04502607, 0.04872743, 0.06012096, 0.069639, 0.08548335, 0.1080974, 0.1290566, 0.1710013, 0.2458439, 0.3206682, 0.4702958", \
            "0.02324047, 0.02451996, 0.02575689, 0.02984446, 0.03353998, 0.03941176, 0.04461121, 0.04931972, 0.05365512, 0.06696564, 0.07809124, 0.09656794, 0.1227657, 0.144442, 0.1863206, 0.261125, 0.3359346, 0.48555", \
            "0.02307085, 0.02452181, 0.02591889, 0.03054627, 0.03472244, 0.04136914, 0.04725135, 0.05256918, 0.05746946, 0.07251512, 0.0850715, 0.1059156, 0.1354069, 0.1595443, 0.2016901, 0.2764328, 0.3512173, 0.5008117", \
            "0.02143278, 0.02318253, 0.02486604, 0.03044802, 0.03547507, 0.04348151, 0.05057184, 0.05697833, 0.06287066, 0.08098279, 0.09608504, 0.1211292, 0.1564746, 0.1852912, 0.2325493, 0.3071484, 0.3818535, 0.5313764", \
            "0.01813732, 0.02018406, 0.02215576, 0.02868422, 0.03458073, 0.04394698, 0.05224374, 0.05975344, 0.06665459, 0.087854, 0.1055367, 0.1348224, 0.1760844, 0.2096504, 0.2645213, 0.3427105, 0.4172784, 0.5666751", \
            "0.0138558, 0.01617248, 0.01839694, 0.0257681, 0.03242149, 0.04301492, 0.05238902, 0.06088085, 0.06867868, 0.09266072, 0.1126479, 0.1457369, 0.1923139, 0.2301517, 0.291884, 0.378238, 0.4528266, 0.6020541", \
            "0.008880424, 0.01143336, 0.01388588, 0.02201834, 0.02936546, 0.04106933, 0.05143434, 0.0608078, 0.06944867, 0.09595465, 0.1180655, 0.1546469, 0.2061049, 0.2478654, 0.3159052, 0.4108727, 0.4884948, 0.637513", \
            "0.003384595, 0.006160452, 0.0088245, 0.01765377, 0.02564089, 0.03835191, 0.04962509, 0.0598355, 0.06923263, 0.09809662, 0.1221747, 0.1620106, 0.2180076, 0.2634244, 0.3373449, 0.4403517, 0.5238983, 0.6730527", \
            "-0.01069785, -0.007480213, -0.004387254, 0.005895753, 0.0151778, 0.02999661, 0.04316114, 0.05507468, 0.06604589, 0.09980283, 0.1279857, 0.1746107, 0.2401291, 0.2932182, 0.3794742, 0.4993443, 0.5962896, 0.7552648", \
            "-0.02616439, -0.02255854, -0.01909306, -0.007564895, 0.002873382, 0.01953625, 0.03434269, 0.04777972, 0.06014969, 0.09823723, 0.1300651, 0.1827698, 0.2568364, 0.3168108, 0.4141687, 0.5492218, 0.658226, 0.8356914", \
            "-0.04258648, -0.03864554, -0.03483614, -0.02219931, -0.01072547, 0.007585441, 0.02388762, 0.03868446, 0.05231218, 0.09433991, 0.1294846, 0.1877237, 0.2696148, 0.33591, 0.4434715, 0.5924809, 0.7125709, 0.9077384", \
            "-0.05971813, -0.05546868, -0.05136192, -0.03770461, -0.02531746, -0.005486595, 0.01217876, 0.02822382, 0.04301683, 0.08864905, 0.1268573, 0.1902239, 0.27937, 0.3515544, 0.4686151, 0.630637, 0.7610645, 0.9727376");
        }
        fall_transition ("delay_template_17x18") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.001142555, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.01865866, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.004668186, 0.005007647, 0.005344187, 0.006555034, 0.007766628, 0.009931376, 0.01209255, 0.0142558, 0.016423, 0.02415388, 0.03188348, 0.04731318, 0.074864, 0.1024189, 0.1575375, 0.2559368, 0.354336, 0.551136", \
            "0.00694436, 0.007242524, 0.007520361, 0.008300624, 0.009174992, 0.01088496, 0.01272457, 0.01465084, 0.01664529, 0.02415208, 0.03188418, 0.04733267, 0.07492797, 0.1024817, 0.1575658, 0.2559572, 0.3543535, 0.5511477", \
            "0.009375217, 0.009743918, 0.01009745, 0.01128134, 0.01236761, 0.01414138, 0.01560678, 0.01716384, 0.01881406, 0.0253184, 0.03234493, 0.04732938, 0.0749132, 0.1025329, 0.1576063, 0.2559777, 0.3543683, 0.5511573", \
            "0.01160048, 0.01203485, 0.01244963, 0.01383154, 0.01509334, 0.01712052, 0.01896478, 0.0206595, 0.02218006, 0.02780925, 0.03415738, 0.04806125, 0.07492537, 0.1025025, 0.1576123, 0.2559738, 0.3543674, 0.5511557", \
            "0.01620835, 0.01676921, 0.01730087, 0.01907788, 0.02068546, 0.02325645, 0.02554924, 0.02766109, 0.02960885, 0.03580232, 0.04113767, 0.05286804, 0.07685209, 0.1028517, 0.157606, 0.2559789, 0.3543641, 0.5511525", \
            "0.02029967, 0.0209732, 0.02161887, 0.02374647, 0.02565021, 0.02868018, 0.03139252, 0.03385239, 0.03612929, 0.04327184, 0.04946469, 0.06016039, 0.08161373, 0.1056699, 0.1578087, 0.255982, 0.354359, 0.55115", \
            "0.02460157, 0.02539683, 0.02614703, 0.02864074, 0.03085528, 0.03437765, 0.03750939, 0.04034361, 0.04294604, 0.05109729, 0.0580926, 0.07003875, 0.08930533, 0.1112827, 0.1602172, 0.2559662, 0.3543691, 0.5511572", \
            "0.02860573, 0.02949756, 0.03036115, 0.03317114, 0.03568972, 0.03964883, 0.04315435, 0.04633348, 0.04924599, 0.05831799, 0.06600196, 0.07918946, 0.09855188, 0.1186614, 0.1646146, 0.2565461, 0.3543641, 0.5511551", \
            "0.03599146, 0.03706519, 0.03810493, 0.04149519, 0.04452999, 0.04928159, 0.05348613, 0.05725654, 0.06074316, 0.07148668, 0.08054582, 0.09584575, 0.1180958, 0.1369169, 0.1775952, 0.2623989, 0.3553144, 0.5511574", \
            "0.04383212, 0.04509272, 0.04630094, 0.05027924, 0.05381796, 0.05937873, 0.06429941, 0.06871131, 0.07275237, 0.08515955, 0.09564062, 0.1131024, 0.1384028, 0.1596023, 0.1971677, 0.2746482, 0.3618661, 0.5511838", \
            "0.05117758, 0.05259653, 0.05395972, 0.0584457, 0.06244527, 0.06875794, 0.07427964, 0.07927726, 0.08383241, 0.09783006, 0.1095014, 0.1290048, 0.1570521, 0.1804429, 0.2199363, 0.2909465, 0.3729543, 0.5540999", \
            "0.05816748, 0.05974354, 0.06125513, 0.0662022, 0.07061775, 0.07758045, 0.08369856, 0.08918676, 0.09423611, 0.1096399, 0.1224695, 0.1438502, 0.1744718, 0.1999485, 0.2426508, 0.3102115, 0.3873698, 0.5609351", \
            "0.06489368, 0.06659305, 0.06823433, 0.07361087, 0.07839127, 0.08598889, 0.09264804, 0.09863008, 0.1040742, 0.1208156, 0.13474, 0.1579197, 0.1909579, 0.2183278, 0.2640942, 0.3317097, 0.4043798, 0.5708162", \
            "0.07961272, 0.08159519, 0.08349976, 0.08974205, 0.09535045, 0.1041988, 0.1119509, 0.1189286, 0.1253366, 0.1448738, 0.1611246, 0.188029, 0.2261995, 0.2576093, 0.3097892, 0.3849787, 0.4509252, 0.6022802", \
            "0.09356781, 0.09577429, 0.09791061, 0.104922, 0.111205, 0.1211496, 0.1299177, 0.1378255, 0.1450489, 0.1671311, 0.1854632, 0.2157652, 0.2585886, 0.2936799, 0.3517118, 0.4347757, 0.5041937, 0.6426892", \
            "0.1069472, 0.1093504, 0.1116829, 0.1193741, 0.1262991, 0.1372673, 0.1469497, 0.1556673, 0.1636437, 0.1880698, 0.208316, 0.2417493, 0.2888741, 0.327378, 0.3908358, 0.4811862, 0.5563202, 0.6896186", \
            "0.1199159, 0.1225092, 0.1250163, 0.1332977, 0.1408239, 0.1527212, 0.1632458, 0.1727313, 0.1814231, 0.2079912, 0.2300334, 0.2663939, 0.317551, 0.3592519, 0.4277771, 0.5249735, 0.6054849, 0.741384");
        }
      }
    }
  }
}
