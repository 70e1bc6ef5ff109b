// Liberty curves tests

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "liberty/curves.hpp"
#include "liberty/reader.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <array>
#include <iostream>
#include <string>
#include <vector>

using namespace jetrim;
using namespace jetrim::liberty;

namespace {

std::string case_path(const std::string& name) { return std::string(JETRIM_SOURCE_DIR) + "/tests/cases/liberty/" + name; }

// The arcs of the hand-written nand2 of a case library
std::vector<TimingArc> case_arcs(const std::string& name) {
    Group library = read_file(case_path(name));
    return timing_arcs(library, find_cell(library, "nokit__nand2_1", name), name);
}

// A text with its first `from` replaced
std::string replaced(std::string text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    return text;
}

// The arcs of the hand-written nand2 after one edit of its text
std::vector<TimingArc> edited_arcs(const std::string& from, const std::string& to) {
    Group library = parse(replaced(read_text(case_path("curves.lib")), from, to), "edited.lib");
    return timing_arcs(library, find_cell(library, "nokit__nand2_1", "edited.lib"), "edited.lib");
}

// The A to Y cell_rise table of curves.lib, whose other three tables follow
// from it
//
//            0.01 pF  0.02 pF  0.05 pF  0.1 pF
//   0.1 ns     0.10     0.14     0.25    0.42
//   0.3 ns     0.15     0.20     0.33    0.52
//   1.0 ns     0.30     0.37     0.55    0.80
//
// cell_fall is 0.5 cell_rise + 0.02, rise_transition 2 cell_rise and
// fall_transition 1.5 cell_rise + 0.01, and B to Y adds 0.05 to each.
std::array<double, 4> four_of(double rise, double shift) {
    return {rise + shift, 0.5 * rise + 0.02 + shift, 2 * rise + shift, 1.5 * rise + 0.01 + shift};
}

void expect_sample(const Curves& curves, std::size_t slew, std::size_t load, double rise, double shift,
                   const std::string& where) {
    auto expected = four_of(rise, shift);
    std::cout << where << " at " << curves.slews[slew] << " ns and " << curves.loads[load] << " pF:";
    for (std::size_t k = 0; k < 4; ++k) {
        std::cout << " " << curve_tables[k] << " " << curves.values[k][slew][load] << " (by hand " << expected[k]
                  << ")";
        EXPECT_NEAR(curves.values[k][slew][load], expected[k], 1e-12) << where << " " << curve_tables[k];
    }
    std::cout << "\n";
}

}  // namespace

TEST(Curves, ReadsBothArcsWithTheirTables) {
    auto arcs = case_arcs("curves.lib");
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arc_label(arcs[0]), "A to Y");
    EXPECT_EQ(arc_label(arcs[1]), "B to Y");
    EXPECT_EQ(arc_file_name(arcs[1]), "B_to_Y");

    // B to Y reads its index from the template
    EXPECT_EQ(arcs[1].tables[3].index_1, (std::vector<double>{0.1, 0.3, 1.0}));
    EXPECT_EQ(arcs[1].tables[3].index_2, (std::vector<double>{0.01, 0.02, 0.05, 0.1}));
    EXPECT_DOUBLE_EQ(arcs[0].tables[0].values[2][3], 0.80);
    EXPECT_DOUBLE_EQ(arcs[0].tables[3].values[2][3], 1.21);
    EXPECT_DOUBLE_EQ(arcs[1].tables[2].values[0][0], 0.25);
}

TEST(Curves, OffTheGridInBothAxesInTheFirstCell) {
    // At u = 0.25 of 0.1 to 0.3 ns and v = 0.25 of 0.01 to 0.02 pF:
    // 0.75*0.75*0.10 + 0.25*0.75*0.15 + 0.75*0.25*0.14 + 0.25*0.25*0.20 = 0.123125
    auto arcs = case_arcs("curves.lib");
    Curves curves = sample_curves(arcs[0], {0.15}, {0.0125}, "A to Y");
    expect_sample(curves, 0, 0, 0.123125, 0, "A to Y");
    Curves other = sample_curves(arcs[1], {0.15}, {0.0125}, "B to Y");
    expect_sample(other, 0, 0, 0.123125, 0.05, "B to Y");
}

