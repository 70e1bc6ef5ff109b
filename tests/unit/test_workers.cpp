// Arc points over several workers

#include "characterize/arc.hpp"
#include "characterize/context.hpp"
#include "characterize/tables.hpp"
#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"

#include "expect_error.hpp"
#include "inverter_arc.hpp"
#include "table_corner.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <gtest/gtest.h>
#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

using Chunks = std::vector<std::vector<std::size_t>>;

// Values that name their point, so a value at the wrong point shows
ArcValues tagged(std::size_t point) {
    double base = 1e-12 * static_cast<double>(point + 1);
    return {base, 10 * base, 100 * base, 1000 * base};
}

// Give each worker the tagged values of its chunk, in chunk order
std::vector<std::vector<ArcValues>> worker_values(const Chunks& chunks) {
    std::vector<std::vector<ArcValues>> values;
    for (const auto& chunk : chunks) {
        values.emplace_back();
        for (std::size_t point : chunk)
            values.back().push_back(tagged(point));
    }
    return values;
}

void print_chunks(const std::string& what, const Chunks& chunks) {
    std::cout << what << ":";
    for (std::size_t worker = 0; worker < chunks.size(); ++worker) {
        std::cout << " worker " << worker << " {";
        for (std::size_t point : chunks[worker])
            std::cout << " " << point;
        std::cout << " }";
    }
    std::cout << "\n";
}

void expect_in_point_order(const std::vector<ArcValues>& values, std::size_t points) {
    ASSERT_EQ(values.size(), points);
    for (std::size_t point = 0; point < points; ++point) {
        ArcValues expected = tagged(point);
        EXPECT_DOUBLE_EQ(values[point].cell_rise, expected.cell_rise) << "point " << point;
        EXPECT_DOUBLE_EQ(values[point].cell_fall, expected.cell_fall) << "point " << point;
        EXPECT_DOUBLE_EQ(values[point].rise_transition, expected.rise_transition) << "point " << point;
        EXPECT_DOUBLE_EQ(values[point].fall_transition, expected.fall_transition) << "point " << point;
    }
}


std::size_t result_lines(const std::string& path) {
    std::string text = read_text(path);
    return static_cast<std::size_t>(std::count(text.begin(), text.end(), '\n'));
}

}  // namespace

TEST(Workers, SplitDealsPointsInTurn) {
    Chunks two = split_points(5, 2);
    print_chunks("5 points over 2 workers", two);
    EXPECT_EQ(two, (Chunks{{0, 2, 4}, {1, 3}}));

    Chunks three = split_points(7, 3);
    print_chunks("7 points over 3 workers", three);
    EXPECT_EQ(three, (Chunks{{0, 3, 6}, {1, 4}, {2, 5}}));

    Chunks one = split_points(4, 1);
    print_chunks("4 points over 1 worker", one);
    EXPECT_EQ(one, (Chunks{{0, 1, 2, 3}}));
}

TEST(Workers, SplitNeverLeavesAWorkerIdle) {
    // More workers than points run one point each, and no points run one empty deck
    Chunks few = split_points(2, 8);
    print_chunks("2 points over 8 workers", few);
    EXPECT_EQ(few, (Chunks{{0}, {1}}));
    Chunks none = split_points(0, 2);
    print_chunks("no points over 2 workers", none);
    EXPECT_EQ(none, (Chunks{{}}));
}

TEST(Workers, GatherPutsValuesBackInPointOrder) {
    for (int jobs : {1, 2, 3, 5}) {
        Chunks chunks = split_points(5, jobs);
        std::vector<ArcValues> values = gather_values(chunks, worker_values(chunks));
        std::cout << "5 points over " << jobs << " workers gathered:";
        for (const auto& value : values)
            std::cout << " " << value.cell_rise * 1e12;
        std::cout << " ps\n";
        expect_in_point_order(values, 5);
    }
}

TEST(Workers, GatherFollowsTheChunksNotTheWorkerOrder) {
    // Chunks dealt in reverse still land each value at its own point
    Chunks chunks{{4, 1}, {3, 0, 2}};
    expect_in_point_order(gather_values(chunks, worker_values(chunks)), 5);
}

TEST(Workers, GatherFailsOnAShortWorker) {
    Chunks chunks = split_points(5, 2);
    auto values = worker_values(chunks);
    values[1].pop_back();
    expect_error([&] { gather_values(chunks, values); }, {"worker 1 returned 1 values for 2 points"});
}

