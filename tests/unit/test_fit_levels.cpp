// Fitted and held-out output levels

#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "fit/listing.hpp"
#include "fit/run.hpp"
#include "fit/sweep.hpp"
#include "fit/writer.hpp"
#include "characterize/context.hpp"
#include "characterize/pending.hpp"
#include "kit/kit.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"

#include "expect_error.hpp"
#include "table_corner.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <iostream>
#include <set>
#include <string>
#include <vector>

using namespace jetrim;

namespace {

const std::size_t gaps = fitted_levels - 1;

std::vector<std::size_t> fitted_indices(const std::vector<bool>& flags) {
    std::vector<std::size_t> indices;
    for (std::size_t k = 0; k < flags.size(); ++k)
        if (flags[k])
            indices.push_back(k);
    return indices;
}

// The levels of the old five-level layout over a window of some steps, half up
std::set<long> five_level_gates(long first, long steps) {
    std::set<long> gates;
    for (long j = 0; j <= 4; ++j)
        gates.insert(first + (2 * j * steps + 4) / 8);
    return gates;
}

long gate_index(double v_gs) { return std::lround(v_gs / sweep_step); }

// The held-out points on the sweep's 10 mV steps, without the knee sweeps
std::vector<FitPoint> grid_points(const FitPoints& points) {
    std::vector<FitPoint> grid = points.transfer_held;
    grid.insert(grid.end(), points.saturation_held.begin(), points.saturation_held.end());
    return grid;
}

// The transistor's current at one operating point, from a deck of its own
double transistor_current(const Kit& kit, const Corner& corner, const Device& device, double v_gs, double v_ds,
                          const std::string& root) {
    std::string tree = fmt::format("{}/build/runs/test_fit_levels/{}/{}", root, corner.name, device.name);
    std::string header = write_model_header(kit, corner, "", tree);
    Supplies supplies = supply_set(corner);
    int polarity = device.polarity;
    std::string deck = fmt::format(
        "* {} at V_GS {} V, V_DS {} V\n"
        ".include \"{}\"\n"
        "xdevice d g s b {} w={} l={} ad={} as={} pd={} ps={}\n"
        "vsource s 0 {}\n"
        "vbulk b 0 {}\n"
        "vgs g s {}\n"
        "vds d s 0\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "dc vds {} {} 0.01\n"
        "let current = {} * i(vds)\n"
        "wrdata point.txt current\n"
        "quit\n"
        ".endc\n"
        ".end\n",
        device.name, v_gs, v_ds, header, device.model, device.width, device.length, junction_area(device),
        junction_area(device), junction_perimeter(device), junction_perimeter(device),
        polarity > 0 ? supplies.vgnd : supplies.vpwr, polarity > 0 ? supplies.vnb : supplies.vpb, polarity * v_gs,
        polarity * v_ds, polarity * v_ds, -polarity);
    RunFolder folder(tree + "/w0");
    folder.write_deck("point.sp", deck);
    run_ngspice(folder, "point.sp");
    auto curves = parse_wrdata(read_text(folder.file("point.txt")), folder.file("point.txt"), polarity);
    if (curves.size() != 1 || curves.front().current.size() != 1)
        throw Error(fmt::format("{}: expected one point", folder.file("point.txt")));
    return curves.front().current.front();
}

// Constants of pfet_01v8 at tt_025C_1v50 from a case file, and a fresh sweep to judge them on
struct CaseOnFreshSweep {
    FitRecord record;
    FitPoints points;
};

CaseOnFreshSweep pfet_1v50_case(const Kit& kit, const std::string& path, const std::string& root) {
    Corner corner = table_corner("tt_025C_1v50");
    const Device& device = find_device("pfet_01v8");
    CaseOnFreshSweep result;
    result.record = find_record(read_fit_file(path), corner.name, path);
    DeviceSweeps sweeps = sweep_device(kit, corner, device, "", "test_fit_levels", root);
    result.points = select_points(sweeps, device, result.record.model.thermal);
    return result;
}

// The point just past the knee of the lowest level at tt_025C_1v50
const double knee_test_v_gs = 0.83;
const double knee_test_v_ds = 0.275;

// pfet_01v8 at tt_025C_1v50 stands in signoff/pending while its fit misses.
// The tests of its fit then print the miss and require the fit to leave it
// out, and once the row goes they require every figure within the bound.
const std::string pfet_1v50_key = fit_key("pfet_01v8", "tt_025C_1v50");

bool listed_in_pending(const std::string& key) {
    auto keys = read_pending_keys("signoff/pending");
    return std::find(keys.begin(), keys.end(), key) != keys.end();
}

// Fit pfet_01v8 at tt_025C_1v50 on a fresh sweep in a folder of its own
FitResult fit_pfet_1v50(const Kit& kit, const std::string& root) {
    Corner corner = table_corner("tt_025C_1v50");
    const Device& device = find_device("pfet_01v8");
    DeviceSweeps sweeps = sweep_device(kit, corner, device, "", "test_fit_levels", root);
    return fit_device(sweeps, device, corner.temp);
}

// Check the fit's verdict against the row, and say whether the row stands
bool check_pfet_1v50_verdict(const FitResult& result) {
    if (listed_in_pending(pfet_1v50_key)) {
        std::cout << "listed miss " << pfet_1v50_key << ": " << result.reason << "\n";
        EXPECT_FALSE(result.written) << pfet_1v50_key << " stands in signoff/pending, but the fit is written";
        return true;
    }
    EXPECT_TRUE(result.written) << result.reason;
    EXPECT_LE(result.sat_pct, sat_limit_pct);
    return false;
}

}  // namespace

