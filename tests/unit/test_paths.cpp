// Paths bench

#include "kit/corner.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "paths/bench.hpp"
#include "paths/chain.hpp"
#include "ring/sta.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <iostream>
#include <limits>
#include <regex>
#include <set>
#include <string>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

// A timing of one edge with the given stage delays and slews
EdgeTiming timing(double path, std::vector<double> stages = {}, std::vector<double> slews = {}) {
    EdgeTiming result;
    result.path = path;
    result.stages = std::move(stages);
    result.slews = slews.empty() ? std::vector<double>(result.stages.size(), 1.0) : std::move(slews);
    return result;
}

PathTiming both(EdgeTiming rise, EdgeTiming fall) { return {std::move(rise), std::move(fall)}; }

// The bench's path of that name
TimedPath path_named(const std::string& name) {
    for (const auto& path : timed_paths())
        if (path.name == name)
            return path;
    throw std::runtime_error("no path " + name);
}

// A two-stage path whose ngspice and OpenSTA agree except where the
// arguments say, every delay and slew 100
PathResult two_stage_result(const std::string& name, double path_sta = 200, std::vector<double> stages_sta = {100, 100},
                            std::vector<double> slews_sta = {100, 100}) {
    TimedPath path{name, {driver_stage(), driver_stage()}, light_load, {}};
    PathTiming ngspice = both(timing(200, {100, 100}, {100, 100}), timing(200, {100, 100}, {100, 100}));
    PathTiming sta = both(timing(path_sta, stages_sta, slews_sta), timing(200, {100, 100}, {100, 100}));
    return {path, ngspice, sta};
}

// OpenSTA figures of a path of that many stages, each stage 1 ns, each path
// that many ns, and each node slewing 0.1 ns rising and 0.2 ns falling
StaValues full_sta_values(int stages = 6) {
    StaValues values;
    for (const char* edge : {"rise", "fall"}) {
        values[fmt::format("{}_path", edge)] = stages;
        for (int k = 1; k <= stages; ++k)
            values[fmt::format("{}_stage{}", edge, k)] = 1;
    }
    for (int k = 1; k <= stages; ++k) {
        values[fmt::format("node{}_rising_slew", k)] = 0.1;
        values[fmt::format("node{}_falling_slew", k)] = 0.2;
    }
    return values;
}

// What the test library holds: each input pin's capacitance (least and
// greatest, in pF), each output pin's max_capacitance and one table over
// loads of 0.0005 to 0.15 pF
struct LibraryCase {
    double input_least = 0.0019;
    double input_greatest = 0.0021;
    double max_capacitance = 0.2;
    std::map<std::string, double> max_capacitance_of;
    std::set<std::string> without_capacitance;
    std::set<std::string> without_max_capacitance;
    std::set<std::string> garbled_max_capacitance;
    std::set<std::string> without_tables;
    std::map<std::string, std::string> renamed_output;
    std::set<std::string> left_out;
};

std::string library_text(const LibraryCase& options = {}) {
    std::string text = "library (\"nokit_paths\") {\n  delay_model : \"table_lookup\";\n"
                       "  lu_table_template (\"del_1_2_2\") {\n"
                       "    variable_1 : \"input_net_transition\";\n"
                       "    variable_2 : \"total_output_net_capacitance\";\n"
                       "    index_1(\"1, 2\");\n    index_2(\"1, 2\");\n  }\n";
    std::vector<ChainStage> stages{driver_stage()};
    for (const auto& path : timed_paths()) {
        stages.insert(stages.end(), path.stages.begin(), path.stages.end());
        for (const auto& side : path.sides)
            stages.push_back(side.stage);
    }
    std::set<std::string> written;
    for (const auto& stage : stages) {
        if (options.left_out.count(stage.cell) || !written.insert(stage.cell).second)
            continue;
        text += fmt::format("  cell (\"{}\") {{\n", stage.cell);
        std::vector<std::string> inputs{stage.input};
        inputs.insert(inputs.end(), stage.held_high.begin(), stage.held_high.end());
        for (const auto& input : inputs) {
            text += fmt::format("    pin (\"{}\") {{\n      direction : \"input\";\n", input);
            if (!options.without_capacitance.count(stage.cell))
                text += fmt::format("      rise_capacitance : {};\n      fall_capacitance : {};\n", options.input_greatest,
                                    options.input_least);
            text += "    }\n";
        }
        auto renamed = options.renamed_output.find(stage.cell);
        text += fmt::format("    pin (\"{}\") {{\n      direction : \"output\";\n",
                            renamed == options.renamed_output.end() ? stage.output : renamed->second);
        if (options.garbled_max_capacitance.count(stage.cell)) {
            text += "      max_capacitance : 0.1x;\n";
        } else if (!options.without_max_capacitance.count(stage.cell)) {
            auto limit = options.max_capacitance_of.find(stage.cell);
            text += fmt::format("      max_capacitance : {};\n",
                                limit == options.max_capacitance_of.end() ? options.max_capacitance : limit->second);
        }
        if (options.without_tables.count(stage.cell)) {
            text += "    }\n  }\n";
            continue;
        }
        text += "      timing () {\n";
        text += "        cell_rise (\"del_1_2_2\") {\n          index_1(\"0.01, 1.5\");\n          index_2(\"0.0005, 0.15\");\n";
        text += "          values(\"0.1, 0.2\", \\\n            \"0.3, 0.4\");\n        }\n      }\n    }\n  }\n";
    }
    return text + "}\n";
}

void check_case(const LibraryCase& options, const std::vector<TimedPath>& paths = timed_paths()) {
    liberty::Group library = liberty::parse(library_text(options), "paths.lib");
    check_library(library, paths, 1e-12, "paths.lib");
}

// A results line of a path with every node settled, stage k taking k times
// 10 ps, the path their sum, and node k slewing (k + 2) times 10 ps
ResultLine results_line(const TimedPath& path, double vdd) {
    ResultLine line;
    line.point = 0;
    std::vector<PathNet> nets = path_nets(path);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        std::vector<bool> rising = node_rising(path.stages, edge);
        for (const auto& side : path.sides)
            rising.push_back(side.stage.inverting ? !rising[side.node] : rising[side.node]);
        for (std::size_t k = 0; k < nets.size(); ++k)
            line.values[fmt::format("{}_after_{}", nets[k].name, edge_word(edge))] = rising[k] ? vdd : 0;
        double sum = 0;
        for (std::size_t k = 1; k <= path.stages.size(); ++k) {
            line.values[fmt::format("{}_stage{}", edge_word(edge), k)] = k * 1e-11;
            sum += k * 1e-11;
        }
        line.values[fmt::format("{}_path", edge_word(edge))] = sum;
        for (std::size_t k = 0; k <= path.stages.size(); ++k)
            line.values[fmt::format("{}_slew{}", edge_word(edge), k)] = (k + 2) * 1e-11;
    }
    return line;
}

