// Arc characterisation

#include "characterize/tables.hpp"

#include "characterize/refine.hpp"
#include "kit/error.hpp"
#include "kit/progress.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <map>

namespace jetrim {

namespace {

using Key = std::pair<double, double>;

// Measured points of an arc, kept by (slew, load), all at one step divisor.
class PointStore {
public:
    PointStore(ArcSimulator& simulator, int divisor) : simulator_(simulator), divisor_(divisor) {}

    // Simulate the points not yet measured, planned from the estimate
    void measure(const std::vector<Key>& keys, const ArcTables& estimate) {
        std::vector<ArcPoint> points;
        std::vector<Key> missing;
        for (const auto& key : keys) {
            if (values_.count(key) || std::find(missing.begin(), missing.end(), key) != missing.end())
                continue;
            missing.push_back(key);
            points.push_back(plan_point(key.first, key.second, clamped_values(estimate, key.first, key.second), divisor_));
        }
        store(missing, points);
    }

    // Simulate points whose plan is given
    void measure_planned(const std::vector<ArcPoint>& points) {
        std::vector<Key> keys;
        for (const auto& point : points)
            keys.push_back({point.slew, point.load});
        store(keys, points);
    }

    const ArcValues& at(const Key& key) const { return values_.at(key); }
    std::size_t size() const { return values_.size(); }

    // Build the four tables over an index from measured points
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
    void store(const std::vector<Key>& keys, const std::vector<ArcPoint>& points) {
        if (points.empty())
            return;
        auto values = simulator_.run(points);
        for (std::size_t k = 0; k < keys.size(); ++k)
            values_[keys[k]] = values[k];
    }

    ArcSimulator& simulator_;
    int divisor_;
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

// Print a line as each deck of an arc finishes, naming the step it serves,
// until the arc is done
class DeckProgress {
public:
    DeckProgress(ArcSimulator& simulator, const std::string& heading) : simulator_(simulator) {
        bool several = simulator.setup().jobs > 1;
        simulator_.set_deck_done([this, heading, several](const DeckDone& deck) {
            std::string worker = several ? fmt::format(" in w{}", deck.worker) : "";
            print_line(fmt::format("{}: deck {}{} {}, {} of {} {}", heading, deck.deck, worker,
                                   deck.finished ? "done" : "running", deck.done, deck.total, step));
        });
    }
    ~DeckProgress() { simulator_.set_deck_done(nullptr); }
    DeckProgress(const DeckProgress&) = delete;
    DeckProgress& operator=(const DeckProgress&) = delete;

