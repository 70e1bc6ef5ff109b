// Corner ranges

#include "characterize/ranges.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>

namespace jetrim {

namespace {

// The power of ten of a value's last kept digit
double digit_scale(double value, int digits) {
    return std::pow(10.0, std::floor(std::log10(value)) - (digits - 1));
}

// Drop the floating error of a division before rounding, so that 1.5 scaled by exactly 2 stays 3
constexpr double rounding_slack = 1e-9;

}  // namespace

double round_up_significant(double value, int digits) {
    if (!(value > 0) || !std::isfinite(value))
        throw Error(fmt::format("cannot round {} to significant digits", value));
    double scale = digit_scale(value, digits);
    return std::ceil(value / scale - rounding_slack) * scale;
}

double round_down_significant(double value, int digits) {
    if (!(value > 0) || !std::isfinite(value))
        throw Error(fmt::format("cannot round {} to significant digits", value));
    double scale = digit_scale(value, digits);
    return std::floor(value / scale + rounding_slack) * scale;
}

double corner_max_transition(double kit_max_transition, double reference_delay, double corner_delay, bool reference) {
    if (!(kit_max_transition > 0))
        throw Error(fmt::format("the kit's max_transition {} is not positive", kit_max_transition));
    if (reference)
        return kit_max_transition;
    if (!(reference_delay > 0) || !(corner_delay > 0))
        throw Error(fmt::format("stage delays {} s at {} and {} s at the corner must be positive", reference_delay,
                                range_reference_corner, corner_delay));
    return round_up_significant(kit_max_transition * corner_delay / reference_delay, 2);
}

std::vector<double> stretch_axis(const std::vector<double>& axis, double last) {
    if (axis.size() < 2)
        throw Error("an axis to stretch needs two points");
    double first = axis.front();
    if (!(first > 0) || !(last > first))
        throw Error(fmt::format("cannot stretch an axis from {} to {}", first, last));
    for (std::size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw Error(fmt::format("the axis to stretch does not increase at {}", axis[k]));
    if (last == axis.back())
        return axis;

    // Keep each point's share of the axis on a log scale
    double power = std::log(last / first) / std::log(axis.back() / first);
    std::vector<double> stretched{first};
    for (std::size_t k = 1; k + 1 < axis.size(); ++k) {
        double value = first * std::pow(axis[k] / first, power);
        double scale = digit_scale(value, 4);
        stretched.push_back(std::round(value / scale) * scale);
    }
    stretched.push_back(last);
    for (std::size_t k = 1; k < stretched.size(); ++k)
        if (!(stretched[k] > stretched[k - 1]))
            throw Error(fmt::format("the axis stretched to {} has two points at {}", last, stretched[k]));
    return stretched;
}

void check_range_row(const RangeRow& row, const std::string& where) {
    if (row.loads.size() < 2)
        throw Error(fmt::format("{}: the range row has {} loads, fewer than two", where, row.loads.size()));
    if (row.rise.size() != row.loads.size() || row.fall.size() != row.loads.size())
        throw Error(fmt::format("{}: the range row has {} loads, {} rising and {} falling transitions", where,
                                row.loads.size(), row.rise.size(), row.fall.size()));
    for (std::size_t k = 0; k < row.loads.size(); ++k) {
        if (!(row.loads[k] > 0) || (k > 0 && !(row.loads[k] > row.loads[k - 1])))
            throw Error(fmt::format("{}: the range row's loads are not positive and increasing", where));
        if (!(row.rise[k] > 0) || !(row.fall[k] > 0))
            throw Error(fmt::format("{}: the range row has a transition that is not positive at {} pF", where,
                                    row.loads[k]));
    }
}

std::optional<double> crossing_load(const RangeRow& row, double max_transition, const std::string& where) {
    check_range_row(row, where);
    if (!(max_transition > 0))
        throw Error(fmt::format("{}: max_transition {} is not positive", where, max_transition));

    // Find each edge's first crossing and keep the least
    std::optional<double> least;
    for (const auto* edge : {&row.rise, &row.fall}) {
        const std::vector<double>& values = *edge;
        if (values.front() > max_transition)
            throw Error(fmt::format("{}: the {} transition is {:.4g} ns at the first load, {:.4g} pF, past the "
                                    "max_transition of {:.4g} ns, so no load is closed",
                                    where, edge == &row.rise ? "rising" : "falling", values.front(), row.loads.front(),
                                    max_transition));
        for (std::size_t k = 1; k < values.size(); ++k) {
            if (values[k] <= max_transition)
                continue;
            double share = (max_transition - values[k - 1]) / (values[k] - values[k - 1]);
            double load = row.loads[k - 1] + share * (row.loads[k] - row.loads[k - 1]);
            least = least ? std::min(*least, load) : load;
            break;
        }
    }
    return least;
}

double load_axis_end(const RangeRow& row, double max_transition, double kit_last_load, const std::string& where) {
    auto crossing = crossing_load(row, max_transition, where);
    if (!crossing)
        return kit_last_load;
    return std::min(kit_last_load, round_up_significant(*crossing, 2));
}

}  // namespace jetrim