// Set-ups of every bench cell at a corner with placeholder paths
std::map<std::string, CellSetup> placeholder_setups(const Corner& corner) {
    std::map<std::string, CellSetup> setups;
    std::vector<ChainStage> stages{driver_stage()};
    for (const auto& path : timed_paths()) {
        stages.insert(stages.end(), path.stages.begin(), path.stages.end());
        for (const auto& side : path.sides)
            stages.push_back(side.stage);
    }
    for (const auto& stage : stages) {
        CellSetup setup;
        setup.corner = corner;
        setup.cell = stage.cell;
        setup.header = "header.spice";
        setup.netlist = "cells.spice";
        setup.ports = {stage.input};
        for (const auto& pin : stage.held_high)
            setup.ports.push_back(pin);
        for (const char* rail : {"VGND", "VNB", "VPB", "VPWR"})
            setup.ports.push_back(rail);
        setup.ports.push_back(stage.output);
        setups[stage.cell] = setup;
    }
    return setups;
}

Corner corner_named(const std::string& name) {
    CornerRequest request;
    request.name = name;
    return resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
}

// The inputs of sta/paths.tcl with a time unit of 1 ns and a load unit of 1 pF
StaInputs sta_inputs() {
    StaInputs inputs;
    inputs.liberty = "/cases/paths.lib";
    inputs.verilog = "/cases/fanout.v";
    inputs.module = "paths_fanout";
    inputs.cells = {"sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkinv_2"};
    inputs.time_unit = 1e-9;
    inputs.load_unit = 1e-12;
    return inputs;
}

// ngspice timing of both edges with the given driver output slews
PathTiming input_slews(double rise, double fall) {
    PathTiming timing;
    timing.rise.input_slew = rise;
    timing.fall.input_slew = fall;
    return timing;
}

}  // namespace

TEST(PathsShapes, BenchHoldsTheChainTheFanoutAndTheSmallIntoLargePath) {
    std::vector<TimedPath> paths = timed_paths();
    ASSERT_EQ(paths.size(), 3u);
    EXPECT_EQ(paths[0].name, "chain");
    EXPECT_EQ(paths[0].stages.size(), 6u);
    EXPECT_DOUBLE_EQ(paths[0].load, chain_load);

    // clkbuf_4 drives the timed clkinv_2 and three side clkinv_2, each into the light load
    const TimedPath& fanout = paths[1];
    std::cout << "fanout: " << fanout.stages.size() << " stages, " << fanout.sides.size() << " side loads\n";
    ASSERT_EQ(fanout.stages.size(), 2u);
    EXPECT_EQ(short_cell_name(fanout.stages[0].cell), "clkbuf_4");
    EXPECT_EQ(short_cell_name(fanout.stages[1].cell), "clkinv_2");
    ASSERT_EQ(fanout.sides.size(), 3u);
    for (const auto& side : fanout.sides) {
        EXPECT_EQ(side.node, 1u);
        EXPECT_EQ(short_cell_name(side.stage.cell), "clkinv_2");
        EXPECT_DOUBLE_EQ(side.load, fanout.load);
    }

    // clkinv_2 drives a clkinv_8 with a light load
    const TimedPath& small_large = paths[2];
    ASSERT_EQ(small_large.stages.size(), 2u);
    EXPECT_EQ(short_cell_name(small_large.stages[0].cell), "clkinv_2");
    EXPECT_EQ(short_cell_name(small_large.stages[1].cell), "clkinv_8");
    EXPECT_TRUE(small_large.sides.empty());
    EXPECT_DOUBLE_EQ(small_large.load, light_load);
    EXPECT_LE(light_load, 5e-15);

    // Only the six library cells are used, each once
    std::vector<std::string> cells = bench_cells(paths);
    for (const auto& cell : cells)
        std::cout << cell << "\n";
    EXPECT_EQ(cells.size(), 6u);
    EXPECT_EQ(cells.front(), "sky130_fd_sc_hd__clkinv_2");
}

TEST(PathsShapes, FanoutNetsCarryEveryReceiverAndFixedLoad) {
    std::vector<PathNet> nets = path_nets(path_named("fanout"));
    for (const auto& net : nets)
        std::cout << net.name << ": " << short_cell_name(net.driver.cell) << " " << net.driver.pin << ", "
                  << net.receivers.size() << " receivers, " << net.load * 1e15 << " fF\n";
    ASSERT_EQ(nets.size(), 6u);
    EXPECT_EQ(nets[0].name, "n0");
    EXPECT_EQ(nets[0].receivers.size(), 1u);
    EXPECT_EQ(nets[1].name, "n1");
    EXPECT_EQ(nets[1].driver.pin, "X");
    EXPECT_EQ(nets[1].receivers.size(), 4u);
    EXPECT_DOUBLE_EQ(nets[1].load, 0);
    EXPECT_EQ(nets[2].name, "n2");
    EXPECT_TRUE(nets[2].receivers.empty());
    EXPECT_DOUBLE_EQ(nets[2].load, light_load);
    for (std::size_t j = 0; j < 3; ++j) {
        EXPECT_EQ(nets[3 + j].name, fmt::format("s{}", j + 1));
        EXPECT_EQ(nets[3 + j].driver.pin, "Y");
        EXPECT_DOUBLE_EQ(nets[3 + j].load, light_load);
    }
}

TEST(PathsShapes, SideLoadOnNoStageOutputFails) {
    TimedPath path = path_named("fanout");
    for (std::size_t node : {0u, 3u}) {
        path.sides[1].node = node;
        std::cout << "side load 2 on n" << node << "\n";
        expect_error([&] { path_nets(path); },
                     {fmt::format("path fanout: side load 2 sits on node n{}, which no stage of its 2 drives", node)});
        expect_error([&] { chain_verilog(path, "paths_fanout"); },
                     {fmt::format("path fanout: side load 2 sits on node n{}", node)});
    }
}

TEST(PathsShapes, LoadThatIsNotPositiveFails) {
    TimedPath path = path_named("fanout");
    path.sides[2].load = 0;
    expect_error([&] { path_nets(path); }, {"path fanout: side load 3 has a fixed load of 0 F, not positive"});
    path = path_named("small_large");
    path.load = -1e-15;
    expect_error([&] { path_nets(path); }, {"path small_large: the fixed load -1e-15 F is not positive"});
    path.stages.clear();
    expect_error([&] { path_nets(path); }, {"path small_large has no stage"});
}

