// Index refinement tests

#include "characterize/refine.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <string>
#include <utility>
#include <vector>

using namespace jetrim;

namespace {


constexpr double ps = 1e-12;

// Compare within a relative 1e-9, as picosecond values do not hold exactly
void expect_close(double value, double expected) {
    EXPECT_NEAR(value, expected, 1e-9 * std::fabs(expected));
}

using Cells = std::set<std::pair<std::size_t, std::size_t>>;

Cells as_set(const std::vector<std::pair<std::size_t, std::size_t>>& cells) {
    Cells set(cells.begin(), cells.end());
    EXPECT_EQ(set.size(), cells.size()) << "a cell is listed twice";
    return set;
}

}  // namespace

TEST(Refine, FloorRulesSmallValues) {
    // 5% of 20 ps is 1 ps, under the 2 ps floor
    expect_close(allowed_error(20 * ps), 2 * ps);
    expect_close(allowed_error(39 * ps), 2 * ps);
    expect_close(allowed_error(0), 2 * ps);
}

TEST(Refine, FivePercentRulesLargeValues) {
    expect_close(allowed_error(200 * ps), 10 * ps);
    expect_close(allowed_error(41 * ps), 2.05 * ps);
}

TEST(Refine, NegativeValueUsesMagnitude) {
    expect_close(allowed_error(-200 * ps), 10 * ps);
}

TEST(Refine, MissShareOfFloor) {
    expect_close(miss_share(20 * ps, 21 * ps), 0.5);
    expect_close(miss_share(20 * ps, 19 * ps), 0.5);
}

TEST(Refine, MissShareOfFivePercent) {
    expect_close(miss_share(200 * ps, 205 * ps), 0.5);
    expect_close(miss_share(200 * ps, 190 * ps), 1.0);
}

TEST(Refine, SmallValueJustPastHalfFloorInserted) {
    // Half of the 2 ps floor is 1 ps
    EXPECT_TRUE(needs_point(miss_share(20 * ps, 21.02 * ps)));
    EXPECT_TRUE(needs_point(miss_share(20 * ps, 18.98 * ps)));
}

TEST(Refine, SmallValueJustUnderHalfFloorNotInserted) {
    EXPECT_FALSE(needs_point(miss_share(20 * ps, 20.98 * ps)));
    EXPECT_FALSE(needs_point(miss_share(20 * ps, 19.02 * ps)));
}

TEST(Refine, LargeValueJustPastHalfFivePercentInserted) {
    // Half of 5% of 200 ps is 5 ps
    EXPECT_TRUE(needs_point(miss_share(200 * ps, 205.1 * ps)));
    EXPECT_TRUE(needs_point(miss_share(200 * ps, 194.9 * ps)));
}

TEST(Refine, LargeValueJustUnderHalfFivePercentNotInserted) {
    EXPECT_FALSE(needs_point(miss_share(200 * ps, 204.9 * ps)));
    EXPECT_FALSE(needs_point(miss_share(200 * ps, 195.1 * ps)));
}

TEST(Refine, WorstShareLargerSecond) {
    Share worst = worst_share({{"small", 0.3}, {"large", 0.7}});
    EXPECT_EQ(worst.label, "large");
    EXPECT_DOUBLE_EQ(worst.value, 0.7);
}

TEST(Refine, WorstShareLargerFirst) {
    Share worst = worst_share({{"large", 0.7}, {"small", 0.3}});
    EXPECT_EQ(worst.label, "large");
    EXPECT_DOUBLE_EQ(worst.value, 0.7);
}

TEST(Refine, WorstShareOfOne) {
    EXPECT_EQ(worst_share({{"only", 0.1}}).label, "only");
}

TEST(Refine, WorstShareEmptyFails) {
    expect_error([] { worst_share({}); }, {"worst share"});
}

TEST(Refine, WorstShareNotANumberFails) {
    double nan = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { worst_share({{"good", 0.3}, {"centre 1 2", nan}}); }, {"centre 1 2"});
    expect_error([&] { worst_share({{"centre 0 0", nan}, {"good", 0.3}}); }, {"centre 0 0"});
}

