// Left-out arcs and cells against the pending list

#include "characterize/pending.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>
#include <iostream>

using namespace jetrim;

namespace {

const char* inverter_miss = "A to Y misses by 0.67 of the allowed error at the 12-point cap (centre at slew 1 ps, load 1 fF)";
const char* gate_miss_a = "A to Y misses by 0.71 of the allowed error at the 12-point cap (centre at slew 2 ps, load 2 fF)";
const char* gate_miss_b = "B to Y misses by 0.64 of the allowed error at the 12-point cap (centre at slew 3 ps, load 3 fF)";

std::vector<ArcOutcome> gate_arcs(bool a_left_out, bool b_left_out) {
    return {{"A", "Y", a_left_out, a_left_out ? gate_miss_a : ""}, {"B", "Y", b_left_out, b_left_out ? gate_miss_b : ""}};
}

bool holds(const std::vector<std::string>& problems, const std::string& part) {
    for (const auto& problem : problems)
        if (problem.find(part) != std::string::npos)
            return true;
    return false;
}

void show(const std::vector<std::string>& problems) {
    for (const auto& problem : problems)
        std::cout << "  problem: " << problem << "\n";
}

}  // namespace

TEST(Pending, ArcKeyNamesCellCornerAndPins) {
    EXPECT_EQ(arc_key("sky130_fd_sc_hd__clkinv_2", "tt_025C_1v20", "A", "Y"), "arc:sky130_fd_sc_hd__clkinv_2/tt_025C_1v20/A-Y");
}

TEST(Pending, LeftOutArcWithRowPasses) {
    std::map<std::string, bool> arcs{{"arc:c/k/A-Y", true}};
    EXPECT_TRUE(check_pending_arcs(arcs, {"arc:c/k/A-Y"}).empty());
}

TEST(Pending, LeftOutArcWithoutRowFails) {
    std::map<std::string, bool> arcs{{"arc:c/k/A-Y", true}};
    auto problems = check_pending_arcs(arcs, {"arc:c/k/B-Y"});
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("no row"), std::string::npos);
}

TEST(Pending, PassingArcWithRowFails) {
    std::map<std::string, bool> arcs{{"arc:c/k/A-Y", false}};
    auto problems = check_pending_arcs(arcs, {"arc:c/k/A-Y"});
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("remove"), std::string::npos);
}

TEST(Pending, OnlyTheLeftOutOfTwoArcsNeedsARow) {
    std::map<std::string, bool> arcs{{"arc:c/k/A-Y", false}, {"arc:c/k/B-Y", true}};
    EXPECT_TRUE(check_pending_arcs(arcs, {"arc:c/k/B-Y"}).empty());
    EXPECT_EQ(check_pending_arcs(arcs, {"arc:c/k/A-Y"}).size(), 2u);
}

TEST(Pending, ReadsKeysAndSkipsComments) {
    auto keys = read_pending_keys("tests/cases/pending/list.txt");
    ASSERT_EQ(keys.size(), 2u);
    EXPECT_EQ(keys[0], "jetrim:liberty:tt_025C_0v90/present");
    EXPECT_EQ(keys[1], "arc:c/k/A-Y");
}

TEST(Pending, MissingListFails) {
    EXPECT_THROW(read_pending_keys("tests/cases/pending/missing.txt"), Error);
}

TEST(Pending, CellKeyNamesCellAndCorner) {
    EXPECT_EQ(cell_key("sky130_fd_sc_hd__inv_6", "tt_025C_1v80"), "jetrim:liberty:sky130_fd_sc_hd__inv_6/tt_025C_1v80/present");
}

