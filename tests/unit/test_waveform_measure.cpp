// Measured driver waveform

#include "characterize/context.hpp"
#include "characterize/kit_index.hpp"
#include "characterize/ranges.hpp"
#include "characterize/waveform.hpp"
#include "characterize/waveform_measure.hpp"
#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"
#include "inverter_arc.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <tuple>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string cases = "tests/cases/waveform/";
const double fF = 1e-15;
const double ps = 1e-12;

// Write samples of a function of time from 0 to end, n steps apart, as wrdata does
std::string write_samples(const std::string& name, const std::function<double(double)>& volts, double end, int steps) {
    std::string path = "build/test_waveform/" + name;
    fs::create_directories("build/test_waveform");
    std::ofstream file(path);
    for (int k = 0; k <= steps; ++k) {
        double time = end * k / steps;
        file << " " << std::scientific << time << "  " << volts(time) << " \n";
    }
    return path;
}

// Straight-line samples through given corners
OutputSamples corners_of(const std::vector<std::pair<double, double>>& points) {
    OutputSamples samples;
    for (const auto& [time, volts] : points) {
        samples.times.push_back(time);
        samples.volts.push_back(volts);
    }
    return samples;
}

// An edge whose shares rise straight, so that its slew thresholds lie slew apart
StageEdge straight_edge(double slew) {
    StageEdge edge;
    for (double share : row_shares())
        edge.times.push_back(share * slew / 0.6);
    edge.slew = slew;
    return edge;
}

// A straight edge whose share 1 comes a given number of slews after its start
StageEdge tailed_edge(double slew, double tail) {
    StageEdge edge = straight_edge(slew);
    if (tail > 0)
        edge.times.back() = tail * slew;
    return edge;
}

// A stage whose edges follow laws of the load, simulated as decks/waveform.sp
// would be. A tail of 0 keeps the straight edge's share 1.
struct StageModel {
    std::function<double(double)> fall;
    std::function<double(double)> rise;
    int decks = 0;
    int points = 0;
    double fall_tail = 0;
    double rise_tail = 0;

    StageSimulator simulator() {
        return [this](const std::vector<StagePlan>& plans, double stop_slew) {
            ++decks;
            std::vector<StagePoint> result;
            for (const auto& plan : plans) {
                ++points;
                StagePoint point{plan.load, tailed_edge(fall(plan.load), fall_tail),
                                 tailed_edge(rise(plan.load), rise_tail)};
                result.push_back(point);
                if (stop_slew > 0 && point.fall.slew > stop_slew && point.rise.slew > stop_slew)
                    break;
            }
            return result;
        };
    }
};

// An inverter-like law: a bare slew and a slope per femtofarad
std::function<double(double)> linear_law(double bare, double per_fF) {
    return [=](double load) { return bare + per_fF * load / fF; };
}

void expect_rows_within_tolerance(const WaveformMeasurement& measurement, const std::vector<double>& slews) {
    for (const auto* rows : {&measurement.rise_rows, &measurement.fall_rows}) {
        ASSERT_EQ(rows->size(), slews.size());
        for (std::size_t k = 0; k < slews.size(); ++k) {
            const MeasuredRow& row = (*rows)[k];
            EXPECT_EQ(row.slew, slews[k]);
            if (!row.fastest) {
                EXPECT_TRUE(within_tolerance(row.achieved, row.slew)) << row.slew / ps << " ps: " << row.achieved / ps;
            }
        }
    }
}

}  // namespace

TEST(StageEdge, KickIsTrimmedAway) {
    // A rising edge kicked 21% the wrong way before it rises straight from 2 to 12
    double vdd = 1.2;
    OutputSamples samples = corners_of({{0, 0}, {1, 0}, {1.5, -0.21 * vdd}, {2, 0}, {12, vdd}, {20, vdd}});
    StageEdge edge = measure_stage_edge(samples, 0, 20, true, vdd, Thresholds{}, "kick");
    std::cout << "rising edge with a kick: share 0.1 at " << edge.times[1] << ", slew " << edge.slew << "\n";
    ASSERT_EQ(edge.times.size(), 13u);
    double start = 2 + 0.001 * 10;
    EXPECT_NEAR(edge.times[1], 3 - start, 1e-12);
    EXPECT_NEAR(edge.times[5], 7 - start, 1e-12);
    EXPECT_NEAR(edge.times[12], 2 + 0.99 * 10 - start, 1e-12);
    EXPECT_NEAR(edge.slew, 6, 1e-12);

    // The falling edge counts from the supply down, its kick above the supply
    OutputSamples falling = corners_of({{0, vdd}, {1, vdd}, {1.5, 1.21 * vdd}, {2, vdd}, {12, 0}, {20, 0}});
    StageEdge down = measure_stage_edge(falling, 0, 20, false, vdd, Thresholds{}, "kick");
    for (std::size_t k = 0; k < edge.times.size(); ++k)
        EXPECT_NEAR(down.times[k], edge.times[k], 1e-12) << k;
    EXPECT_NEAR(down.slew, 6, 1e-12);
}

