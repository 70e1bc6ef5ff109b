// Ring oscillator

#include "ring/ring.hpp"

#include "kit/error.hpp"
#include "kit/progress.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fmt/format.h>
#include <sstream>

namespace jetrim {

namespace {

// A stage delay spans this many maximum steps. At 1.8 V this step (about
// 1 ps) gave the clkinv_2 ring's period within 0.013% of half the step.
constexpr double steps_per_stage_delay = 40;

// The first slice takes this many maximum steps
constexpr double first_slice_steps = 2000;

double mean(const std::vector<double>& values) {
    double sum = 0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

// The last crossing at or before a time, or NaN
double last_before(const std::vector<double>& times, double time) {
    auto after = std::upper_bound(times.begin(), times.end(), time);
    return after == times.begin() ? NAN : *(after - 1);
}

// The first crossing at or after a time, or NaN
double first_after(const std::vector<double>& times, double time) {
    auto found = std::lower_bound(times.begin(), times.end(), time);
    return found == times.end() ? NAN : *found;
}

// The period of a running ring, from the rising crossings after the first
double ring_period(const std::vector<double>& rising) {
    if (rising.size() >= 3)
        return (rising.back() - rising[1]) / static_cast<double>(rising.size() - 2);
    return rising[1] - rising[0];
}

// Average one output direction of a stage
struct EdgeAverage {
    double delay = 0;
    double slew = 0;
    int edges = 0;
};

EdgeAverage average_edges(const NodeWave& input, const NodeWave& output, bool output_rising, double vdd,
                          const Thresholds& thresholds, double start, double end) {
    double input_level = (output_rising ? thresholds.input_fall : thresholds.input_rise) / 100 * vdd;
    double output_level = (output_rising ? thresholds.output_rise : thresholds.output_fall) / 100 * vdd;
    double lower = (output_rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100 * vdd;
    double upper = (output_rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100 * vdd;
    const char* word = output_rising ? "rising" : "falling";

    Crossings input_crossings = find_crossings(input.times, input.values, input_level);
    Crossings output_crossings = find_crossings(output.times, output.values, output_level);
    Crossings lower_crossings = find_crossings(output.times, output.values, lower);
    Crossings upper_crossings = find_crossings(output.times, output.values, upper);
    const auto& causes = output_rising ? input_crossings.falling : input_crossings.rising;
    const auto& edges = output_rising ? output_crossings.rising : output_crossings.falling;
    const auto& slew_start = output_rising ? lower_crossings.rising : upper_crossings.falling;
    const auto& slew_end = output_rising ? upper_crossings.rising : lower_crossings.falling;

    // Pair each output edge with its input edge and its slew crossings
    std::vector<double> delays, slews;
    for (double time : edges) {
        if (time < start || time >= end)
            continue;
        double cause = last_before(causes, time);
        double from = last_before(slew_start, time);
        double to = first_after(slew_end, time);
        if (std::isnan(cause))
            throw Error(fmt::format("stage {} to {}: the {} output edge at {:.6g} ns has no input edge before it",
                                    input.node, output.node, word, time * 1e9));
        if (std::isnan(from) || std::isnan(to))
            throw Error(fmt::format("stage {} to {}: the {} output edge at {:.6g} ns lacks a slew threshold crossing",
                                    input.node, output.node, word, time * 1e9));
        delays.push_back(time - cause);
        slews.push_back((to - from) / thresholds.slew_derate);
    }
    if (delays.empty())
        throw Error(fmt::format("stage {} to {}: no {} output edge between {:.6g} ns and {:.6g} ns", input.node,
                                output.node, word, start * 1e9, end * 1e9));
    return {mean(delays), mean(slews), static_cast<int>(delays.size())};
}

// Parse one number of a waveform file
double wave_number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(fmt::format("{}: '{}' is not a number", where, text));
    return value;
}

}  // namespace

Crossings find_crossings(const std::vector<double>& times, const std::vector<double>& values, double level) {
    Crossings crossings;
    for (std::size_t k = 1; k < times.size() && k < values.size(); ++k) {
        double before = values[k - 1] - level;
        double after = values[k] - level;
        bool rising = before < 0 && after >= 0;
        bool falling = before > 0 && after <= 0;
        if (!rising && !falling)
            continue;
        double time = times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1]);
        (rising ? crossings.rising : crossings.falling).push_back(time);
    }
    return crossings;
}

HalfPeriods measure_half_periods(const Crossings& crossings, int first_cycle, int last_cycle, const std::string& where) {
    if (first_cycle < 1 || last_cycle < first_cycle)
        throw Error(fmt::format("{}: cycles {} to {} are no range of cycles", where, first_cycle, last_cycle));
    std::size_t needed = static_cast<std::size_t>(last_cycle) + 1;
    if (crossings.rising.size() < needed)
        throw Error(fmt::format("{}: {} rising crossings, cycles {} to {} need {}", where, crossings.rising.size(),
                                first_cycle, last_cycle, needed));

    // Find the one falling crossing inside each cycle
    std::vector<double> rising_halves, falling_halves;
    for (int cycle = first_cycle; cycle <= last_cycle; ++cycle) {
        double start = crossings.rising[static_cast<std::size_t>(cycle) - 1];
        double end = crossings.rising[static_cast<std::size_t>(cycle)];
        std::vector<double> inside;
        for (double time : crossings.falling)
            if (time > start && time < end)
                inside.push_back(time);
        if (inside.size() != 1)
            throw Error(fmt::format("{}: cycle {} from {:.6g} ns to {:.6g} ns holds {} falling crossings", where,
                                    cycle, start * 1e9, end * 1e9, inside.size()));
        rising_halves.push_back(inside.front() - start);
        falling_halves.push_back(end - inside.front());
    }

    HalfPeriods half;
    half.start = crossings.rising[static_cast<std::size_t>(first_cycle) - 1];
    half.end = crossings.rising[static_cast<std::size_t>(last_cycle)];
    half.period = (half.end - half.start) / (last_cycle - first_cycle + 1);
    half.rising_half = mean(rising_halves);
    half.falling_half = mean(falling_halves);
    return half;
}

StageTiming measure_stage(const NodeWave& input, const NodeWave& output, double vdd, const Thresholds& thresholds,
                          double start, double end) {
    EdgeAverage rise = average_edges(input, output, true, vdd, thresholds, start, end);
    EdgeAverage fall = average_edges(input, output, false, vdd, thresholds, start, end);
    return {rise.delay, fall.delay, rise.slew, fall.slew, rise.edges + fall.edges};
}

std::vector<NodeWave> read_node_waves(const std::string& text, const std::vector<std::string>& nodes,
                                      const std::string& path) {
    std::istringstream lines(text);
    std::string line;
    int number = 0;

    // Read the vector names
    std::vector<std::string> names;
    while (names.empty() && std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        for (std::string word; fields >> word;)
            names.push_back(lower(word));
    }
    if (names.empty() || names.front() != "time")
        throw Error(fmt::format("{}: the first line does not name time and the nodes", path));

    // Find each node's column
    std::vector<std::size_t> columns;
    for (const auto& node : nodes) {
        auto found = std::find(names.begin(), names.end(), "v(" + lower(node) + ")");
        if (found == names.end())
            found = std::find(names.begin(), names.end(), lower(node));
        if (found == names.end())
            throw Error(fmt::format("{}: no column for node {}", path, node));
        columns.push_back(static_cast<std::size_t>(found - names.begin()));
    }

    std::vector<NodeWave> waves(nodes.size());
    for (std::size_t k = 0; k < nodes.size(); ++k)
        waves[k].node = nodes[k];
    std::vector<double> times;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = fmt::format("{}:{}", path, number);
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        if (words.size() != names.size())
            throw Error(fmt::format("{}: {} values for {} columns", where, words.size(), names.size()));
        double time = wave_number(words.front(), where);
        if (!times.empty() && time < times.back())
            throw Error(fmt::format("{}: time {:.6g} s goes back", where, time));
        times.push_back(time);
        for (std::size_t k = 0; k < nodes.size(); ++k)
            waves[k].values.push_back(wave_number(words[columns[k]], where));
    }
    if (times.size() < 2)
        throw Error(fmt::format("{}: fewer than two samples", path));
    for (auto& wave : waves)
        wave.times = times;
    return waves;
}

