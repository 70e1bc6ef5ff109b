// Playback inverter

#include "fit/playback.hpp"

#include "characterize/arc.hpp"
#include "characterize/capacitance.hpp"
#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"
#include "characterize/waveform.hpp"
#include "fit/run.hpp"
#include "fit/writer.hpp"
#include "kit/error.hpp"
#include "kit/progress.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <tuple>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

const std::vector<std::string> inverter_ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
const std::vector<std::string> device_ports = {"d", "g", "s", "b"};

// Time before the input's first edge
const double lead_time = 10e-12;

// Hold after each edge, in expected output transitions
const double hold_transitions = 5;

// Straight ramps from 20% to 80%, delays at 50%, as the kit's library measures them
const Thresholds playback_thresholds{};

// Steps per expected output transition
const double steps_per_transition = 50;

// Runs again with a finer step, and the share of the finest allowed step it takes
const int step_retries = 2;
const double step_margin = 0.9;

// Write a list for compose with one unused 0 at its end. Compose makes a
// single value a scalar, which the control script cannot index.
std::string number_list(const std::vector<double>& values) {
    std::string text;
    for (double value : values)
        text += " " + spice_number(value);
    return text + " 0";
}

// Name a delay point by its slew and load
std::string point_name(int index, const DelayPlan& plan) {
    return fmt::format("point {} (slew {:.4g} ps, load {:.4g} fF)", index, plan.slew * 1e12, plan.load * 1e15);
}

// An instance line of the transistor inverter with its input on a and its output on the given node
std::string inverter_line(const std::string& instance, const std::string& cell, const std::string& output) {
    std::string line = instance;
    for (const auto& port : inverter_ports)
        line += " " + (port == "Y" ? output : pin_node(port));
    return line + " " + cell;
}

// Check that a playback file holds the device's subcircuit with its four ports
void check_device_subcircuit(const std::string& path, const std::string& device) {
    if (!fs::exists(path))
        throw Error(fmt::format("playback subcircuit {} not found", path));
    auto ports = read_subcircuit_ports(path, playback_name(device));
    if (ports != device_ports)
        throw Error(fmt::format("{}: .subckt {} does not have the ports d g s b", path, playback_name(device)));
}

std::string absolute(const std::string& path) { return fs::absolute(path).lexically_normal().string(); }

// Fail on the point a delay deck gave up on
void check_settled(const RunFolder& folder, const std::string& deck_path, const std::vector<DelayPlan>& plans) {
    std::string path = folder.file("unsettled.txt");
    if (fs::exists(path))
        throw Error(unsettled_message(read_text(path), deck_path, plans));
}

// Read a deck's results, failing when the deck wrote none
std::string results_text(const RunFolder& folder, const std::string& deck_path) {
    std::string path = folder.file("results.txt");
    if (!fs::exists(path))
        throw Error(fmt::format("{}: the deck wrote no results", deck_path));
    return read_text(path);
}

// Check that a point of a capacitance sweep holds a node where the sweep puts it
void check_sweep_point(const std::string& deck_path, int point, const std::string& node, double level,
                       double expected) {
    if (std::fabs(level - expected) > 1e-6)
        throw Error(fmt::format("{}: point {} holds the {} at {} V, not {} V", deck_path, point, node, level, expected));
}

}  // namespace

std::string unsettled_message(const std::string& text, const std::string& deck_path, const std::vector<DelayPlan>& plans) {
    auto line = parse_results(text, deck_path,
                              {"index", "transistor_low", "transistor_high", "playback_low", "playback_high", "tries"}, 1)
                    .front();
    const auto& v = line.values;
    double index = v.at("index");
    if (index < 0 || index >= static_cast<double>(plans.size()) || index != std::floor(index))
        throw Error(fmt::format("{}: unsettled point {} is not one of the deck's {} points", deck_path, index, plans.size()));
    return fmt::format("{}: {} did not settle within 1% of the rails after 3 extensions (transistor output {:.4g} V "
                       "and {:.4g} V, playback output {:.4g} V and {:.4g} V)",
                       deck_path, point_name(static_cast<int>(index), plans[static_cast<std::size_t>(index)]),
                       v.at("transistor_low"), v.at("transistor_high"), v.at("playback_low"), v.at("playback_high"));
}

