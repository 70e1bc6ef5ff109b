// Arc characterisation
#pragma once

#include "characterize/arc.hpp"
#include "characterize/index_file.hpp"
#include "characterize/refine.hpp"

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace jetrim {

// One arc's tables with the figures of how they were made.
struct ArcResult {
    ArcSpec spec;
    ArcTables tables;      // seconds and farads
    ArcIndex index;        // ns and pF, with the step divisor
    bool index_changed = false;
    bool left_out = false;
    std::string miss;      // why the arc is left out, with its measured error
    Share worst_centre;
    Share worst_simulator;
    std::vector<Share> references;  // the simulator's share at the four grid corners
    std::vector<Share> coarser;     // shares that made the step finer
    int centres = 0;
    int respaces = 0;      // times an axis was re-spaced
    int points = 0;
    int transients = 0;
    double seconds = 0;
    int calibration_transients = 0;
    double calibration_seconds = 0;
    int reference_transients = 0;
    double reference_seconds = 0;
};

// Characterise one arc from a starting index. With refine set, midpoint
// passes grow the index first, then each axis is re-spaced so that its
// intervals miss alike, and the midpoint passes run again. A centre that
// misses splits its cell on the axis whose edge midpoints miss more, and
// re-spaces that axis when it is full. An arc that still misses is left out.
// A reference that misses at a grid corner halves the step of the whole arc,
// and an arc that still misses at the last step divisor is left out.
ArcResult characterize_arc(ArcSimulator& simulator, const ArcSpec& spec, const ArcIndex& start, bool refine);

// Measure the output transitions of an arc with its input at max_transition
// over loads, in ns and pF. first_slew is the axis's first slew, which only
// plans the steps.
RangeRow measure_range_row(ArcSimulator& simulator, const ArcSpec& spec, double first_slew, double max_transition,
                           const std::vector<double>& loads);

// The figures of one arc for the cell's report.
nlohmann::json arc_report(const ArcResult& arc);

// Each edge settles for its expected delay, or none if negative, plus this
// many expected output slews.
constexpr double settle_slews = 4;

// The reference runs take this fraction of the production step.
constexpr double reference_step_ratio = 10;

// The worst of the four values' shares of the allowed error, simulated
// against interpolated.
double worst_value_share(const ArcValues& simulated, const ArcValues& interpolated);

// The values expected at a point: all four tables interpolated at the point
// moved onto their index, so that a point outside it takes the nearest edge.
ArcValues clamped_values(const ArcTables& tables, double slew, double load);

// The step and settling time of a point from the values expected there. The
// maximum step is the smaller expected output slew over the step divisor.
ArcPoint plan_point(double slew, double load, const ArcValues& expected, int step_divisor);

// Values expected at a larger load, scaled up from a smaller one. Delay and
// slew grow less than in proportion to the load, so this overstates them.
ArcValues scale_to_load(const ArcValues& values, double ratio);

}  // namespace jetrim