RingRun next_ring_run(const RingRun& last, const std::vector<double>& rising, int stages, int last_cycle) {
    if (rising.size() < 2)
        return {last.stop * 4, last.step * 4};

    // Run one and a half periods past the start of the last cycle
    double period = ring_period(rising);
    std::size_t needed = static_cast<std::size_t>(last_cycle) + 1;
    double stop = rising.front() + (last_cycle + 1.5) * period;

    // Go on past a run that fell short of its own plan
    if (stop <= last.stop && rising.size() < needed)
        stop = last.stop + static_cast<double>(needed - rising.size() + 1) * period;
    double step = period / (2.0 * stages) / steps_per_stage_delay;
    return {std::max(stop, last.stop), std::min(step, last.step)};
}

bool ring_run_done(const RingRun& run, const std::vector<double>& rising, int stages, int last_cycle) {
    std::size_t needed = static_cast<std::size_t>(last_cycle) + 1;
    if (rising.size() < std::max<std::size_t>(needed, 2))
        return false;

    // Let the last cycle's stage edges finish their slews before the stop
    double period = ring_period(rising);
    if (run.stop < rising[needed - 1] + period / 2)
        return false;
    return run.step <= 1.05 * period / (2.0 * stages) / steps_per_stage_delay;
}

std::vector<std::string> ring_nodes(int stages) {
    std::vector<std::string> nodes;
    for (int k = 0; k < stages; ++k)
        nodes.push_back(fmt::format("n{}", k));
    return nodes;
}