TEST(StageEdge, SlowTailMeetsItsExponential) {
    // An RC edge: each share's time is -tau ln(1 - share), the last at 99%
    double tau = 100 * ps, vdd = 1.8;
    std::string path = write_samples("tail.txt", [&](double t) { return vdd * (1 - std::exp(-t / tau)); }, 8 * tau, 1600);
    StageEdge edge = measure_stage_edge(read_output_samples(path), 0, 8 * tau, true, vdd, Thresholds{}, path);
    double start = -tau * std::log(1 - 0.001);
    for (std::size_t k = 1; k < 10; ++k) {
        double expected = -tau * std::log(1 - k / 10.0) - start;
        EXPECT_NEAR(edge.times[k], expected, 1e-4 * tau) << "share " << k / 10.0;
    }
    EXPECT_NEAR(edge.times[10], tau * std::log(20.0) - start, 1e-4 * tau);
    EXPECT_NEAR(edge.times[11], tau * std::log(50.0) - start, 1e-4 * tau);
    EXPECT_NEAR(edge.times[12], tau * std::log(100.0) - start, 1e-4 * tau);
    EXPECT_NEAR(edge.slew, tau * std::log(4.0), 1e-4 * tau);
    std::cout << "exponential tail: 80% to 99% takes " << (edge.times[12] - edge.times[8]) / edge.slew
              << " slews, slew " << edge.slew / ps << " ps against " << tau * std::log(4.0) / ps << " ps\n";

    // The derate divides the slew
    Thresholds derated;
    derated.slew_derate = 0.5;
    EXPECT_NEAR(measure_stage_edge(read_output_samples(path), 0, 8 * tau, true, vdd, derated, path).slew,
                2 * tau * std::log(4.0), 2e-4 * tau);
}

TEST(StageEdge, EdgeThatNeverReaches99PercentFails) {
    double tau = 100 * ps, vdd = 1.8;
    std::string path = write_samples("short_tail.txt", [&](double t) { return vdd * (1 - std::exp(-t / tau)); }, 4.5 * tau, 900);
    expect_error([&] { measure_stage_edge(read_output_samples(path), 0, 4.5 * tau, true, vdd, Thresholds{}, path); },
                 {"short_tail.txt", "never reaches 99% of its swing"});

    // Just past 99% it passes
    std::string longer = write_samples("just_99.txt", [&](double t) { return vdd * (1 - std::exp(-t / tau)); }, 4.62 * tau, 924);
    StageEdge edge = measure_stage_edge(read_output_samples(longer), 0, 4.62 * tau, true, vdd, Thresholds{}, longer);
    std::cout << "an RC edge ending at 98.9% fails, one ending at 99.0% gives share 1 at " << edge.times[12] / tau << " tau\n";
}

TEST(StageEdge, OutputMustStartWithinTheBand) {
    double vdd = 1;
    auto edge_from = [&](double start) {
        return corners_of({{0, start * vdd}, {1, start * vdd}, {11, vdd}, {12, vdd}});
    };
    measure_stage_edge(edge_from(0.0009), 0, 12, true, vdd, Thresholds{}, "inside");
    expect_error([&] { measure_stage_edge(edge_from(0.0011), 0, 12, true, vdd, Thresholds{}, "outside"); },
                 {"outside", "starts 0.11% of its swing from its rail, not within 0.1%"});
    expect_error([&] { measure_stage_edge(edge_from(-0.0011), 0, 12, true, vdd, Thresholds{}, "below"); },
                 {"below", "not within 0.1%"});
}

TEST(StageEdge, EachEdgeIsReadInItsOwnWindow) {
    // The output falls from 1 to 3, then rises from 11 to 13
    double vdd = 1.8;
    OutputSamples samples = corners_of({{0, vdd}, {1, vdd}, {3, 0}, {10, 0}, {11, 0}, {13, vdd}, {20, vdd}});
    StageEdge fall = measure_stage_edge(samples, 0, 10, false, vdd, Thresholds{}, "both");
    StageEdge rise = measure_stage_edge(samples, 10, 20, true, vdd, Thresholds{}, "both");
    EXPECT_NEAR(fall.slew, 1.2, 1e-12);
    EXPECT_NEAR(rise.slew, 1.2, 1e-12);
    expect_error([&] { measure_stage_edge(samples, 0, 10, true, vdd, Thresholds{}, "wrong edge"); },
                 {"wrong edge", "not within 0.1%"});
    expect_error([&] { measure_stage_edge(samples, 2.5, 10, false, vdd, Thresholds{}, "flat"); },
                 {"flat", "not within 0.1%"});
    expect_error([&] { measure_stage_edge(samples, 4, 11.5, true, vdd, Thresholds{}, "no edge"); },
                 {"no edge", "never crosses half its swing"});
    expect_error([&] { measure_stage_edge(samples, 30, 40, true, vdd, Thresholds{}, "empty"); },
                 {"empty", "fewer than two samples"});
}

