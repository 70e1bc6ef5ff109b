// Text helpers
#pragma once

#include <string>

namespace jetrim {

// Read a file whole, failing if it cannot be opened or read.
std::string read_text(const std::string& path);

// Lower-case a word.
std::string lower(std::string text);

// Strip spaces, tabs and carriage returns from both ends.
std::string trim(const std::string& text);

}  // namespace jetrim
