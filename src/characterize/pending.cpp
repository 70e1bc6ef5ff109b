// Pending rows of left-out arcs

#include "characterize/pending.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <fmt/format.h>
#include <fstream>
#include <sstream>

namespace jetrim {

std::string arc_key(const std::string& cell, const std::string& corner, const std::string& input, const std::string& output) {
    return fmt::format("arc:{}/{}/{}-{}", cell, corner, input, output);
}

std::vector<std::string> read_pending_keys(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw Error(fmt::format("pending list {} not found", path));
    std::vector<std::string> keys;
    std::string line;
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key) || key[0] == '#')
            continue;
        keys.push_back(key);
    }
    return keys;
}

std::vector<std::string> check_pending_arcs(const std::map<std::string, bool>& arcs, const std::vector<std::string>& keys) {
    std::vector<std::string> problems;
    for (const auto& [key, left_out] : arcs) {
        bool listed = std::find(keys.begin(), keys.end(), key) != keys.end();
        if (left_out && !listed)
            problems.push_back(fmt::format("{} is left out of the library but has no row in signoff/pending", key));
        if (!left_out && listed)
            problems.push_back(fmt::format("{} passes but still has a row in signoff/pending; remove it", key));
    }
    return problems;
}

}  // namespace jetrim
