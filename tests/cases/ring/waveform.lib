/* Hand-written library with a measured driver waveform of two edges */
library ("nokit_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("0, 0.25, 0.75, 1");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "measured_rise";
        index_1("0.02, 0.2");
        index_2("0, 0.2, 0.8, 1");
        values("0, 0.01, 0.03, 0.05", \
            "0, 0.1, 0.3, 0.6");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "measured_fall";
        index_1("0.03, 0.3, 0.9");
        values("0, 0.012, 0.04, 0.07", \
            "0, 0.11, 0.35, 0.72", \
            "0, 0.3, 1.1, 2.4");
    }
    cell ("nokit__inv_1") {
        area : 3.5;
        driver_waveform_fall : "measured_fall";
        driver_waveform_rise : "measured_rise";
        pin ("A") {
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