TEST(PathsFigures, WorseEdgeIsTakenInBothOrders) {
    // Rising edge worse, by its magnitude though negative
    PathFigures rise_worse = path_figures(both(timing(100), timing(200)), both(timing(92), timing(206)));
    std::cout << "rise -8%, fall +3%: worst " << rise_worse.worst_error_pct << " on " << edge_word(rise_worse.worst_edge) << "\n";
    EXPECT_NEAR(rise_worse.rise_error_pct, -8, 1e-9);
    EXPECT_NEAR(rise_worse.fall_error_pct, 3, 1e-9);
    EXPECT_NEAR(rise_worse.worst_error_pct, 8, 1e-9);
    EXPECT_EQ(rise_worse.worst_edge, Edge::rise);

    // Falling edge worse
    PathFigures fall_worse = path_figures(both(timing(100), timing(200)), both(timing(103), timing(184)));
    std::cout << "rise +3%, fall -8%: worst " << fall_worse.worst_error_pct << " on " << edge_word(fall_worse.worst_edge) << "\n";
    EXPECT_NEAR(fall_worse.worst_error_pct, 8, 1e-9);
    EXPECT_EQ(fall_worse.worst_edge, Edge::fall);
}

TEST(PathsFigures, ErrorJustPastTheBoundIsReportedPastIt) {
    PathFigures past = path_figures(both(timing(100), timing(100)), both(timing(110.01), timing(95)));
    PathFigures inside = path_figures(both(timing(100), timing(100)), both(timing(109.99), timing(95)));
    std::cout << "worst just past: " << past.worst_error_pct << "%, just inside: " << inside.worst_error_pct << "%\n";
    EXPECT_GT(past.worst_error_pct, path_error_bound_pct);
    EXPECT_LE(inside.worst_error_pct, path_error_bound_pct);

    // A negative error past the bound counts by its magnitude
    PathFigures negative = path_figures(both(timing(100), timing(100)), both(timing(95), timing(89.99)));
    std::cout << "fall -10.01%: worst " << negative.worst_error_pct << "%\n";
    EXPECT_GT(negative.worst_error_pct, path_error_bound_pct);
    EXPECT_EQ(negative.worst_edge, Edge::fall);
}

TEST(PathsFigures, WorstPathIsTakenInBothOrders) {
    // The first path -8%, the second +3%, then the other way round
    for (bool first_worse : {true, false}) {
        PathResult eight = two_stage_result("eight", 184);
        PathResult three = two_stage_result("three", 206);
        std::vector<PathResult> results = first_worse ? std::vector<PathResult>{eight, three}
                                                      : std::vector<PathResult>{three, eight};
        BenchFigures figures = bench_figures(results);
        std::cout << "worst " << figures.path.pct << "% at " << figures.path.where << "\n";
        EXPECT_NEAR(figures.path.pct, -8, 1e-9);
        EXPECT_EQ(figures.path.where, "eight rise path");
        EXPECT_EQ(figure_lines(results).front(), "worst_error_pct = 8");
    }

    // A path just past the bound beside one inside it
    std::vector<PathResult> past{two_stage_result("inside", 219.98), two_stage_result("past", 179.98)};
    BenchFigures figures = bench_figures(past);
    std::cout << "worst " << figures.path.pct << "% at " << figures.path.where << "\n";
    EXPECT_GT(std::fabs(figures.path.pct), path_error_bound_pct);
    EXPECT_EQ(figures.path.where, "past rise path");
}

TEST(PathsFigures, WorstStageAndSlewAreTakenInBothOrders) {
    // Stage 1 at -12% and stage 2 at +5%, then stage 1 at +5% and stage 2 at -12%
    BenchFigures first = bench_figures({two_stage_result("fanout", 200, {88, 105}, {95, 112})});
    std::cout << "stage " << first.stage.pct << "% at " << first.stage.where << ", slew " << first.slew.pct << "% at "
              << first.slew.where << "\n";
    EXPECT_NEAR(first.stage.pct, -12, 1e-9);
    EXPECT_EQ(first.stage.where, "fanout rise stage 1 clkinv_2");
    EXPECT_NEAR(first.slew.pct, 12, 1e-9);
    EXPECT_EQ(first.slew.where, "fanout rise stage 2 clkinv_2 output slew");

    BenchFigures second = bench_figures({two_stage_result("fanout", 200, {105, 88}, {112, 95})});
    std::cout << "stage " << second.stage.pct << "% at " << second.stage.where << ", slew " << second.slew.pct
              << "% at " << second.slew.where << "\n";
    EXPECT_NEAR(second.stage.pct, -12, 1e-9);
    EXPECT_EQ(second.stage.where, "fanout rise stage 2 clkinv_2");
    EXPECT_EQ(second.slew.where, "fanout rise stage 1 clkinv_2 output slew");

    // Across paths, in both orders
    for (bool first_worse : {true, false}) {
        PathResult large = two_stage_result("large", 200, {100, 100}, {80, 100});
        PathResult small = two_stage_result("small", 200, {100, 100}, {90, 100});
        std::vector<PathResult> results = first_worse ? std::vector<PathResult>{large, small}
                                                      : std::vector<PathResult>{small, large};
        BenchFigures figures = bench_figures(results);
        std::cout << "slew " << figures.slew.pct << "% at " << figures.slew.where << "\n";
        EXPECT_NEAR(figures.slew.pct, -20, 1e-9);
        EXPECT_EQ(figures.slew.where, "large rise stage 1 clkinv_2 output slew");
        std::vector<std::string> lines = figure_lines(results);
        EXPECT_EQ(lines[2], "worst_slew_error_pct = 20");
    }
}

