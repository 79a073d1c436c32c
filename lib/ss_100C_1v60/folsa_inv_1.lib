/* folsa_inv_1 at ss_100C_1v60, written by folsa char from build/extracted/folsa_inv_1.spice; do not edit */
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
    cell ("folsa_inv_1") {
        area : 3.2844;
        cell_leakage_power : 0.0034063;
        leakage_power () {
            when : "!A";
            value : 0.003312;
        }
        leakage_power () {
            when : "A";
            value : 0.0035006;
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
            capacitance : 0.0019925;
            rise_capacitance : 0.0019959;
            fall_capacitance : 0.0019892;
            max_transition : 1.2;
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
                cell_rise ("delay_x1_7x7") {
                    values ("0.03788, 0.051759, 0.085126, 0.16381, 0.35958, 0.81589, 1.989", \
                            "0.046215, 0.060186, 0.093965, 0.17315, 0.36924, 0.82572, 1.999", \
                            "0.065311, 0.078944, 0.11264, 0.19213, 0.38865, 0.8454, 2.0188", \
                            "0.099772, 0.11754, 0.15162, 0.23088, 0.42772, 0.88482, 2.0584", \
                            "0.14755, 0.17483, 0.22319, 0.30502, 0.50162, 0.959, 2.1329", \
                            "0.21857, 0.26086, 0.33531, 0.45033, 0.65078, 1.108, 2.2822", \
                            "0.32303, 0.38802, 0.50305, 0.68004, 0.94821, 1.4072, 2.5812");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.032209, 0.050568, 0.096466, 0.20661, 0.48196, 1.1244, 2.7765", \
                            "0.032245, 0.050576, 0.096472, 0.20661, 0.48197, 1.1244, 2.7765", \
                            "0.034295, 0.050836, 0.09651, 0.20665, 0.48198, 1.1245, 2.7765", \
                            "0.050865, 0.062656, 0.099551, 0.20676, 0.48203, 1.1245, 2.7766", \
                            "0.079151, 0.094396, 0.12412, 0.21332, 0.48214, 1.1245, 2.7766", \
                            "0.12252, 0.1462, 0.18742, 0.26, 0.49, 1.1245, 2.7766", \
                            "0.19203, 0.22864, 0.29097, 0.3883, 0.57231, 1.1317, 2.7766");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.021905, 0.028662, 0.045047, 0.083901, 0.18074, 0.40656, 0.98717", \
                            "0.029888, 0.036794, 0.053398, 0.092421, 0.18935, 0.41521, 0.99584", \
                            "0.044156, 0.053108, 0.070369, 0.10954, 0.20659, 0.43252, 1.0132", \
                            "0.062277, 0.07635, 0.10183, 0.14406, 0.24119, 0.46717, 1.0479", \
                            "0.084145, 0.10526, 0.14344, 0.2041, 0.30648, 0.53236, 1.113", \
                            "0.1098, 0.14177, 0.19934, 0.29014, 0.4323, 0.6633, 1.2437", \
                            "0.13186, 0.1812, 0.26918, 0.40605, 0.61785, 0.92293, 1.5056");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.014909, 0.023488, 0.044956, 0.096503, 0.22539, 0.52612, 1.2994", \
                            "0.015361, 0.023544, 0.044984, 0.096516, 0.22539, 0.52612, 1.2994", \
                            "0.022742, 0.028601, 0.046608, 0.096574, 0.22542, 0.52614, 1.2994", \
                            "0.03721, 0.046038, 0.06096, 0.10168, 0.22557, 0.52619, 1.2995", \
                            "0.060225, 0.070946, 0.093171, 0.12994, 0.23349, 0.52625, 1.2995", \
                            "0.093609, 0.11088, 0.14231, 0.19366, 0.28449, 0.53568, 1.2995", \
                            "0.15226, 0.17832, 0.22375, 0.29635, 0.41705, 0.62561, 1.3054");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x1_7x7") {
                    values ("0.0046506, 0.0047295, 0.0047945, 0.0048379, 0.0048598, 0.004876, 0.0048799", \
                            "0.0044596, 0.0045546, 0.0046766, 0.0047685, 0.0048267, 0.0048603, 0.0048719", \
                            "0.0043407, 0.0044113, 0.0045303, 0.0046605, 0.0047662, 0.0048293, 0.0048575", \
                            "0.0042909, 0.0043132, 0.0043951, 0.0045261, 0.0046707, 0.0047665, 0.0048271", \
                            "0.0043049, 0.0043139, 0.0043233, 0.0044248, 0.0045585, 0.0046905, 0.0047855", \
                            "0.0043684, 0.0043571, 0.0043707, 0.004383, 0.0044765, 0.0046062, 0.0047327", \
                            "0.0046108, 0.0045676, 0.0045125, 0.0044702, 0.0044643, 0.0045323, 0.0046607");
                }
                fall_power ("energy_x1_7x7") {
                    values ("-0.00020232, -0.0001517, -0.00011211, -9.0882e-05, -8.0245e-05, -7.6397e-05, -7.4805e-05", \
                            "-0.00037192, -0.00027904, -0.00018572, -0.00012658, -9.6444e-05, -8.326e-05, -7.735e-05", \
                            "-0.00053115, -0.00043906, -0.00029951, -0.00018862, -0.00012512, -9.6315e-05, -8.2856e-05", \
                            "-0.00065973, -0.00056753, -0.00043984, -0.00028883, -0.00017794, -0.00012095, -9.3541e-05", \
                            "-0.0006846, -0.00065751, -0.00055299, -0.00040738, -0.00025454, -0.00016062, -0.00011123", \
                            "-0.00063487, -0.00064006, -0.00060135, -0.00050663, -0.00035406, -0.00022288, -0.00014121", \
                            "-0.00039989, -0.00044198, -0.0004862, -0.000492, -0.0004181, -0.00029267, -0.00018293");
                }
            }
        }
    }
}
