// Pin capacitance

#include "characterize/capacitance.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <cmath>
#include <fmt/format.h>

namespace jetrim {

namespace {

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

PinCapacitance measure_capacitance(const CellSetup& setup, const ArcSpec& arc, double ramp_factor) {
    double vdd = setup.corner.vdd;
    auto values = load_values(setup, arc, fmt::format("capacitance of {} of {} at {}", arc.input, setup.cell, setup.corner.name));

    // Give each edge a long settling time, since the load is one input
    double ramp = capacitance_slew * ramp_factor;
    double hold = 5e-9;
    double t1 = 10e-12, t1end = t1 + ramp, t2 = t1end + hold, t2end = t2 + ramp, tstop = t2end + hold;
    values["t1"] = spice_number(t1);
    values["t1end"] = spice_number(t1end);
    values["t2"] = spice_number(t2);
    values["t2end"] = spice_number(t2end);
    values["tstop"] = spice_number(tstop);
    values["step"] = spice_number(ramp / 40);

    RunFolder folder(setup.command, setup.corner.name, setup.cell, 0);
    std::string name = fmt::format("capacitance_{}.sp", arc.input);
    std::string deck = folder.write_deck(name, render_deck("capacitance.sp", values));
    run_ngspice(folder, name);
    auto lines = parse_results(read_text(folder.file("results.txt")), deck,
                               {"charge_rise", "charge_fall", "output_first", "output_second"}, 1);
    const auto& line = lines.front();

    // Check that the output settled after each edge
    double first_rail = arc.states.front().positive ? vdd : 0;
    if (std::fabs(line.values.at("output_first") - first_rail) > 0.01 * vdd ||
        std::fabs(line.values.at("output_second") - (vdd - first_rail)) > 0.01 * vdd)
        throw Error(fmt::format("{}: the output did not settle within 1% of its rail", deck));

    // The source delivers charge as negative branch current
    PinCapacitance capacitance;
    capacitance.rise = -line.values.at("charge_rise") / vdd;
    capacitance.fall = line.values.at("charge_fall") / vdd;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
        throw Error(fmt::format("{}: input charge has the wrong sign (rise {:.4g} C, fall {:.4g} C)", deck,
                                line.values.at("charge_rise"), line.values.at("charge_fall")));
    return capacitance;
}

CapacitanceCheck check_capacitance(const CellSetup& setup, const ArcSpec& arc) {
    double vdd = setup.corner.vdd;
    auto values = load_values(setup, arc, fmt::format("AC capacitance of {} of {} at {}", arc.input, setup.cell, setup.corner.name));
    values.erase("output");

    // Sweep the input in 91 levels and ramp it over 20 ns
    const int count = 91;
    std::string levels;
    for (int k = 0; k < count; ++k)
        levels += " " + spice_number(vdd * k / (count - 1));
    double t1 = 1e-9, t1end = t1 + 20e-9, tstop = t1end + 5e-9;
    values["levels"] = levels;
    values["frequency"] = "1e6";
    values["t1"] = spice_number(t1);
    values["t1end"] = spice_number(t1end);
    values["tstop"] = spice_number(tstop);
    values["step"] = spice_number(20e-12);

    RunFolder folder(setup.command, setup.corner.name, setup.cell, 0);
    std::string name = fmt::format("capacitance_ac_{}.sp", arc.input);
    std::string deck = folder.write_deck(name, render_deck("capacitance_ac.sp", values));
    run_ngspice(folder, name);
    auto lines = parse_results(read_text(folder.file("results.txt")), deck, {"level", "capacitance"}, count);
    std::vector<double> x, y;
    for (const auto& line : lines) {
        x.push_back(line.values.at("level"));
        y.push_back(line.values.at("capacitance"));
    }

    // Read the ramp's charge
    std::string ramp_text = read_text(folder.file("ramp.txt"));
    auto equals = ramp_text.find("charge_ramp=");
    if (equals == std::string::npos)
        throw Error(fmt::format("{}: no ramp charge in ramp.txt", deck));
    std::string value = ramp_text.substr(equals + 12);
    char* end = nullptr;
    double charge = std::strtod(value.c_str(), &end);
    if (end == value.c_str())
        throw Error(fmt::format("{}: ramp charge failed", deck));

    CapacitanceCheck check;
    check.integrated_ac = integrate_trapezoid(x, y) / vdd;
    check.slow_ramp = -charge / vdd;
    return check;
}

}  // namespace jetrim
