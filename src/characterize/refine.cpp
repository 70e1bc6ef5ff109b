// Index refinement rules

#include "characterize/refine.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace jetrim {

double allowed_error(double value) { return std::max(0.05 * std::fabs(value), 2e-12); }

double miss_share(double simulated, double interpolated) {
    return std::fabs(simulated - interpolated) / allowed_error(simulated);
}

bool needs_point(double share) { return share > refine_limit; }

std::vector<std::pair<double, double>> worst_midpoint_shares(const std::vector<std::pair<double, double>>& shares) {
    std::map<double, double> worst;
    for (const auto& [midpoint, share] : shares)
        if (needs_point(share))
            worst[midpoint] = std::max(worst[midpoint], share);
    return {worst.begin(), worst.end()};
}

std::vector<std::pair<std::size_t, std::size_t>> centre_cells(std::size_t rows, std::size_t columns) {
    std::set<std::pair<std::size_t, std::size_t>> cells;
    if (rows == 0 || columns == 0)
        return {};
    std::size_t steps = std::max(rows, columns);

    // Walk both diagonals across the longer axis
    for (std::size_t t = 0; t < steps; ++t) {
        std::size_t row = t * rows / steps;
        std::size_t column = t * columns / steps;
        cells.insert({row, column});
        cells.insert({row, columns - 1 - column});
    }

    // Add the last row and column
    for (std::size_t column = 0; column < columns; ++column)
        cells.insert({rows - 1, column});
    for (std::size_t row = 0; row < rows; ++row)
        cells.insert({row, columns - 1});
    return {cells.begin(), cells.end()};
}

Share worst_share(const std::vector<Share>& shares) {
    if (shares.empty())
        throw Error("worst share: no values");
    Share worst = shares.front();
    for (const auto& share : shares) {
        if (!std::isfinite(share.value))
            throw Error("worst share: " + share.label + " is not a number");
        if (share.value > worst.value)
            worst = share;
    }
    return worst;
}

std::vector<double> insert_points(std::vector<double> index, const std::vector<double>& points) {
    for (double point : points)
        if (std::find_if(index.begin(), index.end(), [&](double v) { return std::fabs(v - point) <= 1e-9 * std::fabs(point); }) == index.end())
            index.push_back(point);
    std::sort(index.begin(), index.end());
    return index;
}

std::vector<double> choose_insertions(std::size_t axis_size, std::vector<std::pair<double, double>> candidates) {
    std::sort(candidates.begin(), candidates.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
    std::vector<double> chosen;
    for (const auto& [point, share] : candidates) {
        if (axis_size + chosen.size() >= max_axis_points)
            break;
        chosen.push_back(point);
    }
    return chosen;
}

}  // namespace jetrim
