// Paths bench

#include "kit/corner.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "paths/bench.hpp"
#include "paths/chain.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fmt/format.h>
#include <iostream>
#include <regex>
#include <string>

using namespace jetrim;

namespace {

// A timing whose stages add up to the path
EdgeTiming timing(double path, std::vector<double> stages = {}) {
    EdgeTiming result;
    result.path = path;
    result.stages = std::move(stages);
    return result;
}

// OpenSTA figures of both edges, each stage 1 ns and each path 6 ns
StaValues full_sta_values() {
    StaValues values;
    for (const char* edge : {"rise", "fall"}) {
        values[fmt::format("{}_path", edge)] = 6;
        for (int k = 1; k <= 6; ++k)
            values[fmt::format("{}_stage{}", edge, k)] = 1;
    }
    return values;
}

// A small library with the given cells, each with pin A and an output pin
// whose one table spans loads of 0.0005 to 0.15 pF
std::string library_text(const std::vector<ChainStage>& stages) {
    std::string text = "library (\"nokit_paths\") {\n  delay_model : \"table_lookup\";\n"
                       "  lu_table_template (\"del_1_2_2\") {\n"
                       "    variable_1 : \"input_net_transition\";\n"
                       "    variable_2 : \"total_output_net_capacitance\";\n"
                       "    index_1(\"1, 2\");\n    index_2(\"1, 2\");\n  }\n";
    for (const auto& stage : stages) {
        if (text.find("cell (\"" + stage.cell + "\")") != std::string::npos)
            continue;
        text += fmt::format("  cell (\"{}\") {{\n    pin (\"{}\") {{ direction : \"input\"; }}\n", stage.cell, stage.input);
        text += fmt::format("    pin (\"{}\") {{\n      direction : \"output\";\n      timing () {{\n", stage.output);
        text += "        cell_rise (\"del_1_2_2\") {\n          index_1(\"0.01, 1.5\");\n          index_2(\"0.0005, 0.15\");\n";
        text += "          values(\"0.1, 0.2\", \\\n            \"0.3, 0.4\");\n        }\n      }\n    }\n  }\n";
    }
    return text + "}\n";
}

std::vector<ChainStage> all_stages() {
    std::vector<ChainStage> stages = chain_stages();
    stages.insert(stages.begin(), driver_stage());
    return stages;
}

// A results line of the chain with every node settled, stage k taking k
// times 10 ps, the path 210 ps and the driver output's slew 20 ps
ResultLine results_line(double vdd) {
    ResultLine line;
    line.point = 0;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        std::vector<bool> rising = node_rising(chain_stages(), edge);
        for (std::size_t k = 0; k < rising.size(); ++k)
            line.values[fmt::format("n{}_after_{}", k, edge_word(edge))] = rising[k] ? vdd : 0;
        for (int k = 1; k <= 6; ++k)
            line.values[fmt::format("{}_stage{}", edge_word(edge), k)] = k * 1e-11;
        line.values[fmt::format("{}_path", edge_word(edge))] = 21e-11;
        line.values[fmt::format("{}_slew", edge_word(edge))] = 20e-12;
    }
    return line;
}

}  // namespace

TEST(PathsFigures, WorseEdgeIsTakenInBothOrders) {
    // Rising edge worse, by its magnitude though negative
    PathFigures rise_worse = path_figures(timing(100), timing(200), timing(92), timing(206));
    std::cout << "rise -8%, fall +3%: worst " << rise_worse.worst_error_pct << " on " << edge_word(rise_worse.worst_edge) << "\n";
    EXPECT_NEAR(rise_worse.rise_error_pct, -8, 1e-9);
    EXPECT_NEAR(rise_worse.fall_error_pct, 3, 1e-9);
    EXPECT_NEAR(rise_worse.worst_error_pct, 8, 1e-9);
    EXPECT_EQ(rise_worse.worst_edge, Edge::rise);

    // Falling edge worse
    PathFigures fall_worse = path_figures(timing(100), timing(200), timing(103), timing(184));
    std::cout << "rise +3%, fall -8%: worst " << fall_worse.worst_error_pct << " on " << edge_word(fall_worse.worst_edge) << "\n";
    EXPECT_NEAR(fall_worse.worst_error_pct, 8, 1e-9);
    EXPECT_EQ(fall_worse.worst_edge, Edge::fall);
}