const std::vector<double>& playback_slew_factors() {
    static const std::vector<double> factors = {0.25, 1, 4};
    return factors;
}

const std::vector<double>& playback_load_factors() {
    static const std::vector<double> factors = {1, 4, 16};
    return factors;
}

double playback_ratio(double transistor_delay, double playback_delay) {
    if (!std::isfinite(transistor_delay) || !std::isfinite(playback_delay))
        throw Error(fmt::format("playback ratio: delays {} and {} must be numbers", transistor_delay, playback_delay));
    return std::fabs(playback_delay - transistor_delay) / std::max(playback_share * transistor_delay, playback_floor);
}

const PlaybackPoint& worst_playback(const std::vector<PlaybackPoint>& points) {
    if (points.empty())
        throw Error("playback: no delay point to take the worst of");
    const PlaybackPoint* worst = &points.front();
    for (const auto& point : points)
        if (point.ratio > worst->ratio)
            worst = &point;
    return *worst;
}

double charge_over_swing(const std::vector<double>& levels, const std::vector<double>& capacitance, double vdd) {
    if (!(vdd > 0))
        throw Error(fmt::format("charge over swing: supply {} V is not positive", vdd));
    if (levels.size() < 2 || std::fabs(levels.front()) > 1e-9 || std::fabs(levels.back() - vdd) > 1e-6)
        throw Error(fmt::format("charge over swing: the levels must run from 0 to {} V", vdd));
    return integrate_trapezoid(levels, capacitance) / vdd;
}

double charge_to_middle(const std::vector<double>& levels, const std::vector<double>& capacitance, double vdd,
                        bool from_top) {
    if (!(vdd > 0))
        throw Error(fmt::format("charge to the middle: supply {} V is not positive", vdd));
    if (levels.size() < 3 || levels.size() != capacitance.size() || std::fabs(levels.front()) > 1e-9 ||
        std::fabs(levels.back() - vdd) > 1e-6)
        throw Error(fmt::format("charge to the middle: the levels must run from 0 to {} V", vdd));

    // Take the half of the swing the edge crosses before its delay threshold
    std::vector<double> x, c;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        bool inside = from_top ? levels[k] >= vdd / 2 - 1e-9 : levels[k] <= vdd / 2 + 1e-9;
        if (inside) {
            x.push_back(levels[k]);
            c.push_back(capacitance[k]);
        }
    }
    if (x.size() < 2 || std::fabs(x.front() - (from_top ? vdd / 2 : 0)) > 1e-6 ||
        std::fabs(x.back() - (from_top ? vdd : vdd / 2)) > 1e-6)
        throw Error(fmt::format("charge to the middle: the levels hold no point at {} V", vdd / 2));
    return integrate_trapezoid(x, c) / (vdd / 2);
}

std::string flavour_netlist(const Flavour& flavour) {
    if (flavour.library_cell)
        return "build/extracted/" + flavour.cell + ".spice";
    return project_folder() + "/cells/" + flavour.cell + ".spice";
}

void check_inverter_ports(const std::string& netlist, const std::string& cell) {
    if (!fs::exists(netlist))
        throw Error(fmt::format("netlist {} not found", netlist));
    auto ports = read_subcircuit_ports(netlist, cell);
    if (ports != inverter_ports) {
        std::string found;
        for (const auto& port : ports)
            found += " " + port;
        throw Error(fmt::format("netlist {}: .subckt {} has the ports{}, not A VGND VNB VPB VPWR Y", netlist, cell, found));
    }
}

