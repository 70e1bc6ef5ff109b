// Truth table and arc tests

#include "characterize/cell.hpp"
#include "characterize/truth.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"
#include "hand_truth.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace jetrim;

namespace {


// Build a one-output table from a rule over the input bits
TruthTable make_table(const std::vector<std::string>& inputs, const std::function<int(std::size_t)>& rule) {
    TruthTable table;
    table.inputs = inputs;
    table.outputs = {"Y"};
    for (std::size_t vector = 0; vector < (std::size_t(1) << inputs.size()); ++vector)
        table.levels.push_back({rule(vector)});
    return table;
}

int bit(std::size_t vector, std::size_t input) { return (vector >> input) & 1; }

std::string strip(const std::string& text) {
    std::string stripped;
    for (char c : text)
        if (c != ' ' && c != '(' && c != ')')
            stripped += c;
    return stripped;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string part;
    std::istringstream input(text);
    while (std::getline(input, part, separator))
        parts.push_back(part);
    return parts;
}

// Evaluate a sum of products such as "(!A&B) | (C)" for one input vector
int evaluate(const std::string& function, const std::vector<std::string>& inputs, std::size_t vector) {
    if (strip(function) == "0")
        return 0;
    if (strip(function) == "1")
        return 1;
    for (const auto& term : split(function, '|')) {
        bool all = true;
        for (std::string literal : split(strip(term), '&')) {
            bool negated = !literal.empty() && literal[0] == '!';
            if (negated)
                literal = literal.substr(1);
            auto found = std::find(inputs.begin(), inputs.end(), literal);
            if (found == inputs.end()) {
                ADD_FAILURE() << "'" << literal << "' is not an input in " << function;
                return -1;
            }
            int level = bit(vector, found - inputs.begin());
            if ((negated ? !level : level) == 0)
                all = false;
        }
        if (all)
            return 1;
    }
    return 0;
}

// Check the function against the table on every vector
void expect_equivalent(const TruthTable& table, const std::string& function) {
    for (std::size_t vector = 0; vector < table.levels.size(); ++vector)
        EXPECT_EQ(evaluate(function, table.inputs, vector), table.levels[vector][0])
            << function << " at vector " << vector;
}

const ArcSpec* find_arc(const std::vector<ArcSpec>& arcs, const std::string& input) {
    for (const auto& arc : arcs)
        if (arc.input == input)
            return &arc;
    return nullptr;
}

}  // namespace

TEST(Truth, InverterFunction) {
    TruthTable table = make_table({"A"}, [](std::size_t k) { return 1 - bit(k, 0); });
    EXPECT_EQ(liberty_function(table, 0), "(!A)");
}

TEST(Truth, InverterArc) {
    TruthTable table = make_table({"A"}, [](std::size_t k) { return 1 - bit(k, 0); });
    auto arcs = find_arcs(table);
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].input, "A");
    EXPECT_EQ(arcs[0].output, "Y");
    EXPECT_EQ(arcs[0].timing_sense, "negative_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_FALSE(arcs[0].states[0].positive);
    EXPECT_TRUE(arcs[0].states[0].levels.empty());
}

TEST(Truth, NandFunctionEvaluates) {
    TruthTable table = make_table({"A", "B"}, [](std::size_t k) { return 1 - (bit(k, 0) & bit(k, 1)); });
    std::string function = liberty_function(table, 0);
    EXPECT_NE(function.find('A'), std::string::npos) << function;
    EXPECT_NE(function.find('B'), std::string::npos) << function;
    expect_equivalent(table, function);
}

TEST(Truth, NandArcs) {
    TruthTable table = make_table({"A", "B"}, [](std::size_t k) { return 1 - (bit(k, 0) & bit(k, 1)); });
    auto arcs = find_arcs(table);
    ASSERT_EQ(arcs.size(), 2u);

    // Check each input with the other held high
    for (const auto& [input, other] : std::vector<std::pair<std::string, std::string>>{{"A", "B"}, {"B", "A"}}) {
        const ArcSpec* arc = find_arc(arcs, input);
        ASSERT_NE(arc, nullptr) << input;
        EXPECT_EQ(arc->output, "Y");
        EXPECT_EQ(arc->timing_sense, "negative_unate") << input;
        ASSERT_EQ(arc->states.size(), 1u) << input;
        EXPECT_FALSE(arc->states[0].positive);
        EXPECT_EQ(arc->states[0].levels, (std::map<std::string, int>{{other, 1}})) << input;
    }
}

TEST(Truth, BufferPositiveUnate) {
    TruthTable table = make_table({"A"}, [](std::size_t k) { return bit(k, 0); });
    expect_equivalent(table, liberty_function(table, 0));
    auto arcs = find_arcs(table);
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].timing_sense, "positive_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_TRUE(arcs[0].states[0].positive);
}

TEST(Truth, XorNonUnate) {
    TruthTable table = make_table({"A", "B"}, [](std::size_t k) { return bit(k, 0) ^ bit(k, 1); });
    expect_equivalent(table, liberty_function(table, 0));
    auto arcs = find_arcs(table);
    ASSERT_EQ(arcs.size(), 2u);
    const ArcSpec* arc = find_arc(arcs, "A");
    ASSERT_NE(arc, nullptr);
    EXPECT_EQ(arc->timing_sense, "non_unate");
    ASSERT_EQ(arc->states.size(), 2u);

    // Expect B low to follow A and B high to invert it
    for (const auto& state : arc->states) {
        ASSERT_EQ(state.levels.count("B"), 1u);
        EXPECT_EQ(state.positive, state.levels.at("B") == 0);
    }
    EXPECT_NE(arc->states[0].levels.at("B"), arc->states[1].levels.at("B"));
}

