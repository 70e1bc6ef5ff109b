// Ring stage split

#include "ring/split.hpp"

#include "characterize/arc.hpp"
#include "kit/error.hpp"
#include "kit/text.hpp"
#include "ring/ring.hpp"
#include "spice/template.hpp"

#include <cmath>
#include <fmt/format.h>

namespace jetrim {

namespace {

// Real stages between the source and the stage, the last of them its real previous stage
constexpr int driver_stages = 3;

// The time the first edge starts (s)
constexpr double lead = 10e-12;

// Chain named stages of the cell from one node to the next
std::string chain(const CellSetup& setup, const std::string& name, const std::vector<std::string>& nodes) {
    std::string lines;
    for (std::size_t k = 1; k < nodes.size(); ++k)
        lines += instance_line(setup, fmt::format("x{}_{}", name, k),
                               {{setup.inputs.front(), nodes[k - 1]}, {setup.outputs.front(), nodes[k]}}) + "\n";
    return lines;
}

// The nodes of a chain: the source, the real previous stages, the stage and what follows it
std::vector<std::string> chain_nodes(const std::string& name, const std::string& source, int before,
                                     const std::vector<std::string>& after) {
    std::vector<std::string> nodes{source};
    for (int k = 1; k < before; ++k)
        nodes.push_back(fmt::format("{}_{}", name, k));
    if (before > 0)
        nodes.push_back(name + "_in");
    nodes.push_back(name + "_out");
    for (const auto& node : after)
        nodes.push_back(name + "_" + node);
    return nodes;
}

// PWL points of a first edge at t1 and a second at t2, from the level the source starts at
std::string pwl_points(const InputEdge& first, double t1, const InputEdge& second, double t2, bool start_high,
                       double vdd) {
    std::string points = fmt::format("0 {}", spice_number(start_high ? vdd : 0));
    auto add = [&](const InputEdge& edge, double start, bool rising) {
        for (std::size_t k = 0; k < edge.times.size(); ++k) {
            double share = rising ? edge.shares[k] : 1 - edge.shares[k];
            points += fmt::format(" {} {}", spice_number(start + edge.times[k]), spice_number(share * vdd));
        }
    };
    add(first, t1, !start_high);
    add(second, t2, start_high);
    return points;
}

double level(double percent, double vdd) { return percent / 100 * vdd; }

}  // namespace

std::map<std::string, std::string> stage_deck_values(const CellSetup& setup, const Thresholds& thresholds,
                                                     const SplitInput& input) {
    if (setup.inputs.size() != 1 || setup.outputs.size() != 1)
        throw Error(fmt::format("{}: a ring stage needs a cell of one input and one output, not {} and {}",
                                setup.cell, setup.inputs.size(), setup.outputs.size()));
    for (double value : {input.input_slew.rise, input.input_slew.fall, input.capacitance.rise,
                         input.capacitance.fall, input.hold, input.step})
        if (!(value > 0) || !std::isfinite(value))
            throw Error(fmt::format("{} at {}: the stage split needs positive slews, capacitances, hold and step",
                                    setup.cell, setup.corner.name));
    double vdd = setup.corner.vdd;
    auto values = common_values(setup, fmt::format("ring stage of {} at {} against the library's driver waveform "
                                                   "and capacitance",
                                                   setup.cell, setup.corner.name));

    // Chain the four circuits
    values["real_chain"] = chain(setup, "real", chain_nodes("real", "source", driver_stages, {"next", "after"}));
    values["waveform_chain"] = chain(setup, "waveform", chain_nodes("waveform", "waveform_in", 0, {"next", "after"}));
    values["rise_chain"] = chain(setup, "rise", chain_nodes("rise", "source", driver_stages, {}));
    values["fall_chain"] = chain(setup, "fall", chain_nodes("fall", "source", driver_stages, {}));
    values["rise_capacitance"] = spice_number(input.capacitance.rise);
    values["fall_capacitance"] = spice_number(input.capacitance.fall);

    // Ramp the source up, then down. Three inversions later the stage's input falls first.
    InputEdge source_rise = input_edge(nullptr, true, input.input_slew.fall, thresholds);
    InputEdge source_fall = input_edge(nullptr, false, input.input_slew.rise, thresholds);
    double t1 = lead;
    double t2 = t1 + source_rise.span() + input.hold;
    values["source"] = pwl_points(source_rise, t1, source_fall, t2, false, vdd);

    // Drive the waveform stage down, then up, with the library's edges
    InputEdge waveform_fall = input_edge(&input.waveform, false, input.input_slew.fall, thresholds);
    InputEdge waveform_rise = input_edge(&input.waveform, true, input.input_slew.rise, thresholds);
    double waveform_t2 = t1 + waveform_fall.span() + input.hold;
    values["waveform"] = pwl_points(waveform_fall, t1, waveform_rise, waveform_t2, true, vdd);

    // Settle each edge before the next, and measure one step before the stop
    double second = std::max(t2 + source_fall.span(), waveform_t2 + waveform_rise.span());
    double stop = second + input.hold;
    values["t2"] = spice_number(std::min(t2, waveform_t2));
    values["tend"] = spice_number(stop - input.step);
    values["stop"] = spice_number(stop);
    values["step"] = spice_number(input.step);

    // Thresholds
    values["input_rise"] = spice_number(level(thresholds.input_rise, vdd));
    values["input_fall"] = spice_number(level(thresholds.input_fall, vdd));
    values["output_rise"] = spice_number(level(thresholds.output_rise, vdd));
    values["output_fall"] = spice_number(level(thresholds.output_fall, vdd));
    values["lower_rise"] = spice_number(level(thresholds.slew_lower_rise, vdd));
    values["upper_rise"] = spice_number(level(thresholds.slew_upper_rise, vdd));
    values["lower_fall"] = spice_number(level(thresholds.slew_lower_fall, vdd));
    values["upper_fall"] = spice_number(level(thresholds.slew_upper_fall, vdd));
    return values;
}

StageSplit read_stage_split(const ResultLine& line, double vdd, const Thresholds& thresholds,
                            const std::string& deck_path) {
    // Check that each output rose to the supply and fell back to ground
    for (const std::string chain : {"real", "waveform", "rise", "fall"}) {
        double first = line.values.at(chain + "_first");
        double second = line.values.at(chain + "_second");
        if (!settled(first, vdd, vdd) || !settled(second, 0, vdd))
            throw Error(fmt::format("{}: the {} stage's output did not settle within 1% of its rails ({:.4g} V and "
                                    "{:.4g} V at the ends of its two edges)",
                                    deck_path, chain, first, second));
    }

    StageSplit split;
    split.real = {line.values.at("real_rise"), line.values.at("real_fall")};
    split.waveform = {line.values.at("waveform_rise"), line.values.at("waveform_fall")};
    split.capacitance = {line.values.at("capacitance_rise"), line.values.at("capacitance_fall")};
    split.real_input_slew = {line.values.at("real_input_rise") / thresholds.slew_derate,
                             line.values.at("real_input_fall") / thresholds.slew_derate};
    split.waveform_input_slew = {line.values.at("waveform_input_rise") / thresholds.slew_derate,
                                 line.values.at("waveform_input_fall") / thresholds.slew_derate};
    for (double delay : {split.real.rise, split.real.fall, split.waveform.rise, split.waveform.fall,
                         split.capacitance.rise, split.capacitance.fall})
        if (!(delay > 0))
            throw Error(fmt::format("{}: a stage delay of {:.4g} s is not positive", deck_path, delay));
    split.deck = deck_path;
    return split;
}

StageSplit split_stage(const CellSetup& setup, const Thresholds& thresholds, const SplitInput& input, int worker) {
    RunFolder folder(setup.command, setup.corner.name, setup.cell, worker);
    std::string deck = folder.write_deck("ring_stage.sp", render_deck("ring_stage.sp", stage_deck_values(setup, thresholds, input)));
    run_ngspice(folder, "ring_stage.sp");
    auto lines = parse_results(read_text(folder.file("results.txt")), deck,
                               {"real_rise", "real_fall", "waveform_rise", "waveform_fall", "capacitance_rise",
                                "capacitance_fall", "real_input_rise", "real_input_fall", "waveform_input_rise",
                                "waveform_input_fall", "real_first", "real_second", "waveform_first",
                                "waveform_second", "rise_first", "rise_second", "fall_first", "fall_second"},
                               1);
    return read_stage_split(lines.front(), setup.corner.vdd, thresholds, deck);
}

ErrorSplit split_error(const StageSplit& split, const EdgePair& sta_delay, const EdgePair& ring_delay) {
    ErrorSplit error;
    error.stage = {signed_percent(sta_delay.rise, ring_delay.rise), signed_percent(sta_delay.fall, ring_delay.fall)};
    error.waveform = {signed_percent(split.waveform.rise, split.real.rise),
                      signed_percent(split.waveform.fall, split.real.fall)};
    error.capacitance = {signed_percent(split.capacitance.rise, split.real.rise),
                         signed_percent(split.capacitance.fall, split.real.fall)};
    error.table = {error.stage.rise - error.waveform.rise - error.capacitance.rise,
                   error.stage.fall - error.waveform.fall - error.capacitance.fall};
    return error;
}

}  // namespace jetrim