TEST(FitLevels, SpreadEvenlyFromTheFirstLevelToTheLast) {
    SCOPED_TRACE("the fitted levels take both ends and lie evenly between, with a held-out level in every gap");
    for (std::size_t count : {2 * gaps + 1, 3 * gaps + 2, 68ul, 131ul}) {
        std::vector<bool> flags = fitted_level_flags(count);
        ASSERT_EQ(flags.size(), count);
        std::vector<std::size_t> indices = fitted_indices(flags);
        ASSERT_EQ(indices.size(), static_cast<std::size_t>(fitted_levels)) << count << " levels";
        EXPECT_EQ(indices.front(), 0u);
        EXPECT_EQ(indices.back(), count - 1);
        for (std::size_t j = 0; j < indices.size(); ++j) {
            double ideal = static_cast<double>(j) * (count - 1) / gaps;
            EXPECT_LE(std::fabs(indices[j] - ideal), 0.5) << count << " levels, fitted level " << j;
            if (j > 0) {
                EXPECT_GE(indices[j] - indices[j - 1], 2u) << count << " levels, gap " << j;
            }
        }
        std::cout << count << " levels: fitted at";
        for (std::size_t index : indices)
            std::cout << " " << index;
        std::cout << "\n";
    }
}

TEST(FitLevels, HalfStepRoundsUp) {
    SCOPED_TRACE("a fitted level that falls midway between two steps takes the upper one");
    std::size_t steps = 2 * gaps + gaps / 2;
    ASSERT_EQ(gaps % 2, 0u);
    std::vector<std::size_t> indices = fitted_indices(fitted_level_flags(steps + 1));
    ASSERT_EQ(indices.size(), static_cast<std::size_t>(fitted_levels));
    EXPECT_EQ(indices[1], 3u) << "the first inner level lies at 2.5 steps";
    std::cout << steps << " steps: the first inner level at 2.5 steps goes to step " << indices[1] << "\n";
}

