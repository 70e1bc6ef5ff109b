/* Hand-written library for the curves tests, with two arcs of unequal tables.
   A to Y: cell_fall is 0.5 cell_rise + 0.02, rise_transition 2 cell_rise and
   fall_transition 1.5 cell_rise + 0.01. B to Y is A to Y plus 0.05 and takes its
   index from the template. No cell's four corners lie on a plane. */
library ("nokit_tt_025C_1v80") {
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
        index_1("0.1, 0.3, 1.0");
        index_2("0.01, 0.02, 0.05, 0.1");
    }
    cell ("nokit__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_3_4") {
                    index_1("0.1, 0.3, 1.0");
                    index_2("0.01, 0.02, 0.05, 0.1");
                    values("0.10, 0.14, 0.25, 0.42", \
                           "0.15, 0.20, 0.33, 0.52", \
                           "0.30, 0.37, 0.55, 0.80");
                }
                cell_fall ("del_3_4") {
                    index_1("0.1, 0.3, 1.0");
                    index_2("0.01, 0.02, 0.05, 0.1");
                    values("0.07, 0.09, 0.145, 0.23", \
                           "0.095, 0.12, 0.185, 0.28", \
                           "0.17, 0.205, 0.295, 0.42");
                }
                rise_transition ("del_3_4") {
                    index_1("0.1, 0.3, 1.0");
                    index_2("0.01, 0.02, 0.05, 0.1");
                    values("0.20, 0.28, 0.50, 0.84", \
                           "0.30, 0.40, 0.66, 1.04", \
                           "0.60, 0.74, 1.10, 1.60");
                }
                fall_transition ("del_3_4") {
                    index_1("0.1, 0.3, 1.0");
                    index_2("0.01, 0.02, 0.05, 0.1");
                    values("0.16, 0.22, 0.385, 0.64", \
                           "0.235, 0.31, 0.505, 0.79", \
                           "0.46, 0.565, 0.835, 1.21");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("del_3_4") {
                    values("0.15, 0.19, 0.30, 0.47", \
                           "0.20, 0.25, 0.38, 0.57", \
                           "0.35, 0.42, 0.60, 0.85");
                }
                cell_fall ("del_3_4") {
                    values("0.12, 0.14, 0.195, 0.28", \
                           "0.145, 0.17, 0.235, 0.33", \
                           "0.22, 0.255, 0.345, 0.47");
                }
                rise_transition ("del_3_4") {
                    values("0.25, 0.33, 0.55, 0.89", \
                           "0.35, 0.45, 0.71, 1.09", \
                           "0.65, 0.79, 1.15, 1.65");
                }
                fall_transition ("del_3_4") {
                    values("0.21, 0.27, 0.435, 0.69", \
                           "0.285, 0.36, 0.555, 0.84", \
                           "0.51, 0.615, 0.885, 1.26");
                }
            }
        }
    }
}