TEST(PathsFigures, ErrorJustPastTheBoundIsReportedPastIt) {
    PathFigures past = path_figures(timing(100), timing(100), timing(110.01), timing(95));
    PathFigures inside = path_figures(timing(100), timing(100), timing(109.99), timing(95));
    std::cout << "worst just past: " << past.worst_error_pct << "%, just inside: " << inside.worst_error_pct << "%\n";
    EXPECT_GT(past.worst_error_pct, path_error_bound_pct);
    EXPECT_LE(inside.worst_error_pct, path_error_bound_pct);

    // A negative error past the bound counts by its magnitude
    PathFigures negative = path_figures(timing(100), timing(100), timing(95), timing(89.99));
    std::cout << "fall -10.01%: worst " << negative.worst_error_pct << "%\n";
    EXPECT_GT(negative.worst_error_pct, path_error_bound_pct);
    EXPECT_EQ(negative.worst_edge, Edge::fall);
}

TEST(PathsFigures, FigureLinesNameEachStageAndEdge) {
    std::vector<double> stages{1, 1, 1, 1, 1, 1};
    std::vector<double> slower{1.1, 1, 1, 1, 1, 0.9};
    auto lines = figure_lines(chain_stages(), timing(6e-12, stages), timing(6e-12, stages), timing(6e-12, slower),
                              timing(6.6e-12, stages));
    for (const auto& line : lines)
        std::cout << line << "\n";
    ASSERT_EQ(lines.size(), 7u + 12u);
    EXPECT_EQ(lines[0], "worst_error_pct = 10");
    EXPECT_EQ(lines[1], "rise_error_pct = 0");
    EXPECT_EQ(lines[2], "fall_error_pct = 10");
    EXPECT_EQ(lines[3], "rise_ngspice_ps = 6");
    EXPECT_EQ(lines[7], "stage1_clkbuf_4_rise_error_pct = 10");
    EXPECT_EQ(lines[12], "stage6_clkdlybuf4s25_1_rise_error_pct = -10");
    EXPECT_EQ(lines[13], "stage1_clkbuf_4_fall_error_pct = 0");

    // Every line reads as one figure, "name = number", as signoff takes it
    static const std::regex figure(R"([a-z][a-z0-9_]* = -?[0-9.e+-]+)");
    for (const auto& line : lines)
        EXPECT_TRUE(std::regex_match(line, figure)) << line;
}

