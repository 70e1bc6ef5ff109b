// Corner ranges
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace jetrim {

// The corner whose ranges stay the kit's.
inline const char* range_reference_corner = "tt_025C_1v80";

// The ranges every cell of a corner shares: max_transition in ns and the
// clkinv_2 stage delays in s that scaled it.
struct CornerRange {
    double max_transition = 0;
    double reference_stage_delay = 0;
    double stage_delay = 0;
};

// Round a positive value up to a number of significant digits.
double round_up_significant(double value, int digits);

// Round a positive value down to a number of significant digits.
double round_down_significant(double value, int digits);

// A corner's max_transition: the kit's value at the reference corner, else
// the kit's value scaled by the stage delay against the reference corner's
// and rounded up to two significant digits.
double corner_max_transition(double kit_max_transition, double reference_delay, double corner_delay, bool reference);

// Move an axis's last value, keeping its first. Each point keeps its share
// of the axis on a log scale, and the points between keep four significant
// digits.
std::vector<double> stretch_axis(const std::vector<double>& axis, double last);

// The output transitions of an arc with its input at max_transition, over
// loads in pF, each edge in ns.
struct RangeRow {
    std::vector<double> loads;
    std::vector<double> rise;
    std::vector<double> fall;
};

// Fail unless the row has at least two increasing positive loads and one
// positive transition of each edge per load.
void check_range_row(const RangeRow& row, const std::string& where);

// The least load at which either edge of the row reaches max_transition,
// linear between loads, or none when neither reaches it. It fails when an
// edge is past max_transition at the first load.
std::optional<double> crossing_load(const RangeRow& row, double max_transition, const std::string& where);

// The last load of an arc's axis: the crossing rounded up to two
// significant digits, never beyond the kit's last load.
double load_axis_end(const RangeRow& row, double max_transition, double kit_last_load, const std::string& where);

}  // namespace jetrim
