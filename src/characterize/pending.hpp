// Pending rows of left-out arcs and cells
#pragma once

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The key of an arc's pending row: arc:CELL/CORNER/INPUT-OUTPUT.
std::string arc_key(const std::string& cell, const std::string& corner, const std::string& input, const std::string& output);

// The key of a left-out cell's pending row, the item signoff's liberty check
// fails for a missing cell: jetrim:liberty:CELL/CORNER/present.
std::string cell_key(const std::string& cell, const std::string& corner);

// Read the keys of a pending list. Each row is a key holding a colon, two
// spaces and a reason. A missing list, a row of another form or a key listed
// twice fails, naming the line.
std::vector<std::string> read_pending_keys(const std::string& path);

// Check the arcs of one cell and corner against the list: an arc left out of
// the library must stand on it, and an arc that passes must not. The map
// holds each arc key and whether it was left out. Returns one line per
// disagreement.
std::vector<std::string> check_pending_arcs(const std::map<std::string, bool>& arcs, const std::vector<std::string>& keys);

// One characterised arc as the library sees it
struct ArcOutcome {
    std::string input;
    std::string output;
    bool left_out = false;
    std::string miss;  // why the arc is left out, with its measured error
};

// What of one cell goes into the written library
struct CellOutcome {
    std::vector<bool> written;  // per arc, in the order given
    bool left_out = false;
    std::string reason;                 // why the cell is left out, with the measured errors
    std::vector<std::string> problems;  // one line per disagreement with the list
};

// Decide which arcs of a cell are written and whether the cell is left out,
// and check the list. A cell is left out when any output has no written arc,
// and then its cell row must stand on the list and none of its arc rows may.
// A written cell must have no cell row, and its arcs follow check_pending_arcs.
// An output with no arc at all, or an arc of no listed output, fails.
CellOutcome decide_cell(const std::string& cell, const std::string& corner, const std::vector<std::string>& outputs,
                        const std::vector<ArcOutcome>& arcs, const std::vector<std::string>& keys);

}  // namespace jetrim