std::map<std::string, std::string> capacitance_values(const Corner& corner, const Flavour& flavour,
                                                      const std::string& netlist, const std::string& header) {
    std::map<std::string, std::string> values;
    values["title"] = fmt::format("jetrim playback capacitance of {} ({}) at {}", flavour.name, flavour.cell, corner.name);
    values["header"] = header;
    values["netlist"] = netlist;
    add_supplies(values, corner);
    values["dut"] = inverter_line("xdut", flavour.cell, "y");
    values["vdd"] = spice_number(corner.vdd);
    values["levels"] = std::to_string(std::lround(corner.vdd / playback_step) + 1);
    values["step"] = spice_number(playback_step);
    values["frequency"] = spice_number(playback_frequency);
    return values;
}

PlaybackCapacitance read_capacitance(const std::string& text, const std::string& deck_path, double vdd) {
    int steps = static_cast<int>(std::lround(vdd / playback_step));
    int levels = steps + 1;
    auto lines = parse_results(text, deck_path,
                               {"input", "level", "current", "c_m", "c_vgnd", "c_vnb", "c_vpwr", "c_vpb", "c_out"},
                               2 * levels);

    PlaybackCapacitance result;
    for (int rail = 0; rail < 2; ++rail) {
        double input = rail * vdd;
        std::vector<double> x, miller, drain_n, drain_p, output;

        // Check each point's place in the sweep
        for (int k = 0; k < levels; ++k) {
            const auto& values = lines[static_cast<std::size_t>(rail * levels + k)].values;
            int point = rail * levels + k;
            check_sweep_point(deck_path, point, "input", values.at("input"), input);
            check_sweep_point(deck_path, point, "output", values.at("level"), k * playback_step);
            x.push_back(k * playback_step);
            miller.push_back(values.at("c_m"));
            drain_n.push_back(values.at("c_vgnd") + values.at("c_vnb"));
            drain_p.push_back(values.at("c_vpwr") + values.at("c_vpb"));
            output.push_back(values.at("c_out"));
        }

        // Integrate each capacitance over the swing
        double c_m = charge_over_swing(x, miller, vdd);
        double c_dbn = charge_over_swing(x, drain_n, vdd);
        double c_dbp = charge_over_swing(x, drain_p, vdd);
        double c_out = charge_over_swing(x, output, vdd);

        // Check the three against the output's own
        double sum = c_m + c_dbn + c_dbp;
        if (!(c_out > 0) || !(std::fabs(sum - c_out) <= capacitance_sum_share * c_out))
            throw Error(fmt::format("{}: with the input at {} V, C_M + C_DBn + C_DBp = {:.4g} fF against the "
                                    "output's own {:.4g} fF, beyond 1%",
                                    deck_path, input, sum * 1e15, c_out * 1e15));
        result.c_m += c_m / 2;
        result.c_dbn += c_dbn / 2;
        result.c_dbp += c_dbp / 2;
        // Give each edge the charge of the half swing up to its delay threshold
        EdgeCapacitance& edge = rail == 0 ? result.rise : result.fall;
        edge.c_m = charge_to_middle(x, miller, vdd, rail == 1);
        edge.c_dbn = charge_to_middle(x, drain_n, vdd, rail == 1);
        edge.c_dbp = charge_to_middle(x, drain_p, vdd, rail == 1);

        // Take the largest drive of the swing
        double drive = 0;
        for (int k = 0; k < levels; ++k)
            drive = std::max(drive, std::fabs(lines[static_cast<std::size_t>(rail * levels + k)].values.at("current")));
        if (!(drive > 0))
            throw Error(fmt::format("{}: with the input at {} V the inverter drives no current", deck_path, input));
        (rail == 0 ? result.pull_up : result.pull_down) = drive;
    }
    return result;
}

