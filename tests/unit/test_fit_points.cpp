// Point selection and the joint fit

#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "fit/model.hpp"
#include "fit/sweep.hpp"

#include "expect_error.hpp"

#include "known_model.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <optional>
#include <set>

using namespace jetrim;

namespace {

const Device& nfet() { return find_device("nfet_01v8"); }

// The model of these tests
AlphaPower known_model() { return jetrim::known_model(0.2); }

int index_of(double voltage) { return static_cast<int>(std::lround(voltage / sweep_step)); }

// Sweep the gate at full drain bias, as the deck's transfer sweep does
Curve transfer_of(const AlphaPower& model) {
    Curve transfer;
    for (int k = 0; k <= index_of(model.vdd); ++k) {
        transfer.voltage.push_back(k * sweep_step);
        transfer.current.push_back(model.current(k * sweep_step, model.vdd));
    }
    return transfer;
}

// Fill in the rest of the sweeps as the deck would from its transfer sweep.
// The junction follows an ideal diode whose saturation current is given.
DeviceSweeps complete_sweeps(const AlphaPower& model, const Curve& transfer, double diode_saturation = 1e-16) {
    DeviceSweeps sweeps;
    sweeps.vdd = model.vdd;
    sweeps.step = sweep_step;
    sweeps.transfer = transfer;

    // Place a level at every step from the window's lower edge to the supply
    double full = transfer.current.back();
    int below = 0;
    for (double current : transfer.current)
        below += current >= window_share * full ? 0 : 1;
    for (int k = below; k <= index_of(model.vdd); ++k)
        sweeps.levels.push_back(k * sweep_step);

    // Sweep the drain at each level
    for (double level : sweeps.levels) {
        Curve curve;
        for (int k = 0; k <= index_of(model.vdd); ++k) {
            curve.voltage.push_back(k * sweep_step);
            curve.current.push_back(model.current(level, k * sweep_step));
        }
        sweeps.output.push_back(curve);
    }

    // Sweep the drain from the knee, rounded up to its resolution, at every half step
    double target = threshold_current_per_square * nfet().width / nfet().length;
    double threshold = constant_current_threshold(transfer, target).value_or(0.0);
    for (int j = 2 * below; j <= 2 * index_of(model.vdd); ++j) {
        double level = j * knee_step;
        double knee = std::max(level - threshold, knee_floor_thermals * model.thermal);
        knee = std::min(std::ceil(knee / knee_resolution - 1e-5) * knee_resolution, model.vdd);
        Curve curve;
        for (double v_ds = knee; v_ds <= model.vdd + 1e-9; v_ds += knee_step) {
            curve.voltage.push_back(v_ds);
            curve.current.push_back(model.current(level, v_ds));
        }
        sweeps.knee_levels.push_back(level);
        sweeps.knees.push_back(knee);
        sweeps.knee_output.push_back(curve);
    }

    // Forward-bias the junction and find where it conducts its share
    int forward = -1;
    for (int k = 0; k <= index_of(diode_stop); ++k) {
        double current = -diode_saturation * std::expm1(k * sweep_step / model.thermal);
        sweeps.diode.voltage.push_back(k * sweep_step);
        sweeps.diode.current.push_back(current);
        if (forward < 0 && std::fabs(current) >= diode_share * full)
            forward = k;
    }
    sweeps.forward = forward < 0 ? 0 : forward * sweep_step;

    // Sweep the channel in reverse up to that voltage
    for (int k = 0; k <= std::max(forward, 0); ++k) {
        double v_sd = k * sweep_step;
        sweeps.reverse.voltage.push_back(v_sd);
        sweeps.reverse.current.push_back(model.current(model.vdd - v_sd, -v_sd));
    }
    return sweeps;
}

DeviceSweeps synthetic_sweeps(const AlphaPower& model) { return complete_sweeps(model, transfer_of(model)); }

// The first transfer index at the window's share of I_D0
int window_index(const Curve& transfer) {
    for (std::size_t k = 0; k < transfer.current.size(); ++k)
        if (transfer.current[k] >= window_share * transfer.current.back())
            return static_cast<int>(k);
    return -1;
}

// The knee the data give at a level
double data_knee(double v_gs, const FitPoints& points, double thermal) {
    double threshold = points.v_t_cc ? *points.v_t_cc : 0.0;
    return std::max(v_gs - threshold, knee_floor_thermals * thermal);
}

void expect_split_at_knee(const FitPoints& points, double thermal) {
    for (const auto* list : {&points.saturation, &points.saturation_held, &points.knee_held})
        for (const auto& point : *list)
            EXPECT_GE(point.v_ds, data_knee(point.v_gs, points, thermal) - 1e-9)
                << "saturation point at V_GS " << point.v_gs << ", V_DS " << point.v_ds;
    for (const auto* list : {&points.below_knee, &points.below_knee_held})
        for (const auto& point : *list)
            EXPECT_LT(point.v_ds, data_knee(point.v_gs, points, thermal) - 1e-9)
                << "below-knee point at V_GS " << point.v_gs << ", V_DS " << point.v_ds;
}

}  // namespace