TEST(StageEdge, GarbledOrMissingSamplesFail) {
    struct Case {
        std::string file;
        std::vector<std::string> parts;
    };
    for (const Case& test : {
             Case{"one_column.txt", {"one_column.txt:2", "expected a time and a voltage"}},
             Case{"three_columns.txt", {"three_columns.txt:1", "expected a time and a voltage"}},
             Case{"not_number.txt", {"not_number.txt:2", "'1.0O000000e+00' is not a number"}},
             Case{"time_not_rising.txt", {"time_not_rising.txt:3", "does not rise"}},
             Case{"one_sample.txt", {"one_sample.txt hold 1 samples, fewer than two"}},
             Case{"none.txt", {"output samples tests/cases/waveform/samples/none.txt not found"}},
         }) {
        std::cout << "reading " << test.file << "\n";
        expect_error([&] { read_output_samples(cases + "samples/" + test.file); }, test.parts);
    }
}

TEST(StageEdge, RowCrossesItsThresholdsSlewTimesDerateApart) {
    double tau = 100 * ps, vdd = 1.8;
    OutputSamples samples;
    for (int k = 0; k <= 1600; ++k) {
        samples.times.push_back(k * tau / 200);
        samples.volts.push_back(k < 10 ? vdd : vdd * std::exp(-(k - 10) / 200.0));
    }
    Thresholds thresholds;
    thresholds.slew_derate = 0.5;
    StageEdge edge = measure_stage_edge(samples, 0, 8 * tau, false, vdd, thresholds, "falling RC edge");
    for (double slew : {10 * ps, 300 * ps}) {
        std::vector<double> row = edge_row(edge, false, slew, thresholds);
        ASSERT_EQ(row.size(), 13u);
        EXPECT_EQ(row.front(), 0.0);
        EXPECT_NEAR(row[8] - row[2], slew * 0.5, 1e-9 * slew);
        std::cout << "row for " << slew / ps << " ps: shares 0.2 to 0.8 " << (row[8] - row[2]) / ps
                  << " ps apart, share 1 at " << row[12] / ps << " ps\n";
    }
}

// Count the slews of a list within 1e-9 relative of a value
std::size_t count_near(const std::vector<double>& slews, double value) {
    return static_cast<std::size_t>(std::count_if(slews.begin(), slews.end(), [&](double slew) {
        return std::fabs(slew - value) <= 1e-9 * value;
    }));
}

// Expect a sorted list with no gap wider than a twentieth of a decade
void expect_filled(const std::vector<double>& slews) {
    for (std::size_t k = 1; k < slews.size(); ++k) {
        EXPECT_GT(slews[k], slews[k - 1]) << k;
        EXPECT_LE(slews[k] / slews[k - 1], std::pow(10.0, 1.0 / fill_rows_per_decade) * (1 + 1e-9)) << k;
    }
}

TEST(SlewList, UnionOfEveryArcOfEveryCell) {
    // Hold each index slew once, the two 1e-9 relative apart as one, and fill between them
    SlewList list = corner_slews(cases + "index", "tt_025C_1v80");
    std::vector<double> expected{0.01e-9, 0.05e-9, 0.050000000101e-9, 0.2e-9, 0.3e-9, 0.7e-9, 1.5e-9};
    std::cout << list.slews.size() << " slews from " << list.files << " files\n";
    EXPECT_EQ(list.files, 2);
    for (double slew : expected)
        EXPECT_EQ(count_near(list.slews, slew), 1u) << slew / ps << " ps";
    EXPECT_EQ(count_near(list.slews, 0.0500000000249e-9), 1u);
    EXPECT_NEAR(list.slews.front(), 10 * ps, 1e-9 * ps);
    EXPECT_NEAR(list.slews.back(), 1500 * ps, 1e-9 * ps);
    expect_filled(list.slews);

    // 10 ps to 1.5 ns spans 2.18 decades, so 43 rows fill it
    EXPECT_EQ(list.slews.size(), expected.size() + 43u);

    // Take the other corner's file alone: 20 ps to 2.9 ns spans 2.16 decades
    SlewList other = corner_slews(cases + "index", "tt_025C_1v20");
    EXPECT_EQ(other.files, 1);
    for (double slew : {0.02e-9, 0.4e-9, 2.9e-9})
        EXPECT_EQ(count_near(other.slews, slew), 1u) << slew / ps << " ps";
    EXPECT_EQ(other.slews.size(), 3u + 43u);
    expect_filled(other.slews);
}

