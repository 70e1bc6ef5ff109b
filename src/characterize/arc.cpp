// Arc tables

#include "characterize/arc.hpp"

#include "characterize/refine.hpp"
#include "kit/error.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <filesystem>
#include <future>

namespace fs = std::filesystem;

namespace jetrim {

ArcValues slowest(const ArcValues& a, const ArcValues& b) {
    return {std::max(a.cell_rise, b.cell_rise), std::max(a.cell_fall, b.cell_fall),
            std::max(a.rise_transition, b.rise_transition), std::max(a.fall_transition, b.fall_transition)};
}

ArcValues interpolate_all(const ArcTables& tables, double slew, double load) {
    return {interpolate(tables.cell_rise, slew, load), interpolate(tables.cell_fall, slew, load),
            interpolate(tables.rise_transition, slew, load), interpolate(tables.fall_transition, slew, load)};
}

std::vector<double> value_shares(const ArcValues& simulated, const ArcValues& interpolated) {
    return {miss_share(simulated.cell_rise, interpolated.cell_rise), miss_share(simulated.cell_fall, interpolated.cell_fall),
            miss_share(simulated.rise_transition, interpolated.rise_transition),
            miss_share(simulated.fall_transition, interpolated.fall_transition)};
}

bool settled(double level, double rail, double vdd) { return std::fabs(level - rail) < settle_fraction * vdd; }

EdgeRails edge_rails(bool first_high, double vdd) { return first_high ? EdgeRails{vdd, 0} : EdgeRails{0, vdd}; }

void add_settle_values(std::map<std::string, std::string>& values, bool first_high, double vdd) {
    EdgeRails rails = edge_rails(first_high, vdd);
    values["first_rail"] = spice_number(rails.first);
    values["second_rail"] = spice_number(rails.second);
    values["settle_band"] = spice_number(settle_fraction * vdd);
}

UnsettledPoint read_unsettled(const std::string& text, const std::string& deck_path, int points) {
    auto line = parse_results(text, deck_path, {"index", "first_end", "second_end", "tries"}, 1).front();
    double index = line.values.at("index");
    if (index < 0 || index >= points || index != std::floor(index))
        throw Error(fmt::format("{}: unsettled point {} is not one of the deck's {} points", deck_path, index, points));
    return {static_cast<int>(index), line.values.at("first_end"), line.values.at("second_end")};
}

std::optional<UnsettledPoint> find_unsettled(const RunFolder& folder, const std::string& deck_path, int points) {
    if (!fs::exists(folder.file("unsettled.txt")))
        return std::nullopt;
    return read_unsettled(read_text(folder.file("unsettled.txt")), deck_path, points);
}

std::vector<std::vector<std::size_t>> split_points(std::size_t points, int jobs) {
    std::size_t workers = std::min<std::size_t>(static_cast<std::size_t>(std::max(jobs, 1)), points);
    std::vector<std::vector<std::size_t>> chunks(std::max<std::size_t>(workers, 1));
    for (std::size_t k = 0; k < points; ++k)
        chunks[k % chunks.size()].push_back(k);
    return chunks;
}

std::vector<ArcValues> gather_values(const std::vector<std::vector<std::size_t>>& chunks,
                                     const std::vector<std::vector<ArcValues>>& values) {
    if (values.size() != chunks.size())
        throw Error(fmt::format("gathering arc values: {} workers returned values for {} chunks", values.size(),
                                chunks.size()));
    std::size_t points = 0;
    for (const auto& chunk : chunks)
        points += chunk.size();

    // Place each value at its point, each point once
    std::vector<ArcValues> result(points);
    std::vector<bool> filled(points, false);
    for (std::size_t worker = 0; worker < chunks.size(); ++worker) {
        if (values[worker].size() != chunks[worker].size())
            throw Error(fmt::format("gathering arc values: worker {} returned {} values for {} points", worker,
                                    values[worker].size(), chunks[worker].size()));
        for (std::size_t n = 0; n < chunks[worker].size(); ++n) {
            std::size_t point = chunks[worker][n];
            if (point >= points || filled[point])
                throw Error(fmt::format("gathering arc values: point {} of worker {} is not one of {} points, each once",
                                        point, worker, points));
            result[point] = values[worker][n];
            filled[point] = true;
        }
    }
    return result;
}

ArcSimulator::ArcSimulator(const CellSetup& setup, const ArcSpec& arc, const Thresholds& thresholds)
    : setup_(setup), arc_(arc), thresholds_(thresholds) {}

double ArcSimulator::longest_edge(double slew) const {
    const DriverWaveform* waveform = setup_.waveform.get();
    return std::max(input_edge(waveform, true, slew, thresholds_).span(), input_edge(waveform, false, slew, thresholds_).span());
}

std::vector<ArcValues> ArcSimulator::run(const std::vector<ArcPoint>& points) {
    std::vector<ArcValues> result;
    points_done_ = 0;
    points_total_ = static_cast<int>(points.size() * arc_.states.size());
    for (std::size_t s = 0; s < arc_.states.size(); ++s) {
        auto values = run_state(arc_.states[s], s, points);
        if (result.empty())
            result = values;
        else
            for (std::size_t k = 0; k < values.size(); ++k)
                result[k] = slowest(result[k], values[k]);
    }
    return result;
}

std::map<std::string, std::string> arc_deck_values(const CellSetup& setup, const ArcSpec& arc, const SideState& state,
                                                   std::size_t state_number, const Thresholds& thresholds) {
    double vdd = setup.corner.vdd;
    bool positive = state.positive;

    // Fill the values shared by every chunk
    auto values = common_values(setup, fmt::format("arc {} to {} of {} at {}, state {}", arc.input, arc.output,
                                                   setup.cell, setup.corner.name, state_number));
    values["dut"] = instance_line(setup, "xdut");
    values["side_inputs"] = side_sources(setup, state.levels);
    values["input"] = pin_node(arc.input);
    values["output"] = pin_node(arc.output);
    values["lead"] = "10e-12";
    values["input_rise"] = spice_number(thresholds.input_rise / 100 * vdd);
    values["input_fall"] = spice_number(thresholds.input_fall / 100 * vdd);

    // Set the edges: a positive state's output rises first
    std::string rise_from = spice_number(thresholds.slew_lower_rise / 100 * vdd);
    std::string rise_to = spice_number(thresholds.slew_upper_rise / 100 * vdd);
    std::string fall_from = spice_number(thresholds.slew_upper_fall / 100 * vdd);
    std::string fall_to = spice_number(thresholds.slew_lower_fall / 100 * vdd);
    std::string rise_level = spice_number(thresholds.output_rise / 100 * vdd);
    std::string fall_level = spice_number(thresholds.output_fall / 100 * vdd);
    values["first_edge"] = positive ? "rise" : "fall";
    values["second_edge"] = positive ? "fall" : "rise";
    add_settle_values(values, positive, vdd);
    values["first_delay_level"] = positive ? rise_level : fall_level;
    values["second_delay_level"] = positive ? fall_level : rise_level;
    values["first_slew_from"] = positive ? rise_from : fall_from;
    values["first_slew_to"] = positive ? rise_to : fall_to;
    values["second_slew_from"] = positive ? fall_from : rise_from;
    values["second_slew_to"] = positive ? fall_to : rise_to;
    return values;
}

void add_input_edges(std::map<std::string, std::string>& values, const CellSetup& setup,
                     const std::vector<ArcPoint>& points, const Thresholds& thresholds) {
    double vdd = setup.corner.vdd;
    const DriverWaveform* waveform = setup.waveform.get();
    for (bool rising : {true, false}) {
        std::string shapes, shape_of, spans, levels;
        std::map<int, std::size_t> shape_numbers;
        std::size_t count = 0;

        // Give each row once as a shape that ends at 1, and each point its row and span
        for (const ArcPoint& point : points) {
            InputEdge edge = input_edge(waveform, rising, point.slew, thresholds);
            if (count == 0) {
                count = edge.times.size();
                for (double share : edge.shares)
                    levels += " " + spice_number((rising ? share : 1 - share) * vdd);
            }
            if (edge.times.size() != count)
                throw Error(fmt::format("the driver waveform's {} edge has rows of {} and {} points",
                                        rising ? "rising" : "falling", count, edge.times.size()));
            auto found = shape_numbers.find(edge.row);
            if (found == shape_numbers.end()) {
                found = shape_numbers.emplace(edge.row, shape_numbers.size()).first;
                for (double time : edge.times)
                    shapes += " " + fmt::format("{:.10g}", time / edge.span());
            }
            shape_of += " " + std::to_string(found->second);
            spans += " " + spice_number(edge.span());
        }

        // Pad each list so that a single value is still a vector, not a scalar
        std::string word = rising ? "rise" : "fall";
        values[word + "_shapes"] = shapes + " 0";
        values[word + "_shape_of"] = shape_of + " 0";
        values[word + "_spans"] = spans + " 0";
        values[word + "_levels"] = levels + " 0";
        values[word + "_count"] = std::to_string(count);
    }
}

std::vector<ArcValues> ArcSimulator::run_state(const SideState& state, std::size_t state_number,
                                               const std::vector<ArcPoint>& points) {
    double vdd = setup_.corner.vdd;
    bool positive = state.positive;
    auto values = arc_deck_values(setup_, arc_, state, state_number, thresholds_);

    // Split the points over the workers
    auto chunks = split_points(points.size(), setup_.jobs);

    int deck_number = decks_++;
    auto run_chunk = [&](std::size_t worker) {
        std::vector<ArcPoint> chunk_points;
        std::string loads, steps, halves;
        for (std::size_t k : chunks[worker]) {
            chunk_points.push_back(points[k]);
            loads += " " + spice_number(points[k].load);
            steps += " " + spice_number(points[k].step);
            halves += " " + spice_number(points[k].half);
        }
        // Pad each list so that a single point is still a vector, not a scalar
        loads += " 0";
        steps += " 0";
        halves += " 0";
        auto chunk_values = values;
        add_input_edges(chunk_values, setup_, chunk_points, thresholds_);
        chunk_values["points"] = std::to_string(chunks[worker].size());
        chunk_values["loads"] = loads;
        chunk_values["steps"] = steps;
        chunk_values["halves"] = halves;
        RunFolder folder(setup_.command, setup_.corner.name, setup_.cell, static_cast<int>(worker));
        std::string name = fmt::format("arc_{}_{}_{}.sp", arc_.input, arc_.output, deck_number);
        std::string deck = folder.write_deck(name, render_deck("arc.sp", chunk_values));

        // Report a long deck's points as they are written
        RunWatch watch;
        if (deck_done_)
            watch.report = [&, worker](int lines) {
                std::lock_guard<std::mutex> lock(progress_);
                deck_done_({deck_number, static_cast<int>(worker), points_done_ + lines, points_total_, false});
            };
        double seconds = run_ngspice(folder, name, watch);

        // Fail a point that never settled with its own message
        int count = static_cast<int>(chunks[worker].size());
        if (auto unsettled = find_unsettled(folder, deck, count)) {
            const ArcPoint& point = points[chunks[worker][static_cast<std::size_t>(unsettled->point)]];
            throw Error(fmt::format("{}: point {} (slew {:.4g} ps, load {:.4g} fF) did not settle within 1% of its rails "
                                    "after three extensions (output at {:.4g} V and {:.4g} V at the ends of its two edges)",
                                    deck, unsettled->point, point.slew * 1e12, point.load * 1e15, unsettled->first_end,
                                    unsettled->second_end));
        }
        auto lines = parse_results(read_text(folder.file("results.txt")), deck,
                                   {"delay_first", "slew_first", "delay_second", "slew_second", "first_end",
                                    "second_end", "tries"},
                                   count);

        // Report the finished deck
        if (deck_done_) {
            std::lock_guard<std::mutex> lock(progress_);
            points_done_ += count;
            deck_done_({deck_number, static_cast<int>(worker), points_done_, points_total_});
        }
        return std::make_tuple(deck, seconds, lines);
    };

    std::vector<std::future<decltype(run_chunk(0))>> futures;
    for (std::size_t worker = 0; worker < chunks.size(); ++worker)
        futures.push_back(std::async(std::launch::async, run_chunk, worker));

    // Collect the values, judging again that both edges settled
    EdgeRails rails = edge_rails(positive, vdd);
    std::vector<std::vector<ArcValues>> gathered(chunks.size());
    std::string first_error;
    for (std::size_t worker = 0; worker < chunks.size(); ++worker) {
        try {
            auto [deck, seconds, lines] = futures[worker].get();
            seconds_ += seconds;
            last_deck_ = deck;
            for (std::size_t n = 0; n < lines.size(); ++n) {
                const auto& line = lines[n];
                transients_ += 1 + static_cast<int>(line.values.at("tries"));
                if (!settled(line.values.at("first_end"), rails.first, vdd) ||
                    !settled(line.values.at("second_end"), rails.second, vdd))
                    throw Error(fmt::format("{}: point {} (slew {:.4g} ps, load {:.4g} fF) reported settled outside 1% of its rails",
                                            deck, line.point, points[chunks[worker][n]].slew * 1e12,
                                            points[chunks[worker][n]].load * 1e15));
                ArcValues value;
                double delay_first = line.values.at("delay_first");
                double slew_first = line.values.at("slew_first") / thresholds_.slew_derate;
                double delay_second = line.values.at("delay_second");
                double slew_second = line.values.at("slew_second") / thresholds_.slew_derate;
                if (positive) {
                    value = {delay_first, delay_second, slew_first, slew_second};
                } else {
                    value = {delay_second, delay_first, slew_second, slew_first};
                }
                if (value.rise_transition <= 0 || value.fall_transition <= 0)
                    throw Error(fmt::format("{}: point {}: a slew is not positive", deck, line.point));
                gathered[worker].push_back(value);
            }
        } catch (const Error& error) {
            if (first_error.empty())
                first_error = error.what();
        }
    }
    if (!first_error.empty())
        throw Error(first_error);
    return gather_values(chunks, gathered);
}

}  // namespace jetrim