TEST(FitThreshold, InterpolatesInLogCurrent) {
    SCOPED_TRACE("V_T,cc lies halfway between 10 and 20 mV for 1e-7 between 1e-8 and 1e-6");
    Curve transfer{{0, 0.01, 0.02, 0.03}, {1e-9, 1e-8, 1e-6, 1e-5}};
    std::optional<double> threshold = constant_current_threshold(transfer, 1e-7);
    ASSERT_TRUE(threshold.has_value());
    EXPECT_NEAR(*threshold, 0.015, 1e-12);

    // Check a target a quarter of the way up in log current
    threshold = constant_current_threshold(transfer, std::pow(10.0, -7.5));
    ASSERT_TRUE(threshold.has_value());
    EXPECT_NEAR(*threshold, 0.0125, 1e-12);
    std::cout << "V_T,cc at 1e-7 A: 15 mV, at 10^-7.5 A: 12.5 mV\n";
}

TEST(FitThreshold, NoneWhenTheFirstPointAlreadyExceedsTheTarget) {
    SCOPED_TRACE("an off current above the target gives no V_T,cc");
    EXPECT_FALSE(constant_current_threshold(Curve{{0, 0.01}, {2e-7, 1e-6}}, 1e-7).has_value());
    EXPECT_FALSE(constant_current_threshold(Curve{{0, 0.01}, {1e-7, 1e-6}}, 1e-7).has_value());

    // Just below the target at V_GS = 0 there is one
    std::optional<double> threshold = constant_current_threshold(Curve{{0, 0.01}, {0.999e-7, 1e-6}}, 1e-7);
    ASSERT_TRUE(threshold.has_value());
    EXPECT_GT(*threshold, 0);
    EXPECT_LT(*threshold, 0.001);
}

TEST(FitThreshold, NoneWhenNoPointReachesTheTarget) {
    SCOPED_TRACE("a sweep that never reaches the target gives no V_T,cc");
    EXPECT_FALSE(constant_current_threshold(Curve{{0, 0.01, 0.02}, {1e-10, 1e-9, 0.999e-7}}, 1e-7).has_value());
    EXPECT_FALSE(constant_current_threshold(Curve{}, 1e-7).has_value());
}

TEST(FitThreshold, ZeroCurrentBelowTakesTheCrossingPoint) {
    SCOPED_TRACE("with no current on the lower point the crossing point's voltage is taken");
    std::optional<double> threshold = constant_current_threshold(Curve{{0, 0.01, 0.02}, {-1e-12, 0, 1e-6}}, 1e-7);
    ASSERT_TRUE(threshold.has_value());
    EXPECT_DOUBLE_EQ(*threshold, 0.02);
}

