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

std::map<std::string, std::string> capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc,
                                                           const RampFactors& ramps, double hold) {
    double vdd = setup.corner.vdd;
    auto values = load_values(setup, arc, fmt::format("capacitance of {} of {} at {}", arc.input, setup.cell, setup.corner.name));

    // Ramp the input up, then down, each edge over its own thresholds
    double ramp_rise = capacitance_slew * ramps.rise;
    double ramp_fall = capacitance_slew * ramps.fall;
    double t1 = 10e-12;
    values["t1"] = spice_number(t1);
    values["t1end"] = spice_number(t1 + ramp_rise);
    values["ramp_fall"] = spice_number(ramp_fall);
    values["hold"] = spice_number(hold);
    values["step"] = spice_number(std::min(ramp_rise, ramp_fall) / 40);

    // Settle each edge within 1% of the rail it ends at
    add_settle_values(values, arc.states.front().positive, vdd);
    return values;
}

double capacitance_hold(const ArcTables& tables) {
    double slew = std::clamp(capacitance_slew, tables.index_1.front(), tables.index_1.back());
    double load = tables.index_2.front();
    return plan_point(slew, load, interpolate_all(tables, slew, load), first_step_divisor).half;
}

PinCapacitance edge_capacitance(const ResultLine& line, double vdd, bool first_high, const std::string& deck_path) {
    // Check that the output settled after each edge
    EdgeRails rails = edge_rails(first_high, vdd);
    if (!settled(line.values.at("output_first"), rails.first, vdd) ||
        !settled(line.values.at("output_second"), rails.second, vdd))
        throw Error(fmt::format("{}: the output did not settle within 1% of its rail", deck_path));

    // The source delivers charge as negative branch current
    PinCapacitance capacitance;
    capacitance.rise = -line.values.at("charge_rise") / vdd;
    capacitance.fall = line.values.at("charge_fall") / vdd;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
        throw Error(fmt::format("{}: input charge has the wrong sign (rise {:.4g} C, fall {:.4g} C)", deck_path,
                                line.values.at("charge_rise"), line.values.at("charge_fall")));
    return capacitance;
}

PinCapacitance measure_capacitance(const CellSetup& setup, const ArcSpec& arc, const RampFactors& ramps, double hold) {
    auto values = capacitance_deck_values(setup, arc, ramps, hold);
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
                               {"charge_rise", "charge_fall", "output_first", "output_second"}, 1);
    return edge_capacitance(lines.front(), setup.corner.vdd, arc.states.front().positive, deck);
}

std::map<std::string, std::string> ac_capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc) {
    double vdd = setup.corner.vdd;
    auto values = load_values(setup, arc, fmt::format("AC capacitance of {} of {} at {}", arc.input, setup.cell, setup.corner.name));
    values.erase("output");

    // Sweep the input in 91 levels and ramp it over 20 ns
    std::string levels;
    for (int k = 0; k < ac_levels; ++k)
        levels += " " + spice_number(vdd * k / (ac_levels - 1));
    double step = 20e-12;
    double t1 = 1e-9, t1end = t1 + 20e-9, tstop = t1end + 5e-9;
    values["levels"] = levels;
    values["frequency"] = "1e6";
    values["t1"] = spice_number(t1);
    values["t1end"] = spice_number(t1end);
    values["tstop"] = spice_number(tstop);
    values["step"] = spice_number(step);
    values["tend"] = spice_number(tstop - step);
    return values;
}

double read_ramp_charge(const std::string& text, const std::string& deck_path) {
    return parse_results(text, deck_path, {"charge_ramp"}, 1).front().values.at("charge_ramp");
}

CapacitanceCheck check_capacitance(const CellSetup& setup, const ArcSpec& arc) {
    auto values = ac_capacitance_deck_values(setup, arc);
    RunFolder folder(setup.command, setup.corner.name, setup.cell, 0);
    std::string name = fmt::format("capacitance_ac_{}.sp", arc.input);
    std::string deck = folder.write_deck(name, render_deck("capacitance_ac.sp", values));
    run_ngspice(folder, name);
    auto lines = parse_results(read_text(folder.file("results.txt")), deck, {"level", "capacitance"}, ac_levels);
    std::vector<double> x, y;
    for (const auto& line : lines) {
        x.push_back(line.values.at("level"));
        y.push_back(line.values.at("capacitance"));
    }

    // Read the ramp's charge
    std::string ramp_path = folder.file("ramp.txt");
    if (!fs::exists(ramp_path))
        throw Error(fmt::format("{}: no ramp charge, {} is missing", deck, ramp_path));
    double charge = read_ramp_charge(read_text(ramp_path), deck);

    CapacitanceCheck check;
    check.integrated_ac = integrate_trapezoid(x, y) / setup.corner.vdd;
    check.slow_ramp = -charge / setup.corner.vdd;
    return check;
}

}  // namespace jetrim
