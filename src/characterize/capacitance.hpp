// Pin capacitance
#pragma once

#include "characterize/arc.hpp"
#include "characterize/context.hpp"
#include "characterize/truth.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// Charge drawn over each whole input edge divided by the supply (farads).
struct PinCapacitance {
    double rise = 0;
    double fall = 0;
};

// The input slew of the capacitance runs (seconds).
constexpr double capacitance_slew = 100e-12;

// Measure an input's capacitance with a second instance of the cell loading
// the output, in the arc's first sensitising state. The hold after each edge
// starts at the given time and doubles at most three times until the output
// settles.
PinCapacitance measure_capacitance(const CellSetup& setup, const ArcSpec& arc, const RampFactors& ramps, double hold);

// The first hold of the capacitance run, planned from the arc's tables at
// the capacitance slew and the smallest load.
double capacitance_hold(const ArcTables& tables);

// The values of decks/capacitance.sp. The input rises over the capacitance
// slew times the rise factor and falls over it times the fall factor. Its
// measurements end one step before the stop time.
std::map<std::string, std::string> capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc,
                                                           const RampFactors& ramps, double hold);

// Turn the results line of decks/capacitance.sp into capacitance, failing
// unless the output settled within 1% of each rail and both charges have the
// sign of charge drawn from the source. first_high is true when the output
// ends the first edge at the supply.
PinCapacitance edge_capacitance(const ResultLine& line, double vdd, bool first_high, const std::string& deck_path);

// The second simulation: low-frequency AC capacitance integrated over a DC
// sweep of the input and divided by the supply, beside the charge over a slow
// ramp divided by the supply (farads).
struct CapacitanceCheck {
    double integrated_ac = 0;
    double slow_ramp = 0;
};
CapacitanceCheck check_capacitance(const CellSetup& setup, const ArcSpec& arc);

// The values of decks/capacitance_ac.sp, whose ramp charge ends one step
// before the stop time.
std::map<std::string, std::string> ac_capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc);

// Read the ramp charge from ramp.txt, which must hold exactly one line
// "point 0 charge_ramp=VALUE" (coulombs).
double read_ramp_charge(const std::string& text, const std::string& deck_path);

// Integrate samples (x, y) by the trapezoid rule, failing unless x increases.
double integrate_trapezoid(const std::vector<double>& x, const std::vector<double>& y);

}  // namespace jetrim
