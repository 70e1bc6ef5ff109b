// Index refinement rules

#include "characterize/refine.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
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

namespace {

// Give each interval its weight, the square root of its miss
std::vector<double> interval_weights(const std::vector<double>& misses) {
    std::vector<double> weights;
    for (std::size_t k = 0; k < misses.size(); ++k) {
        if (!std::isfinite(misses[k]) || misses[k] < 0)
            throw Error(fmt::format("re-spacing: the miss of interval {} is {}, not a share", k + 1, misses[k]));
        weights.push_back(std::sqrt(std::max(misses[k], respace_floor)));
    }
    if (weights.empty())
        throw Error("re-spacing: no interval");
    return weights;
}

double round_to_digits(double value, int digits) {
    if (value == 0)
        return 0;
    double scale = std::pow(10.0, digits - 1 - static_cast<int>(std::floor(std::log10(std::fabs(value)))));
    return std::round(value * scale) / scale;
}

}  // namespace

std::vector<double> respace(const std::vector<double>& index, const std::vector<double>& misses) {
    if (index.size() < 2)
        throw Error(fmt::format("re-spacing: an axis needs at least two points, not {}", index.size()));
    if (misses.size() + 1 != index.size())
        throw Error(fmt::format("re-spacing: {} points need {} interval misses, not {}", index.size(),
                                index.size() - 1, misses.size()));
    auto weights = interval_weights(misses);

    // Sum the weights along the axis
    std::vector<double> cumulative{0};
    for (double weight : weights)
        cumulative.push_back(cumulative.back() + weight);

    // Place each point at its even share of the sum
    std::vector<double> result{index.front()};
    std::size_t interval = 0;
    for (std::size_t k = 1; k + 1 < index.size(); ++k) {
        double target = cumulative.back() * static_cast<double>(k) / static_cast<double>(index.size() - 1);
        while (cumulative[interval + 1] < target)
            ++interval;
        double fraction = (target - cumulative[interval]) / weights[interval];
        double point = round_to_digits(index[interval] + fraction * (index[interval + 1] - index[interval]), 4);
        if (point > result.back() && point < index.back())
            result.push_back(point);
    }
    result.push_back(index.back());
    return result;
}

double respaced_miss(const std::vector<double>& misses) {
    auto weights = interval_weights(misses);
    double total = 0;
    for (double weight : weights)
        total += weight;
    double each = total / static_cast<double>(weights.size());
    return each * each;
}

bool respace_helps(const std::vector<double>& misses) {
    return respaced_miss(misses) < *std::max_element(misses.begin(), misses.end()) - respace_gain;
}

Axis carrier_axis(double slew_miss, double load_miss) { return load_miss > slew_miss ? Axis::load : Axis::slew; }

}  // namespace jetrim