TEST(FitLevels, OneLevelTooFewFails) {
    SCOPED_TRACE("a held-out level between each fitted pair needs twice the gaps plus one levels");
    std::vector<bool> flags = fitted_level_flags(2 * gaps + 1);
    for (std::size_t k = 0; k < flags.size(); ++k)
        EXPECT_EQ(flags[k], k % 2 == 0) << "level " << k;
    expect_error([] { fitted_level_flags(2 * gaps); }, {std::to_string(2 * gaps) + " output levels", "too few"});
    expect_error([] { fitted_level_flags(0); }, {"0 output levels", "too few"});
    std::cout << 2 * gaps + 1 << " levels alternate, " << 2 * gaps << " fail\n";
}

// The constants in the case were written by the five-level fit, which saw the
// output curves at five gate levels only. Swept at every gate step, they miss
// between those levels while every held-out point on them passes.
TEST(Simulation, FiveLevelConstantsOfPfet01v8MissBetweenTheirLevelsAtTt1v50) {
    Kit kit(Kit::default_root());

    // Sweep the device and judge the constants on the 10 mV steps, as the fit bench did then
    auto [record, points] =
        pfet_1v50_case(kit, "tests/cases/fit/five_levels/pfet_01v8.csv", "build/test_fit_levels/five");
    ASSERT_TRUE(record.written);
    ASSERT_LE(record.sat_pct, sat_limit_pct) << "the five-level fit wrote its own figure within the bound";
    FitPoint worst;
    double sat_pct = worst_error_pct(record.model, grid_points(points), &worst);

    // Split the held-out saturation points by the five levels they were fitted on
    long first = gate_index(points.window_vgs);
    std::set<long> five = five_level_gates(first, gate_index(record.corner.vdd) - first);
    std::vector<FitPoint> on_levels = points.transfer_held, between;
    for (const auto& point : points.saturation_held)
        (five.count(gate_index(point.v_gs)) ? on_levels : between).push_back(point);
    double on_levels_pct = worst_error_pct(record.model, on_levels);
    double between_pct = worst_error_pct(record.model, between);
    std::cout << fmt::format("pfet_01v8 at tt_025C_1v50, five-level constants: {:.2f}% on their levels, {:.2f}% "
                             "between them, worst at V_GS {:.2f} V, V_DS {:.2f} V (the fit wrote {:.2f}%)\n",
                             on_levels_pct, between_pct, worst.v_gs, worst.v_ds, record.sat_pct);

    EXPECT_LE(on_levels_pct, sat_limit_pct);
    EXPECT_GT(between_pct, sat_limit_pct);
    EXPECT_GT(sat_pct, sat_limit_pct);
    EXPECT_EQ(five.count(gate_index(worst.v_gs)), 0u) << "worst at V_GS " << worst.v_gs << " V";
}

// Fit pfet_01v8 at tt_025C_1v50 and judge it at every gate level it never saw
TEST(Simulation, Pfet01v8HoldsBetweenItsFittedLevelsAtTt1v50) {
    Kit kit(Kit::default_root());
    FitResult result = fit_pfet_1v50(kit, "build/test_fit_levels/fit");

    // Take the worst over the levels between the fitted ones alone
    std::set<long> fitted_gates;
    for (const auto& point : result.points.saturation)
        fitted_gates.insert(gate_index(point.v_gs));
    std::vector<FitPoint> between;
    for (const auto& point : result.points.saturation_held)
        if (!fitted_gates.count(gate_index(point.v_gs)))
            between.push_back(point);
    ASSERT_FALSE(between.empty());
    double between_pct = worst_error_pct(result.model, between);
    std::cout << fmt::format("pfet_01v8 at tt_025C_1v50: saturation {:.2f}% (worst at V_GS {:.3f} V, V_DS "
                             "{:.4f} V), {:.2f}% over the {} points between the {} fitted levels\n",
                             result.sat_pct, result.worst_saturation.v_gs, result.worst_saturation.v_ds, between_pct,
                             between.size(), fitted_gates.size());

    EXPECT_LE(between_pct, sat_limit_pct);
    check_pfet_1v50_verdict(result);
}