std::map<std::string, std::string> ring_deck_values(const CellSetup& setup, const RingOptions& options,
                                                    const RingRun& run) {
    if (setup.inputs.size() != 1 || setup.outputs.size() != 1)
        throw Error(fmt::format("{}: a ring needs a cell of one input and one output, not {} and {}", setup.cell,
                                setup.inputs.size(), setup.outputs.size()));
    if (options.stages < 3 || options.stages % 2 == 0)
        throw Error(fmt::format("a ring needs an odd count of at least 3 stages, not {}", options.stages));
    if (!(run.stop > 0) || !(run.step > 0) || run.step >= run.stop)
        throw Error(fmt::format("a ring run needs a step below its stop time, not {:.4g} s and {:.4g} s", run.step,
                                run.stop));

    auto values = common_values(
        setup, fmt::format("ring of {} {} at {}", options.stages, setup.cell, setup.corner.name));
    auto nodes = ring_nodes(options.stages);

    // Chain the stages and close the ring
    std::string stages, initial, saved;
    for (int k = 0; k < options.stages; ++k) {
        const std::string& input = nodes[static_cast<std::size_t>(k)];
        const std::string& output = nodes[static_cast<std::size_t>((k + 1) % options.stages)];
        stages += instance_line(setup, fmt::format("xstage{}", k + 1),
                                {{setup.inputs.front(), input}, {setup.outputs.front(), output}}) + "\n";
    }

    // Start from alternating levels, which an odd ring cannot hold
    for (int k = 0; k < options.stages; ++k) {
        initial += fmt::format("{}v({})={}", k ? " " : "", nodes[static_cast<std::size_t>(k)],
                               k % 2 ? "0" : spice_number(setup.corner.vdd));
        saved += fmt::format("{}v({})", k ? " " : "", nodes[static_cast<std::size_t>(k)]);
    }
    values["stages"] = stages;
    values["initial"] = initial;
    values["nodes"] = saved;
    values["step"] = spice_number(run.step);
    values["stop"] = spice_number(run.stop);
    return values;
}

