/* Hand-written test fixture of the closure check: the max_capacitance of nokit__inv_2 is not a number. */
library ("nokit_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("nokit__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1400000000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000, 0.2000000000");
                    values("0.0200000000, 0.4000000000, 1.4500000000", \
                        "0.2000000000, 0.5500000000, 1.5500000000", \
                        "0.6000000000, 0.9000000000, 1.9000000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000, 0.2000000000");
                    values("0.0150000000, 0.3000000000, 1.1000000000", \
                        "0.1500000000, 0.4500000000, 1.2500000000", \
                        "0.5000000000, 0.8000000000, 1.6000000000");
                }
            }
        }
    }

    cell ("nokit__inv_2") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.16x;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000, 0.2000000000");
                    values("0.0200000000, 0.3000000000, 1.0000000000", \
                        "0.1800000000, 0.4200000000, 1.1200000000", \
                        "0.5500000000, 0.7500000000, 1.4000000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000, 0.2000000000");
                    values("0.0200000000, 0.3500000000, 1.2000000000", \
                        "0.1700000000, 0.5000000000, 1.3500000000", \
                        "0.5200000000, 0.8500000000, 1.7000000000");
                }
            }
        }
    }
}
