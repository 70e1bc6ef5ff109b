// Index refinement rules
#pragma once

#include "math/table.hpp"

#include <string>
#include <utility>
#include <vector>

namespace jetrim {

// The allowed error of a delay or slew: the larger of 5% and 2 ps (seconds).
double allowed_error(double value);

// A miss as a share of the allowed error of the simulated value.
double miss_share(double simulated, double interpolated);

// A midpoint joins the index when its worst share of the allowed error is
// more than half.
constexpr double refine_limit = 0.5;
bool needs_point(double share);

// The worst share of each midpoint over the lines it was measured on, for
// the midpoints that need a point. Each share is (midpoint, share), and the
// result is sorted by midpoint.
std::vector<std::pair<double, double>> worst_midpoint_shares(const std::vector<std::pair<double, double>>& shares);

// The most points an axis may hold.
constexpr std::size_t max_axis_points = 12;

// Limits on the centre sample and on the simulator's share.
constexpr double centre_limit = 0.6;
constexpr double simulator_limit = 0.2;

// The cells (row interval, column interval) whose centres are sampled: both
// diagonals and the last row and column of intervals.
std::vector<std::pair<std::size_t, std::size_t>> centre_cells(std::size_t rows, std::size_t columns);

// A labelled share, and the worst of a list.
struct Share {
    std::string label;
    double value = 0;
};
Share worst_share(const std::vector<Share>& shares);

// Insert values into an increasing index, keeping it sorted.
std::vector<double> insert_points(std::vector<double> index, const std::vector<double>& points);

// Pick the midpoints to insert, largest miss first, so that the axis stays
// within max_axis_points. Each candidate is (midpoint, share).
std::vector<double> choose_insertions(std::size_t axis_size, std::vector<std::pair<double, double>> candidates);

// When an axis is re-spaced, an interval whose midpoint misses by less than
// this counts as missing by this much, so that a nearly straight stretch
// still keeps some points.
constexpr double respace_floor = refine_limit / 10;

// Re-spacing simulates a new grid, so it must be expected to lower the
// worst miss of the axis by more than this share of the allowed error.
constexpr double respace_gain = refine_limit / 10;

// The times each axis of an arc may be re-spaced.
constexpr int max_respaces = 2;

// Re-space an axis: the same number of points and the same ends, placed so
// that every interval is expected to miss alike. A linear interpolation
// misses by about the square of its interval's width, so each interval's
// share of the axis follows the square root of its midpoint's miss. misses
// holds the worst share of each interval's midpoint. New points keep four
// significant digits.
std::vector<double> respace(const std::vector<double>& index, const std::vector<double>& misses);

// The miss every interval is expected to have once the axis is re-spaced.
double respaced_miss(const std::vector<double>& misses);

// Say whether re-spacing is expected to lower the worst miss of the axis by
// more than respace_gain.
bool respace_helps(const std::vector<double>& misses);

// The axis that carries a missed centre's error: the one whose midpoints on
// the cell's edges miss more. A tie goes to the slew axis.
enum class Axis { slew, load };
Axis carrier_axis(double slew_miss, double load_miss);

}  // namespace jetrim