TEST(Curves, OffTheGridInTheLastIntervalOfBothAxes) {
    // At u = 0.25 of 0.3 to 1.0 ns and v = 0.75 of 0.05 to 0.1 pF:
    // 0.75*0.25*0.33 + 0.25*0.25*0.55 + 0.75*0.75*0.52 + 0.25*0.75*0.80 = 0.53875
    auto arcs = case_arcs("curves.lib");
    Curves curves = sample_curves(arcs[0], {0.15, 0.475}, {0.0125, 0.0875}, "A to Y");
    expect_sample(curves, 1, 1, 0.53875, 0, "A to Y");

    // The other pairs of the same samples cross the cells
    // (0.15, 0.0875): 0.75*0.25*0.25 + 0.25*0.25*0.33 + 0.75*0.75*0.42 + 0.25*0.75*0.52 = 0.40125
    // (0.475, 0.0125): 0.75*0.75*0.15 + 0.25*0.75*0.30 + 0.75*0.25*0.20 + 0.25*0.25*0.37 = 0.20125
    expect_sample(curves, 0, 1, 0.40125, 0, "A to Y");
    expect_sample(curves, 1, 0, 0.20125, 0, "A to Y");
}

TEST(Curves, OnTheGridGivesTheTable) {
    auto arcs = case_arcs("curves.lib");
    Curves curves = sample_curves(arcs[0], {0.1, 0.3, 1.0}, {0.01, 0.02, 0.05, 0.1}, "A to Y");
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 4; ++j)
            for (std::size_t k = 0; k < 4; ++k)
                EXPECT_DOUBLE_EQ(curves.values[k][i][j], arcs[0].tables[k].values[i][j]);
}

TEST(Curves, PicosecondsAndFemtofaradsReadAsNanosecondsAndPicofarads) {
    auto ns = case_arcs("curves.lib");
    auto ps = case_arcs("curves_ps.lib");
    ASSERT_EQ(ps.size(), 1u);
    for (std::size_t k = 0; k < 4; ++k) {
        for (std::size_t i = 0; i < 3; ++i)
            EXPECT_NEAR(ps[0].tables[k].index_1[i], ns[0].tables[k].index_1[i], 1e-12);
        for (std::size_t j = 0; j < 4; ++j)
            EXPECT_NEAR(ps[0].tables[k].index_2[j], ns[0].tables[k].index_2[j], 1e-12);
    }
    Curves curves = sample_curves(ps[0], {0.475}, {0.0875}, "A to Y in ps");
    expect_sample(curves, 0, 0, 0.53875, 0, "A to Y in ps");
}

TEST(Curves, DefaultSlewsAreFirstMiddleAndLast) {
    auto arcs = case_arcs("curves.lib");
    EXPECT_EQ(default_slews(arcs[0]), (std::vector<double>{0.1, 0.3, 1.0}));

    // An even axis takes the lower middle point, and two points their mean
    TimingArc even = arcs[0];
    even.tables[0].index_1 = {0.1, 0.2, 0.4, 0.8};
    EXPECT_EQ(default_slews(even), (std::vector<double>{0.1, 0.2, 0.8}));
    TimingArc two = arcs[0];
    two.tables[0].index_1 = {0.1, 0.5};
    EXPECT_EQ(default_slews(two), (std::vector<double>{0.1, 0.3, 0.5}));
}

