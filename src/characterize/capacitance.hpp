// Pin capacitance
#pragma once

#include "characterize/arc.hpp"
#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"
#include "characterize/truth.hpp"
#include "characterize/waveform.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// An input's capacitance on each edge (farads). rise and fall are
// delay-effective, the charge drawn up to the input's delay threshold
// divided by the swing to it. whole_rise and whole_fall are the charge over
// the whole edge divided by the supply.
struct PinCapacitance {
    double rise = 0;
    double fall = 0;
    double whole_rise = 0;
    double whole_fall = 0;
};

// The input slew of the capacitance runs (seconds).
constexpr double capacitance_slew = 100e-12;

// The two input edges of the capacitance run, each at the capacitance slew.
struct CapacitanceEdges {
    InputEdge rise;
    InputEdge fall;
};
CapacitanceEdges capacitance_edges(const CellSetup& setup, const Thresholds& thresholds);

// The input voltages at the delay thresholds of each edge.
struct ThresholdLevels {
    double rise = 0;
    double fall = 0;
};
ThresholdLevels threshold_levels(double vdd, const Thresholds& thresholds);

// Measure an input's capacitance with a second instance of the cell loading
// the output, in the arc's first sensitising state. The input is driven by
// the set-up's waveform, or a straight ramp without one. The hold after each
// edge starts at the given time and doubles at most three times until the
// output settles.
PinCapacitance measure_capacitance(const CellSetup& setup, const ArcSpec& arc, const Thresholds& thresholds,
                                   double hold);

// The first hold of the capacitance run, planned from the arc's tables at
// the capacitance slew and the smallest load.
double capacitance_hold(const ArcTables& tables);

// The values of decks/capacitance.sp. Its measurements end one step before
// the stop time.
std::map<std::string, std::string> capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc,
                                                           const Thresholds& thresholds, double hold);

// Turn the results line of decks/capacitance.sp into capacitance, failing
// unless the output settled within 1% of each rail and every charge has the
// sign of charge drawn from the source. first_high is true when the output
// ends the first edge at the supply.
PinCapacitance edge_capacitance(const ResultLine& line, double vdd, const Thresholds& thresholds, bool first_high,
                                const std::string& deck_path);

// The second simulation: low-frequency AC capacitance integrated over a DC
// sweep of the input, beside the charge over a slow ramp up and down
// (farads). Rising, each is taken from ground to the rising delay threshold
// over that voltage. Falling, from the falling delay threshold to the supply
// over that swing. The whole values span the supply.
struct CapacitanceCheck {
    double integrated_ac_rise = 0;
    double integrated_ac_fall = 0;
    double integrated_ac_whole = 0;
    double slow_ramp_rise = 0;
    double slow_ramp_fall = 0;
    double slow_ramp_whole_rise = 0;
    double slow_ramp_whole_fall = 0;
};
CapacitanceCheck check_capacitance(const CellSetup& setup, const ArcSpec& arc, const Thresholds& thresholds);

// The values of decks/capacitance_ac.sp, whose last charge ends one step
// before the stop time. The DC levels include both delay thresholds.
std::map<std::string, std::string> ac_capacitance_deck_values(const CellSetup& setup, const ArcSpec& arc,
                                                              const Thresholds& thresholds);

// The charges of the slow ramp (coulombs) up to each delay threshold and
// over each whole edge.
struct RampCharges {
    double rise = 0;
    double fall = 0;
    double whole_rise = 0;
    double whole_fall = 0;
};

// Read the ramp charges from ramp.txt, which must hold exactly one line
// "point 0 charge_rise=V charge_fall=V charge_whole_rise=V charge_whole_fall=V".
RampCharges read_ramp_charges(const std::string& text, const std::string& deck_path);

// Integrate samples (x, y) by the trapezoid rule, failing unless x increases.
double integrate_trapezoid(const std::vector<double>& x, const std::vector<double>& y);

// Integrate samples (x, y) by the trapezoid rule from one x to another,
// interpolating y linearly at both ends. Fails unless x increases and the
// range lies inside the samples with from below to.
double integrate_range(const std::vector<double>& x, const std::vector<double>& y, double from, double to);

}  // namespace jetrim
