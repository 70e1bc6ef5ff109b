// Supply sweeps

#include "math/sweep.hpp"

#include "kit/error.hpp"

#include <cmath>
#include <fmt/format.h>

namespace jetrim {

double parse_number(const std::string& text, const std::string& what) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error(fmt::format("{}: '{}' is not a number", what, text));
    }
    if (used != text.size() || !std::isfinite(value))
        throw Error(fmt::format("{}: '{}' is not a number", what, text));
    return value;
}

std::vector<double> parse_sweep(const std::string& text, const std::string& option) {
    std::vector<std::string> parts;
    std::size_t start = 0;
    while (true) {
        std::size_t colon = text.find(':', start);
        parts.push_back(text.substr(start, colon - start));
        if (colon == std::string::npos)
            break;
        start = colon + 1;
    }
    if (parts.size() == 1)
        return {parse_number(parts[0], option)};
    if (parts.size() != 3)
        throw Error(fmt::format("{}: '{}' is neither a value nor lo:hi:step", option, text));

    double lo = parse_number(parts[0], option);
    double hi = parse_number(parts[1], option);
    double step = parse_number(parts[2], option);
    if (step <= 0)
        throw Error(fmt::format("{}: step {} in '{}' is not above zero", option, parts[2], text));
    if (lo > hi)
        throw Error(fmt::format("{}: lo {} is above hi {} in '{}'", option, parts[0], parts[1], text));

    // Count the points so that rounding cannot drop the upper end
    long count = std::lround(std::floor((hi - lo) / step + 1e-9)) + 1;
    std::vector<double> values;
    // Round to a nanovolt so that 0.9 + 3 * 0.3 is written as 1.8
    for (long k = 0; k < count; ++k)
        values.push_back(std::round((lo + k * step) * 1e9) / 1e9);
    if (hi - values.back() > 1e-9 * std::max(1.0, std::fabs(hi)))
        values.push_back(hi);
    return values;
}

}  // namespace jetrim