TEST(SlewList, FillSpacesRowsATwentiethOfADecade) {
    // Give the same slews in both orders, a decade apart, and one slew alone
    for (const auto& slews : {std::vector<double>{10 * ps, 100 * ps}, std::vector<double>{100 * ps, 10 * ps}}) {
        std::vector<double> filled = fill_slews(slews);
        ASSERT_EQ(filled.size(), 21u);
        EXPECT_DOUBLE_EQ(filled.front(), 10 * ps);
        EXPECT_DOUBLE_EQ(filled.back(), 100 * ps);
        EXPECT_NEAR(filled[10], std::sqrt(10.0) * 10 * ps, 1e-9 * ps);
        expect_filled(filled);
    }
    EXPECT_EQ(fill_slews({50 * ps}), std::vector<double>{50 * ps});

    // Just past a twentieth of a decade takes a second step, exactly one takes none
    double step = std::pow(10.0, 1.0 / 20);
    EXPECT_EQ(fill_slews({10 * ps, 10 * ps * step * (1 + 1e-6)}).size(), 3u);
    EXPECT_EQ(fill_slews({10 * ps, 10 * ps * step}).size(), 2u);
}

TEST(SlewList, FillOfNoSlewOrANonPositiveSlewFails) {
    expect_error([] { fill_slews({}); }, {"no slew to fill between"});
    expect_error([] { fill_slews({0, 100 * ps}); }, {"a slew of 0 ps is not positive"});
    expect_error([] { fill_slews({100 * ps, -5 * ps}); }, {"a slew of -5 ps is not positive"});
}

TEST(SlewList, EqualTo1e9RelativeIsOneSlew) {
    // Just inside and just past the limit, given in both orders
    for (const auto& values : {std::vector<double>{1.0, 1.0 + 0.9e-9, 1.0 + 2.1e-9, 0.5},
                               std::vector<double>{0.5, 1.0 + 2.1e-9, 1.0 + 0.9e-9, 1.0}}) {
        std::vector<double> merged = merge_slews(values);
        ASSERT_EQ(merged.size(), 3u);
        EXPECT_EQ(merged[0], 0.5);
        EXPECT_EQ(merged[1], 1.0);
        EXPECT_EQ(merged[2], 1.0 + 2.1e-9);
    }
}

TEST(SlewList, MissingFolderOrCornerFails) {
    expect_error([&] { corner_slews(cases + "no_index", "tt_025C_1v80"); },
                 {"index folder tests/cases/waveform/no_index not found"});
    expect_error([&] { corner_slews(cases + "index", "tt_025C_1v50"); },
                 {"index folder tests/cases/waveform/index holds no index file CELL/tt_025C_1v50.idx"});
    expect_error([&] { corner_slews(cases + "garbled_index", "tt_025C_1v80"); },
                 {"garbled_index/cell_a/tt_025C_1v80.idx:6", "index_1 does not increase"});
}

TEST(SlewList, KitSlewsWhereTheCornerHasNoIndex) {
    // Take the kit's index of each cell folder when the corner has no file
    Kit kit(Kit::default_root());
    liberty::Group library = liberty::read_file(kit.shipped_liberty("tt_025C_1v80"));
    EXPECT_EQ(corner_index_files(cases + "kit_cells", "tt_025C_1v80"), 2);
    EXPECT_EQ(corner_index_files(cases + "kit_cells", "tt_025C_1v50"), 0);
    SlewList list = kit_slews(cases + "kit_cells", library, 1.5);
    std::cout << "kit slews of " << list.files << " cells:";
    for (double slew : list.slews)
        std::cout << " " << slew / ps;
    std::cout << " ps\n";
    EXPECT_EQ(list.files, 2);
    EXPECT_NEAR(list.slews.front(), 10 * ps, 1e-6 * ps);
    EXPECT_NEAR(list.slews.back(), 1500 * ps, 1e-6 * ps);

    // Hold every kit slew, and no gap wider than a twentieth of a decade
    for (double kit : {10.0, 23.0506, 53.1329, 122.474, 282.311, 650.743, 1500.0})
        EXPECT_TRUE(std::any_of(list.slews.begin(), list.slews.end(),
                                [&](double slew) { return std::fabs(slew - kit * ps) < 1e-9 * kit * ps; }))
            << kit << " ps";
    for (std::size_t k = 1; k < list.slews.size(); ++k)
        EXPECT_LE(list.slews[k] / list.slews[k - 1], std::pow(10.0, 1.0 / 20) * (1 + 1e-9)) << k;
    EXPECT_EQ(list.slews.size(), 7u + 43u);

    // Move the kit's axes onto a corner whose max_transition is 3.1 ns
    SlewList moved = kit_slews(cases + "kit_cells", library, 3.1);
    std::cout << "kit slews moved to 3.1 ns: " << moved.slews.size() << " from " << moved.slews.front() / ps
              << " to " << moved.slews.back() / ps << " ps\n";
    EXPECT_EQ(moved.files, 2);
    EXPECT_NEAR(moved.slews.front(), 10 * ps, 1e-6 * ps);
    EXPECT_NEAR(moved.slews.back(), 3100 * ps, 1e-6 * ps);
    for (const char* cell : {"sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__nand2_4"})
        for (const auto& [arc, axes] : kit_index(library, cell))
            for (double slew : stretch_axis(axes.index_1, 3.1))
                EXPECT_EQ(count_near(moved.slews, slew * 1e-9), 1u) << cell << " " << arc << " " << slew << " ns";
    expect_filled(moved.slews);
    EXPECT_EQ(count_near(moved.slews, 1500 * ps), 0u);

    // Fail on a missing folder and on a cell the kit does not ship
    expect_error([&] { kit_slews(cases + "no_index", library, 1.5); }, {"index folder tests/cases/waveform/no_index not found"});
    expect_error([&] { kit_slews(cases + "index", library, 1.5); }, {"no cell cell_a"});
}

