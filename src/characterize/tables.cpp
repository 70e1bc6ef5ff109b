// Arc characterisation

#include "characterize/tables.hpp"

#include "characterize/refine.hpp"
#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <iostream>
#include <map>

namespace jetrim {

namespace {

using Key = std::pair<double, double>;

// Measured points of an arc, kept by (slew, load).
class PointStore {
public:
    PointStore(ArcSimulator& simulator, double factor) : simulator_(simulator), factor_(factor) {}

    // Simulate the points not yet measured, planned from the estimate.
    void measure(const std::vector<Key>& keys, const ArcTables* estimate) {
        std::vector<ArcPoint> points;
        std::vector<Key> missing;
        for (const auto& key : keys) {
            if (values_.count(key) || std::find(missing.begin(), missing.end(), key) != missing.end())
                continue;
            missing.push_back(key);
            points.push_back(estimate ? plan_point(key.first, key.second, expected(*estimate, key), factor_)
                                      : calibration_point(key.first, key.second));
        }
        if (points.empty())
            return;
        auto values = simulator_.run(points);
        for (std::size_t k = 0; k < missing.size(); ++k)
            values_[missing[k]] = values[k];
    }

    const ArcValues& at(const Key& key) const { return values_.at(key); }
    std::size_t size() const { return values_.size(); }

    // Build the four tables over an index from measured points.
    ArcTables tables(const std::vector<double>& index_1, const std::vector<double>& index_2) const {
        ArcTables tables;
        tables.index_1 = index_1;
        tables.index_2 = index_2;
        for (Table* table : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition}) {
            table->index_1 = index_1;
            table->index_2 = index_2;
            table->values.assign(index_1.size(), std::vector<double>(index_2.size()));
        }
        for (std::size_t i = 0; i < index_1.size(); ++i)
            for (std::size_t j = 0; j < index_2.size(); ++j) {
                const ArcValues& value = at({index_1[i], index_2[j]});
                tables.cell_rise.values[i][j] = value.cell_rise;
                tables.cell_fall.values[i][j] = value.cell_fall;
                tables.rise_transition.values[i][j] = value.rise_transition;
                tables.fall_transition.values[i][j] = value.fall_transition;
            }
        return tables;
    }

private:
    static ArcValues expected(const ArcTables& estimate, const Key& key) {
        double slew = std::clamp(key.first, estimate.index_1.front(), estimate.index_1.back());
        double load = std::clamp(key.second, estimate.index_2.front(), estimate.index_2.back());
        return interpolate_all(estimate, slew, load);
    }

    // Before anything is measured, run with a coarse step cap and a long
    // settling time. The integrator's own error control still resolves the
    // edges, and these values only plan the steps of the real points.
    ArcPoint calibration_point(double slew, double load) const {
        double ramp = slew * factor_;
        return {slew, load, 10e-12, ramp + 10e-9};
    }

    ArcSimulator& simulator_;
    double factor_;
    std::map<Key, ArcValues> values_;
};

std::vector<Key> grid_keys(const std::vector<double>& index_1, const std::vector<double>& index_2) {
    std::vector<Key> keys;
    for (double slew : index_1)
        for (double load : index_2)
            keys.push_back({slew, load});
    return keys;
}

std::vector<double> lines_of(const std::vector<double>& index) {
    std::vector<double> lines{index.front(), index[index.size() / 2], index.back()};
    lines.erase(std::unique(lines.begin(), lines.end()), lines.end());
    return lines;
}

double worst_value_share(const ArcValues& simulated, const ArcValues& interpolated) {
    auto shares = value_shares(simulated, interpolated);
    return *std::max_element(shares.begin(), shares.end());
}

std::vector<double> to_unit(const std::vector<double>& values, double scale) {
    std::vector<double> result;
    for (double value : values)
        result.push_back(value * scale);
    return result;
}

}  // namespace

ArcPoint plan_point(double slew, double load, const ArcValues& expected, double ramp_factor) {
    double ramp = slew * ramp_factor;
    double smallest = std::min({std::fabs(expected.cell_rise), std::fabs(expected.cell_fall), expected.rise_transition,
                                expected.fall_transition});
    double delay = std::max(std::fabs(expected.cell_rise), std::fabs(expected.cell_fall));
    double transition = std::max(expected.rise_transition, expected.fall_transition);

    // Keep a floor on the step so that a near-zero expected delay cannot stall the run
    double step = std::max(smallest / 20, 0.05e-12);
    double half = 1.5 * delay + 4 * transition + 0.25 * ramp + 20e-12;
    return {slew, load, step, half};
}