TEST(FitSelect, WindowStartsAtTheFirstPointAtItsShare) {
    SCOPED_TRACE("a point at exactly 10% of I_D0 opens the window, one just below does not");
    AlphaPower model = known_model();
    Curve natural = transfer_of(model);
    int edge = window_index(natural);
    ASSERT_GT(edge, 1);
    double share = window_share * natural.current.back();

    // Put one point just below the share and the next one at it
    Curve at_share = natural;
    at_share.current[edge - 1] = share * (1 - 1e-9);
    at_share.current[edge] = share;
    FitPoints points = select_points(complete_sweeps(model, at_share), nfet(), model.thermal);
    EXPECT_NEAR(points.window_vgs, edge * sweep_step, 1e-12);
    EXPECT_EQ(points.window_current, share);
    std::cout << "point at the share: window from " << points.window_vgs << " V at " << points.window_current
              << " A\n";

    // Move the point at the share just below it
    Curve below_share = at_share;
    below_share.current[edge] = share * (1 - 1e-9);
    points = select_points(complete_sweeps(model, below_share), nfet(), model.thermal);
    EXPECT_NEAR(points.window_vgs, (edge + 1) * sweep_step, 1e-12);
    EXPECT_EQ(points.window_current, natural.current[edge + 1]);
    std::cout << "point just below the share: window from " << points.window_vgs << " V\n";
}

TEST(FitSelect, OddPointsAndTheLevelsBetweenAreHeldOut) {
    SCOPED_TRACE("even sweep indices of the fitted levels go to the fit, odd ones and every level between to the "
                 "held-out lists");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    FitPoints points = select_points(sweeps, nfet(), model.thermal);

    // Check the transfer points by their gate voltage
    for (const auto& point : points.transfer)
        EXPECT_EQ(index_of(point.v_gs) % 2, 0) << "V_GS " << point.v_gs;
    for (const auto& point : points.transfer_held)
        EXPECT_EQ(index_of(point.v_gs) % 2, 1) << "V_GS " << point.v_gs;
    int window_points = index_of(model.vdd) + 1 - window_index(sweeps.transfer);
    EXPECT_EQ(static_cast<int>(points.transfer.size() + points.transfer_held.size()), window_points);

    // Check the output points by their level and drain voltage
    std::vector<bool> fitted_level = fitted_level_flags(sweeps.levels.size());
    std::set<int> fitted_gates;
    for (std::size_t level = 0; level < sweeps.levels.size(); ++level)
        if (fitted_level[level])
            fitted_gates.insert(index_of(sweeps.levels[level]));
    ASSERT_EQ(fitted_gates.size(), static_cast<std::size_t>(fitted_levels));
    std::set<int> fitted_seen, held_seen;
    for (const auto* list : {&points.saturation, &points.below_knee})
        for (const auto& point : *list) {
            EXPECT_EQ(index_of(point.v_ds) % 2, 0) << "V_DS " << point.v_ds;
            EXPECT_EQ(fitted_gates.count(index_of(point.v_gs)), 1u) << "V_GS " << point.v_gs;
            fitted_seen.insert(index_of(point.v_gs));
        }
    for (const auto* list : {&points.saturation_held, &points.below_knee_held})
        for (const auto& point : *list) {
            bool on_fitted_level = fitted_gates.count(index_of(point.v_gs)) == 1;
            EXPECT_TRUE(!on_fitted_level || index_of(point.v_ds) % 2 == 1)
                << "V_GS " << point.v_gs << ", V_DS " << point.v_ds;
            held_seen.insert(index_of(point.v_gs));
        }
    EXPECT_EQ(fitted_seen, fitted_gates);
    EXPECT_EQ(held_seen.size(), sweeps.levels.size());
    std::size_t output_points = points.saturation.size() + points.saturation_held.size() + points.below_knee.size() +
                                points.below_knee_held.size();
    EXPECT_EQ(output_points, sweeps.levels.size() * static_cast<std::size_t>(index_of(model.vdd)));

    // Check the reverse points, all held out, at V_GD = V_DD
    ASSERT_FALSE(points.reverse_held.empty());
    for (const auto& point : points.reverse_held) {
        EXPECT_EQ(index_of(-point.v_ds) % 2, 1) << "V_SD " << -point.v_ds;
        EXPECT_NEAR(point.v_gs - point.v_ds, model.vdd, 1e-12);
        EXPECT_LT(point.current, 0);
    }
    EXPECT_NEAR(points.v_dr, sweeps.forward, 1e-12);
    EXPECT_DOUBLE_EQ(points.i_dr, -sweeps.reverse.current.back());
    std::cout << points.transfer.size() << " transfer points fitted, " << points.transfer_held.size() << " held out; "
              << points.saturation.size() << " in saturation fitted on " << fitted_gates.size() << " of "
              << sweeps.levels.size() << " levels, " << points.saturation_held.size() << " held out; "
              << points.reverse_held.size() << " reverse held out, V_Dr " << points.v_dr << " V\n";
}