TEST(PathsFigures, FigureLinesNameEachPathStageEdgeAndSlew) {
    TimedPath chain = path_named("chain");
    std::vector<double> stages{1, 1, 1, 1, 1, 1};
    std::vector<double> slower{1.1, 1, 1, 1, 1, 0.9};
    std::vector<double> slews{2, 2, 2, 2, 2, 2};
    std::vector<double> shorter{2, 1.5, 2, 2, 2, 2};
    PathResult chain_result{chain, both(timing(6e-12, stages, slews), timing(6e-12, stages, slews)),
                            both(timing(6e-12, slower, shorter), timing(6.6e-12, stages, slews))};
    PathResult fanout_result = two_stage_result("fanout", 202);
    fanout_result.path = path_named("fanout");
    auto lines = figure_lines({chain_result, fanout_result});
    for (const auto& line : lines)
        std::cout << line << "\n";
    ASSERT_EQ(lines.size(), 3u + (6u + 24u) + (6u + 8u));
    EXPECT_EQ(lines[0], "worst_error_pct = 10");
    EXPECT_EQ(lines[1], "worst_stage_error_pct = 10");
    EXPECT_EQ(lines[2], "worst_slew_error_pct = 25");
    EXPECT_EQ(lines[3], "chain_rise_error_pct = 0");
    EXPECT_EQ(lines[4], "chain_fall_error_pct = 10");
    EXPECT_EQ(lines[5], "chain_rise_ngspice_ps = 6");
    EXPECT_EQ(lines[8], "chain_fall_sta_ps = 6.6");
    EXPECT_EQ(lines[9], "chain_stage1_clkbuf_4_rise_error_pct = 10");
    EXPECT_EQ(lines[10], "chain_stage1_clkbuf_4_rise_slew_error_pct = 0");
    EXPECT_EQ(lines[12], "chain_stage2_clkinv_2_rise_slew_error_pct = -25");
    EXPECT_EQ(lines[19], "chain_stage6_clkdlybuf4s25_1_rise_error_pct = -10");
    EXPECT_EQ(lines[21], "chain_stage1_clkbuf_4_fall_error_pct = 0");
    EXPECT_EQ(lines[33], "fanout_rise_error_pct = 1");
    EXPECT_EQ(lines[39], "fanout_stage1_clkbuf_4_rise_error_pct = 0");
    EXPECT_EQ(lines[42], "fanout_stage2_clkinv_2_rise_slew_error_pct = 0");

    // Every line reads as one figure, "name = number", as signoff takes it, and no name repeats
    static const std::regex figure(R"([a-z][a-z0-9_]* = -?[0-9.e+-]+)");
    std::set<std::string> names;
    for (const auto& line : lines) {
        EXPECT_TRUE(std::regex_match(line, figure)) << line;
        EXPECT_TRUE(names.insert(line.substr(0, line.find(' '))).second) << line;
    }
}

TEST(PathsFigures, MissingStageDelayOrSlewFails) {
    PathResult short_delays = two_stage_result("fanout");
    short_delays.ngspice.fall.stages.pop_back();
    expect_error([&] { figure_lines({short_delays}); },
                 {"path fanout: 2 stages, 1 ngspice and 2 OpenSTA stage delays on the fall edge"});
    PathResult short_slews = two_stage_result("fanout");
    short_slews.sta.rise.slews.pop_back();
    expect_error([&] { bench_figures({short_slews}); },
                 {"path fanout: 2 stages, 2 ngspice and 1 OpenSTA node slews on the rise edge"});
    expect_error([] { bench_figures({}); }, {"the paths bench has no path to report"});
}

TEST(PathsFigures, NgspiceTimeThatIsNotPositiveFails) {
    PathResult zero = two_stage_result("fanout");
    zero.ngspice.rise.slews[1] = 0;
    expect_error([&] { bench_figures({zero}); }, {"an ngspice time of 0 s leaves no error to compute"});
}

TEST(PathsHandCheck, StageSumWithinAndJustPastTheTolerance) {
    // Stages that add up to 100.09 and 99.91 pass against a 100 ps path
    for (double sum : {100.09, 99.91}) {
        double share = check_stage_sum(timing(100e-12, {50e-12, (sum - 50) * 1e-12}), Edge::rise, "hand.sp");
        std::cout << "sum " << sum << " ps against 100 ps: " << share * 100 << "%\n";
        EXPECT_NEAR(share, (sum - 100) / 100, 1e-12);
    }

    // Just past 0.1% on either side fails and says so
    for (double sum : {100.11, 99.89}) {
        std::cout << "sum " << sum << " ps against 100 ps\n";
        expect_error([&] { check_stage_sum(timing(100e-12, {50e-12, (sum - 50) * 1e-12}), Edge::fall, "hand.sp"); },
                     {"hand.sp: the fall stage delays sum to", "against a path delay of 100.0000 ps",
                      "beyond the 0.1% of the hand check"});
    }
}

TEST(PathsHandCheck, EveryPathIsCheckedAlongItsTimedStages) {
    for (const auto& path : timed_paths()) {
        ResultLine line = results_line(path, 1.8);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            EdgeTiming edge_timing = ngspice_timing(line, path, edge, Thresholds{}, 1.8, "paths.sp");
            double share = check_stage_sum(edge_timing, edge, "paths.sp");
            std::cout << path.name << " " << edge_word(edge) << ": " << edge_timing.stages.size() << " stages, "
                      << share * 100 << "%\n";
            EXPECT_EQ(edge_timing.stages.size(), path.stages.size());
        }

        // The last stage 0.2% of the path too slow fails
        line.values["rise_stage" + std::to_string(path.stages.size())] += 0.002 * line.values["rise_path"];
        EdgeTiming slow = ngspice_timing(line, path, Edge::rise, Thresholds{}, 1.8, "paths.sp");
        expect_error([&] { check_stage_sum(slow, Edge::rise, "paths.sp"); }, {"beyond the 0.1% of the hand check"});
    }
}

TEST(PathsSta, MissingFigureFails) {
    StaValues values = full_sta_values();
    check_sta_names(values, 6, "paths.log");
    for (const auto& name : {"fall_path", "fall_stage6", "rise_stage1", "node1_rising_slew", "node6_falling_slew"}) {
        StaValues missing = values;
        missing.erase(name);
        std::cout << "without " << name << "\n";
        expect_error([&] { check_sta_names(missing, 6, "paths.log"); }, {"paths.log: sta printed no " + std::string(name)});
    }
}

TEST(PathsSta, UnknownFigureFails) {
    for (const auto& name : {"rise_stage7", "node7_rising_slew", "node0_falling_slew"}) {
        StaValues values = full_sta_values();
        values[name] = 1;
        expect_error([&] { check_sta_names(values, 6, "paths.log"); },
                     {fmt::format("paths.log: sta printed {}, which the paths bench does not know", name)});
    }
}

TEST(PathsSta, TimesAreTakenInTheLibraryUnit) {
    StaValues values = full_sta_values();
    EdgeTiming rise = sta_timing(values, chain_stages(), Edge::rise, 1e-9, "paths.log");
    std::cout << "rise path " << rise.path << " s, stage 1 " << rise.stages[0] << " s\n";
    EXPECT_DOUBLE_EQ(rise.path, 6e-9);
    ASSERT_EQ(rise.stages.size(), 6u);
    EXPECT_DOUBLE_EQ(rise.stages[0], 1e-9);

    values["fall_stage3"] = 0;
    expect_error([&] { sta_timing(values, chain_stages(), Edge::fall, 1e-9, "paths.log"); },
                 {"paths.log: fall_stage3 is 0, not positive"});
}