// The constants in the case were written by the nine-level fit, which saw the
// output curves on 10 mV drain steps only. They hold on those steps and miss
// just past the knee of the window's lowest level.
TEST(Simulation, NineLevelConstantsOfPfet01v8MissAtTheKneeAtTt1v50) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v50");
    const Device& device = find_device("pfet_01v8");

    // Judge the constants on the 10 mV steps and on every point of the knee sweeps, none of which they saw
    auto [record, points] =
        pfet_1v50_case(kit, "tests/cases/fit/nine_levels/pfet_01v8.csv", "build/test_fit_levels/nine");
    ASSERT_TRUE(record.written);
    ASSERT_LE(record.sat_pct, sat_limit_pct) << "the nine-level fit wrote its own figure within the bound";
    double grid_pct = worst_error_pct(record.model, grid_points(points));
    std::vector<FitPoint> knee_sweeps = points.knee;
    knee_sweeps.insert(knee_sweeps.end(), points.knee_held.begin(), points.knee_held.end());
    FitPoint worst;
    double knee_pct = worst_error_pct(record.model, knee_sweeps, &worst);

    // Simulate the point on its own
    double current = transistor_current(kit, corner, device, knee_test_v_gs, knee_test_v_ds, "build/test_fit_levels/nine");
    double point_pct = std::fabs(record.model.current(knee_test_v_gs, knee_test_v_ds) / current - 1) * 100;
    std::cout << fmt::format("pfet_01v8 at tt_025C_1v50, nine-level constants: {:.2f}% on the 10 mV steps, {:.2f}% "
                             "on the knee sweeps (worst at V_GS {:.3f} V, V_DS {:.4f} V), {:.2f}% at V_GS {} V, V_DS "
                             "{} V (the fit wrote {:.2f}%)\n",
                             grid_pct, knee_pct, worst.v_gs, worst.v_ds, point_pct, knee_test_v_gs, knee_test_v_ds,
                             record.sat_pct);

    EXPECT_LE(grid_pct, sat_limit_pct);
    EXPECT_GT(knee_pct, sat_limit_pct);
    EXPECT_GT(point_pct, sat_limit_pct);
    EXPECT_NEAR(worst.v_gs, points.window_vgs, 1e-9) << "worst on the window's lowest level";
    EXPECT_LT(worst.v_ds, knee_test_v_ds) << "worst at the knee";
}

// Fit pfet_01v8 at tt_025C_1v50 and judge it just past the knee of its lowest level
TEST(Simulation, Pfet01v8HoldsAtTheKneeOfItsLowestLevelAtTt1v50) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v50");
    const Device& device = find_device("pfet_01v8");
    FitResult result = fit_pfet_1v50(kit, "build/test_fit_levels/knee");
    double knee_pct = worst_error_pct(result.model, result.points.knee_held);
    double current = transistor_current(kit, corner, device, knee_test_v_gs, knee_test_v_ds, "build/test_fit_levels/knee");
    double point_pct = std::fabs(result.model.current(knee_test_v_gs, knee_test_v_ds) / current - 1) * 100;
    std::cout << fmt::format("pfet_01v8 at tt_025C_1v50: saturation {:.2f}% (worst at V_GS {:.3f} V, V_DS {:.4f} V), "
                             "{:.2f}% on the held-out points alone, {:.2f}% on the held-out knee sweeps, {:.2f}% at "
                             "V_GS {} V, V_DS {} V\n",
                             result.sat_pct, result.worst_saturation.v_gs, result.worst_saturation.v_ds,
                             result.held_out_pct, knee_pct, point_pct, knee_test_v_gs, knee_test_v_ds);
    if (check_pfet_1v50_verdict(result))
        return;
    EXPECT_LE(knee_pct, sat_limit_pct);
    EXPECT_LE(point_pct, sat_limit_pct);
}
