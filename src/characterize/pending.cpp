// Pending rows of left-out arcs and cells

#include "characterize/pending.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <fmt/format.h>
#include <fstream>
#include <set>

namespace jetrim {

namespace {

bool listed(const std::vector<std::string>& keys, const std::string& key) {
    return std::find(keys.begin(), keys.end(), key) != keys.end();
}

}  // namespace

std::string arc_key(const std::string& cell, const std::string& corner, const std::string& input, const std::string& output) {
    return fmt::format("arc:{}/{}/{}-{}", cell, corner, input, output);
}

std::string cell_key(const std::string& cell, const std::string& corner) {
    return fmt::format("jetrim:liberty:{}/{}/present", cell, corner);
}

std::vector<std::string> read_pending_keys(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw Error(fmt::format("pending list {} not found", path));
    std::vector<std::string> keys;
    std::set<std::string> seen;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = fmt::format("pending list {} line {}", path, number);

        // Skip blank and comment lines
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;

        // Split the key from its reason
        std::size_t blank = line.find_first_of(" \t");
        std::string key = line.substr(0, blank);
        if (first != 0 || key.find(':') == std::string::npos)
            throw Error(fmt::format("{}: '{}' does not start with a key holding a colon", where, line));
        if (blank == std::string::npos || line.find_first_not_of(" \t\r", blank) == std::string::npos)
            throw Error(fmt::format("{}: key {} has no reason", where, key));
        std::size_t reason = line.find_first_not_of(' ', blank);
        if (reason - blank < 2 || line[reason] == '\t')
            throw Error(fmt::format("{}: key {} is not followed by two spaces and a reason", where, key));

        if (!seen.insert(key).second)
            throw Error(fmt::format("{}: key {} is listed twice", where, key));
        keys.push_back(key);
    }
    return keys;
}

std::vector<std::string> check_pending_arcs(const std::map<std::string, bool>& arcs, const std::vector<std::string>& keys) {
    std::vector<std::string> problems;
    for (const auto& [key, left_out] : arcs) {
        bool on_list = listed(keys, key);
        if (left_out && !on_list)
            problems.push_back(fmt::format("{} is left out of the library but has no row in signoff/pending", key));
        if (!left_out && on_list)
            problems.push_back(fmt::format("{} passes but still has a row in signoff/pending; remove it", key));
    }
    return problems;
}

CellOutcome decide_cell(const std::string& cell, const std::string& corner, const std::vector<std::string>& outputs,
                        const std::vector<ArcOutcome>& arcs, const std::vector<std::string>& keys) {
    for (const auto& arc : arcs)
        if (std::find(outputs.begin(), outputs.end(), arc.output) == outputs.end())
            throw Error(fmt::format("{} at {}: arc {} to {} drives no output of the cell", cell, corner, arc.input, arc.output));

    // Find the outputs left with no written arc
    CellOutcome outcome;
    std::vector<std::string> reasons;
    for (const auto& output : outputs) {
        int count = 0;
        int kept = 0;
        std::vector<std::string> misses;
        for (const auto& arc : arcs) {
            if (arc.output != output)
                continue;
            ++count;
            if (arc.left_out)
                misses.push_back(arc.miss);
            else
                ++kept;
        }
        if (count == 0)
            throw Error(fmt::format("{} at {}: output {} has no arc", cell, corner, output));
        if (kept > 0)
            continue;
        std::string reason = fmt::format("every arc of output {} is left out", output);
        for (const auto& miss : misses)
            reason += ". " + miss;
        reasons.push_back(reason);
    }
    outcome.left_out = !reasons.empty();
    for (std::size_t k = 0; k < reasons.size(); ++k)
        outcome.reason += (k == 0 ? "" : ". ") + reasons[k];

    // Write the passing arcs of a written cell
    for (const auto& arc : arcs)
        outcome.written.push_back(!outcome.left_out && !arc.left_out);

    // Check the cell row
    std::string own_key = cell_key(cell, corner);
    bool cell_listed = listed(keys, own_key);
    if (outcome.left_out && !cell_listed)
        outcome.problems.push_back(
            fmt::format("{} at {} is left out of the library but {} has no row in signoff/pending", cell, corner, own_key));
    if (!outcome.left_out && cell_listed)
        outcome.problems.push_back(
            fmt::format("{} at {} is written but {} still has a row in signoff/pending, so remove it", cell, corner, own_key));

    // Check the arc rows
    if (outcome.left_out) {
        for (const auto& arc : arcs) {
            std::string key = arc_key(cell, corner, arc.input, arc.output);
            if (listed(keys, key))
                outcome.problems.push_back(fmt::format(
                    "{} has a row in signoff/pending, but its cell is left out and {} stands for it, so remove it", key, own_key));
        }
    } else {
        std::map<std::string, bool> states;
        for (const auto& arc : arcs)
            states[arc_key(cell, corner, arc.input, arc.output)] = arc.left_out;
        for (const auto& problem : check_pending_arcs(states, keys))
            outcome.problems.push_back(problem);
    }
    return outcome;
}

}  // namespace jetrim
