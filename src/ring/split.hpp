// Ring stage split
#pragma once

#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"
#include "characterize/waveform.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>

namespace jetrim {

// One figure for each edge. Delays name the stage's output edge, slews the
// edge they belong to.
struct EdgePair {
    double rise = 0;
    double fall = 0;
};

// What one stage of the ring is split with: the ring's slews at the
// stage's input (s), the library's rise_capacitance and fall_capacitance
// of the next stage's input (F) and its driver waveform, the time each edge
// is given to settle and the maximum step (s).
struct SplitInput {
    EdgePair input_slew;
    EdgePair capacitance;
    DriverWaveform waveform;
    double hold = 0;
    double step = 0;
};

// The stage's delays in ngspice three ways, each loaded by or driving real
// stages except where named. Real is driven by a real previous stage and
// loaded by the real next stage. Waveform is driven by the library's driver
// waveform at the ring's slew. Capacitance is loaded by the library's
// capacitance for that output edge.
struct StageSplit {
    EdgePair real;
    EdgePair waveform;
    EdgePair capacitance;
    EdgePair real_input_slew;
    EdgePair waveform_input_slew;
    std::string deck;
};

// The values of decks/ring_stage.sp. Three real stages drive the stage of
// the real and capacitance chains from a ramp at the ring's slews, so that
// its input edge has the ring's shape.
std::map<std::string, std::string> stage_deck_values(const CellSetup& setup, const Thresholds& thresholds,
                                                     const SplitInput& input);

// Read the results line of decks/ring_stage.sp, failing unless every output
// settled within 1% of its rail after each edge.
StageSplit read_stage_split(const ResultLine& line, double vdd, const Thresholds& thresholds,
                            const std::string& deck_path);

// Run decks/ring_stage.sp in the run folder of a worker.
StageSplit split_stage(const CellSetup& setup, const Thresholds& thresholds, const SplitInput& input, int worker);

// A stage's OpenSTA error in percent of its ngspice delay in the ring, and
// its parts: the driver waveform against a real input, the written
// capacitance against a real load, and the rest, which is the tables'
// interpolation and the slew OpenSTA carries to the stage.
struct ErrorSplit {
    EdgePair stage;
    EdgePair waveform;
    EdgePair capacitance;
    EdgePair table;
};
ErrorSplit split_error(const StageSplit& split, const EdgePair& sta_delay, const EdgePair& ring_delay);

}  // namespace jetrim
