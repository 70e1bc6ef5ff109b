// Two-axis lookup tables

#include "math/table.hpp"

#include "kit/error.hpp"

#include <fmt/format.h>

namespace jetrim {

void check_table(const Table& table) {
    auto check_index = [](const std::vector<double>& index, const char* name) {
        if (index.size() < 2)
            throw Error(fmt::format("table: {} has {} points, at least 2 are needed", name, index.size()));
        for (std::size_t k = 1; k < index.size(); ++k)
            if (!(index[k] > index[k - 1]))
                throw Error(fmt::format("table: {} does not increase at point {}", name, k));
    };
    check_index(table.index_1, "index_1");
    check_index(table.index_2, "index_2");
    if (table.values.size() != table.index_1.size())
        throw Error(fmt::format("table: {} rows for {} index_1 points", table.values.size(), table.index_1.size()));
    for (const auto& row : table.values)
        if (row.size() != table.index_2.size())
            throw Error(fmt::format("table: a row has {} values for {} index_2 points", row.size(), table.index_2.size()));
}

std::size_t interval_of(const std::vector<double>& index, double x) {
    std::size_t k = 0;
    while (k + 2 < index.size() && x > index[k + 1])
        ++k;
    return k;
}

double interpolate(const Table& table, double x, double y) {
    check_table(table);
    std::size_t i = interval_of(table.index_1, x);
    std::size_t j = interval_of(table.index_2, y);

    // Find the weights of the cell
    double u = (x - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
    double v = (y - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);

    const auto& values = table.values;
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] +
           (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1];
}

}  // namespace jetrim
