/* folsa_buf_2 at tt_025C_1v80, written by folsa char from build/extracted/folsa_buf_2.spice */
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
    cell ("folsa_buf_2") {
        area : 5.474;
        cell_leakage_power : 0.0061;
        leakage_power () {
            when : "!A";
            value : 0.0049;
        }
        leakage_power () {
            when : "A";
            value : 0.0072;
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
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.0616, 0.0640, 0.0700, 0.0844, 0.1204, 0.2044, 0.4204", \
                        "0.0659, 0.0686, 0.0752, 0.0911, 0.1308, 0.2236, 0.4621", \
                        "0.0745, 0.0773, 0.0846, 0.1020, 0.1455, 0.2470, 0.5080", \
                        "0.0914, 0.0944, 0.1022, 0.1208, 0.1673, 0.2758, 0.5548", \
                        "0.1229, 0.1261, 0.1342, 0.1536, 0.2020, 0.3150, 0.6056", \
                        "0.1860, 0.1893, 0.1975, 0.2174, 0.2670, 0.3828, 0.6805", \
                        "0.3120, 0.3153, 0.3237, 0.3438, 0.3941, 0.5114, 0.8131");
                }
                rise_transition ("delay_7x7") {
                    values ("0.0164, 0.0205, 0.0310, 0.0560, 0.1185, 0.2643, 0.6393", \
                        "0.0174, 0.0217, 0.0323, 0.0578, 0.1215, 0.2703, 0.6528", \
                        "0.0195, 0.0238, 0.0346, 0.0606, 0.1256, 0.2773, 0.6673", \
                        "0.0235, 0.0279, 0.0389, 0.0653, 0.1313, 0.2853, 0.6813", \
                        "0.0310, 0.0355, 0.0466, 0.0732, 0.1399, 0.2954, 0.6952", \
                        "0.0460, 0.0505, 0.0617, 0.0885, 0.1555, 0.3120, 0.7142", \
                        "0.0760, 0.0805, 0.0917, 0.1186, 0.1859, 0.3428, 0.7464");
                }
                cell_fall ("delay_7x7") {
                    values ("0.0636, 0.0653, 0.0694, 0.0793, 0.1041, 0.1618, 0.3103", \
                        "0.0671, 0.0690, 0.0736, 0.0846, 0.1121, 0.1764, 0.3418", \
                        "0.0740, 0.0760, 0.0811, 0.0933, 0.1236, 0.1945, 0.3768", \
                        "0.0877, 0.0899, 0.0953, 0.1084, 0.1410, 0.2171, 0.4128", \
                        "0.1132, 0.1155, 0.1212, 0.1348, 0.1689, 0.2484, 0.4528", \
                        "0.1643, 0.1666, 0.1724, 0.1864, 0.2214, 0.3029, 0.5127", \
                        "0.2663, 0.2686, 0.2746, 0.2887, 0.3242, 0.4069, 0.6197");
                }
                fall_transition ("delay_7x7") {
                    values ("0.0136, 0.0165, 0.0239, 0.0416, 0.0858, 0.1891, 0.4546", \
                        "0.0144, 0.0174, 0.0249, 0.0430, 0.0882, 0.1936, 0.4648", \
                        "0.0160, 0.0191, 0.0268, 0.0452, 0.0914, 0.1990, 0.4758", \
                        "0.0193, 0.0224, 0.0302, 0.0490, 0.0958, 0.2052, 0.4864", \
                        "0.0253, 0.0284, 0.0363, 0.0553, 0.1026, 0.2131, 0.4973", \
                        "0.0373, 0.0405, 0.0484, 0.0675, 0.1151, 0.2263, 0.5122", \
                        "0.0613, 0.0645, 0.0725, 0.0916, 0.1394, 0.2510, 0.5379");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0064, 0.0064, 0.0064, 0.0065, 0.0066, 0.0068, 0.0073", \
                        "0.0065, 0.0065, 0.0065, 0.0065, 0.0066, 0.0068, 0.0074", \
                        "0.0066, 0.0066, 0.0066, 0.0066, 0.0067, 0.0069, 0.0074", \
                        "0.0067, 0.0067, 0.0067, 0.0068, 0.0069, 0.0071, 0.0076", \
                        "0.0070, 0.0070, 0.0071, 0.0071, 0.0072, 0.0074, 0.0079", \
                        "0.0077, 0.0077, 0.0077, 0.0077, 0.0078, 0.0080, 0.0086", \
                        "0.0089, 0.0089, 0.0089, 0.0090, 0.0091, 0.0093, 0.0098");
                }
                fall_power ("energy_7x7") {
                    values ("0.0059, 0.0059, 0.0059, 0.0060, 0.0060, 0.0062, 0.0067", \
                        "0.0060, 0.0060, 0.0060, 0.0060, 0.0061, 0.0063, 0.0067", \
                        "0.0060, 0.0060, 0.0060, 0.0061, 0.0062, 0.0063, 0.0068", \
                        "0.0062, 0.0062, 0.0062, 0.0062, 0.0063, 0.0065, 0.0069", \
                        "0.0064, 0.0064, 0.0065, 0.0065, 0.0066, 0.0067, 0.0072", \
                        "0.0070, 0.0070, 0.0070, 0.0070, 0.0071, 0.0073, 0.0077", \
                        "0.0081, 0.0081, 0.0081, 0.0081, 0.0082, 0.0084, 0.0088");
                }
            }
        }
    }
}
