// Table interpolation tests

#include "kit/error.hpp"
#include "math/table.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace jetrim;

namespace {


// A 4x4 table with unequal steps. No cell's four corners lie on a plane,
// so a wrong weight or a swapped axis changes the result.
Table uneven_table() {
    Table table;
    table.index_1 = {1, 2, 4, 8};
    table.index_2 = {10, 20, 40, 80};
    table.values = {
        {1, 3, 8, 20},
        {2, 7, 11, 30},
        {5, 9, 20, 41},
        {9, 16, 28, 60},
    };
    return table;
}

}  // namespace

TEST(Interpolate, ExactAtGridPoints) {
    Table table = uneven_table();
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            EXPECT_DOUBLE_EQ(interpolate(table, table.index_1[i], table.index_2[j]), table.values[i][j])
                << "point " << i << ", " << j;
}

TEST(Interpolate, InteriorCellOffGridInBothAxes) {
    // Cell (1, 1) at u = 0.25, v = 0.75:
    // 0.75*0.25*7 + 0.25*0.25*9 + 0.75*0.75*11 + 0.25*0.75*20 = 11.8125
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 2.5, 35), 11.8125);
}

TEST(Interpolate, OnGridLineBetweenPoints) {
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 4, 30), 14.5);
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 3, 20), 8);
}

TEST(Interpolate, LastIntervalOfFirstAxis) {
    // Cell (2, 1) at u = 0.25, v = 0.5:
    // 0.75*0.5*9 + 0.25*0.5*16 + 0.75*0.5*20 + 0.25*0.5*28 = 16.375
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 5, 30), 16.375);
}

TEST(Interpolate, LastIntervalOfSecondAxis) {
    // Cell (1, 2) at u = 0.75, v = 0.25:
    // 0.25*0.75*11 + 0.75*0.75*20 + 0.25*0.25*30 + 0.75*0.25*41 = 22.875
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 3.5, 50), 22.875);
}

TEST(Interpolate, LastIntervalOfBothAxes) {
    // Cell (2, 2) at u = 0.5, v = 0.75:
    // 0.5*0.25*20 + 0.5*0.25*28 + 0.5*0.75*41 + 0.5*0.75*60 = 43.875
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 6, 70), 43.875);
}

TEST(Interpolate, BeyondLastPointExtendsEndInterval) {
    // Cell (2, 2) at u = 1.5, v = 1.5:
    // 0.25*20 - 0.75*28 - 0.75*41 + 2.25*60 = 88.25
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 10, 100), 88.25);
}

TEST(Interpolate, BeyondLastPointOfFirstAxisOnly) {
    // Cell (2, 1) at u = 2, v = 0.5:
    // -0.5*9 + 0.5*16*2 - 0.5*20 + 0.5*28*2 = 29.5
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 12, 30), 29.5);
}

TEST(Interpolate, BelowFirstPointExtendsFirstInterval) {
    // Cell (0, 0) at u = -1, v = -0.5:
    // 2*1.5*1 - 1.5*2 - 1*3 + 0.5*7 = 0.5
    EXPECT_DOUBLE_EQ(interpolate(uneven_table(), 0, 5), 0.5);
}

TEST(Interpolate, IntervalOfIndex) {
    std::vector<double> index{1, 2, 4, 8};
    EXPECT_EQ(interval_of(index, 0.5), 0u);
    EXPECT_EQ(interval_of(index, 1), 0u);
    EXPECT_EQ(interval_of(index, 2), 0u);
    EXPECT_EQ(interval_of(index, 2.001), 1u);
    EXPECT_EQ(interval_of(index, 4.001), 2u);
    EXPECT_EQ(interval_of(index, 8), 2u);
    EXPECT_EQ(interval_of(index, 100), 2u);
}

TEST(Interpolate, GoodTablePassesCheck) {
    EXPECT_NO_THROW(check_table(uneven_table()));
}

TEST(Interpolate, RepeatedIndexPointFails) {
    Table table = uneven_table();
    table.index_1 = {1, 2, 2, 8};
    expect_error([&] { check_table(table); }, {"index_1", "point 2"});
}

TEST(Interpolate, DecreasingIndexFails) {
    Table table = uneven_table();
    table.index_2 = {10, 20, 80, 40};
    expect_error([&] { check_table(table); }, {"index_2", "point 3"});
}

TEST(Interpolate, DecreasingIndexFailsInterpolation) {
    Table table = uneven_table();
    table.index_1 = {1, 4, 2, 8};
    expect_error([&] { interpolate(table, 3, 30); }, {"index_1"});
}

TEST(Interpolate, SinglePointIndexFails) {
    Table table;
    table.index_1 = {1};
    table.index_2 = {10, 20};
    table.values = {{1, 2}};
    expect_error([&] { check_table(table); }, {"index_1"});
}

TEST(Interpolate, ShortRowFails) {
    Table table = uneven_table();
    table.values[2].pop_back();
    expect_error([&] { check_table(table); }, {"row"});
}

TEST(Interpolate, MissingRowFails) {
    Table table = uneven_table();
    table.values.pop_back();
    expect_error([&] { check_table(table); }, {"rows"});
}