TEST(FitSelect, WindowTooNarrowForTheLevelsBetweenFails) {
    SCOPED_TRACE("a window of one level fewer than a held-out level between each fitted pair needs fails");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    std::size_t needed = 2 * (fitted_levels - 1) + 1;
    ASSERT_GT(sweeps.levels.size(), needed);

    // Keep the first levels only, as a narrow window would give
    sweeps.levels.resize(needed);
    sweeps.output.resize(needed);
    EXPECT_NO_THROW(select_points(sweeps, nfet(), model.thermal));
    sweeps.levels.resize(needed - 1);
    sweeps.output.resize(needed - 1);
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); },
                 {"nfet_01v8", std::to_string(needed - 1) + " gate levels", "too few"});

    // Output sweeps that disagree with the levels fail too
    sweeps.output.resize(needed);
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); },
                 {"nfet_01v8", std::to_string(needed) + " output sweeps for " + std::to_string(needed - 1)});
    std::cout << needed << " levels pass, " << needed - 1 << " fail\n";
}

TEST(FitSelect, KneeFromTheConstantCurrentThreshold) {
    SCOPED_TRACE("saturation starts at max(V_GS - V_T,cc, 4 V_t)");
    AlphaPower model = known_model();
    FitPoints points = select_points(synthetic_sweeps(model), nfet(), model.thermal);
    ASSERT_TRUE(points.v_t_cc.has_value());
    EXPECT_GT(*points.v_t_cc, 0.1);
    EXPECT_LT(*points.v_t_cc, model.v_t);
    EXPECT_DOUBLE_EQ(points.centre, *points.v_t_cc);
    expect_split_at_knee(points, model.thermal);

    // The current at V_T,cc is the target, 100 nA times W/L
    double target = threshold_current_per_square * nfet().width / nfet().length;
    EXPECT_LT(std::fabs(model.current(*points.v_t_cc, model.vdd) / target - 1), 0.02);
    std::cout << "V_T,cc " << *points.v_t_cc << " V at " << target << " A\n";
}

TEST(FitSelect, KneeFromZeroWithoutAThreshold) {
    SCOPED_TRACE("a device conducting the target at V_GS = 0 takes its knee from V_GS itself");
    AlphaPower model = known_model();
    model.v_t = 0.1;
    model.slope = 2.5;
    double target = threshold_current_per_square * nfet().width / nfet().length;
    ASSERT_GT(model.current(0, model.vdd), target);
    FitPoints points = select_points(synthetic_sweeps(model), nfet(), model.thermal);
    EXPECT_FALSE(points.v_t_cc.has_value());
    EXPECT_DOUBLE_EQ(points.centre, points.window_vgs);
    expect_split_at_knee(points, model.thermal);
    std::cout << "off current " << model.current(0, model.vdd) << " A above " << target
              << " A: no V_T,cc, centre at the window's edge " << points.centre << " V\n";
}

