// Drive check of written pin capacitance
#pragma once

#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"
#include "characterize/truth.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// One input pin as the library writes it, capacitances in farads.
struct WrittenPin {
    std::string name;
    double rise = 0;
    double fall = 0;
};

// One cell of a written library, with its inputs in file order and the
// function of each output.
struct WrittenCell {
    std::string name;
    std::vector<WrittenPin> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;
    double settle = 0;  // the longest delay plus four transitions at the smallest load, seconds
};

// Read every cell of a library. An input without a positive
// rise_capacitance or fall_capacitance, an output without a function, a
// cell without an input or a library without a cell fails with one line.
std::vector<WrittenCell> read_written_cells(const liberty::Group& library, const std::string& source);

// Fail unless the library's nom_voltage and nom_temperature are the corner's.
void check_library_corner(const liberty::Group& library, const Corner& corner, const std::string& source);

// Each input with the state of the other inputs that lets it switch an
// output, the first such state in vector order, found from the written
// functions.
std::map<std::string, ArcSpec> sensitised_inputs(const WrittenCell& cell);

// The set-up of the clkinv_2 that makes the driving edge and is the stage,
// which is the cell's set-up with the driver's netlist, ports and pins.
CellSetup driver_setup(const Kit& kit, const CellSetup& cell_setup, const std::string& driver_cell,
                       const std::string& driver_netlist);

// One pin and input edge of the drive check. The stage's delay into the real
// pin and into a capacitor of the written value for that edge (seconds), and
// the capacitor's error against the pin in percent, positive when the
// capacitor is slower.
struct DriveResult {
    std::string cell;
    std::string pin;
    std::string edge;  // rise or fall, the pin's own input edge
    double capacitance = 0;
    double pin_delay = 0;
    double capacitor_delay = 0;
    double error_pct = 0;
};

// The bound on each error, in percent.
constexpr double drive_limit_pct = 5;

// The maximum step of the drive deck (seconds). A tenth of it moved the
// delays of clkinv_8 at tt_025C_1v80 by 0.02%.
constexpr double drive_step = 1e-12;

// The least first hold after each edge of the drive deck, doubled at most
// three times until every output settles (seconds).
constexpr double drive_hold = 2e-9;

// The first hold of a cell's drive deck: the least hold, or the cell's
// slowest written delay plus four transitions at the smallest load where
// that is longer, as a delay cell at 0.9 V needs.
double first_hold(const WrittenCell& cell);

// The values of decks/capacitance_drive.sp for one cell. Each input pin has
// three chains, into the real pin, into the written rise_capacitance and
// into the written fall_capacitance.
std::map<std::string, std::string> drive_deck_values(const CellSetup& setup, const CellSetup& driver,
                                                     const WrittenCell& cell, const Thresholds& thresholds,
                                                     double step);

// The keys of the deck's results line.
std::vector<std::string> drive_keys(const WrittenCell& cell);

// Turn the deck's results line into one result per pin and edge, failing on
// a delay that is not positive.
std::vector<DriveResult> drive_results(const ResultLine& line, const WrittenCell& cell, const std::string& deck_path);

// Run the drive deck of one cell in build/runs/COMMAND/CORNER/CELL/w0.
std::vector<DriveResult> check_drive(const CellSetup& setup, const CellSetup& driver, const WrittenCell& cell,
                                     const Thresholds& thresholds);

// The result of the largest absolute error, the first of equals. No
// results fail.
const DriveResult& worst_drive(const std::vector<DriveResult>& results);

// Whether an error lies within the bound.
bool within_drive_limit(double error_pct);

// The figure a result prints under, CELL_PIN_EDGE_error_pct with the cell's
// short name.
std::string drive_figure(const DriveResult& result);

}  // namespace jetrim
