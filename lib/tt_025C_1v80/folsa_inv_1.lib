/* folsa_inv_1 at tt_025C_1v80, written by folsa char from build/extracted/folsa_inv_1.spice; do not edit */
library ("folsa_tt_025C_1v80") {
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
        cell_leakage_power : 0.0013767;
        leakage_power () {
            when : "!A";
            value : 0.00012164;
        }
        leakage_power () {
            when : "A";
            value : 0.0026318;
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
            capacitance : 0.0020311;
            rise_capacitance : 0.0020329;
            fall_capacitance : 0.0020293;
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
                    values ("0.026833, 0.037001, 0.061283, 0.11811, 0.25905, 0.58732, 1.4311", \
                            "0.035103, 0.045064, 0.06944, 0.12666, 0.26798, 0.59646, 1.4404", \
                            "0.052752, 0.063212, 0.087214, 0.14439, 0.28601, 0.61478, 1.4589", \
                            "0.078961, 0.095068, 0.12427, 0.18101, 0.32254, 0.65156, 1.4959", \
                            "0.11514, 0.13914, 0.18219, 0.25111, 0.39208, 0.72096, 1.5655", \
                            "0.16987, 0.20505, 0.26899, 0.37053, 0.53264, 0.86084, 1.7053", \
                            "0.257, 0.30645, 0.39923, 0.54975, 0.78629, 1.1423, 1.9855");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.022382, 0.035765, 0.069197, 0.14943, 0.34999, 0.81796, 2.0213", \
                            "0.022418, 0.035789, 0.069199, 0.14943, 0.34999, 0.81796, 2.0213", \
                            "0.028517, 0.038814, 0.069405, 0.14947, 0.35001, 0.81796, 2.0213", \
                            "0.04419, 0.055061, 0.078835, 0.1504, 0.35004, 0.818, 2.0213", \
                            "0.066879, 0.082002, 0.10994, 0.16784, 0.35079, 0.81802, 2.0213", \
                            "0.101, 0.12393, 0.16409, 0.22938, 0.37881, 0.81807, 2.0213", \
                            "0.15138, 0.18572, 0.24706, 0.34147, 0.49449, 0.85981, 2.0213");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.014692, 0.019091, 0.029678, 0.054684, 0.11693, 0.26206, 0.63519", \
                            "0.021413, 0.026345, 0.037045, 0.062166, 0.12449, 0.26965, 0.64279", \
                            "0.029167, 0.037105, 0.051596, 0.077294, 0.13965, 0.28484, 0.658", \
                            "0.036667, 0.048768, 0.070773, 0.1064, 0.1702, 0.31532, 0.68846", \
                            "0.041169, 0.058956, 0.091271, 0.14333, 0.22686, 0.37285, 0.74575", \
                            "0.037057, 0.063118, 0.11056, 0.18687, 0.30859, 0.4888, 0.86088", \
                            "0.01045, 0.048266, 0.11754, 0.22948, 0.40765, 0.66879, 1.0927");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.0091199, 0.014585, 0.028277, 0.061164, 0.14339, 0.33525, 0.82861", \
                            "0.011709, 0.016, 0.028436, 0.061189, 0.14339, 0.33525, 0.82861", \
                            "0.019321, 0.02451, 0.034697, 0.062629, 0.14345, 0.33527, 0.82862", \
                            "0.031233, 0.03861, 0.052473, 0.076619, 0.14636, 0.33532, 0.82864", \
                            "0.049049, 0.059711, 0.079076, 0.11136, 0.17114, 0.33842, 0.82875", \
                            "0.077836, 0.093427, 0.1214, 0.1667, 0.24212, 0.37982, 0.82947", \
                            "0.12518, 0.14798, 0.18885, 0.25417, 0.3597, 0.52171, 0.89062");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x1_7x7") {
                    values ("0.0056297, 0.0057669, 0.005904, 0.0060025, 0.0060552, 0.0060876, 0.0060966", \
                            "0.0053941, 0.0055043, 0.0056804, 0.0058522, 0.0059782, 0.0060498, 0.0060804", \
                            "0.0053009, 0.0053644, 0.0054859, 0.0056614, 0.0058518, 0.0059814, 0.0060462", \
                            "0.0053042, 0.0053277, 0.0053843, 0.0054967, 0.0056862, 0.005859, 0.005985", \
                            "0.0054249, 0.0054094, 0.0054072, 0.0054463, 0.0055444, 0.0057258, 0.0059004", \
                            "0.0057804, 0.0057141, 0.0056295, 0.005558, 0.0055422, 0.0056358, 0.0058086", \
                            "0.0066587, 0.0065008, 0.0062833, 0.0060385, 0.0058167, 0.005706, 0.0057546");
                }
                fall_power ("energy_x1_7x7") {
                    values ("-0.00046017, -0.00037435, -0.00030175, -0.00026182, -0.00024294, -0.0002344, -0.00023131", \
                            "-0.00070957, -0.00057754, -0.00042882, -0.00032603, -0.00027139, -0.00024749, -0.00023607", \
                            "-0.00089639, -0.00078004, -0.0006016, -0.00043214, -0.00032379, -0.00027131, -0.00024661", \
                            "-0.00097666, -0.00091079, -0.00076913, -0.00058051, -0.00040676, -0.00031205, -0.00026436", \
                            "-0.00090735, -0.00089954, -0.00084386, -0.00070319, -0.0005152, -0.00037303, -0.00029274", \
                            "-0.00057064, -0.00063949, -0.00070432, -0.00070219, -0.00059093, -0.00044298, -0.00033055", \
                            "0.00034242, 0.00015723, -9.6207e-05, -0.00033183, -0.00045598, -0.00043118, -0.00034496");
                }
            }
        }
    }
}
