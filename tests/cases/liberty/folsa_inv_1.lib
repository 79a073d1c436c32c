/* folsa_inv_1 at tt_025C_1v80, written by folsa char from build/extracted/folsa_inv_1.spice */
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
    cell ("folsa_inv_1") {
        area : 3.2844;
        cell_leakage_power : 0.0027;
        leakage_power () {
            when : "!A";
            value : 0.0012;
        }
        leakage_power () {
            when : "A";
            value : 0.0026;
        }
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
            capacitance : 0.0021;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0263, 0.0310, 0.0425, 0.0703, 0.1398, 0.3020, 0.7190", \
                        "0.0303, 0.0354, 0.0480, 0.0783, 0.1540, 0.3308, 0.7853", \
                        "0.0381, 0.0436, 0.0573, 0.0901, 0.1721, 0.3634, 0.8554", \
                        "0.0535, 0.0593, 0.0738, 0.1086, 0.1956, 0.3986, 0.9206", \
                        "0.0821, 0.0881, 0.1032, 0.1392, 0.2295, 0.4400, 0.9812", \
                        "0.1392, 0.1453, 0.1607, 0.1976, 0.2898, 0.5049, 1.0580", \
                        "0.2532, 0.2594, 0.2750, 0.3123, 0.4056, 0.6233, 1.1831");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0195, 0.0278, 0.0485, 0.0981, 0.2221, 0.5114, 1.2554", \
                        "0.0280, 0.0365, 0.0577, 0.1086, 0.2357, 0.5323, 1.2950", \
                        "0.0449, 0.0536, 0.0753, 0.1274, 0.2577, 0.5616, 1.3431", \
                        "0.0786, 0.0875, 0.1096, 0.1627, 0.2954, 0.6052, 1.4017", \
                        "0.1417, 0.1506, 0.1730, 0.2268, 0.3611, 0.6746, 1.4808", \
                        "0.2677, 0.2767, 0.2993, 0.3534, 0.4888, 0.8046, 1.6167", \
                        "0.5197, 0.5288, 0.5514, 0.6058, 0.7417, 1.0588, 1.8742");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0216, 0.0247, 0.0326, 0.0515, 0.0988, 0.2090, 0.4925", \
                        "0.0243, 0.0278, 0.0365, 0.0572, 0.1092, 0.2303, 0.5420", \
                        "0.0297, 0.0335, 0.0429, 0.0655, 0.1222, 0.2543, 0.5940", \
                        "0.0402, 0.0442, 0.0543, 0.0784, 0.1388, 0.2797, 0.6420", \
                        "0.0598, 0.0640, 0.0744, 0.0996, 0.1623, 0.3088, 0.6856", \
                        "0.0988, 0.1031, 0.1138, 0.1395, 0.2038, 0.3538, 0.7394", \
                        "0.1769, 0.1812, 0.1921, 0.2181, 0.2832, 0.4351, 0.8257");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0159, 0.0216, 0.0359, 0.0703, 0.1563, 0.3570, 0.8730", \
                        "0.0232, 0.0290, 0.0438, 0.0792, 0.1677, 0.3742, 0.9052", \
                        "0.0376, 0.0437, 0.0589, 0.0953, 0.1863, 0.3986, 0.9446", \
                        "0.0665, 0.0727, 0.0882, 0.1254, 0.2184, 0.4354, 0.9934", \
                        "0.1205, 0.1268, 0.1425, 0.1803, 0.2745, 0.4945, 1.0603", \
                        "0.2286, 0.2349, 0.2508, 0.2888, 0.3839, 0.6057, 1.1762", \
                        "0.4446, 0.4510, 0.4669, 0.5051, 0.6006, 0.8235, 1.3966");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0021, 0.0021, 0.0021, 0.0022, 0.0022, 0.0024, 0.0027", \
                        "0.0021, 0.0021, 0.0021, 0.0022, 0.0022, 0.0024, 0.0027", \
                        "0.0022, 0.0022, 0.0022, 0.0022, 0.0023, 0.0024, 0.0028", \
                        "0.0023, 0.0023, 0.0023, 0.0023, 0.0024, 0.0025, 0.0029", \
                        "0.0024, 0.0024, 0.0024, 0.0025, 0.0025, 0.0027, 0.0030", \
                        "0.0028, 0.0028, 0.0028, 0.0028, 0.0029, 0.0030, 0.0034", \
                        "0.0034, 0.0034, 0.0034, 0.0035, 0.0035, 0.0037, 0.0040");
                }
                fall_power ("energy_7x7") {
                    values ("0.0017, 0.0017, 0.0017, 0.0017, 0.0018, 0.0019, 0.0022", \
                        "0.0017, 0.0017, 0.0017, 0.0018, 0.0018, 0.0019, 0.0022", \
                        "0.0018, 0.0018, 0.0018, 0.0018, 0.0018, 0.0019, 0.0022", \
                        "0.0018, 0.0018, 0.0018, 0.0019, 0.0019, 0.0020, 0.0023", \
                        "0.0020, 0.0020, 0.0020, 0.0020, 0.0020, 0.0022, 0.0024", \
                        "0.0022, 0.0022, 0.0023, 0.0023, 0.0023, 0.0024, 0.0027", \
                        "0.0028, 0.0028, 0.0028, 0.0028, 0.0029, 0.0030, 0.0032");
                }
            }
        }
    }
}
