// Pin capacitance
#pragma once

#include "characterize/context.hpp"
#include "characterize/truth.hpp"

namespace jetrim {

// Charge drawn over each whole input edge divided by the supply (farads).
struct PinCapacitance {
    double rise = 0;
    double fall = 0;
};

// The input slew of the capacitance runs (seconds).
constexpr double capacitance_slew = 100e-12;

// Measure an input's capacitance with a second instance of the cell loading
// the output, in the arc's first sensitising state.
PinCapacitance measure_capacitance(const CellSetup& setup, const ArcSpec& arc, double ramp_factor);

// The second simulation: low-frequency AC capacitance integrated over a DC
// sweep of the input and divided by the supply, beside the charge over a slow
// ramp divided by the supply (farads).
struct CapacitanceCheck {
    double integrated_ac = 0;
    double slow_ramp = 0;
};
CapacitanceCheck check_capacitance(const CellSetup& setup, const ArcSpec& arc);

// Integrate samples (x, y) by the trapezoid rule, failing unless x increases.
double integrate_trapezoid(const std::vector<double>& x, const std::vector<double>& y);

}  // namespace jetrim
