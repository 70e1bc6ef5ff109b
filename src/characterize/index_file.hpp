// Committed index files
#pragma once

#include "characterize/ranges.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The production step of an arc is its expected output slew over the step
// divisor. It starts at the first value and doubles where a reference misses.
constexpr int first_step_divisor = 20;
constexpr int last_step_divisor = 80;

// The refined index of one arc, slew in ns and load in pF as Liberty writes
// them, with the arc's step divisor. Away from the reference corner, range
// holds the row that chose the last load.
struct ArcIndex {
    std::vector<double> index_1;
    std::vector<double> index_2;
    int step_divisor = first_step_divisor;
    RangeRow range;
};

// Say whether a step divisor is one the doubling can reach.
bool valid_step_divisor(int divisor);

// An index file: one entry per arc, keyed "INPUT OUTPUT".
struct IndexFile {
    std::string command;
    CornerRange range;
    std::map<std::string, ArcIndex> arcs;
};

// Read an index file, failing on a garbled line, an index that does not
// increase, an axis of more than max_axis_points, or a missing or garbled
// range.
IndexFile read_index_file(const std::string& path);

// Write an index file under a temporary name and rename it.
void write_index_file(const std::string& path, const IndexFile& file, const std::string& cell,
                      const std::string& corner);

// Say whether two indices hold the same points and step divisor.
bool same_index(const ArcIndex& a, const ArcIndex& b);

}  // namespace jetrim
