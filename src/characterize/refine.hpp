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

}  // namespace jetrim
