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
  lu_table_template ("delay_template_13x18") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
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
      capacitance : 0.002422533;
      rise_capacitance : 0.002422439;
      fall_capacitance : 0.002422628;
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
        cell_rise ("delay_template_13x18") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.0248731, 0.0265784, 0.02826167, 0.02993334, 0.03158708, 0.035948, 0.04027308, 0.04879709, 0.06003192, 0.07117224, 0.09331465, 0.1227412, 0.152099, 0.2107254, 0.3670928, 0.5233844, 0.9406536, 1.357892", \
            "0.03020932, 0.03187067, 0.03352208, 0.03516902, 0.03680828, 0.04114894, 0.04545904, 0.0539799, 0.06521079, 0.07638426, 0.0986473, 0.1281911, 0.1576314, 0.2163579, 0.3728464, 0.5291886, 0.9465122, 1.363772", \
            "0.04396101, 0.04560287, 0.04719051, 0.04877737, 0.05036466, 0.05460023, 0.05883323, 0.06727044, 0.07848807, 0.08965118, 0.1118935, 0.1415287, 0.1710564, 0.2299245, 0.3866144, 0.543058, 0.9604965, 1.377803", \
            "0.05706808, 0.05936441, 0.06154094, 0.06361067, 0.06559313, 0.07051915, 0.07493702, 0.08326189, 0.09438679, 0.1054933, 0.1276948, 0.1572954, 0.1868266, 0.2457386, 0.4025635, 0.5590865, 0.9766318, 1.393987", \
            "0.06819806, 0.07096145, 0.0735779, 0.0760642, 0.07844123, 0.08433512, 0.08970144, 0.09931656, 0.1105507, 0.1215939, 0.1437155, 0.1732512, 0.2027536, 0.2616577, 0.4185292, 0.5751043, 0.992733, 1.410129", \
            "0.089691, 0.09338236, 0.09686477, 0.1001814, 0.1033366, 0.1111593, 0.1182539, 0.1308936, 0.14554, 0.1584463, 0.1811001, 0.2104675, 0.2398627, 0.2986567, 0.4554874, 0.6121075, 1.029851, 1.447318", \
            "0.1078562, 0.1123132, 0.1165344, 0.1205488, 0.1243715, 0.1338324, 0.14242, 0.1576844, 0.1753024, 0.1907821, 0.2175682, 0.2480091, 0.2772945, 0.3359481, 0.4926351, 0.6492338, 1.067014, 1.484524", \
            "0.1433336, 0.1492164, 0.1547881, 0.1600957, 0.1651704, 0.1777548, 0.1891989, 0.2095433, 0.2329991, 0.2535435, 0.2888867, 0.3285168, 0.3627334, 0.4225112, 0.578761, 0.7351868, 1.152873, 1.570402", \
            "0.1741374, 0.1811104, 0.1877326, 0.1940622, 0.2001288, 0.2151979, 0.2289376, 0.2534662, 0.2818104, 0.3066478, 0.3493422, 0.3970594, 0.4380774, 0.5078252, 0.6653279, 0.8215177, 1.238963, 1.656434", \
            "0.2065177, 0.2145072, 0.222118, 0.2293984, 0.2363817, 0.2538174, 0.2697768, 0.2983831, 0.3315542, 0.3606949, 0.410838, 0.4668484, 0.5148898, 0.5962506, 0.7654336, 0.9213341, 1.338416, 1.755755", \
            "0.2368287, 0.2456661, 0.2540972, 0.2621828, 0.2699468, 0.2893697, 0.307219, 0.3393071, 0.3766946, 0.4096208, 0.4664074, 0.5298843, 0.5843045, 0.6762909, 0.8649018, 1.021398, 1.438067, 1.855229", \
            "0.2657188, 0.2753, 0.2844576, 0.2932301, 0.3016732, 0.3228343, 0.3423229, 0.3774783, 0.4185872, 0.4549084, 0.5176905, 0.5880039, 0.6483016, 0.7501327, 0.9581644, 1.121633, 1.537883, 1.954836", \
            "0.293582, 0.3038205, 0.3136132, 0.3230145, 0.3320641, 0.3547656, 0.3757197, 0.4136141, 0.4580691, 0.4974593, 0.5657259, 0.6423493, 0.7081105, 0.8191541, 1.045497, 1.221464, 1.637835, 2.05456");
        }
        rise_transition ("delay_template_13x18") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.02021008, 0.02240226, 0.02459671, 0.02678313, 0.02897154, 0.03482408, 0.04068274, 0.05237544, 0.0679902, 0.08360468, 0.1148353, 0.1565318, 0.1982287, 0.2816251, 0.5043179, 0.7270104, 1.321672, 1.916334", \
            "0.02020852, 0.02239928, 0.02459655, 0.02678429, 0.02897011, 0.0348394, 0.0406902, 0.05239331, 0.06803645, 0.08365547, 0.1148602, 0.1565512, 0.1982527, 0.2816385, 0.5043269, 0.7270144, 1.321675, 1.916336", \
            "0.02359366, 0.02530627, 0.02704812, 0.02886634, 0.03072987, 0.0358815, 0.04124017, 0.0524123, 0.0680198, 0.08366518, 0.1148767, 0.1565832, 0.1982667, 0.2816564, 0.5043319, 0.7270199, 1.321678, 1.916337", \
            "0.03120971, 0.03262819, 0.03395575, 0.03536951, 0.0368499, 0.04108162, 0.04567174, 0.05544857, 0.06943501, 0.08414153, 0.1149085, 0.1565599, 0.1982741, 0.281649, 0.5043321, 0.7270218, 1.321676, 1.916338", \
            "0.03755279, 0.03941497, 0.04118144, 0.04289919, 0.04458139, 0.04839647, 0.05225575, 0.06085787, 0.07349223, 0.0870294, 0.115853, 0.1565893, 0.1982521, 0.2816509, 0.5043341, 0.7270169, 1.321679, 1.916336", \
            "0.05055666, 0.05290449, 0.05516797, 0.0572509, 0.05930799, 0.06441114, 0.06914928, 0.07776058, 0.08799429, 0.09926318, 0.1242451, 0.1608514, 0.199735, 0.2816544, 0.5043334, 0.7270187, 1.321678, 1.916337", \
            "0.06188825, 0.06475746, 0.06742135, 0.06991128, 0.07235523, 0.07835848, 0.08383312, 0.09371636, 0.1054196, 0.1158238, 0.1376358, 0.1706758, 0.2065737, 0.2836423, 0.5043317, 0.7270206, 1.321678, 1.916338", \
            "0.08380042, 0.08761587, 0.09125886, 0.09466617, 0.09791338, 0.1058238, 0.1130101, 0.1257264, 0.140457, 0.1535169, 0.1767103, 0.2044914, 0.234661, 0.3020132, 0.5063365, 0.7270178, 1.321678, 1.916336", \
            "0.1020449, 0.106739, 0.1111465, 0.1152872, 0.1193066, 0.1290703, 0.1378259, 0.1532913, 0.1709754, 0.1864568, 0.2134012, 0.2445044, 0.2722961, 0.3317252, 0.5196295, 0.7291961, 1.321678, 1.916338", \
            "0.1204915, 0.1259922, 0.1311926, 0.1361253, 0.1408239, 0.1524458, 0.1629056, 0.1812927, 0.2022338, 0.2204077, 0.2516454, 0.2869939, 0.3181353, 0.3741253, 0.5455076, 0.7424805, 1.321678, 1.916338", \
            "0.1372334, 0.1434035, 0.1492606, 0.1548453, 0.1601871, 0.1734042, 0.1853754, 0.2064497, 0.2304335, 0.2511917, 0.2865615, 0.3261406, 0.3605608, 0.4207234, 0.5791038, 0.7645838, 1.322764, 1.916338", \
            "0.1528797, 0.1596327, 0.1660522, 0.172182, 0.1780679, 0.1926683, 0.2059519, 0.2294502, 0.2562823, 0.2794901, 0.3188818, 0.3625868, 0.4002574, 0.4653316, 0.6182594, 0.7931869, 1.330601, 1.916338", \
            "0.1677498, 0.1749717, 0.1818707, 0.1884892, 0.1948455, 0.2106672, 0.2251449, 0.2508545, 0.2803056, 0.3058199, 0.3490858, 0.3968225, 0.4376941, 0.5076549, 0.6614664, 0.8268319, 1.344644, 1.916993");
        }
        cell_fall ("delay_template_13x18") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.01370772, 0.01443975, 0.0151636, 0.01587962, 0.0165893, 0.01846066, 0.02030907, 0.02396182, 0.02878671, 0.03357965, 0.04319013, 0.05599036, 0.0687771, 0.0943316, 0.1625349, 0.2307239, 0.412796, 0.5948623", \
            "0.01826719, 0.0190925, 0.01983277, 0.02055402, 0.02127077, 0.02316524, 0.02503792, 0.02873652, 0.03361315, 0.0384522, 0.04806393, 0.06082601, 0.07355721, 0.0991266, 0.167345, 0.2355413, 0.4176201, 0.5996891", \
            "0.02482555, 0.02613642, 0.02737811, 0.02856253, 0.02969005, 0.03249458, 0.03505059, 0.03961615, 0.0449193, 0.04977243, 0.05942583, 0.07225605, 0.08504067, 0.1105779, 0.1788247, 0.2470297, 0.4291222, 0.6111953", \
            "0.02924219, 0.03097416, 0.03261488, 0.03417233, 0.03566564, 0.03936696, 0.04274013, 0.0487639, 0.0557548, 0.06192712, 0.07264865, 0.08547949, 0.09827214, 0.1238319, 0.1920797, 0.260289, 0.4423864, 0.6244624", \
            "0.0320942, 0.0341762, 0.03615099, 0.0380247, 0.03982009, 0.04427512, 0.04833162, 0.05556805, 0.06396491, 0.07136047, 0.08419198, 0.09869351, 0.1115766, 0.1371137, 0.2053307, 0.2735335, 0.4556237, 0.6376983", \
            "0.03554353, 0.03830021, 0.04091308, 0.04339622, 0.04577526, 0.05166463, 0.05702793, 0.06659395, 0.07767641, 0.08743525, 0.1042981, 0.1233021, 0.1397511, 0.1679069, 0.2359696, 0.3041132, 0.4861455, 0.6682014", \
            "0.03651497, 0.03983674, 0.0429838, 0.04598062, 0.04884135, 0.05593892, 0.0623952, 0.07392344, 0.08724872, 0.09897244, 0.1192355, 0.1420369, 0.1617232, 0.195304, 0.2667711, 0.3347983, 0.516719, 0.698733", \
            "0.03386945, 0.03826855, 0.04243151, 0.04639783, 0.05018396, 0.05958052, 0.06813859, 0.08339472, 0.1010428, 0.1165591, 0.1433439, 0.1734031, 0.1993046, 0.243352, 0.3342798, 0.4059562, 0.5874242, 0.7692662", \
            "0.02743422, 0.03271098, 0.03772492, 0.04247873, 0.04703681, 0.05833308, 0.06862919, 0.08699923, 0.1082628, 0.1269482, 0.1591826, 0.1953427, 0.2264605, 0.2793037, 0.3880192, 0.4730091, 0.6584601, 0.8400296", \
            "0.01731421, 0.02346961, 0.02929607, 0.03485014, 0.04016345, 0.05337199, 0.06538888, 0.08686694, 0.1117439, 0.1336198, 0.1713446, 0.2136633, 0.2500615, 0.3118054, 0.4385437, 0.537314, 0.7407251, 0.9218692", \
            "0.005294011, 0.01221478, 0.01877236, 0.02502965, 0.03101973, 0.04588477, 0.05943856, 0.08366706, 0.1117636, 0.1364737, 0.1791151, 0.2269541, 0.2680958, 0.3378428, 0.4807937, 0.5919731, 0.819997, 1.004003", \
            "-0.008056683, -0.0004400654, 0.006768313, 0.01365555, 0.02024167, 0.03661046, 0.05155628, 0.07828185, 0.1092938, 0.1365787, 0.1837178, 0.236601, 0.2820934, 0.3591917, 0.5170381, 0.6396287, 0.8905209, 1.086417", \
            "-0.02239279, -0.01416873, -0.006350002, 0.001104403, 0.008245121, 0.02599614, 0.04221853, 0.07123007, 0.1049231, 0.1346005, 0.1858861, 0.2434586, 0.2929911, 0.3769223, 0.548658, 0.6818832, 0.9540979, 1.166167");
        }
        fall_transition ("delay_template_13x18") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.0007087925, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
          values ("0.008087451, 0.008967117, 0.009844779, 0.01072884, 0.01161, 0.01396712, 0.01632009, 0.02103175, 0.02732949, 0.0336295, 0.0461934, 0.06298003, 0.07976925, 0.1133512, 0.203032, 0.2927201, 0.5322158, 0.7717129", \
            "0.009461054, 0.01014944, 0.01086017, 0.01159695, 0.01234699, 0.01442159, 0.01658548, 0.02105894, 0.02733286, 0.03362986, 0.04622063, 0.06303593, 0.079837, 0.1133876, 0.2030623, 0.292742, 0.532225, 0.7717203", \
            "0.01542248, 0.01626794, 0.01707939, 0.0178536, 0.01860159, 0.02048442, 0.02217014, 0.02547386, 0.03041176, 0.03571511, 0.04704276, 0.06309428, 0.07985141, 0.1134259, 0.2030759, 0.2927582, 0.5322366, 0.771727", \
            "0.02109441, 0.02216555, 0.023179, 0.0241553, 0.02508203, 0.02742054, 0.02957802, 0.03350021, 0.03815146, 0.04241926, 0.05200578, 0.06621523, 0.08137002, 0.1135464, 0.2030706, 0.2927537, 0.5322338, 0.7717248", \
            "0.02612534, 0.02738628, 0.02858732, 0.0297389, 0.03082302, 0.03355907, 0.03605983, 0.04060977, 0.04596571, 0.05081492, 0.05946269, 0.07199003, 0.08581196, 0.1156943, 0.2030805, 0.2927471, 0.5322297, 0.7717226", \
            "0.03626995, 0.03794181, 0.03949064, 0.04098034, 0.04240641, 0.04593673, 0.04914108, 0.05492358, 0.06165061, 0.06770707, 0.07833805, 0.09072355, 0.1019867, 0.1273411, 0.2060255, 0.2927781, 0.5322348, 0.7717265", \
            "0.04520918, 0.04721952, 0.04908919, 0.05088349, 0.05256073, 0.05679171, 0.06060926, 0.06744316, 0.07537916, 0.08247381, 0.094847, 0.1091421, 0.1217158, 0.1444583, 0.2154774, 0.2964654, 0.532238, 0.7717284", \
            "0.06334726, 0.06598322, 0.06844818, 0.07079405, 0.07305873, 0.0785905, 0.08362086, 0.0925502, 0.1028663, 0.1119472, 0.1277572, 0.1457887, 0.1615536, 0.1890203, 0.2510513, 0.3207092, 0.5360227, 0.771728", \
            "0.07946625, 0.08262946, 0.08561455, 0.08844727, 0.09114537, 0.0977642, 0.103801, 0.1145023, 0.1268237, 0.1376672, 0.1564231, 0.1776992, 0.1962187, 0.2282491, 0.2966472, 0.3577804, 0.5540161, 0.7758718", \
            "0.09654227, 0.1002461, 0.1037334, 0.1070215, 0.1101577, 0.1179461, 0.1249748, 0.1374522, 0.1518587, 0.1644827, 0.1862905, 0.2108718, 0.2322257, 0.2689378, 0.3466806, 0.4097356, 0.5867823, 0.79402", \
            "0.1125221, 0.1166755, 0.120616, 0.1243569, 0.1279075, 0.1366832, 0.144624, 0.1587423, 0.1749816, 0.1892344, 0.2137791, 0.2414082, 0.2653092, 0.306301, 0.39253, 0.4619768, 0.6283795, 0.8223014", \
            "0.1277369, 0.1323215, 0.1366476, 0.1407682, 0.1447017, 0.154386, 0.1631771, 0.1787827, 0.1967404, 0.2124644, 0.2395646, 0.2699844, 0.2962591, 0.3411855, 0.4352828, 0.5106729, 0.6763825, 0.858011", \
            "0.1423566, 0.1473342, 0.152039, 0.1565047, 0.1607723, 0.1713282, 0.1808942, 0.1978636, 0.217417, 0.2345368, 0.2640027, 0.2970407, 0.325535, 0.3741691, 0.4756454, 0.5565935, 0.7290285, 0.8994972");
        }
      }
    }
  }
}
