// Liberty cell from measurements
#pragma once

#include "characterize/cell.hpp"
#include "characterize/context.hpp"
#include "liberty/writer.hpp"

#include <vector>

namespace jetrim {

// Scale a table of seconds over seconds and farads to ns over ns and pF.
Table liberty_table(const Table& table);

// Build the Liberty cell of the written arcs, written[k] telling whether arc
// k of the result is written. Each input's capacitance is the mean of its
// rise and fall capacitance. An output's max_capacitance is the least last
// load index over its written arcs, or 0 when none is written. An input
// without a measured capacitance or an output without a function fails.
liberty::Cell liberty_cell_of(const CellSetup& setup, double area, const CellResult& result,
                              const std::vector<bool>& written, double max_transition);

}  // namespace jetrim
