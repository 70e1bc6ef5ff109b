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
    Curve diode;                    // drain junction forward bias, channel off
    double forward = 0;             // the deck's V_Dr
    Curve reverse;                  // V_SD swept at V_GD = V_DD, current negative
};

// Sweep step, window share of I_D0 and the diode's share that sets V_Dr
inline const double sweep_step = 0.01;
inline const double window_share = 0.1;
inline const double diode_share = 0.01;
inline const double diode_stop = 1.2;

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