TEST(LoadSearch, LogLogBetweenBracketingLoads) {
    // A power law is a straight line in log-log, so interpolation is exact off the grid
    auto law = [](double load) { return 40 * ps * std::pow(load / fF, 0.7); };
    std::vector<LoadSlew> points{{0, 25 * ps}};
    for (double load : {1 * fF, 3 * fF, 10 * fF, 30 * fF, 100 * fF})
        points.push_back({load, law(load)});
    std::vector<LoadSlew> reversed(points.rbegin(), points.rend());
    for (double load : {1.7 * fF, 4.2 * fF, 77 * fF}) {
        double found = estimate_load(points, law(load), "law");
        std::cout << "slew " << law(load) / ps << " ps: load " << found / fF << " fF against " << load / fF << " fF\n";
        EXPECT_NEAR(found, load, 1e-9 * load);
        EXPECT_NEAR(estimate_load(reversed, law(load), "law"), load, 1e-9 * load);
        EXPECT_NEAR(expected_slew(points, load, "law"), law(load), 1e-9 * law(load));
        EXPECT_NEAR(expected_slew(reversed, load, "law"), law(load), 1e-9 * law(load));
    }

    // Between no capacitor and the first load, linearly in load
    EXPECT_NEAR(estimate_load(points, 32.5 * ps, "law"), 0.5 * fF, 1e-9 * fF);
    EXPECT_NEAR(expected_slew(points, 0.5 * fF, "law"), 32.5 * ps, 1e-9 * ps);

    // The ends of the grid
    EXPECT_NEAR(estimate_load(points, law(100 * fF), "law"), 100 * fF, 1e-9 * fF);
    EXPECT_NEAR(estimate_load(points, 25 * ps, "law"), 0, 1e-21);
}

TEST(LoadSearch, SlewOutsideThePointsFails) {
    std::vector<LoadSlew> points{{0, 25 * ps}, {1 * fF, 40 * ps}, {10 * fF, 100 * ps}};
    expect_error([&] { estimate_load(points, 101 * ps, "rising row 0.101 ns"); },
                 {"rising row 0.101 ns", "no two loads bracket a slew of 101 ps"});
    expect_error([&] { estimate_load(points, 24 * ps, "rising row"); }, {"no two loads bracket a slew of 24 ps"});
    expect_error([&] { expected_slew(points, 11 * fF, "rising row"); }, {"a load of 11 fF lies outside"});
}

TEST(LoadSearch, TwoPercentEitherSide) {
    double slew = 100 * ps;
    EXPECT_TRUE(within_tolerance(101.99 * ps, slew));
    EXPECT_FALSE(within_tolerance(102.01 * ps, slew));
    EXPECT_TRUE(within_tolerance(98.01 * ps, slew));
    EXPECT_FALSE(within_tolerance(97.99 * ps, slew));
}

TEST(WaveformSearch, FastRowsTakeTheFastestShape) {
    StageModel model{linear_law(28 * ps, 3 * ps), linear_law(31 * ps, 3.2 * ps)};
    std::vector<double> slews{10 * ps, 20 * ps, 31.3 * ps, 60 * ps, 200 * ps};
    WaveformMeasurement measurement = search_waveform(slews, Thresholds{}, model.simulator(), "model");
    expect_rows_within_tolerance(measurement, slews);
    for (std::size_t k : {0, 1}) {
        EXPECT_TRUE(measurement.rise_rows[k].fastest);
        EXPECT_TRUE(measurement.fall_rows[k].fastest);
        EXPECT_EQ(measurement.rise_rows[k].load, 0.0);
        EXPECT_NEAR(measurement.rise_rows[k].achieved, 31 * ps, 1e-20);
    }

    // 31.3 ps lies within 2% of the bare rising edge but above the bare falling edge's 2%
    EXPECT_FALSE(measurement.rise_rows[2].fastest);
    EXPECT_EQ(measurement.rise_rows[2].load, 0.0);
    EXPECT_GT(measurement.fall_rows[2].load, 0.0);

    // Each row crosses its slew thresholds its own slew apart
    const WaveformEdge& rise = measurement.waveform.rise;
    for (std::size_t k = 0; k < slews.size(); ++k)
        EXPECT_NEAR(rise.times[k][8] - rise.times[k][2], slews[k], 1e-9 * slews[k]);
    std::cout << model.decks << " decks, " << model.points << " points\n";
}

