// Paths bench
#pragma once

#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "paths/chain.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The maximum time step, a twentieth of the fastest driver output slew
// (20 ps at 1.8 V). Against a 0.1 ps step the path delays moved by at most
// 0.09 ps (0.004%) at tt_025C_1v80 and tt_025C_1v20.
constexpr double default_step = 1e-12;

// What one run of the paths bench takes.
struct PathsOptions {
    std::string library;  // the corner's Liberty
    std::string netlist;  // one file with every cell, or empty for build/extracted
    std::string header;   // the model header, or empty for the kit's
    std::string root;     // the folder that holds build/runs
    double step = default_step;
};

// The driver input's 20% to 80% slew, a straight ramp.
constexpr double driver_input_slew = 50e-12;

// The values of decks/paths.sp for one path: the driver, the path and its
// side loads between their nodes, the corner's rails, the measures, the
// ramp, the fixed loads and the step. setups holds each cell by its full
// name.
std::map<std::string, std::string> paths_deck_values(const TimedPath& path,
                                                     const std::map<std::string, CellSetup>& setups,
                                                     const Corner& corner, const Thresholds& thresholds, double step);

// The files and units that sta/paths.tcl takes besides a path's timing.
struct StaInputs {
    std::string liberty;  // absolute path
    std::string verilog;  // absolute path
    std::string module;
    std::vector<std::string> cells;
    double time_unit = 0;  // s
    double load_unit = 0;  // F
};

// The Tcl variables of sta/paths.tcl for one path. Each edge's input
// transition is the slew ngspice measured at the driver output on that
// edge, and each fixed load sits on its output port. Fails on a slew or
// unit that is not positive.
std::map<std::string, std::string> paths_sta_variables(const TimedPath& path, const PathTiming& ngspice,
                                                       const StaInputs& inputs);

// Simulate each path in ngspice, time it in OpenSTA and return the figure
// lines for signoff. Progress goes to standard error.
std::vector<std::string> run_paths_bench(const Kit& kit, const Corner& corner, const PathsOptions& options);

}  // namespace jetrim
