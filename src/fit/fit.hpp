// Alpha-power fit
#pragma once

#include "fit/device.hpp"
#include "fit/model.hpp"
#include "fit/sweep.hpp"

#include <optional>
#include <string>
#include <vector>

namespace jetrim {

// One operating point of a sweep, in the device's own sense.
struct FitPoint {
    double v_gs = 0;
    double v_ds = 0;
    double current = 0;
};

// The points of one device and corner, split into those the fit sees (even
// sweep indices of the transfer sweep and of the fitted output levels, and
// the knee point of each fitted level) and those held out (odd indices, every
// point of the levels between, and the rest of the knee sweeps).
struct FitPoints {
    double i_d0 = 0;
    std::optional<double> v_t_cc;   // constant-current threshold, if the device has one
    double centre = 0;               // centre of the V_T search
    double window_vgs = 0;           // the window's lower edge
    double window_current = 0;       // the sweep's current there
    double v_dr = 0;
    double i_dr = 0;
    std::vector<FitPoint> transfer, saturation, below_knee;
    std::vector<FitPoint> transfer_held, saturation_held, below_knee_held, reverse_held;
    std::vector<FitPoint> knee;       // the first point of each fitted level's knee sweep
    std::vector<FitPoint> knee_held;  // the other points of the knee sweeps, all in saturation
};

// Fixed limits of the method
inline const double search_half_width = 0.4;
inline const double alpha_low = 0.8;
inline const double alpha_high = 2.5;
inline const double v_d0_low = 0.02;
inline const double sat_limit_pct = 5;

// The fewest output levels that leave a held-out level between each pair of
// fitted ones
inline const std::size_t fewest_output_levels = 2 * (fitted_levels - 1) + 1;

// Mark the output levels that the fit sees: fitted_levels of them, spread
// evenly over level_count gate steps from the first to the last, rounding
// half up. Fails below fewest_output_levels.
std::vector<bool> fitted_level_flags(std::size_t level_count);

// Split a device's sweeps into fitted and held-out points, failing on sweeps
// the method cannot use (no current, a window the deck placed otherwise, a
// junction that never conducts its share).
FitPoints select_points(const DeviceSweeps& sweeps, const Device& device, double thermal);

// The constant-current threshold: the gate voltage at 100 nA times W/L on
// the transfer sweep, interpolated in log current, or none when the current
// at V_GS = 0 already exceeds it.
std::optional<double> constant_current_threshold(const Curve& transfer, double target);

// The worst relative error of the model over some points, in percent, with
// the point where it lies. Fails on an empty list or a point of no current.
double worst_error_pct(const AlphaPower& model, const std::vector<FitPoint>& points, FitPoint* worst = nullptr);

struct FitResult {
    AlphaPower model;
    FitPoints points;
    double search_low = 0;
    double search_high = 0;
    double sat_pct = 0;      // over the held-out and the fitted points
    double held_out_pct = 0; // over the held-out points alone
    double triode_pct = 0;
    double reverse_pct = 0;
    FitPoint worst_saturation;
    bool written = false;
    std::string reason;      // why the device is not written at this corner
};

// Fit the constants jointly and judge them on the held-out points.
FitResult fit_device(const DeviceSweeps& sweeps, const Device& device, double temp);

// Say why a fit lies outside the model or misses, or nothing when it may be written.
std::string outside_model(const AlphaPower& model, double search_low, double search_high, double sat_pct);

// The held-out saturation error: held-out transfer points in the window,
// held-out output points in saturation and the knee sweeps.
double held_out_sat_pct(const AlphaPower& model, const FitPoints& points, FitPoint* worst = nullptr);

// The saturation error over the fitted points: transfer points in the window,
// output points in saturation and the knee points.
double fitted_sat_pct(const AlphaPower& model, const FitPoints& points, FitPoint* worst = nullptr);

// The gated saturation error: the worst over the held-out and the fitted
// points, because the points beside a fitted point are points that the fit
// never saw. held_out_pct takes the same over the held-out points alone.
double saturation_pct(const AlphaPower& model, const FitPoints& points, FitPoint* worst = nullptr,
                      double* held_out_pct = nullptr);

}  // namespace jetrim
