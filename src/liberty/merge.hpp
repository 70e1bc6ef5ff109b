// Liberty merge
#pragma once

#include <string>
#include <vector>

namespace jetrim::liberty {

// Merge Liberty files of one corner into one library. The headers must match
// apart from lu_table_template groups and cells. Templates are joined, and a
// template name used twice must hold the same template. Cells are sorted by
// name and a cell in two files fails. The first file's header comment is kept
// with a line naming the merged files.
std::string merge_libraries(const std::vector<std::string>& paths);

}  // namespace jetrim::liberty
