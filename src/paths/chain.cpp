// Paths bench chain

#include "paths/chain.hpp"

#include "characterize/arc.hpp"
#include "characterize/context.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"

#include <cmath>
#include <fmt/format.h>
#include <set>

namespace jetrim {

namespace {

const Edge both_edges[] = {Edge::rise, Edge::fall};

std::string node(std::size_t number) { return fmt::format("n{}", number); }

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

std::string end_name(std::size_t number, Edge edge) { return fmt::format("n{}_after_{}", number, edge_word(edge)); }

std::string stage_name(Edge edge, std::size_t number) { return fmt::format("{}_stage{}", edge_word(edge), number); }

double positive_value(const ResultLine& line, const std::string& key, const std::string& deck) {
    double value = line.values.at(key);
    if (!(value > 0))
        throw Error(fmt::format("{}: {} is {:.4g} s, not positive", deck, key, value));
    return value;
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

std::vector<std::string> chain_cells() {
    std::vector<std::string> cells;
    std::set<std::string> seen;
    std::vector<ChainStage> stages = chain_stages();
    stages.insert(stages.begin(), driver_stage());
    for (const auto& stage : stages)
        if (seen.insert(stage.cell).second)
            cells.push_back(stage.cell);
    return cells;
}

void check_library(const liberty::Group& library, const std::vector<ChainStage>& stages, double load,
                   const std::string& path) {
    for (std::size_t k = 0; k < stages.size(); ++k) {
        const ChainStage& stage = stages[k];

        // Find the cell and its pins
        const liberty::Group* cell = nullptr;
        for (const liberty::Group* group : library.children("cell"))
            if (!group->names.empty() && group->names.front() == stage.cell)
                cell = group;
        if (cell == nullptr)
            throw Error(fmt::format("{}: the library has no cell {}", path, stage.cell));
        const liberty::Group* output = nullptr;
        bool has_input = false;
        for (const liberty::Group* pin : cell->children("pin")) {
            if (pin->names.empty())
                continue;
            has_input = has_input || pin->names.front() == stage.input;
            if (pin->names.front() == stage.output)
                output = pin;
        }
        if (!has_input || output == nullptr)
            throw Error(fmt::format("{}: cell {} lacks pin {} or {}", path, stage.cell, stage.input, stage.output));
        if (k + 1 != stages.size())
            continue;

        // Hold the fixed load to the last stage's load index
        int tables = 0;
        for (const liberty::Group* timing : output->children("timing")) {
            for (const auto& table : timing->groups) {
                const liberty::Attribute* index = table.find("index_2");
                if (index == nullptr || index->values.size() != 1)
                    continue;
                std::string where = fmt::format("{}:{}", path, index->line);
                std::vector<double> loads = liberty::number_list(index->values.front(), where);
                ++tables;
                if (loads.empty() || load < loads.front() || load > loads.back())
                    throw Error(fmt::format("{}: the fixed load {:.6g} lies outside the load index {:.6g} to {:.6g} of {} {}",
                                            where, load, loads.empty() ? 0.0 : loads.front(),
                                            loads.empty() ? 0.0 : loads.back(), stage.cell, table.type));
            }
        }
        if (tables == 0)
            throw Error(fmt::format("{}: cell {} pin {} has no table with a load index", path, stage.cell, stage.output));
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

std::string chain_verilog(const std::vector<ChainStage>& stages, const std::string& module) {
    if (stages.empty())
        throw Error("the chain has no stage");
    std::string text = fmt::format("// Paths bench chain, timed from the driver stage's output\nmodule {} (in, out);\n", module);
    text += "  input in;\n  output out;\n";
    for (std::size_t k = 1; k < stages.size(); ++k)
        text += fmt::format("  wire n{};\n", k);

    // Connect each stage to the nets on either side
    for (std::size_t k = 0; k < stages.size(); ++k) {
        const ChainStage& stage = stages[k];
        std::string from = k == 0 ? "in" : fmt::format("n{}", k);
        std::string to = k + 1 == stages.size() ? "out" : fmt::format("n{}", k + 1);
        std::string pins = fmt::format(".{}({})", stage.input, from);
        for (const auto& pin : stage.held_high)
            pins += fmt::format(", .{}(1'b1)", pin);
        pins += fmt::format(", .{}({})", stage.output, to);
        text += fmt::format("  {} stage{} ({});\n", stage.cell, k + 1, pins);
    }
    return text + "endmodule\n";
}

std::map<std::string, std::string> chain_measure_values(const std::vector<ChainStage>& stages,
                                                        const Thresholds& thresholds, double vdd) {
    std::size_t last = stages.size();
    std::string node_ends, settle_checks, end_values, measures, measured_values;

    // Read every node at the end of each edge and check it against its rail
    for (Edge edge : both_edges) {
        std::vector<bool> rising = node_rising(stages, edge);
        for (std::size_t k = 0; k <= last; ++k) {
            std::string name = end_name(k, edge);
            node_ends += fmt::format("  meas tran {} find v({}) at={}\n", name, node(k), edge == Edge::rise ? "$&t2" : "$&tend");
            settle_checks += fmt::format("  let settled = settled and (abs({} - {}) lt {})\n", name,
                                         spice_number(rising[k] ? vdd : 0.0), spice_number(settle_fraction * vdd));
            end_values += fmt::format("{}{}=$&{}", end_values.empty() ? "" : " ", name, name);
        }
    }

    // Measure each stage, the whole path and the driver output's slew
    for (Edge edge : both_edges) {
        std::vector<bool> rising = node_rising(stages, edge);
        for (std::size_t k = 1; k <= last; ++k) {
            std::string name = stage_name(edge, k);
            measures += measure_line(name, k - 1, rising[k - 1], k, rising[k], edge, thresholds, vdd) + "\n";
            measured_values += fmt::format("{}{}=$&{}", measured_values.empty() ? "" : " ", name, name);
        }
        std::string path = fmt::format("{}_path", edge_word(edge));
        measures += measure_line(path, 0, rising[0], last, rising[last], edge, thresholds, vdd) + "\n";

        std::string slew = fmt::format("{}_slew", edge_word(edge));
        double lower = (rising[0] ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100 * vdd;
        double upper = (rising[0] ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100 * vdd;
        const char* direction = rising[0] ? "rise" : "fall";
        measures += fmt::format("meas tran {} trig v(n0) val={} td={} {}=1 targ v(n0) val={} td={} {}=1\n", slew,
                                spice_number(rising[0] ? lower : upper), window_start(edge), direction,
                                spice_number(rising[0] ? upper : lower), window_start(edge), direction);
        measured_values += fmt::format(" {}=$&{} {}=$&{}", path, path, slew, slew);
    }

    // Drop the last line break of each block, which the deck gives
    for (std::string* block : {&node_ends, &settle_checks, &measures})
        block->pop_back();
    return {{"node_ends", node_ends},
            {"settle_checks", settle_checks},
            {"end_values", end_values},
            {"measures", measures},
            {"measured_values", measured_values},
            {"last_node", node(last)}};
}

std::vector<std::string> chain_result_keys(std::size_t stages) {
    std::vector<std::string> keys{"tries", "half"};
    for (Edge edge : both_edges) {
        for (std::size_t k = 0; k <= stages; ++k)
            keys.push_back(end_name(k, edge));
        for (std::size_t k = 1; k <= stages; ++k)
            keys.push_back(stage_name(edge, k));
        keys.push_back(fmt::format("{}_path", edge_word(edge)));
        keys.push_back(fmt::format("{}_slew", edge_word(edge)));
    }
    return keys;
}

EdgeTiming ngspice_timing(const ResultLine& line, const std::vector<ChainStage>& stages, Edge edge,
                          const Thresholds& thresholds, double vdd, const std::string& deck) {
    // Judge again that every node settled at its rail
    std::vector<bool> rising = node_rising(stages, edge);
    for (std::size_t k = 0; k <= stages.size(); ++k) {
        std::string name = end_name(k, edge);
        double rail = rising[k] ? vdd : 0.0;
        if (!settled(line.values.at(name), rail, vdd))
            throw Error(fmt::format("{}: node {} ends the {} edge at {:.4g} V, not within 1% of {:.4g} V", deck, node(k),
                                    edge_word(edge), line.values.at(name), rail));
    }

    EdgeTiming timing;
    timing.path = positive_value(line, fmt::format("{}_path", edge_word(edge)), deck);
    for (std::size_t k = 1; k <= stages.size(); ++k)
        timing.stages.push_back(positive_value(line, stage_name(edge, k), deck));
    timing.slew = positive_value(line, fmt::format("{}_slew", edge_word(edge)), deck) / thresholds.slew_derate;
    return timing;
}

void check_sta_names(const StaValues& values, std::size_t stages, const std::string& log) {
    std::set<std::string> expected;
    for (Edge edge : both_edges) {
        expected.insert(fmt::format("{}_path", edge_word(edge)));
        for (std::size_t k = 1; k <= stages; ++k)
            expected.insert(stage_name(edge, k));
    }
    for (const auto& name : expected)
        if (!values.count(name))
            throw Error(fmt::format("{}: sta printed no {}", log, name));
    for (const auto& [name, value] : values)
        if (!expected.count(name))
            throw Error(fmt::format("{}: sta printed {}, which the paths bench does not know", log, name));
}

EdgeTiming sta_timing(const StaValues& values, std::size_t stages, Edge edge, double time_unit, const std::string& log) {
    auto read = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end())
            throw Error(fmt::format("{}: sta printed no {}", log, name));
        if (!(found->second > 0))
            throw Error(fmt::format("{}: {} is {:.6g}, not positive", log, name, found->second));
        return found->second * time_unit;
    };
    EdgeTiming timing;
    timing.path = read(fmt::format("{}_path", edge_word(edge)));
    for (std::size_t k = 1; k <= stages; ++k)
        timing.stages.push_back(read(stage_name(edge, k)));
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
        throw Error(fmt::format("an ngspice delay of {:.4g} s leaves no error to compute", ngspice));
    return (sta - ngspice) / ngspice * 100;
}

PathFigures path_figures(const EdgeTiming& ngspice_rise, const EdgeTiming& ngspice_fall, const EdgeTiming& sta_rise,
                         const EdgeTiming& sta_fall) {
    PathFigures figures;
    figures.rise_error_pct = error_pct(sta_rise.path, ngspice_rise.path);
    figures.fall_error_pct = error_pct(sta_fall.path, ngspice_fall.path);

    // Take the edge with the larger error, the rising one on a tie
    bool fall_worse = std::fabs(figures.fall_error_pct) > std::fabs(figures.rise_error_pct);
    figures.worst_edge = fall_worse ? Edge::fall : Edge::rise;
    figures.worst_error_pct = std::fabs(fall_worse ? figures.fall_error_pct : figures.rise_error_pct);
    return figures;
}

std::vector<std::string> figure_lines(const std::vector<ChainStage>& stages, const EdgeTiming& ngspice_rise,
                                      const EdgeTiming& ngspice_fall, const EdgeTiming& sta_rise,
                                      const EdgeTiming& sta_fall) {
    PathFigures figures = path_figures(ngspice_rise, ngspice_fall, sta_rise, sta_fall);
    std::vector<std::string> lines{
        fmt::format("worst_error_pct = {:.6g}", figures.worst_error_pct),
        fmt::format("rise_error_pct = {:.6g}", figures.rise_error_pct),
        fmt::format("fall_error_pct = {:.6g}", figures.fall_error_pct),
        fmt::format("rise_ngspice_ps = {:.6g}", ngspice_rise.path * 1e12),
        fmt::format("rise_sta_ps = {:.6g}", sta_rise.path * 1e12),
        fmt::format("fall_ngspice_ps = {:.6g}", ngspice_fall.path * 1e12),
        fmt::format("fall_sta_ps = {:.6g}", sta_fall.path * 1e12),
    };
    for (Edge edge : both_edges) {
        const EdgeTiming& ngspice = edge == Edge::rise ? ngspice_rise : ngspice_fall;
        const EdgeTiming& sta = edge == Edge::rise ? sta_rise : sta_fall;
        if (ngspice.stages.size() != stages.size() || sta.stages.size() != stages.size())
            throw Error(fmt::format("{} stages, {} ngspice and {} OpenSTA stage delays on the {} edge", stages.size(),
                                    ngspice.stages.size(), sta.stages.size(), edge_word(edge)));
        for (std::size_t k = 0; k < stages.size(); ++k)
            lines.push_back(fmt::format("stage{}_{}_{}_error_pct = {:.6g}", k + 1, short_cell_name(stages[k].cell),
                                        edge_word(edge), error_pct(sta.stages[k], ngspice.stages[k])));
    }
    return lines;
}

}  // namespace jetrim
