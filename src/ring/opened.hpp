// Opened ring in OpenSTA
#pragma once

#include "ring/split.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// How the opened ring is timed: its stages, the bound on the iterations of
// the input transition, the mismatch in percent that ends them, and the
// transition they start from (s).
struct OpenedRingOptions {
    int stages = 11;
    int iterations = 20;
    double tolerance_pct = 1;
    double first_transition = 100e-12;
};

// A Verilog netlist of the stages in a chain from port in to port out,
// with one more instance of the cell loading out.
std::string opened_ring_verilog(const std::string& design, const std::string& cell, const std::string& input_pin,
                                const std::string& output_pin, int stages);

// The opened ring as OpenSTA times it (s): the path from a rising and from
// a falling start, each stage's delay by output edge, and the input
// transition of each edge with its mismatch against the last stage's output.
struct OpenedRing {
    double rising_start = 0;
    double falling_start = 0;
    std::vector<EdgePair> stages;
    EdgePair input_transition;
    EdgePair mismatch_pct;
    int iterations = 0;
};

// Read the figures sta/ring_case.tcl printed. Fails unless every figure is
// there and the transition met the tolerance at both edges within the bound.
OpenedRing read_opened_ring(const std::map<std::string, double>& values, const OpenedRingOptions& options,
                            const std::string& where);

// Write the netlist beside a run folder and time it with sta/ring_case.tcl.
OpenedRing time_opened_ring(const RunFolder& folder, const std::string& library, const std::string& cell,
                            const std::string& input_pin, const std::string& output_pin,
                            const OpenedRingOptions& options);

}  // namespace jetrim
