// Measured driver waveform

#include "characterize/waveform_measure.hpp"

#include "characterize/ranges.hpp"

#include "characterize/kit_index.hpp"

#include "characterize/arc.hpp"
#include "characterize/index_file.hpp"
#include "kit/error.hpp"
#include "kit/interrupt.hpp"
#include "kit/progress.hpp"
#include "kit/text.hpp"
#include "math/sweep.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <optional>
#include <sstream>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

// The hold after each input edge is this many expected slews of the slower
// edge, which covers the chain's delay and a tail to 0.1% of the rail.
constexpr double hold_factor = 12;

// The time before the first input edge (s)
constexpr double lead_time = 20e-12;

// The deck's own slew measure and the one from its samples must agree this
// closely, since both interpolate the same simulator points and the deck
// prints six digits.
constexpr double measure_agreement = 1e-4;

// The first point of the sweep has no point before it. Its step comes from
// the driving ramp and its hold from four times that, and the hold grows
// where the output has not settled.
constexpr double first_slow_factor = 4;

// Find the first upward crossing of a level from an index on
std::optional<double> first_crossing(const std::vector<double>& times, const std::vector<double>& shares,
                                     std::size_t start, double level, std::size_t* index = nullptr) {
    for (std::size_t k = start; k + 1 < shares.size(); ++k) {
        if (shares[k] < level && shares[k + 1] >= level) {
            if (index)
                *index = k;
            double weight = (level - shares[k]) / (shares[k + 1] - shares[k]);
            return times[k] + weight * (times[k + 1] - times[k]);
        }
    }
    return std::nullopt;
}

// Interpolate between two points in log-log, or linearly where the lower x is 0
double log_log(double x0, double y0, double x1, double y1, double x) {
    if (x1 == x0)
        return y0;
    if (x0 <= 0 || y0 <= 0)
        return y0 + (x - x0) / (x1 - x0) * (y1 - y0);
    double weight = std::log(x / x0) / std::log(x1 / x0);
    return std::exp(std::log(y0) + weight * std::log(y1 / y0));
}

bool by_load(const LoadSlew& a, const LoadSlew& b) { return a.load < b.load; }

std::string list_text(const std::vector<double>& values) {
    std::string text;
    for (double value : values)
        text += " " + spice_number(value);
    return text;
}

// A row and the point that makes it, once found
struct RowSearch {
    bool rising = false;
    double slew = 0;
    std::optional<std::size_t> point;
};

// The load and slew of every point for one edge
std::vector<LoadSlew> edge_points(const std::vector<StagePoint>& points, bool rising) {
    std::vector<LoadSlew> list;
    for (const auto& point : points)
        list.push_back({point.load, rising ? point.rise.slew : point.fall.slew});
    return list;
}

// The point nearest a slew in ratio among those within the tolerance
std::optional<std::size_t> accepted_point(const std::vector<StagePoint>& points, bool rising, double slew) {
    std::optional<std::size_t> best;
    double best_distance = 0;
    for (std::size_t k = 0; k < points.size(); ++k) {
        double achieved = rising ? points[k].rise.slew : points[k].fall.slew;
        double distance = std::fabs(std::log(achieved / slew));
        if (within_tolerance(achieved, slew) && (!best || distance < best_distance)) {
            best = k;
            best_distance = distance;
        }
    }
    return best;
}

const char* edge_word(bool rising) { return rising ? "rising" : "falling"; }

}  // namespace

std::vector<double> row_shares() {
    std::vector<double> shares;
    for (int k = 0; k <= 9; ++k)
        shares.push_back(k / 10.0);

    // Follow the tail closely, because a 1.2 V stage still turns on while its
    // input covers the last tenth. A tail drawn straight from 90% to 99% made
    // the next clkinv_2 11% slow there, and 95% and 98% bring it within 0.3%.
    for (double share : {0.95, 0.98, 1.0})
        shares.push_back(share);
    return shares;
}

