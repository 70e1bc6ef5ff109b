// Table interpolation tests

#include "characterize/tables.hpp"
#include "kit/error.hpp"
#include "math/table.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <iostream>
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

// A table of the uneven one scaled and shifted. Interpolation commutes with
// this, so its value at any point is scale times the uneven one's plus shift.
Table scaled_table(double scale, double shift) {
    Table table = uneven_table();
    for (auto& row : table.values)
        for (double& value : row)
            value = scale * value + shift;
    return table;
}

// Four tables, each with unequal corners, whose ranges do not overlap, so a
// swapped table shows at any point
struct Scaling {
    double scale, shift;
};
const Scaling scalings[4] = {{1, 0}, {2, 100}, {3, 200}, {0.5, 400}};
const char* table_names[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

ArcTables four_tables() {
    ArcTables tables;
    tables.index_1 = uneven_table().index_1;
    tables.index_2 = uneven_table().index_2;
    tables.cell_rise = scaled_table(scalings[0].scale, scalings[0].shift);
    tables.cell_fall = scaled_table(scalings[1].scale, scalings[1].shift);
    tables.rise_transition = scaled_table(scalings[2].scale, scalings[2].shift);
    tables.fall_transition = scaled_table(scalings[3].scale, scalings[3].shift);
    return tables;
}

// Expect each of the four values to be its table's scaling of the uneven
// table's value
void expect_four(const ArcValues& values, double uneven, const std::string& where) {
    double got[4] = {values.cell_rise, values.cell_fall, values.rise_transition, values.fall_transition};
    std::cout << where << ":";
    for (std::size_t k = 0; k < 4; ++k) {
        double expected = scalings[k].scale * uneven + scalings[k].shift;
        std::cout << " " << table_names[k] << " " << got[k] << " (expected " << expected << ")";
        EXPECT_DOUBLE_EQ(got[k], expected) << where << ", " << table_names[k];
    }
    std::cout << "\n";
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

TEST(Interpolate, AllFourTablesOffGridInBothAxes) {
    // The uneven table's values are worked out in the tests above
    expect_four(interpolate_all(four_tables(), 2.5, 35), 11.8125, "interior cell at (2.5, 35)");
}

TEST(Interpolate, AllFourTablesInTheLastInterval) {
    expect_four(interpolate_all(four_tables(), 5, 30), 16.375, "last slew interval at (5, 30)");
    expect_four(interpolate_all(four_tables(), 3.5, 50), 22.875, "last load interval at (3.5, 50)");
    expect_four(interpolate_all(four_tables(), 6, 70), 43.875, "last interval of both at (6, 70)");
}

TEST(Interpolate, ClampedValuesInsideTheIndexInterpolate) {
    expect_four(clamped_values(four_tables(), 2.5, 35), 11.8125, "clamped, inside at (2.5, 35)");
    expect_four(clamped_values(four_tables(), 6, 70), 43.875, "clamped, last interval at (6, 70)");
}

TEST(Interpolate, ClampedValuesBeyondEachEndTakeTheEdge) {
    // Each point lies off the grid in the other axis, so the edge is interpolated:
    // slew 1 at load 35 is 3 + 0.75 * 5, slew 8 at load 35 is 16 + 0.75 * 12,
    // load 10 at slew 2.5 is 2 + 0.25 * 3, load 80 at slew 2.5 is 30 + 0.25 * 11
    expect_four(clamped_values(four_tables(), 0.5, 35), 6.75, "slew below the first at (0.5, 35)");
    expect_four(clamped_values(four_tables(), 12, 35), 25, "slew past the last at (12, 35)");
    expect_four(clamped_values(four_tables(), 2.5, 5), 2.75, "load below the first at (2.5, 5)");
    expect_four(clamped_values(four_tables(), 2.5, 100), 32.75, "load past the last at (2.5, 100)");

    // Beyond both ends at once the corner is taken
    expect_four(clamped_values(four_tables(), 0.5, 5), 1, "below both at (0.5, 5)");
    expect_four(clamped_values(four_tables(), 12, 100), 60, "past both at (12, 100)");
    expect_four(clamped_values(four_tables(), 0.5, 100), 20, "slew below, load past at (0.5, 100)");
    expect_four(clamped_values(four_tables(), 12, 5), 9, "slew past, load below at (12, 5)");
}

TEST(Interpolate, ClampedValuesDifferFromTheExtendedInterval) {
    // Extending the end interval past the last slew gives 29.5, the edge 16 + 0.5 * 12
    double extended = interpolate(uneven_table(), 12, 30);
    double clamped = clamped_values(four_tables(), 12, 30).cell_rise;
    std::cout << "slew 12, load 30: extended " << extended << ", clamped " << clamped << "\n";
    EXPECT_DOUBLE_EQ(extended, 29.5);
    EXPECT_DOUBLE_EQ(clamped, 22);
}