TEST(PathsSta, EachNodeTakesTheSlewOfItsOwnDirection) {
    // Node k rises with k ps and falls with three times that
    StaValues values = full_sta_values();
    for (int k = 1; k <= 6; ++k) {
        values[fmt::format("node{}_rising_slew", k)] = k;
        values[fmt::format("node{}_falling_slew", k)] = 3 * k;
    }
    for (Edge edge : {Edge::rise, Edge::fall}) {
        EdgeTiming timing = sta_timing(values, chain_stages(), edge, 1e-12, "paths.log");
        std::vector<bool> rising = node_rising(chain_stages(), edge);
        ASSERT_EQ(timing.slews.size(), 6u);
        for (std::size_t k = 1; k <= 6; ++k) {
            std::cout << edge_word(edge) << " node " << k << (rising[k] ? " rising " : " falling ") << timing.slews[k - 1]
                      << " s\n";
            EXPECT_DOUBLE_EQ(timing.slews[k - 1], (rising[k] ? 1 : 3) * k * 1e-12);
        }
    }
}

TEST(PathsStaVariables, EachEdgeTakesItsOwnSlewInBothOrders) {
    // The rising slew three times the falling one, then the other way round
    TimedPath path = path_named("fanout");
    for (auto [rise, fall] : std::vector<std::pair<double, double>>{{90e-12, 30e-12}, {30e-12, 90e-12}}) {
        auto variables = paths_sta_variables(path, input_slews(rise, fall), sta_inputs());
        std::cout << "rise " << rise << " s, fall " << fall << " s: jetrim_rise_slew " << variables.at("jetrim_rise_slew")
                  << ", jetrim_fall_slew " << variables.at("jetrim_fall_slew") << "\n";
        EXPECT_DOUBLE_EQ(std::stod(variables.at("jetrim_rise_slew")), rise / 1e-9);
        EXPECT_DOUBLE_EQ(std::stod(variables.at("jetrim_fall_slew")), fall / 1e-9);
    }
}

TEST(PathsStaVariables, LoadsStagesAndEndsFollowThePath) {
    auto fanout = paths_sta_variables(path_named("fanout"), input_slews(1e-11, 2e-11), sta_inputs());
    for (const auto& [name, value] : fanout)
        std::cout << name << " = " << value << "\n";
    EXPECT_EQ(fanout.at("jetrim_loads"), "out 0.005 side1_out 0.005 side2_out 0.005 side3_out 0.005");
    EXPECT_EQ(fanout.at("jetrim_stages"), "stage1 A X stage2 A Y");
    EXPECT_EQ(fanout.at("jetrim_rise_end"), "fall");
    EXPECT_EQ(fanout.at("jetrim_fall_end"), "rise");
    EXPECT_EQ(fanout.at("jetrim_module"), "paths_fanout");
    EXPECT_EQ(fanout.at("jetrim_cells"), "sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkinv_2");
    EXPECT_EQ(fanout.size(), 10u);

    auto chain = paths_sta_variables(path_named("chain"), input_slews(1e-11, 2e-11), sta_inputs());
    EXPECT_EQ(chain.at("jetrim_loads"), "out 0.02");
    EXPECT_EQ(chain.at("jetrim_rise_end"), "rise");
}

TEST(PathsStaVariables, SlewOrUnitThatIsNotPositiveFails) {
    TimedPath path = path_named("small_large");
    expect_error([&] { paths_sta_variables(path, input_slews(1e-11, 0), sta_inputs()); },
                 {"path small_large: the falling input slew is 0, not a positive number"});
    expect_error([&] { paths_sta_variables(path, input_slews(-1e-11, 1e-11), sta_inputs()); },
                 {"path small_large: the rising input slew is -0.01, not a positive number"});
    expect_error([&] { paths_sta_variables(path, input_slews(std::numeric_limits<double>::quiet_NaN(), 1e-11), sta_inputs()); },
                 {"the rising input slew is nan, not a positive number"});
    StaInputs inputs = sta_inputs();
    inputs.time_unit = 0;
    expect_error([&] { paths_sta_variables(path, input_slews(1e-11, 1e-11), inputs); },
                 {"the library's time unit in s is 0, not a positive number"});
    inputs = sta_inputs();
    inputs.load_unit = 0;
    expect_error([&] { paths_sta_variables(path, input_slews(1e-11, 1e-11), inputs); },
                 {"the library's capacitance unit in F is 0, not a positive number"});
}

TEST(PathsStaScript, FanoutCaseGivesEachDelayAndSlewByHand) {
    // Write the fanout path and time it with the case library
    TimedPath path = path_named("fanout");
    RunFolder run("test_paths", "tt_025C_1v80", "fanout_sta", 0);
    fs::create_directories(run.path());
    std::string verilog = fs::absolute("build/runs/test_paths/tt_025C_1v80/fanout.v").string();
    std::ofstream(verilog) << chain_verilog(path, "paths_fanout");
    StaInputs inputs = sta_inputs();
    inputs.liberty = fs::absolute("tests/cases/paths/fanout.lib").string();
    inputs.verilog = verilog;

    // Give the rising edge a third of the falling edge's slew
    auto variables = paths_sta_variables(path, input_slews(0.03e-9, 0.09e-9), inputs);
    std::cout << "sta on sta/paths.tcl in " << run.path() << "\n";
    StaValues values = run_sta(run, "sta/paths.tcl", variables);
    for (const auto& [name, value] : values)
        std::cout << "  " << name << " " << value << "\n";
    check_sta_names(values, 2, run.file("paths.log"));

    // Four clkinv_2 load clkbuf_4 with 0.02 pF and the light load sits on out
    EdgeTiming rise = sta_timing(values, path.stages, Edge::rise, 1e-9, "paths.log");
    EdgeTiming fall = sta_timing(values, path.stages, Edge::fall, 1e-9, "paths.log");
    EXPECT_NEAR(rise.stages[0], 0.15e-9, 1e-15);
    EXPECT_NEAR(rise.stages[1], 0.555e-9, 1e-15);
    EXPECT_NEAR(rise.path, 0.705e-9, 1e-15);
    EXPECT_NEAR(rise.slews[0], 0.05e-9, 1e-15);
    EXPECT_NEAR(rise.slews[1], 0.095e-9, 1e-15);
    EXPECT_NEAR(fall.stages[0], 0.31e-9, 1e-15);
    EXPECT_NEAR(fall.stages[1], 0.365e-9, 1e-15);
    EXPECT_NEAR(fall.path, 0.675e-9, 1e-15);
    EXPECT_NEAR(fall.slews[0], 0.06e-9, 1e-15);
    EXPECT_NEAR(fall.slews[1], 0.075e-9, 1e-15);
}

