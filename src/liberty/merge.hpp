// Liberty merge
#pragma once

#include <string>
#include <vector>

namespace jetrim::liberty {

// Merge Liberty files of one corner into one library. The headers must match
// apart from lu_table_template groups and cells. Templates are joined, and a
// template name used twice must hold the same template. Cells are sorted by
// name and a cell in two files fails. The header comment keeps the lines that
// every file holds, names the merged files and jetrim's version, and gives
// each file's other lines, such as its command, under the names of its cells.
std::string merge_libraries(const std::vector<std::string>& paths);

}  // namespace jetrim::liberty