TEST(WaveformSearch, NearestPointWithinTheToleranceIsTaken) {
    // A nearly flat law puts several sweep loads within 2% of each row
    StageModel model{linear_law(100 * ps, 0.001 * ps), linear_law(100 * ps, 0.001 * ps)};
    std::vector<double> slews{100.3 * ps, 100.5 * ps};
    WaveformMeasurement measurement = search_waveform(slews, Thresholds{}, model.simulator(), "flat");
    std::cout << "100.3 ps from " << measurement.rise_rows[0].load / fF << " fF, 100.5 ps from "
              << measurement.rise_rows[1].load / fF << " fF, " << model.decks << " decks\n";
    EXPECT_NEAR(measurement.rise_rows[0].load, 316.228 * fF, 0.01 * fF);
    EXPECT_NEAR(measurement.rise_rows[1].load, 562.341 * fF, 0.01 * fF);
    EXPECT_EQ(model.decks, 1);
}

TEST(WaveformSearch, CorrectionsReachACurvedLaw) {
    // A bend between sweep loads throws the first estimate off by more than 2%
    auto bent = [](double load) {
        double x = load / fF;
        return 30 * ps + 2 * ps * x + 40 * ps * std::pow(std::max(0.0, x - 12), 0.5);
    };
    StageModel model{bent, linear_law(31 * ps, 3.2 * ps)};
    std::vector<double> slews;
    for (double slew = 40 * ps; slew < 400 * ps; slew *= 1.15)
        slews.push_back(slew);
    WaveformMeasurement measurement = search_waveform(slews, Thresholds{}, model.simulator(), "bent");
    expect_rows_within_tolerance(measurement, slews);
    std::cout << slews.size() << " rows per edge in " << model.decks << " decks of " << model.points << " points\n";
    EXPECT_GE(model.decks, 3) << "no correction was needed, so the law tests nothing";
    EXPECT_LE(model.decks, 2 + load_corrections);
}

TEST(WaveformSearch, RowInAGapFailsAfterTheLastCorrection) {
    // The rising slew jumps from 60 ps to 160 ps at 10 fF, so 80 ps cannot be made
    auto jump = [](double load) { return 30 * ps + 3 * ps * load / fF + (load >= 10 * fF ? 100 * ps : 0); };
    StageModel model{linear_law(28 * ps, 3 * ps), jump};
    expect_error([&] { search_waveform({50 * ps, 80 * ps, 300 * ps}, Thresholds{}, model.simulator(), "gap"); },
                 {"gap: the rising row 0.08 ns came no nearer than", "after 4 corrections of its load, outside 2%"});
    std::cout << model.decks << " decks of " << model.points << " points\n";
    EXPECT_EQ(model.decks, 2 + load_corrections);
}