TEST(FitSelect, KneePointsOfTheFittedLevelsAreFittedAndTheRestHeldOut) {
    SCOPED_TRACE("every knee sweep starts within 0.1 mV above the data's knee, the fit sees the first point of each "
                 "fitted level's knee sweep, and every other point is held out");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    FitPoints points = select_points(sweeps, nfet(), model.thermal);
    ASSERT_EQ(sweeps.knee_levels.size(), 2 * sweeps.levels.size() - 1);

    // Collect the first point of each knee sweep at a fitted level
    std::vector<bool> fitted_level = fitted_level_flags(sweeps.levels.size());
    std::set<std::pair<long, long>> expected_fitted;
    std::size_t knee_points = 0;
    for (std::size_t level = 0; level < sweeps.knee_levels.size(); ++level) {
        double knee = data_knee(sweeps.knee_levels[level], points, model.thermal);
        EXPECT_GE(sweeps.knees[level], knee - 1e-9) << "knee sweep " << level;
        EXPECT_LE(sweeps.knees[level], knee + knee_resolution) << "knee sweep " << level;
        knee_points += sweeps.knee_output[level].voltage.size();
        if (level % 2 == 0 && fitted_level[level / 2])
            expected_fitted.insert({std::lround(sweeps.knee_levels[level] / 1e-6),
                                    std::lround(sweeps.knee_output[level].voltage.front() / 1e-6)});
    }
    ASSERT_EQ(expected_fitted.size(), static_cast<std::size_t>(fitted_levels));

    // Check the split
    std::set<std::pair<long, long>> fitted_seen;
    for (const auto& point : points.knee)
        fitted_seen.insert({std::lround(point.v_gs / 1e-6), std::lround(point.v_ds / 1e-6)});
    EXPECT_EQ(fitted_seen, expected_fitted);
    for (const auto& point : points.knee_held)
        EXPECT_EQ(expected_fitted.count({std::lround(point.v_gs / 1e-6), std::lround(point.v_ds / 1e-6)}), 0u)
            << "V_GS " << point.v_gs << ", V_DS " << point.v_ds;
    EXPECT_EQ(points.knee.size() + points.knee_held.size(), knee_points);
    expect_split_at_knee(points, model.thermal);
    std::cout << sweeps.knee_levels.size() << " knee sweeps, " << points.knee.size() << " knee points fitted, "
              << points.knee_held.size() << " held out\n";
}

TEST(FitSelect, HeldOutFigureTakesTheKneePoints) {
    SCOPED_TRACE("a held-out knee point that misses by 10% sets the held-out figure, the grid points alone do not");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    Curve& between = sweeps.knee_output[1];
    between.current.front() /= 1.1;
    FitPoints points = select_points(sweeps, nfet(), model.thermal);
    FitPoint worst;
    double sat_pct = held_out_sat_pct(model, points, &worst);
    EXPECT_NEAR(sat_pct, 10, 1e-6);
    EXPECT_DOUBLE_EQ(worst.v_gs, sweeps.knee_levels[1]);
    EXPECT_DOUBLE_EQ(worst.v_ds, between.voltage.front());
    EXPECT_LT(fitted_sat_pct(model, points), 1e-6);

    // Judge the points of the grid alone
    std::vector<FitPoint> grid = points.transfer_held;
    grid.insert(grid.end(), points.saturation_held.begin(), points.saturation_held.end());
    EXPECT_LT(worst_error_pct(model, grid), 1e-6);
    std::cout << "knee point at V_GS " << worst.v_gs << " V, V_DS " << worst.v_ds << " V: held-out figure " << sat_pct
              << "%\n";
}

