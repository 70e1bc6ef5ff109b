// Supply sweeps
#pragma once

#include <string>
#include <vector>

namespace jetrim {

// Parse "lo:hi:step" (both ends included) or a single value.
std::vector<double> parse_sweep(const std::string& text, const std::string& option);

// Parse a number, failing on trailing characters.
double parse_number(const std::string& text, const std::string& what);

}  // namespace jetrim
