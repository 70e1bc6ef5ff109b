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

// Where each arc's index starts: the committed file if given, else the
// kit's moved onto the corner's range. Away from the reference corner the
// slew axis ends at the range's max_transition and each load axis where
// its arc's output reaches it.
struct IndexStart {
    const IndexFile* committed = nullptr;
    std::map<std::string, ArcIndex> kit;  // "INPUT OUTPUT" -> the kit's own index
    CornerRange range;
    bool reference = false;
};

// Find the arcs of a cell from its truth table, failing when an input
// switches no output, since it then has no arc to time and no capacitance.
std::vector<ArcSpec> cell_arcs(const std::string& cell, const TruthTable& truth);

// Move the kit's index of an arc onto a corner's range: the slew axis ends
// at max_transition (ns) and the load axis near the load at which the
// output, with the input at max_transition, reaches it. The row that chose
// the load stays with the index.
ArcIndex ranged_index(ArcSimulator& simulator, const ArcSpec& spec, const ArcIndex& kit, double max_transition);

CellResult characterize_cell(const CellSetup& setup, const Thresholds& thresholds, const IndexStart& start,
                             const std::string& command_line);

}  // namespace jetrim
