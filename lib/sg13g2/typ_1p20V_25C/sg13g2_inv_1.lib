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
  lu_table_template ("delay_template_49x14") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
  }
  cell ("sg13g2_inv_1") {
    area : 5.4432;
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
      capacitance : 0.00374895;
      rise_capacitance : 0.003748567;
      fall_capacitance : 0.003749333;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_49x14") {
          index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.06735, 0.0771, 0.08685, 0.0966, 0.106275, 0.11595, 0.125625, 0.1353, 0.144975, 0.15465, 0.164325, 0.174, 0.193425, 0.21285, 0.232275, 0.2517, 0.271125, 0.29055, 0.309975, 0.3294, 0.368325, 0.40725, 0.446175, 0.4851, 0.524025, 0.56295, 0.601875, 0.6408, 0.718575, 0.79635, 0.874125, 0.9519, 1.029675, 1.10745, 1.185225, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.35185, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ("0.0194008, 0.0277061, 0.03573015, 0.05139849, 0.08244868, 0.1040007, 0.1255215, 0.1610834, 0.1966188, 0.2561005, 0.3155682, 0.4146653, 0.5137533, 0.8440234", \
            "0.02355844, 0.03173297, 0.03974902, 0.05548069, 0.08644868, 0.1080271, 0.1295585, 0.1651409, 0.2006853, 0.260184, 0.3196578, 0.4187637, 0.5178573, 0.8481362", \
            "0.02673295, 0.03586564, 0.04384534, 0.05960251, 0.09062751, 0.1122242, 0.1337701, 0.1693647, 0.2049296, 0.2644369, 0.323922, 0.4230391, 0.5221393, 0.852428", \
            "0.02945162, 0.04005973, 0.04800101, 0.06373983, 0.09482997, 0.1164346, 0.1379986, 0.1736123, 0.2091864, 0.2687067, 0.3281988, 0.4273222, 0.5264292, 0.856728", \
            "0.03183741, 0.043698, 0.05219211, 0.06791401, 0.09902482, 0.1206359, 0.1422194, 0.177843, 0.213425, 0.2729572, 0.3324574, 0.4315894, 0.5306991, 0.8610081", \
            "0.03397237, 0.04699068, 0.05640249, 0.07209761, 0.1032186, 0.1248508, 0.1464337, 0.1820652, 0.217654, 0.2771971, 0.3367048, 0.4358454, 0.5349606, 0.8652777", \
            "0.03590457, 0.05001847, 0.06022772, 0.07630845, 0.1074296, 0.1290643, 0.1506458, 0.1862839, 0.22188, 0.281432, 0.3409471, 0.4400958, 0.5392165, 0.8695415", \
            "0.03767543, 0.05282557, 0.06378296, 0.08052455, 0.1116512, 0.1332773, 0.1548565, 0.1905073, 0.2261116, 0.2856684, 0.3451865, 0.4443413, 0.5434673, 0.8738001", \
            "0.0393128, 0.05544383, 0.06711493, 0.08474816, 0.1158735, 0.1374907, 0.1590831, 0.1947345, 0.230341, 0.2899041, 0.3494272, 0.4485858, 0.5477144, 0.8780549", \
            "0.04082496, 0.05788301, 0.07023934, 0.0889454, 0.1200635, 0.1416834, 0.1632773, 0.1989283, 0.2345364, 0.2941054, 0.3536331, 0.4527975, 0.5519291, 0.8822765", \
            "0.04223533, 0.06018959, 0.07320058, 0.09290439, 0.1242549, 0.1458848, 0.1674709, 0.2031215, 0.238731, 0.2983055, 0.3578378, 0.4570077, 0.5561433, 0.8864966", \
            "0.04356851, 0.06237088, 0.07601925, 0.09668295, 0.1284691, 0.1500853, 0.1716641, 0.2073156, 0.2429319, 0.3025069, 0.3620412, 0.4612166, 0.5603561, 0.8907151", \
            "0.04482361, 0.0644466, 0.0787094, 0.100296, 0.1326806, 0.1542849, 0.1758663, 0.211521, 0.2471357, 0.3067132, 0.3662493, 0.465425, 0.5645676, 0.8949323", \
            "0.0460218, 0.06642598, 0.08128505, 0.1037736, 0.1368889, 0.1584867, 0.1800758, 0.2157259, 0.251339, 0.3109188, 0.3704574, 0.4696367, 0.5687797, 0.8991502", \
            "0.04715363, 0.06831745, 0.08375785, 0.1071239, 0.1410932, 0.1627049, 0.184284, 0.2199301, 0.2555418, 0.3151238, 0.3746648, 0.4738476, 0.5729933, 0.9033678", \
            "0.04823983, 0.07012962, 0.08613591, 0.1103571, 0.1453127, 0.1669195, 0.1884905, 0.2241335, 0.2597469, 0.3193283, 0.3788717, 0.478058, 0.5772065, 0.907585", \
            "0.04927897, 0.07187269, 0.08842598, 0.1134874, 0.1495265, 0.1711315, 0.1926986, 0.2283459, 0.2639592, 0.3235397, 0.3830814, 0.4822678, 0.581419, 0.9118014", \
            "0.05123317, 0.0751795, 0.09277381, 0.1194665, 0.1578501, 0.1795966, 0.2011712, 0.2368075, 0.2724146, 0.331995, 0.3915384, 0.4907274, 0.5898792, 0.9202687", \
            "0.05305054, 0.07825317, 0.09686039, 0.1251047, 0.1657182, 0.188069, 0.209633, 0.2452686, 0.2808762, 0.3404525, 0.3999944, 0.4991864, 0.5983416, 0.9287359", \
            "0.05474573, 0.08114231, 0.1006945, 0.130446, 0.1732046, 0.1965301, 0.2181151, 0.2537459, 0.2893463, 0.3489197, 0.4084609, 0.5076507, 0.6068051, 0.9372041", \
            "0.0563266, 0.0838669, 0.1043209, 0.1355181, 0.1803531, 0.2048247, 0.2265855, 0.2622154, 0.2978169, 0.3573853, 0.4169255, 0.5161165, 0.6152726, 0.9456735", \
            "0.0578197, 0.08643802, 0.10777, 0.1403426, 0.1872114, 0.2127644, 0.2350655, 0.2707029, 0.3062986, 0.3658632, 0.4253992, 0.5245858, 0.6237399, 0.9541434", \
            "0.05923121, 0.08888811, 0.1110549, 0.144969, 0.1937889, 0.2204087, 0.2435299, 0.2791805, 0.3147755, 0.3743376, 0.4338724, 0.5330583, 0.6322127, 0.9626155", \
            "0.06056899, 0.09121754, 0.1141766, 0.1493975, 0.2001273, 0.2277707, 0.2517949, 0.2876688, 0.3232658, 0.3828226, 0.442352, 0.5415323, 0.6406843, 0.9710873", \
            "0.06184033, 0.09344114, 0.1171694, 0.1536439, 0.2062342, 0.2348889, 0.2597797, 0.2961495, 0.3317482, 0.3913052, 0.4508329, 0.5500112, 0.6491619, 0.9795625", \
            "0.06421342, 0.09763087, 0.1228174, 0.1616879, 0.2178705, 0.2484815, 0.2750571, 0.3131439, 0.3487608, 0.4083168, 0.4678379, 0.5670073, 0.6661525, 0.9965474", \
            "0.06639466, 0.1014989, 0.1280787, 0.1691894, 0.2287996, 0.2612838, 0.2894746, 0.3298472, 0.3657725, 0.4253362, 0.4848526, 0.5840128, 0.6831515, 1.013537", \
            "0.06839632, 0.1051114, 0.1329614, 0.1762259, 0.2391018, 0.273397, 0.303148, 0.3457347, 0.3827772, 0.44236, 0.501875, 0.6010267, 0.7001582, 1.030533", \
            "0.07025009, 0.1084868, 0.1375684, 0.1828531, 0.2488693, 0.2849054, 0.3161657, 0.3608886, 0.3996849, 0.4593849, 0.518903, 0.6180479, 0.717172, 1.047533", \
            "0.0719738, 0.1116538, 0.1419035, 0.1891161, 0.2581474, 0.2958799, 0.3285976, 0.3754022, 0.4159761, 0.4764075, 0.5359346, 0.6350754, 0.7341922, 1.064538", \
            "0.07358671, 0.1146464, 0.1460071, 0.1950712, 0.2670026, 0.3063587, 0.3405035, 0.3893283, 0.4316328, 0.4934242, 0.5529678, 0.652108, 0.7512197, 1.081549", \
            "0.07510825, 0.1174828, 0.1499152, 0.2007532, 0.2754737, 0.3164122, 0.3519354, 0.4027258, 0.4467228, 0.5104315, 0.5700003, 0.6691447, 0.7682523, 1.098564", \
            "0.07653008, 0.120178, 0.153642, 0.2061654, 0.2835934, 0.3260605, 0.3629331, 0.4156422, 0.461288, 0.527323, 0.58703, 0.6861858, 0.7852894, 1.115584", \
            "0.07913624, 0.1251917, 0.1605824, 0.216335, 0.2988861, 0.344297, 0.3837506, 0.4401613, 0.4889992, 0.5595863, 0.6210414, 0.7202402, 0.8193414, 1.149603", \
            "0.0814757, 0.129782, 0.166982, 0.2257461, 0.3131066, 0.3613012, 0.4032158, 0.4631719, 0.5150672, 0.5900367, 0.6548948, 0.7542926, 0.8534031, 1.183636", \
            "0.08359997, 0.1340148, 0.172918, 0.2345197, 0.3264142, 0.3772588, 0.421519, 0.4848745, 0.5397166, 0.618913, 0.6873746, 0.7883341, 0.8874691, 1.217683", \
            "0.08551096, 0.1379214, 0.1784517, 0.2427316, 0.3389416, 0.3923029, 0.4388155, 0.5054321, 0.5631153, 0.6463972, 0.7183556, 0.8223547, 0.9215335, 1.251741", \
            "0.08725398, 0.1415652, 0.1836344, 0.2504691, 0.3507716, 0.4065458, 0.4552146, 0.5249789, 0.5854072, 0.6726494, 0.7479989, 0.8563318, 0.9555907, 1.285808", \
            "0.08885631, 0.1449811, 0.1885079, 0.2577798, 0.3619962, 0.4200826, 0.4708202, 0.543619, 0.6067055, 0.6977933, 0.7764414, 0.8894503, 0.989637, 1.319884", \
            "0.0903212, 0.1481714, 0.1931078, 0.2647231, 0.3726816, 0.4329794, 0.4857168, 0.5614462, 0.6271108, 0.7219353, 0.8037972, 0.9213646, 1.023664, 1.353966", \
            "0.09165862, 0.1511807, 0.1974643, 0.271318, 0.3828823, 0.4453136, 0.4999748, 0.5785387, 0.646705, 0.7451684, 0.8301628, 0.9521828, 1.057664, 1.388052", \
            "0.09403611, 0.1566988, 0.2055433, 0.2836337, 0.4020126, 0.4684746, 0.526792, 0.6107744, 0.6837336, 0.7891944, 0.88024, 1.010879, 1.123701, 1.456229", \
            "0.09606376, 0.1616517, 0.2128742, 0.2949415, 0.419689, 0.4899257, 0.551671, 0.6407544, 0.7182561, 0.830386, 0.9272161, 1.066128, 1.186011, 1.524398", \
            "0.09778187, 0.1661287, 0.219592, 0.3053932, 0.436139, 0.5099243, 0.5749015, 0.6688074, 0.7506342, 0.8691305, 0.9715165, 1.118388, 1.245083, 1.592547", \
            "0.09925203, 0.1701842, 0.2257788, 0.3151099, 0.4515316, 0.5286777, 0.5967182, 0.6952037, 0.7811476, 0.9057461, 1.01347, 1.168025, 1.30131, 1.660656", \
            "0.1005059, 0.173888, 0.2315012, 0.3241897, 0.4660052, 0.5463514, 0.617299, 0.7201477, 0.8100253, 0.9404806, 1.053352, 1.215334, 1.355006, 1.728707", \
            "0.1015696, 0.1772861, 0.2368147, 0.3327129, 0.4796726, 0.5630698, 0.636795, 0.7438124, 0.8374611, 0.9735451, 1.091384, 1.26056, 1.406433, 1.796244", \
            "0.1024651, 0.1803939, 0.2417655, 0.3407314, 0.4926292, 0.5789427, 0.6553253, 0.7663387, 0.8636041, 1.005112, 1.127755, 1.303907, 1.45581, 1.861523", \
            "0.1032086, 0.1832649, 0.2463927, 0.3483103, 0.504937, 0.5940595, 0.6729982, 0.787846, 0.8885905, 1.03533, 1.162621, 1.345549, 1.503325, 1.92456");
        }
        rise_transition ("delay_template_49x14") {
          index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.06735, 0.0771, 0.08685, 0.0966, 0.106275, 0.11595, 0.125625, 0.1353, 0.144975, 0.15465, 0.164325, 0.174, 0.193425, 0.21285, 0.232275, 0.2517, 0.271125, 0.29055, 0.309975, 0.3294, 0.368325, 0.40725, 0.446175, 0.4851, 0.524025, 0.56295, 0.601875, 0.6408, 0.718575, 0.79635, 0.874125, 0.9519, 1.029675, 1.10745, 1.185225, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.35185, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ("0.01094344, 0.02191843, 0.03311968, 0.05551138, 0.1002654, 0.1314281, 0.1625836, 0.2141343, 0.2656845, 0.3520018, 0.4383214, 0.5821867, 0.7260505, 1.205601", \
            "0.01285844, 0.02219275, 0.03312521, 0.05552317, 0.1002808, 0.1314575, 0.1626222, 0.2141634, 0.2657004, 0.3520139, 0.4383303, 0.5821944, 0.7260528, 1.205603", \
            "0.01548107, 0.02355732, 0.03349399, 0.0555079, 0.1003095, 0.1314677, 0.1626325, 0.2141669, 0.2657101, 0.3520208, 0.4383283, 0.5821964, 0.7260584, 1.205606", \
            "0.01819455, 0.02545529, 0.03460853, 0.0555298, 0.1002862, 0.1314528, 0.1626233, 0.2141636, 0.2657057, 0.3520223, 0.4383341, 0.5821967, 0.7260559, 1.205605", \
            "0.02037666, 0.0277165, 0.03618522, 0.05606397, 0.1003078, 0.1314477, 0.1626055, 0.2141497, 0.2656958, 0.3520179, 0.4383364, 0.5821934, 0.7260549, 1.205603", \
            "0.02244363, 0.03025494, 0.03808918, 0.05702829, 0.1003234, 0.1314703, 0.1626166, 0.2141588, 0.2657064, 0.3520095, 0.4383341, 0.5821894, 0.7260585, 1.205605", \
            "0.02441578, 0.03300034, 0.04022959, 0.05828455, 0.100326, 0.1314719, 0.1626292, 0.2141659, 0.2657102, 0.3520175, 0.4383266, 0.5821948, 0.7260589, 1.205606", \
            "0.02629245, 0.0355486, 0.04257568, 0.05976435, 0.1006664, 0.1314654, 0.1626298, 0.2141662, 0.2657086, 0.3520228, 0.4383319, 0.5821972, 0.7260572, 1.205606", \
            "0.02807943, 0.03790522, 0.04507528, 0.06149231, 0.101189, 0.1314487, 0.1626167, 0.2141594, 0.2657017, 0.3520206, 0.4383357, 0.5821952, 0.7260534, 1.205604", \
            "0.02979375, 0.04015056, 0.04769577, 0.06337373, 0.1020491, 0.1316911, 0.1626074, 0.2141523, 0.2657012, 0.352014, 0.4383362, 0.5821904, 0.7260577, 1.205604", \
            "0.03145016, 0.04231054, 0.05042339, 0.06538702, 0.1030482, 0.1321465, 0.162627, 0.2141632, 0.2657091, 0.3520135, 0.4383302, 0.5821929, 0.726059, 1.205606", \
            "0.03303641, 0.0444389, 0.05289703, 0.06756762, 0.1041774, 0.1327308, 0.162783, 0.2141669, 0.26571, 0.3520213, 0.4383293, 0.5821969, 0.7260581, 1.205606", \
            "0.03458957, 0.04648518, 0.05528048, 0.06983816, 0.1054285, 0.1335215, 0.1631175, 0.2141635, 0.2657052, 0.352022, 0.4383347, 0.5821962, 0.726055, 1.205605", \
            "0.03607249, 0.04847623, 0.05760777, 0.07218148, 0.1069127, 0.1344561, 0.1636077, 0.2141499, 0.2656948, 0.3520171, 0.4383365, 0.5821924, 0.7260561, 1.205603", \
            "0.03753008, 0.05042478, 0.05986891, 0.07463817, 0.1085056, 0.1355331, 0.1642435, 0.214189, 0.2657071, 0.3520094, 0.4383329, 0.5821908, 0.7260588, 1.205606", \
            "0.03895709, 0.05233201, 0.06207198, 0.07721302, 0.1101814, 0.1367056, 0.1650364, 0.2144056, 0.2657103, 0.3520189, 0.4383264, 0.5821958, 0.7260586, 1.205606", \
            "0.04032299, 0.05418594, 0.06423553, 0.07982527, 0.1119362, 0.1380179, 0.1659439, 0.2147266, 0.2657086, 0.3520227, 0.4383331, 0.5821969, 0.7260563, 1.205605", \
            "0.04303039, 0.05781743, 0.06852563, 0.08509456, 0.1157948, 0.1409613, 0.1680405, 0.2157428, 0.2658046, 0.3520119, 0.4383352, 0.5821887, 0.7260583, 1.205605", \
            "0.04561147, 0.06130448, 0.07259291, 0.08999235, 0.1199273, 0.1442446, 0.1706115, 0.217191, 0.266346, 0.3520224, 0.4383308, 0.5821973, 0.7260575, 1.205606", \
            "0.04807918, 0.06460927, 0.07653065, 0.09473275, 0.1243496, 0.1478165, 0.1734552, 0.2190202, 0.267263, 0.3520163, 0.4383364, 0.5821912, 0.7260573, 1.205604", \
            "0.05049512, 0.06786469, 0.08037595, 0.09935926, 0.1289979, 0.1517205, 0.1766427, 0.2211993, 0.2685982, 0.352112, 0.4383281, 0.5821965, 0.7260583, 1.205606", \
            "0.05283162, 0.07096408, 0.08407278, 0.1038707, 0.133825, 0.1558135, 0.1800815, 0.2236616, 0.2702141, 0.3525539, 0.4383364, 0.5821932, 0.7260554, 1.205603", \
            "0.05509211, 0.074017, 0.08764015, 0.1082637, 0.138855, 0.1601641, 0.1837864, 0.2263998, 0.2721461, 0.3533133, 0.4383271, 0.5821951, 0.7260588, 1.205606", \
            "0.0573051, 0.07690971, 0.0910973, 0.1125202, 0.1439615, 0.1646432, 0.1876676, 0.2293906, 0.2743335, 0.354361, 0.4384212, 0.5821947, 0.7260532, 1.205604", \
            "0.05947365, 0.07982909, 0.09452838, 0.1167081, 0.1492127, 0.1693371, 0.1917594, 0.2326084, 0.2767704, 0.3556806, 0.4387924, 0.5821935, 0.726059, 1.205606", \
            "0.06372393, 0.08533157, 0.101121, 0.1247908, 0.1592302, 0.1790992, 0.200438, 0.2396136, 0.2823014, 0.3590409, 0.4403422, 0.5821914, 0.7260589, 1.205606", \
            "0.06778127, 0.09069092, 0.1074055, 0.1325405, 0.1689332, 0.1893004, 0.2096853, 0.2473242, 0.2885834, 0.363269, 0.4427909, 0.5822863, 0.7260584, 1.205605", \
            "0.07171294, 0.09579067, 0.1134485, 0.1400226, 0.1782715, 0.1996758, 0.2194054, 0.2556006, 0.2955275, 0.3682382, 0.4460531, 0.5831229, 0.7260576, 1.205605", \
            "0.07552836, 0.1007378, 0.1192561, 0.1472185, 0.1873439, 0.2096416, 0.229519, 0.2643759, 0.30303, 0.3738648, 0.4500211, 0.5847547, 0.7260561, 1.205603", \
            "0.07926716, 0.1055062, 0.1248454, 0.1541817, 0.1961457, 0.2193465, 0.2399047, 0.2735842, 0.3110555, 0.3800598, 0.4546147, 0.5870649, 0.7264388, 1.205604", \
            "0.08285048, 0.1101522, 0.1303337, 0.1609522, 0.204703, 0.2287878, 0.2500789, 0.283155, 0.319508, 0.3867578, 0.4597692, 0.5900167, 0.7274933, 1.205604", \
            "0.08646304, 0.1146801, 0.1356589, 0.1675139, 0.2130462, 0.2380305, 0.2600551, 0.2930334, 0.3283407, 0.3939301, 0.4654375, 0.5935299, 0.7291708, 1.205605", \
            "0.08992454, 0.1191071, 0.1408012, 0.1739173, 0.2211924, 0.247034, 0.2697557, 0.3031708, 0.33751, 0.4015058, 0.4715715, 0.5975593, 0.7313996, 1.205606", \
            "0.09673416, 0.127667, 0.1508106, 0.1862389, 0.236888, 0.264471, 0.2885946, 0.323806, 0.3566806, 0.4177262, 0.485039, 0.6069946, 0.7373636, 1.205606", \
            "0.1033016, 0.1359045, 0.1603967, 0.198001, 0.2519177, 0.2811771, 0.3067057, 0.343762, 0.3767631, 0.4351759, 0.49993, 0.61804, 0.745078, 1.205606", \
            "0.1096971, 0.1438901, 0.1696332, 0.209309, 0.2663683, 0.2972901, 0.3241778, 0.3630665, 0.397444, 0.4536433, 0.516017, 0.630487, 0.7543227, 1.206404", \
            "0.1159022, 0.1516245, 0.1785672, 0.2202214, 0.2802901, 0.3128293, 0.3410715, 0.3817704, 0.4176184, 0.4729464, 0.5331307, 0.6441455, 0.7649054, 1.208806", \
            "0.1220253, 0.159147, 0.1872432, 0.2307564, 0.2937427, 0.3278714, 0.3574397, 0.3999396, 0.437227, 0.4929276, 0.5511137, 0.6588672, 0.7766629, 1.212639", \
            "0.1280198, 0.1664984, 0.1957038, 0.2410138, 0.3067911, 0.3424654, 0.3733302, 0.4175951, 0.4563211, 0.5134797, 0.5698382, 0.6745268, 0.7894856, 1.21776", \
            "0.1339149, 0.1737043, 0.2039433, 0.2509879, 0.3194663, 0.3566454, 0.3887866, 0.4348019, 0.4749575, 0.534058, 0.5892085, 0.6910157, 0.8032536, 1.224044", \
            "0.1397425, 0.1807623, 0.2120094, 0.2607078, 0.3317893, 0.3704334, 0.4038404, 0.4515729, 0.4931384, 0.5541429, 0.6091367, 0.7082393, 0.8178691, 1.231393", \
            "0.151122, 0.1944634, 0.2276433, 0.2794938, 0.3555292, 0.3970079, 0.4328521, 0.4839776, 0.5283289, 0.5930925, 0.6502368, 0.7445822, 0.8493414, 1.248927", \
            "0.1622415, 0.2077764, 0.2427476, 0.2975326, 0.3782395, 0.4223971, 0.4605775, 0.5149888, 0.5620803, 0.6305557, 0.6906833, 0.783005, 0.8833501, 1.269779", \
            "0.1731597, 0.220707, 0.2573683, 0.3149394, 0.4000444, 0.4467553, 0.4872009, 0.5447967, 0.5945571, 0.6667014, 0.7297789, 0.8230725, 0.9194635, 1.293491", \
            "0.1838903, 0.2333249, 0.2715835, 0.3318048, 0.4210669, 0.4702219, 0.5128395, 0.5735391, 0.6259188, 0.7016569, 0.7676523, 0.8643264, 0.9573122, 1.319687", \
            "0.1944656, 0.2456924, 0.2854567, 0.3481985, 0.4414373, 0.4929179, 0.5376061, 0.6013119, 0.6562485, 0.7355324, 0.804421, 0.9049441, 0.9966091, 1.348067", \
            "0.2049091, 0.2578071, 0.299019, 0.3641664, 0.4611988, 0.5149155, 0.5616016, 0.628215, 0.6856568, 0.7684297, 0.840164, 0.9445241, 1.03709, 1.378379", \
            "0.2152389, 0.2697171, 0.3122953, 0.3797521, 0.4804411, 0.5362878, 0.5849058, 0.6543453, 0.7142196, 0.8004272, 0.8749805, 0.9831336, 1.078418, 1.410402", \
            "0.2254694, 0.2814337, 0.3253458, 0.3950161, 0.4992156, 0.5571128, 0.6075933, 0.6797599, 0.7420149, 0.83159, 0.9089406, 1.020845, 1.119153, 1.443944");
        }
        cell_fall ("delay_template_49x14") {
          index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.06735, 0.0771, 0.08685, 0.0966, 0.106275, 0.11595, 0.125625, 0.1353, 0.144975, 0.15465, 0.164325, 0.174, 0.193425, 0.21285, 0.232275, 0.2517, 0.271125, 0.29055, 0.309975, 0.3294, 0.368325, 0.40725, 0.446175, 0.4851, 0.524025, 0.56295, 0.601875, 0.6408, 0.718575, 0.79635, 0.874125, 0.9519, 1.029675, 1.10745, 1.185225, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.35185, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ("0.01805173, 0.02476602, 0.0311768, 0.04365914, 0.06827202, 0.0854158, 0.1025416, 0.1308382, 0.1591203, 0.2064623, 0.2537951, 0.332672, 0.4115439, 0.6744332", \
            "0.02210521, 0.02899343, 0.03541996, 0.04797498, 0.07262619, 0.08966917, 0.1068012, 0.1351119, 0.1634031, 0.2107543, 0.2580925, 0.3369757, 0.4158516, 0.6787465", \
            "0.02534015, 0.0333182, 0.03972797, 0.05230965, 0.0770378, 0.09411125, 0.111246, 0.1395652, 0.1678685, 0.2152281, 0.2625729, 0.3414626, 0.420341, 0.6832429", \
            "0.02815164, 0.03741182, 0.04408423, 0.05666619, 0.08144177, 0.09855314, 0.1157002, 0.1440359, 0.1723399, 0.2197136, 0.267061, 0.3459584, 0.4248416, 0.687749", \
            "0.03065533, 0.04102495, 0.04847567, 0.06104415, 0.08584719, 0.1029816, 0.1201362, 0.1484869, 0.176801, 0.2241783, 0.271533, 0.3504331, 0.429321, 0.6922355", \
            "0.03292546, 0.04433439, 0.05255056, 0.06544147, 0.09025732, 0.1074038, 0.1245742, 0.1529271, 0.181251, 0.2286313, 0.2759943, 0.3549, 0.4337886, 0.6967098", \
            "0.03500747, 0.04740442, 0.05632064, 0.06985402, 0.09467371, 0.1118395, 0.1290113, 0.1573673, 0.1856947, 0.2330854, 0.2804492, 0.3593606, 0.4382529, 0.7011775", \
            "0.03693564, 0.05026597, 0.05985853, 0.07428697, 0.09909684, 0.116273, 0.1334446, 0.1618096, 0.1901357, 0.2375344, 0.2848989, 0.3638159, 0.4427119, 0.7056411", \
            "0.03874002, 0.05296348, 0.06320002, 0.07861898, 0.1035268, 0.1207055, 0.1378756, 0.1662488, 0.1945814, 0.2419797, 0.2893507, 0.3682682, 0.4471669, 0.7101017", \
            "0.04041535, 0.05549159, 0.0663416, 0.08267976, 0.1079293, 0.1251043, 0.1422857, 0.1706517, 0.1989904, 0.24639, 0.2937656, 0.3726871, 0.4515862, 0.7145251", \
            "0.0420001, 0.05789001, 0.06933993, 0.08656453, 0.1123384, 0.1295141, 0.1466954, 0.1750616, 0.2033975, 0.2508043, 0.2981787, 0.3771041, 0.4560059, 0.7189466", \
            "0.04350912, 0.06017823, 0.0722052, 0.09029073, 0.1167537, 0.1339305, 0.1511037, 0.1794739, 0.207808, 0.2552169, 0.3025919, 0.3815194, 0.4604239, 0.7233685", \
            "0.04494049, 0.06237083, 0.07495453, 0.09388352, 0.1211745, 0.138348, 0.1555142, 0.1838849, 0.2122225, 0.2596282, 0.307008, 0.3859356, 0.4648405, 0.7277893", \
            "0.04630777, 0.06446862, 0.07760261, 0.09733888, 0.1255978, 0.1427644, 0.159937, 0.1882949, 0.2166359, 0.2640425, 0.311423, 0.390353, 0.4692585, 0.7322089", \
            "0.04762391, 0.06648797, 0.08014627, 0.1006774, 0.1300233, 0.1471916, 0.1643583, 0.1927163, 0.2210484, 0.2684593, 0.3158369, 0.3947694, 0.4736767, 0.7366281", \
            "0.04888687, 0.06843477, 0.08260382, 0.1039176, 0.1343544, 0.1516242, 0.1687778, 0.1971366, 0.2254676, 0.2728752, 0.3202538, 0.399185, 0.4780941, 0.7410484", \
            "0.05009941, 0.07031428, 0.0849809, 0.1070628, 0.1385618, 0.1560548, 0.1732047, 0.2015558, 0.2298882, 0.2772902, 0.3246723, 0.4036036, 0.4825109, 0.7454679", \
            "0.05241455, 0.0739121, 0.08955081, 0.113091, 0.1466766, 0.1649588, 0.1821045, 0.2104423, 0.2387619, 0.2861665, 0.3335413, 0.4124747, 0.4913839, 0.7543405", \
            "0.05459094, 0.07728515, 0.09384478, 0.1188106, 0.1544088, 0.1737523, 0.1910101, 0.2193324, 0.2476517, 0.2950421, 0.3424195, 0.4213487, 0.5002559, 0.7632148", \
            "0.05664143, 0.0804831, 0.0979264, 0.1242607, 0.1617867, 0.1821724, 0.199926, 0.2282383, 0.2565416, 0.3039294, 0.3512971, 0.4302247, 0.5091325, 0.7720891", \
            "0.05857851, 0.08351717, 0.1018214, 0.1294638, 0.16888, 0.1902615, 0.2088273, 0.2371428, 0.2654441, 0.312817, 0.3601837, 0.4391053, 0.5180094, 0.7809648", \
            "0.06043214, 0.08641985, 0.105525, 0.1344498, 0.1756984, 0.1980564, 0.2174475, 0.2460659, 0.2743492, 0.3217139, 0.3690708, 0.4479869, 0.5268901, 0.7898416", \
            "0.0621911, 0.08918131, 0.1090757, 0.1392367, 0.1822642, 0.2055885, 0.2257864, 0.2549856, 0.2832629, 0.3306132, 0.3779649, 0.4568745, 0.5357724, 0.7987195", \
            "0.06387955, 0.09184303, 0.1124896, 0.1438458, 0.1886206, 0.212858, 0.233859, 0.2639182, 0.2921819, 0.3395192, 0.3868615, 0.4657618, 0.5446575, 0.8075993", \
            "0.0655027, 0.09440247, 0.1157774, 0.1483052, 0.194757, 0.2199094, 0.2416837, 0.2728218, 0.3011052, 0.3484297, 0.3957631, 0.4746565, 0.5535455, 0.8164796", \
            "0.06857889, 0.09924814, 0.1220296, 0.1567834, 0.2065218, 0.2334355, 0.2567233, 0.2899838, 0.3190019, 0.3662993, 0.4136118, 0.4924854, 0.571363, 0.8342797", \
            "0.07145251, 0.1038019, 0.127889, 0.1647615, 0.2176374, 0.2462472, 0.2709887, 0.3062987, 0.3368738, 0.3841859, 0.4314758, 0.5103266, 0.5891906, 0.8520862", \
            "0.07415126, 0.1080777, 0.1334156, 0.1723052, 0.2281775, 0.2584343, 0.2845877, 0.3218818, 0.3541433, 0.4020877, 0.4493543, 0.5281798, 0.6070281, 0.869899", \
            "0.07670428, 0.1121214, 0.1386708, 0.1794697, 0.238243, 0.2700727, 0.2975921, 0.3368093, 0.3707109, 0.4200023, 0.4672478, 0.5460444, 0.6248753, 0.8877179", \
            "0.07913301, 0.1159699, 0.1436459, 0.186302, 0.2478438, 0.2812271, 0.310064, 0.351159, 0.3866554, 0.4379251, 0.4851535, 0.56392, 0.6427318, 0.9055428", \
            "0.08142805, 0.1196448, 0.1484256, 0.1928293, 0.2570641, 0.2919292, 0.3220573, 0.3649738, 0.4020297, 0.4555078, 0.5030698, 0.5818065, 0.6605975, 0.9233737", \
            "0.08363164, 0.1231593, 0.1529723, 0.1990825, 0.2659349, 0.3022394, 0.3336194, 0.3783155, 0.4168932, 0.4725276, 0.5209955, 0.5997037, 0.6784719, 0.9412105", \
            "0.08575027, 0.1265372, 0.1573587, 0.2051036, 0.2744673, 0.3121865, 0.3447916, 0.3912228, 0.4312837, 0.4890331, 0.538928, 0.61761, 0.6963548, 0.9590531", \
            "0.08972873, 0.1329202, 0.1656366, 0.2164953, 0.2906674, 0.3310932, 0.3660556, 0.4158459, 0.4587887, 0.5206196, 0.5739798, 0.6534127, 0.7321116, 0.994721", \
            "0.09343809, 0.1388763, 0.1733819, 0.2271581, 0.3058748, 0.3488835, 0.3860909, 0.4391063, 0.4848066, 0.5505814, 0.6072829, 0.6892436, 0.7678989, 1.030411", \
            "0.09689172, 0.1444568, 0.1806495, 0.2371973, 0.3202303, 0.3656876, 0.4050645, 0.4611694, 0.5095444, 0.5791298, 0.6390664, 0.7250677, 0.8037114, 1.066122", \
            "0.1001714, 0.1497294, 0.1875254, 0.2466994, 0.3338455, 0.3816513, 0.4231037, 0.4821955, 0.533148, 0.6064197, 0.6694989, 0.7599237, 0.8395462, 1.101855", \
            "0.1032671, 0.1547327, 0.1940616, 0.2557353, 0.3468005, 0.3968699, 0.440321, 0.5022966, 0.5557475, 0.632601, 0.6987303, 0.7934586, 0.8753992, 1.137608", \
            "0.1062098, 0.1594962, 0.2002816, 0.2643597, 0.3591897, 0.4114257, 0.4568005, 0.5215702, 0.5774445, 0.6577814, 0.7268804, 0.8258051, 0.9111288, 1.173378", \
            "0.1090239, 0.16404, 0.206227, 0.2726025, 0.3710551, 0.4253899, 0.472623, 0.5401014, 0.5983285, 0.6820555, 0.7540552, 0.8570726, 0.9458658, 1.209166", \
            "0.1117063, 0.1683941, 0.2119302, 0.2805264, 0.3824583, 0.4388125, 0.487849, 0.5579476, 0.6184708, 0.7055068, 0.7803358, 0.8873566, 0.9795435, 1.24497", \
            "0.1167658, 0.1766114, 0.2226958, 0.2954938, 0.4040475, 0.4642455, 0.5167216, 0.5918479, 0.6567788, 0.7501958, 0.8305013, 0.9452845, 1.04405, 1.316626", \
            "0.1214663, 0.1842531, 0.2327256, 0.3094539, 0.4242303, 0.4880454, 0.5437665, 0.623657, 0.692784, 0.7922991, 0.877859, 1.000108, 1.105217, 1.388333", \
            "0.1258627, 0.1914178, 0.2421345, 0.3225723, 0.4432207, 0.5104622, 0.5692558, 0.6536761, 0.7268117, 0.8321745, 0.9227903, 1.052239, 1.163476, 1.460081", \
            "0.1299905, 0.1981554, 0.2510077, 0.3349621, 0.4611887, 0.5316805, 0.5933989, 0.6821432, 0.7591103, 0.8700961, 0.96559, 1.102003, 1.219177, 1.531121", \
            "0.1339011, 0.2045378, 0.2594078, 0.3467217, 0.4782532, 0.5518517, 0.616367, 0.7092418, 0.7898922, 0.9062932, 1.006499, 1.149658, 1.272601, 1.599577", \
            "0.1376241, 0.2106055, 0.2674093, 0.3579149, 0.494529, 0.571096, 0.6382907, 0.7351343, 0.8193245, 0.9409479, 1.045715, 1.195426, 1.323977, 1.665602", \
            "0.1411639, 0.2163925, 0.2750344, 0.3686118, 0.5101018, 0.5895201, 0.659287, 0.7599473, 0.8475518, 0.9742199, 1.08341, 1.239487, 1.373502, 1.729424", \
            "0.1445561, 0.2219281, 0.2823433, 0.3788641, 0.5250433, 0.6072086, 0.6794511, 0.783791, 0.8746844, 1.006241, 1.119722, 1.281998, 1.421341, 1.791234");
        }
        fall_transition ("delay_template_49x14") {
          index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.06735, 0.0771, 0.08685, 0.0966, 0.106275, 0.11595, 0.125625, 0.1353, 0.144975, 0.15465, 0.164325, 0.174, 0.193425, 0.21285, 0.232275, 0.2517, 0.271125, 0.29055, 0.309975, 0.3294, 0.368325, 0.40725, 0.446175, 0.4851, 0.524025, 0.56295, 0.601875, 0.6408, 0.718575, 0.79635, 0.874125, 0.9519, 1.029675, 1.10745, 1.185225, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.35185, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ("0.008199584, 0.01618409, 0.02449832, 0.04113071, 0.07439012, 0.0975301, 0.1206682, 0.1589522, 0.1972384, 0.2613415, 0.3254489, 0.4322937, 0.5391442, 0.8953069", \
            "0.01006113, 0.01664397, 0.02449891, 0.04113402, 0.07441441, 0.09757249, 0.1206972, 0.1589886, 0.1972525, 0.2613631, 0.3254634, 0.4323055, 0.5391511, 0.8953131", \
            "0.01252009, 0.01806807, 0.02513449, 0.04113933, 0.07441442, 0.09757723, 0.1207244, 0.1589937, 0.1972665, 0.2613633, 0.3254661, 0.4323107, 0.5391519, 0.8953145", \
            "0.01462502, 0.02000047, 0.02639247, 0.04137552, 0.07441392, 0.09758862, 0.1207096, 0.1589917, 0.1972711, 0.2613531, 0.3254693, 0.4323044, 0.539156, 0.8953125", \
            "0.01661269, 0.02230601, 0.0280434, 0.04213472, 0.07441504, 0.09758306, 0.1207098, 0.1589737, 0.1972621, 0.261366, 0.3254662, 0.4323084, 0.539156, 0.8953126", \
            "0.01851561, 0.02482906, 0.03002081, 0.04322995, 0.07441928, 0.09756327, 0.1207249, 0.1589867, 0.197255, 0.2613672, 0.3254591, 0.4323123, 0.5391518, 0.8953145", \
            "0.02033441, 0.02711979, 0.03224412, 0.04462582, 0.07472882, 0.09757702, 0.1207226, 0.1589944, 0.197269, 0.2613609, 0.3254677, 0.4323094, 0.5391536, 0.8953141", \
            "0.02207903, 0.0293338, 0.03465486, 0.04625529, 0.0753254, 0.09761418, 0.1207058, 0.1589898, 0.1972699, 0.2613569, 0.3254691, 0.4323023, 0.5391564, 0.8953115", \
            "0.02375818, 0.03147118, 0.03717848, 0.0480884, 0.07612668, 0.0979508, 0.1207138, 0.1589712, 0.1972589, 0.2613669, 0.3254646, 0.4323098, 0.5391555, 0.8953133", \
            "0.02537437, 0.03353641, 0.03952356, 0.05008826, 0.07708605, 0.09842793, 0.1208035, 0.1589894, 0.1972591, 0.2613664, 0.3254625, 0.432312, 0.5391497, 0.8953146", \
            "0.02693041, 0.03554124, 0.04180901, 0.05223202, 0.07828865, 0.09908211, 0.1210624, 0.1589948, 0.1972709, 0.2613581, 0.3254686, 0.4323078, 0.5391547, 0.8953136", \
            "0.02845355, 0.03749978, 0.04403829, 0.05447643, 0.07964131, 0.09991619, 0.1215059, 0.1589855, 0.1972679, 0.2613608, 0.3254684, 0.432305, 0.5391565, 0.895311", \
            "0.02992164, 0.03941589, 0.04622198, 0.05686122, 0.08111359, 0.1009627, 0.1221017, 0.1590266, 0.1972539, 0.2613676, 0.325462, 0.4323112, 0.5391544, 0.895314", \
            "0.03135426, 0.04126864, 0.04837515, 0.05933011, 0.08271348, 0.102121, 0.1228773, 0.1592589, 0.1972641, 0.2613647, 0.325465, 0.4323112, 0.5391513, 0.8953145", \
            "0.03276217, 0.04307791, 0.05046979, 0.06183694, 0.08444591, 0.1033564, 0.1237521, 0.1596176, 0.1972715, 0.2613542, 0.3254692, 0.4323055, 0.5391557, 0.8953127", \
            "0.03413392, 0.04485798, 0.05251789, 0.06422645, 0.0862523, 0.1046972, 0.1247149, 0.160087, 0.1972962, 0.2613644, 0.3254671, 0.4323074, 0.5391562, 0.8953123", \
            "0.03546724, 0.0466089, 0.0545041, 0.0666299, 0.08816233, 0.1062078, 0.1258528, 0.1606711, 0.1974818, 0.2613675, 0.3254588, 0.4323122, 0.5391526, 0.8953144", \
            "0.03807889, 0.05003144, 0.05846206, 0.07122782, 0.09229162, 0.1094546, 0.1283831, 0.162227, 0.198191, 0.2613551, 0.3254693, 0.432303, 0.5391562, 0.8953118", \
            "0.04060583, 0.05330728, 0.06223119, 0.07576171, 0.0966748, 0.1130585, 0.1312791, 0.1641546, 0.1992765, 0.2613933, 0.3254609, 0.4323122, 0.5391505, 0.8953146", \
            "0.04304261, 0.05648772, 0.06593946, 0.0801541, 0.1013269, 0.1168904, 0.1344825, 0.1663983, 0.2007514, 0.2617516, 0.3254688, 0.4323038, 0.5391565, 0.8953107", \
            "0.04540206, 0.0595592, 0.06953353, 0.08441813, 0.1062343, 0.1210882, 0.1379908, 0.1689999, 0.2025591, 0.2624606, 0.325464, 0.4323116, 0.5391504, 0.8953146", \
            "0.04770837, 0.0625728, 0.07300932, 0.08857839, 0.1112565, 0.1254417, 0.1417012, 0.1718198, 0.2046445, 0.2634869, 0.3255973, 0.4323063, 0.5391564, 0.8953118", \
            "0.04994286, 0.06545739, 0.07638883, 0.09262624, 0.116142, 0.1300342, 0.1457083, 0.1749448, 0.2070061, 0.2648126, 0.3260392, 0.4323106, 0.5391522, 0.8953144", \
            "0.0521226, 0.06832511, 0.07969431, 0.09660723, 0.1209164, 0.1347766, 0.1498694, 0.1782467, 0.2095985, 0.2663902, 0.3267646, 0.4323084, 0.539156, 0.8953127", \
            "0.05427796, 0.07111627, 0.08291438, 0.1005052, 0.1255926, 0.1396839, 0.1542299, 0.1817827, 0.2124298, 0.268189, 0.3277461, 0.4323098, 0.5391537, 0.895314", \
            "0.05844037, 0.07647012, 0.0892148, 0.1080349, 0.1347651, 0.1496696, 0.1634203, 0.1894325, 0.218687, 0.2724949, 0.3303915, 0.4326732, 0.5391548, 0.8953135", \
            "0.06248119, 0.08170376, 0.09524835, 0.1152718, 0.1436433, 0.1593143, 0.1731601, 0.1976924, 0.2256393, 0.2775655, 0.3338824, 0.4339315, 0.539156, 0.8953128", \
            "0.06638387, 0.08672442, 0.101102, 0.1223327, 0.1522347, 0.168665, 0.1831854, 0.2065303, 0.2332141, 0.2833168, 0.3380838, 0.4359784, 0.5394071, 0.895312", \
            "0.07022461, 0.09158135, 0.1067477, 0.1291471, 0.1606165, 0.1777914, 0.192934, 0.2158356, 0.241318, 0.2896619, 0.3429244, 0.4387104, 0.5403781, 0.8953109", \
            "0.07393674, 0.09630566, 0.1122215, 0.1357798, 0.1687401, 0.1866885, 0.2024488, 0.2255438, 0.249901, 0.2965555, 0.34834, 0.4420865, 0.5420181, 0.8953116", \
            "0.07756469, 0.1009108, 0.1175514, 0.1422138, 0.1767094, 0.1953961, 0.2117427, 0.2355947, 0.2588869, 0.3039136, 0.3542731, 0.4460151, 0.5442651, 0.8953126", \
            "0.0810936, 0.1053795, 0.122738, 0.1484967, 0.1844737, 0.2038913, 0.2208514, 0.2455008, 0.2682443, 0.3117019, 0.3606725, 0.4504537, 0.5470458, 0.8953134", \
            "0.08460726, 0.1097599, 0.1278106, 0.154639, 0.1920536, 0.2122168, 0.2297508, 0.2552177, 0.2779466, 0.3198813, 0.3674954, 0.4553628, 0.550345, 0.895314", \
            "0.09141571, 0.1182568, 0.1376418, 0.1664968, 0.206774, 0.2283552, 0.2470814, 0.2740899, 0.2979297, 0.3372482, 0.3822948, 0.4664403, 0.5582657, 0.895492", \
            "0.09800581, 0.1264856, 0.1470955, 0.177881, 0.2209165, 0.2439268, 0.2637957, 0.292367, 0.3174548, 0.3557896, 0.3984161, 0.4789986, 0.5677935, 0.8971989", \
            "0.1044182, 0.1344442, 0.1562299, 0.1888975, 0.2345794, 0.2589774, 0.2799823, 0.3100829, 0.3364105, 0.3753172, 0.4156663, 0.4928354, 0.5787026, 0.9005165", \
            "0.1106714, 0.1421702, 0.1651115, 0.1995375, 0.2478262, 0.2735643, 0.2957025, 0.3273011, 0.3548518, 0.3953629, 0.4338957, 0.507811, 0.5908379, 0.9052714", \
            "0.1167905, 0.1497144, 0.1737352, 0.2098707, 0.2606728, 0.2877302, 0.3109744, 0.3440632, 0.3728302, 0.4149749, 0.4529568, 0.5237869, 0.6040582, 0.9113087", \
            "0.1227912, 0.1570722, 0.182135, 0.219939, 0.2731604, 0.3015263, 0.3258466, 0.3604133, 0.390381, 0.4341321, 0.4727415, 0.5406486, 0.6182584, 0.9185017", \
            "0.1287279, 0.1642895, 0.1903476, 0.2297473, 0.2853287, 0.3149716, 0.3403576, 0.3763859, 0.4075357, 0.4529, 0.4927948, 0.558292, 0.6333445, 0.9267447", \
            "0.1345737, 0.1713571, 0.1984042, 0.2393312, 0.2972135, 0.328095, 0.3545431, 0.3920027, 0.4243261, 0.4712777, 0.5124602, 0.5766416, 0.6492283, 0.9359451", \
            "0.1460056, 0.1851455, 0.2140523, 0.2579139, 0.3202081, 0.3534911, 0.3819814, 0.4222697, 0.4569109, 0.5070029, 0.5507203, 0.6151597, 0.6830993, 0.9569265", \
            "0.1571623, 0.1985096, 0.2291628, 0.2758204, 0.3422793, 0.3778777, 0.4083548, 0.4513945, 0.4883055, 0.5414875, 0.5877071, 0.6552011, 0.7193996, 0.9809371", \
            "0.1681275, 0.2115162, 0.2438222, 0.2931174, 0.3635706, 0.4013925, 0.4337872, 0.4795035, 0.5186466, 0.5748733, 0.6235614, 0.6943524, 0.7577033, 1.007573", \
            "0.1788775, 0.2242061, 0.2580946, 0.3099292, 0.3841873, 0.4241465, 0.4583916, 0.5067227, 0.5480466, 0.6072739, 0.6583877, 0.7324543, 0.7976189, 1.036529", \
            "0.1895153, 0.2366428, 0.2720272, 0.3262728, 0.4042039, 0.4462093, 0.4822627, 0.5331312, 0.5765987, 0.6387744, 0.6922969, 0.7695901, 0.8373616, 1.067515", \
            "0.1999669, 0.2488589, 0.2856637, 0.3422292, 0.4236865, 0.4676832, 0.5054715, 0.5588145, 0.6043797, 0.6694644, 0.7253534, 0.805843, 0.8761958, 1.100321", \
            "0.2103514, 0.2608539, 0.2990327, 0.3578342, 0.4426992, 0.4886086, 0.5280789, 0.5838359, 0.6314563, 0.6994039, 0.7576452, 0.8412891, 0.9141931, 1.134745", \
            "0.2205915, 0.272649, 0.3121577, 0.3731178, 0.4612767, 0.5090433, 0.5501465, 0.6082516, 0.6578879, 0.7286508, 0.7892095, 0.8759856, 0.9514145, 1.170617");
        }
      }
    }
  }
}
