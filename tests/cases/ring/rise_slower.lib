/* Test fixture, not a characterised library. Made-up tables of an inverter
   whose rising output is three times as slow as its falling output. Its
   transition tables do not vary with the input transition, so every stage
   of a chain that drives one pin A has the transitions of the 0.002 pF
   column: 0.09 ns rising and 0.03 ns falling. */
library ("nokit_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 1;
    lu_table_template ("tbl_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    cell ("nokit__inv_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("tbl_5_5") {
                    index_1("0.02, 0.06, 0.2, 0.6, 1.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.02");
                    values("0.040, 0.055, 0.100, 0.175, 0.325", \
                        "0.052, 0.067, 0.112, 0.187, 0.337", \
                        "0.085, 0.100, 0.145, 0.220, 0.370", \
                        "0.160, 0.175, 0.220, 0.295, 0.445", \
                        "0.250, 0.265, 0.310, 0.385, 0.535");
                }
                cell_fall ("tbl_5_5") {
                    index_1("0.02, 0.06, 0.2, 0.6, 1.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.02");
                    values("0.014, 0.019, 0.034, 0.059, 0.109", \
                        "0.024, 0.029, 0.044, 0.069, 0.119", \
                        "0.052, 0.057, 0.072, 0.097, 0.147", \
                        "0.120, 0.125, 0.140, 0.165, 0.215", \
                        "0.210, 0.215, 0.230, 0.255, 0.305");
                }
                rise_transition ("tbl_5_5") {
                    index_1("0.02, 0.06, 0.2, 0.6, 1.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.02");
                    values("0.060, 0.090, 0.180, 0.330, 0.630", \
                        "0.060, 0.090, 0.180, 0.330, 0.630", \
                        "0.060, 0.090, 0.180, 0.330, 0.630", \
                        "0.060, 0.090, 0.180, 0.330, 0.630", \
                        "0.060, 0.090, 0.180, 0.330, 0.630");
                }
                fall_transition ("tbl_5_5") {
                    index_1("0.02, 0.06, 0.2, 0.6, 1.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.02");
                    values("0.020, 0.030, 0.060, 0.110, 0.210", \
                        "0.020, 0.030, 0.060, 0.110, 0.210", \
                        "0.020, 0.030, 0.060, 0.110, 0.210", \
                        "0.020, 0.030, 0.060, 0.110, 0.210", \
                        "0.020, 0.030, 0.060, 0.110, 0.210");
                }
            }
        }
    }
}