OutputSamples read_output_samples(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw Error(fmt::format("output samples {} not found", path));
    OutputSamples samples;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (trim(line).empty())
            continue;
        std::istringstream fields(line);
        std::string time_text, volts_text, extra;
        if (!(fields >> time_text >> volts_text) || (fields >> extra))
            throw Error(fmt::format("{}:{}: expected a time and a voltage, not '{}'", path, number, trim(line)));
        std::string where = fmt::format("{}:{}", path, number);
        double time = parse_number(time_text, where);
        double volts = parse_number(volts_text, where);
        if (!samples.times.empty() && !(time > samples.times.back()))
            throw Error(fmt::format("{}: time {:.6g} s does not rise", where, time));
        samples.times.push_back(time);
        samples.volts.push_back(volts);
    }
    if (input.bad())
        throw Error(fmt::format("cannot read {}", path));
    if (samples.times.size() < 2)
        throw Error(fmt::format("output samples {} hold {} samples, fewer than two", path, samples.times.size()));
    return samples;
}

StageEdge measure_stage_edge(const OutputSamples& samples, double from, double to, bool rising, double vdd,
                             const Thresholds& thresholds, const std::string& where) {
    // Take the samples of the window as shares of the swing
    std::vector<double> times, shares;
    for (std::size_t k = 0; k < samples.times.size(); ++k) {
        if (samples.times[k] < from || samples.times[k] > to)
            continue;
        times.push_back(samples.times[k]);
        shares.push_back(rising ? samples.volts[k] / vdd : (vdd - samples.volts[k]) / vdd);
    }
    if (times.size() < 2)
        throw Error(fmt::format("{}: fewer than two samples from {:.6g} to {:.6g} ns", where, from * 1e9, to * 1e9));
    if (std::fabs(shares.front()) > start_band)
        throw Error(fmt::format("{}: the output starts {:.3g}% of its swing from its rail, not within {:.3g}%", where,
                                shares.front() * 100, start_band * 100));

    // Start where the output leaves the band for the last time before its
    // middle crossing, since the input first kicks a light output the wrong way
    std::size_t middle = 0;
    if (!first_crossing(times, shares, 0, 0.5, &middle))
        throw Error(fmt::format("{}: the output never crosses half its swing", where));
    std::size_t last = middle;
    while (last > 0 && shares[last] > start_band)
        --last;
    double start = *first_crossing(times, shares, last, start_band);

    // Find each share's first crossing after the start
    StageEdge edge;
    for (double share : row_shares()) {
        double level = share == 0 ? start_band : share == 1 ? end_share : share;
        auto time = first_crossing(times, shares, last, level);
        if (!time)
            throw Error(fmt::format("{}: the output never reaches {:.3g}% of its swing", where, level * 100));
        edge.times.push_back(share == 0 ? 0.0 : *time - start);
    }

    // Measure the slew between the slew thresholds
    EdgeMarks marks = edge_marks(rising, thresholds);
    auto lower = first_crossing(times, shares, last, marks.lower);
    auto upper = first_crossing(times, shares, last, marks.upper);
    if (!lower || !upper || !(thresholds.slew_derate > 0))
        throw Error(fmt::format("{}: the output does not cross its slew thresholds", where));
    edge.slew = std::fabs(*upper - *lower) / thresholds.slew_derate;
    return edge;
}

std::vector<double> edge_row(const StageEdge& edge, bool rising, double slew, const Thresholds& thresholds) {
    WaveformEdge one;
    one.slews = {edge.slew};
    one.shares = row_shares();
    one.times = {edge.times};
    return waveform_edge(one, rising, slew, thresholds).times;
}

std::vector<double> merge_slews(std::vector<double> slews) {
    std::sort(slews.begin(), slews.end());
    std::vector<double> merged;
    for (double slew : slews)
        if (merged.empty() || std::fabs(slew - merged.back()) > 1e-9 * std::max(std::fabs(slew), std::fabs(merged.back())))
            merged.push_back(slew);
    return merged;
}

std::vector<double> fill_slews(std::vector<double> slews) {
    if (slews.empty())
        throw Error("no slew to fill between");
    auto [least, most] = std::minmax_element(slews.begin(), slews.end());
    if (!(*least > 0))
        throw Error(fmt::format("a slew of {:.4g} ps is not positive", *least * 1e12));
    double first = *least, last = *most;
    int steps = static_cast<int>(std::ceil(fill_rows_per_decade * std::log10(last / first)));
    for (int k = 1; k < steps; ++k)
        slews.push_back(first * std::pow(last / first, static_cast<double>(k) / steps));
    return merge_slews(slews);
}

