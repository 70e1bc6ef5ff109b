// Pin capacitance

#include "characterize/capacitance.hpp"

#include "characterize/tables.hpp"
#include "kit/error.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

constexpr int ac_levels = 91;

// Fill the values both capacitance decks share: the cell, its load and side inputs.
std::map<std::string, std::string> load_values(const CellSetup& setup, const ArcSpec& arc, const std::string& title) {
    auto values = common_values(setup, title);
    const SideState& state = arc.states.front();
    values["dut"] = instance_line(setup, "xdut");

    // Load the output with the same input of a second instance
    std::map<std::string, std::string> rename;
    for (const auto& pin : setup.inputs)
        rename[pin] = pin == arc.input ? pin_node(arc.output) : pin_node(pin);
    for (const auto& pin : setup.outputs)
        rename[pin] = "load_" + pin_node(pin);
    values["load"] = instance_line(setup, "xload", rename);

    values["side_inputs"] = side_sources(setup, state.levels);
    values["input"] = pin_node(arc.input);
    values["output"] = pin_node(arc.output);
    return values;
}

// Write numbers as a list for compose, each after a space
std::string number_list(const std::vector<double>& numbers) {
    std::string text;
    for (double number : numbers)
        text += " " + spice_number(number);
    return text;
}

// The DC levels of the AC sweep, 91 from rail to rail and both delay thresholds
std::vector<double> sweep_levels(double vdd, const ThresholdLevels& thresholds) {
    std::vector<double> levels;
    for (int k = 0; k < ac_levels; ++k)
        levels.push_back(vdd * k / (ac_levels - 1));
    for (double level : {thresholds.rise, thresholds.fall}) {
        auto near = std::find_if(levels.begin(), levels.end(),
                                 [&](double other) { return std::fabs(other - level) < 1e-9 * vdd; });
        if (near == levels.end())
            levels.push_back(level);
    }
    std::sort(levels.begin(), levels.end());
    return levels;
}

// Check that an edge holds at least two points that rise in time
void check_edge_points(const InputEdge& edge, const std::string& name) {
    if (edge.times.size() < 2 || edge.times.size() != edge.shares.size())
        throw Error(fmt::format("the {} input edge needs two or more points with one share each", name));
    for (std::size_t k = 1; k < edge.times.size(); ++k)
        if (!(edge.times[k] > edge.times[k - 1]))
            throw Error(fmt::format("the {} input edge's time {} does not rise", name, k));
}

}  // namespace

double integrate_trapezoid(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size() || x.size() < 2)
        throw Error("integral: fewer than two samples");
    double sum = 0;
    for (std::size_t k = 1; k < x.size(); ++k) {
        if (!(x[k] > x[k - 1]))
            throw Error(fmt::format("integral: sample {} does not increase", k));
        sum += 0.5 * (y[k] + y[k - 1]) * (x[k] - x[k - 1]);
    }
    return sum;
}

double integrate_range(const std::vector<double>& x, const std::vector<double>& y, double from, double to) {
    if (x.size() != y.size() || x.size() < 2)
        throw Error("integral: fewer than two samples");
    for (std::size_t k = 1; k < x.size(); ++k)
        if (!(x[k] > x[k - 1]))
            throw Error(fmt::format("integral: sample {} does not increase", k));

    // Allow the ends a millionth of the span, since printed samples are rounded
    double slack = 1e-6 * (x.back() - x.front());
    if (!(from < to) || from < x.front() - slack || to > x.back() + slack)
        throw Error(fmt::format("integral: the range {:.6g} to {:.6g} does not lie inside the samples {:.6g} to {:.6g}",
                                from, to, x.front(), x.back()));
    from = std::max(from, x.front());
    to = std::min(to, x.back());

    // Interpolate y linearly at a point inside the samples
    auto value_at = [&](double point) {
        auto upper = std::upper_bound(x.begin(), x.end(), point);
        std::size_t k = std::min<std::size_t>(static_cast<std::size_t>(upper - x.begin()), x.size() - 1);
        double weight = (point - x[k - 1]) / (x[k] - x[k - 1]);
        return y[k - 1] + weight * (y[k] - y[k - 1]);
    };

    // Sum the samples strictly inside the range, between the two interpolated ends
    std::vector<double> inner_x{from}, inner_y{value_at(from)};
    for (std::size_t k = 0; k < x.size(); ++k)
        if (x[k] > from && x[k] < to) {
            inner_x.push_back(x[k]);
            inner_y.push_back(y[k]);
        }
    inner_x.push_back(to);
    inner_y.push_back(value_at(to));
    return integrate_trapezoid(inner_x, inner_y);
}

