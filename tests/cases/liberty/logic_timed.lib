/* two-input and mux cells with a timing arc from every input, cases for the model check */
library ("folsa_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
    }
    lu_table_template ("delay_x1_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
        index_2 ("0.0005, 0.004, 0.01, 0.06, 0.15");
    }
    power_lut_template ("energy_x1_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
        index_2 ("0.0005, 0.004, 0.01, 0.06, 0.15");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.03, 0.15, 0.6");
        index_2 ("0.03, 0.15, 0.6");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.15, 0.6");
    }
    cell ("folsa_case_nand2") {
        area : 3.7536;
        cell_leakage_power : 0.0034;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0270, 0.0331, 0.0483, 0.0849, 0.1765, 0.3901, 0.9395", \
                        "0.0328, 0.0389, 0.0541, 0.0908, 0.1825, 0.3964, 0.9465", \
                        "0.0444, 0.0505, 0.0658, 0.1026, 0.1945, 0.4090, 0.9605", \
                        "0.0676, 0.0737, 0.0891, 0.1261, 0.2185, 0.4341, 0.9885", \
                        "0.1111, 0.1173, 0.1329, 0.1702, 0.2635, 0.4812, 1.0410", \
                        "0.1982, 0.2045, 0.2204, 0.2584, 0.3535, 0.5754, 1.1460", \
                        "0.3723, 0.3789, 0.3953, 0.4348, 0.5335, 0.7638, 1.3560");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0223, 0.0345, 0.0650, 0.1382, 0.3213, 0.7484, 1.8468", \
                        "0.0307, 0.0429, 0.0734, 0.1467, 0.3299, 0.7573, 1.8564", \
                        "0.0475, 0.0597, 0.0903, 0.1637, 0.3471, 0.7751, 1.8756", \
                        "0.0811, 0.0934, 0.1240, 0.1976, 0.3815, 0.8106, 1.9140", \
                        "0.1442, 0.1565, 0.1873, 0.2612, 0.4460, 0.8772, 1.9860", \
                        "0.2702, 0.2827, 0.3138, 0.3884, 0.5750, 1.0104, 2.1300", \
                        "0.5223, 0.5350, 0.5667, 0.6428, 0.8330, 1.2768, 2.4180");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0215, 0.0258, 0.0365, 0.0623, 0.1269, 0.2775, 0.6649", \
                        "0.0261, 0.0304, 0.0411, 0.0670, 0.1317, 0.2826, 0.6707", \
                        "0.0353, 0.0396, 0.0504, 0.0764, 0.1413, 0.2928, 0.6823", \
                        "0.0537, 0.0580, 0.0689, 0.0951, 0.1605, 0.3131, 0.7055", \
                        "0.0882, 0.0926, 0.1037, 0.1302, 0.1965, 0.3512, 0.7490", \
                        "0.1573, 0.1618, 0.1732, 0.2004, 0.2685, 0.4274, 0.8360", \
                        "0.2954, 0.3002, 0.3121, 0.3408, 0.4125, 0.5798, 1.0100");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0180, 0.0266, 0.0481, 0.0997, 0.2288, 0.5299, 1.3043", \
                        "0.0254, 0.0340, 0.0555, 0.1072, 0.2364, 0.5378, 1.3129", \
                        "0.0402, 0.0488, 0.0704, 0.1222, 0.2516, 0.5536, 1.3301", \
                        "0.0698, 0.0785, 0.1001, 0.1521, 0.2820, 0.5851, 1.3645", \
                        "0.1254, 0.1341, 0.1559, 0.2082, 0.3390, 0.6442, 1.4290", \
                        "0.2364, 0.2453, 0.2674, 0.3204, 0.4530, 0.7624, 1.5580", \
                        "0.4585, 0.4676, 0.4903, 0.5448, 0.6810, 0.9988, 1.8160");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0311, 0.0374, 0.0531, 0.0909, 0.1855, 0.4061, 0.9735", \
                        "0.0369, 0.0432, 0.0589, 0.0968, 0.1915, 0.4124, 0.9805", \
                        "0.0485, 0.0548, 0.0706, 0.1086, 0.2035, 0.4250, 0.9945", \
                        "0.0717, 0.0780, 0.0939, 0.1321, 0.2275, 0.4501, 1.0225", \
                        "0.1152, 0.1216, 0.1377, 0.1762, 0.2725, 0.4972, 1.0750", \
                        "0.2023, 0.2088, 0.2252, 0.2644, 0.3625, 0.5914, 1.1800", \
                        "0.3764, 0.3832, 0.4001, 0.4408, 0.5425, 0.7798, 1.3900");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0225, 0.0351, 0.0666, 0.1422, 0.3313, 0.7724, 1.9068", \
                        "0.0309, 0.0435, 0.0750, 0.1507, 0.3399, 0.7813, 1.9164", \
                        "0.0477, 0.0603, 0.0919, 0.1677, 0.3571, 0.7991, 1.9356", \
                        "0.0813, 0.0940, 0.1256, 0.2016, 0.3915, 0.8346, 1.9740", \
                        "0.1444, 0.1571, 0.1889, 0.2652, 0.4560, 0.9012, 2.0460", \
                        "0.2704, 0.2833, 0.3154, 0.3924, 0.5850, 1.0344, 2.1900", \
                        "0.5225, 0.5356, 0.5683, 0.6468, 0.8430, 1.3008, 2.4780");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0236, 0.0282, 0.0397, 0.0673, 0.1364, 0.2975, 0.7119", \
                        "0.0282, 0.0328, 0.0443, 0.0720, 0.1412, 0.3026, 0.7177", \
                        "0.0374, 0.0420, 0.0536, 0.0814, 0.1508, 0.3128, 0.7293", \
                        "0.0558, 0.0605, 0.0721, 0.1001, 0.1700, 0.3331, 0.7525", \
                        "0.0904, 0.0951, 0.1069, 0.1352, 0.2060, 0.3712, 0.7960", \
                        "0.1594, 0.1643, 0.1764, 0.2054, 0.2780, 0.4474, 0.8830", \
                        "0.2975, 0.3026, 0.3153, 0.3458, 0.4220, 0.5998, 1.0570");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0183, 0.0275, 0.0505, 0.1057, 0.2438, 0.5659, 1.3943", \
                        "0.0257, 0.0349, 0.0579, 0.1132, 0.2514, 0.5738, 1.4029", \
                        "0.0405, 0.0497, 0.0728, 0.1282, 0.2666, 0.5896, 1.4201", \
                        "0.0701, 0.0794, 0.1025, 0.1581, 0.2970, 0.6211, 1.4545", \
                        "0.1257, 0.1350, 0.1583, 0.2142, 0.3540, 0.6802, 1.5190", \
                        "0.2367, 0.2462, 0.2698, 0.3264, 0.4680, 0.7984, 1.6480", \
                        "0.4588, 0.4685, 0.4927, 0.5508, 0.6960, 1.0348, 1.9060");
                }
            }
        }
    }
    cell ("folsa_case_nor2") {
        area : 3.7536;
        cell_leakage_power : 0.0029;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0415, 0.0507, 0.0737, 0.1289, 0.2670, 0.5891, 1.4175", \
                        "0.0473, 0.0565, 0.0795, 0.1348, 0.2730, 0.5954, 1.4245", \
                        "0.0589, 0.0681, 0.0912, 0.1466, 0.2850, 0.6080, 1.4385", \
                        "0.0821, 0.0914, 0.1145, 0.1701, 0.3090, 0.6331, 1.4665", \
                        "0.1257, 0.1350, 0.1583, 0.2142, 0.3540, 0.6802, 1.5190", \
                        "0.2127, 0.2222, 0.2458, 0.3024, 0.4440, 0.7744, 1.6240", \
                        "0.3868, 0.3965, 0.4207, 0.4788, 0.6240, 0.9628, 1.8340");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0254, 0.0438, 0.0898, 0.2002, 0.4763, 1.1204, 2.7768", \
                        "0.0338, 0.0522, 0.0982, 0.2087, 0.4849, 1.1293, 2.7864", \
                        "0.0506, 0.0690, 0.1151, 0.2257, 0.5021, 1.1471, 2.8056", \
                        "0.0842, 0.1027, 0.1488, 0.2596, 0.5365, 1.1826, 2.8440", \
                        "0.1473, 0.1658, 0.2121, 0.3232, 0.6010, 1.2492, 2.9160", \
                        "0.2733, 0.2920, 0.3386, 0.4504, 0.7300, 1.3824, 3.0600", \
                        "0.5254, 0.5443, 0.5915, 0.7048, 0.9880, 1.6488, 3.3480");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0180, 0.0214, 0.0299, 0.0503, 0.1014, 0.2205, 0.5269", \
                        "0.0226, 0.0260, 0.0345, 0.0550, 0.1062, 0.2256, 0.5327", \
                        "0.0318, 0.0352, 0.0438, 0.0644, 0.1158, 0.2358, 0.5443", \
                        "0.0502, 0.0537, 0.0623, 0.0831, 0.1350, 0.2561, 0.5675", \
                        "0.0848, 0.0883, 0.0971, 0.1182, 0.1710, 0.2942, 0.6110", \
                        "0.1538, 0.1575, 0.1666, 0.1884, 0.2430, 0.3704, 0.6980", \
                        "0.2919, 0.2958, 0.3055, 0.3288, 0.3870, 0.5228, 0.8720");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0171, 0.0239, 0.0409, 0.0817, 0.1838, 0.4219, 1.0343", \
                        "0.0245, 0.0313, 0.0483, 0.0892, 0.1914, 0.4298, 1.0429", \
                        "0.0393, 0.0461, 0.0632, 0.1042, 0.2066, 0.4456, 1.0601", \
                        "0.0689, 0.0758, 0.0929, 0.1341, 0.2370, 0.4771, 1.0945", \
                        "0.1245, 0.1314, 0.1487, 0.1902, 0.2940, 0.5362, 1.1590", \
                        "0.2355, 0.2426, 0.2602, 0.3024, 0.4080, 0.6544, 1.2880", \
                        "0.4576, 0.4649, 0.4831, 0.5268, 0.6360, 0.8908, 1.5460");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0374, 0.0464, 0.0689, 0.1229, 0.2580, 0.5731, 1.3835", \
                        "0.0432, 0.0522, 0.0747, 0.1288, 0.2640, 0.5794, 1.3905", \
                        "0.0548, 0.0638, 0.0864, 0.1406, 0.2760, 0.5920, 1.4045", \
                        "0.0780, 0.0871, 0.1097, 0.1641, 0.3000, 0.6171, 1.4325", \
                        "0.1216, 0.1307, 0.1535, 0.2082, 0.3450, 0.6642, 1.4850", \
                        "0.2086, 0.2179, 0.2410, 0.2964, 0.4350, 0.7584, 1.5900", \
                        "0.3827, 0.3922, 0.4159, 0.4728, 0.6150, 0.9468, 1.8000");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0252, 0.0432, 0.0882, 0.1962, 0.4663, 1.0964, 2.7168", \
                        "0.0336, 0.0516, 0.0966, 0.2047, 0.4749, 1.1053, 2.7264", \
                        "0.0504, 0.0684, 0.1135, 0.2217, 0.4921, 1.1231, 2.7456", \
                        "0.0840, 0.1021, 0.1472, 0.2556, 0.5265, 1.1586, 2.7840", \
                        "0.1471, 0.1652, 0.2105, 0.3192, 0.5910, 1.2252, 2.8560", \
                        "0.2731, 0.2914, 0.3370, 0.4464, 0.7200, 1.3584, 3.0000", \
                        "0.5252, 0.5437, 0.5899, 0.7008, 0.9780, 1.6248, 3.2880");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0159, 0.0191, 0.0271, 0.0463, 0.0944, 0.2065, 0.4949", \
                        "0.0205, 0.0237, 0.0317, 0.0510, 0.0992, 0.2116, 0.5007", \
                        "0.0297, 0.0329, 0.0410, 0.0604, 0.1088, 0.2218, 0.5123", \
                        "0.0481, 0.0514, 0.0595, 0.0791, 0.1280, 0.2421, 0.5355", \
                        "0.0827, 0.0860, 0.0943, 0.1142, 0.1640, 0.2802, 0.5790", \
                        "0.1517, 0.1552, 0.1638, 0.1844, 0.2360, 0.3564, 0.6660", \
                        "0.2898, 0.2935, 0.3027, 0.3248, 0.3800, 0.5088, 0.8400");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0169, 0.0233, 0.0393, 0.0777, 0.1738, 0.3979, 0.9743", \
                        "0.0243, 0.0307, 0.0467, 0.0852, 0.1814, 0.4058, 0.9829", \
                        "0.0391, 0.0455, 0.0616, 0.1002, 0.1966, 0.4216, 1.0001", \
                        "0.0687, 0.0752, 0.0913, 0.1301, 0.2270, 0.4531, 1.0345", \
                        "0.1243, 0.1308, 0.1471, 0.1862, 0.2840, 0.5122, 1.0990", \
                        "0.2353, 0.2420, 0.2586, 0.2984, 0.3980, 0.6304, 1.2280", \
                        "0.4574, 0.4643, 0.4815, 0.5228, 0.6260, 0.8668, 1.4860");
                }
            }
        }
    }
    cell ("folsa_case_mux2") {
        area : 8.7584;
        cell_leakage_power : 0.0061;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A0") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0018;
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0019;
        }
        pin ("S") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0035;
        }
        pin ("X") {
            direction : "output";
            function : "(A0&!S)|(A1&S)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0769, 0.0808, 0.0905, 0.1139, 0.1725, 0.3091, 0.6605", \
                        "0.0827, 0.0866, 0.0963, 0.1198, 0.1785, 0.3154, 0.6675", \
                        "0.0943, 0.0982, 0.1080, 0.1316, 0.1905, 0.3280, 0.6815", \
                        "0.1175, 0.1214, 0.1313, 0.1551, 0.2145, 0.3531, 0.7095", \
                        "0.1610, 0.1650, 0.1751, 0.1992, 0.2595, 0.4002, 0.7620", \
                        "0.2481, 0.2522, 0.2626, 0.2874, 0.3495, 0.4944, 0.8670", \
                        "0.4222, 0.4266, 0.4375, 0.4638, 0.5295, 0.6828, 1.0770");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0201, 0.0279, 0.0474, 0.0942, 0.2113, 0.4844, 1.1868", \
                        "0.0285, 0.0363, 0.0558, 0.1027, 0.2199, 0.4933, 1.1964", \
                        "0.0453, 0.0531, 0.0727, 0.1197, 0.2371, 0.5111, 1.2156", \
                        "0.0789, 0.0868, 0.1064, 0.1536, 0.2715, 0.5466, 1.2540", \
                        "0.1420, 0.1499, 0.1697, 0.2172, 0.3360, 0.6132, 1.3260", \
                        "0.2680, 0.2761, 0.2962, 0.3444, 0.4650, 0.7464, 1.4700", \
                        "0.5201, 0.5284, 0.5491, 0.5988, 0.7230, 1.0128, 1.7580");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0849, 0.0880, 0.0957, 0.1143, 0.1609, 0.2695, 0.5489", \
                        "0.0895, 0.0926, 0.1003, 0.1190, 0.1657, 0.2746, 0.5547", \
                        "0.0987, 0.1018, 0.1096, 0.1284, 0.1753, 0.2848, 0.5663", \
                        "0.1171, 0.1202, 0.1281, 0.1471, 0.1945, 0.3051, 0.5895", \
                        "0.1516, 0.1548, 0.1629, 0.1822, 0.2305, 0.3432, 0.6330", \
                        "0.2207, 0.2240, 0.2324, 0.2524, 0.3025, 0.4194, 0.7200", \
                        "0.3588, 0.3624, 0.3713, 0.3928, 0.4465, 0.5718, 0.8940");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0168, 0.0230, 0.0385, 0.0757, 0.1688, 0.3859, 0.9443", \
                        "0.0242, 0.0304, 0.0459, 0.0832, 0.1764, 0.3938, 0.9529", \
                        "0.0390, 0.0452, 0.0608, 0.0982, 0.1916, 0.4096, 0.9701", \
                        "0.0686, 0.0749, 0.0905, 0.1281, 0.2220, 0.4411, 1.0045", \
                        "0.1242, 0.1305, 0.1463, 0.1842, 0.2790, 0.5002, 1.0690", \
                        "0.2352, 0.2417, 0.2578, 0.2964, 0.3930, 0.6184, 1.1980", \
                        "0.4573, 0.4640, 0.4807, 0.5208, 0.6210, 0.8548, 1.4560");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0799, 0.0838, 0.0935, 0.1169, 0.1755, 0.3121, 0.6635", \
                        "0.0857, 0.0896, 0.0993, 0.1228, 0.1815, 0.3184, 0.6705", \
                        "0.0973, 0.1012, 0.1110, 0.1346, 0.1935, 0.3310, 0.6845", \
                        "0.1205, 0.1244, 0.1343, 0.1581, 0.2175, 0.3561, 0.7125", \
                        "0.1640, 0.1680, 0.1781, 0.2022, 0.2625, 0.4032, 0.7650", \
                        "0.2511, 0.2552, 0.2656, 0.2904, 0.3525, 0.4974, 0.8700", \
                        "0.4252, 0.4296, 0.4405, 0.4668, 0.5325, 0.6858, 1.0800");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0201, 0.0279, 0.0474, 0.0942, 0.2113, 0.4844, 1.1868", \
                        "0.0285, 0.0363, 0.0558, 0.1027, 0.2199, 0.4933, 1.1964", \
                        "0.0453, 0.0531, 0.0727, 0.1197, 0.2371, 0.5111, 1.2156", \
                        "0.0789, 0.0868, 0.1064, 0.1536, 0.2715, 0.5466, 1.2540", \
                        "0.1420, 0.1499, 0.1697, 0.2172, 0.3360, 0.6132, 1.3260", \
                        "0.2680, 0.2761, 0.2962, 0.3444, 0.4650, 0.7464, 1.4700", \
                        "0.5201, 0.5284, 0.5491, 0.5988, 0.7230, 1.0128, 1.7580");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0879, 0.0910, 0.0987, 0.1173, 0.1639, 0.2725, 0.5519", \
                        "0.0925, 0.0956, 0.1033, 0.1220, 0.1687, 0.2776, 0.5577", \
                        "0.1017, 0.1048, 0.1126, 0.1314, 0.1783, 0.2878, 0.5693", \
                        "0.1201, 0.1232, 0.1311, 0.1501, 0.1975, 0.3081, 0.5925", \
                        "0.1546, 0.1578, 0.1659, 0.1852, 0.2335, 0.3462, 0.6360", \
                        "0.2237, 0.2270, 0.2354, 0.2554, 0.3055, 0.4224, 0.7230", \
                        "0.3618, 0.3654, 0.3743, 0.3958, 0.4495, 0.5748, 0.8970");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0168, 0.0230, 0.0385, 0.0757, 0.1688, 0.3859, 0.9443", \
                        "0.0242, 0.0304, 0.0459, 0.0832, 0.1764, 0.3938, 0.9529", \
                        "0.0390, 0.0452, 0.0608, 0.0982, 0.1916, 0.4096, 0.9701", \
                        "0.0686, 0.0749, 0.0905, 0.1281, 0.2220, 0.4411, 1.0045", \
                        "0.1242, 0.1305, 0.1463, 0.1842, 0.2790, 0.5002, 1.0690", \
                        "0.2352, 0.2417, 0.2578, 0.2964, 0.3930, 0.6184, 1.1980", \
                        "0.4573, 0.4640, 0.4807, 0.5208, 0.6210, 0.8548, 1.4560");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0979, 0.1019, 0.1119, 0.1359, 0.1960, 0.3361, 0.6965", \
                        "0.1037, 0.1077, 0.1177, 0.1418, 0.2020, 0.3424, 0.7035", \
                        "0.1153, 0.1193, 0.1294, 0.1536, 0.2140, 0.3550, 0.7175", \
                        "0.1385, 0.1426, 0.1527, 0.1771, 0.2380, 0.3801, 0.7455", \
                        "0.1821, 0.1862, 0.1965, 0.2212, 0.2830, 0.4272, 0.7980", \
                        "0.2691, 0.2734, 0.2840, 0.3094, 0.3730, 0.5214, 0.9030", \
                        "0.4432, 0.4477, 0.4589, 0.4858, 0.5530, 0.7098, 1.1130");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0202, 0.0282, 0.0482, 0.0962, 0.2163, 0.4964, 1.2168", \
                        "0.0286, 0.0366, 0.0566, 0.1047, 0.2249, 0.5053, 1.2264", \
                        "0.0454, 0.0534, 0.0735, 0.1217, 0.2421, 0.5231, 1.2456", \
                        "0.0790, 0.0871, 0.1072, 0.1556, 0.2765, 0.5586, 1.2840", \
                        "0.1421, 0.1502, 0.1705, 0.2192, 0.3410, 0.6252, 1.3560", \
                        "0.2681, 0.2764, 0.2970, 0.3464, 0.4700, 0.7584, 1.5000", \
                        "0.5202, 0.5287, 0.5499, 0.6008, 0.7280, 1.0248, 1.7880");
                }
                cell_fall ("delay_7x7") {
                    values ("0.1059, 0.1091, 0.1171, 0.1363, 0.1844, 0.2965, 0.5849", \
                        "0.1105, 0.1137, 0.1217, 0.1410, 0.1892, 0.3016, 0.5907", \
                        "0.1197, 0.1229, 0.1310, 0.1504, 0.1988, 0.3118, 0.6023", \
                        "0.1381, 0.1414, 0.1495, 0.1691, 0.2180, 0.3321, 0.6255", \
                        "0.1727, 0.1760, 0.1843, 0.2042, 0.2540, 0.3702, 0.6690", \
                        "0.2417, 0.2452, 0.2538, 0.2744, 0.3260, 0.4464, 0.7560", \
                        "0.3798, 0.3835, 0.3927, 0.4148, 0.4700, 0.5988, 0.9300");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0169, 0.0233, 0.0393, 0.0777, 0.1738, 0.3979, 0.9743", \
                        "0.0243, 0.0307, 0.0467, 0.0852, 0.1814, 0.4058, 0.9829", \
                        "0.0391, 0.0455, 0.0616, 0.1002, 0.1966, 0.4216, 1.0001", \
                        "0.0687, 0.0752, 0.0913, 0.1301, 0.2270, 0.4531, 1.0345", \
                        "0.1243, 0.1308, 0.1471, 0.1862, 0.2840, 0.5122, 1.0990", \
                        "0.2353, 0.2420, 0.2586, 0.2984, 0.3980, 0.6304, 1.2280", \
                        "0.4574, 0.4643, 0.4815, 0.5228, 0.6260, 0.8668, 1.4860");
                }
            }
        }
    }
    cell ("folsa_case_xor2") {
        area : 8.7584;
        cell_leakage_power : 0.0058;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0041;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0038;
        }
        pin ("X") {
            direction : "output";
            function : "A^B";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0625, 0.0677, 0.0807, 0.1119, 0.1900, 0.3721, 0.8405", \
                        "0.0683, 0.0735, 0.0865, 0.1178, 0.1960, 0.3784, 0.8475", \
                        "0.0799, 0.0851, 0.0982, 0.1296, 0.2080, 0.3910, 0.8615", \
                        "0.1031, 0.1084, 0.1215, 0.1531, 0.2320, 0.4161, 0.8895", \
                        "0.1467, 0.1520, 0.1653, 0.1972, 0.2770, 0.4632, 0.9420", \
                        "0.2337, 0.2392, 0.2528, 0.2854, 0.3670, 0.5574, 1.0470", \
                        "0.4078, 0.4135, 0.4277, 0.4618, 0.5470, 0.7458, 1.2570");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0214, 0.0318, 0.0578, 0.1202, 0.2763, 0.6404, 1.5768", \
                        "0.0298, 0.0402, 0.0662, 0.1287, 0.2849, 0.6493, 1.5864", \
                        "0.0466, 0.0570, 0.0831, 0.1457, 0.3021, 0.6671, 1.6056", \
                        "0.0802, 0.0907, 0.1168, 0.1796, 0.3365, 0.7026, 1.6440", \
                        "0.1433, 0.1538, 0.1801, 0.2432, 0.4010, 0.7692, 1.7160", \
                        "0.2693, 0.2800, 0.3066, 0.3704, 0.5300, 0.9024, 1.8600", \
                        "0.5214, 0.5323, 0.5595, 0.6248, 0.7880, 1.1688, 2.1480");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0532, 0.0570, 0.0665, 0.0893, 0.1464, 0.2795, 0.6219", \
                        "0.0578, 0.0616, 0.0711, 0.0940, 0.1512, 0.2846, 0.6277", \
                        "0.0670, 0.0708, 0.0804, 0.1034, 0.1608, 0.2948, 0.6393", \
                        "0.0854, 0.0893, 0.0989, 0.1221, 0.1800, 0.3151, 0.6625", \
                        "0.1200, 0.1239, 0.1337, 0.1572, 0.2160, 0.3532, 0.7060", \
                        "0.1890, 0.1931, 0.2032, 0.2274, 0.2880, 0.4294, 0.7930", \
                        "0.3271, 0.3314, 0.3421, 0.3678, 0.4320, 0.5818, 0.9670");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0175, 0.0251, 0.0441, 0.0897, 0.2038, 0.4699, 1.1543", \
                        "0.0249, 0.0325, 0.0515, 0.0972, 0.2114, 0.4778, 1.1629", \
                        "0.0397, 0.0473, 0.0664, 0.1122, 0.2266, 0.4936, 1.1801", \
                        "0.0693, 0.0770, 0.0961, 0.1421, 0.2570, 0.5251, 1.2145", \
                        "0.1249, 0.1326, 0.1519, 0.1982, 0.3140, 0.5842, 1.2790", \
                        "0.2359, 0.2438, 0.2634, 0.3104, 0.4280, 0.7024, 1.4080", \
                        "0.4580, 0.4661, 0.4863, 0.5348, 0.6560, 0.9388, 1.6660");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0676, 0.0730, 0.0865, 0.1189, 0.2000, 0.3891, 0.8755", \
                        "0.0734, 0.0788, 0.0923, 0.1248, 0.2060, 0.3954, 0.8825", \
                        "0.0850, 0.0904, 0.1040, 0.1366, 0.2180, 0.4080, 0.8965", \
                        "0.1082, 0.1137, 0.1273, 0.1601, 0.2420, 0.4331, 0.9245", \
                        "0.1518, 0.1573, 0.1711, 0.2042, 0.2870, 0.4802, 0.9770", \
                        "0.2388, 0.2445, 0.2586, 0.2924, 0.3770, 0.5744, 1.0820", \
                        "0.4129, 0.4188, 0.4335, 0.4688, 0.5570, 0.7628, 1.2920");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0216, 0.0324, 0.0594, 0.1242, 0.2863, 0.6644, 1.6368", \
                        "0.0300, 0.0408, 0.0678, 0.1327, 0.2949, 0.6733, 1.6464", \
                        "0.0468, 0.0576, 0.0847, 0.1497, 0.3121, 0.6911, 1.6656", \
                        "0.0804, 0.0913, 0.1184, 0.1836, 0.3465, 0.7266, 1.7040", \
                        "0.1435, 0.1544, 0.1817, 0.2472, 0.4110, 0.7932, 1.7760", \
                        "0.2695, 0.2806, 0.3082, 0.3744, 0.5400, 0.9264, 1.9200", \
                        "0.5216, 0.5329, 0.5611, 0.6288, 0.7980, 1.1928, 2.2080");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0502, 0.0539, 0.0631, 0.0853, 0.1409, 0.2705, 0.6039", \
                        "0.0548, 0.0585, 0.0677, 0.0900, 0.1457, 0.2756, 0.6097", \
                        "0.0640, 0.0677, 0.0770, 0.0994, 0.1553, 0.2858, 0.6213", \
                        "0.0824, 0.0861, 0.0955, 0.1181, 0.1745, 0.3061, 0.6445", \
                        "0.1169, 0.1207, 0.1303, 0.1532, 0.2105, 0.3442, 0.6880", \
                        "0.1860, 0.1899, 0.1998, 0.2234, 0.2825, 0.4204, 0.7750", \
                        "0.3241, 0.3283, 0.3387, 0.3638, 0.4265, 0.5728, 0.9490");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0174, 0.0248, 0.0433, 0.0877, 0.1988, 0.4579, 1.1243", \
                        "0.0248, 0.0322, 0.0507, 0.0952, 0.2064, 0.4658, 1.1329", \
                        "0.0396, 0.0470, 0.0656, 0.1102, 0.2216, 0.4816, 1.1501", \
                        "0.0692, 0.0767, 0.0953, 0.1401, 0.2520, 0.5131, 1.1845", \
                        "0.1248, 0.1323, 0.1511, 0.1962, 0.3090, 0.5722, 1.2490", \
                        "0.2358, 0.2435, 0.2626, 0.3084, 0.4230, 0.6904, 1.3780", \
                        "0.4579, 0.4658, 0.4855, 0.5328, 0.6510, 0.9268, 1.6360");
                }
            }
        }
    }
}
