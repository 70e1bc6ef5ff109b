// Pending rows of left-out arcs
#pragma once

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The key of an arc's pending row: arc:CELL/CORNER/INPUT-OUTPUT.
std::string arc_key(const std::string& cell, const std::string& corner, const std::string& input, const std::string& output);

// Read the keys of a pending list, failing if it is missing.
std::vector<std::string> read_pending_keys(const std::string& path);

// Check the arcs of one cell and corner against the list: an arc left out of
// the library must stand on it, and an arc that passes must not. The map
// holds each arc key and whether it was left out. Returns one line per
// disagreement.
std::vector<std::string> check_pending_arcs(const std::map<std::string, bool>& arcs, const std::vector<std::string>& keys);

}  // namespace jetrim
