/* Hand-written header in the kit's style, with its own numbers */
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