TEST(Workers, GatherFailsOnAMissingWorker) {
    Chunks chunks = split_points(5, 2);
    auto values = worker_values(chunks);
    values.pop_back();
    expect_error([&] { gather_values(chunks, values); }, {"1 workers returned values for 2 chunks"});
}

TEST(Workers, GatherFailsOnAPointListedTwice) {
    Chunks chunks{{0, 2, 2}, {1, 3}};
    expect_error([&] { gather_values(chunks, worker_values(chunks)); }, {"point 2 of worker 0", "each once"});
}

TEST(Simulation, TwoWorkersAgreeWithOne) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    const char* cell = "sky130_fd_sc_hd__clkinv_2";
    std::string netlist = std::string("build/extracted/") + cell + ".spice";
    if (!fs::exists(netlist))
        throw std::runtime_error(netlist + " is missing; run make extract");

    // Plan five points of unequal slew and load from one generous estimate
    std::vector<std::pair<double, double>> slews_loads{
        {20e-12, 1e-15}, {100e-12, 9e-15}, {40e-12, 3e-15}, {80e-12, 6e-15}, {60e-12, 4.5e-15}};
    ArcValues expected{40e-12, 40e-12, 60e-12, 60e-12};
    std::vector<ArcPoint> points;
    for (const auto& [slew, load] : slews_loads)
        points.push_back(plan_point(slew, load, expected, first_step_divisor));

    // Run them with one worker, then with two
    std::vector<std::vector<ArcValues>> runs;
    for (int jobs : {1, 2}) {
        std::string command = jobs == 1 ? "test_one_worker" : "test_two_workers";
        CellSetup setup = make_setup(kit, corner, cell, netlist, "", command, jobs);
        ArcSimulator simulator(setup, inverter_arc(), Thresholds{});
        runs.push_back(simulator.run(points));
        std::cout << jobs << " worker(s): " << simulator.transients() << " transients\n";

        // Check that each worker ran its share of the points
        Chunks chunks = split_points(points.size(), jobs);
        for (std::size_t worker = 0; worker < chunks.size(); ++worker) {
            RunFolder folder(command, corner.name, cell, static_cast<int>(worker));
            std::size_t lines = result_lines(folder.file("results.txt"));
            std::cout << "  worker " << worker << " measured " << lines << " points in " << folder.path() << "\n";
            EXPECT_EQ(lines, chunks[worker].size()) << folder.path();
        }
    }
    ASSERT_EQ(runs[0].size(), points.size());
    ASSERT_EQ(runs[1].size(), points.size());

    // Compare each point's four values to 1e-3
    const char* names[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    auto four = [](const ArcValues& value) {
        return std::vector<double>{value.cell_rise, value.cell_fall, value.rise_transition, value.fall_transition};
    };
    for (std::size_t k = 0; k < points.size(); ++k) {
        auto one = four(runs[0][k]), two = four(runs[1][k]);
        std::cout << "point " << k << " (slew " << points[k].slew * 1e12 << " ps, load " << points[k].load * 1e15
                  << " fF):";
        for (std::size_t n = 0; n < 4; ++n) {
            std::cout << " " << names[n] << " " << one[n] * 1e12 << " / " << two[n] * 1e12 << " ps";
            EXPECT_NEAR(two[n], one[n], 1e-3 * std::fabs(one[n])) << "point " << k << ", " << names[n];
        }
        std::cout << "\n";
    }

    // Check that each value grows with the load, as slew and load grow together here. This catches a mix-up
    // that moves values the same way with one worker and with two.
    std::vector<std::size_t> by_load{0, 2, 4, 3, 1};
    for (std::size_t k = 0; k + 1 < by_load.size(); ++k) {
        std::size_t lighter = by_load[k], heavier = by_load[k + 1];
        ASSERT_LT(points[lighter].load, points[heavier].load);
        for (int run = 0; run < 2; ++run) {
            auto light = four(runs[run][lighter]), heavy = four(runs[run][heavier]);
            for (std::size_t n = 0; n < 4; ++n)
                EXPECT_LT(light[n], heavy[n]) << names[n] << " of point " << lighter << " against point " << heavier
                                              << " with " << run + 1 << " worker(s)";
        }
    }

    // Check that every value differs between points by over 1%
    for (std::size_t a = 0; a < points.size(); ++a)
        for (std::size_t b = a + 1; b < points.size(); ++b) {
            auto first = four(runs[0][a]), second = four(runs[0][b]);
            for (std::size_t n = 0; n < 4; ++n)
                EXPECT_GT(std::fabs(first[n] - second[n]), 1e-2 * std::fabs(first[n]))
                    << "points " << a << " and " << b << " give close " << names[n];
        }
}
