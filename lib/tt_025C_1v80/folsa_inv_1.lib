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
        cell_leakage_power : 0.0013784;
        leakage_power () {
            when : "!A";
            value : 0.0001216;
        }
        leakage_power () {
            when : "A";
            value : 0.0026352;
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
            capacitance : 0.0020383;
            rise_capacitance : 0.0020413;
            fall_capacitance : 0.0020353;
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
                    values ("0.026631, 0.03667, 0.060648, 0.11677, 0.25594, 0.58008, 1.4133", \
                            "0.034917, 0.04475, 0.068817, 0.12533, 0.26487, 0.58922, 1.4226", \
                            "0.052485, 0.062894, 0.086603, 0.14306, 0.2829, 0.60755, 1.4411", \
                            "0.078439, 0.094577, 0.12361, 0.17969, 0.31944, 0.64433, 1.4781", \
                            "0.1143, 0.13834, 0.18121, 0.24977, 0.38901, 0.71377, 1.5477", \
                            "0.16913, 0.20394, 0.26759, 0.36861, 0.52956, 0.85363, 1.6874", \
                            "0.25587, 0.30502, 0.39723, 0.54693, 0.78216, 1.1351, 1.9677");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.022175, 0.03538, 0.068394, 0.14761, 0.34565, 0.80773, 1.9959", \
                            "0.022236, 0.035414, 0.068411, 0.14762, 0.34565, 0.80773, 1.9959", \
                            "0.028553, 0.03873, 0.068589, 0.14766, 0.34567, 0.80774, 1.9959", \
                            "0.045736, 0.055738, 0.078899, 0.14895, 0.34575, 0.80778, 1.9959", \
                            "0.069158, 0.083702, 0.11087, 0.1672, 0.34654, 0.80785, 1.996", \
                            "0.10204, 0.12485, 0.16452, 0.22867, 0.37528, 0.80777, 1.996", \
                            "0.15163, 0.18576, 0.24663, 0.3403, 0.49166, 0.85083, 1.996");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.014733, 0.019135, 0.029725, 0.054733, 0.11699, 0.26211, 0.63524", \
                            "0.021458, 0.026382, 0.037087, 0.062212, 0.12454, 0.2697, 0.64284", \
                            "0.029118, 0.037106, 0.051583, 0.077335, 0.1397, 0.28489, 0.65805", \
                            "0.036419, 0.048556, 0.070702, 0.10646, 0.17024, 0.31537, 0.68851", \
                            "0.041119, 0.058854, 0.090923, 0.1432, 0.2269, 0.37289, 0.7458", \
                            "0.036964, 0.062985, 0.11061, 0.18685, 0.30864, 0.48884, 0.86092", \
                            "0.010791, 0.048491, 0.11758, 0.22959, 0.40773, 0.66884, 1.0928");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.0091419, 0.014612, 0.028303, 0.061189, 0.14341, 0.33527, 0.82864", \
                            "0.011756, 0.016016, 0.028459, 0.061213, 0.14342, 0.33528, 0.82864", \
                            "0.019711, 0.024913, 0.034656, 0.062647, 0.14347, 0.33529, 0.82865", \
                            "0.032554, 0.039809, 0.053114, 0.077, 0.14638, 0.33534, 0.82866", \
                            "0.051969, 0.062119, 0.081015, 0.11226, 0.17115, 0.33844, 0.82877", \
                            "0.078879, 0.093936, 0.12231, 0.16726, 0.24212, 0.37983, 0.82949", \
                            "0.12596, 0.14861, 0.18908, 0.25448, 0.3597, 0.52171, 0.89063");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x1_7x7") {
                    values ("0.0056598, 0.005797, 0.0059341, 0.0060327, 0.0060856, 0.0061182, 0.0061272", \
                            "0.0054228, 0.005534, 0.0057103, 0.0058822, 0.0060084, 0.0060804, 0.006111", \
                            "0.0053222, 0.0053863, 0.0055125, 0.0056911, 0.0058819, 0.006012, 0.0060768", \
                            "0.0053586, 0.0053732, 0.0053827, 0.0055174, 0.0057159, 0.0058896, 0.0060138", \
                            "0.005446, 0.0054643, 0.0054634, 0.0054524, 0.0055741, 0.0057564, 0.005931", \
                            "0.0058197, 0.0057438, 0.0056673, 0.0055917, 0.0055728, 0.0056664, 0.0058374", \
                            "0.0066986, 0.0065375, 0.0063203, 0.0060741, 0.00585, 0.0057366, 0.0057852");
                }
                fall_power ("energy_x1_7x7") {
                    values ("-0.00046674, -0.00037985, -0.00030603, -0.00026533, -0.00024606, -0.00023734, -0.00023418", \
                            "-0.00072092, -0.00058602, -0.00043541, -0.00033084, -0.00027511, -0.00025071, -0.00023905", \
                            "-0.00090947, -0.00077417, -0.0006107, -0.00043897, -0.0003286, -0.000275, -0.00024981", \
                            "-0.0010059, -0.00090326, -0.00077766, -0.00058825, -0.00041322, -0.00031666, -0.00026796", \
                            "-0.00087783, -0.00091641, -0.00084998, -0.00071062, -0.0005237, -0.00037902, -0.00029702", \
                            "-0.00058915, -0.00063966, -0.00070814, -0.00071208, -0.00060102, -0.00045079, -0.00033597", \
                            "0.00034648, 0.00015524, -0.00010205, -0.00033938, -0.00046566, -0.00044032, -0.00035183");
                }
            }
        }
    }
}