TEST(FitSelect, KneeSweepOffTheDataKneeFails) {
    SCOPED_TRACE("a knee sweep that starts just below the data's knee or just past its rounding fails");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    FitPoints points = select_points(sweeps, nfet(), model.thermal);
    std::size_t level = sweeps.knee_levels.size() / 2;
    double knee = data_knee(sweeps.knee_levels[level], points, model.thermal);
    auto with_start = [&](double start) {
        DeviceSweeps moved = sweeps;
        for (double& v_ds : moved.knee_output[level].voltage)
            v_ds += start - moved.knees[level];
        moved.knees[level] = start;
        return moved;
    };

    // Start inside the limits, then just past each
    EXPECT_NO_THROW(select_points(with_start(knee - 0.5e-8), nfet(), model.thermal));
    EXPECT_NO_THROW(select_points(with_start(knee + knee_resolution), nfet(), model.thermal));
    expect_error([&] { select_points(with_start(knee - 2e-8), nfet(), model.thermal); },
                 {"nfet_01v8", "started the knee sweep at V_GS", "data's knee"});
    expect_error([&] { select_points(with_start(knee + knee_resolution + 2e-8), nfet(), model.thermal); },
                 {"nfet_01v8", "started the knee sweep at V_GS", "data's knee"});

    // A knee sweep missing fails too
    DeviceSweeps short_sweeps = sweeps;
    short_sweeps.knee_output.pop_back();
    expect_error([&] { select_points(short_sweeps, nfet(), model.thermal); }, {"nfet_01v8", "knee sweeps and"});
    std::cout << "knee at " << knee << " V: starts 5 nV below and 0.1 mV above pass, 20 nV past either fail\n";
}

TEST(FitSelect, LevelThatDisagreesWithTheWindowFails) {
    SCOPED_TRACE("the deck's first output level one step off the window's edge fails");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    double edge = sweeps.levels.front();
    sweeps.levels.front() = edge + sweep_step;
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); },
                 {"nfet_01v8", "first output level", "window starts at"});
    sweeps.levels.front() = edge - sweep_step;
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); }, {"nfet_01v8", "first output level"});
    std::cout << "levels one step above and below the window's edge " << edge << " V fail\n";
}

TEST(FitSelect, ForwardVoltageThatDisagreesWithTheDiodeFails) {
    SCOPED_TRACE("a reverse sweep to a V_Dr other than the diode's fails");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    sweeps.forward += sweep_step;
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); },
                 {"nfet_01v8", "the deck swept the reverse region to"});
}

TEST(FitSelect, JunctionThatNeverConductsFails) {
    SCOPED_TRACE("a junction below 1% of I_D0 up to 1.2 V fails");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = complete_sweeps(model, transfer_of(model), 1e-30);
    ASSERT_LT(std::fabs(sweeps.diode.current.back()), diode_share * sweeps.transfer.current.back());
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); },
                 {"nfet_01v8", "conducts less than 1% of I_D0 up to 1.2 V"});
    std::cout << "diode current at 1.2 V " << sweeps.diode.current.back() << " A fails\n";
}

TEST(FitSelect, NoCurrentFails) {
    SCOPED_TRACE("a transfer sweep with no current fails");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    for (double& current : sweeps.transfer.current)
        current = 0;
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); }, {"nfet_01v8", "I_D0", "not positive"});

    // An empty sweep fails too
    sweeps.transfer = Curve{};
    expect_error([&] { select_points(sweeps, nfet(), model.thermal); }, {"nfet_01v8", "transfer sweep is empty"});
}

