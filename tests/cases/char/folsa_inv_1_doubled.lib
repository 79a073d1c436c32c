/* folsa_inv_1.lib with every table value doubled */
library ("folsa_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.2");
        index_2 ("0.0005, 0.15");
    }
    cell ("folsa_inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    values ("0.0532, 2.8266", \
                        "0.5120, 3.9356");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0444, 3.9918", \
                        "0.3022, 3.9918");
                }
                cell_fall ("delay_2x2") {
                    values ("0.0294, 1.2706", \
                        "0.0216, 2.1856");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0182, 1.6572", \
                        "0.2504, 1.7808");
                }
            }
        }
    }
}
