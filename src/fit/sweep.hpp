// Device sweeps
#pragma once

#include "fit/device.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"

#include <string>
#include <vector>

namespace jetrim {

// One DC sweep. Voltages and currents are taken in the device's own sense:
// V_GS and V_DS of an NMOS, V_SG and V_SD of a PMOS, and the current that
// flows from drain to source of an NMOS (source to drain of a PMOS).
struct Curve {
    std::vector<double> voltage;
    std::vector<double> current;
};

struct DeviceSweeps {
    double vdd = 0;
    double step = 0;
    Curve transfer;                 // V_GS swept at V_DS = V_DD
    std::vector<double> levels;     // V_GS of each output curve, every step of the window
    std::vector<Curve> output;      // V_DS swept at each level
    std::vector<double> knee_levels;  // V_GS of each knee sweep, every half step of the window
    std::vector<double> knees;        // where the deck started each knee sweep
    std::vector<Curve> knee_output;   // V_DS swept from the knee in half steps
    Curve diode;                    // drain junction forward bias, channel off
    double forward = 0;             // the deck's V_Dr
    Curve reverse;                  // V_SD swept at V_GD = V_DD, current negative
};

// Sweep step, window share of I_D0 and the diode's share that sets V_Dr
inline const double sweep_step = 0.01;
inline const double window_share = 0.1;
inline const double diode_share = 0.01;
inline const double diode_stop = 1.2;

// The data's knee lies at V_GS - V_T,cc and at least four thermal voltages
// above the source. V_T,cc is the gate voltage at 100 nA times W/L.
inline const double knee_floor_thermals = 4;
inline const double threshold_current_per_square = 100e-9;

// The knee sweeps step the gate and the drain by half the sweep step, so
// that the held-out points fall between the output sweeps' steps. Each
// starts at its knee rounded up to 0.1 mV.
inline const double knee_step = sweep_step / 2;
inline const double knee_resolution = 1e-4;

// Output levels fitted, evenly spaced from the window's lower edge to the
// supply. The deck sweeps the drain at every gate step of the window, and
// every level between the fitted ones is held out whole, because the model
// errs most between the gate levels it was fitted on.
inline const int fitted_levels = 9;

// Render the sweep deck of a device at a corner.
std::string sweep_deck(const Device& device, const Corner& corner, const std::string& header, const std::string& title);

// Read the files a sweep deck wrote in its folder, failing on a missing,
// short or garbled file.
DeviceSweeps read_sweeps(const std::string& folder, const Device& device, double vdd);

// Parse one wrdata file of one or more blocks, each under its own header line.
std::vector<Curve> parse_wrdata(const std::string& text, const std::string& path, int polarity);

// Run the sweep deck in its run folder and read it.
DeviceSweeps run_sweeps(const Device& device, const Corner& corner, const std::string& header_path,
                        const std::string& folder);

}  // namespace jetrim
