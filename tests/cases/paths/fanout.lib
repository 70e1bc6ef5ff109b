/*
 * Paths bench case: clkbuf_4 and clkinv_2 with tables that are linear in
 * the input transition and the load, so that OpenSTA interpolates them
 * exactly and each delay and slew of the fanout path has a value by hand.
 * clkbuf_4 X: cell_rise 0.1 + t + C, cell_fall 0.2 + t + C,
 *   rise_transition 0.03 + C, fall_transition 0.04 + C.
 * clkinv_2 Y: cell_rise 0.3 + t + C, cell_fall 0.5 + t + C,
 *   rise_transition 0.07 + C, fall_transition 0.09 + C.
 * Here t is the input transition in ns and C the load in pF. clkinv_2 A has
 * 0.005 pF, so the four clkinv_2 on clkbuf_4 X load it with 0.02 pF.
 */
library ("paths_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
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
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0, 1");
        index_2("0, 1");
    }
    cell ("sky130_fd_sc_hd__clkbuf_4") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 1;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    values("0.1, 1.1", "1.1, 2.1");
                }
                cell_fall ("del_2_2") {
                    values("0.2, 1.2", "1.2, 2.2");
                }
                rise_transition ("del_2_2") {
                    values("0.03, 1.03", "0.03, 1.03");
                }
                fall_transition ("del_2_2") {
                    values("0.04, 1.04", "0.04, 1.04");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkinv_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    values("0.3, 1.3", "1.3, 2.3");
                }
                cell_fall ("del_2_2") {
                    values("0.5, 1.5", "1.5, 2.5");
                }
                rise_transition ("del_2_2") {
                    values("0.07, 1.07", "0.07, 1.07");
                }
                fall_transition ("del_2_2") {
                    values("0.09, 1.09", "0.09, 1.09");
                }
            }
        }
    }
}