ArcResult characterize_arc(ArcSimulator& simulator, const ArcSpec& spec, const ArcIndex& start, bool refine) {
    ArcResult result;
    result.spec = spec;
    double factor = simulator.ramp();
    PointStore store(simulator, factor);
    std::vector<double> index_1 = to_unit(start.index_1, 1e-9);
    std::vector<double> index_2 = to_unit(start.index_2, 1e-12);
    std::string name = spec.input + " to " + spec.output;

    // Calibrate the step from the four corners
    std::vector<double> ends_1{index_1.front(), index_1.back()};
    std::vector<double> ends_2{index_2.front(), index_2.back()};
    PointStore calibration(simulator, factor);
    calibration.measure(grid_keys(ends_1, ends_2), nullptr);
    ArcTables estimate = calibration.tables(ends_1, ends_2);

    // Simulate the grid
    store.measure(grid_keys(index_1, index_2), &estimate);
    ArcTables tables = store.tables(index_1, index_2);
    std::cout << fmt::format("  {}: grid {}x{} simulated\n", name, index_1.size(), index_2.size()) << std::flush;

    // Refine by midpoints along three lines of the other axis
    while (refine) {
        std::vector<std::pair<double, double>> candidates_1, candidates_2;
        std::vector<Key> keys;
        for (std::size_t i = 0; i + 1 < index_1.size(); ++i)
            for (double load : lines_of(index_2))
                keys.push_back({(index_1[i] + index_1[i + 1]) / 2, load});
        for (std::size_t j = 0; j + 1 < index_2.size(); ++j)
            for (double slew : lines_of(index_1))
                keys.push_back({slew, (index_2[j] + index_2[j + 1]) / 2});
        store.measure(keys, &tables);

        // Judge each midpoint against the interpolated tables
        std::map<double, double> worst_1, worst_2;
        for (std::size_t i = 0; i + 1 < index_1.size(); ++i) {
            double middle = (index_1[i] + index_1[i + 1]) / 2;
            for (double load : lines_of(index_2)) {
                double share = worst_value_share(store.at({middle, load}), interpolate_all(tables, middle, load));
                if (share > 0.5)
                    worst_1[middle] = std::max(worst_1[middle], share);
            }
        }
        for (std::size_t j = 0; j + 1 < index_2.size(); ++j) {
            double middle = (index_2[j] + index_2[j + 1]) / 2;
            for (double slew : lines_of(index_1)) {
                double share = worst_value_share(store.at({slew, middle}), interpolate_all(tables, slew, middle));
                if (share > 0.5)
                    worst_2[middle] = std::max(worst_2[middle], share);
            }
        }
        candidates_1.assign(worst_1.begin(), worst_1.end());
        candidates_2.assign(worst_2.begin(), worst_2.end());
        auto insert_1 = choose_insertions(index_1.size(), candidates_1);
        auto insert_2 = choose_insertions(index_2.size(), candidates_2);
        if (insert_1.empty() && insert_2.empty())
            break;
        index_1 = insert_points(index_1, insert_1);
        index_2 = insert_points(index_2, insert_2);
        store.measure(grid_keys(index_1, index_2), &tables);
        tables = store.tables(index_1, index_2);
        std::cout << fmt::format("  {}: refined to {}x{}\n", name, index_1.size(), index_2.size()) << std::flush;
    }

    // Sample the centres, splitting missed cells while the axes have room
    for (int pass = 0; pass < 2 * static_cast<int>(max_axis_points); ++pass) {
        auto cells = centre_cells(index_1.size() - 1, index_2.size() - 1);
        std::vector<Key> keys;
        for (const auto& [i, j] : cells)
            keys.push_back({(index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2});
        store.measure(keys, &tables);

        std::vector<Share> shares;
        std::vector<std::pair<double, double>> candidates_1, candidates_2;
        for (std::size_t c = 0; c < cells.size(); ++c) {
            const Key& key = keys[c];
            double share = worst_value_share(store.at(key), interpolate_all(tables, key.first, key.second));
            shares.push_back({fmt::format("centre at slew {:.4g} ps, load {:.4g} fF", key.first * 1e12, key.second * 1e15), share});
            if (share > centre_limit) {
                candidates_1.push_back({key.first, share});
                candidates_2.push_back({key.second, share});
            }
        }
        result.worst_centre = worst_share(shares);
        result.centres = static_cast<int>(cells.size());
        if (result.worst_centre.value <= centre_limit)
            break;

        auto insert_1 = choose_insertions(index_1.size(), candidates_1);
        auto insert_2 = choose_insertions(index_2.size(), candidates_2);
        if (insert_1.empty() && insert_2.empty()) {
            result.left_out = true;
            result.miss = fmt::format("{} misses by {:.2f} of the allowed error at the {}-point cap ({})", name,
                                      result.worst_centre.value, max_axis_points, result.worst_centre.label);
            break;
        }
        index_1 = insert_points(index_1, insert_1);
        index_2 = insert_points(index_2, insert_2);
        store.measure(grid_keys(index_1, index_2), &tables);
        tables = store.tables(index_1, index_2);
        std::cout << fmt::format("  {}: centre {:.2f} of the bound, split to {}x{}\n", name, result.worst_centre.value,
                                 index_1.size(), index_2.size())
                  << std::flush;
    }

    // Check the simulator's share at the smallest and largest points
    double seconds_before = simulator.seconds();
    std::vector<Share> simulator_shares;
    for (const Key& key : {Key{index_1.front(), index_2.front()}, Key{index_1.back(), index_2.back()}}) {
        ArcPoint point = plan_point(key.first, key.second, store.at(key), factor);
        point.step = 0.1e-12;
        ArcValues fine = simulator.run({point}).front();
        double share = worst_value_share(fine, store.at(key));
        simulator_shares.push_back({fmt::format("slew {:.4g} ps, load {:.4g} fF against a 0.1 ps step", key.first * 1e12,
                                                key.second * 1e15),
                                    share});
    }
    result.worst_simulator = worst_share(simulator_shares);
    result.reference_seconds = simulator.seconds() - seconds_before;
    if (result.worst_simulator.value > simulator_limit && !result.left_out) {
        result.left_out = true;
        result.miss = fmt::format("{}: the simulator's share is {:.2f} of the allowed error ({}), above {}", name,
                                  result.worst_simulator.value, result.worst_simulator.label, simulator_limit);
    }

    result.tables = tables;
    result.index = {to_unit(index_1, 1e9), to_unit(index_2, 1e12)};
    result.index_changed = !same_index(result.index, start);
    result.points = static_cast<int>(store.size() + calibration.size() + 2);
    result.transients = simulator.transients();
    result.seconds = simulator.seconds();
    return result;
}

}  // namespace jetrim