TEST(Refine, WorstShareInfiniteFails) {
    double infinite = std::numeric_limits<double>::infinity();
    expect_error([&] { worst_share({{"good", 0.3}, {"centre 2 2", infinite}}); }, {"centre 2 2"});
}

TEST(Refine, InsertPointsKeepsOrder) {
    std::vector<double> index = insert_points({0.01, 0.1, 1.0}, {0.5, 0.05});
    EXPECT_EQ(index, (std::vector<double>{0.01, 0.05, 0.1, 0.5, 1.0}));
}

TEST(Refine, InsertPointsSkipsExisting) {
    std::vector<double> index = insert_points({0.01, 0.1, 1.0}, {0.1, 0.5, 0.5});
    EXPECT_EQ(index, (std::vector<double>{0.01, 0.1, 0.5, 1.0}));
}

TEST(Refine, ChooseLargestMissesFirst) {
    std::vector<double> chosen = choose_insertions(9, {{0.15, 0.6}, {0.35, 2.0}, {0.55, 0.9}, {0.75, 1.4}});
    EXPECT_EQ(chosen, (std::vector<double>{0.35, 0.75, 0.55}));
}

TEST(Refine, ChooseLargestMissesFirstInEitherOrder) {
    EXPECT_EQ(choose_insertions(11, {{0.15, 0.6}, {0.35, 0.9}}), std::vector<double>{0.35});
    EXPECT_EQ(choose_insertions(11, {{0.35, 0.9}, {0.15, 0.6}}), std::vector<double>{0.35});
}

TEST(Refine, AxisOfElevenTakesOne) {
    std::vector<double> chosen = choose_insertions(11, {{0.15, 0.6}, {0.35, 2.0}, {0.55, 0.9}});
    EXPECT_EQ(chosen, std::vector<double>{0.35});
}

TEST(Refine, FullAxisTakesNone) {
    EXPECT_TRUE(choose_insertions(max_axis_points, {{0.15, 0.6}, {0.35, 2.0}}).empty());
}

TEST(Refine, ShortAxisTakesAll) {
    std::vector<double> chosen = choose_insertions(5, {{0.15, 0.6}, {0.35, 2.0}});
    EXPECT_EQ(chosen, (std::vector<double>{0.35, 0.15}));
}

TEST(Refine, ChosenPointsStopAtCap) {
    std::vector<std::pair<double, double>> candidates;
    for (int k = 0; k < 10; ++k)
        candidates.push_back({0.1 * k, 0.6 + 0.1 * k});
    EXPECT_EQ(choose_insertions(4, candidates).size(), max_axis_points - 4);
}

TEST(Refine, CentreCellsSquare) {
    // Both diagonals plus the last row and column leave (0, 1) and (1, 0) out
    Cells expected{{0, 0}, {1, 1}, {2, 2}, {0, 2}, {2, 0}, {2, 1}, {1, 2}};
    EXPECT_EQ(as_set(centre_cells(3, 3)), expected);
}

TEST(Refine, CentreCellsWide) {
    Cells expected{{0, 0}, {0, 1}, {1, 2}, {1, 3}, {2, 4}, {2, 5},
                   {0, 5}, {0, 4}, {2, 1}, {2, 0},
                   {2, 2}, {2, 3}, {1, 5}};
    EXPECT_EQ(as_set(centre_cells(3, 6)), expected);
}

TEST(Refine, CentreCellsTall) {
    Cells wide = as_set(centre_cells(3, 6));
    Cells expected;
    for (const auto& [row, column] : wide)
        expected.insert({column, row});
    EXPECT_EQ(as_set(centre_cells(6, 3)), expected);
}

TEST(Refine, CentreCellsSingle) {
    EXPECT_EQ(as_set(centre_cells(1, 1)), (Cells{{0, 0}}));
    EXPECT_TRUE(centre_cells(0, 3).empty());
}
