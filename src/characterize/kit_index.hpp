// The kit's own index
#pragma once

#include "characterize/index_file.hpp"
#include "liberty/reader.hpp"

#include <map>
#include <string>

namespace jetrim {

// Read each arc's delay index of a cell from the kit's Liberty, keyed "INPUT OUTPUT".
std::map<std::string, ArcIndex> kit_index(const liberty::Group& library, const std::string& cell);

}  // namespace jetrim