TEST(PathsNgspice, ResultsGiveEachEdgeAndDivideTheSlewsByTheDerate) {
    Thresholds thresholds;
    thresholds.slew_derate = 0.5;
    TimedPath chain = path_named("chain");
    ResultLine line = results_line(chain, 1.8);
    EdgeTiming fall = ngspice_timing(line, chain, Edge::fall, thresholds, 1.8, "paths.sp");
    std::cout << "fall path " << fall.path << " s, driver output slew " << fall.input_slew << " s\n";
    EXPECT_DOUBLE_EQ(fall.path, 21e-11);
    EXPECT_DOUBLE_EQ(fall.input_slew, 40e-12);
    ASSERT_EQ(fall.stages.size(), 6u);
    EXPECT_DOUBLE_EQ(fall.stages[5], 6e-11);
    ASSERT_EQ(fall.slews.size(), 6u);
    EXPECT_DOUBLE_EQ(fall.slews[0], 60e-12);
    EXPECT_DOUBLE_EQ(fall.slews[5], 160e-12);

    thresholds.slew_derate = 0;
    expect_error([&] { ngspice_timing(line, chain, Edge::fall, thresholds, 1.8, "paths.sp"); },
                 {"paths.sp: slew derate 0 is not positive"});
}

TEST(PathsNgspice, UnsettledNodeFails) {
    TimedPath chain = path_named("chain");
    ResultLine line = results_line(chain, 1.8);

    // n2 falls on the rising edge, so its rail is 0 V; 1% of 1.8 V is 18 mV
    line.values["n2_after_rise"] = 0.0179;
    ngspice_timing(line, chain, Edge::rise, Thresholds{}, 1.8, "paths.sp");
    line.values["n2_after_rise"] = 0.0181;
    expect_error([&] { ngspice_timing(line, chain, Edge::rise, Thresholds{}, 1.8, "paths.sp"); },
                 {"paths.sp: node n2 ends the rise edge at 0.0181 V, not within 1% of 0 V"});
}

TEST(PathsNgspice, UnsettledSideLoadFails) {
    // s2 falls with n2 on the rising edge, and rises on the falling edge
    TimedPath fanout = path_named("fanout");
    ResultLine line = results_line(fanout, 1.8);
    line.values["s2_after_fall"] = 1.7821;
    ngspice_timing(line, fanout, Edge::fall, Thresholds{}, 1.8, "paths.sp");
    line.values["s2_after_fall"] = 1.7819;
    expect_error([&] { ngspice_timing(line, fanout, Edge::fall, Thresholds{}, 1.8, "paths.sp"); },
                 {"paths.sp: node s2 ends the fall edge at 1.782 V, not within 1% of 1.8 V"});
}

TEST(PathsNgspice, NegativeDelayOrSlewAndMissingValueFail) {
    TimedPath chain = path_named("chain");
    ResultLine line = results_line(chain, 1.8);
    line.values["rise_stage4"] = -1e-12;
    expect_error([&] { ngspice_timing(line, chain, Edge::rise, Thresholds{}, 1.8, "paths.sp"); },
                 {"paths.sp: rise_stage4 is -1e-12 s, not positive"});
    line = results_line(chain, 1.8);
    line.values["fall_slew3"] = 0;
    expect_error([&] { ngspice_timing(line, chain, Edge::fall, Thresholds{}, 1.8, "paths.sp"); },
                 {"paths.sp: fall_slew3 is 0 s, not positive"});
    line = results_line(chain, 1.8);
    line.values.erase("rise_slew0");
    expect_error([&] { ngspice_timing(line, chain, Edge::rise, Thresholds{}, 1.8, "paths.sp"); },
                 {"paths.sp: the results line has no rise_slew0"});
}

TEST(PathsChain, NodesAlternateThroughTheInvertingStages) {
    std::vector<bool> rise = node_rising(chain_stages(), Edge::rise);
    std::vector<bool> fall = node_rising(chain_stages(), Edge::fall);
    std::vector<bool> expected{true, true, false, true, false, true, true};
    EXPECT_EQ(rise, expected);
    for (std::size_t k = 0; k < rise.size(); ++k)
        EXPECT_NE(rise[k], fall[k]) << "node " << k;
}

