// Two-axis lookup tables
#pragma once

#include <vector>

namespace jetrim {

// A table of values over two increasing indices, values[i][j] at
// (index_1[i], index_2[j]), as Liberty stores an NLDM table.
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

// Check that both indices increase and the values fill the grid.
void check_table(const Table& table);

// Interpolate linearly in both axes, as OpenSTA does between index points.
// Outside the index the end interval is extended.
double interpolate(const Table& table, double x, double y);

// Find the interval [k, k+1] of an increasing index that holds x.
std::size_t interval_of(const std::vector<double>& index, double x);

}  // namespace jetrim
