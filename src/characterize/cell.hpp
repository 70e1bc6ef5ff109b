// Cell characterisation
#pragma once

#include "characterize/arc.hpp"
#include "characterize/capacitance.hpp"
#include "characterize/index_file.hpp"
#include "characterize/tables.hpp"
#include "characterize/truth.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// Everything measured on one cell at one corner.
struct CellResult {
    std::string cell;
    TruthTable truth;
    std::map<std::string, std::string> functions;        // output -> Liberty function
    std::map<std::string, PinCapacitance> capacitances;  // input -> delay-effective and whole-edge values
    std::vector<ArcResult> arcs;
    IndexFile index;
    bool index_changed = false;
    int transients = 0;
    double seconds = 0;
};

// Where each arc's index starts: the committed file if given, else the kit's.
struct IndexStart {
    const IndexFile* committed = nullptr;
    std::map<std::string, ArcIndex> kit;  // "INPUT OUTPUT" -> the kit's own index
};

// Find the arcs of a cell from its truth table, failing when an input
// switches no output, since it then has no arc to time and no capacitance.
std::vector<ArcSpec> cell_arcs(const std::string& cell, const TruthTable& truth);

CellResult characterize_cell(const CellSetup& setup, const Thresholds& thresholds, const IndexStart& start,
                             const std::string& command_line);

}  // namespace jetrim
