// Left-out arcs against the pending list

#include "characterize/pending.hpp"
#include "kit/error.hpp"

#include <gtest/gtest.h>

using namespace jetrim;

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