TEST(Truth, AndOrInvertFunctionEvaluates) {
    // Y = !((A1 & A2) | B1)
    TruthTable table = make_table({"A1", "A2", "B1"},
                                  [](std::size_t k) { return 1 - ((bit(k, 0) & bit(k, 1)) | bit(k, 2)); });
    expect_equivalent(table, liberty_function(table, 0));
}

TEST(Truth, AndOrInvertArcs) {
    TruthTable table = make_table({"A1", "A2", "B1"},
                                  [](std::size_t k) { return 1 - ((bit(k, 0) & bit(k, 1)) | bit(k, 2)); });
    auto arcs = find_arcs(table);
    ASSERT_EQ(arcs.size(), 3u);

    const ArcSpec* a1 = find_arc(arcs, "A1");
    ASSERT_NE(a1, nullptr);
    EXPECT_EQ(a1->timing_sense, "negative_unate");
    ASSERT_EQ(a1->states.size(), 1u);
    EXPECT_EQ(a1->states[0].levels, (std::map<std::string, int>{{"A2", 1}, {"B1", 0}}));

    const ArcSpec* b1 = find_arc(arcs, "B1");
    ASSERT_NE(b1, nullptr);
    EXPECT_EQ(b1->timing_sense, "negative_unate");
    EXPECT_EQ(b1->states.size(), 3u);
}

TEST(Truth, ConstantOutputHasNoArc) {
    TruthTable table = make_table({"A"}, [](std::size_t) { return 1; });
    EXPECT_EQ(liberty_function(table, 0), "1");
    EXPECT_TRUE(find_arcs(table).empty());

    TruthTable low = make_table({"A"}, [](std::size_t) { return 0; });
    EXPECT_EQ(liberty_function(low, 0), "0");
}

TEST(Truth, HandWrittenTablesGiveTheCellsFunctions) {
    struct Case {
        std::string cell;
        std::vector<std::string> inputs;
        std::string function;
    };
    for (const Case& item : {Case{"clkinv_2", {"A"}, "(!A)"}, Case{"clkinv_8", {"A"}, "(!A)"},
                             Case{"inv_6", {"A"}, "(!A)"}, Case{"clkbuf_4", {"A"}, "(A)"},
                             Case{"clkdlybuf4s25_1", {"A"}, "(A)"}, Case{"nand2_4", {"A", "B"}, "(!A) | (!B)"}}) {
        TruthTable table = read_hand_table(item.cell);
        std::string function = liberty_function(table, 0);
        std::cout << item.cell << ": " << function << "\n";
        EXPECT_EQ(table.inputs, item.inputs) << item.cell;
        EXPECT_EQ(function, item.function) << item.cell;
        expect_equivalent(table, function);
    }

    // Check the NAND row by row
    TruthTable nand = read_hand_table("nand2_4");
    EXPECT_EQ(nand.levels, (std::vector<std::vector<int>>{{1}, {1}, {1}, {0}}));
}

TEST(Truth, HandTableOutOfOrderFails) {
    EXPECT_THROW(read_hand_table("swapped_rows"), std::runtime_error);
    EXPECT_THROW(read_hand_table("short_row"), std::runtime_error);
    EXPECT_THROW(read_hand_table("missing_row"), std::runtime_error);
    EXPECT_THROW(read_hand_table("nocell_1"), std::runtime_error);
    std::cout << "rows out of order, a short row, a missing row and a missing file each fail\n";
}

TEST(Truth, LevelBetweenRailsFails) {
    expect_error([] { classify_levels({0.9}, 1.8, "truth.sp vector 1"); }, {"truth.sp vector 1"});
}

TEST(Truth, LevelsNearRailsPass) {
    EXPECT_EQ(classify_levels({0.05 * 1.8, 0.95 * 1.8}, 1.8, "truth.sp vector 0"), (std::vector<int>{0, 1}));
    EXPECT_EQ(classify_levels({0.09 * 1.8, 0.91 * 1.8}, 1.8, "truth.sp vector 0"), (std::vector<int>{0, 1}));
}

TEST(Truth, LevelJustAboveLowLimitFails) {
    expect_error([] { classify_levels({0.11 * 1.8}, 1.8, "truth.sp vector 2"); }, {"truth.sp vector 2"});
}

TEST(Truth, LevelJustBelowHighLimitFails) {
    expect_error([] { classify_levels({0.89 * 1.8}, 1.8, "truth.sp vector 3"); }, {"truth.sp vector 3"});
}

TEST(Truth, InputThatSwitchesNoOutputFails) {
    // Y follows !A whatever B holds, then !B whatever A holds
    TruthTable ignores_b = make_table({"A", "B"}, [](std::size_t k) { return 1 - bit(k, 0); });
    expect_error([&] { cell_arcs("nokit__inv_2", ignores_b); }, {"nokit__inv_2", "input B switches no output"});
    TruthTable ignores_a = make_table({"A", "B"}, [](std::size_t k) { return 1 - bit(k, 1); });
    expect_error([&] { cell_arcs("nokit__inv_2", ignores_a); }, {"nokit__inv_2", "input A switches no output"});
    std::cout << "an input that never matters fails, whichever input it is\n";
}

TEST(Truth, EveryInputWithAnArcPasses) {
    TruthTable nand = make_table({"A", "B"}, [](std::size_t k) { return 1 - (bit(k, 0) & bit(k, 1)); });
    auto arcs = cell_arcs("nokit__nand2_1", nand);
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].input, "A");
    EXPECT_EQ(arcs[1].input, "B");
}

TEST(Truth, CellWithNoArcFails) {
    TruthTable constant = make_table({"A"}, [](std::size_t) { return 1; });
    expect_error([&] { cell_arcs("nokit__tie_1", constant); }, {"nokit__tie_1", "no input switches an output"});
}
