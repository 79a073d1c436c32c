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
            capacitance : 0.0020293;
            rise_capacitance : 0.0020323;
            fall_capacitance : 0.0020263;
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
                            "0.035106, 0.045064, 0.06944, 0.12666, 0.26798, 0.59646, 1.4404", \
                            "0.052709, 0.063203, 0.087211, 0.14439, 0.28601, 0.61478, 1.4589", \
                            "0.078779, 0.095002, 0.12424, 0.18098, 0.32254, 0.65156, 1.4959", \
                            "0.11478, 0.139, 0.18208, 0.25108, 0.39208, 0.72096, 1.5655", \
                            "0.16985, 0.20486, 0.26892, 0.37052, 0.53264, 0.86084, 1.7053", \
                            "0.25686, 0.30637, 0.39912, 0.54974, 0.78629, 1.1423, 1.9855");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.022382, 0.035765, 0.069197, 0.14943, 0.34999, 0.81796, 2.0213", \
                            "0.022439, 0.035789, 0.069199, 0.14943, 0.34999, 0.81796, 2.0213", \
                            "0.028655, 0.039007, 0.069415, 0.14947, 0.35001, 0.81796, 2.0213", \
                            "0.045866, 0.055999, 0.079512, 0.15062, 0.35004, 0.818, 2.0213", \
                            "0.069391, 0.083924, 0.11142, 0.16854, 0.35079, 0.81802, 2.0213", \
                            "0.10242, 0.12531, 0.16524, 0.23, 0.37881, 0.81807, 2.0213", \
                            "0.15196, 0.18628, 0.24756, 0.34195, 0.49449, 0.85981, 2.0213");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.014692, 0.019091, 0.029678, 0.054684, 0.11693, 0.26206, 0.63519", \
                            "0.021416, 0.026345, 0.037045, 0.062166, 0.12449, 0.26965, 0.64279", \
                            "0.029058, 0.037055, 0.051543, 0.077294, 0.13965, 0.28484, 0.658", \
                            "0.03633, 0.048485, 0.07065, 0.10641, 0.1702, 0.31532, 0.68846", \
                            "0.040991, 0.058738, 0.090847, 0.14314, 0.22686, 0.37285, 0.74575", \
                            "0.036752, 0.062814, 0.1105, 0.18677, 0.30859, 0.4888, 0.86088", \
                            "0.010429, 0.048189, 0.11739, 0.22946, 0.40765, 0.66879, 1.0927");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.0091199, 0.014585, 0.028277, 0.061164, 0.14339, 0.33525, 0.82861", \
                            "0.011742, 0.016, 0.028436, 0.061189, 0.14339, 0.33525, 0.82861", \
                            "0.019677, 0.024908, 0.034639, 0.062629, 0.14345, 0.33527, 0.82862", \
                            "0.032538, 0.039808, 0.053098, 0.076999, 0.14636, 0.33532, 0.82864", \
                            "0.051915, 0.062085, 0.080997, 0.11226, 0.17114, 0.33842, 0.82875", \
                            "0.078797, 0.093919, 0.12231, 0.16725, 0.24212, 0.37982, 0.82947", \
                            "0.12596, 0.14863, 0.1891, 0.25449, 0.3597, 0.52171, 0.89062");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x1_7x7") {
                    values ("0.0056297, 0.0057669, 0.005904, 0.0060025, 0.0060552, 0.0060876, 0.0060966", \
                            "0.0053931, 0.0055043, 0.0056804, 0.0058522, 0.0059782, 0.0060498, 0.0060804", \
                            "0.0052929, 0.0053571, 0.005483, 0.0056614, 0.0058518, 0.0059814, 0.0060462", \
                            "0.0053293, 0.0053419, 0.0053539, 0.005488, 0.0056862, 0.005859, 0.005985", \
                            "0.0054163, 0.0054347, 0.0054322, 0.0054234, 0.0055444, 0.0057258, 0.0059004", \
                            "0.0057868, 0.0057119, 0.0056358, 0.0055602, 0.0055422, 0.0056358, 0.0058086", \
                            "0.0066602, 0.0065001, 0.0062842, 0.0060395, 0.0058167, 0.005706, 0.0057546");
                }
                fall_power ("energy_x1_7x7") {
                    values ("-0.00046017, -0.00037435, -0.00030175, -0.00026182, -0.00024294, -0.0002344, -0.00023131", \
                            "-0.00071134, -0.00057754, -0.00042882, -0.00032603, -0.00027139, -0.00024749, -0.00023607", \
                            "-0.00089815, -0.00076362, -0.00060147, -0.00043214, -0.00032379, -0.00027131, -0.00024661", \
                            "-0.00099477, -0.00089196, -0.00076679, -0.00057912, -0.00040676, -0.00031205, -0.00026436", \
                            "-0.00086564, -0.00090544, -0.00083863, -0.00069993, -0.0005152, -0.00037303, -0.00029274", \
                            "-0.00057932, -0.0006294, -0.0006977, -0.00070132, -0.00059093, -0.00044298, -0.00033055", \
                            "0.0003526, 0.0001619, -9.4401e-05, -0.00033066, -0.00045598, -0.00043118, -0.00034496");
                }
            }
        }
    }
}
