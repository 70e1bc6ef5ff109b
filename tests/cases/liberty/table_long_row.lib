/* Delay table whose third row holds a value too many */
library ("nokit_tt_030C_1v70") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2500000000;
    default_operating_conditions : "nokit_tt_030C_1v70";
    operating_conditions ("nokit_tt_030C_1v70") {
        voltage : 1.7000000000;
        process : 1.0000000000;
        temperature : 30.000000000;
        tree_type : "balanced_tree";
    }
    /* Wire load tables */

    wire_load("Small") {
      capacitance : 2.5e-05;
      resistance : 0.0500;
      slope : 7.5;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
    }
    default_wire_load : "Small" ;
    default_wire_load_mode : top;

    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("tbl_2_5_6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 0.1000000000, 0.4000000000, 1.2000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0125000000, 0.0250000000", \
            "0.0000000000, 0.0625000000, 0.1250000000", \
            "0.0000000000, 0.2500000000, 0.5000000000", \
            "0.0000000000, 0.7500000000, 1.5000000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.7000000000);
    voltage_map("VPWR", 1.7000000000);
    voltage_map("VPWRIN", 1.7000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 48.000000000;
    input_threshold_pct_rise : 52.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 30.000000000;
    nom_voltage : 1.7000000000;
    output_threshold_pct_fall : 47.000000000;
    output_threshold_pct_rise : 53.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 12.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  88.00000000;

    cell ("nokit__inv_1") {
        area : 3.5000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("tbl_2_5_6") {
                    index_1("0.0200000000, 0.0600000000, 0.2000000000, 0.6000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0090000000, 0.0270000000, 0.0810000000, 0.1500000000");
                    values("0.0210000000, 0.0290000000, 0.0520000000, 0.1180000000, 0.3150000000, 0.5610000000", \
                        "0.0330000000, 0.0420000000, 0.0660000000, 0.1330000000, 0.3300000000, 0.5760000000", \
                        "0.0620000000, 0.0760000000, 0.1050000000, 0.1740000000, 0.3720000000, 0.6180000000, 0.7010000000", \
                        "0.1120000000, 0.1330000000, 0.1760000000, 0.2600000000, 0.4610000000, 0.7080000000", \
                        "0.1710000000, 0.1980000000, 0.2520000000, 0.3560000000, 0.5730000000, 0.8230000000");
                }
                cell_fall ("tbl_2_5_6") {
                    index_1("0.0200000000, 0.0600000000, 0.2000000000, 0.6000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0090000000, 0.0270000000, 0.0810000000, 0.1500000000");
                    values("0.0180000000, 0.0240000000, 0.0420000000, 0.0930000000, 0.2450000000, 0.4350000000", \
                        "0.0290000000, 0.0360000000, 0.0550000000, 0.1070000000, 0.2590000000, 0.4490000000", \
                        "0.0540000000, 0.0650000000, 0.0880000000, 0.1420000000, 0.2950000000, 0.4860000000", \
                        "0.0970000000, 0.1140000000, 0.1480000000, 0.2140000000, 0.3700000000, 0.5610000000", \
                        "0.1480000000, 0.1700000000, 0.2130000000, 0.2950000000, 0.4640000000, 0.6570000000");
                }
                rise_transition ("tbl_2_5_6") {
                    index_1("0.0200000000, 0.0600000000, 0.2000000000, 0.6000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0090000000, 0.0270000000, 0.0810000000, 0.1500000000");
                    values("0.0260000000, 0.0400000000, 0.0820000000, 0.2030000000, 0.5680000000, 1.0240000000", \
                        "0.0340000000, 0.0470000000, 0.0880000000, 0.2060000000, 0.5690000000, 1.0250000000", \
                        "0.0560000000, 0.0680000000, 0.1060000000, 0.2170000000, 0.5720000000, 1.0270000000", \
                        "0.0980000000, 0.1110000000, 0.1480000000, 0.2510000000, 0.5860000000, 1.0330000000", \
                        "0.1470000000, 0.1620000000, 0.2010000000, 0.3010000000, 0.6150000000, 1.0490000000");
                }
                fall_transition ("tbl_2_5_6") {
                    index_1("0.0200000000, 0.0600000000, 0.2000000000, 0.6000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0090000000, 0.0270000000, 0.0810000000, 0.1500000000");
                    values("0.0190000000, 0.0290000000, 0.0580000000, 0.1430000000, 0.4000000000, 0.7210000000", \
                        "0.0270000000, 0.0360000000, 0.0640000000, 0.1460000000, 0.4010000000, 0.7220000000", \
                        "0.0470000000, 0.0560000000, 0.0830000000, 0.1590000000, 0.4060000000, 0.7250000000", \
                        "0.0840000000, 0.0950000000, 0.1230000000, 0.1960000000, 0.4240000000, 0.7340000000", \
                        "0.1280000000, 0.1410000000, 0.1720000000, 0.2440000000, 0.4600000000, 0.7560000000");
                }
            }
        }
    }
}