CapacitanceEdges capacitance_edges(const CellSetup& setup, const Thresholds& thresholds) {
    CapacitanceEdges edges;
    edges.rise = input_edge(setup.waveform.get(), true, capacitance_slew, thresholds);
    edges.fall = input_edge(setup.waveform.get(), false, capacitance_slew, thresholds);
    check_edge_points(edges.rise, "rising");
    check_edge_points(edges.fall, "falling");
    return edges;
}

ThresholdLevels threshold_levels(double vdd, const Thresholds& thresholds) {
    ThresholdLevels levels{thresholds.input_rise / 100 * vdd, thresholds.input_fall / 100 * vdd};
    if (!(levels.rise > 0 && levels.rise < vdd) || !(levels.fall > 0 && levels.fall < vdd))
        throw Error(fmt::format("input thresholds {}% rising and {}% falling must lie between the rails",
                                thresholds.input_rise, thresholds.input_fall));
    return levels;
}

std::map<std::string, std::string> capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc,
                                                           const Thresholds& thresholds, double hold) {
    double vdd = setup.corner.vdd;
    auto values = load_values(setup, arc, fmt::format("capacitance of {} of {} at {}", arc.input, setup.cell, setup.corner.name));

    // Drive the input up, then down, each edge from the waveform at the capacitance slew
    ThresholdLevels levels = threshold_levels(vdd, thresholds);
    CapacitanceEdges edges = capacitance_edges(setup, thresholds);
    std::vector<double> rise_levels, fall_levels;
    for (double share : edges.rise.shares)
        rise_levels.push_back(share * vdd);
    for (double share : edges.fall.shares)
        fall_levels.push_back((1 - share) * vdd);
    values["rise_times"] = number_list(edges.rise.times);
    values["rise_levels"] = number_list(rise_levels);
    values["fall_times"] = number_list(edges.fall.times);
    values["fall_levels"] = number_list(fall_levels);
    values["rise_span"] = spice_number(edges.rise.span());
    values["fall_span"] = spice_number(edges.fall.span());
    values["t1"] = spice_number(10e-12);
    values["hold"] = spice_number(hold);

    // Take an eightieth of the shorter edge as the step. The charge up to 50%
    // of a falling edge converges only linearly in the step, and at a
    // fortieth it lay 0.6% off a run at a tenth of that step.
    values["step"] = spice_number(std::min(edges.rise.span(), edges.fall.span()) / 80);

    // Find each edge's crossing of its delay threshold
    values["rise_cross"] = spice_number(share_time(edges.rise, levels.rise / vdd));
    values["fall_cross"] = spice_number(share_time(edges.fall, 1 - levels.fall / vdd));

    // Settle each edge within 1% of the rail it ends at
    add_settle_values(values, arc.states.front().positive, vdd);
    return values;
}

double capacitance_hold(const ArcTables& tables) {
    double slew = std::clamp(capacitance_slew, tables.index_1.front(), tables.index_1.back());
    double load = tables.index_2.front();
    return plan_point(slew, load, interpolate_all(tables, slew, load), first_step_divisor).half;
}

PinCapacitance edge_capacitance(const ResultLine& line, double vdd, const Thresholds& thresholds, bool first_high,
                                const std::string& deck_path) {
    // Check that the output settled after each edge
    EdgeRails rails = edge_rails(first_high, vdd);
    if (!settled(line.values.at("output_first"), rails.first, vdd) ||
        !settled(line.values.at("output_second"), rails.second, vdd))
        throw Error(fmt::format("{}: the output did not settle within 1% of its rail", deck_path));

    // The source delivers charge as negative branch current
    ThresholdLevels levels = threshold_levels(vdd, thresholds);
    PinCapacitance capacitance;
    capacitance.rise = -line.values.at("charge_rise_threshold") / levels.rise;
    capacitance.fall = line.values.at("charge_fall_threshold") / (vdd - levels.fall);
    capacitance.whole_rise = -line.values.at("charge_rise") / vdd;
    capacitance.whole_fall = line.values.at("charge_fall") / vdd;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0) || !(capacitance.whole_rise > 0) ||
        !(capacitance.whole_fall > 0))
        throw Error(fmt::format("{}: input charge has the wrong sign (rise {:.4g} C to the threshold and {:.4g} C whole, "
                                "fall {:.4g} C to the threshold and {:.4g} C whole)",
                                deck_path, line.values.at("charge_rise_threshold"), line.values.at("charge_rise"),
                                line.values.at("charge_fall_threshold"), line.values.at("charge_fall")));
    return capacitance;
}