TEST(FitJoint, RecoversAKnownModel) {
    SCOPED_TRACE("the fit of sweeps drawn from a known model holds its held-out saturation points within 0.5%");
    AlphaPower model = known_model();
    FitResult result = fit_device(synthetic_sweeps(model), nfet(), 25);
    const AlphaPower& fitted = result.model;
    std::cout << "fitted V_T " << fitted.v_t << " V, alpha " << fitted.alpha << ", K_s " << fitted.k_s << ", V_D0 "
              << fitted.v_d0 << " V, lambda " << fitted.lambda << "/V, g " << fitted.grading << ", n " << fitted.slope
              << "; held-out saturation " << result.sat_pct << "%, triode " << result.triode_pct << "%, reverse "
              << result.reverse_pct << "%\n";
    EXPECT_LT(result.sat_pct, 0.5);
    EXPECT_TRUE(result.written) << result.reason;
    EXPECT_TRUE(result.reason.empty()) << result.reason;
}

TEST(FitJoint, DataOutsideTheModelAreFlagged) {
    SCOPED_TRACE("sweeps drawn from a model with alpha 3.5 are left out");
    AlphaPower model = known_model();
    model.alpha = 3.5;
    model.k_s = 2e-4 / std::pow(model.overdrive(model.vdd), model.alpha);
    FitResult result = fit_device(synthetic_sweeps(model), nfet(), 25);
    std::cout << "fitted V_T " << result.model.v_t << " V, alpha " << result.model.alpha << ", held-out saturation "
              << result.sat_pct << "%: " << (result.written ? "written" : "left out, because " + result.reason)
              << "\n";
    EXPECT_FALSE(result.written);
    EXPECT_NE(result.reason.find("outside"), std::string::npos) << result.reason;
}

TEST(FitLimits, EachLimitJustInsideAndJustPast) {
    SCOPED_TRACE("V_T, alpha, V_D0 and the saturation error each pass just inside and fail just past");
    AlphaPower model = known_model();
    const double low = -0.2, high = 0.8;
    auto judge = [&](double v_t, double alpha, double v_d0, double sat_pct) {
        AlphaPower trial = model;
        trial.v_t = v_t;
        trial.alpha = alpha;
        trial.v_d0 = v_d0;
        std::string reason = outside_model(trial, low, high, sat_pct);
        std::cout << "V_T " << v_t << ", alpha " << alpha << ", V_D0 " << v_d0 << ", sat " << sat_pct << "%: "
                  << (reason.empty() ? "written" : reason) << "\n";
        return reason;
    };
    EXPECT_EQ(judge(0.45, 1.3, 0.6, 1), "");

    // Keep V_T above zero
    EXPECT_NE(judge(0.0, 1.3, 0.6, 1).find("not above zero"), std::string::npos);
    EXPECT_EQ(judge(0.001, 1.3, 0.6, 1), "");

    // Keep V_T off the bounds of its search
    AlphaPower positive = model;
    positive.v_t = 0.05;
    EXPECT_NE(outside_model(positive, 0.05, 0.85, 1).find("bound of its search"), std::string::npos);
    positive.v_t = 0.051;
    EXPECT_EQ(outside_model(positive, 0.05, 0.85, 1), "");
    EXPECT_NE(judge(high, 1.3, 0.6, 1).find("bound of its search"), std::string::npos);
    EXPECT_EQ(judge(high - 0.001, 1.3, 0.6, 1), "");

    // Keep alpha within 0.8 to 2.5
    EXPECT_EQ(judge(0.45, 0.8, 0.6, 1), "");
    EXPECT_NE(judge(0.45, 0.7999, 0.6, 1).find("alpha of 0.7999"), std::string::npos);
    EXPECT_EQ(judge(0.45, 2.5, 0.6, 1), "");
    EXPECT_NE(judge(0.45, 2.5001, 0.6, 1).find("alpha of 2.5001"), std::string::npos);

    // Keep V_D0 off its bounds
    EXPECT_NE(judge(0.45, 1.3, 0.02, 1).find("V_D0 of 0.0200"), std::string::npos);
    EXPECT_EQ(judge(0.45, 1.3, 0.021, 1), "");
    EXPECT_NE(judge(0.45, 1.3, model.vdd, 1).find("V_D0 of 1.8000"), std::string::npos);
    EXPECT_EQ(judge(0.45, 1.3, model.vdd - 0.001, 1), "");

    // Hold the saturation error to 5%
    EXPECT_EQ(judge(0.45, 1.3, 0.6, 5), "");
    EXPECT_NE(judge(0.45, 1.3, 0.6, 5.0001).find("misses by 5.00%"), std::string::npos);
}

