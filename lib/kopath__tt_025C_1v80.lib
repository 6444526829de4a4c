library ("kopath__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.008333333, 0.01666667", \
      "0, 0.01920882, 0.03841763", \
      "0, 0.04427744, 0.08855488", \
      "0, 0.1020621, 0.2041242", \
      "0, 0.235259, 0.470518", \
      "0, 0.4166667, 0.8333333", \
      "0, 0.5422857, 1.084571", \
      "0, 1.25, 2.5");
  }
  lu_table_template ("kopath_delay_26x32") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32");
  }

  cell ("sky130_fd_sc_hd__inv_2") {
    area : 3.7536;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.004107125;
      rise_capacitance : 0.004107125;
      fall_capacitance : 0.004103494;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.331431;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("kopath_delay_26x32") {
          index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.04561232, 0.0531329, 0.07046817, 0.08780345, 0.1051387, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.0007441025, 0.000988205, 0.001232307, 0.00147641, 0.001836806, 0.002197203, 0.002557599, 0.002917995, 0.003278391, 0.003638787, 0.003999184, 0.00435958, 0.005423758, 0.006487935, 0.007552113, 0.00861629, 0.01074465, 0.012873, 0.01601535, 0.0191577, 0.0254424, 0.0317271, 0.0380118, 0.05656935, 0.0751269, 0.09368445, 0.112242, 0.1670393, 0.2218365, 0.2766338, 0.331431");
          values ( \
            "0.01497094, 0.01606259, 0.01713697, 0.01819624, 0.01924314, 0.02076844, 0.02227508, 0.02376196, 0.0252309, 0.02668983, 0.02813758, 0.02957167, 0.03099685, 0.03516134, 0.03927211, 0.04334614, 0.04738993, 0.05542446, 0.06340074, 0.07513059, 0.08679596, 0.1100845, 0.1333152, 0.1564616, 0.2248839, 0.2932453, 0.3615826, 0.4298051, 0.6314977, 0.8332121, 1.034612, 1.236209", \
            "0.01788248, 0.01891119, 0.01993111, 0.02094452, 0.0219538, 0.02343204, 0.02490108, 0.0263579, 0.02780665, 0.02924777, 0.0306829, 0.03210549, 0.03352243, 0.03768624, 0.04180273, 0.045894, 0.04995145, 0.05802489, 0.06604441, 0.07780655, 0.08953302, 0.1128768, 0.1361182, 0.1593483, 0.2277993, 0.2961014, 0.3644492, 0.4327749, 0.6345286, 0.8360291, 1.037664, 1.239411", \
            "0.02092617, 0.02191345, 0.0229002, 0.02388456, 0.02486704, 0.02631387, 0.02775401, 0.029186, 0.03061355, 0.03203679, 0.03345149, 0.03486248, 0.03627151, 0.04041097, 0.04451653, 0.04860172, 0.05266329, 0.06074383, 0.06877716, 0.08056472, 0.09230815, 0.1156752, 0.1389651, 0.1622231, 0.2306958, 0.2991046, 0.3673565, 0.4356863, 0.6374083, 0.8391356, 1.040596, 1.242262", \
            "0.02695918, 0.02831665, 0.02958009, 0.0307675, 0.03186917, 0.03325309, 0.03464135, 0.03602911, 0.0374191, 0.03880599, 0.04019026, 0.04157548, 0.04295741, 0.04703679, 0.05110263, 0.0551598, 0.05920083, 0.06726517, 0.07528526, 0.08708876, 0.09883554, 0.1222619, 0.145573, 0.1688714, 0.237442, 0.3058343, 0.3742336, 0.4425849, 0.6441986, 0.8459233, 1.047579, 1.249314", \
            "0.02945352, 0.03094535, 0.0323329, 0.03363499, 0.03486588, 0.036575, 0.03815576, 0.03952502, 0.04089934, 0.04227527, 0.04364994, 0.045022, 0.04639652, 0.05045273, 0.05449747, 0.05853762, 0.06256944, 0.07060592, 0.0786222, 0.09041867, 0.1021743, 0.1256022, 0.1489547, 0.1722108, 0.2408056, 0.3092012, 0.3776247, 0.4460021, 0.6476121, 0.8493202, 1.051002, 1.252647", \
            "0.03178264, 0.03340687, 0.03491484, 0.03632841, 0.03766343, 0.03951316, 0.04124546, 0.04288114, 0.0444199, 0.04578163, 0.04714561, 0.04850828, 0.04987092, 0.05390071, 0.05792892, 0.0619466, 0.0659721, 0.07399018, 0.08200016, 0.0937772, 0.10554, 0.1289542, 0.1523168, 0.1756066, 0.2442215, 0.3126794, 0.3810085, 0.4494041, 0.6512467, 0.8527426, 1.054392, 1.256033", \
            "0.03667642, 0.03858192, 0.04034935, 0.04200297, 0.04355976, 0.04571936, 0.04773656, 0.04963269, 0.05143441, 0.05315107, 0.05479444, 0.05637246, 0.05789319, 0.06194451, 0.06594104, 0.06993276, 0.07391557, 0.0819078, 0.08987266, 0.1016406, 0.1133577, 0.1367786, 0.1601146, 0.1834401, 0.2520464, 0.3205802, 0.3890051, 0.4572494, 0.6591547, 0.8608149, 1.062558, 1.26421", \
            "0.04106944, 0.04323651, 0.04524366, 0.04711754, 0.04888467, 0.05132985, 0.05361001, 0.05575523, 0.05778827, 0.05972311, 0.06157141, 0.06334425, 0.06504995, 0.06976267, 0.07404308, 0.0780085, 0.08197038, 0.08991436, 0.09785405, 0.1095743, 0.121288, 0.1446718, 0.1680052, 0.1912986, 0.2599777, 0.3284429, 0.396915, 0.4653352, 0.6672042, 0.8689539, 1.070411, 1.272062", \
            "0.0450998, 0.04750832, 0.04973743, 0.05182136, 0.05378253, 0.05649357, 0.05902173, 0.06139766, 0.06364569, 0.06577998, 0.06782043, 0.06977587, 0.07165599, 0.0768494, 0.08160371, 0.0860276, 0.09007633, 0.09797557, 0.1058978, 0.1175602, 0.1292706, 0.1525963, 0.1759537, 0.1992377, 0.2678927, 0.33643, 0.4049111, 0.4732365, 0.6750626, 0.8768187, 1.078533, 1.280223", \
            "0.04885133, 0.05148668, 0.05392617, 0.05620395, 0.05834803, 0.06130924, 0.06407108, 0.06665893, 0.06910626, 0.07143735, 0.07366415, 0.07579697, 0.07784583, 0.08348453, 0.08865174, 0.09343509, 0.09792492, 0.1060784, 0.1139786, 0.1256271, 0.1372833, 0.1606179, 0.1839085, 0.2072168, 0.2758767, 0.3443541, 0.4128616, 0.4812749, 0.6831442, 0.8849487, 1.086684, 1.288402", \
            "0.05677058, 0.05986504, 0.06272761, 0.06540879, 0.06793497, 0.07142568, 0.07467763, 0.07772807, 0.08061126, 0.08335199, 0.08596729, 0.08846986, 0.09087483, 0.09748669, 0.1035239, 0.1091015, 0.1143185, 0.1239014, 0.1326038, 0.1443294, 0.1559422, 0.179193, 0.2024497, 0.2257078, 0.2943015, 0.36286, 0.4313315, 0.4997826, 0.701715, 0.903497, 1.105258, 1.306972", \
            "0.06398341, 0.06747248, 0.0707157, 0.07375023, 0.0766103, 0.08056393, 0.0842481, 0.08771245, 0.09098717, 0.09410123, 0.09706483, 0.09990507, 0.1026331, 0.1101336, 0.11697, 0.1232748, 0.1291721, 0.1399677, 0.1497528, 0.1628502, 0.1747052, 0.1978751, 0.2210789, 0.2443021, 0.312871, 0.3813429, 0.4498274, 0.5182736, 0.7202541, 0.9221208, 1.123887, 1.325627", \
            "0.07070497, 0.07454597, 0.07811898, 0.08146894, 0.08463035, 0.08900626, 0.09308979, 0.09692837, 0.1005574, 0.1040052, 0.1072911, 0.1104426, 0.1134675, 0.1217889, 0.1293624, 0.1363512, 0.1428737, 0.1548095, 0.1656055, 0.1800185, 0.1930843, 0.2166542, 0.2398157, 0.2629691, 0.3314521, 0.3999512, 0.4684223, 0.5368686, 0.7388541, 0.9406939, 1.14248, 1.344217", \
            "0.07708075, 0.08123523, 0.08510431, 0.08873627, 0.09216883, 0.096925, 0.1013687, 0.1055493, 0.1095044, 0.1132647, 0.1168493, 0.1202863, 0.1235874, 0.1326658, 0.1409378, 0.148565, 0.15568, 0.1686963, 0.1804402, 0.1961068, 0.2102767, 0.2354624, 0.2585787, 0.2817276, 0.3501407, 0.4186061, 0.4870356, 0.555469, 0.7574455, 0.9593184, 1.161113, 1.362857", \
            "0.09084962, 0.09561688, 0.1000751, 0.1042749, 0.1082429, 0.1137655, 0.1189384, 0.1238143, 0.1284346, 0.1328333, 0.1370376, 0.141066, 0.1449392, 0.155595, 0.1653056, 0.1742712, 0.1826274, 0.1979051, 0.2116946, 0.2300175, 0.2465615, 0.2758629, 0.3016391, 0.3250854, 0.393334, 0.461686, 0.5300708, 0.5984653, 0.8003934, 1.002247, 1.204056, 1.405809", \
            "0.103748, 0.109029, 0.1139767, 0.1186459, 0.1230753, 0.1292397, 0.1350367, 0.1405, 0.1456905, 0.1506403, 0.1553763, 0.1599209, 0.1642915, 0.1763482, 0.1873484, 0.1975068, 0.2069792, 0.2242953, 0.2399208, 0.260698, 0.279404, 0.3124606, 0.3414575, 0.3675988, 0.4366781, 0.5049196, 0.5732308, 0.6415748, 0.8434197, 1.045257, 1.24702, 1.448779", \
            "0.1160647, 0.121791, 0.1271635, 0.1322372, 0.1370652, 0.1437943, 0.1501216, 0.1561096, 0.1618023, 0.1672371, 0.1724432, 0.17744, 0.1822605, 0.1955511, 0.2077096, 0.2189467, 0.2294427, 0.2486195, 0.2659421, 0.2889573, 0.309681, 0.3462531, 0.3782553, 0.4070501, 0.4801197, 0.5482623, 0.616489, 0.6847713, 0.8865058, 1.088283, 1.290062, 1.491803", \
            "0.1279503, 0.1340736, 0.1398205, 0.1452674, 0.150443, 0.1576732, 0.164481, 0.1709327, 0.1770701, 0.1829384, 0.1885682, 0.1939775, 0.1991896, 0.2136037, 0.2268118, 0.2390461, 0.2504702, 0.2713828, 0.2902702, 0.315376, 0.3379812, 0.3778417, 0.4126764, 0.4439797, 0.5230346, 0.5916732, 0.6598266, 0.7280481, 0.9296732, 1.131403, 1.333128, 1.534855", \
            "0.1412521, 0.1477818, 0.1539259, 0.1597418, 0.1652831, 0.1730319, 0.180337, 0.187268, 0.1938742, 0.2001963, 0.2062487, 0.2120973, 0.2177224, 0.2333189, 0.2476268, 0.2608991, 0.2733176, 0.2960691, 0.31662, 0.3439855, 0.3686229, 0.4120572, 0.4499838, 0.4840227, 0.56977, 0.6417779, 0.7098489, 0.7779988, 0.9794846, 1.181127, 1.38282, 1.584516", \
            "0.1542196, 0.1611213, 0.1676182, 0.173778, 0.1796466, 0.1878572, 0.1956125, 0.2029839, 0.2100078, 0.2167378, 0.2231986, 0.2294211, 0.2354245, 0.2520854, 0.2674276, 0.2816586, 0.2949787, 0.3194376, 0.3415666, 0.3710197, 0.3975544, 0.4443595, 0.4852173, 0.5218522, 0.6140025, 0.6911067, 0.7599646, 0.8280519, 1.029391, 1.230948, 1.432591, 1.634252", \
            "0.1669195, 0.1741678, 0.1809876, 0.1874538, 0.1936234, 0.2022708, 0.2104357, 0.2182, 0.2256153, 0.2327068, 0.2395377, 0.2461241, 0.2524798, 0.2701246, 0.2863771, 0.3015008, 0.3156688, 0.3417177, 0.3652904, 0.3967368, 0.4250861, 0.4750719, 0.5187045, 0.5578191, 0.6560657, 0.7380925, 0.8100774, 0.8781, 1.079292, 1.28076, 1.482323, 1.683948", \
            "0.179405, 0.1869613, 0.1940897, 0.2008484, 0.2072891, 0.216333, 0.224882, 0.2330156, 0.2407827, 0.2482326, 0.2553988, 0.2623082, 0.2689874, 0.2875394, 0.3046604, 0.3206053, 0.3355719, 0.3630829, 0.3880547, 0.4213665, 0.4514211, 0.5044494, 0.5507318, 0.5922177, 0.6963243, 0.7831025, 0.8591252, 0.9282236, 1.129275, 1.330641, 1.532149, 1.73373", \
            "0.1917155, 0.1995529, 0.2069589, 0.2139953, 0.2207017, 0.2301125, 0.2390233, 0.247499, 0.2555963, 0.263362, 0.2708441, 0.278066, 0.2850478, 0.3044663, 0.3223849, 0.3391063, 0.3548004, 0.3837046, 0.4099756, 0.4450586, 0.4767295, 0.5326635, 0.581491, 0.625253, 0.7350069, 0.8263779, 0.9063013, 0.9783146, 1.179301, 1.380559, 1.582013, 1.783543", \
            "0.2038702, 0.2119792, 0.2196449, 0.2269324, 0.233894, 0.2436425, 0.2528918, 0.2616829, 0.2700959, 0.278171, 0.2859493, 0.2934576, 0.300719, 0.3209383, 0.3396241, 0.3570558, 0.3734592, 0.4036798, 0.431181, 0.4679425, 0.5011645, 0.5598648, 0.6111426, 0.6571052, 0.7723067, 0.8681268, 0.9518293, 1.027161, 1.229356, 1.430533, 1.63189, 1.833368", \
            "0.2158884, 0.2242571, 0.232165, 0.2396926, 0.2468831, 0.2569685, 0.2665193, 0.2756246, 0.2843369, 0.2927006, 0.3007532, 0.3085298, 0.3160631, 0.3370397, 0.3564422, 0.3745562, 0.391616, 0.4230912, 0.4517518, 0.4901224, 0.5248172, 0.5861819, 0.6398102, 0.6878848, 0.8083772, 0.908504, 0.9958941, 1.074456, 1.279462, 1.480521, 1.681817, 1.883241", \
            "0.2277897, 0.2364095, 0.2445441, 0.2522922, 0.2597071, 0.2701039, 0.27996, 0.28935, 0.298336, 0.3069787, 0.3153, 0.3233391, 0.3311174, 0.3528085, 0.3728915, 0.3916654, 0.4093297, 0.4420038, 0.4717726, 0.5116712, 0.5477861, 0.6117182, 0.6676157, 0.7177334, 0.8433462, 0.9476606, 1.038635, 1.120348, 1.329584, 1.530553, 1.731771, 1.933142");
        }
        rise_transition ("kopath_delay_26x32") {
          index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.04561232, 0.0531329, 0.07046817, 0.08780345, 0.1051387, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.0007441025, 0.000988205, 0.001232307, 0.00147641, 0.001836806, 0.002197203, 0.002557599, 0.002917995, 0.003278391, 0.003638787, 0.003999184, 0.00435958, 0.005423758, 0.006487935, 0.007552113, 0.00861629, 0.01074465, 0.012873, 0.01601535, 0.0191577, 0.0254424, 0.0317271, 0.0380118, 0.05656935, 0.0751269, 0.09368445, 0.112242, 0.1670393, 0.2218365, 0.2766338, 0.331431");
          values ( \
            "0.008733346, 0.01001261, 0.0112924, 0.01257255, 0.01385454, 0.01574494, 0.0176349, 0.01952515, 0.02141589, 0.02330636, 0.02519659, 0.02708588, 0.02897693, 0.03455837, 0.04013664, 0.04571976, 0.05130116, 0.0624619, 0.07362727, 0.09011166, 0.1065851, 0.1395533, 0.1725124, 0.2054797, 0.3028026, 0.4001343, 0.4974728, 0.5948254, 0.8821798, 1.169594, 1.45696, 1.744332", \
            "0.008732825, 0.01001345, 0.01129212, 0.01257451, 0.01385322, 0.01574515, 0.01763437, 0.01952312, 0.02141519, 0.02330596, 0.02519579, 0.02708441, 0.02897716, 0.03455566, 0.04014055, 0.04572165, 0.05130389, 0.06246691, 0.07362754, 0.09011231, 0.1065876, 0.1395505, 0.1725125, 0.2054777, 0.3028131, 0.4001261, 0.4974845, 0.5948207, 0.8821676, 1.169569, 1.45697, 1.744316", \
            "0.009481191, 0.01051484, 0.0115947, 0.01271319, 0.01386387, 0.01574308, 0.01763409, 0.01952463, 0.02141581, 0.02330635, 0.02519646, 0.02708659, 0.0289767, 0.03455532, 0.04013904, 0.04572154, 0.05130391, 0.06246517, 0.07362336, 0.09010904, 0.1065936, 0.1395559, 0.1725128, 0.2054784, 0.3028107, 0.400127, 0.4974767, 0.5948134, 0.8822355, 1.169587, 1.456965, 1.744334", \
            "0.01276233, 0.01349541, 0.01431778, 0.0152028, 0.01613803, 0.01759277, 0.01911687, 0.0206971, 0.0223247, 0.02399039, 0.02569096, 0.02741872, 0.02917752, 0.03455587, 0.04013982, 0.04572039, 0.05130389, 0.06246448, 0.07362537, 0.09010673, 0.1065868, 0.1395537, 0.1725129, 0.2054724, 0.3028116, 0.4001525, 0.4974724, 0.5947839, 0.88216, 1.169599, 1.456965, 1.744346", \
            "0.01450185, 0.01538364, 0.01606859, 0.01683754, 0.01767146, 0.01899139, 0.02039733, 0.02186778, 0.02339048, 0.02495691, 0.02656919, 0.02821403, 0.02988529, 0.03497361, 0.04023542, 0.04572077, 0.05130222, 0.06246723, 0.073628, 0.09010655, 0.1065937, 0.1395573, 0.1725078, 0.2054823, 0.3028127, 0.4001282, 0.497489, 0.5947852, 0.8822369, 1.169605, 1.456957, 1.744348", \
            "0.0156501, 0.01682684, 0.0179399, 0.01866107, 0.01939155, 0.02057931, 0.021867, 0.02322982, 0.0246552, 0.02613381, 0.02765429, 0.02922022, 0.03081671, 0.03569503, 0.0407682, 0.04599801, 0.05134065, 0.06246665, 0.07362613, 0.09010786, 0.1065901, 0.1395541, 0.1725208, 0.2054825, 0.302812, 0.4001482, 0.4974818, 0.5948137, 0.882194, 1.169595, 1.456962, 1.744315", \
            "0.01827389, 0.01957419, 0.02079737, 0.02195761, 0.02306269, 0.02461202, 0.0258077, 0.02694184, 0.02815481, 0.02943597, 0.03077394, 0.0321605, 0.03359156, 0.03802358, 0.04269634, 0.04755712, 0.05257693, 0.06294903, 0.0736848, 0.09011236, 0.1065916, 0.1395577, 0.1725041, 0.2054842, 0.3028171, 0.4001496, 0.4974888, 0.5948248, 0.882241, 1.169606, 1.456958, 1.744333", \
            "0.02081047, 0.02224381, 0.02357926, 0.02483791, 0.02603291, 0.02770752, 0.02928994, 0.03079849, 0.0322274, 0.03332271, 0.0344921, 0.03571959, 0.03700031, 0.04102439, 0.04533004, 0.04985848, 0.0545713, 0.06439749, 0.07464593, 0.09034107, 0.1065855, 0.1395577, 0.1725213, 0.2054768, 0.3028191, 0.4001334, 0.4974675, 0.5947972, 0.88224, 1.169551, 1.456969, 1.744349", \
            "0.02324366, 0.02479652, 0.02624443, 0.02760817, 0.02889838, 0.03069211, 0.03238509, 0.03399774, 0.03553822, 0.03702097, 0.03845754, 0.03972786, 0.04086706, 0.04451219, 0.04848709, 0.05270382, 0.05712901, 0.06645061, 0.07623808, 0.09134953, 0.1070048, 0.1395574, 0.1725213, 0.2054822, 0.3027964, 0.4001458, 0.4974668, 0.5947743, 0.8822077, 1.169587, 1.45697, 1.744349", \
            "0.02555405, 0.02724256, 0.02880145, 0.03026069, 0.03164489, 0.03357058, 0.03537311, 0.03708675, 0.03872656, 0.04029638, 0.04180678, 0.0432684, 0.04469149, 0.04836354, 0.05202204, 0.05596087, 0.06011001, 0.06895828, 0.07831811, 0.09286399, 0.1080331, 0.1396623, 0.1725121, 0.2054836, 0.3028089, 0.4001477, 0.4974593, 0.5947843, 0.8822014, 1.169591, 1.456968, 1.744348", \
            "0.03045956, 0.03243757, 0.03427006, 0.03597841, 0.03758104, 0.03978855, 0.04184971, 0.04380278, 0.04565425, 0.04741994, 0.04911434, 0.05075082, 0.05233547, 0.05676512, 0.06089243, 0.06456287, 0.06818302, 0.07601281, 0.08447516, 0.09783224, 0.1119452, 0.1417916, 0.1731103, 0.2054843, 0.3028179, 0.4001262, 0.4974877, 0.5948024, 0.8822349, 1.169606, 1.456968, 1.744337", \
            "0.03485852, 0.03713621, 0.03922459, 0.04116317, 0.04297948, 0.04549044, 0.04782673, 0.0500094, 0.05207206, 0.05403573, 0.05592436, 0.05773591, 0.05948141, 0.0643304, 0.06882665, 0.07306229, 0.07707765, 0.08434944, 0.09202611, 0.1043016, 0.1174676, 0.1456394, 0.1755558, 0.2066685, 0.3028196, 0.4001386, 0.4974487, 0.5947993, 0.8821607, 1.169593, 1.456957, 1.744343", \
            "0.03889399, 0.04143173, 0.04377263, 0.0459444, 0.04797484, 0.05076034, 0.05334554, 0.05577092, 0.05805724, 0.06022583, 0.06229622, 0.0642758, 0.06618506, 0.07146807, 0.07632986, 0.08088361, 0.08519544, 0.09325482, 0.1005207, 0.1118667, 0.1241422, 0.1507749, 0.179357, 0.2093165, 0.3028933, 0.4001297, 0.4974903, 0.5947869, 0.8822021, 1.169569, 1.456932, 1.744329", \
            "0.04264224, 0.04542345, 0.04798732, 0.05037663, 0.05261342, 0.05568056, 0.05851724, 0.06116527, 0.06366416, 0.06603387, 0.06829472, 0.07045097, 0.07252063, 0.07822737, 0.08346055, 0.08833587, 0.09292667, 0.1014796, 0.1094256, 0.1202042, 0.1317019, 0.1569179, 0.184254, 0.2131072, 0.3040099, 0.4001467, 0.4974433, 0.5948118, 0.882241, 1.169606, 1.456968, 1.744347", \
            "0.05049643, 0.05378131, 0.05681582, 0.05963961, 0.06230078, 0.0659502, 0.069334, 0.07249512, 0.07546442, 0.07826991, 0.08093292, 0.08347541, 0.08591366, 0.09260968, 0.09868826, 0.1043084, 0.1095743, 0.11927, 0.1281687, 0.1402983, 0.151447, 0.1738152, 0.1985478, 0.225068, 0.3102447, 0.4018949, 0.4974897, 0.5948005, 0.8821839, 1.169576, 1.456967, 1.74433", \
            "0.05762014, 0.06130991, 0.06474437, 0.0679572, 0.07098104, 0.07515061, 0.07900991, 0.08263377, 0.0860419, 0.08926378, 0.09232268, 0.09523727, 0.09802697, 0.1056421, 0.1125467, 0.1188988, 0.1248197, 0.1356677, 0.145531, 0.1588377, 0.1710945, 0.1933587, 0.2159142, 0.2403698, 0.3203343, 0.4077621, 0.4997664, 0.5949756, 0.8821864, 1.169595, 1.456942, 1.744342", \
            "0.06427661, 0.06830326, 0.07206802, 0.075616, 0.07895393, 0.08357751, 0.08788294, 0.0919157, 0.09571431, 0.09931062, 0.1027318, 0.1059983, 0.1091173, 0.1176456, 0.1253356, 0.1324074, 0.1389682, 0.1509437, 0.1617549, 0.1762616, 0.1895096, 0.213526, 0.2353412, 0.2580125, 0.3332024, 0.416685, 0.5053776, 0.5976586, 0.882218, 1.16956, 1.456963, 1.744324", \
            "0.07060911, 0.07493105, 0.07898914, 0.08279787, 0.08641771, 0.09144263, 0.09613703, 0.1005449, 0.1047102, 0.1086544, 0.1124, 0.1159826, 0.1194182, 0.1288018, 0.1372645, 0.1450058, 0.1521903, 0.1652675, 0.1770256, 0.1927197, 0.2069704, 0.2325999, 0.2557249, 0.2773555, 0.3482746, 0.4280639, 0.5135831, 0.6030902, 0.8822378, 1.169605, 1.456952, 1.744342", \
            "0.07761308, 0.08222631, 0.08656708, 0.09067511, 0.09456981, 0.09999152, 0.1050816, 0.109877, 0.1144139, 0.1187192, 0.1228433, 0.1267497, 0.130521, 0.140805, 0.150108, 0.1586273, 0.1665056, 0.1808063, 0.1936715, 0.2106859, 0.2260848, 0.2535597, 0.278168, 0.3008605, 0.3677506, 0.4435752, 0.5256188, 0.6120898, 0.8838392, 1.169587, 1.456967, 1.74433", \
            "0.08439414, 0.08924875, 0.09383903, 0.09819538, 0.1023419, 0.1081321, 0.1135714, 0.1186978, 0.123576, 0.1282129, 0.1326439, 0.1368846, 0.1409625, 0.1521066, 0.1621642, 0.1714085, 0.17997, 0.1954581, 0.2093425, 0.2277222, 0.2442385, 0.2735722, 0.2996339, 0.3235737, 0.3889923, 0.4611242, 0.5399662, 0.6235239, 0.8883322, 1.16955, 1.456964, 1.744325", \
            "0.09098767, 0.09606582, 0.1008749, 0.1054564, 0.1098288, 0.1159284, 0.1216871, 0.1271275, 0.1323046, 0.1372575, 0.1419739, 0.1464956, 0.1508471, 0.1627913, 0.1736026, 0.183522, 0.1927256, 0.2093718, 0.2242879, 0.2439551, 0.2615665, 0.2927562, 0.3202849, 0.3454334, 0.4115845, 0.4804749, 0.5561917, 0.6370334, 0.894973, 1.170956, 1.45693, 1.744335", \
            "0.09744055, 0.102719, 0.1077309, 0.1124973, 0.1170764, 0.1234719, 0.1295127, 0.1352397, 0.1406981, 0.1459056, 0.1508963, 0.1556901, 0.1603008, 0.1729882, 0.1844986, 0.1950639, 0.204866, 0.2226583, 0.238528, 0.2594626, 0.2781855, 0.3111654, 0.3401854, 0.3665409, 0.4351489, 0.5011817, 0.5740513, 0.652249, 0.9037856, 1.174461, 1.456959, 1.744341", \
            "0.1037767, 0.1092453, 0.1144377, 0.1193859, 0.1241229, 0.1307844, 0.1370852, 0.143075, 0.1487916, 0.1542626, 0.1594997, 0.164527, 0.1693751, 0.1827384, 0.194914, 0.2060937, 0.2164779, 0.2353431, 0.2521897, 0.2743408, 0.2941674, 0.3289287, 0.359399, 0.3869852, 0.4583176, 0.5230742, 0.5932436, 0.6689345, 0.9141593, 1.179834, 1.458176, 1.744341", \
            "0.1100289, 0.1156531, 0.1210028, 0.1261219, 0.1310253, 0.1379367, 0.1444662, 0.15071, 0.1566548, 0.162352, 0.167817, 0.1730773, 0.1781524, 0.1921595, 0.2049338, 0.2167187, 0.2276449, 0.247527, 0.2653044, 0.2886726, 0.3095469, 0.3461045, 0.377986, 0.4067716, 0.4808467, 0.5458478, 0.6136348, 0.6869464, 0.9261368, 1.186934, 1.461093, 1.744347", \
            "0.1162031, 0.1219799, 0.1274798, 0.1327389, 0.1377999, 0.1449276, 0.151693, 0.1581444, 0.1643071, 0.170219, 0.1759008, 0.1813783, 0.1866546, 0.2012569, 0.2146176, 0.2269589, 0.2384271, 0.2592828, 0.2779496, 0.3025099, 0.3244192, 0.3627196, 0.3960414, 0.4260392, 0.5028072, 0.5693644, 0.6350098, 0.7060517, 0.9394812, 1.195477, 1.465601, 1.74537", \
            "0.1223265, 0.1282151, 0.1338659, 0.1392662, 0.1444551, 0.1518039, 0.1587639, 0.1654168, 0.1717925, 0.1778985, 0.1837758, 0.1894433, 0.1949257, 0.2101022, 0.224012, 0.2368708, 0.2488601, 0.2706356, 0.2901801, 0.3158946, 0.3387992, 0.3788119, 0.4135499, 0.4447401, 0.5242239, 0.5927731, 0.6571706, 0.7262095, 0.9540297, 1.205385, 1.471572, 1.747967");
        }
        cell_fall ("kopath_delay_26x32") {
          index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.04561232, 0.0531329, 0.07046817, 0.08780345, 0.1051387, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.0007441025, 0.000988205, 0.001232307, 0.00147641, 0.001836806, 0.002197203, 0.002557599, 0.002917995, 0.003278391, 0.003638787, 0.003999184, 0.00435958, 0.005423758, 0.006487935, 0.007552113, 0.00861629, 0.01074465, 0.012873, 0.01601535, 0.0191577, 0.0254424, 0.0317271, 0.0380118, 0.05656935, 0.0751269, 0.09368445, 0.112242, 0.1670393, 0.2218365, 0.2766338, 0.331431");
          values ( \
            "0.009282141, 0.009767008, 0.01024206, 0.01070885, 0.0111668, 0.01183159, 0.01248226, 0.0131228, 0.01375301, 0.01437813, 0.01499865, 0.01561548, 0.01622659, 0.01801385, 0.01977791, 0.02152763, 0.02326909, 0.02673874, 0.03019016, 0.03527583, 0.04035837, 0.05046748, 0.06056481, 0.07067291, 0.1005103, 0.1303127, 0.160123, 0.1899244, 0.2778877, 0.3658923, 0.4538717, 0.5418237", \
            "0.01117739, 0.0118076, 0.01239606, 0.01294853, 0.01347132, 0.01415707, 0.01480047, 0.0154387, 0.01606995, 0.01669595, 0.0173185, 0.01793593, 0.01855029, 0.02034746, 0.02212466, 0.02389121, 0.02564718, 0.0291348, 0.03259992, 0.0376902, 0.04276787, 0.05288899, 0.0630262, 0.07313936, 0.1029471, 0.1327185, 0.1625572, 0.1923175, 0.2803685, 0.3683525, 0.4562643, 0.5442817", \
            "0.01240714, 0.01318392, 0.01390737, 0.01458448, 0.01522273, 0.01610322, 0.01692605, 0.01769661, 0.0184265, 0.01912074, 0.01974758, 0.02036399, 0.02097832, 0.02277447, 0.02455226, 0.0263177, 0.02807566, 0.03155813, 0.0350236, 0.04011873, 0.04521593, 0.05535284, 0.06544485, 0.07556735, 0.1054196, 0.1352099, 0.1650136, 0.1947721, 0.2827399, 0.3707985, 0.4587972, 0.5467698", \
            "0.01436385, 0.01535118, 0.01627884, 0.0171549, 0.0179853, 0.01914792, 0.02023376, 0.02126154, 0.02223466, 0.02315802, 0.02404453, 0.0248939, 0.02571046, 0.02795286, 0.03001321, 0.03190708, 0.03366945, 0.03716569, 0.04063378, 0.04576517, 0.0508529, 0.06099423, 0.07114906, 0.08126371, 0.1110603, 0.1408991, 0.1707192, 0.2005058, 0.2884722, 0.3764396, 0.4643699, 0.5524156", \
            "0.01520392, 0.01629059, 0.01730109, 0.01825902, 0.01916423, 0.02042371, 0.02160522, 0.02272384, 0.02378472, 0.02479888, 0.02576809, 0.02669752, 0.02759758, 0.03007516, 0.03233839, 0.03443736, 0.03639986, 0.03999691, 0.04346692, 0.04858893, 0.05369127, 0.0638225, 0.07397596, 0.08411221, 0.1138846, 0.1437526, 0.1735543, 0.203367, 0.2913235, 0.3792743, 0.4672456, 0.5551426", \
            "0.01584194, 0.01703647, 0.01814828, 0.01918866, 0.02017659, 0.02154566, 0.02282994, 0.02403782, 0.02518436, 0.02627989, 0.02732962, 0.02833635, 0.02930506, 0.03198443, 0.0344374, 0.03671817, 0.03884956, 0.04276829, 0.0463206, 0.0514114, 0.05653232, 0.06667951, 0.07680171, 0.08694895, 0.1167706, 0.1465958, 0.1764109, 0.2062078, 0.2941036, 0.3821075, 0.4700924, 0.5579096", \
            "0.01673889, 0.01816752, 0.01949167, 0.0207329, 0.02190586, 0.0235357, 0.02504883, 0.02647883, 0.02782953, 0.02911466, 0.03034062, 0.03151854, 0.03265451, 0.0357705, 0.03863507, 0.0412778, 0.04376197, 0.04831781, 0.05246081, 0.05802199, 0.06310161, 0.073275, 0.08338915, 0.09349633, 0.1233775, 0.1531507, 0.182906, 0.2127301, 0.3007706, 0.3886614, 0.4766665, 0.5646316", \
            "0.01729736, 0.01889905, 0.020391, 0.02179463, 0.02311349, 0.0249583, 0.02668178, 0.02829914, 0.02984008, 0.03130378, 0.032692, 0.0340304, 0.03532069, 0.03886252, 0.04210215, 0.04509941, 0.04789475, 0.05304408, 0.05769912, 0.06395045, 0.06961865, 0.07989707, 0.0900198, 0.1001152, 0.1299443, 0.1597511, 0.1895802, 0.2193703, 0.3073069, 0.3952288, 0.4831995, 0.5711693", \
            "0.0176193, 0.01938605, 0.02103296, 0.02258252, 0.02404103, 0.02606937, 0.02796792, 0.02975853, 0.03144714, 0.0330681, 0.03461397, 0.03609676, 0.03751871, 0.04145085, 0.04503187, 0.04835368, 0.05145656, 0.057132, 0.06229101, 0.06916649, 0.07542017, 0.08650973, 0.09665946, 0.1067554, 0.1365581, 0.1663583, 0.1961205, 0.2259213, 0.3139365, 0.401876, 0.489875, 0.5778619", \
            "0.0177522, 0.01967054, 0.02146325, 0.02314571, 0.02473446, 0.02694031, 0.02900664, 0.03095136, 0.03279441, 0.03454368, 0.03622704, 0.03784421, 0.03938954, 0.04366378, 0.04756993, 0.05117779, 0.05456601, 0.06074405, 0.06636579, 0.07384092, 0.08063264, 0.09268696, 0.1033186, 0.1133834, 0.1431948, 0.1729939, 0.2027978, 0.23259, 0.3205449, 0.408525, 0.4964941, 0.5844805", \
            "0.01745673, 0.01971626, 0.02181672, 0.02379005, 0.02565648, 0.02823399, 0.03064673, 0.03293006, 0.03507899, 0.03713179, 0.0390904, 0.04097518, 0.04279247, 0.0477805, 0.05234742, 0.05657438, 0.0605198, 0.06776453, 0.07432681, 0.08307767, 0.09099264, 0.1050407, 0.1174049, 0.1285843, 0.1585287, 0.1883023, 0.2180718, 0.2478673, 0.3358148, 0.4237869, 0.5117393, 0.5997324", \
            "0.01655149, 0.01910968, 0.02149971, 0.02373925, 0.0258495, 0.02877638, 0.03150917, 0.03408817, 0.03653361, 0.03884121, 0.0410685, 0.04320298, 0.04525318, 0.05089426, 0.0560509, 0.06082261, 0.06527475, 0.07346711, 0.08086162, 0.09074924, 0.09968629, 0.1155219, 0.1294461, 0.142012, 0.1739681, 0.203667, 0.2334185, 0.2631657, 0.3511111, 0.4390733, 0.527042, 0.6150245", \
            "0.01522479, 0.0180675, 0.02071145, 0.02319072, 0.02553355, 0.02877454, 0.0318118, 0.03465606, 0.03735994, 0.03994333, 0.04239506, 0.04475511, 0.04700581, 0.05326118, 0.05896317, 0.06424348, 0.06917299, 0.0782089, 0.08638124, 0.09731146, 0.107159, 0.1246364, 0.1399996, 0.1538455, 0.1889489, 0.2190928, 0.2487897, 0.2785277, 0.3664336, 0.4543796, 0.5423412, 0.6302904", \
            "0.01357761, 0.01667753, 0.01956833, 0.02227907, 0.0248279, 0.02835865, 0.03166977, 0.03478009, 0.03772761, 0.04053309, 0.04320544, 0.04577195, 0.04825273, 0.05505283, 0.06126717, 0.06701809, 0.07238753, 0.08222684, 0.09112899, 0.1029987, 0.1137096, 0.1327243, 0.1494094, 0.1644443, 0.202517, 0.234575, 0.2642248, 0.2939284, 0.3817681, 0.4696804, 0.5576354, 0.6455887", \
            "0.008984522, 0.01261309, 0.01597993, 0.01914696, 0.02213948, 0.02627928, 0.03015052, 0.03380101, 0.03725942, 0.04053438, 0.04367969, 0.04669572, 0.04958927, 0.05755821, 0.06484303, 0.07158942, 0.07787042, 0.08939398, 0.09981093, 0.1136977, 0.1262371, 0.1484308, 0.167916, 0.1854376, 0.2297485, 0.2669403, 0.2996312, 0.3295436, 0.4172107, 0.5050423, 0.5929353, 0.6808546", \
            "0.003569823, 0.007666215, 0.01147915, 0.01503597, 0.01840939, 0.02309771, 0.02746248, 0.03158095, 0.03548559, 0.03920501, 0.04274084, 0.046144, 0.04941965, 0.05845443, 0.06668103, 0.07431017, 0.08141395, 0.09445734, 0.1062331, 0.1219453, 0.1361055, 0.1611729, 0.1831658, 0.2029278, 0.2528476, 0.2946779, 0.3313811, 0.3644736, 0.4527745, 0.5404822, 0.6283062, 0.7161758", \
            "-0.002391451, 0.002109347, 0.006306175, 0.0102451, 0.01396647, 0.01910789, 0.02393461, 0.02849119, 0.03279108, 0.03688812, 0.04081067, 0.0445789, 0.04819872, 0.05815333, 0.06727756, 0.07568839, 0.08356629, 0.097983, 0.1110097, 0.1283887, 0.144051, 0.1717717, 0.1960507, 0.2178781, 0.2729527, 0.3190239, 0.3594191, 0.3958041, 0.4884522, 0.576013, 0.663743, 0.7515582", \
            "-0.00876795, -0.003889331, 0.0006500357, 0.00491448, 0.008949472, 0.01454929, 0.0197915, 0.02471333, 0.02939756, 0.03386749, 0.03813038, 0.0422059, 0.04614363, 0.0569945, 0.06691678, 0.07607766, 0.08464312, 0.100351, 0.1145439, 0.133457, 0.1505403, 0.1806948, 0.2071202, 0.2308814, 0.2907294, 0.3407758, 0.3845998, 0.4240572, 0.5238783, 0.6116392, 0.6992612, 0.7870008", \
            "-0.01652675, -0.01124986, -0.006344114, -0.00172412, 0.002648347, 0.008719901, 0.01439407, 0.01974517, 0.02480907, 0.02964875, 0.03428294, 0.03873271, 0.04299271, 0.0547783, 0.06554723, 0.07554491, 0.08486125, 0.1019266, 0.1173617, 0.1379573, 0.1565256, 0.1893432, 0.2180814, 0.2439093, 0.3089531, 0.3632811, 0.4108273, 0.4535956, 0.561661, 0.6528001, 0.7402822, 0.8279247", \
            "-0.02464762, -0.0189919, -0.01373708, -0.008798271, -0.004118792, 0.002391685, 0.008482866, 0.01421872, 0.01966008, 0.02484787, 0.0298022, 0.03456724, 0.03916424, 0.05183414, 0.06339348, 0.07410268, 0.08412994, 0.1025263, 0.1191501, 0.1412465, 0.1612265, 0.1965461, 0.2274742, 0.2552552, 0.3252073, 0.3835861, 0.4346021, 0.4804838, 0.5963298, 0.6935545, 0.7814014, 0.8689331", \
            "-0.0330295, -0.02704999, -0.0214616, -0.01620283, -0.01124412, -0.004343275, 0.002129991, 0.008237589, 0.01403026, 0.0195522, 0.02483109, 0.02989451, 0.03476427, 0.04825613, 0.06059136, 0.07202061, 0.08268726, 0.1022565, 0.1199872, 0.1436125, 0.1649304, 0.2026166, 0.235601, 0.2652267, 0.3397801, 0.4019708, 0.456341, 0.5051868, 0.6284202, 0.731734, 0.8226102, 0.9100224", \
            "-0.04163679, -0.03534688, -0.02946858, -0.02392413, -0.01867815, -0.01139611, -0.004575321, 0.001876319, 0.007997961, 0.01382563, 0.01940904, 0.0247677, 0.02993378, 0.04418255, 0.05722042, 0.06931102, 0.08061643, 0.1013408, 0.1201196, 0.1451404, 0.1677261, 0.2076636, 0.2426108, 0.274007, 0.3529756, 0.4188291, 0.4763638, 0.5280469, 0.6583211, 0.7674448, 0.8632408, 0.9511898", \
            "-0.05044379, -0.04384785, -0.0376881, -0.03189028, -0.02638726, -0.01873762, -0.01157116, -0.004804901, 0.001626691, 0.007755767, 0.01361774, 0.01924981, 0.0246735, 0.03965776, 0.05338748, 0.06611085, 0.07800874, 0.0998379, 0.1196026, 0.1459601, 0.1697659, 0.211847, 0.2486839, 0.2817669, 0.3649772, 0.4343328, 0.4949088, 0.5493039, 0.6863428, 0.8010382, 0.9016551, 0.9924264", \
            "-0.05942431, -0.05253792, -0.04611112, -0.04005323, -0.03431032, -0.02632307, -0.018836, -0.0117632, -0.005038368, 0.001372179, 0.007514554, 0.01340848, 0.01908162, 0.03478151, 0.04914171, 0.06246672, 0.07492705, 0.09780568, 0.1185239, 0.1461741, 0.1711408, 0.2152963, 0.2539343, 0.2886441, 0.3759298, 0.4486705, 0.5121658, 0.5691727, 0.7127096, 0.8327671, 0.9380317, 1.032919", \
            "-0.06855271, -0.06138648, -0.05469925, -0.04840575, -0.04244072, -0.03412508, -0.02631454, -0.01895118, -0.01196034, -0.005280407, 0.001122858, 0.007271892, 0.01318636, 0.02954121, 0.04453331, 0.05843497, 0.07144555, 0.09532991, 0.1169686, 0.1458509, 0.171939, 0.218065, 0.2584625, 0.2947386, 0.3859577, 0.4619487, 0.5282796, 0.5878102, 0.7376291, 0.8628661, 0.9726181, 1.071498", \
            "-0.07779839, -0.07038635, -0.06344398, -0.05690981, -0.05072387, -0.04211257, -0.03401133, -0.02635677, -0.01909017, -0.01215982, -0.005519334, 0.000870839, 0.007023466, 0.02402559, 0.03962926, 0.05408217, 0.06761111, 0.0924492, 0.114978, 0.1450505, 0.1722151, 0.2202654, 0.2623376, 0.3001306, 0.3951578, 0.4743079, 0.5433734, 0.6053457, 0.7612456, 0.8914975, 1.005588, 1.108343");
        }
        fall_transition ("kopath_delay_26x32") {
          index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.04561232, 0.0531329, 0.07046817, 0.08780345, 0.1051387, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
          index_2 ("0.0005, 0.0007441025, 0.000988205, 0.001232307, 0.00147641, 0.001836806, 0.002197203, 0.002557599, 0.002917995, 0.003278391, 0.003638787, 0.003999184, 0.00435958, 0.005423758, 0.006487935, 0.007552113, 0.00861629, 0.01074465, 0.012873, 0.01601535, 0.0191577, 0.0254424, 0.0317271, 0.0380118, 0.05656935, 0.0751269, 0.09368445, 0.112242, 0.1670393, 0.2218365, 0.2766338, 0.331431");
          values ( \
            "0.003559022, 0.004001093, 0.004461167, 0.004962277, 0.005478065, 0.006239227, 0.007000488, 0.007761343, 0.008523124, 0.009284617, 0.01004575, 0.01080719, 0.01156852, 0.01381603, 0.0160642, 0.01831122, 0.02056052, 0.02505646, 0.02955084, 0.03618757, 0.04282778, 0.05610394, 0.06937946, 0.08265139, 0.1218498, 0.1610523, 0.2002602, 0.2394607, 0.3552073, 0.4709669, 0.5867263, 0.7024367", \
            "0.004846153, 0.005186505, 0.005533197, 0.005903983, 0.006293406, 0.006896278, 0.007525908, 0.008175867, 0.008844373, 0.009526022, 0.01022035, 0.01092629, 0.01164042, 0.01381639, 0.01606412, 0.01831254, 0.02055897, 0.02505568, 0.02955247, 0.03619048, 0.0428284, 0.05610439, 0.06937708, 0.08265438, 0.121854, 0.1610575, 0.2002504, 0.2394445, 0.3552156, 0.4709493, 0.5867274, 0.7024605", \
            "0.005856476, 0.006360127, 0.00683566, 0.007285473, 0.007714855, 0.008223132, 0.008739534, 0.009291153, 0.00986826, 0.01046723, 0.01108442, 0.01171711, 0.01236224, 0.01433326, 0.01637836, 0.01847763, 0.02062193, 0.02505645, 0.02955178, 0.03618786, 0.0428254, 0.05610208, 0.06938008, 0.08265513, 0.121854, 0.1610564, 0.2002528, 0.2394553, 0.3552123, 0.470963, 0.5867218, 0.7024343", \
            "0.008036164, 0.008695661, 0.009306312, 0.009876854, 0.01041619, 0.01116374, 0.01186969, 0.01253658, 0.01317607, 0.01379208, 0.01438291, 0.0149483, 0.01543833, 0.01700153, 0.01868419, 0.0204669, 0.0223213, 0.02620434, 0.03026005, 0.03646465, 0.04287347, 0.05610444, 0.06937674, 0.082655, 0.1218489, 0.1610578, 0.2002597, 0.2394621, 0.3552005, 0.4709711, 0.5867211, 0.7024571", \
            "0.008957112, 0.00967947, 0.01035286, 0.01098177, 0.01157834, 0.01240501, 0.01318132, 0.01391463, 0.01461368, 0.0152812, 0.01592476, 0.01654757, 0.01714604, 0.01878372, 0.02031356, 0.0219494, 0.02367359, 0.02731555, 0.03116515, 0.03710292, 0.04327439, 0.05611343, 0.06937539, 0.08265621, 0.1218553, 0.1610588, 0.2002563, 0.2394607, 0.355202, 0.4709447, 0.5867198, 0.7024633", \
            "0.009879173, 0.01065438, 0.01137467, 0.01205211, 0.01269011, 0.01358098, 0.01441537, 0.01520599, 0.01595983, 0.01667959, 0.01737052, 0.01803602, 0.01868219, 0.02048102, 0.02213748, 0.02364253, 0.02524329, 0.02866778, 0.03231415, 0.03800858, 0.04394738, 0.05640206, 0.06938019, 0.08265325, 0.1218561, 0.1610538, 0.2002532, 0.2394538, 0.3551967, 0.4709379, 0.5867061, 0.7024751", \
            "0.01203612, 0.01291507, 0.0137317, 0.01449716, 0.01522165, 0.01622242, 0.01716806, 0.01805775, 0.01890929, 0.01972447, 0.02050889, 0.02126343, 0.02199027, 0.02403112, 0.02591027, 0.0276853, 0.02935451, 0.03243223, 0.03566727, 0.04080664, 0.04628582, 0.05789533, 0.07016132, 0.08287155, 0.1218549, 0.1610593, 0.2002454, 0.2394572, 0.3552171, 0.4709725, 0.586725, 0.702473", \
            "0.01402801, 0.01503326, 0.01596237, 0.01682508, 0.01764326, 0.01875958, 0.01980648, 0.02079876, 0.02173322, 0.02262689, 0.02349468, 0.02432454, 0.02512369, 0.02735666, 0.02942111, 0.03135825, 0.03319369, 0.03660231, 0.03971767, 0.04436734, 0.04939598, 0.06025403, 0.07186068, 0.08400132, 0.1218572, 0.161057, 0.2002469, 0.239462, 0.3552064, 0.4709694, 0.5867029, 0.7024693", \
            "0.01588682, 0.0170064, 0.01803563, 0.01899135, 0.01989517, 0.02113753, 0.02229178, 0.02337622, 0.02441336, 0.02538975, 0.02632734, 0.02722832, 0.02810088, 0.03051518, 0.03275424, 0.03484092, 0.03681481, 0.0404987, 0.04388658, 0.04847645, 0.05309266, 0.06326291, 0.07424136, 0.08583984, 0.1223771, 0.1610485, 0.2002541, 0.239458, 0.3552143, 0.4709705, 0.5867047, 0.7024298", \
            "0.01764135, 0.01887275, 0.01999784, 0.02104396, 0.0220262, 0.02337901, 0.02463563, 0.02581731, 0.02693306, 0.02800146, 0.02901456, 0.02998432, 0.03092856, 0.03352927, 0.03592693, 0.03817104, 0.04027047, 0.04420754, 0.04780701, 0.05273893, 0.05723748, 0.06672782, 0.07715365, 0.08825133, 0.1235177, 0.1612062, 0.2002478, 0.2394621, 0.355216, 0.4709704, 0.5866846, 0.7024573", \
            "0.02146096, 0.02290032, 0.0242251, 0.02545451, 0.02660322, 0.02819251, 0.02966671, 0.03103669, 0.03234598, 0.03358441, 0.03476899, 0.03589718, 0.03697892, 0.03998717, 0.04274123, 0.04530015, 0.0477114, 0.05216542, 0.05624596, 0.06178825, 0.06688967, 0.07611586, 0.08534074, 0.09534268, 0.1279577, 0.1634751, 0.2008274, 0.2394613, 0.3552121, 0.4709721, 0.5867252, 0.7024589", \
            "0.02506049, 0.0266953, 0.02818357, 0.02956871, 0.03087194, 0.03266102, 0.03432541, 0.03587774, 0.03733911, 0.03874746, 0.04006675, 0.04133424, 0.04255377, 0.04592761, 0.04900956, 0.05187149, 0.05456381, 0.0594971, 0.06403306, 0.07013817, 0.07574514, 0.08588933, 0.09500201, 0.1040566, 0.1342362, 0.1677763, 0.2034392, 0.2405605, 0.3552017, 0.4709711, 0.5867205, 0.7024806", \
            "0.02849417, 0.03029028, 0.03193994, 0.03347283, 0.03490566, 0.03688256, 0.03870687, 0.04043379, 0.0420506, 0.04357447, 0.04504497, 0.04644063, 0.04780287, 0.05149662, 0.05488466, 0.05801939, 0.06095678, 0.06636815, 0.07131245, 0.07794608, 0.08404443, 0.09502015, 0.1048642, 0.1139067, 0.1418748, 0.1735774, 0.2076638, 0.2434062, 0.3552192, 0.4709699, 0.586695, 0.7024815", \
            "0.03180462, 0.03375696, 0.03554054, 0.03719571, 0.03876118, 0.04091377, 0.04289732, 0.04476277, 0.04652118, 0.04818793, 0.04978312, 0.05130817, 0.05275779, 0.05678023, 0.06045074, 0.06384328, 0.06701897, 0.07285984, 0.07818411, 0.08534487, 0.09189285, 0.1036404, 0.1141604, 0.1238212, 0.1505747, 0.1805365, 0.2131289, 0.2475511, 0.3561731, 0.47097, 0.5867252, 0.7024727", \
            "0.03898711, 0.04126064, 0.04335844, 0.04530213, 0.04711941, 0.04962878, 0.05195402, 0.05412381, 0.05617221, 0.05813061, 0.05997583, 0.06174419, 0.06344846, 0.06814153, 0.07240469, 0.0763319, 0.08002578, 0.08678597, 0.09292624, 0.1011602, 0.1086517, 0.1220763, 0.1340172, 0.1449555, 0.1732811, 0.1998931, 0.2293401, 0.2609773, 0.3627457, 0.4722916, 0.5867191, 0.7024658", \
            "0.04575485, 0.04830033, 0.05065137, 0.05286519, 0.05491734, 0.05772742, 0.06036375, 0.06282339, 0.06513732, 0.06732591, 0.06943435, 0.0714394, 0.07335666, 0.07861889, 0.0834409, 0.08786343, 0.09202322, 0.09959534, 0.1064901, 0.1156798, 0.1240554, 0.1389944, 0.1522379, 0.1643408, 0.1955315, 0.2224737, 0.249192, 0.278311, 0.3738506, 0.4783537, 0.588435, 0.7024834", \
            "0.05217164, 0.05500655, 0.05759574, 0.06000545, 0.06227543, 0.06541937, 0.06831814, 0.07101861, 0.073589, 0.07602272, 0.0783312, 0.08053153, 0.08265071, 0.08849947, 0.09378756, 0.09870059, 0.1032568, 0.1116114, 0.1191922, 0.1292878, 0.1384657, 0.1547906, 0.1692611, 0.182432, 0.2162715, 0.2454159, 0.2716473, 0.2985296, 0.3882641, 0.4880847, 0.5941438, 0.704579", \
            "0.05833974, 0.06140128, 0.06424281, 0.06688253, 0.0693432, 0.07273637, 0.07588651, 0.07886598, 0.08165022, 0.08427454, 0.08678987, 0.08921384, 0.09152292, 0.09785338, 0.1036166, 0.1089551, 0.11392, 0.1229841, 0.1312022, 0.1421614, 0.1520612, 0.169736, 0.1853428, 0.1994991, 0.2358709, 0.2670424, 0.2949736, 0.3208679, 0.4052464, 0.5006466, 0.6029598, 0.7100862", \
            "0.06522733, 0.06854006, 0.07161772, 0.07447568, 0.07716137, 0.08084002, 0.08427124, 0.08749648, 0.09054779, 0.09341944, 0.09614585, 0.09875036, 0.1012707, 0.1081744, 0.1144511, 0.1202025, 0.1255978, 0.1354675, 0.1443958, 0.1562522, 0.1670046, 0.1861028, 0.2029428, 0.2182092, 0.2572871, 0.2906751, 0.3204994, 0.3478491, 0.4274405, 0.5180145, 0.6161943, 0.7196715", \
            "0.07194766, 0.0754697, 0.07875866, 0.08182598, 0.08470089, 0.08866273, 0.09234576, 0.09580384, 0.09907374, 0.1021721, 0.1051327, 0.1079503, 0.1106404, 0.1180369, 0.1248106, 0.1310479, 0.1368292, 0.1473893, 0.1569448, 0.1697557, 0.1812788, 0.2017337, 0.2197291, 0.2360361, 0.2776581, 0.3131477, 0.3448227, 0.3737628, 0.4518265, 0.5379008, 0.6321362, 0.7321857", \
            "0.0784829, 0.08224083, 0.08571403, 0.0889509, 0.09202045, 0.09624415, 0.1001815, 0.103865, 0.1073323, 0.1106249, 0.1137758, 0.1167914, 0.1196907, 0.1275936, 0.1347769, 0.1414085, 0.1475993, 0.1589118, 0.1690977, 0.1826768, 0.1949385, 0.2166778, 0.2358096, 0.253112, 0.2972148, 0.3347416, 0.3680906, 0.3985785, 0.4779489, 0.5598146, 0.6503891, 0.7470753", \
            "0.08487813, 0.08884992, 0.09252148, 0.09594139, 0.09916371, 0.103618, 0.1077806, 0.1116852, 0.115368, 0.1188634, 0.1221857, 0.1253714, 0.1284224, 0.1368182, 0.1444585, 0.1514815, 0.1580339, 0.1700016, 0.1807808, 0.1951606, 0.2081421, 0.2311165, 0.2513231, 0.2695763, 0.3160345, 0.3554687, 0.3905017, 0.4224504, 0.5051081, 0.5835278, 0.6704979, 0.7640183", \
            "0.09117882, 0.09531619, 0.09916937, 0.1027778, 0.1061655, 0.1108421, 0.1152021, 0.1193051, 0.123187, 0.1268723, 0.1303843, 0.1337384, 0.1369572, 0.1458078, 0.1538441, 0.1612477, 0.1681428, 0.1807477, 0.192132, 0.2072766, 0.2209196, 0.2450994, 0.2663325, 0.285498, 0.3342227, 0.3755204, 0.4121396, 0.445491, 0.5316287, 0.6086701, 0.6922895, 0.7828275", \
            "0.09740403, 0.1016983, 0.1057147, 0.1094691, 0.1130078, 0.117919, 0.1224951, 0.1267836, 0.1308323, 0.1347014, 0.1383799, 0.1418966, 0.1452756, 0.1545288, 0.1629865, 0.1707606, 0.1780084, 0.1912402, 0.2031754, 0.2190359, 0.2333365, 0.2586568, 0.2808989, 0.3009383, 0.3518637, 0.3949235, 0.4331025, 0.467837, 0.5573457, 0.6350771, 0.7155455, 0.8031134", \
            "0.1035719, 0.107991, 0.1121416, 0.1160611, 0.1197626, 0.1248616, 0.1296193, 0.1341021, 0.1383428, 0.1423648, 0.146208, 0.1498871, 0.1534229, 0.1631138, 0.1719318, 0.1800642, 0.1876382, 0.2014512, 0.2139227, 0.2304995, 0.2454451, 0.2718864, 0.2950657, 0.3159754, 0.3689937, 0.4138253, 0.4534817, 0.4895196, 0.582304, 0.6622763, 0.7400373, 0.8248172", \
            "0.1096776, 0.1142365, 0.1185082, 0.1225396, 0.1263762, 0.131692, 0.1366429, 0.141298, 0.145696, 0.1498823, 0.153884, 0.1577172, 0.1614026, 0.171494, 0.1806531, 0.1891307, 0.1970219, 0.2114383, 0.2244409, 0.2416918, 0.2572521, 0.284769, 0.3088949, 0.3306333, 0.3857063, 0.4321923, 0.4733097, 0.5106274, 0.6065915, 0.6891373, 0.7656286, 0.8477185");
        }
      }
    }
  }
}