void read_injection(const std::string& text, const std::string& deck_path, double vdd,
                    PlaybackCapacitance& capacitance) {
    int levels = static_cast<int>(std::lround(vdd / playback_step)) + 1;
    auto lines = parse_results(text, deck_path, {"level", "input", "c_inject"}, 2 * levels);
    for (int rail = 0; rail < 2; ++rail) {
        double output = rail * vdd;
        std::vector<double> x, injection;

        // Check each point's place in the sweep
        for (int k = 0; k < levels; ++k) {
            int point = rail * levels + k;
            const auto& values = lines[static_cast<std::size_t>(rail * levels + k)].values;
            check_sweep_point(deck_path, point, "output", values.at("level"), output);
            check_sweep_point(deck_path, point, "input", values.at("input"), k * playback_step);
            x.push_back(k * playback_step);
            injection.push_back(values.at("c_inject"));
        }

        // Integrate over the input's swing, the output at the rail its edge leaves
        double c_inject = charge_over_swing(x, injection, vdd);
        if (!(c_inject > 0))
            throw Error(fmt::format("{}: with the output at {} V the input pushes {:.4g} fF into it, not a positive "
                                    "charge",
                                    deck_path, output, c_inject * 1e15));
        (rail == 0 ? capacitance.rise : capacitance.fall).c_inject = c_inject;
    }
}

double expected_transition(const PlaybackCapacitance& capacitance, double load, double vdd, double drive) {
    double swing = (playback_thresholds.slew_upper_rise - playback_thresholds.slew_lower_rise) / 100;
    return (load + capacitance.c_out()) * swing * vdd / drive;
}

DelayPlan plan_point(const PlaybackCapacitance& capacitance, double slew, double load, double vdd) {
    if (!(slew > 0) || !(load > 0))
        throw Error(fmt::format("playback point: slew {} s and load {} F must be positive", slew, load));

    // Step on the faster edge, with the smaller of the edges' capacitances, and hold for the slower one
    PlaybackCapacitance smallest = capacitance;
    double fall_out = capacitance.fall.c_m + capacitance.fall.c_dbn + capacitance.fall.c_dbp;
    double rise_out = capacitance.rise.c_m + capacitance.rise.c_dbn + capacitance.rise.c_dbp;
    if (fall_out > 0 && rise_out > 0) {
        double scale = std::min(fall_out, rise_out) / capacitance.c_out();
        smallest.c_m *= scale;
        smallest.c_dbn *= scale;
        smallest.c_dbp *= scale;
    }
    double fast = expected_transition(smallest, load, vdd, std::max(capacitance.pull_up, capacitance.pull_down));
    double slow = expected_transition(capacitance, load, vdd, std::min(capacitance.pull_up, capacitance.pull_down));
    if (!(fast > 0) || !std::isfinite(slow))
        throw Error(fmt::format("playback point: expected transitions {} s and {} s are not positive", fast, slow));
    DelayPlan plan;
    plan.slew = slew;
    plan.load = load;
    plan.span = ramp_edge(true, slew, playback_thresholds).span();
    plan.step = fast / steps_per_transition;
    plan.half = hold_transitions * slow;
    return plan;
}

