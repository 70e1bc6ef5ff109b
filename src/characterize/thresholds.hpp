// Library thresholds
#pragma once

namespace jetrim {

// The library's thresholds, in percent of the supply.
struct Thresholds {
    double input_rise = 50;
    double input_fall = 50;
    double output_rise = 50;
    double output_fall = 50;
    double slew_lower_rise = 20;
    double slew_upper_rise = 80;
    double slew_lower_fall = 20;
    double slew_upper_fall = 80;
    double slew_derate = 1.0;
};

}  // namespace jetrim