SlewList corner_slews(const std::string& index_folder, const std::string& corner) {
    if (!fs::is_directory(index_folder))
        throw Error(fmt::format("index folder {} not found", index_folder));

    // Read every cell's index file of the corner, in name order
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(index_folder)) {
        fs::path file = entry.path() / (corner + ".idx");
        if (entry.is_directory() && fs::exists(file))
            files.push_back(file);
    }
    std::sort(files.begin(), files.end());
    if (files.empty())
        throw Error(fmt::format("index folder {} holds no index file CELL/{}.idx", index_folder, corner));

    SlewList list;
    std::vector<double> slews;
    for (const auto& file : files) {
        IndexFile index = read_index_file(file.string());
        for (const auto& [arc, axes] : index.arcs)
            for (double slew : axes.index_1)
                slews.push_back(slew * 1e-9);
        ++list.files;
    }
    list.slews = fill_slews(slews);
    return list;
}

int corner_index_files(const std::string& index_folder, const std::string& corner) {
    if (!fs::is_directory(index_folder))
        throw Error(fmt::format("index folder {} not found", index_folder));
    int files = 0;
    for (const auto& entry : fs::directory_iterator(index_folder))
        if (entry.is_directory() && fs::exists(entry.path() / (corner + ".idx")))
            ++files;
    return files;
}

SlewList kit_slews(const std::string& index_folder, const liberty::Group& kit_library, double max_transition) {
    if (!fs::is_directory(index_folder))
        throw Error(fmt::format("index folder {} not found", index_folder));

    // Take the cells that have a folder of committed indices
    std::vector<std::string> cells;
    for (const auto& entry : fs::directory_iterator(index_folder))
        if (entry.is_directory())
            cells.push_back(entry.path().filename().string());
    std::sort(cells.begin(), cells.end());
    if (cells.empty())
        throw Error(fmt::format("index folder {} holds no cell folder", index_folder));

    // Gather each cell's own kit index
    SlewList list;
    std::vector<double> slews;
    for (const auto& cell : cells) {
        for (const auto& [arc, axes] : kit_index(kit_library, cell))
            for (double slew : stretch_axis(axes.index_1, max_transition))
                slews.push_back(slew * 1e-9);
        ++list.files;
    }

    list.slews = fill_slews(slews);
    return list;
}

double estimate_load(std::vector<LoadSlew> points, double slew, const std::string& where) {
    std::sort(points.begin(), points.end(), by_load);
    for (std::size_t k = 0; k + 1 < points.size(); ++k) {
        const LoadSlew& a = points[k];
        const LoadSlew& b = points[k + 1];
        if (std::min(a.slew, b.slew) <= slew && slew <= std::max(a.slew, b.slew))
            return log_log(a.slew, a.load, b.slew, b.load, slew);
    }
    throw Error(fmt::format("{}: no two loads bracket a slew of {:.4g} ps", where, slew * 1e12));
}

double expected_slew(std::vector<LoadSlew> points, double load, const std::string& where) {
    std::sort(points.begin(), points.end(), by_load);
    for (std::size_t k = 0; k + 1 < points.size(); ++k) {
        const LoadSlew& a = points[k];
        const LoadSlew& b = points[k + 1];
        if (a.load <= load && load <= b.load)
            return log_log(a.load, a.slew, b.load, b.slew, load);
    }
    throw Error(fmt::format("{}: a load of {:.4g} fF lies outside the simulated loads", where, load * 1e15));
}

bool within_tolerance(double achieved, double slew) { return std::fabs(achieved - slew) <= slew_tolerance * slew; }

std::vector<double> sweep_loads() {
    std::vector<double> loads{0.0};
    for (int k = 0; k < 20; ++k)
        loads.push_back(1e-15 * std::pow(10.0, k / 4.0));
    return loads;
}

