/* Hand-written library for the curves tests: the A to Y arc of curves.lib in
   ps and fF */
library ("nokit_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "ff");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("del_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("100, 300, 1000");
        index_2("10, 20, 50, 100");
    }
    cell ("nokit__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 2;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_3_4") {
                    values("100, 140, 250, 420", \
                           "150, 200, 330, 520", \
                           "300, 370, 550, 800");
                }
                cell_fall ("del_3_4") {
                    values("70, 90, 145, 230", \
                           "95, 120, 185, 280", \
                           "170, 205, 295, 420");
                }
                rise_transition ("del_3_4") {
                    values("200, 280, 500, 840", \
                           "300, 400, 660, 1040", \
                           "600, 740, 1100, 1600");
                }
                fall_transition ("del_3_4") {
                    values("160, 220, 385, 640", \
                           "235, 310, 505, 790", \
                           "460, 565, 835, 1210");
                }
            }
        }
    }
}
