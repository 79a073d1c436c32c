/* folsa_buf_2 at tt_025C_1v80, written by folsa char from build/extracted/folsa_buf_2.spice; do not edit */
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
    cell ("folsa_buf_2") {
        area : 5.474;
        cell_leakage_power : 0.0041342;
        leakage_power () {
            when : "!A";
            value : 0.0053908;
        }
        leakage_power () {
            when : "A";
            value : 0.0028775;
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
            capacitance : 0.0021292;
            rise_capacitance : 0.0021333;
            fall_capacitance : 0.0021251;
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
                    values ("0.059133, 0.070056, 0.094865, 0.15159, 0.29108, 0.61534, 1.4486", \
                            "0.066399, 0.07728, 0.10201, 0.15877, 0.29832, 0.6226, 1.4559", \
                            "0.081253, 0.091948, 0.11648, 0.17323, 0.31298, 0.63741, 1.4708", \
                            "0.10478, 0.11593, 0.14051, 0.19714, 0.33699, 0.66159, 1.495", \
                            "0.1313, 0.14391, 0.16886, 0.22535, 0.36519, 0.68986, 1.5234", \
                            "0.1594, 0.17382, 0.20053, 0.25714, 0.39698, 0.72186, 1.5555", \
                            "0.17879, 0.19662, 0.22751, 0.28547, 0.42472, 0.74957, 1.5834");
                }
                rise_transition ("delay_x2_7x7") {
                    values ("0.020817, 0.03329, 0.065468, 0.14436, 0.34238, 0.80446, 1.9927", \
                            "0.020906, 0.033329, 0.065481, 0.14436, 0.34238, 0.80446, 1.9927", \
                            "0.021496, 0.03368, 0.065578, 0.14439, 0.34239, 0.80447, 1.9927", \
                            "0.024396, 0.035873, 0.066707, 0.1446, 0.34241, 0.80449, 1.9927", \
                            "0.033178, 0.04185, 0.069804, 0.14583, 0.34276, 0.80454, 1.9927", \
                            "0.039963, 0.047833, 0.074241, 0.14725, 0.34354, 0.80501, 1.9927", \
                            "0.049796, 0.059963, 0.082855, 0.15099, 0.34446, 0.80587, 1.9932");
                }
                cell_fall ("delay_x2_7x7") {
                    values ("0.084425, 0.092992, 0.10888, 0.13838, 0.20266, 0.3481, 0.7213", \
                            "0.092335, 0.10088, 0.11677, 0.14628, 0.21056, 0.356, 0.7292", \
                            "0.10995, 0.11846, 0.13432, 0.16386, 0.22817, 0.37361, 0.74682", \
                            "0.14676, 0.15522, 0.17114, 0.20074, 0.2651, 0.41057, 0.7838", \
                            "0.20658, 0.21599, 0.23355, 0.2647, 0.3295, 0.4749, 0.84809", \
                            "0.29549, 0.30765, 0.32853, 0.36266, 0.42986, 0.576, 0.9489", \
                            "0.42745, 0.44257, 0.46897, 0.50953, 0.58097, 0.72778, 1.1014");
                }
                fall_transition ("delay_x2_7x7") {
                    values ("0.018581, 0.024522, 0.037838, 0.068342, 0.14681, 0.33683, 0.83", \
                            "0.018637, 0.024615, 0.037902, 0.068364, 0.14681, 0.33683, 0.83", \
                            "0.019001, 0.024973, 0.038183, 0.068541, 0.14684, 0.33685, 0.83001", \
                            "0.01987, 0.026066, 0.039605, 0.06925, 0.14697, 0.33692, 0.83004", \
                            "0.027471, 0.033609, 0.044143, 0.072469, 0.14836, 0.33713, 0.83012", \
                            "0.035559, 0.041798, 0.054266, 0.080917, 0.15274, 0.33868, 0.83011", \
                            "0.047262, 0.054618, 0.069245, 0.094785, 0.16183, 0.34203, 0.83181");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x2_7x7") {
                    values ("0.0092529, 0.0095611, 0.010011, 0.010389, 0.010588, 0.010665, 0.010697", \
                            "0.0090734, 0.0093634, 0.009785, 0.010177, 0.010403, 0.01049, 0.010521", \
                            "0.0087326, 0.008973, 0.0093388, 0.0097493, 0.010059, 0.010204, 0.010262", \
                            "0.0085757, 0.0086431, 0.0089613, 0.0093544, 0.0097304, 0.009954, 0.01006", \
                            "0.0084028, 0.0083376, 0.0087709, 0.0090439, 0.009459, 0.0097506, 0.0099161", \
                            "0.0087066, 0.0085765, 0.0088632, 0.00911, 0.0094799, 0.0098262, 0.01006", \
                            "0.0093606, 0.0093472, 0.0094248, 0.0096161, 0.0099394, 0.010298, 0.010597");
                }
                fall_power ("energy_x2_7x7") {
                    values ("0.016072, 0.01639, 0.016817, 0.017145, 0.017317, 0.017397, 0.017427", \
                            "0.015776, 0.016096, 0.01653, 0.016854, 0.017029, 0.01711, 0.01714", \
                            "0.015541, 0.015847, 0.01624, 0.016574, 0.016776, 0.01687, 0.016907", \
                            "0.015302, 0.015591, 0.015909, 0.016293, 0.016558, 0.016684, 0.016754", \
                            "0.015544, 0.015545, 0.015712, 0.016143, 0.016477, 0.016682, 0.016792", \
                            "0.015433, 0.01561, 0.015848, 0.016214, 0.016581, 0.016827, 0.01696", \
                            "0.016299, 0.016358, 0.016451, 0.016725, 0.017088, 0.01739, 0.017584");
                }
            }
        }
    }
}