std::map<std::string, std::string> waveform_deck_values(const CellSetup& setup, const Thresholds& thresholds,
                                                        const std::vector<StagePlan>& plans, double stop_slew) {
    if (plans.empty())
        throw Error("waveform deck: no point to simulate");
    if (!(plans.front().fast > 0) || !(plans.front().slow > 0))
        throw Error("waveform deck: the first point needs its expected slews");
    double vdd = setup.corner.vdd;
    auto values = common_values(setup, fmt::format("driver waveform of a {} stage at {}", setup.cell, setup.corner.name));

    // Chain the ramp, two clkinv_2, the stage and its load
    auto chain = [&](const std::string& instance, const std::string& input, const std::string& output) {
        std::map<std::string, std::string> rename;
        for (const auto& pin : setup.inputs)
            rename[pin] = input;
        for (const auto& pin : setup.outputs)
            rename[pin] = output;
        return instance_line(setup, instance, rename);
    };
    values["first"] = chain("xfirst", "in", "first_out");
    values["second"] = chain("xsecond", "first_out", "stage_in");
    values["stage"] = chain("xstage", "stage_in", "stage_out");
    values["next"] = chain("xnext", "stage_out", "next_out");
    values["after"] = chain("xafter", "next_out", "after_out");

    // List the points
    std::vector<double> loads, fast, slow;
    for (const auto& plan : plans) {
        loads.push_back(plan.load);
        fast.push_back(plan.fast);
        slow.push_back(plan.slow);
    }

    // Repeat the last value, since ngspice's compose needs two values to make a vector
    loads.push_back(loads.back());
    fast.push_back(fast.back());
    slow.push_back(slow.back());
    values["loads"] = list_text(loads);
    values["fast"] = list_text(fast);
    values["slow"] = list_text(slow);
    values["points"] = std::to_string(plans.size());
    values["stop_slew"] = spice_number(stop_slew * thresholds.slew_derate);

    // Time the input and the settling
    values["ramp"] = spice_number(ramp_edge(true, driver_ramp_slew, thresholds).span());
    values["lead"] = spice_number(lead_time);
    values["step_divisor"] = std::to_string(first_step_divisor);
    values["hold_factor"] = spice_number(hold_factor);
    values["settle_band"] = spice_number(start_band * vdd);

    // Measure each edge between its slew thresholds
    values["fall_from"] = spice_number(thresholds.slew_upper_fall / 100 * vdd);
    values["fall_to"] = spice_number(thresholds.slew_lower_fall / 100 * vdd);
    values["rise_from"] = spice_number(thresholds.slew_lower_rise / 100 * vdd);
    values["rise_to"] = spice_number(thresholds.slew_upper_rise / 100 * vdd);

    // Time the stage between its delay thresholds
    values["input_rise"] = spice_number(thresholds.input_rise / 100 * vdd);
    values["input_fall"] = spice_number(thresholds.input_fall / 100 * vdd);
    values["output_rise"] = spice_number(thresholds.output_rise / 100 * vdd);
    values["output_fall"] = spice_number(thresholds.output_fall / 100 * vdd);
    return values;
}

