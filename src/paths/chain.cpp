// Paths bench chain

#include "paths/chain.hpp"

#include "characterize/arc.hpp"
#include "characterize/context.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <set>

namespace jetrim {

namespace {

const Edge both_edges[] = {Edge::rise, Edge::fall};

std::string node(std::size_t number) { return fmt::format("n{}", number); }

std::string side_node(std::size_t index) { return fmt::format("s{}", index + 1); }

// The measure window of each edge starts with the driver input's edge
const char* window_start(Edge edge) { return edge == Edge::rise ? "$&t1" : "$&t2"; }

// The level a node crosses on its way, as a receiver or as a driver
double delay_level(const Thresholds& thresholds, bool rising, bool receiver, double vdd) {
    double percent = receiver ? (rising ? thresholds.input_rise : thresholds.input_fall)
                              : (rising ? thresholds.output_rise : thresholds.output_fall);
    return percent / 100 * vdd;
}

std::string measure_line(const std::string& name, std::size_t from, bool from_rising, std::size_t to, bool to_rising,
                         Edge edge, const Thresholds& thresholds, double vdd) {
    return fmt::format("meas tran {} trig v({}) val={} td={} {}=1 targ v({}) val={} td={} {}=1", name, node(from),
                       spice_number(delay_level(thresholds, from_rising, true, vdd)), window_start(edge),
                       from_rising ? "rise" : "fall", node(to),
                       spice_number(delay_level(thresholds, to_rising, false, vdd)), window_start(edge),
                       to_rising ? "rise" : "fall");
}

// Measure a node's slew between the library's slew thresholds
std::string slew_line(const std::string& name, std::size_t number, bool rising, Edge edge,
                      const Thresholds& thresholds, double vdd) {
    double lower = (rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100 * vdd;
    double upper = (rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100 * vdd;
    const char* direction = rising ? "rise" : "fall";
    return fmt::format("meas tran {} trig v({}) val={} td={} {}=1 targ v({}) val={} td={} {}=1", name, node(number),
                       spice_number(rising ? lower : upper), window_start(edge), direction, node(number),
                       spice_number(rising ? upper : lower), window_start(edge), direction);
}

std::string end_name(const std::string& net, Edge edge) { return fmt::format("{}_after_{}", net, edge_word(edge)); }

std::string stage_name(Edge edge, std::size_t number) { return fmt::format("{}_stage{}", edge_word(edge), number); }

// The ngspice slew of node k on an edge at n0
std::string slew_name(Edge edge, std::size_t number) { return fmt::format("{}_slew{}", edge_word(edge), number); }

// The OpenSTA slew of node k when it rises or falls
std::string sta_slew_name(std::size_t number, bool rising) {
    return fmt::format("node{}_{}_slew", number, rising ? "rising" : "falling");
}

// Whether each net of path_nets rises on an edge at n0
std::vector<bool> net_rising(const TimedPath& path, Edge edge) {
    std::vector<bool> rising = node_rising(path.stages, edge);
    for (const auto& side : path.sides)
        rising.push_back(side.stage.inverting ? !rising.at(side.node) : rising.at(side.node));
    return rising;
}

double read_value(const ResultLine& line, const std::string& key, const std::string& deck) {
    auto found = line.values.find(key);
    if (found == line.values.end())
        throw Error(fmt::format("{}: the results line has no {}", deck, key));
    return found->second;
}

double positive_value(const ResultLine& line, const std::string& key, const std::string& deck) {
    double value = read_value(line, key, deck);
    if (!(value > 0))
        throw Error(fmt::format("{}: {} is {:.4g} s, not positive", deck, key, value));
    return value;
}

// Find a cell's pin in the library
const liberty::Group& library_pin(const liberty::Group& library, const CellPin& wanted, const std::string& source) {
    const liberty::Group* cell = nullptr;
    for (const liberty::Group* group : library.children("cell"))
        if (!group->names.empty() && group->names.front() == wanted.cell)
            cell = group;
    if (cell == nullptr)
        throw Error(fmt::format("{}: the library has no cell {}", source, wanted.cell));
    for (const liberty::Group* pin : cell->children("pin"))
        if (!pin->names.empty() && pin->names.front() == wanted.pin)
            return *pin;
    throw Error(fmt::format("{}: cell {} has no pin {}", source, wanted.cell, wanted.pin));
}

// The least and greatest of an input pin's capacitances
std::pair<double, double> pin_capacitance(const liberty::Group& pin, const CellPin& which, const std::string& source) {
    std::vector<double> values;
    for (const char* name : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
        const liberty::Attribute* attribute = pin.find(name);
        if (attribute == nullptr)
            continue;
        std::string where = fmt::format("{}:{}", source, attribute->line);
        if (attribute->values.size() != 1)
            throw Error(fmt::format("{}: {} of cell {} pin {} is not one number", where, name, which.cell, which.pin));
        values.push_back(liberty::number_value(attribute->values.front(), where));
    }
    if (values.empty())
        throw Error(fmt::format("{}: cell {} pin {} has no capacitance", source, which.cell, which.pin));
    auto [least, greatest] = std::minmax_element(values.begin(), values.end());
    return {*least, *greatest};
}

// Fail unless both tools gave a delay and a slew for every stage
void check_counts(const PathResult& result, Edge edge) {
    std::size_t stages = result.path.stages.size();
    const EdgeTiming& ngspice = result.ngspice.at(edge);
    const EdgeTiming& sta = result.sta.at(edge);
    if (ngspice.stages.size() != stages || sta.stages.size() != stages)
        throw Error(fmt::format("path {}: {} stages, {} ngspice and {} OpenSTA stage delays on the {} edge",
                                result.path.name, stages, ngspice.stages.size(), sta.stages.size(), edge_word(edge)));
    if (ngspice.slews.size() != stages || sta.slews.size() != stages)
        throw Error(fmt::format("path {}: {} stages, {} ngspice and {} OpenSTA node slews on the {} edge",
                                result.path.name, stages, ngspice.slews.size(), sta.slews.size(), edge_word(edge)));
}

}  // namespace

ChainStage driver_stage() { return {"sky130_fd_sc_hd__clkinv_2", "A", "Y", true, {}}; }

std::vector<ChainStage> chain_stages() {
    return {
        {"sky130_fd_sc_hd__clkbuf_4", "A", "X", false, {}},
        {"sky130_fd_sc_hd__clkinv_2", "A", "Y", true, {}},
        {"sky130_fd_sc_hd__clkinv_8", "A", "Y", true, {}},
        {"sky130_fd_sc_hd__nand2_4", "A", "Y", true, {"B"}},
        {"sky130_fd_sc_hd__inv_6", "A", "Y", true, {}},
        {"sky130_fd_sc_hd__clkdlybuf4s25_1", "A", "X", false, {}},
    };
}

std::vector<TimedPath> timed_paths() {
    ChainStage clkbuf_4{"sky130_fd_sc_hd__clkbuf_4", "A", "X", false, {}};
    ChainStage clkinv_2{"sky130_fd_sc_hd__clkinv_2", "A", "Y", true, {}};
    ChainStage clkinv_8{"sky130_fd_sc_hd__clkinv_8", "A", "Y", true, {}};

    // Hang three clkinv_2 beside the timed one, each loaded as it is
    TimedPath fanout{"fanout", {clkbuf_4, clkinv_2}, light_load, {}};
    for (int side = 0; side < 3; ++side)
        fanout.sides.push_back({1, clkinv_2, light_load});

    return {
        {"chain", chain_stages(), chain_load, {}},
        fanout,
        {"small_large", {clkinv_2, clkinv_8}, light_load, {}},
    };
}

std::vector<std::string> bench_cells(const std::vector<TimedPath>& paths) {
    std::vector<std::string> cells;
    std::set<std::string> seen;
    auto add = [&](const ChainStage& stage) {
        if (seen.insert(stage.cell).second)
            cells.push_back(stage.cell);
    };
    add(driver_stage());
    for (const auto& path : paths) {
        for (const auto& stage : path.stages)
            add(stage);
        for (const auto& side : path.sides)
            add(side.stage);
    }
    return cells;
}

std::vector<PathNet> path_nets(const TimedPath& path) {
    std::size_t last = path.stages.size();
    if (last == 0)
        throw Error(fmt::format("path {} has no stage", path.name));
    if (!(path.load > 0))
        throw Error(fmt::format("path {}: the fixed load {:g} F is not positive", path.name, path.load));

    // Run the nets along the path
    std::vector<PathNet> nets;
    for (std::size_t k = 0; k <= last; ++k) {
        const ChainStage& driver = k == 0 ? driver_stage() : path.stages[k - 1];
        PathNet net{node(k), {driver.cell, driver.output}, {}, k == last ? path.load : 0.0};
        if (k < last)
            net.receivers.push_back({path.stages[k].cell, path.stages[k].input});
        nets.push_back(net);
    }

    // Add each side load to its node and give it a net of its own
    for (std::size_t j = 0; j < path.sides.size(); ++j) {
        const SideLoad& side = path.sides[j];
        if (side.node < 1 || side.node > last)
            throw Error(fmt::format("path {}: side load {} sits on node n{}, which no stage of its {} drives", path.name,
                                    j + 1, side.node, last));
        if (!(side.load > 0))
            throw Error(fmt::format("path {}: side load {} has a fixed load of {:g} F, not positive", path.name, j + 1,
                                    side.load));
        nets[side.node].receivers.push_back({side.stage.cell, side.stage.input});
        nets.push_back({side_node(j), {side.stage.cell, side.stage.output}, {}, side.load});
    }
    return nets;
}

void check_library(const liberty::Group& library, const std::vector<TimedPath>& paths, double load_unit,
                   const std::string& source) {
    if (!(load_unit > 0))
        throw Error(fmt::format("{}: capacitance unit {:g} F is not positive", source, load_unit));
    for (const auto& path : paths) {
        for (const auto& net : path_nets(path)) {
            const liberty::Group& output = library_pin(library, net.driver, source);

            // Add up the net's load, least and greatest
            double least = net.load / load_unit;
            double greatest = least;
            for (const auto& receiver : net.receivers) {
                auto [low, high] = pin_capacitance(library_pin(library, receiver, source), receiver, source);
                least += low;
                greatest += high;
            }
            std::string what = fmt::format("net {} of path {} loads {} {} with {:.4g} to {:.4g} fF", net.name, path.name,
                                           short_cell_name(net.driver.cell), net.driver.pin, least * load_unit * 1e15,
                                           greatest * load_unit * 1e15);

            // Hold it to the driving pin's max_capacitance
            const liberty::Attribute* max_capacitance = output.find("max_capacitance");
            if (max_capacitance == nullptr || max_capacitance->values.size() != 1)
                throw Error(fmt::format("{}: cell {} pin {} has no max_capacitance", source, net.driver.cell,
                                        net.driver.pin));
            double limit = liberty::number_value(max_capacitance->values.front(),
                                                 fmt::format("{}:{}", source, max_capacitance->line));
            if (greatest > limit)
                throw Error(fmt::format("{}:{}: {}, beyond its max_capacitance of {:.4g} fF", source,
                                        max_capacitance->line, what, limit * load_unit * 1e15));

            // Hold it to the load index of every table of that pin
            int tables = 0;
            for (const liberty::Group* timing : output.children("timing")) {
                for (const auto& table : timing->groups) {
                    const liberty::Attribute* index = table.find("index_2");
                    if (index == nullptr || index->values.size() != 1)
                        continue;
                    std::string where = fmt::format("{}:{}", source, index->line);
                    std::vector<double> loads = liberty::number_list(index->values.front(), where);
                    ++tables;
                    if (loads.empty() || least < loads.front() || greatest > loads.back())
                        throw Error(fmt::format("{}: {}, outside the load index {:.4g} to {:.4g} fF of its {}", where, what,
                                                loads.empty() ? 0.0 : loads.front() * load_unit * 1e15,
                                                loads.empty() ? 0.0 : loads.back() * load_unit * 1e15, table.type));
                }
            }
            if (tables == 0)
                throw Error(fmt::format("{}: cell {} pin {} has no table with a load index", source, net.driver.cell,
                                        net.driver.pin));
        }
    }
}

const char* edge_word(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::vector<bool> node_rising(const std::vector<ChainStage>& stages, Edge edge) {
    std::vector<bool> rising{edge == Edge::rise};
    for (const auto& stage : stages)
        rising.push_back(stage.inverting ? !rising.back() : rising.back());
    return rising;
}

std::string short_cell_name(const std::string& cell) {
    std::string prefix = library_prefix;
    return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

std::string chain_verilog(const TimedPath& path, const std::string& module) {
    const std::vector<ChainStage>& stages = path.stages;
    if (stages.empty())
        throw Error(fmt::format("path {} has no stage", path.name));
    std::string ports = "in, out";
    for (std::size_t j = 0; j < path.sides.size(); ++j)
        ports += fmt::format(", side{}_out", j + 1);
    std::string text = fmt::format("// Paths bench path {}, timed from the driver stage's output\nmodule {} ({});\n",
                                   path.name, module, ports);
    text += "  input in;\n  output out;\n";
    for (std::size_t j = 0; j < path.sides.size(); ++j)
        text += fmt::format("  output side{}_out;\n", j + 1);
    for (std::size_t k = 1; k < stages.size(); ++k)
        text += fmt::format("  wire n{};\n", k);

    // Connect each stage to the nets on either side
    auto net = [&](std::size_t k) { return k == 0 ? std::string("in") : k == stages.size() ? "out" : node(k); };
    auto pins = [](const ChainStage& stage, const std::string& from, const std::string& to) {
        std::string text = fmt::format(".{}({})", stage.input, from);
        for (const auto& pin : stage.held_high)
            text += fmt::format(", .{}(1'b1)", pin);
        return text + fmt::format(", .{}({})", stage.output, to);
    };
    for (std::size_t k = 0; k < stages.size(); ++k)
        text += fmt::format("  {} stage{} ({});\n", stages[k].cell, k + 1, pins(stages[k], net(k), net(k + 1)));

    // Hang each side load on its node
    for (std::size_t j = 0; j < path.sides.size(); ++j) {
        const SideLoad& side = path.sides[j];
        if (side.node < 1 || side.node > stages.size())
            throw Error(fmt::format("path {}: side load {} sits on node n{}, which no stage of its {} drives", path.name,
                                    j + 1, side.node, stages.size()));
        text += fmt::format("  {} side{} ({});\n", side.stage.cell, j + 1,
                            pins(side.stage, net(side.node), fmt::format("side{}_out", j + 1)));
    }
    return text + "endmodule\n";
}

std::map<std::string, std::string> chain_measure_values(const TimedPath& path, const Thresholds& thresholds,
                                                        double vdd) {
    const std::vector<ChainStage>& stages = path.stages;
    std::size_t last = stages.size();
    std::vector<PathNet> nets = path_nets(path);
    std::string node_ends, settle_checks, end_values, measures, measured_values, loads;

    // Read every node at the end of each edge and check it against its rail
    for (Edge edge : both_edges) {
        std::vector<bool> rising = net_rising(path, edge);
        for (std::size_t k = 0; k < nets.size(); ++k) {
            std::string name = end_name(nets[k].name, edge);
            node_ends += fmt::format("  meas tran {} find v({}) at={}\n", name, nets[k].name,
                                     edge == Edge::rise ? "$&t2" : "$&tend");
            settle_checks += fmt::format("  let settled = settled and (abs({} - {}) lt {})\n", name,
                                         spice_number(rising[k] ? vdd : 0.0), spice_number(settle_fraction * vdd));
            end_values += fmt::format("{}{}=$&{}", end_values.empty() ? "" : " ", name, name);
        }
    }

    // Measure each stage, the whole path and each node's slew
    for (Edge edge : both_edges) {
        std::vector<bool> rising = node_rising(stages, edge);
        for (std::size_t k = 1; k <= last; ++k) {
            std::string name = stage_name(edge, k);
            measures += measure_line(name, k - 1, rising[k - 1], k, rising[k], edge, thresholds, vdd) + "\n";
            measured_values += fmt::format("{}{}=$&{}", measured_values.empty() ? "" : " ", name, name);
        }
        std::string whole = fmt::format("{}_path", edge_word(edge));
        measures += measure_line(whole, 0, rising[0], last, rising[last], edge, thresholds, vdd) + "\n";
        measured_values += fmt::format(" {}=$&{}", whole, whole);
        for (std::size_t k = 0; k <= last; ++k) {
            std::string name = slew_name(edge, k);
            measures += slew_line(name, k, rising[k], edge, thresholds, vdd) + "\n";
            measured_values += fmt::format(" {}=$&{}", name, name);
        }
    }

    // Put each fixed load on its net
    for (const auto& net : nets)
        if (net.load > 0)
            loads += fmt::format("cload_{} {} 0 {}\n", net.name, net.name, spice_number(net.load));

    // Drop the last line break of each block, which the deck gives
    for (std::string* block : {&node_ends, &settle_checks, &measures, &loads})
        block->pop_back();
    return {{"node_ends", node_ends},
            {"settle_checks", settle_checks},
            {"end_values", end_values},
            {"measures", measures},
            {"measured_values", measured_values},
            {"loads", loads}};
}

std::vector<std::string> chain_result_keys(const TimedPath& path) {
    std::size_t last = path.stages.size();
    std::vector<std::string> keys{"tries", "half"};
    std::vector<PathNet> nets = path_nets(path);
    for (Edge edge : both_edges) {
        for (const auto& net : nets)
            keys.push_back(end_name(net.name, edge));
        for (std::size_t k = 1; k <= last; ++k)
            keys.push_back(stage_name(edge, k));
        keys.push_back(fmt::format("{}_path", edge_word(edge)));
        for (std::size_t k = 0; k <= last; ++k)
            keys.push_back(slew_name(edge, k));
    }
    return keys;
}

EdgeTiming ngspice_timing(const ResultLine& line, const TimedPath& path, Edge edge, const Thresholds& thresholds,
                          double vdd, const std::string& deck) {
    // Judge again that every node settled at its rail
    std::vector<PathNet> nets = path_nets(path);
    std::vector<bool> rising = net_rising(path, edge);
    for (std::size_t k = 0; k < nets.size(); ++k) {
        std::string name = end_name(nets[k].name, edge);
        double rail = rising[k] ? vdd : 0.0;
        double level = read_value(line, name, deck);
        if (!settled(level, rail, vdd))
            throw Error(fmt::format("{}: node {} ends the {} edge at {:.4g} V, not within 1% of {:.4g} V", deck,
                                    nets[k].name, edge_word(edge), level, rail));
    }

    // Take the delays and the slews, the latter divided by the derate
    if (!(thresholds.slew_derate > 0))
        throw Error(fmt::format("{}: slew derate {:g} is not positive", deck, thresholds.slew_derate));
    EdgeTiming timing;
    timing.path = positive_value(line, fmt::format("{}_path", edge_word(edge)), deck);
    for (std::size_t k = 1; k <= path.stages.size(); ++k) {
        timing.stages.push_back(positive_value(line, stage_name(edge, k), deck));
        timing.slews.push_back(positive_value(line, slew_name(edge, k), deck) / thresholds.slew_derate);
    }
    timing.input_slew = positive_value(line, slew_name(edge, 0), deck) / thresholds.slew_derate;
    return timing;
}

void check_sta_names(const StaValues& values, std::size_t stages, const std::string& log) {
    std::set<std::string> expected;
    for (Edge edge : both_edges) {
        expected.insert(fmt::format("{}_path", edge_word(edge)));
        for (std::size_t k = 1; k <= stages; ++k)
            expected.insert(stage_name(edge, k));
    }
    for (std::size_t k = 1; k <= stages; ++k)
        for (bool rising : {true, false})
            expected.insert(sta_slew_name(k, rising));
    for (const auto& name : expected)
        if (!values.count(name))
            throw Error(fmt::format("{}: sta printed no {}", log, name));
    for (const auto& [name, value] : values)
        if (!expected.count(name))
            throw Error(fmt::format("{}: sta printed {}, which the paths bench does not know", log, name));
}

EdgeTiming sta_timing(const StaValues& values, const std::vector<ChainStage>& stages, Edge edge, double time_unit,
                      const std::string& log) {
    auto read = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end())
            throw Error(fmt::format("{}: sta printed no {}", log, name));
        if (!(found->second > 0))
            throw Error(fmt::format("{}: {} is {:.6g}, not positive", log, name, found->second));
        return found->second * time_unit;
    };
    std::vector<bool> rising = node_rising(stages, edge);
    EdgeTiming timing;
    timing.path = read(fmt::format("{}_path", edge_word(edge)));
    for (std::size_t k = 1; k <= stages.size(); ++k) {
        timing.stages.push_back(read(stage_name(edge, k)));
        timing.slews.push_back(read(sta_slew_name(k, rising[k])));
    }
    return timing;
}

double check_stage_sum(const EdgeTiming& timing, Edge edge, const std::string& where) {
    double sum = 0;
    for (double delay : timing.stages)
        sum += delay;
    double share = (sum - timing.path) / timing.path;
    if (!(std::fabs(share) <= stage_sum_tolerance))
        throw Error(fmt::format("{}: the {} stage delays sum to {:.4f} ps against a path delay of {:.4f} ps, {:+.3f}%, "
                                "beyond the 0.1% of the hand check",
                                where, edge_word(edge), sum * 1e12, timing.path * 1e12, share * 100));
    return share;
}

double error_pct(double sta, double ngspice) {
    if (!(ngspice > 0))
        throw Error(fmt::format("an ngspice time of {:.4g} s leaves no error to compute", ngspice));
    return (sta - ngspice) / ngspice * 100;
}

PathFigures path_figures(const PathTiming& ngspice, const PathTiming& sta) {
    PathFigures figures;
    figures.rise_error_pct = error_pct(sta.rise.path, ngspice.rise.path);
    figures.fall_error_pct = error_pct(sta.fall.path, ngspice.fall.path);

    // Take the edge with the larger error, the rising one on a tie
    bool fall_worse = std::fabs(figures.fall_error_pct) > std::fabs(figures.rise_error_pct);
    figures.worst_edge = fall_worse ? Edge::fall : Edge::rise;
    figures.worst_error_pct = std::fabs(fall_worse ? figures.fall_error_pct : figures.rise_error_pct);
    return figures;
}

BenchFigures bench_figures(const std::vector<PathResult>& results) {
    if (results.empty())
        throw Error("the paths bench has no path to report");

    // Keep the first of equal magnitudes
    BenchFigures figures;
    auto keep = [](WorstError& worst, double pct, const std::string& where) {
        if (worst.where.empty() || std::fabs(pct) > std::fabs(worst.pct))
            worst = {pct, where};
    };
    for (const auto& result : results) {
        for (Edge edge : both_edges) {
            check_counts(result, edge);
            const EdgeTiming& ngspice = result.ngspice.at(edge);
            const EdgeTiming& sta = result.sta.at(edge);
            std::string where = fmt::format("{} {}", result.path.name, edge_word(edge));
            keep(figures.path, error_pct(sta.path, ngspice.path), where + " path");
            for (std::size_t k = 0; k < result.path.stages.size(); ++k) {
                std::string stage = fmt::format("{} stage {} {}", where, k + 1, short_cell_name(result.path.stages[k].cell));
                keep(figures.stage, error_pct(sta.stages[k], ngspice.stages[k]), stage);
                keep(figures.slew, error_pct(sta.slews[k], ngspice.slews[k]), stage + " output slew");
            }
        }
    }
    return figures;
}

std::vector<std::string> figure_lines(const std::vector<PathResult>& results) {
    BenchFigures worst = bench_figures(results);
    std::vector<std::string> lines{
        fmt::format("worst_error_pct = {:.6g}", std::fabs(worst.path.pct)),
        fmt::format("worst_stage_error_pct = {:.6g}", std::fabs(worst.stage.pct)),
        fmt::format("worst_slew_error_pct = {:.6g}", std::fabs(worst.slew.pct)),
    };
    for (const auto& result : results) {
        const std::string& name = result.path.name;
        PathFigures figures = path_figures(result.ngspice, result.sta);
        lines.push_back(fmt::format("{}_rise_error_pct = {:.6g}", name, figures.rise_error_pct));
        lines.push_back(fmt::format("{}_fall_error_pct = {:.6g}", name, figures.fall_error_pct));
        for (Edge edge : both_edges) {
            lines.push_back(fmt::format("{}_{}_ngspice_ps = {:.6g}", name, edge_word(edge), result.ngspice.at(edge).path * 1e12));
            lines.push_back(fmt::format("{}_{}_sta_ps = {:.6g}", name, edge_word(edge), result.sta.at(edge).path * 1e12));
        }
        for (Edge edge : both_edges) {
            const EdgeTiming& ngspice = result.ngspice.at(edge);
            const EdgeTiming& sta = result.sta.at(edge);
            check_counts(result, edge);
            for (std::size_t k = 0; k < result.path.stages.size(); ++k) {
                std::string stage = fmt::format("{}_stage{}_{}_{}", name, k + 1, short_cell_name(result.path.stages[k].cell),
                                                edge_word(edge));
                lines.push_back(fmt::format("{}_error_pct = {:.6g}", stage, error_pct(sta.stages[k], ngspice.stages[k])));
                lines.push_back(fmt::format("{}_slew_error_pct = {:.6g}", stage, error_pct(sta.slews[k], ngspice.slews[k])));
            }
        }
    }
    return lines;
}

}  // namespace jetrim
