// Liberty writer
#pragma once

#include "characterize/waveform.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "math/table.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace jetrim::liberty {

using jetrim::DriverWaveform;
using jetrim::WaveformEdge;

// The corner a library is written for. The kit's tt, ss and ff files all set
// process 1.0 in operating_conditions and nom_process, so process_value maps
// every process name to 1.0 the same way.
struct OperatingPoint {
    std::string name;
    std::string process_name;
    double process = 1.0;
    double voltage = 0;
    double temperature = 0;
    double vpb = 0;
    bool extrapolated = false;
    std::vector<std::string> comments;
};

// The process value of tt, ss or ff, failing on any other name.
double process_value(const std::string& process_name);

// One combinational arc. index_1 is the input slew in ns, index_2 the load in
// pF and the values are in ns. An empty `when` is unconditional.
struct Arc {
    std::string related_pin;
    std::string timing_sense;
    std::string when;
    Table cell_rise, cell_fall, rise_transition, fall_transition;
};

// Capacitances in pF, transitions in ns
struct InputPin {
    std::string name;
    double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;
    double max_transition = 0;
};

struct OutputPin {
    std::string name;
    std::string function;
    double max_capacitance = 0;
    double max_transition = 0;
    std::vector<Arc> arcs;
};

struct Cell {
    std::string name;
    double area = 0;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

// The driver waveform each input edge names: the style's own for both when
// the rise and fall slew thresholds span the same share of the swing, else
// NAME_rise and NAME_fall.
struct DriverWaveformNames {
    std::string rise;
    std::string fall;
};
DriverWaveformNames driver_waveform_names(const HeaderStyle& style);

// Write a library of the cells in the kit's header style at one operating
// point. The cells are sorted by name. A measured driver waveform is written
// as NAME_rise and NAME_fall, and without one the library names a ramp.
std::string write_library(const std::string& library_name, const HeaderStyle& style, const OperatingPoint& point,
                          const std::vector<Cell>& cells, const DriverWaveform* waveform = nullptr);

// Write text to PATH.tmp.PID and rename it to path, creating parent folders.
void write_file(const std::string& path, const std::string& text);

// The delay template name of a table size, such as del_1_9_11.
std::string template_name(const HeaderStyle& style, std::size_t rows, std::size_t columns);

// Write a group tree as Liberty text. Values that read as numbers are written
// bare and all others quoted.
std::string serialize(const Group& group);

// Write a number with 10 significant digits, failing on inf or nan.
std::string format_number(double value);

}  // namespace jetrim::liberty