TEST(PathsFigures, MissingStageDelayFails) {
    expect_error([] { figure_lines(chain_stages(), timing(6, {1, 1, 1, 1, 1, 1}), timing(6, {1, 1, 1, 1, 1}),
                                   timing(6, {1, 1, 1, 1, 1, 1}), timing(6, {1, 1, 1, 1, 1, 1})); },
                 {"6 stages, 5 ngspice and 6 OpenSTA stage delays on the fall edge"});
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

TEST(PathsSta, MissingEdgeFails) {
    StaValues values = full_sta_values();
    check_sta_names(values, 6, "paths.log");
    for (const auto& name : {"fall_path", "fall_stage6", "rise_stage1"}) {
        StaValues missing = values;
        missing.erase(name);
        std::cout << "without " << name << "\n";
        expect_error([&] { check_sta_names(missing, 6, "paths.log"); }, {"paths.log: sta printed no " + std::string(name)});
    }
}

TEST(PathsSta, UnknownFigureFails) {
    StaValues values = full_sta_values();
    values["rise_stage7"] = 1;
    expect_error([&] { check_sta_names(values, 6, "paths.log"); },
                 {"paths.log: sta printed rise_stage7, which the paths bench does not know"});
}

TEST(PathsSta, TimesAreTakenInTheLibraryUnit) {
    StaValues values = full_sta_values();
    EdgeTiming rise = sta_timing(values, 6, Edge::rise, 1e-9, "paths.log");
    std::cout << "rise path " << rise.path << " s, stage 1 " << rise.stages[0] << " s\n";
    EXPECT_DOUBLE_EQ(rise.path, 6e-9);
    ASSERT_EQ(rise.stages.size(), 6u);
    EXPECT_DOUBLE_EQ(rise.stages[0], 1e-9);

    values["fall_stage3"] = 0;
    expect_error([&] { sta_timing(values, 6, Edge::fall, 1e-9, "paths.log"); },
                 {"paths.log: fall_stage3 is 0, not positive"});
}

TEST(PathsNgspice, ResultsGiveEachEdgeAndDivideTheSlewByTheDerate) {
    Thresholds thresholds;
    thresholds.slew_derate = 0.5;
    ResultLine line = results_line(1.8);
    EdgeTiming fall = ngspice_timing(line, chain_stages(), Edge::fall, thresholds, 1.8, "paths.sp");
    std::cout << "fall path " << fall.path << " s, slew " << fall.slew << " s\n";
    EXPECT_DOUBLE_EQ(fall.path, 21e-11);
    EXPECT_DOUBLE_EQ(fall.slew, 40e-12);
    ASSERT_EQ(fall.stages.size(), 6u);
    EXPECT_DOUBLE_EQ(fall.stages[5], 6e-11);
}

TEST(PathsNgspice, UnsettledNodeFails) {
    ResultLine line = results_line(1.8);

    // n2 falls on the rising edge, so its rail is 0 V; 1% of 1.8 V is 18 mV
    line.values["n2_after_rise"] = 0.0179;
    ngspice_timing(line, chain_stages(), Edge::rise, Thresholds{}, 1.8, "paths.sp");
    line.values["n2_after_rise"] = 0.0181;
    expect_error([&] { ngspice_timing(line, chain_stages(), Edge::rise, Thresholds{}, 1.8, "paths.sp"); },
                 {"paths.sp: node n2 ends the rise edge at 0.0181 V, not within 1% of 0 V"});
}

TEST(PathsNgspice, NegativeDelayFails) {
    ResultLine line = results_line(1.8);
    line.values["rise_stage4"] = -1e-12;
    expect_error([&] { ngspice_timing(line, chain_stages(), Edge::rise, Thresholds{}, 1.8, "paths.sp"); },
                 {"paths.sp: rise_stage4 is -1e-12 s, not positive"});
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
    auto values = chain_measure_values(chain_stages(), Thresholds{}, 1.8);
    std::cout << values.at("measures") << "\n";
    const std::string& measures = values.at("measures");
    EXPECT_NE(measures.find("meas tran rise_stage2 trig v(n1) val=0.9 td=$&t1 rise=1 targ v(n2) val=0.9 td=$&t1 fall=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran fall_stage6 trig v(n5) val=0.9 td=$&t2 fall=1 targ v(n6) val=0.9 td=$&t2 fall=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran rise_path trig v(n0) val=0.9 td=$&t1 rise=1 targ v(n6) val=0.9 td=$&t1 rise=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran rise_slew trig v(n0) val=0.36 td=$&t1 rise=1 targ v(n0) val=1.44 td=$&t1 rise=1\n"),
              std::string::npos);
    EXPECT_NE(measures.find("meas tran fall_slew trig v(n0) val=1.44 td=$&t2 fall=1 targ v(n0) val=0.36 td=$&t2 fall=1"),
              std::string::npos);
    EXPECT_NE(values.at("settle_checks").find("let settled = settled and (abs(n2_after_rise - 0) lt 0.018)"),
              std::string::npos);
    EXPECT_EQ(values.at("last_node"), "n6");
}

TEST(PathsChain, DeckRendersWithTheCornersRails) {
    // Set up every chain cell at the biased corner with placeholder paths
    CornerRequest request;
    request.name = "tt_025C_1v20_vpb1v50";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    std::map<std::string, CellSetup> setups;
    for (const auto& stage : all_stages()) {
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
    std::string deck = render_deck("paths.sp", paths_deck_values(setups, corner, Thresholds{}, 0.5e-12));
    std::cout << deck.substr(0, deck.find(".control"));
    EXPECT_NE(deck.find("xdriver in vgnd vnb vpb vpwr n0 sky130_fd_sc_hd__clkinv_2\n"), std::string::npos);
    EXPECT_NE(deck.find("xstage4 n3 high vgnd vnb vpb vpwr n4 sky130_fd_sc_hd__nand2_4\n"), std::string::npos);
    EXPECT_NE(deck.find("xstage6 n5 vgnd vnb vpb vpwr n6 sky130_fd_sc_hd__clkdlybuf4s25_1\n"), std::string::npos);
    EXPECT_NE(deck.find("cload n6 0 2e-14\n"), std::string::npos);
    EXPECT_NE(deck.find("vvpb vpb 0 1.5\n"), std::string::npos);
    EXPECT_NE(deck.find("vhigh high 0 1.2\n"), std::string::npos);
    EXPECT_NE(deck.find("tran 5e-13 $&tstop 0 5e-13\n"), std::string::npos);
    EXPECT_NE(deck.find("let tend = tstop - 5e-13\n"), std::string::npos);
}

TEST(PathsVerilog, ChainIsWrittenWithoutTheDriver) {
    std::string text = chain_verilog(chain_stages(), "paths_chain");
    std::cout << text;
    EXPECT_EQ(text,
              "// Paths bench chain, timed from the driver stage's output\n"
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

TEST(PathsVerilog, OneStageRunsFromInToOut) {
    std::string text = chain_verilog({driver_stage()}, "one");
    std::cout << text;
    EXPECT_NE(text.find("  sky130_fd_sc_hd__clkinv_2 stage1 (.A(in), .Y(out));\n"), std::string::npos);
    EXPECT_EQ(text.find("wire"), std::string::npos);
    expect_error([] { chain_verilog({}, "none"); }, {"the chain has no stage"});
}

TEST(PathsLibrary, EveryCellAndTheLoadRangePass) {
    liberty::Group library = liberty::parse(library_text(all_stages()), "paths.lib");
    check_library(library, all_stages(), 0.02, "paths.lib");
    check_library(library, all_stages(), 0.15, "paths.lib");
}

TEST(PathsLibrary, MissingCellFails) {
    std::vector<ChainStage> held = all_stages();
    held.erase(held.begin() + 4);  // nand2_4
    liberty::Group library = liberty::parse(library_text(held), "paths.lib");
    expect_error([&] { check_library(library, all_stages(), 0.02, "paths.lib"); },
                 {"paths.lib: the library has no cell sky130_fd_sc_hd__nand2_4"});
}

TEST(PathsLibrary, MissingPinFails) {
    std::vector<ChainStage> renamed = all_stages();
    renamed[3].output = "Z";  // clkinv_8
    liberty::Group library = liberty::parse(library_text(renamed), "paths.lib");
    expect_error([&] { check_library(library, all_stages(), 0.02, "paths.lib"); },
                 {"paths.lib: cell sky130_fd_sc_hd__clkinv_8 lacks pin A or Y"});
}

TEST(PathsLibrary, LoadJustOutsideTheLastCellsIndexFails) {
    liberty::Group library = liberty::parse(library_text(all_stages()), "paths.lib");
    for (double load : {0.1501, 0.00049}) {
        std::cout << "load " << load << " pF\n";
        expect_error([&] { check_library(library, all_stages(), load, "paths.lib"); },
                     {"lies outside the load index 0.0005 to 0.15 of sky130_fd_sc_hd__clkdlybuf4s25_1 cell_rise"});
    }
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