PinCapacitance measure_capacitance(const CellSetup& setup, const ArcSpec& arc, const Thresholds& thresholds,
                                   double hold) {
    auto values = capacitance_deck_values(setup, arc, thresholds, hold);
    RunFolder folder(setup.command, setup.corner.name, setup.cell, 0);
    std::string name = fmt::format("capacitance_{}.sp", arc.input);
    std::string deck = folder.write_deck(name, render_deck("capacitance.sp", values));
    run_ngspice(folder, name);

    // Fail an output that never settled with its own message
    if (auto unsettled = find_unsettled(folder, deck, 1))
        throw Error(fmt::format("{}: the output did not settle within 1% of its rails after three extensions of a "
                                "{:.4g} ns hold (output at {:.4g} V and {:.4g} V at the ends of its two edges)",
                                deck, hold * 1e9, unsettled->first_end, unsettled->second_end));
    auto lines = parse_results(read_text(folder.file("results.txt")), deck,
                               {"charge_rise_threshold", "charge_rise", "charge_fall_threshold", "charge_fall",
                                "output_first", "output_second"},
                               1);
    return edge_capacitance(lines.front(), setup.corner.vdd, thresholds, arc.states.front().positive, deck);
}

std::map<std::string, std::string> ac_capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc,
                                                              const Thresholds& thresholds) {
    double vdd = setup.corner.vdd;
    auto values = load_values(setup, arc, fmt::format("AC capacitance of {} of {} at {}", arc.input, setup.cell, setup.corner.name));
    values.erase("output");

    // Sweep the input in 91 levels and at both delay thresholds
    ThresholdLevels thresholds_at = threshold_levels(vdd, thresholds);
    values["levels"] = number_list(sweep_levels(vdd, thresholds_at));
    values["frequency"] = "1e6";

    // Ramp the input up over 200 ns, hold it, and ramp it down as slowly.
    // A rising input passes clkinv_2's switching point shortly before 50%,
    // and over a 20 ns ramp the output still lagged there, which drew 5% less
    // charge than the DC sweep. Over 100 ns and 200 ns the two agree to 0.1%.
    double ramp = 200e-9, hold = 5e-9, step = 200e-12;
    double t1 = 1e-9, t1end = t1 + ramp, t2 = t1end + hold, t2end = t2 + ramp, tstop = t2end + hold;
    values["t1"] = spice_number(t1);
    values["t1end"] = spice_number(t1end);
    values["t2"] = spice_number(t2);
    values["t2end"] = spice_number(t2end);
    values["tstop"] = spice_number(tstop);
    values["step"] = spice_number(step);
    values["tend"] = spice_number(tstop - step);
    values["rise_cross"] = spice_number(t1 + ramp * thresholds_at.rise / vdd);
    values["fall_cross"] = spice_number(t2 + ramp * (vdd - thresholds_at.fall) / vdd);
    return values;
}

RampCharges read_ramp_charges(const std::string& text, const std::string& deck_path) {
    auto line = parse_results(text, deck_path, {"charge_rise", "charge_fall", "charge_whole_rise", "charge_whole_fall"}, 1)
                    .front();
    return {line.values.at("charge_rise"), line.values.at("charge_fall"), line.values.at("charge_whole_rise"),
            line.values.at("charge_whole_fall")};
}

CapacitanceCheck check_capacitance(const CellSetup& setup, const ArcSpec& arc, const Thresholds& thresholds) {
    double vdd = setup.corner.vdd;
    ThresholdLevels levels = threshold_levels(vdd, thresholds);
    auto values = ac_capacitance_deck_values(setup, arc, thresholds);
    int level_count = static_cast<int>(sweep_levels(vdd, levels).size());
    RunFolder folder(setup.command, setup.corner.name, setup.cell, 0);
    std::string name = fmt::format("capacitance_ac_{}.sp", arc.input);
    std::string deck = folder.write_deck(name, render_deck("capacitance_ac.sp", values));
    run_ngspice(folder, name);
    auto lines = parse_results(read_text(folder.file("results.txt")), deck, {"level", "capacitance"}, level_count);
    std::vector<double> x, y;
    for (const auto& line : lines) {
        x.push_back(line.values.at("level"));
        y.push_back(line.values.at("capacitance"));
    }

    // Read the ramp's charges
    std::string ramp_path = folder.file("ramp.txt");
    if (!fs::exists(ramp_path))
        throw Error(fmt::format("{}: no ramp charge, {} is missing", deck, ramp_path));
    RampCharges charges = read_ramp_charges(read_text(ramp_path), deck);

    // Integrate the AC capacitance up to each threshold and over the supply
    CapacitanceCheck check;
    check.integrated_ac_rise = integrate_range(x, y, 0, levels.rise) / levels.rise;
    check.integrated_ac_fall = integrate_range(x, y, levels.fall, vdd) / (vdd - levels.fall);
    check.integrated_ac_whole = integrate_trapezoid(x, y) / vdd;

    // The source delivers charge as negative branch current
    check.slow_ramp_rise = -charges.rise / levels.rise;
    check.slow_ramp_fall = charges.fall / (vdd - levels.fall);
    check.slow_ramp_whole_rise = -charges.whole_rise / vdd;
    check.slow_ramp_whole_fall = charges.whole_fall / vdd;
    return check;
}

}  // namespace jetrim