    std::string step;

private:
    ArcSimulator& simulator_;
};

// Calibrate the four grid corners before any value is known. The small loads
// run first with a long fixed window and a coarse step cap. The large loads
// are then planned from the small ones scaled by the load ratio, because a
// fixed window long enough for the largest load at 0.9 V would be wasted
// everywhere else, and one too short fails to settle.
ArcTables calibrate(ArcSimulator& simulator, const std::vector<double>& ends_1, const std::vector<double>& ends_2,
                    DeckProgress& progress) {
    PointStore store(simulator, first_step_divisor);
    double small = ends_2.front(), large = ends_2.back();

    // Run the small loads
    progress.step = "calibration points at the smallest load";
    std::vector<ArcPoint> first;
    for (double slew : ends_1)
        first.push_back({slew, small, 10e-12, simulator.longest_edge(slew) + 10e-9});
    store.measure_planned(first);

    // Run the large loads from the small ones scaled up
    progress.step = "calibration points at the largest load";
    std::vector<ArcPoint> second;
    for (double slew : ends_1)
        second.push_back(plan_point(slew, large, scale_to_load(store.at({slew, small}), large / small), first_step_divisor));
    store.measure_planned(second);
    return store.tables(ends_1, ends_2);
}

// The midpoints of one axis along three lines of the other
std::vector<Key> midpoint_keys(const ArcTables& tables, Axis axis) {
    bool slew_axis = axis == Axis::slew;
    const auto& along = slew_axis ? tables.index_1 : tables.index_2;
    const auto& across = slew_axis ? tables.index_2 : tables.index_1;
    std::vector<Key> keys;
    for (std::size_t k = 0; k + 1 < along.size(); ++k)
        for (double line : lines_of(across)) {
            double midpoint = (along[k] + along[k + 1]) / 2;
            keys.push_back(slew_axis ? Key{midpoint, line} : Key{line, midpoint});
        }
    return keys;
}

// Measure the worst share at each interval's midpoint of one axis, judged
// along three lines of the other
std::vector<double> interval_misses(PointStore& store, const ArcTables& tables, Axis axis) {
    bool slew_axis = axis == Axis::slew;
    const auto& along = slew_axis ? tables.index_1 : tables.index_2;
    const auto& across = slew_axis ? tables.index_2 : tables.index_1;
    auto keys = midpoint_keys(tables, axis);
    store.measure(keys, tables);

    std::vector<double> misses(along.size() - 1, 0.0);
    std::size_t per_interval = lines_of(across).size();
    for (std::size_t n = 0; n < keys.size(); ++n) {
        double share = worst_value_share(store.at(keys[n]), interpolate_all(tables, keys[n].first, keys[n].second));
        misses[n / per_interval] = std::max(misses[n / per_interval], share);
    }
    return misses;
}

// Give the midpoints of an axis that miss by more than the refinement limit,
// each with its worst share
using Candidates = std::vector<std::pair<double, double>>;
Candidates midpoint_misses(PointStore& store, const ArcTables& tables, Axis axis) {
    const auto& along = axis == Axis::slew ? tables.index_1 : tables.index_2;
    auto misses = interval_misses(store, tables, axis);
    Candidates shares;
    for (std::size_t k = 0; k < misses.size(); ++k)
        shares.push_back({(along[k] + along[k + 1]) / 2, misses[k]});
    return worst_midpoint_shares(shares);
}

std::vector<double> to_unit(const std::vector<double>& values, double scale) {
    std::vector<double> result;
    for (double value : values)
        result.push_back(value * scale);
    return result;
}

std::string point_label(const Key& key) {
    return fmt::format("slew {:.4g} ps, load {:.4g} fF", key.first * 1e12, key.second * 1e15);
}

}  // namespace

double worst_value_share(const ArcValues& simulated, const ArcValues& interpolated) {
    auto shares = value_shares(simulated, interpolated);
    return *std::max_element(shares.begin(), shares.end());
}

ArcValues clamped_values(const ArcTables& tables, double slew, double load) {
    double inside_slew = std::clamp(slew, tables.index_1.front(), tables.index_1.back());
    double inside_load = std::clamp(load, tables.index_2.front(), tables.index_2.back());
    return interpolate_all(tables, inside_slew, inside_load);
}

ArcPoint plan_point(double slew, double load, const ArcValues& expected, int step_divisor) {
    double fastest = std::min(expected.rise_transition, expected.fall_transition);
    double slowest = std::max(expected.rise_transition, expected.fall_transition);
    double delay = std::max({expected.cell_rise, expected.cell_fall, 0.0});
    if (!(fastest > 0))
        throw Error(fmt::format("planning slew {:.4g} ps, load {:.4g} fF: the expected output slew is not positive",
                                slew * 1e12, load * 1e15));

    double step = fastest / step_divisor;
    double half = delay + settle_slews * slowest;
    return {slew, load, step, half};
}

ArcValues scale_to_load(const ArcValues& values, double ratio) {
    return {values.cell_rise * ratio, values.cell_fall * ratio, values.rise_transition * ratio,
            values.fall_transition * ratio};
}

nlohmann::json arc_report(const ArcResult& arc) {
    auto shares = [](const std::vector<Share>& list) {
        nlohmann::json items = nlohmann::json::array();
        for (const auto& share : list)
            items.push_back({{"at", share.label}, {"share", share.value}});
        return items;
    };
    nlohmann::json item;
    item["arc"] = arc.spec.input + " " + arc.spec.output;
    item["index"] = {arc.index.index_1.size(), arc.index.index_2.size()};
    item["step_divisor"] = arc.index.step_divisor;
    item["points"] = arc.points;
    item["transients"] = arc.transients;
    item["seconds"] = arc.seconds;
    item["calibration_transients"] = arc.calibration_transients;
    item["calibration_seconds"] = arc.calibration_seconds;
    item["reference_transients"] = arc.reference_transients;
    item["reference_seconds"] = arc.reference_seconds;
    item["worst_centre_share"] = arc.worst_centre.value;
    item["worst_centre"] = arc.worst_centre.label;
    item["centres"] = arc.centres;
    item["respaces"] = arc.respaces;
    item["worst_simulator_share"] = arc.worst_simulator.value;
    item["worst_simulator"] = arc.worst_simulator.label;
    item["simulator_shares"] = shares(arc.references);
    item["shares_that_halved_the_step"] = shares(arc.coarser);
    item["left_out"] = arc.left_out;
    item["miss"] = arc.miss;
    return item;
}

RangeRow measure_range_row(ArcSimulator& simulator, const ArcSpec& spec, double first_slew, double max_transition,
                           const std::vector<double>& loads) {
    if (loads.size() < 2)
        throw Error(fmt::format("{} to {}: the range row needs two loads", spec.input, spec.output));
    std::string heading = fmt::format("{} {} to {}", simulator.setup().label(), spec.input, spec.output);
    DeckProgress progress(simulator, heading);

    // Plan the row from the four corners
    std::vector<double> ends_1{first_slew * 1e-9, max_transition * 1e-9};
    std::vector<double> ends_2{loads.front() * 1e-12, loads.back() * 1e-12};
    ArcTables estimate = calibrate(simulator, ends_1, ends_2, progress);

    // Simulate every load with the input at max_transition
    PointStore store(simulator, first_step_divisor);
    std::vector<Key> keys;
    for (double load : loads)
        keys.push_back({max_transition * 1e-9, load * 1e-12});
    progress.step = "range points";
    store.measure(keys, estimate);

    RangeRow row;
    for (const auto& key : keys) {
        row.loads.push_back(key.second * 1e12);
        row.rise.push_back(store.at(key).rise_transition * 1e9);
        row.fall.push_back(store.at(key).fall_transition * 1e9);
    }
    return row;
}

ArcResult characterize_arc(ArcSimulator& simulator, const ArcSpec& spec, const ArcIndex& start, bool refine) {
    ArcResult result;
    result.spec = spec;
    std::vector<double> index_1 = to_unit(start.index_1, 1e-9);
    std::vector<double> index_2 = to_unit(start.index_2, 1e-12);
    std::string name = spec.input + " to " + spec.output;
    std::string heading = simulator.setup().label() + " " + name;
    DeckProgress progress(simulator, heading);
    if (!valid_step_divisor(start.step_divisor))
        throw Error(fmt::format("{}: step divisor {} is not {} doubled at most twice", name, start.step_divisor,
                                first_step_divisor));

    // Calibrate the step from the four corners
    std::vector<double> ends_1{index_1.front(), index_1.back()};
    std::vector<double> ends_2{index_2.front(), index_2.back()};
    ArcTables estimate = calibrate(simulator, ends_1, ends_2, progress);
    result.calibration_transients = simulator.transients();
    result.calibration_seconds = simulator.seconds();
    print_line(fmt::format("{}: calibrated at the four corners, {} transients in {:.1f} s", heading,
                           result.calibration_transients, result.calibration_seconds));

    // Build the tables, halving the step while a reference misses
    int divisor = start.step_divisor;
    ArcTables tables;
    for (;;) {
        PointStore store(simulator, divisor);
        result.left_out = false;
        result.miss.clear();

        // Simulate the grid
        progress.step = "grid points";
        store.measure(grid_keys(index_1, index_2), estimate);
        tables = store.tables(index_1, index_2);
        print_line(fmt::format("{}: grid {}x{} simulated at a step of the slew over {}", heading, index_1.size(),
                               index_2.size(), divisor));

        // Simulate the grid of a new index
        auto use_index = [&](const std::vector<double>& new_1, const std::vector<double>& new_2) {
            index_1 = new_1;
            index_2 = new_2;
            progress.step = "new grid points";
            store.measure(grid_keys(index_1, index_2), tables);
            tables = store.tables(index_1, index_2);
        };

        // Re-space an axis if that is expected to lower its worst midpoint
        int respaces[2] = {0, 0};
        auto respace_axis = [&](Axis axis) {
            int& count = respaces[axis == Axis::slew ? 0 : 1];
            if (count >= max_respaces)
                return false;
            progress.step = "midpoints";
            auto misses = interval_misses(store, tables, axis);
            if (!respace_helps(misses))
                return false;
            ++count;
            ++result.respaces;
            bool slew_axis = axis == Axis::slew;
            auto spaced = respace(slew_axis ? index_1 : index_2, misses);
            use_index(slew_axis ? spaced : index_1, slew_axis ? index_2 : spaced);
            print_line(fmt::format("{}: {} axis re-spaced, worst midpoint {:.2f} of the bound, {:.2f} expected", heading,
                                   slew_axis ? "slew" : "load", *std::max_element(misses.begin(), misses.end()),
                                   respaced_miss(misses)));
            return true;
        };

        // Refine by midpoints along three lines of the other axis
        auto bisect = [&] {
            for (;;) {
                progress.step = "midpoints";
                auto keys = midpoint_keys(tables, Axis::slew);
                auto load_keys = midpoint_keys(tables, Axis::load);
                keys.insert(keys.end(), load_keys.begin(), load_keys.end());
                store.measure(keys, tables);
                auto insert_1 = choose_insertions(index_1.size(), midpoint_misses(store, tables, Axis::slew));
                auto insert_2 = choose_insertions(index_2.size(), midpoint_misses(store, tables, Axis::load));
                if (insert_1.empty() && insert_2.empty())
                    return;
                use_index(insert_points(index_1, insert_1), insert_points(index_2, insert_2));
                print_line(fmt::format("{}: refined to {}x{}", heading, index_1.size(), index_2.size()));
            }
        };

        // Refine, then re-space both axes and refine again
        if (refine) {
            bisect();
            bool slew_respaced = respace_axis(Axis::slew);
            bool load_respaced = respace_axis(Axis::load);
            if (slew_respaced || load_respaced)
                bisect();
        }

        // Sample the centres, splitting missed cells on the axis that carries the miss
        for (int pass = 0; pass < 2 * static_cast<int>(max_axis_points); ++pass) {
            auto cells = centre_cells(index_1.size() - 1, index_2.size() - 1);
            std::vector<Key> keys;
            for (const auto& [i, j] : cells)
                keys.push_back({(index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2});
            progress.step = "centre points";
            store.measure(keys, tables);

            std::vector<Share> shares;
            std::vector<std::size_t> missed;
            for (std::size_t n = 0; n < keys.size(); ++n) {
                const Key& key = keys[n];
                double share = worst_value_share(store.at(key), interpolate_all(tables, key.first, key.second));
                shares.push_back({"centre at " + point_label(key), share});
                if (share > centre_limit)
                    missed.push_back(n);
            }
            result.worst_centre = worst_share(shares);
            result.centres = static_cast<int>(cells.size());
            if (result.worst_centre.value <= centre_limit)
                break;

            // Measure the midpoints on the edges of each missed cell
            std::vector<Key> edges;
            for (std::size_t n : missed) {
                auto [i, j] = cells[n];
                edges.push_back({keys[n].first, index_2[j]});
                edges.push_back({keys[n].first, index_2[j + 1]});
                edges.push_back({index_1[i], keys[n].second});
                edges.push_back({index_1[i + 1], keys[n].second});
            }
            progress.step = "cell edge midpoints";
            store.measure(edges, tables);

            // Split each missed cell on the axis that carries its miss
            Candidates candidates_1, candidates_2;
            for (std::size_t m = 0; m < missed.size(); ++m) {
                double edge[4];
                for (std::size_t e = 0; e < 4; ++e) {
                    const Key& key = edges[4 * m + e];
                    edge[e] = worst_value_share(store.at(key), interpolate_all(tables, key.first, key.second));
                }
                const Key& centre = keys[missed[m]];
                double share = shares[missed[m]].value;
                if (carrier_axis(std::max(edge[0], edge[1]), std::max(edge[2], edge[3])) == Axis::slew)
                    candidates_1.push_back({centre.first, share});
                else
                    candidates_2.push_back({centre.second, share});
            }
            auto insert_1 = choose_insertions(index_1.size(), candidates_1);
            auto insert_2 = choose_insertions(index_2.size(), candidates_2);

            // Split the carrying axes, or re-space one that is full
            std::string action;
            if (!insert_1.empty() || !insert_2.empty()) {
                use_index(insert_points(index_1, insert_1), insert_points(index_2, insert_2));
                action = fmt::format("split to {}x{}", index_1.size(), index_2.size());
            } else if ((!candidates_1.empty() && respace_axis(Axis::slew)) ||
                       (!candidates_2.empty() && respace_axis(Axis::load))) {
                action = "re-spaced";
            } else {
                result.left_out = true;
                result.miss = fmt::format("{} misses by {:.2f} of the allowed error at the {}-point cap ({})", name,
                                          result.worst_centre.value, max_axis_points, result.worst_centre.label);
                break;
            }
            print_line(fmt::format("{}: centre {:.2f} of the bound, {}", heading, result.worst_centre.value, action));
        }

        // Check the simulator's share at the four grid corners
        int transients_before = simulator.transients();
        double seconds_before = simulator.seconds();
        std::vector<Key> corners;
        std::vector<ArcPoint> fine_points;
        for (double slew : {index_1.front(), index_1.back()})
            for (double load : {index_2.front(), index_2.back()}) {
                corners.push_back({slew, load});
                ArcPoint point = plan_point(slew, load, store.at({slew, load}), divisor);
                point.step /= reference_step_ratio;
                fine_points.push_back(point);
            }
        progress.step = "reference points";
        auto fine = simulator.run(fine_points);
        result.references.clear();
        for (std::size_t k = 0; k < corners.size(); ++k)
            result.references.push_back({point_label(corners[k]) + " against a tenth of the step",
                                         worst_value_share(fine[k], store.at(corners[k]))});
        result.worst_simulator = worst_share(result.references);
        result.reference_transients += simulator.transients() - transients_before;
        result.reference_seconds += simulator.seconds() - seconds_before;
        result.points += static_cast<int>(store.size() + fine_points.size());

        if (result.left_out || result.worst_simulator.value <= simulator_limit)
            break;
        if (divisor * 2 > last_step_divisor) {
            result.left_out = true;
            result.miss = fmt::format("{}: the simulator's share is {:.2f} of the allowed error ({}) at a step of the "
                                      "slew over {}, above {}",
                                      name, result.worst_simulator.value, result.worst_simulator.label, divisor,
                                      simulator_limit);
            break;
        }
        result.coarser.push_back(result.worst_simulator);
        print_line(fmt::format("{}: simulator {:.2f} of the bound ({}), step halved", heading,
                               result.worst_simulator.value, result.worst_simulator.label));
        divisor *= 2;
    }

    result.tables = tables;
    result.index.index_1 = to_unit(index_1, 1e9);
    result.index.index_2 = to_unit(index_2, 1e12);
    result.index.step_divisor = divisor;
    result.index_changed = !same_index(result.index, start);
    result.points += static_cast<int>(ends_1.size() * ends_2.size());
    result.transients = simulator.transients();
    result.seconds = simulator.seconds();
    return result;
}

}  // namespace jetrim