TEST(FitLimits, SaturationFigureTakesTheWorseOfHeldOutAndFittedPoints) {
    SCOPED_TRACE("the gated figure is the worst over the held-out and the fitted points, the knee points among them, "
                 "whichever group holds it");
    AlphaPower model = known_model();
    DeviceSweeps sweeps = synthetic_sweeps(model);
    FitPoints points = select_points(sweeps, nfet(), model.thermal);
    ASSERT_EQ(points.knee.size(), static_cast<std::size_t>(fitted_levels));
    EXPECT_LT(saturation_pct(model, points), 1e-6);

    // Move a fitted knee point by 6% and a held-out knee point by 3%
    FitPoints moved = points;
    moved.knee.front().current /= 1.06;
    moved.knee_held.back().current /= 1.03;
    FitPoint worst;
    EXPECT_NEAR(fitted_sat_pct(model, moved), 6, 1e-6);
    EXPECT_NEAR(held_out_sat_pct(model, moved), 3, 1e-6);
    EXPECT_NEAR(saturation_pct(model, moved, &worst), 6, 1e-6);
    EXPECT_DOUBLE_EQ(worst.v_ds, points.knee.front().v_ds);

    // Swap the sizes, so that the held-out point is the worse
    moved = points;
    moved.knee.front().current /= 1.03;
    moved.knee_held.back().current /= 1.06;
    EXPECT_NEAR(saturation_pct(model, moved, &worst), 6, 1e-6);
    EXPECT_DOUBLE_EQ(worst.v_ds, points.knee_held.back().v_ds);

    // Move a fitted transfer point alone
    moved = points;
    moved.transfer.back().current /= 0.93;
    EXPECT_NEAR(saturation_pct(model, moved, &worst), 7, 1e-6);
    EXPECT_DOUBLE_EQ(worst.v_gs, points.transfer.back().v_gs);
    EXPECT_LT(held_out_sat_pct(model, moved), 1e-6) << "no held-out point moved";
    std::cout << "fitted knee 6% and held-out knee 3% give 6% either way round, a fitted transfer point 7% gives 7%\n";
}

TEST(FitLimits, WorstErrorTakesTheLargerInEitherOrder) {
    SCOPED_TRACE("the worst relative error is the larger of two unequal ones, whichever comes first");
    AlphaPower model = known_model();
    FitPoint high{1.2, 1.8, model.current(1.2, 1.8) / 1.02};
    FitPoint low{1.5, 1.8, model.current(1.5, 1.8) / 0.97};
    for (const auto& order : {std::vector<FitPoint>{high, low}, std::vector<FitPoint>{low, high}}) {
        FitPoint worst;
        double error = worst_error_pct(model, order, &worst);
        EXPECT_NEAR(error, 3, 1e-9);
        EXPECT_EQ(worst.v_gs, 1.5);
        std::cout << "worst " << error << "% at V_GS " << worst.v_gs << " V\n";
    }
}

TEST(FitLimits, WorstErrorOfNothingFails) {
    SCOPED_TRACE("an empty list and a point of no current fail");
    AlphaPower model = known_model();
    expect_error([&] { worst_error_pct(model, {}); }, {"no points"});
    std::vector<FitPoint> points = {{1.2, 1.8, model.current(1.2, 1.8)}, {1.5, 0.9, 0}};
    expect_error([&] { worst_error_pct(model, points); }, {"V_GS = 1.5 V, V_DS = 0.9 V", "current 0 A"});
}
