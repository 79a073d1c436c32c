/* folsa_tap_1 at tt_025C_1v80, written by folsa char from build/extracted/folsa_tap_1.spice; do not edit */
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
    cell ("folsa_tap_1") {
        area : 1.0948;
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
    }
}