std::vector<StagePoint> StageDeckRunner::run(const std::vector<StagePlan>& plans, double stop_slew) {
    check_interrupt();
    RunFolder folder(setup_.command, setup_.corner.name, setup_.cell, worker_++);
    auto values = waveform_deck_values(setup_, thresholds_, plans, stop_slew);
    std::string deck = folder.write_deck("waveform.sp", render_deck("waveform.sp", values));
    seconds_ += run_ngspice(folder, "waveform.sp");
    int count = static_cast<int>(plans.size());

    // Fail a point that never settled with its own message
    if (auto unsettled = find_unsettled(folder, deck, count))
        throw Error(fmt::format("{}: point {} (load {:.4g} fF) did not settle within 0.1% of its rails after three "
                                "extensions (output at {:.4g} V and {:.4g} V at the ends of its two edges)",
                                deck, unsettled->point, plans[static_cast<std::size_t>(unsettled->point)].load * 1e15,
                                unsettled->first_end, unsettled->second_end));

    // Read the points that ran, which for a sweep may be fewer than planned
    int ran = count_result_lines(folder.file("results.txt"));
    if (stop_slew <= 0 || ran > count)
        ran = count;
    if (ran < 1)
        throw Error(fmt::format("{}: no point has results", deck));
    auto lines = parse_results(read_text(folder.file("results.txt")), deck,
                               {"load", "t2", "tstop", "fall_slew", "rise_slew", "fall_delay", "rise_delay", "tries"}, ran);

    std::vector<StagePoint> points;
    double vdd = setup_.corner.vdd;
    for (const auto& line : lines) {
        transients_ += 1 + static_cast<int>(line.values.at("tries"));
        std::string samples_path = folder.file(fmt::format("point_{}.txt", line.point));
        OutputSamples samples = read_output_samples(samples_path);
        double t2 = line.values.at("t2");
        StagePoint point;
        point.load = plans[static_cast<std::size_t>(line.point)].load;
        point.fall_delay = line.values.at("fall_delay");
        point.rise_delay = line.values.at("rise_delay");
        point.fall = measure_stage_edge(samples, 0, t2, false, vdd, thresholds_, samples_path + ", falling edge");
        point.rise = measure_stage_edge(samples, t2, line.values.at("tstop"), true, vdd, thresholds_,
                                        samples_path + ", rising edge");

        // Hold the samples' slews to the deck's own measures
        for (const auto& [name, slew] : {std::pair{"fall_slew", point.fall.slew}, std::pair{"rise_slew", point.rise.slew}}) {
            double measured = line.values.at(name) / thresholds_.slew_derate;
            if (std::fabs(slew - measured) > measure_agreement * measured)
                throw Error(fmt::format("{}: point {}: {} is {:.6g} ps in the deck and {:.6g} ps from {}", deck,
                                        line.point, name, measured * 1e12, slew * 1e12, samples_path));
        }
        points.push_back(point);
    }
    return points;
}

