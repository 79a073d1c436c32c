/* folsa_buf_2 at ss_100C_1v60, written by folsa char from build/extracted/folsa_buf_2.spice; do not edit */
library ("folsa_ss_100C_1v60") {
    /* internal_power: an input pin carries the energy of its edges that leave the outputs alone,
       each from the state that takes the most. An edge that switches outputs carries the rest of
       its energy on their arcs, an equal share on each output that it switches. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.2;
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_x1_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
    }
    power_lut_template ("energy_x1_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
    }
    lu_table_template ("delay_x2_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.3");
    }
    power_lut_template ("energy_x2_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.3");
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
    power_lut_template ("energy_input_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
    }
    power_lut_template ("energy_async_5") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.01, 0.15, 1.2");
        index_2 ("0.01, 0.15, 1.2");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.15, 1.2");
    }
    cell ("folsa_buf_2") {
        area : 5.474;
        cell_leakage_power : 0.0074922;
        leakage_power () {
            when : "!A";
            value : 0.0068653;
        }
        leakage_power () {
            when : "A";
            value : 0.0081191;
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
            capacitance : 0.0020675;
            rise_capacitance : 0.0020698;
            fall_capacitance : 0.0020651;
            max_transition : 1.2;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.3;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_x2_7x7") {
                    values ("0.091053, 0.10695, 0.14252, 0.22338, 0.42241, 0.88536, 2.0752", \
                            "0.099278, 0.11515, 0.15071, 0.23163, 0.43068, 0.89362, 2.0834", \
                            "0.11604, 0.13179, 0.1672, 0.24818, 0.44741, 0.91042, 2.1002", \
                            "0.14921, 0.16486, 0.20014, 0.28119, 0.48066, 0.9439, 2.1338", \
                            "0.19783, 0.21427, 0.25016, 0.33131, 0.53112, 0.99456, 2.1846", \
                            "0.26474, 0.28277, 0.31979, 0.40135, 0.60151, 1.065, 2.2552", \
                            "0.35067, 0.37243, 0.41259, 0.49485, 0.69477, 1.1589, 2.349");
                }
                rise_transition ("delay_x2_7x7") {
                    values ("0.031076, 0.048725, 0.093955, 0.205, 0.48419, 1.1358, 2.8113", \
                            "0.031105, 0.048758, 0.093965, 0.205, 0.48419, 1.1358, 2.8113", \
                            "0.031131, 0.048784, 0.094034, 0.20502, 0.4842, 1.1358, 2.8113", \
                            "0.031588, 0.049095, 0.094136, 0.20504, 0.48425, 1.1358, 2.8113", \
                            "0.035094, 0.051951, 0.095785, 0.20552, 0.4843, 1.1359, 2.8113", \
                            "0.041906, 0.057593, 0.099299, 0.20751, 0.48516, 1.1359, 2.8113", \
                            "0.055455, 0.069819, 0.10737, 0.21059, 0.48679, 1.1371, 2.8114");
                }
                cell_fall ("delay_x2_7x7") {
                    values ("0.12693, 0.13956, 0.16333, 0.20816, 0.30753, 0.5338, 1.1146", \
                            "0.1354, 0.14802, 0.17181, 0.21666, 0.31603, 0.54229, 1.123", \
                            "0.15383, 0.16641, 0.19014, 0.235, 0.33438, 0.56065, 1.1414", \
                            "0.19253, 0.20505, 0.22875, 0.27367, 0.3731, 0.5994, 1.1802", \
                            "0.26551, 0.27811, 0.30195, 0.34708, 0.44662, 0.67297, 1.2538", \
                            "0.38518, 0.40024, 0.42702, 0.4749, 0.57602, 0.80232, 1.3831", \
                            "0.56239, 0.58177, 0.61451, 0.66792, 0.77283, 1.0008, 1.5812");
                }
                fall_transition ("delay_x2_7x7") {
                    values ("0.027177, 0.036396, 0.05724, 0.10535, 0.22936, 0.52802, 1.3012", \
                            "0.027205, 0.036447, 0.057276, 0.10536, 0.22936, 0.52802, 1.3012", \
                            "0.027225, 0.036483, 0.057419, 0.10541, 0.22939, 0.52803, 1.3012", \
                            "0.027288, 0.036581, 0.057532, 0.10569, 0.22949, 0.52808, 1.3012", \
                            "0.028603, 0.037589, 0.058086, 0.10598, 0.22985, 0.52812, 1.3012", \
                            "0.037916, 0.046632, 0.066078, 0.1119, 0.23221, 0.52831, 1.3012", \
                            "0.053747, 0.063308, 0.082149, 0.12477, 0.2403, 0.53175, 1.3016");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x2_7x7") {
                    values ("0.0075369, 0.0077772, 0.0081005, 0.0083469, 0.0084664, 0.0085119, 0.0085295", \
                            "0.0074344, 0.0076679, 0.0079904, 0.0082489, 0.0083749, 0.0084159, 0.0084303", \
                            "0.0072686, 0.0074756, 0.0077653, 0.0080425, 0.0082065, 0.0082671, 0.0082863", \
                            "0.0070096, 0.0071775, 0.0074294, 0.0077024, 0.0078893, 0.0079983, 0.0080398", \
                            "0.0068082, 0.0069436, 0.0071614, 0.0074384, 0.0077499, 0.0079135, 0.0079902", \
                            "0.0067229, 0.0068234, 0.007, 0.007247, 0.0075232, 0.0077375, 0.0078622", \
                            "0.0068434, 0.0069078, 0.0070368, 0.0072416, 0.0075081, 0.0077567, 0.0079358");
                }
                fall_power ("energy_x2_7x7") {
                    values ("0.012688, 0.012954, 0.01329, 0.013536, 0.013659, 0.013716, 0.013737", \
                            "0.012522, 0.012787, 0.013138, 0.013379, 0.013502, 0.013558, 0.013577", \
                            "0.012352, 0.012607, 0.01294, 0.013189, 0.01332, 0.013379, 0.013401", \
                            "0.01218, 0.012401, 0.012706, 0.01298, 0.013141, 0.013212, 0.01325", \
                            "0.012011, 0.012191, 0.01247, 0.012775, 0.012984, 0.0131, 0.013156", \
                            "0.011945, 0.012076, 0.012317, 0.012624, 0.012901, 0.013067, 0.013153", \
                            "0.012087, 0.012164, 0.012341, 0.012609, 0.012915, 0.013137, 0.013268");
                }
            }
        }
    }
}