TEST(Pending, GarbledListsFail) {
    struct Case {
        const char* file;
        std::vector<std::string> parts;
    };
    std::vector<Case> cases = {
        {"no_reason.txt", {"line 3", "has no reason"}},
        {"blank_reason.txt", {"line 2", "has no reason"}},
        {"one_space.txt", {"line 2", "two spaces"}},
        {"tab.txt", {"line 2", "two spaces"}},
        {"wrapped.txt", {"line 3", "does not start with a key"}},
        {"no_colon.txt", {"line 2", "does not start with a key"}},
        {"twice.txt", {"line 4", "arc:c/k/A-Y is listed twice"}},
    };
    for (const auto& item : cases) {
        std::cout << "reading garbled list " << item.file << "\n";
        expect_error([&] { read_pending_keys(std::string("tests/cases/pending/") + item.file); }, item.parts);
    }
}

TEST(Pending, OnlyArcLeftOutLeavesTheCell) {
    std::vector<ArcOutcome> arcs{{"A", "Y", true, inverter_miss}};
    std::cout << "inverter with its only arc left out, cell row present\n";
    CellOutcome listed = decide_cell("inv_6", "k", {"Y"}, arcs, {"jetrim:liberty:inv_6/k/present"});
    show(listed.problems);
    EXPECT_TRUE(listed.left_out);
    EXPECT_EQ(listed.written, std::vector<bool>{false});
    EXPECT_NE(listed.reason.find("output Y"), std::string::npos) << listed.reason;
    EXPECT_NE(listed.reason.find("0.67"), std::string::npos) << listed.reason;
    EXPECT_TRUE(listed.problems.empty());

    std::cout << "the same cell with the cell row missing\n";
    CellOutcome unlisted = decide_cell("inv_6", "k", {"Y"}, arcs, {"jetrim:liberty:clkbuf_4/k/present"});
    show(unlisted.problems);
    EXPECT_TRUE(unlisted.left_out);
    ASSERT_EQ(unlisted.problems.size(), 1u);
    EXPECT_TRUE(holds(unlisted.problems, "jetrim:liberty:inv_6/k/present has no row"));
}

TEST(Pending, CellRowOfAnotherCornerDoesNotCount) {
    std::vector<ArcOutcome> arcs{{"A", "Y", true, inverter_miss}};
    std::cout << "left-out cell at corner k with a row for corner j only\n";
    CellOutcome left = decide_cell("inv_6", "k", {"Y"}, arcs, {"jetrim:liberty:inv_6/j/present"});
    show(left.problems);
    EXPECT_EQ(left.problems.size(), 1u);

    std::cout << "written cell at corner k with a row for corner j only\n";
    arcs[0].left_out = false;
    CellOutcome written = decide_cell("inv_6", "k", {"Y"}, arcs, {"jetrim:liberty:inv_6/j/present"});
    show(written.problems);
    EXPECT_FALSE(written.left_out);
    EXPECT_TRUE(written.problems.empty());
}

TEST(Pending, OneOfTwoArcsLeftOutKeepsTheCell) {
    for (bool a_left_out : {true, false}) {
        std::string left_input = a_left_out ? "A" : "B";
        std::string row = "arc:nand2_4/k/" + left_input + "-Y";
        auto arcs = gate_arcs(a_left_out, !a_left_out);
        std::cout << "nand2 with arc " << left_input << " to Y left out, its arc row present\n";
        CellOutcome listed = decide_cell("nand2_4", "k", {"Y"}, arcs, {row});
        show(listed.problems);
        EXPECT_FALSE(listed.left_out);
        EXPECT_EQ(listed.written, (std::vector<bool>{!a_left_out, a_left_out}));
        EXPECT_TRUE(listed.reason.empty());
        EXPECT_TRUE(listed.problems.empty());

        std::cout << "the same cell with the arc row missing\n";
        CellOutcome unlisted = decide_cell("nand2_4", "k", {"Y"}, arcs, {"jetrim:liberty:clkbuf_4/k/present"});
        show(unlisted.problems);
        EXPECT_FALSE(unlisted.left_out);
        ASSERT_EQ(unlisted.problems.size(), 1u);
        EXPECT_TRUE(holds(unlisted.problems, row + " is left out of the library but has no row"));
    }
}

