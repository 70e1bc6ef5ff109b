// Index refinement tests

#include "characterize/refine.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>
#include <iostream>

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

TEST(Refine, RespaceKeepsAnAxisThatMissesAlike) {
    std::vector<double> spaced = respace({0, 1, 2, 3}, {0.4, 0.4, 0.4});
    std::cout << "even misses: " << spaced[1] << ", " << spaced[2] << "\n";
    EXPECT_EQ(spaced, (std::vector<double>{0, 1, 2, 3}));
}

TEST(Refine, RespaceMovesPointsTowardTheLargerMissInBothOrders) {
    // Square roots 0.6, 0.3 and 0.3 share the axis's 1.2 in thirds of 0.4
    std::vector<double> first = respace({0, 1, 2, 3}, {0.36, 0.09, 0.09});
    std::vector<double> last = respace({0, 1, 2, 3}, {0.09, 0.09, 0.36});
    std::cout << "larger miss first: " << first[1] << ", " << first[2] << "; last: " << last[1] << ", " << last[2]
              << "\n";
    ASSERT_EQ(first.size(), 4u);
    ASSERT_EQ(last.size(), 4u);
    EXPECT_NEAR(first[1], 0.6667, 1e-12);
    EXPECT_NEAR(first[2], 1.667, 1e-12);
    EXPECT_NEAR(last[1], 1.333, 1e-12);
    EXPECT_NEAR(last[2], 2.333, 1e-12);
}

TEST(Refine, RespaceKeepsTheEndsAndTheCount) {
    std::vector<double> index{0.0005, 0.0017037900, 0.0058057800, 0.0197837000, 0.0674143000, 0.2297190000, 0.7827860000};
    std::vector<double> spaced = respace(index, {0.05, 0.41, 0.62, 0.3, 0.2, 0.1});
    std::cout << "re-spaced:";
    for (double value : spaced)
        std::cout << " " << value;
    std::cout << "\n";
    ASSERT_EQ(spaced.size(), index.size());
    EXPECT_EQ(spaced.front(), index.front());
    EXPECT_EQ(spaced.back(), index.back());
    for (std::size_t k = 1; k < spaced.size(); ++k)
        EXPECT_GT(spaced[k], spaced[k - 1]);
}

TEST(Refine, RespaceCountsAMissUnderTheFloorAsTheFloor) {
    // 0.049 counts as the floor of 0.05, and 0.051 counts as itself
    std::vector<double> index{0, 1, 2, 3};
    std::vector<double> floor = respace(index, {respace_floor, respace_floor, 0.45});
    std::vector<double> under = respace(index, {0.049, 0.049, 0.45});
    std::vector<double> past = respace(index, {0.051, 0.051, 0.45});
    std::cout << "second point at the floor " << floor[1] << ", just under " << under[1] << ", just past " << past[1]
              << "\n";
    EXPECT_EQ(under, floor);
    EXPECT_NE(past, floor);
    EXPECT_NEAR(respaced_miss({0, 0, 0}), respace_floor, 1e-12);
}

TEST(Refine, RespacedMissIsTheSquareOfTheMeanRoot) {
    EXPECT_NEAR(respaced_miss({0.36, 0.09, 0.09}), 0.16, 1e-12);
    EXPECT_NEAR(respaced_miss({0.09, 0.09, 0.36}), 0.16, 1e-12);
}

TEST(Refine, RespaceHelpsOnlyByMoreThanItsGain) {
    // Beside two misses of 0.16, a worst of 0.23 gains 0.048 and one of 0.2355 gains 0.052
    for (bool first : {true, false}) {
        auto with_worst = [&](double worst) {
            return first ? std::vector<double>{worst, 0.16, 0.16} : std::vector<double>{0.16, 0.16, worst};
        };
        double under = 0.23 - respaced_miss(with_worst(0.23));
        double past = 0.2355 - respaced_miss(with_worst(0.2355));
        std::cout << "worst " << (first ? "first" : "last") << ": gains " << under << " and " << past << "\n";
        EXPECT_NEAR(under, 0.048, 0.0005);
        EXPECT_NEAR(past, 0.052, 0.0005);
        EXPECT_FALSE(respace_helps(with_worst(0.23)));
        EXPECT_TRUE(respace_helps(with_worst(0.2355)));
    }

    // Equal misses gain nothing, and misses all under the floor gain nothing
    EXPECT_FALSE(respace_helps({0.4, 0.4, 0.4}));
    EXPECT_FALSE(respace_helps({0.01, 0.02, 0.03}));
}

TEST(Refine, RespaceRefusesGarbledMisses) {
    double nan = std::numeric_limits<double>::quiet_NaN();
    expect_error([] { respace({0, 1, 2, 3}, {0.1, 0.2}); }, {"re-spacing", "4 points need 3 interval misses, not 2"});
    expect_error([] { respace({0, 1, 2}, {0.1, 0.2, 0.3}); }, {"3 points need 2 interval misses, not 3"});
    expect_error([] { respace({1}, {}); }, {"re-spacing", "at least two points, not 1"});
    expect_error([&] { respace({0, 1, 2}, {0.1, nan}); }, {"interval 2", "not a share"});
    expect_error([] { respace({0, 1, 2}, {-0.1, 0.2}); }, {"interval 1", "not a share"});
    expect_error([] { respaced_miss({}); }, {"no interval"});
}

TEST(Refine, CarrierIsTheAxisThatMissesMoreInBothOrders) {
    EXPECT_EQ(carrier_axis(0.33, 0.31), Axis::slew);
    EXPECT_EQ(carrier_axis(0.31, 0.33), Axis::load);
    EXPECT_EQ(carrier_axis(0.3, 0.3), Axis::slew);
}
