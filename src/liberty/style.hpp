// Liberty header style
#pragma once

#include "characterize/thresholds.hpp"
#include "liberty/reader.hpp"

#include <string>
#include <vector>

namespace jetrim::liberty {

// What the writer copies from the kit's typical-corner library header, so a
// written library measures and reports timing the way the kit's does.
struct HeaderStyle {
    std::string delay_model;

    // Units
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_value = 1.0;
    std::string capacitive_load_unit;

    // Thresholds in percent of the supply
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;

    double slew_derate_from_library = 1.0;
    double default_max_transition = 0;

    // Delay templates are named prefix + rows + "_" + columns
    std::string delay_template_prefix;
    std::string delay_variable_1;
    std::string delay_variable_2;

    // The driver waveform and its slews in ns
    std::string driver_waveform_name;
    std::vector<double> driver_waveform_slews;

    // The voltage_map names in file order
    std::vector<std::string> voltage_names;
};

// Read the style from a library header. Fails with one line naming the
// library when a threshold, a unit, the derate, default_max_transition, the
// delay template, the driver waveform or a rail of the voltage_map is missing.
HeaderStyle read_style(const Group& library);

// The thresholds and slew derate a library measures with.
Thresholds thresholds_of(const HeaderStyle& style);

// The time unit in seconds and the capacitive load unit in farads. A unit
// other than a number times ps, ns or us, or ff or pf, fails.
double time_unit_seconds(const HeaderStyle& style);
double capacitance_unit_farads(const HeaderStyle& style);

}  // namespace jetrim::liberty
