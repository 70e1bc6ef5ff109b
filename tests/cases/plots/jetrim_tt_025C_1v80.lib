/* Hand-written library for the plot tests at the conditions of tt_025C_1v80.
   Its tables are made up, so that the kit's shipped tables drawn beside them
   differ. clkinv_2's slew axis lies inside the kit's and inv_6's starts below
   it. */
library ("jetrim_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("del_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__clkinv_2") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_3_4") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.02, 0.05, 0.30, 1.10", \
                           "0.07, 0.11, 0.38, 1.20", \
                           "0.25, 0.33, 0.70, 1.60");
                }
                cell_fall ("del_3_4") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.015, 0.04, 0.24, 0.90", \
                           "0.06, 0.09, 0.31, 1.00", \
                           "0.22, 0.28, 0.60, 1.40");
                }
                rise_transition ("del_3_4") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.012, 0.06, 0.45, 1.45", \
                           "0.05, 0.09, 0.47, 1.46", \
                           "0.16, 0.20, 0.55, 1.50");
                }
                fall_transition ("del_3_4") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.010, 0.05, 0.38, 1.30", \
                           "0.04, 0.08, 0.40, 1.31", \
                           "0.14, 0.18, 0.48, 1.38");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_6") {
        area : 8.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.011;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_3_4") {
                    index_1("0.005, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.02, 0.03, 0.10, 0.33", \
                           "0.07, 0.09, 0.17, 0.41", \
                           "0.25, 0.29, 0.44, 0.72");
                }
                cell_fall ("del_3_4") {
                    index_1("0.005, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.015, 0.025, 0.08, 0.26", \
                           "0.06, 0.07, 0.14, 0.33", \
                           "0.22, 0.25, 0.38, 0.60");
                }
                rise_transition ("del_3_4") {
                    index_1("0.005, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.012, 0.025, 0.15, 0.52", \
                           "0.05, 0.06, 0.18, 0.54", \
                           "0.16, 0.17, 0.26, 0.60");
                }
                fall_transition ("del_3_4") {
                    index_1("0.005, 0.2, 1.5");
                    index_2("0.0005, 0.01, 0.1, 0.4");
                    values("0.010, 0.02, 0.12, 0.44", \
                           "0.04, 0.05, 0.15, 0.46", \
                           "0.14, 0.15, 0.22, 0.52");
                }
            }
        }
    }
}