TEST(Pending, BothArcsLeftOutLeaveTheCell) {
    std::cout << "nand2 with both arcs left out, cell row present\n";
    CellOutcome outcome = decide_cell("nand2_4", "k", {"Y"}, gate_arcs(true, true), {"jetrim:liberty:nand2_4/k/present"});
    show(outcome.problems);
    EXPECT_TRUE(outcome.left_out);
    EXPECT_EQ(outcome.written, (std::vector<bool>{false, false}));
    EXPECT_NE(outcome.reason.find("0.71"), std::string::npos) << outcome.reason;
    EXPECT_NE(outcome.reason.find("0.64"), std::string::npos) << outcome.reason;
    EXPECT_TRUE(outcome.problems.empty());
}

TEST(Pending, AnyOutputWithoutWrittenArcLeavesTheCell) {
    for (bool x_left_out : {true, false}) {
        std::vector<ArcOutcome> arcs{{"A", "X", x_left_out, x_left_out ? "A to X misses" : ""},
                                     {"A", "Y", !x_left_out, x_left_out ? "" : "A to Y misses"}};
        std::string bare = x_left_out ? "X" : "Y";
        std::cout << "two-output cell with output " << bare << " left with no arc\n";
        CellOutcome outcome = decide_cell("pair", "k", {"X", "Y"}, arcs, {"jetrim:liberty:pair/k/present"});
        show(outcome.problems);
        EXPECT_TRUE(outcome.left_out);
        EXPECT_EQ(outcome.written, (std::vector<bool>{false, false}));
        EXPECT_NE(outcome.reason.find("output " + bare), std::string::npos) << outcome.reason;
        EXPECT_TRUE(outcome.problems.empty());
    }
}

TEST(Pending, WrittenCellWithCellRowFails) {
    std::cout << "inverter whose arc passes, with its cell row still listed\n";
    CellOutcome outcome =
        decide_cell("inv_6", "k", {"Y"}, {{"A", "Y", false, ""}}, {"jetrim:liberty:inv_6/k/present"});
    show(outcome.problems);
    EXPECT_FALSE(outcome.left_out);
    EXPECT_EQ(outcome.written, std::vector<bool>{true});
    ASSERT_EQ(outcome.problems.size(), 1u);
    EXPECT_TRUE(holds(outcome.problems, "is written but jetrim:liberty:inv_6/k/present still has a row"));
}

TEST(Pending, LeftOutCellWithArcRowFails) {
    std::cout << "inverter left out, with both its cell row and its arc row\n";
    std::vector<ArcOutcome> arcs{{"A", "Y", true, inverter_miss}};
    CellOutcome outcome =
        decide_cell("inv_6", "k", {"Y"}, arcs, {"jetrim:liberty:inv_6/k/present", "arc:inv_6/k/A-Y"});
    show(outcome.problems);
    EXPECT_TRUE(outcome.left_out);
    ASSERT_EQ(outcome.problems.size(), 1u);
    EXPECT_TRUE(holds(outcome.problems, "arc:inv_6/k/A-Y has a row"));

    std::cout << "nand2 left out, with the arc row of B only\n";
    CellOutcome gate = decide_cell("nand2_4", "k", {"Y"}, gate_arcs(true, true),
                                   {"jetrim:liberty:nand2_4/k/present", "arc:nand2_4/k/B-Y"});
    show(gate.problems);
    ASSERT_EQ(gate.problems.size(), 1u);
    EXPECT_TRUE(holds(gate.problems, "arc:nand2_4/k/B-Y has a row"));
}

TEST(Pending, OutputWithoutAnyArcFails) {
    std::cout << "cell whose output Z has no arc at all\n";
    expect_error([] { decide_cell("pair", "k", {"Y", "Z"}, {{"A", "Y", false, ""}}, {}); }, {"pair at k", "output Z has no arc"});
    std::cout << "cell with an arc to an output it does not have\n";
    expect_error([] { decide_cell("pair", "k", {"Y"}, {{"A", "Y", false, ""}, {"A", "Z", false, ""}}, {}); },
                 {"pair at k", "arc A to Z drives no output"});
}
