/* folsa_inv_1 at tt_025C_1v80, 2x2 tables from ngspice transients of folsa_inv_1.spice (straight ramp, 50 % delay, 20-80 % transition) */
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
                    values ("0.0266, 1.4133", \
                        "0.2560, 1.9678");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0222, 1.9959", \
                        "0.1511, 1.9959");
                }
                cell_fall ("delay_2x2") {
                    values ("0.0147, 0.6353", \
                        "0.0108, 1.0928");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0091, 0.8286", \
                        "0.1252, 0.8904");
                }
            }
        }
    }
}