RingResult simulate_ring(const CellSetup& setup, const Thresholds& thresholds, const RingOptions& options) {
    std::string label = fmt::format("{}: ring of {}", setup.label(), options.stages);
    std::string where = fmt::format("ring of {} {} at {}", options.stages, setup.cell, setup.corner.name);
    double vdd = setup.corner.vdd;
    auto nodes = ring_nodes(options.stages);
    RunFolder folder(setup.command, setup.corner.name, setup.cell, options.worker);

    RingRun run{options.first_stop, options.first_stop / first_slice_steps};
    std::vector<double> rising;
    double last_stop = run.stop;
    for (int attempt = 0; attempt <= options.extensions; ++attempt) {
        std::string deck = folder.write_deck("ring.sp", render_deck("ring.sp", ring_deck_values(setup, options, run)));
        double seconds = run_ngspice(folder, "ring.sp");
        auto waves = read_node_waves(read_text(folder.file("nodes.txt")), nodes, folder.file("nodes.txt"));

        // Count the cycles at the first node
        const NodeWave& measured = waves.front();
        Crossings crossings = find_crossings(measured.times, measured.values, thresholds.output_rise / 100 * vdd);
        crossings.falling = find_crossings(measured.times, measured.values, thresholds.output_fall / 100 * vdd).falling;
        rising = crossings.rising;
        print_line(fmt::format("{}: run {} to {:.4g} ns at a step of {:.4g} ps, {} rising crossings at {} in {:.1f} s",
                               label, attempt + 1, run.stop * 1e9, run.step * 1e12, rising.size(), measured.node,
                               seconds));
        if (!ring_run_done(run, rising, options.stages, options.last_cycle)) {
            last_stop = run.stop;
            run = next_ring_run(run, rising, options.stages, options.last_cycle);
            continue;
        }

        // Measure the cycles and every stage inside them
        RingResult result;
        result.half = measure_half_periods(crossings, options.first_cycle, options.last_cycle,
                                           fmt::format("{}, node {}", deck, measured.node));
        for (int k = 0; k < options.stages; ++k) {
            const NodeWave& input = waves[static_cast<std::size_t>(k)];
            const NodeWave& output = waves[static_cast<std::size_t>((k + 1) % options.stages)];
            try {
                result.stages.push_back(measure_stage(input, output, vdd, thresholds, result.half.start, result.half.end));
            } catch (const Error& error) {
                throw Error(fmt::format("{}: {}", deck, error.what()));
            }
        }
        result.run = run;
        result.runs = attempt + 1;
        result.deck = deck;
        return result;
    }

    if (rising.size() < 2)
        throw Error(fmt::format("{} has not started: {} rising crossings at n0 after {} extensions of the stop time "
                                "to {:.4g} ns",
                                where, rising.size(), options.extensions, last_stop * 1e9));
    throw Error(fmt::format("{} has not run cycles {} to {}: {} rising crossings at n0 after {} extensions of the "
                            "stop time to {:.4g} ns",
                            where, options.first_cycle, options.last_cycle, rising.size(), options.extensions,
                            last_stop * 1e9));
}

double signed_percent(double value, double reference) {
    if (!(reference != 0) || !std::isfinite(reference) || !std::isfinite(value))
        throw Error(fmt::format("cannot give {:.6g} in percent of {:.6g}", value, reference));
    return (value - reference) / reference * 100;
}

WorseEdge worse_edge(const EdgeErrors& errors) {
    if (std::fabs(errors.falling_start) > std::fabs(errors.rising_start))
        return {errors.falling_start, "falling"};
    return {errors.rising_start, "rising"};
}

}  // namespace jetrim
