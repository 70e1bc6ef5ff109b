// Arc characterisation
#pragma once

#include "characterize/arc.hpp"
#include "characterize/index_file.hpp"
#include "characterize/refine.hpp"

#include <string>

namespace jetrim {

// One arc's tables with the figures of how they were made.
struct ArcResult {
    ArcSpec spec;
    ArcTables tables;      // seconds and farads
    ArcIndex index;        // ns and pF
    bool index_changed = false;
    bool left_out = false;
    std::string miss;      // why the arc is left out, with its measured error
    Share worst_centre;
    Share worst_simulator;
    int centres = 0;
    int points = 0;
    int transients = 0;
    double seconds = 0;
    double reference_seconds = 0;  // the two runs at a 0.1 ps step
};

// Characterise one arc from a starting index. With refine set, midpoint
// passes grow the index first. Centres that miss split their cell while the
// axes have room, and an arc that still misses is left out.
ArcResult characterize_arc(ArcSimulator& simulator, const ArcSpec& spec, const ArcIndex& start, bool refine);

// The step and settling time of a point from the values expected there.
ArcPoint plan_point(double slew, double load, const ArcValues& expected, double ramp_factor);

}  // namespace jetrim