TEST(WaveformSearch, EachEdgeFilesItsOwnRows) {
    // The edges differ threefold in slew and in their tails, slower rising, then slower falling
    struct Order {
        const char* name;
        double rise_factor;
        double fall_factor;
        double rise_tail;
        double fall_tail;
    };
    std::vector<double> slews{20 * ps, 60 * ps, 300 * ps};
    for (const Order& order : {Order{"rising slower", 3, 1, 3.0, 2.0}, Order{"falling slower", 1, 3, 2.0, 3.0}}) {
        auto rise = linear_law(30 * ps * order.rise_factor, 3 * ps * order.rise_factor);
        auto fall = linear_law(30 * ps * order.fall_factor, 3 * ps * order.fall_factor);
        StageModel model{fall, rise};
        model.rise_tail = order.rise_tail;
        model.fall_tail = order.fall_tail;
        WaveformMeasurement measurement = search_waveform(slews, Thresholds{}, model.simulator(), order.name);
        expect_rows_within_tolerance(measurement, slews);

        // Each table's share 1 comes its own edge's tail of slews after the start
        for (const auto& [word, table, tail] : {std::tuple{"rise", &measurement.waveform.rise, order.rise_tail},
                                                std::tuple{"fall", &measurement.waveform.fall, order.fall_tail}}) {
            ASSERT_EQ(table->times.size(), slews.size()) << order.name << ", " << word;
            for (std::size_t k = 0; k < slews.size(); ++k) {
                EXPECT_EQ(table->slews[k], slews[k]) << order.name << ", " << word;
                EXPECT_NEAR(table->times[k].back(), tail * slews[k], 1e-9 * slews[k])
                    << order.name << ", " << word << " row " << slews[k] / ps << " ps";
            }
        }

        // Each row's load gives its own edge the achieved slew
        for (const auto& [word, rows, law] : {std::tuple{"rise", &measurement.rise_rows, rise},
                                              std::tuple{"fall", &measurement.fall_rows, fall}}) {
            for (const MeasuredRow& row : *rows) {
                EXPECT_NEAR(row.achieved, law(row.load), 1e-9 * row.achieved)
                    << order.name << ", " << word << " row " << row.slew / ps << " ps";
            }
        }

        // The 60 ps row is faster than the slower edge's bare stage only
        bool rising_slower = order.rise_factor > order.fall_factor;
        EXPECT_EQ(measurement.rise_rows[1].fastest, rising_slower) << order.name;
        EXPECT_EQ(measurement.fall_rows[1].fastest, !rising_slower) << order.name;
        std::cout << order.name << ": share 1 of the 300 ps row at " << measurement.waveform.rise.times[2].back() / ps
                  << " ps rising and " << measurement.waveform.fall.times[2].back() / ps << " ps falling, loads "
                  << measurement.rise_rows[2].load / fF << " fF and " << measurement.fall_rows[2].load / fF << " fF\n";
    }
}

TEST(WaveformSearch, SweepShortOfTheSlowestRowFails) {
    auto saturating = [](double load) { return 30 * ps + 900 * ps * load / (load + 100 * fF); };
    StageModel model{saturating, saturating};
    expect_error([&] { search_waveform({50 * ps, 1500 * ps}, Thresholds{}, model.simulator(), "short"); },
                 {"short: the largest load of the sweep", "short of the slowest row, 1500 ps"});
    EXPECT_EQ(model.decks, 1);
    EXPECT_EQ(model.points, static_cast<int>(sweep_loads().size()));
}

TEST(WaveformDeck, ChainsTheStageBetweenTwoDriversAndALoad) {
    CellSetup setup = inverter_setup("tt_025C_1v20");
    auto values = waveform_deck_values(setup, Thresholds{}, {{0, 50 * ps, 200 * ps}, {2 * fF, 0, 0}}, 1.5e-9);
    std::string deck = render_deck("waveform.sp", values);
    for (const std::string line : {"xfirst in vgnd vnb vpb vpwr first_out sky130_fd_sc_hd__clkinv_2\n",
                                   "xsecond first_out vgnd vnb vpb vpwr stage_in sky130_fd_sc_hd__clkinv_2\n",
                                   "xstage stage_in vgnd vnb vpb vpwr stage_out sky130_fd_sc_hd__clkinv_2\n",
                                   "xnext stage_out vgnd vnb vpb vpwr next_out sky130_fd_sc_hd__clkinv_2\n",
                                   "compose loads values  0 2e-15 2e-15\n", "compose fast values  5e-11 0 0\n",
                                   "let npoint = 2\n", "let stop_slew = 1.5e-09\n", "vvpwr vpwr 0 1.2\n"})
        EXPECT_NE(deck.find(line), std::string::npos) << line;
    EXPECT_NE(deck.find("val=0.96 fall=1 targ v(stage_out) val=0.24 fall=1"), std::string::npos);
    EXPECT_NE(deck.find("let settled = (abs(first_end - 0) lt 0.0012) and (abs(second_end - 1.2) lt 0.0012)"),
              std::string::npos);
    std::cout << "the chain, the lists and the 0.1% band are in the deck\n";

    expect_error([&] { waveform_deck_values(setup, Thresholds{}, {{0, 0, 0}}, 0); },
                 {"the first point needs its expected slews"});
    expect_error([&] { waveform_deck_values(setup, Thresholds{}, {}, 0); }, {"no point to simulate"});
}

TEST(WaveformSimulation, ShortSlewListAtTt1v80) {
    Kit kit(Kit::default_root());
    CornerRequest request;
    request.name = "tt_025C_1v80";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    CellSetup setup = make_setup(kit, corner, waveform_stage_cell, "build/extracted/sky130_fd_sc_hd__clkinv_2.spice",
                                 "", "test_waveform", 1);
    std::vector<double> slews{15 * ps, 40 * ps, 80 * ps};
    WaveformMeasurement measurement = measure_waveform(setup, Thresholds{}, slews);
    expect_rows_within_tolerance(measurement, slews);
    EXPECT_TRUE(measurement.rise_rows[0].fastest);
    EXPECT_TRUE(measurement.fall_rows[0].fastest);
    EXPECT_GT(measurement.rise_rows[2].load, measurement.rise_rows[1].load);
    for (const auto& [word, rows] : {std::pair{"rise", &measurement.rise_rows}, std::pair{"fall", &measurement.fall_rows}})
        for (const auto& row : *rows)
            std::cout << word << " " << row.slew / ps << " ps: load " << row.load / fF << " fF, achieved "
                      << row.achieved / ps << " ps\n";
    std::cout << measurement.transients << " transients, " << measurement.seconds << " s in ngspice\n";

    // The slow tail: from 80% to 99% takes longer than from 20% to 80%
    const auto& row = measurement.waveform.rise.times[2];
    EXPECT_GT(row[12] - row[8], row[8] - row[2]);
}

