library ("nokit") {
    time_unit : "1ns";
    }}} @@ garbage