TEST(PathsChain, MeasuresFollowEachNodesEdge) {
    TimedPath chain = path_named("chain");
    auto values = chain_measure_values(chain, Thresholds{}, 1.8);
    std::cout << values.at("measures") << "\n";
    const std::string& measures = values.at("measures");
    EXPECT_NE(measures.find("meas tran rise_stage2 trig v(n1) val=0.9 td=$&t1 rise=1 targ v(n2) val=0.9 td=$&t1 fall=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran fall_stage6 trig v(n5) val=0.9 td=$&t2 fall=1 targ v(n6) val=0.9 td=$&t2 fall=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran rise_path trig v(n0) val=0.9 td=$&t1 rise=1 targ v(n6) val=0.9 td=$&t1 rise=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran rise_slew0 trig v(n0) val=0.36 td=$&t1 rise=1 targ v(n0) val=1.44 td=$&t1 rise=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran fall_slew0 trig v(n0) val=1.44 td=$&t2 fall=1 targ v(n0) val=0.36 td=$&t2 fall=1"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran rise_slew2 trig v(n2) val=1.44 td=$&t1 fall=1 targ v(n2) val=0.36 td=$&t1 fall=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran fall_slew6 trig v(n6) val=1.44 td=$&t2 fall=1 targ v(n6) val=0.36 td=$&t2 fall=1"),
              std::string::npos);
    EXPECT_NE(values.at("settle_checks").find("let settled = settled and (abs(n2_after_rise - 0) lt 0.018)"),
              std::string::npos);
    EXPECT_EQ(values.at("loads"), "cload_n6 n6 0 2e-14");

    // Every measure is read back, and the results line asks for each once
    std::vector<std::string> keys = chain_result_keys(chain);
    EXPECT_EQ(std::set<std::string>(keys.begin(), keys.end()).size(), keys.size());
    for (const auto& key : keys) {
        if (key == "tries" || key == "half")
            continue;
        bool measured = values.at("measured_values").find(key + "=$&" + key) != std::string::npos;
        bool ended = values.at("end_values").find(key + "=$&" + key) != std::string::npos;
        EXPECT_TRUE(measured || ended) << key;
    }
}

TEST(PathsChain, FanoutMeasuresSettleAndLoadTheSideLoads) {
    auto values = chain_measure_values(path_named("fanout"), Thresholds{}, 1.8);
    std::cout << values.at("settle_checks") << "\n" << values.at("loads") << "\n";
    EXPECT_NE(values.at("node_ends").find("meas tran s3_after_fall find v(s3) at=$&tend"), std::string::npos);
    EXPECT_NE(values.at("settle_checks").find("let settled = settled and (abs(s1_after_rise - 0) lt 0.018)"),
              std::string::npos);
    EXPECT_NE(values.at("settle_checks").find("let settled = settled and (abs(s1_after_fall - 1.8) lt 0.018)"),
              std::string::npos);
    EXPECT_EQ(values.at("loads"), "cload_n2 n2 0 5e-15\ncload_s1 s1 0 5e-15\ncload_s2 s2 0 5e-15\ncload_s3 s3 0 5e-15");
    EXPECT_EQ(values.at("measures").find("v(s1)"), std::string::npos);
}

TEST(PathsChain, DeckRendersWithTheCornersRails) {
    Corner corner = corner_named("tt_025C_1v20_vpb1v50");
    std::map<std::string, CellSetup> setups = placeholder_setups(corner);
    std::string deck = render_deck("paths.sp", paths_deck_values(path_named("chain"), setups, corner, Thresholds{}, 0.5e-12));
    std::cout << deck.substr(0, deck.find(".control"));
    EXPECT_NE(deck.find("xdriver in vgnd vnb vpb vpwr n0 sky130_fd_sc_hd__clkinv_2\n"), std::string::npos);
    EXPECT_NE(deck.find("xstage4 n3 high vgnd vnb vpb vpwr n4 sky130_fd_sc_hd__nand2_4\n"), std::string::npos);
    EXPECT_NE(deck.find("xstage6 n5 vgnd vnb vpb vpwr n6 sky130_fd_sc_hd__clkdlybuf4s25_1\n"), std::string::npos);
    EXPECT_NE(deck.find("cload_n6 n6 0 2e-14\n"), std::string::npos);
    EXPECT_NE(deck.find("vvpb vpb 0 1.5\n"), std::string::npos);
    EXPECT_NE(deck.find("vhigh high 0 1.2\n"), std::string::npos);
    EXPECT_NE(deck.find("tran 5e-13 $&tstop 0 5e-13\n"), std::string::npos);
    EXPECT_NE(deck.find("let tend = tstop - 5e-13\n"), std::string::npos);
}

TEST(PathsChain, FanoutDeckHangsTheSideLoadsOnTheFanoutNode) {
    Corner corner = corner_named("tt_025C_0v90");
    std::map<std::string, CellSetup> setups = placeholder_setups(corner);
    std::string deck = render_deck("paths.sp", paths_deck_values(path_named("fanout"), setups, corner, Thresholds{}, 1e-12));
    std::cout << deck.substr(0, deck.find(".control"));
    EXPECT_NE(deck.find("* paths bench path fanout at tt_025C_0v90\n"), std::string::npos);
    EXPECT_NE(deck.find("xstage1 n0 vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__clkbuf_4\n"
                        "xstage2 n1 vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__clkinv_2\n"
                        "xside1 n1 vgnd vnb vpb vpwr s1 sky130_fd_sc_hd__clkinv_2\n"
                        "xside2 n1 vgnd vnb vpb vpwr s2 sky130_fd_sc_hd__clkinv_2\n"
                        "xside3 n1 vgnd vnb vpb vpwr s3 sky130_fd_sc_hd__clkinv_2\n"
                        "cload_n2 n2 0 5e-15\n"),
              std::string::npos);
    EXPECT_NE(deck.find("vvpwr vpwr 0 0.9\n"), std::string::npos);

    // A cell without a set-up fails
    setups.erase("sky130_fd_sc_hd__clkbuf_4");
    expect_error([&] { paths_deck_values(path_named("fanout"), setups, corner, Thresholds{}, 1e-12); },
                 {"the paths deck has no set-up of sky130_fd_sc_hd__clkbuf_4"});
}

TEST(PathsVerilog, ChainIsWrittenWithoutTheDriver) {
    std::string text = chain_verilog(path_named("chain"), "paths_chain");
    std::cout << text;
    EXPECT_EQ(text,
              "// Paths bench path chain, timed from the driver stage's output\n"
              "module paths_chain (in, out);\n"
              "  input in;\n"
              "  output out;\n"
              "  wire n1;\n  wire n2;\n  wire n3;\n  wire n4;\n  wire n5;\n"
              "  sky130_fd_sc_hd__clkbuf_4 stage1 (.A(in), .X(n1));\n"
              "  sky130_fd_sc_hd__clkinv_2 stage2 (.A(n1), .Y(n2));\n"
              "  sky130_fd_sc_hd__clkinv_8 stage3 (.A(n2), .Y(n3));\n"
              "  sky130_fd_sc_hd__nand2_4 stage4 (.A(n3), .B(1'b1), .Y(n4));\n"
              "  sky130_fd_sc_hd__inv_6 stage5 (.A(n4), .Y(n5));\n"
              "  sky130_fd_sc_hd__clkdlybuf4s25_1 stage6 (.A(n5), .X(out));\n"
              "endmodule\n");
}

TEST(PathsVerilog, FanoutSideLoadsDriveTheirOwnPorts) {
    std::string text = chain_verilog(path_named("fanout"), "paths_fanout");
    std::cout << text;
    EXPECT_EQ(text,
              "// Paths bench path fanout, timed from the driver stage's output\n"
              "module paths_fanout (in, out, side1_out, side2_out, side3_out);\n"
              "  input in;\n"
              "  output out;\n"
              "  output side1_out;\n  output side2_out;\n  output side3_out;\n"
              "  wire n1;\n"
              "  sky130_fd_sc_hd__clkbuf_4 stage1 (.A(in), .X(n1));\n"
              "  sky130_fd_sc_hd__clkinv_2 stage2 (.A(n1), .Y(out));\n"
              "  sky130_fd_sc_hd__clkinv_2 side1 (.A(n1), .Y(side1_out));\n"
              "  sky130_fd_sc_hd__clkinv_2 side2 (.A(n1), .Y(side2_out));\n"
              "  sky130_fd_sc_hd__clkinv_2 side3 (.A(n1), .Y(side3_out));\n"
              "endmodule\n");
}

TEST(PathsVerilog, OneStageRunsFromInToOut) {
    std::string text = chain_verilog({"one", {driver_stage()}, light_load, {}}, "one");
    std::cout << text;
    EXPECT_NE(text.find("  sky130_fd_sc_hd__clkinv_2 stage1 (.A(in), .Y(out));\n"), std::string::npos);
    EXPECT_EQ(text.find("wire"), std::string::npos);
    expect_error([] { chain_verilog({"none", {}, light_load, {}}, "none"); }, {"path none has no stage"});
}

TEST(PathsLibrary, EveryCellAndEveryNetsLoadPass) {
    std::cout << "inputs of 1.9 to 2.1 fF, loads index 0.5 to 150 fF, max_capacitance 200 fF\n";
    check_case({});
}

TEST(PathsLibrary, MissingCellFails) {
    LibraryCase options;
    options.left_out = {"sky130_fd_sc_hd__nand2_4"};
    expect_error([&] { check_case(options); }, {"paths.lib: the library has no cell sky130_fd_sc_hd__nand2_4"});
}

TEST(PathsLibrary, MissingPinFails) {
    LibraryCase options;
    options.renamed_output = {{"sky130_fd_sc_hd__clkinv_8", "Z"}};
    expect_error([&] { check_case(options); }, {"paths.lib: cell sky130_fd_sc_hd__clkinv_8 has no pin Y"});
}

TEST(PathsLibrary, MissingCapacitanceFails) {
    LibraryCase options;
    options.without_capacitance = {"sky130_fd_sc_hd__inv_6"};
    expect_error([&] { check_case(options); }, {"paths.lib: cell sky130_fd_sc_hd__inv_6 pin A has no capacitance"});
    options = {};
    options.without_max_capacitance = {"sky130_fd_sc_hd__clkbuf_4"};
    expect_error([&] { check_case(options); }, {"paths.lib: cell sky130_fd_sc_hd__clkbuf_4 pin X has no max_capacitance"});
}

TEST(PathsLibrary, GarbledMaxCapacitanceOrNoTableFails) {
    LibraryCase options;
    options.garbled_max_capacitance = {"sky130_fd_sc_hd__nand2_4"};
    expect_error([&] { check_case(options); }, {"paths.lib:", "0.1x"});
    options = {};
    options.without_tables = {"sky130_fd_sc_hd__clkinv_8"};
    expect_error([&] { check_case(options); },
                 {"paths.lib: cell sky130_fd_sc_hd__clkinv_8 pin Y has no table with a load index"});
}

TEST(PathsLibrary, FanoutJustPastItsDriversMaxCapacitanceFails) {
    // Four inputs of at most 0.0021 pF load clkbuf_4 with 0.0084 pF
    LibraryCase options;
    options.max_capacitance_of = {{"sky130_fd_sc_hd__clkbuf_4", 0.00841}};
    check_case(options);
    options.max_capacitance_of = {{"sky130_fd_sc_hd__clkbuf_4", 0.00839}};
    std::cout << "clkbuf_4 max_capacitance 0.00839 pF\n";
    expect_error([&] { check_case(options); },
                 {"net n1 of path fanout loads clkbuf_4 X with 7.6 to 8.4 fF, beyond its max_capacitance of 8.39 fF"});
}

TEST(PathsLibrary, SideLoadJustPastItsDriversMaxCapacitanceFails) {
    // The light load alone sits on each side clkinv_2 and on the timed one
    LibraryCase options;
    options.max_capacitance_of = {{"sky130_fd_sc_hd__clkinv_2", 0.0211}};
    std::vector<TimedPath> fanout{path_named("fanout")};
    check_case(options, fanout);
    fanout[0].sides[1].load = 21.2e-15;
    expect_error([&] { check_case(options, fanout); },
                 {"net s2 of path fanout loads clkinv_2 Y with 21.2 to 21.2 fF, beyond its max_capacitance of 21.1 fF"});
}

TEST(PathsLibrary, LoadJustOutsideTheLoadIndexFails) {
    // A fixed load just past either end of the index, with max_capacitance above it
    std::vector<TimedPath> paths{path_named("small_large")};
    for (double load : {0.1501e-12, 0.00049e-12}) {
        paths[0].load = load;
        std::cout << "small_large fixed load " << load * 1e15 << " fF\n";
        expect_error([&] { check_case({}, paths); },
                     {"net n2 of path small_large loads clkinv_8 Y with", "outside the load index 0.5 to 150 fF of its cell_rise"});
    }
    paths[0].load = 0.1499e-12;
    check_case({}, paths);

    // A side load's own fixed load
    std::vector<TimedPath> fanout{path_named("fanout")};
    fanout[0].sides[2].load = 0.1501e-12;
    expect_error([&] { check_case({}, fanout); }, {"net s3 of path fanout loads clkinv_2 Y with 150.1 to 150.1 fF, outside"});
}

TEST(PathsUnits, LibraryUnitsAreRead) {
    liberty::HeaderStyle style;
    for (const auto& [unit, seconds] : std::vector<std::pair<std::string, double>>{{"1ns", 1e-9}, {"10ps", 1e-11}, {"1 us", 1e-6}}) {
        style.time_unit = unit;
        std::cout << unit << ": " << liberty::time_unit_seconds(style) << " s\n";
        EXPECT_DOUBLE_EQ(liberty::time_unit_seconds(style), seconds);
    }
    style.capacitive_load_value = 1;
    style.capacitive_load_unit = "pf";
    EXPECT_DOUBLE_EQ(liberty::capacitance_unit_farads(style), 1e-12);
    style.capacitive_load_unit = "ff";
    EXPECT_DOUBLE_EQ(liberty::capacitance_unit_farads(style), 1e-15);
}

TEST(PathsUnits, GarbledUnitsFail) {
    liberty::HeaderStyle style;
    style.time_unit = "1ms";
    expect_error([&] { liberty::time_unit_seconds(style); }, {"time_unit '1ms' is not a number of ps, ns or us"});
    style.time_unit = "ns";
    expect_error([&] { liberty::time_unit_seconds(style); }, {"time_unit 'ns' is not a number of ps, ns or us"});
    style.capacitive_load_value = 1;
    style.capacitive_load_unit = "nf";
    expect_error([&] { liberty::capacitance_unit_farads(style); }, {"capacitive_load_unit (1, nf) is not a number of ff or pf"});
}
