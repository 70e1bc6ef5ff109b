/* Hand-written library of two cells for the drive check, at 1.8 V and 25 C */
library ("nokit_tt_025C_1v80") {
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
    default_operating_conditions : "nokit_tt_025C_1v80";
    operating_conditions ("nokit_tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 48.000000000;
    input_threshold_pct_rise : 52.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 47.000000000;
    output_threshold_pct_rise : 53.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 12.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  88.00000000;

    cell ("nokit__inv_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0035;
            rise_capacitance : 0.004;
            fall_capacitance : 0.003;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("nokit__nand2_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.00225;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.002;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0022;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
}