TEST(Curves, LoadsJoinTheFourTablesAndSpreadBetween) {
    auto arcs = case_arcs("curves.lib");
    EXPECT_EQ(arc_loads(arcs[0], 0), (std::vector<double>{0.01, 0.02, 0.05, 0.1}));
    std::vector<double> spread = arc_loads(arcs[0], 1);
    std::vector<double> expected = {0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1};
    ASSERT_EQ(spread.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(spread[k], expected[k], 1e-15);

    // A load of one table joins whichever table holds it, and a read-back
    // twin of a load is taken as one
    for (std::size_t table : {0u, 3u}) {
        TimingArc arc = arcs[0];
        arc.tables[table].index_2 = {0.01, 0.02 * (1 + 1e-12), 0.03, 0.05, 0.1};
        arc.tables[table].values = {{1, 2, 3, 4, 5}, {1, 2, 3, 4, 5}, {1, 2, 3, 4, 5}};
        EXPECT_EQ(arc_loads(arc, 0).size(), 5u) << "table " << table;

        // Only a load of every table's index is on the grid
        Curves curves = sample_curves(arc, {0.3}, arc_loads(arc, 0), "joined");
        EXPECT_EQ(curves.on_grid, (std::vector<bool>{true, true, false, true, true})) << "table " << table;
    }
    expect_error([&] { arc_loads(arcs[0], -1); }, {"-1 loads between"});
}

TEST(Curves, PointsPastAnAxisFail) {
    auto arcs = case_arcs("curves.lib");

    // A ten-digit read-back of an end passes
    EXPECT_NO_THROW(sample_curves(arcs[0], {1.0 * (1 + 1e-10), 0.1 * (1 - 1e-10)}, {0.1 * (1 + 1e-10)}, "A to Y"));

    expect_error([&] { sample_curves(arcs[0], {1.0 * (1 + 1e-7)}, {0.05}, "A to Y"); },
                 {"A to Y cell_rise: slew 1 ns lies outside its index_1 from 0.1 to 1 ns", "do not extrapolate"});
    expect_error([&] { sample_curves(arcs[0], {0.1 * (1 - 1e-7)}, {0.05}, "A to Y"); },
                 {"slew 0.1 ns lies outside its index_1"});
    expect_error([&] { sample_curves(arcs[0], {0.3}, {0.1 * (1 + 1e-7)}, "A to Y"); },
                 {"load 0.1 pF lies outside its index_2 from 0.01 to 0.1 pF"});
    expect_error([&] { sample_curves(arcs[0], {0.3}, {0.005}, "A to Y"); }, {"load 0.005 pF lies outside"});
    expect_error([&] { sample_curves(arcs[0], {}, {0.05}, "A to Y"); }, {"no slew or no load"});
}

TEST(Curves, WritesOneBlockPerSlew) {
    auto arcs = case_arcs("curves.lib");
    Curves curves = sample_curves(arcs[0], {0.1, 1.0}, {0.01, 0.015}, "A to Y");
    std::string text = curves_text(curves, {"Curves of nokit__nand2_1 A to Y"});
    std::cout << text;
    EXPECT_EQ(text, "# Curves of nokit__nand2_1 A to Y\n"
                    "# slews_ns: 0.1 1\n"
                    "# columns: load_pf cell_rise_ns cell_fall_ns rise_transition_ns fall_transition_ns on_grid\n"
                    "# slew 0.1 ns\n"
                    "0.01 0.1 0.07 0.2 0.16 1\n"
                    "0.015 0.12 0.08 0.24 0.19 0\n"
                    "\n\n"
                    "# slew 1 ns\n"
                    "0.01 0.3 0.17 0.6 0.46 1\n"
                    "0.015 0.335 0.1875 0.67 0.5125 0\n");
}

TEST(Curves, MissingCellFails) {
    Group library = read_file(case_path("curves.lib"));
    EXPECT_EQ(find_cell(library, "nokit__nand2_1", "curves.lib").names.front(), "nokit__nand2_1");

    // A kit cell's short name finds its full name
    std::string kit_cells = std::string(JETRIM_SOURCE_DIR) + "/tests/cases/plots/jetrim_tt_025C_1v80.lib";
    EXPECT_EQ(find_cell(read_file(kit_cells), "clkinv_2", kit_cells).names.front(), "sky130_fd_sc_hd__clkinv_2");
    expect_error([&] { find_cell(library, "nokit__nand3_1", "curves.lib"); },
                 {"curves.lib: the library has no cell nokit__nand3_1"});
}

TEST(Curves, MissingOrGarbledTableFails) {
    expect_error([] { edited_arcs("                fall_transition (\"del_3_4\") {\n                    values(\"0.21",
                                  "                other_table (\"del_3_4\") {\n                    values(\"0.21"); },
                 {"edited.lib: cell nokit__nand2_1 pin Y B to Y fall_transition: 0 tables, not one"});
    expect_error([] { edited_arcs("0.145, 0.17, 0.235", "0.145, 0.17x, 0.235"); },
                 {"edited.lib:", "cell_fall (del_3_4) of cell nokit__nand2_1 values row 2: '0.17x' is not a number"});
    expect_error([] { edited_arcs("\"0.20, 0.25, 0.38, 0.57\", \\", "\"0.20, 0.25, 0.38\", \\"); },
                 {"edited.lib:", "holds 3 values"});
    expect_error([] { edited_arcs("related_pin : \"B\";", ""); }, {"a timing group has no related_pin"});
}

TEST(Curves, OtherVariablesOrUnitsFail) {
    expect_error([] { edited_arcs("variable_1 : \"input_net_transition\";", "variable_1 : \"total_output_net_capacitance\";"); },
                 {"template del_3_4 has variable_1 total_output_net_capacitance, not input_net_transition"});
    expect_error([] { edited_arcs("time_unit : \"1ns\";", "time_unit : \"1fs\";"); },
                 {"edited.lib: time_unit '1fs' is not a number and ps, ns or us"});
    expect_error([] { edited_arcs("time_unit : \"1ns\";", ""); }, {"edited.lib: no time_unit"});
    expect_error([] { edited_arcs("capacitive_load_unit(1, \"pf\");", "capacitive_load_unit(1, \"nf\");"); },
                 {"capacitive_load_unit 'nf' is not ff or pf"});
}

TEST(Curves, MatchingArcOfAnotherLibrary) {
    auto arcs = case_arcs("curves.lib");
    auto ps = case_arcs("curves_ps.lib");
    EXPECT_EQ(&matching_arc(ps, arcs[0], "curves_ps.lib"), &ps[0]);
    expect_error([&] { matching_arc(ps, arcs[1], "curves_ps.lib"); },
                 {"curves_ps.lib: cell nokit__nand2_1 has no arc B to Y"});
}

TEST(Curves, ConditionsMustAgree) {
    Group library = read_file(case_path("curves.lib"));
    Group same = read_file(case_path("curves_ps.lib"));
    EXPECT_NO_THROW(check_same_conditions(library, "curves.lib", same, "curves_ps.lib"));

    // A supply a ten-digit read-back apart passes, one just past it fails in both orders
    auto with_voltage = [&](const std::string& voltage) {
        std::string text = read_text(case_path("curves.lib"));
        return parse(replaced(text, "nom_voltage : 1.8;", "nom_voltage : " + voltage + ";"), "other.lib");
    };
    EXPECT_NO_THROW(check_same_conditions(library, "curves.lib", with_voltage("1.8000000001"), "other.lib"));
    Group higher = with_voltage("1.8000002");
    expect_error([&] { check_same_conditions(library, "curves.lib", higher, "other.lib"); },
                 {"curves.lib has nom_voltage 1.8 and other.lib has 1.8000002", "do not compare"});
    expect_error([&] { check_same_conditions(higher, "other.lib", library, "curves.lib"); },
                 {"other.lib has nom_voltage 1.8000002 and curves.lib has 1.8"});
    Group warm = parse(replaced(read_text(case_path("curves.lib")), "nom_temperature : 25;", "nom_temperature : 26;"),
                       "warm.lib");
    expect_error([&] { check_same_conditions(library, "curves.lib", warm, "warm.lib"); }, {"nom_temperature 25"});
    Group none = parse(replaced(read_text(case_path("curves.lib")), "nom_process : 1;", ""), "none.lib");
    expect_error([&] { check_same_conditions(library, "curves.lib", none, "none.lib"); }, {"none.lib: no nom_process"});
}