TEST(WaveformSimulation, UnsettledPointFailsWithItsOwnMessage) {
    Kit kit(Kit::default_root());
    CornerRequest request;
    request.name = "tt_025C_1v80";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    CellSetup setup = make_setup(kit, corner, waveform_stage_cell, "build/extracted/sky130_fd_sc_hd__clkinv_2.spice",
                                 "", "test_waveform_unsettled", 1);

    // A 5 ps expected slew holds each edge 60 ps, and 480 ps after three doublings, too short for 1 pF
    StageDeckRunner runner(setup, Thresholds{});
    expect_error([&] { runner.run({{1000 * fF, 5 * ps, 5 * ps}}, 0); },
                 {"waveform.sp: point 0 (load 1000 fF) did not settle within 0.1% of its rails after three extensions"});
    std::cout << "1 pF held 480 ps at most fails as unsettled\n";
}

TEST(WaveformSimulation, EachEdgeFilesItsOwnRowsAtTt0v90) {
    // At 0.9 V the bare stage output rises more than twice as slowly as it falls
    Kit kit(Kit::default_root());
    CornerRequest request;
    request.name = "tt_025C_0v90";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    const std::string netlist = "build/extracted/sky130_fd_sc_hd__clkinv_2.spice";
    CellSetup setup = make_setup(kit, corner, waveform_stage_cell, netlist, "", "test_waveform_edges", 1);

    // Measure one row, faster than both bare edges
    double slew = 200 * ps;
    WaveformMeasurement measurement = measure_waveform(setup, Thresholds{}, {slew});
    ASSERT_EQ(measurement.rise_rows.size(), 1u);
    ASSERT_EQ(measurement.fall_rows.size(), 1u);
    EXPECT_TRUE(measurement.rise_rows[0].fastest);
    EXPECT_TRUE(measurement.fall_rows[0].fastest);

    // Simulate the bare stage apart, with the sweep's own first plan of 50 ps and four times that
    CellSetup bare_setup = make_setup(kit, corner, waveform_stage_cell, netlist, "", "test_waveform_bare", 1);
    StageDeckRunner runner(bare_setup, Thresholds{});
    std::vector<StagePoint> bare = runner.run({{0, driver_ramp_slew, 4 * driver_ramp_slew}}, 0);
    ASSERT_EQ(bare.size(), 1u);
    std::cout << "bare stage at tt_025C_0v90: rises in " << bare[0].rise.slew / ps << " ps and falls in "
              << bare[0].fall.slew / ps << " ps\n";
    EXPECT_GT(bare[0].rise.slew, 2 * bare[0].fall.slew);

    // Each edge's row and record come from its own bare edge
    EXPECT_NEAR(measurement.rise_rows[0].achieved, bare[0].rise.slew, 1e-3 * bare[0].rise.slew);
    EXPECT_NEAR(measurement.fall_rows[0].achieved, bare[0].fall.slew, 1e-3 * bare[0].fall.slew);
    std::vector<double> rise_row = edge_row(bare[0].rise, true, slew, Thresholds{});
    std::vector<double> fall_row = edge_row(bare[0].fall, false, slew, Thresholds{});
    const std::vector<double>& rise_table = measurement.waveform.rise.times.at(0);
    const std::vector<double>& fall_table = measurement.waveform.fall.times.at(0);
    ASSERT_EQ(rise_table.size(), rise_row.size());
    ASSERT_EQ(fall_table.size(), fall_row.size());
    for (std::size_t k = 0; k < rise_row.size(); ++k) {
        EXPECT_NEAR(rise_table[k], rise_row[k], 1e-3 * slew) << "rising share " << row_shares()[k];
        EXPECT_NEAR(fall_table[k], fall_row[k], 1e-3 * slew) << "falling share " << row_shares()[k];
    }

    // The two shapes must differ well beyond that agreement, or the test could not tell them apart
    std::cout << "share 1 of the " << slew / ps << " ps row at " << rise_table.back() / ps << " ps rising and "
              << fall_table.back() / ps << " ps falling, " << measurement.transients << " transients\n";
    EXPECT_GT(std::fabs(rise_row.back() - fall_row.back()), 2e-2 * slew);
}