std::map<std::string, std::string> delay_values(const Corner& corner, const Flavour& flavour,
                                                const std::string& netlist, const std::string& header,
                                                const std::string& nmos_subcircuit, const std::string& pmos_subcircuit,
                                                const PlaybackCapacitance& capacitance,
                                                const std::vector<DelayPlan>& plans) {
    if (plans.empty())
        throw Error("playback deck: no delay point");
    double vdd = corner.vdd;
    std::map<std::string, std::string> values;
    values["title"] = fmt::format("jetrim playback delays of {} ({}) at {}", flavour.name, flavour.cell, corner.name);
    values["header"] = header;
    values["netlist"] = netlist;
    values["nmos_subcircuit"] = nmos_subcircuit;
    values["pmos_subcircuit"] = pmos_subcircuit;
    add_supplies(values, corner);
    values["transistor"] = inverter_line("xtransistor", flavour.cell, "y_transistor");

    // Place one playback inverter for each output edge, with that edge's capacitances
    std::string playback;
    for (const auto& [edge, c] : {std::pair<std::string, EdgeCapacitance>{"fall", capacitance.fall},
                                  std::pair<std::string, EdgeCapacitance>{"rise", capacitance.rise}}) {
        std::string output = "y_" + edge;
        for (int k = 0; k < flavour.nmos_fingers; ++k)
            playback += fmt::format("x{}_n{} {} a vgnd vnb {}\n", edge, k, output, playback_name(flavour.nmos));
        for (int k = 0; k < flavour.pmos_fingers; ++k)
            playback += fmt::format("x{}_p{} {} a vpwr vpb {}\n", edge, k, output, playback_name(flavour.pmos));
        playback += fmt::format("cmiller_{} a {} {}\n", edge, output, spice_number(c.c_m));
        playback += fmt::format("cdbn_{} {} vgnd {}\n", edge, output, spice_number(c.c_dbn));
        playback += fmt::format("cdbp_{} {} vpwr {}\n", edge, output, spice_number(c.c_dbp));

        // Push the rest of the input's injection into the output through a
        // capacitor's current mirrored by a current-controlled source
        double extra = c.c_inject - c.c_m;
        if (extra != 0) {
            playback += fmt::format("cinject_{} a inject_{} {}\n", edge, edge, spice_number(std::fabs(extra)));
            playback += fmt::format("vinject_{} inject_{} 0 0\n", edge, edge);
            playback += fmt::format("finject_{} 0 {} vinject_{} {}\n", edge, output, edge, extra > 0 ? 1 : -1);
        }
    }
    values["playback"] = playback;

    // List the points
    std::vector<double> spans, loads, steps, halves;
    for (const auto& plan : plans) {
        spans.push_back(plan.span);
        loads.push_back(plan.load);
        steps.push_back(plan.step);
        halves.push_back(plan.half);
    }
    values["spans"] = number_list(spans);
    values["loads"] = number_list(loads);
    values["steps"] = number_list(steps);
    values["halves"] = number_list(halves);
    values["points"] = std::to_string(plans.size());
    values["lead"] = spice_number(lead_time);
    values["vdd"] = spice_number(vdd);
    values["middle"] = spice_number(playback_thresholds.output_rise / 100 * vdd);
    values["lower"] = spice_number(playback_thresholds.slew_lower_rise / 100 * vdd);
    values["upper"] = spice_number(playback_thresholds.slew_upper_rise / 100 * vdd);
    values["settle_band"] = spice_number(settle_fraction * vdd);
    return values;
}

std::vector<DelayMeasure> read_delays(const std::string& text, const std::string& deck_path,
                                      const std::vector<DelayPlan>& plans, bool check_steps) {
    auto lines = parse_results(text, deck_path,
                               {"transistor_fall", "transistor_rise", "playback_fall", "playback_rise",
                                "transistor_fall_transition", "transistor_rise_transition", "playback_fall_transition",
                                "playback_rise_transition", "tries"},
                               static_cast<int>(plans.size()));
    std::vector<DelayMeasure> measures;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        const auto& v = lines[k].values;
        DelayMeasure measure;
        measure.transistor_rise = v.at("transistor_rise");
        measure.transistor_fall = v.at("transistor_fall");
        measure.playback_rise = v.at("playback_rise");
        measure.playback_fall = v.at("playback_fall");
        measure.transistor_rise_transition = v.at("transistor_rise_transition");
        measure.transistor_fall_transition = v.at("transistor_fall_transition");
        measure.playback_rise_transition = v.at("playback_rise_transition");
        measure.playback_fall_transition = v.at("playback_fall_transition");

        // Check the step against every measured transition
        for (double transition : {measure.transistor_rise_transition, measure.transistor_fall_transition,
                                  measure.playback_rise_transition, measure.playback_fall_transition})
            if (check_steps && !(plans[k].step * steps_per_transition <= transition))
                throw Error(fmt::format("{}: {}: the step of {:.4g} ps exceeds a fiftieth of the {:.4g} ps output "
                                        "transition",
                                        deck_path, point_name(static_cast<int>(k), plans[k]), plans[k].step * 1e12,
                                        transition * 1e12));
        measures.push_back(measure);
    }
    return measures;
}