WaveformMeasurement search_waveform(const std::vector<double>& slews, const Thresholds& thresholds,
                                    const StageSimulator& simulate, const std::string& label) {
    if (slews.empty())
        throw Error(fmt::format("{}: no slew to make a row for", label));
    double slowest = slews.back();

    // Sweep the load until both edges are slower than the slowest row
    std::vector<StagePlan> sweep;
    for (double load : sweep_loads())
        sweep.push_back({load, 0, 0});
    sweep.front().fast = driver_ramp_slew;
    sweep.front().slow = driver_ramp_slew * first_slow_factor;
    std::vector<StagePoint> points = simulate(sweep, slowest * (1 + slew_tolerance));
    if (points.empty() || points.front().load != 0)
        throw Error(fmt::format("{}: the sweep gave no point without a capacitor", label));
    const StagePoint& last = points.back();
    if (last.fall.slew < slowest || last.rise.slew < slowest)
        throw Error(fmt::format("{}: the largest load of the sweep, {:.4g} fF, makes {:.4g} ps falling and {:.4g} ps "
                                "rising, short of the slowest row, {:.4g} ps",
                                label, last.load * 1e15, last.fall.slew * 1e12, last.rise.slew * 1e12, slowest * 1e12));
    const StagePoint& bare = points.front();
    print_line(fmt::format("{}: swept {} loads up to {:.4g} fF, and with no capacitor the stage output falls in "
                           "{:.4g} ps and rises in {:.4g} ps",
                           label, points.size(), last.load * 1e15, bare.fall.slew * 1e12, bare.rise.slew * 1e12));

    // Give a row faster than the bare stage the fastest shape, and a row that a sweep point meets that point
    std::vector<RowSearch> rows;
    std::vector<bool> fastest;
    for (bool rising : {true, false}) {
        for (std::size_t k = 0; k < slews.size(); ++k) {
            RowSearch row{rising, slews[k], std::nullopt};
            double bare_slew = rising ? bare.rise.slew : bare.fall.slew;
            bool fast = slews[k] < bare_slew && !within_tolerance(bare_slew, slews[k]);
            if (fast)
                row.point = 0;
            else
                row.point = accepted_point(points, rising, slews[k]);
            rows.push_back(row);
            fastest.push_back(fast);
        }
    }

    // Estimate the load of every other row, then correct it a bounded number of times
    for (int pass = 0; pass <= load_corrections; ++pass) {
        std::vector<std::size_t> open;
        for (std::size_t k = 0; k < rows.size(); ++k)
            if (!rows[k].point)
                open.push_back(k);
        if (open.empty())
            break;

        std::vector<StagePlan> plans;
        auto falls = edge_points(points, false);
        auto rises = edge_points(points, true);
        for (std::size_t k : open) {
            const RowSearch& row = rows[k];
            std::string where = fmt::format("{}: {} row {:.6g} ns", label, edge_word(row.rising), row.slew * 1e9);
            double load = estimate_load(row.rising ? rises : falls, row.slew, where);
            double fall = expected_slew(falls, load, where);
            double rise = expected_slew(rises, load, where);
            plans.push_back({load, std::min(fall, rise), std::max(fall, rise)});
        }
        auto measured = simulate(plans, 0);
        if (measured.size() != plans.size())
            throw Error(fmt::format("{}: {} of {} points were simulated", label, measured.size(), plans.size()));
        points.insert(points.end(), measured.begin(), measured.end());

        // Accept each row that a point now meets
        int accepted = 0;
        for (std::size_t k : open) {
            rows[k].point = accepted_point(points, rows[k].rising, rows[k].slew);
            accepted += rows[k].point ? 1 : 0;
        }
        std::string step = pass == 0 ? std::string("first estimate") : fmt::format("correction {}", pass);
        print_line(fmt::format("{}: {} of {} rows, {} within {:.0f}% of their slew", label, step, open.size(),
                               accepted, slew_tolerance * 100));
    }

    // Fail on the first row still outside the tolerance
    for (const auto& row : rows) {
        if (row.point)
            continue;
        double nearest = 0;
        for (const auto& point : points) {
            double achieved = row.rising ? point.rise.slew : point.fall.slew;
            if (nearest == 0 || std::fabs(std::log(achieved / row.slew)) < std::fabs(std::log(nearest / row.slew)))
                nearest = achieved;
        }
        throw Error(fmt::format("{}: the {} row {:.6g} ns came no nearer than {:.6g} ns after {} corrections of its "
                                "load, outside {:.0f}%",
                                label, edge_word(row.rising), row.slew * 1e9, nearest * 1e9, load_corrections,
                                slew_tolerance * 100));
    }

    // Build the rows from their points
    WaveformMeasurement measurement;
    measurement.waveform.name = measured_waveform_name;
    measurement.waveform.rise.shares = row_shares();
    measurement.waveform.fall.shares = row_shares();
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const RowSearch& row = rows[k];
        const StagePoint& point = points[*row.point];
        const StageEdge& edge = row.rising ? point.rise : point.fall;
        WaveformEdge& table = row.rising ? measurement.waveform.rise : measurement.waveform.fall;
        table.slews.push_back(row.slew);
        table.times.push_back(edge_row(edge, row.rising, row.slew, thresholds));
        MeasuredRow measured{row.slew, point.load, edge.slew, fastest[k]};
        (row.rising ? measurement.rise_rows : measurement.fall_rows).push_back(measured);
        measurement.largest_load = std::max(measurement.largest_load, point.load);
    }
    return measurement;
}

WaveformMeasurement measure_waveform(const CellSetup& setup, const Thresholds& thresholds,
                                     const std::vector<double>& slews) {
    StageDeckRunner runner(setup, thresholds);
    auto simulate = [&](const std::vector<StagePlan>& plans, double stop_slew) { return runner.run(plans, stop_slew); };
    WaveformMeasurement measurement =
        search_waveform(slews, thresholds, simulate, fmt::format("{} driver waveform", setup.label()));
    measurement.transients = runner.transients();
    measurement.seconds = runner.seconds();
    return measurement;
}

double measure_stage_delay(const CellSetup& setup, const Thresholds& thresholds) {
    StageDeckRunner runner(setup, thresholds);
    auto points = runner.run({{0, driver_ramp_slew, driver_ramp_slew * first_slow_factor}}, 0);
    if (points.size() != 1)
        throw Error(fmt::format("{}: the stage delay run gave {} points, not one", setup.label(), points.size()));
    const StagePoint& point = points.front();
    if (!(point.fall_delay > 0) || !(point.rise_delay > 0))
        throw Error(fmt::format("{}: the stage delays {:.4g} ps falling and {:.4g} ps rising are not both positive",
                                setup.label(), point.fall_delay * 1e12, point.rise_delay * 1e12));
    return (point.fall_delay + point.rise_delay) / 2;
}

}  // namespace jetrim
