// Library figures of the ring
#pragma once

#include "characterize/thresholds.hpp"
#include "characterize/waveform.hpp"
#include "liberty/reader.hpp"
#include "ring/split.hpp"

#include <string>

namespace jetrim {

// The seconds of a library's time_unit ("1ns") and the farads of its
// capacitive_load_unit (1, "pf"). Errors name the source.
double time_unit_seconds(const liberty::Group& library, const std::string& source);
double load_unit_farads(const liberty::Group& library, const std::string& source);

// Read the thresholds and the derate of a library.
Thresholds library_thresholds(const liberty::Group& library, const std::string& source);

// Read the driver waveform that a cell's driver_waveform_rise and
// driver_waveform_fall name. Each is the normalized_driver_waveform group
// of that driver_waveform_name: index_1 holds slews and values hold times,
// both in the library's time unit, and index_2 holds the shares of the
// swing. An index the group lacks comes from the template it names. Fails
// on a missing cell, name or table, and on a table that check_waveform
// refuses.
DriverWaveform read_driver_waveform(const liberty::Group& library, const std::string& cell, const std::string& source);

// Read rise_capacitance and fall_capacitance of a cell's pin (F).
EdgePair read_pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin,
                              const std::string& source);

}  // namespace jetrim