bool refine_steps(const std::vector<DelayMeasure>& measures, std::vector<DelayPlan>& plans) {
    if (measures.size() != plans.size())
        throw Error(fmt::format("playback: {} measured points for {} planned", measures.size(), plans.size()));
    bool changed = false;
    for (std::size_t k = 0; k < plans.size(); ++k) {
        const DelayMeasure& m = measures[k];
        double fastest = std::min({m.transistor_rise_transition, m.transistor_fall_transition,
                                   m.playback_rise_transition, m.playback_fall_transition});
        if (!(fastest > 0))
            throw Error(fmt::format("playback: point {} measured an output transition of {} s", k, fastest));
        if (plans[k].step * steps_per_transition <= fastest)
            continue;
        plans[k].step = step_margin * fastest / steps_per_transition;
        changed = true;
    }
    return changed;
}

PlaybackResult run_playback(const Kit& kit, const Corner& corner, const Flavour& flavour,
                            const std::string& nmos_subcircuit, const std::string& pmos_subcircuit,
                            const std::string& transistor_netlist, const std::string& header_file,
                            const std::string& root) {
    std::string label = fmt::format("playback {} {}", flavour.name, corner.name);

    // Check the inputs before any simulation
    check_device_subcircuit(nmos_subcircuit, flavour.nmos);
    check_device_subcircuit(pmos_subcircuit, flavour.pmos);
    check_inverter_ports(transistor_netlist, flavour.cell);
    std::string tree = fmt::format("{}/build/runs/playback/{}/{}", root, corner.name, flavour.name);
    std::string header = write_model_header(kit, corner, header_file, tree);
    std::string netlist = absolute(transistor_netlist);
    PlaybackResult result;

    // Sweep the capacitances
    RunFolder sweep(tree + "/w0");
    std::string sweep_deck = sweep.write_deck(
        "capacitance.sp", render_deck("playback_capacitance.sp", capacitance_values(corner, flavour, netlist, header)));
    result.seconds += run_ngspice(sweep, "capacitance.sp");
    PlaybackCapacitance capacitance = read_capacitance(results_text(sweep, sweep_deck), sweep_deck, corner.vdd);
    std::string injection_path = sweep.file("injection.txt");
    if (!fs::exists(injection_path))
        throw Error(fmt::format("{}: the deck wrote no {}", sweep_deck, injection_path));
    read_injection(read_text(injection_path), sweep_deck, corner.vdd, capacitance);
    result.c_m = capacitance.c_m;
    result.c_dbn = capacitance.c_dbn;
    result.c_dbp = capacitance.c_dbp;
    result.fall = capacitance.fall;
    result.rise = capacitance.rise;
    print_line(fmt::format("{}: falling output C_M {:.4g} fF, C_DBn {:.4g} fF, C_DBp {:.4g} fF, injection {:.4g} fF; "
                           "rising output C_M {:.4g} fF, C_DBn {:.4g} fF, C_DBp {:.4g} fF, injection {:.4g} fF",
                           label, capacitance.fall.c_m * 1e15, capacitance.fall.c_dbn * 1e15,
                           capacitance.fall.c_dbp * 1e15, capacitance.fall.c_inject * 1e15, capacitance.rise.c_m * 1e15,
                           capacitance.rise.c_dbn * 1e15, capacitance.rise.c_dbp * 1e15,
                           capacitance.rise.c_inject * 1e15));
    print_line(fmt::format("{}: C_M {:.4g} fF, C_DBn {:.4g} fF, C_DBp {:.4g} fF; largest drive {:.4g} uA up and "
                           "{:.4g} uA down",
                           label, capacitance.c_m * 1e15, capacitance.c_dbn * 1e15, capacitance.c_dbp * 1e15,
                           capacitance.pull_up * 1e6, capacitance.pull_down * 1e6));

    // Measure the reference transition at the middle load
    double c_out = capacitance.c_out();
    const auto& load_factors = playback_load_factors();
    double middle_load = load_factors[load_factors.size() / 2] * c_out;
    std::vector<DelayPlan> reference_plan = {plan_point(capacitance, reference_slew, middle_load, corner.vdd)};
    std::string nmos_path = absolute(nmos_subcircuit);
    std::string pmos_path = absolute(pmos_subcircuit);
    // Run a delay deck, and again with a finer step at a point whose measured
    // transition is faster than its plan expected, at most twice. A playback
    // inverter can switch faster than the transistor's drive implies.
    auto run_delays = [&](const std::string& worker, const std::string& name, std::vector<DelayPlan>& deck_plans) {
        RunFolder folder(tree + "/" + worker);
        for (int attempt = 0;; ++attempt) {
            std::string deck = folder.write_deck(
                name, render_deck("playback_delay.sp", delay_values(corner, flavour, netlist, header, nmos_path,
                                                                    pmos_path, capacitance, deck_plans)));
            result.seconds += run_ngspice(folder, name);
            check_settled(folder, deck, deck_plans);
            std::string text = results_text(folder, deck);
            if (attempt == step_retries || !refine_steps(read_delays(text, deck, deck_plans, false), deck_plans))
                return read_delays(text, deck, deck_plans, true);
            print_line(fmt::format("{}: {} measured a transition faster than its step allows, so it runs again with "
                                   "a finer step",
                                   label, deck));
        }
    };
    DelayMeasure measure = run_delays("w1", "reference.sp", reference_plan).front();
    result.reference_transition = (measure.transistor_rise_transition + measure.transistor_fall_transition) / 2;
    print_line(fmt::format("{}: reference transition {:.4g} ps (rise {:.4g} ps, fall {:.4g} ps) at {:.4g} fF", label,
                           result.reference_transition * 1e12, measure.transistor_rise_transition * 1e12,
                           measure.transistor_fall_transition * 1e12, middle_load * 1e15));

    // Run every slew and load on both inverters
    std::vector<DelayPlan> plans;
    for (double slew_factor : playback_slew_factors())
        for (double load_factor : load_factors)
            plans.push_back(plan_point(capacitance, slew_factor * result.reference_transition, load_factor * c_out,
                                       corner.vdd));
    auto measures = run_delays("w2", "delay.sp", plans);

    // Rate each edge of each point
    for (std::size_t k = 0; k < plans.size(); ++k) {
        const DelayMeasure& m = measures[k];
        for (const auto& [edge, transistor, playback] :
             {std::tuple<std::string, double, double>{"fall", m.transistor_fall, m.playback_fall},
              std::tuple<std::string, double, double>{"rise", m.transistor_rise, m.playback_rise}}) {
            PlaybackPoint point;
            point.slew = plans[k].slew;
            point.load = plans[k].load;
            point.edge = edge;
            point.transistor_delay = transistor;
            point.playback_delay = playback;
            point.ratio = playback_ratio(transistor, playback);
            result.points.push_back(point);
        }
    }
    result.worst = worst_playback(result.points);
    const PlaybackPoint& worst = result.worst;
    print_line(fmt::format("{}: worst ratio {:.3f} on the {} edge at slew {:.4g} ps and load {:.4g} fF (transistor "
                           "{:.4g} ps, playback {:.4g} ps), {:.1f} s of ngspice",
                           label, worst.ratio, worst.edge, worst.slew * 1e12, worst.load * 1e15,
                           worst.transistor_delay * 1e12, worst.playback_delay * 1e12, result.seconds));
    return result;
}

}  // namespace jetrim
