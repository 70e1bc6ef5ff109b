// Ring measurement tests

#include "characterize/context.hpp"
#include "characterize/waveform.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "kit/text.hpp"
#include "liberty/reader.hpp"
#include "ring/library_figures.hpp"
#include "ring/opened.hpp"
#include "ring/ring.hpp"
#include "ring/split.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"
#include "inverter_arc.hpp"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>

using namespace jetrim;

namespace {

const std::string where = "ring.sp, node n0";
const std::string waveform_case = "tests/cases/ring/waveform.lib";

// Rising crossings a period apart and falling ones a rising half after each
Crossings square_crossings(int cycles, double start, double period, double rising_half) {
    Crossings crossings;
    for (int k = 0; k < cycles; ++k) {
        crossings.rising.push_back(start + k * period);
        crossings.falling.push_back(start + k * period + rising_half);
    }
    return crossings;
}

// A node that holds a level, then ramps linearly to another over a time
NodeWave ramp_wave(const std::string& node, double from, double to, double start, double span, double stop,
                   double step) {
    NodeWave wave;
    wave.node = node;
    for (int k = 0; k * step <= stop + step / 2; ++k) {
        double time = k * step;
        double share = std::clamp((time - start) / span, 0.0, 1.0);
        wave.times.push_back(time);
        wave.values.push_back(from + (to - from) * share);
    }
    return wave;
}

// A node that leaves its first rail in one linear edge and returns in another
NodeWave pulse_wave(const std::string& node, double vdd, double first_start, double first_span, double second_start,
                    double second_span, double stop, double step, bool start_high) {
    NodeWave wave;
    wave.node = node;
    for (int k = 0; k * step <= stop + step / 2; ++k) {
        double time = k * step;
        double first = std::clamp((time - first_start) / first_span, 0.0, 1.0);
        double second = std::clamp((time - second_start) / second_span, 0.0, 1.0);
        double share = start_high ? 1 - first + second : first - second;
        wave.times.push_back(time);
        wave.values.push_back(vdd * share);
    }
    return wave;
}

std::string read_case(const std::string& path) { return read_text(path); }

// Replace one piece of a text, failing the test when it is not there
std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    auto found = text.find(from);
    EXPECT_NE(found, std::string::npos) << from;
    if (found == std::string::npos)
        return text;
    return text.substr(0, found) + to + text.substr(found + from.size());
}

DriverWaveform waveform_of(const std::string& text) {
    return read_driver_waveform(liberty::parse(text, "case.lib"), "nokit__inv_1", "case.lib");
}

// The figures sta/ring_case.tcl prints for a ring of three stages
std::map<std::string, double> sta_figures(double iterations, double rise_mismatch, double fall_mismatch) {
    std::map<std::string, double> values{{"iterations", iterations},
                                         {"converged", 1},
                                         {"rise_transition_ns", 0.03},
                                         {"fall_transition_ns", 0.028},
                                         {"rise_mismatch_pct", rise_mismatch},
                                         {"fall_mismatch_pct", fall_mismatch},
                                         {"rising_start_path_ns", 0.12},
                                         {"falling_start_path_ns", 0.11}};
    for (int k = 1; k <= 3; ++k) {
        values[fmt::format("stage_{}_rise_ns", k)] = 0.041;
        values[fmt::format("stage_{}_fall_ns", k)] = 0.038;
    }
    return values;
}

OpenedRingOptions three_stages(int iterations) {
    OpenedRingOptions options;
    options.stages = 3;
    options.iterations = iterations;
    return options;
}

}  // namespace

TEST(RingHalfPeriods, UnequalHalvesOverCyclesThreeToEight) {
    // Start with two cycles of another period, as a ring does
    Crossings crossings;
    crossings.rising = {0.1e-9, 0.9e-9};
    crossings.falling = {0.5e-9, 1.2e-9};
    Crossings steady = square_crossings(8, 1.7e-9, 1.0e-9, 0.4e-9);
    crossings.rising.insert(crossings.rising.end(), steady.rising.begin(), steady.rising.end());
    crossings.falling.insert(crossings.falling.end(), steady.falling.begin(), steady.falling.end());

    HalfPeriods half = measure_half_periods(crossings, 3, 8, where);
    EXPECT_NEAR(half.period, 1.0e-9, 1e-18);
    EXPECT_NEAR(half.rising_half, 0.4e-9, 1e-18);
    EXPECT_NEAR(half.falling_half, 0.6e-9, 1e-18);
    EXPECT_NEAR(half.start, 1.7e-9, 1e-18);
    EXPECT_NEAR(half.end, 7.7e-9, 1e-18);
    std::cout << "period " << half.period * 1e12 << " ps, rising half " << half.rising_half * 1e12
              << " ps, falling half " << half.falling_half * 1e12 << " ps from " << half.start * 1e9 << " ns\n";
}

TEST(RingHalfPeriods, HalvesAreAveragedOverTheCycles) {
    // Move the falling crossing of cycle 4 later and that of cycle 7 earlier by the same time
    Crossings crossings = square_crossings(10, 0, 1.0e-9, 0.45e-9);
    crossings.falling[3] += 30e-12;
    crossings.falling[6] -= 30e-12;
    crossings.falling[4] += 60e-12;
    HalfPeriods half = measure_half_periods(crossings, 3, 8, where);
    EXPECT_NEAR(half.rising_half, 0.45e-9 + 10e-12, 1e-18);
    EXPECT_NEAR(half.falling_half, 0.55e-9 - 10e-12, 1e-18);
    EXPECT_NEAR(half.rising_half + half.falling_half, half.period, 1e-18);
    std::cout << "rising half " << half.rising_half * 1e12 << " ps, falling half " << half.falling_half * 1e12
              << " ps\n";
}

TEST(RingHalfPeriods, NineRisingCrossingsPassAndEightFail) {
    EXPECT_NO_THROW(measure_half_periods(square_crossings(9, 0, 1e-9, 0.5e-9), 3, 8, where));
    expect_error([] { measure_half_periods(square_crossings(8, 0, 1e-9, 0.5e-9), 3, 8, where); },
                 {where, "8 rising crossings", "cycles 3 to 8 need 9"});
    std::cout << "9 rising crossings measure cycles 3 to 8, 8 fail\n";
}

TEST(RingHalfPeriods, CycleWithoutOneFallingCrossingFails) {
    Crossings extra = square_crossings(10, 0, 1e-9, 0.5e-9);
    extra.falling.insert(extra.falling.begin() + 4, 3.7e-9);
    expect_error([&] { measure_half_periods(extra, 3, 8, where); }, {where, "cycle 4", "holds 2 falling crossings"});

    Crossings missing = square_crossings(10, 0, 1e-9, 0.5e-9);
    missing.falling.erase(missing.falling.begin() + 7);
    expect_error([&] { measure_half_periods(missing, 3, 8, where); }, {where, "cycle 8", "holds 0 falling crossings"});

    expect_error([] { measure_half_periods(square_crossings(10, 0, 1e-9, 0.5e-9), 5, 4, where); },
                 {where, "cycles 5 to 4"});
    std::cout << "a glitch, a lost edge and a reversed range fail\n";
}

TEST(RingCrossings, InterpolatedBetweenSamples) {
    std::vector<double> times{0, 1, 2, 3, 4, 5};
    std::vector<double> values{0, 0.4, 1.2, 1.8, 0.6, 0};
    Crossings crossings = find_crossings(times, values, 0.9);
    ASSERT_EQ(crossings.rising.size(), 1u);
    ASSERT_EQ(crossings.falling.size(), 1u);
    EXPECT_NEAR(crossings.rising.front(), 1.625, 1e-12);
    EXPECT_NEAR(crossings.falling.front(), 3.75, 1e-12);

    // A sample on the level counts once
    Crossings touching = find_crossings({0, 1, 2, 3, 4}, {0, 0.9, 1.8, 0.9, 0}, 0.9);
    ASSERT_EQ(touching.rising.size(), 1u);
    ASSERT_EQ(touching.falling.size(), 1u);
    EXPECT_DOUBLE_EQ(touching.rising.front(), 1);
    EXPECT_DOUBLE_EQ(touching.falling.front(), 3);
    std::cout << "rising at " << crossings.rising.front() << ", falling at " << crossings.falling.front() << "\n";
}

TEST(RingStage, DelaysAndSlewsByOutputEdge) {
    // The input falls over 100 ps from 1 ns and rises over 60 ps from 3 ns.
    // The output's rise over 50 ps crosses 50% 30 ps after the input's, and
    // its fall over 40 ps 12 ps after it.
    double vdd = 1.8, step = 0.5e-12;
    NodeWave input = pulse_wave("n5", vdd, 1e-9, 100e-12, 3e-9, 60e-12, 5e-9, step, true);
    NodeWave output = pulse_wave("n6", vdd, 1.05e-9 + 30e-12 - 25e-12, 50e-12, 3.03e-9 + 12e-12 - 20e-12, 40e-12,
                                 5e-9, step, false);
    StageTiming stage = measure_stage(input, output, vdd, Thresholds{}, 0, 5e-9);
    EXPECT_NEAR(stage.rise_delay, 30e-12, 1e-15);
    EXPECT_NEAR(stage.fall_delay, 12e-12, 1e-15);
    EXPECT_NEAR(stage.rise_slew, 0.6 * 50e-12, 1e-15);
    EXPECT_NEAR(stage.fall_slew, 0.6 * 40e-12, 1e-15);
    EXPECT_EQ(stage.edges, 2);

    // The derate divides the slews
    Thresholds derated;
    derated.slew_derate = 0.5;
    StageTiming halved = measure_stage(input, output, vdd, derated, 0, 5e-9);
    EXPECT_NEAR(halved.rise_slew, 2 * 0.6 * 50e-12, 1e-15);
    std::cout << "rise delay " << stage.rise_delay * 1e12 << " ps, fall delay " << stage.fall_delay * 1e12
              << " ps, rise slew " << stage.rise_slew * 1e12 << " ps, fall slew " << stage.fall_slew * 1e12 << " ps\n";
}

TEST(RingStage, WindowWithoutAnOutputEdgeFails) {
    double vdd = 1.8, step = 1e-12;
    NodeWave input = pulse_wave("n5", vdd, 1e-9, 100e-12, 3e-9, 60e-12, 5e-9, step, true);
    NodeWave output = pulse_wave("n6", vdd, 1.05e-9, 50e-12, 3.02e-9, 40e-12, 5e-9, step, false);
    expect_error([&] { measure_stage(input, output, vdd, Thresholds{}, 2e-9, 5e-9); },
                 {"stage n5 to n6", "no rising output edge"});

    // An output that ramps to its rail and stops has no upper slew crossing
    NodeWave stopped = ramp_wave("n6", 0, 1.8, 1.04e-9, 50e-12, 1.07e-9, step);
    expect_error([&] { measure_stage(input, stopped, vdd, Thresholds{}, 0, 1.07e-9); },
                 {"stage n5 to n6", "lacks a slew threshold crossing"});
    std::cout << "a window without a rising edge and an edge cut off fail\n";
}

TEST(RingNodeWaves, ReadsNamedColumns) {
    std::string text = " time v(n0) v(n1)\n 0 1.8 0\n 1e-12 1.7 0.1\n\n 2e-12 1.6 0.2\n";
    auto waves = read_node_waves(text, {"n1", "n0"}, "nodes.txt");
    ASSERT_EQ(waves.size(), 2u);
    EXPECT_EQ(waves[0].node, "n1");
    EXPECT_DOUBLE_EQ(waves[0].values[2], 0.2);
    EXPECT_DOUBLE_EQ(waves[1].values[1], 1.7);
    EXPECT_DOUBLE_EQ(waves[1].times[2], 2e-12);
    std::cout << "3 samples of n1 and n0\n";
}

TEST(RingNodeWaves, GarbledOrMissingFails) {
    expect_error([] { read_node_waves("", {"n0"}, "nodes.txt"); }, {"nodes.txt", "does not name time"});
    expect_error([] { read_node_waves("time v(n0)\n0 1.8\n1e-12 1.7\n", {"n1"}, "nodes.txt"); },
                 {"nodes.txt", "no column for node n1"});
    expect_error([] { read_node_waves("time v(n0)\n0 1.8\n1e-12\n", {"n0"}, "nodes.txt"); },
                 {"nodes.txt:3", "1 values for 2 columns"});
    expect_error([] { read_node_waves("time v(n0)\n0 1.8\n1e-12 1.7x\n", {"n0"}, "nodes.txt"); },
                 {"nodes.txt:3", "'1.7x' is not a number"});
    expect_error([] { read_node_waves("time v(n0)\n2e-12 1.8\n1e-12 1.7\n", {"n0"}, "nodes.txt"); },
                 {"nodes.txt:3", "goes back"});
    expect_error([] { read_node_waves("time v(n0)\n0 1.8\n", {"n0"}, "nodes.txt"); },
                 {"nodes.txt", "fewer than two samples"});
    std::cout << "empty, missing, short, garbled, backward and single-sample files fail\n";
}

TEST(RingRuns, SliceWithoutPeriodRunsFourTimesLonger) {
    RingRun next = next_ring_run({2e-9, 1e-12}, {1.2e-9}, 11, 8);
    EXPECT_DOUBLE_EQ(next.stop, 8e-9);
    EXPECT_DOUBLE_EQ(next.step, 4e-12);
    EXPECT_FALSE(ring_run_done({2e-9, 1e-12}, {1.2e-9}, 11, 8));
    std::cout << "one rising crossing in 2 ns: next run to " << next.stop * 1e9 << " ns\n";
}

TEST(RingRuns, PeriodSetsStopAndStep) {
    // Two crossings 0.88 ns apart in a 2 ns slice
    RingRun next = next_ring_run({2e-9, 1e-12}, {0.4e-9, 1.28e-9}, 11, 8);
    EXPECT_NEAR(next.stop, 0.4e-9 + 9.5 * 0.88e-9, 1e-18);
    EXPECT_NEAR(next.step, 0.88e-9 / 22 / 40, 1e-20);

    // A run that fell short goes on past its own stop
    std::vector<double> seven;
    for (int k = 0; k < 7; ++k)
        seven.push_back(0.4e-9 + k * 1e-9);
    RingRun longer = next_ring_run({7e-9, 1e-12}, seven, 11, 8);
    EXPECT_NEAR(longer.stop, 0.4e-9 + 9.5e-9, 1e-18);
    RingRun past = next_ring_run({10e-9, 1e-12}, seven, 11, 8);
    EXPECT_NEAR(past.stop, 10e-9 + 3e-9, 1e-18);
    std::cout << "next stop " << next.stop * 1e9 << " ns at " << next.step * 1e12 << " ps, after a short run "
              << longer.stop * 1e9 << " ns, after one short of its plan " << past.stop * 1e9 << " ns\n";
}

TEST(RingRuns, DoneWithEveryCycleAtAFineEnoughStep) {
    std::vector<double> ten;
    for (int k = 0; k < 10; ++k)
        ten.push_back(0.4e-9 + k * 0.88e-9);
    double fine = 0.88e-9 / 22 / 40;
    EXPECT_TRUE(ring_run_done({9e-9, fine}, ten, 11, 8));
    EXPECT_TRUE(ring_run_done({9e-9, 1.04 * fine}, ten, 11, 8));
    EXPECT_FALSE(ring_run_done({9e-9, 1.06 * fine}, ten, 11, 8));

    // The ninth crossing must lie half a period before the stop
    std::vector<double> nine(ten.begin(), ten.begin() + 9);
    EXPECT_FALSE(ring_run_done({nine.back() + 0.4e-9, fine}, nine, 11, 8));
    EXPECT_TRUE(ring_run_done({nine.back() + 0.45e-9, fine}, nine, 11, 8));
    std::vector<double> eight(ten.begin(), ten.begin() + 8);
    EXPECT_FALSE(ring_run_done({20e-9, fine}, eight, 11, 8));
    std::cout << "done at 1.04 times the step, not at 1.06, and not with 8 crossings\n";
}

TEST(RingDeck, OddStagesOfOneInputCell) {
    CellSetup setup = inverter_setup("tt_025C_1v20_vpb1v50");
    RingOptions options;
    std::string deck = render_deck("ring.sp", ring_deck_values(setup, options, {8e-9, 1e-12}));
    EXPECT_NE(deck.find("xstage1 n0 vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__clkinv_2\n"), std::string::npos);
    EXPECT_NE(deck.find("xstage11 n10 vgnd vnb vpb vpwr n0 sky130_fd_sc_hd__clkinv_2\n"), std::string::npos);
    EXPECT_NE(deck.find(".ic v(n0)=1.2 v(n1)=0 v(n2)=1.2"), std::string::npos);
    EXPECT_NE(deck.find("v(n10)=1.2\n"), std::string::npos);
    EXPECT_NE(deck.find("vvpb vpb 0 1.5\n"), std::string::npos);
    EXPECT_NE(deck.find("tran 1e-12 8e-09 0 1e-12\n"), std::string::npos);

    options.stages = 10;
    expect_error([&] { ring_deck_values(setup, options, {8e-9, 1e-12}); }, {"odd count", "not 10"});
    options.stages = 11;
    setup.inputs = {"A", "B"};
    expect_error([&] { ring_deck_values(setup, options, {8e-9, 1e-12}); }, {"one input and one output"});
    std::cout << "11 stages in a ring from alternating levels, VPB at 1.5 V\n";
}

TEST(RingWorseEdge, LargerMagnitudeInBothOrders) {
    WorseEdge rising = worse_edge({-8.4, 6.1});
    EXPECT_DOUBLE_EQ(rising.error, -8.4);
    EXPECT_EQ(rising.start, "rising");
    WorseEdge falling = worse_edge({6.1, -8.4});
    EXPECT_DOUBLE_EQ(falling.error, -8.4);
    EXPECT_EQ(falling.start, "falling");
    EXPECT_EQ(worse_edge({2.0, 2.5}).start, "falling");
    EXPECT_EQ(worse_edge({2.5, 2.0}).start, "rising");
    EXPECT_EQ(worse_edge({-3.0, 3.0}).start, "rising");
    std::cout << "worse of -8.4% and 6.1% is -8.4% in both orders\n";
}

TEST(RingWorseEdge, SignedPercent) {
    EXPECT_DOUBLE_EQ(signed_percent(90, 100), -10);
    EXPECT_DOUBLE_EQ(signed_percent(110, 100), 10);
    expect_error([] { signed_percent(1, 0); }, {"in percent of 0"});
    std::cout << "90 against 100 is -10%\n";
}

TEST(LibraryWaveform, ReadsBothEdgesInSeconds) {
    DriverWaveform waveform = waveform_of(read_case(waveform_case));
    EXPECT_EQ(waveform.name, "measured");
    ASSERT_EQ(waveform.rise.slews.size(), 2u);
    ASSERT_EQ(waveform.fall.slews.size(), 3u);
    EXPECT_DOUBLE_EQ(waveform.rise.slews[1], 0.2e-9);
    EXPECT_DOUBLE_EQ(waveform.rise.shares[1], 0.2);
    EXPECT_DOUBLE_EQ(waveform.rise.times[1][3], 0.6e-9);
    EXPECT_DOUBLE_EQ(waveform.fall.slews[2], 0.9e-9);
    EXPECT_DOUBLE_EQ(waveform.fall.times[2][2], 1.1e-9);

    // The fall table takes its shares from its template
    EXPECT_DOUBLE_EQ(waveform.fall.shares[1], 0.25);
    EXPECT_DOUBLE_EQ(waveform.fall.shares[2], 0.75);
    std::cout << "rise: " << waveform.rise.slews.size() << " rows, fall: " << waveform.fall.slews.size()
              << " rows, fall shares from the template\n";
}

TEST(LibraryWaveform, RampLibraryGivesTheRamp) {
    std::string text = replaced(read_case("tests/cases/liberty/table.lib"), "area : 3.5000000000;",
                                "area : 3.5;\n        driver_waveform_rise : \"ramp\";\n        "
                                "driver_waveform_fall : \"ramp\";");
    DriverWaveform waveform = waveform_of(text);
    EXPECT_EQ(waveform.name, "ramp");
    Thresholds thresholds;
    InputEdge edge = input_edge(&waveform, true, 0.1e-9, thresholds);
    EXPECT_NEAR(share_time(edge, 0.8) - share_time(edge, 0.2), 0.1e-9, 1e-18);
    std::cout << "the ramp crosses 20% and 80% " << (share_time(edge, 0.8) - share_time(edge, 0.2)) * 1e12
              << " ps apart\n";
}

TEST(LibraryWaveform, GarbledTablesFail) {
    std::string good = read_case(waveform_case);
    expect_error([&] { waveform_of(replaced(good, "\"0, 0.1, 0.3, 0.6\"", "\"0, 0.3, 0.1, 0.6\"")); },
                 {"case.lib", "driver waveform of nokit__inv_1", "rising edge", "row 1 time 2 does not rise"});
    expect_error([&] { waveform_of(replaced(good, "\"0, 0.1, 0.3, 0.6\"", "\"0, 0.1, 0.3x, 0.6\"")); },
                 {"case.lib"});
    expect_error([&] { waveform_of(replaced(good, "index_2(\"0, 0.2, 0.8, 1\")", "index_2(\"0, 0.2, 0.8, 0.9\")")); },
                 {"case.lib", "shares must run from 0 to 1"});
    expect_error([&] { waveform_of(replaced(good, "index_1(\"0.03, 0.3, 0.9\")", "index_1(\"0.03, 0.9, 0.3\")")); },
                 {"case.lib", "falling edge", "not positive and increasing"});
    expect_error([&] { waveform_of(replaced(good, "time_unit : \"1ns\";", "time_unit : \"1 furlong\";")); },
                 {"case.lib", "time_unit '1 furlong'"});
    std::cout << "falling times, a bad number, shares short of 1, falling slews and a bad unit fail\n";
}

TEST(LibraryWaveform, MissingTablesFail) {
    std::string good = read_case(waveform_case);
    expect_error([&] { waveform_of(replaced(good, "driver_waveform_name : \"measured_fall\";", "")); },
                 {"case.lib", "no normalized_driver_waveform named measured_fall"});
    expect_error([&] { waveform_of(replaced(good, "driver_waveform_rise : \"measured_rise\";", "")); },
                 {"case.lib", "cell nokit__inv_1", "no driver_waveform_rise"});
    expect_error([&] { waveform_of(replaced(good, "cell (\"nokit__inv_1\")", "cell (\"nokit__inv_2\")")); },
                 {"case.lib", "no cell nokit__inv_1"});
    expect_error([] { read_driver_waveform(liberty::read_file("tests/cases/ring/none.lib"), "nokit__inv_1", ""); },
                 {"tests/cases/ring/none.lib"});
    std::cout << "a missing table, name, cell and file fail\n";
}

TEST(LibraryWaveform, PinCapacitanceInFarads) {
    liberty::Group library = liberty::read_file(waveform_case);
    EdgePair capacitance = read_pin_capacitance(library, "nokit__inv_1", "A", waveform_case);
    EXPECT_DOUBLE_EQ(capacitance.rise, 2.1e-15);
    EXPECT_DOUBLE_EQ(capacitance.fall, 1.9e-15);
    std::string good = read_case(waveform_case);
    expect_error([&] { read_pin_capacitance(liberty::parse(replaced(good, "rise_capacitance : 0.0021;", ""), "case.lib"),
                                            "nokit__inv_1", "A", "case.lib"); },
                 {"case.lib", "pin A of nokit__inv_1", "no rise_capacitance"});
    expect_error([&] { read_pin_capacitance(library, "nokit__inv_1", "B", "case.lib"); }, {"no pin B"});
    std::cout << "rise " << capacitance.rise * 1e15 << " fF, fall " << capacitance.fall * 1e15 << " fF\n";
}

TEST(OpenedRing, IterationBound) {
    // At the bound and inside the tolerance
    OpenedRing ring = read_opened_ring(sta_figures(20, 0.99, 0.5), three_stages(20), "case");
    EXPECT_EQ(ring.iterations, 20);
    EXPECT_DOUBLE_EQ(ring.rising_start, 0.12e-9);
    EXPECT_DOUBLE_EQ(ring.stages[2].fall, 0.038e-9);

    // Just past the tolerance at either edge, or past the bound
    expect_error([] { read_opened_ring(sta_figures(20, 1.01, 0.5), three_stages(20), "case"); },
                 {"case", "did not reach the last stage's within 1% in 20 iterations"});
    expect_error([] { read_opened_ring(sta_figures(20, 0.5, 1.01), three_stages(20), "case"); },
                 {"case", "within 1% in 20 iterations"});
    expect_error([] { read_opened_ring(sta_figures(21, 0.5, 0.5), three_stages(20), "case"); },
                 {"case", "21 iterations", "the bound is 20"});
    expect_error([] { read_opened_ring(sta_figures(2.5, 0.5, 0.5), three_stages(20), "case"); }, {"2.5 iterations"});
    auto missing = sta_figures(3, 0.5, 0.5);
    missing.erase("stage_3_fall_ns");
    expect_error([&] { read_opened_ring(missing, three_stages(20), "case"); }, {"case", "no stage_3_fall_ns"});
    std::cout << "1.01% fails at either edge, 21 iterations fail a bound of 20\n";
}

TEST(OpenedRing, OpenStaStopsAtTheBound) {
    // One iteration from a 1 ns transition cannot reach the chain's own
    RunFolder folder("test_ring", "tt_025C_1v80", "nokit__inv_1", 0);
    OpenedRingOptions options = three_stages(1);
    options.first_transition = 1e-9;
    expect_error([&] { time_opened_ring(folder, "tests/cases/liberty/table.lib", "nokit__inv_1", "A", "Y", options); },
                 {"opened ring of 3 nokit__inv_1", "within 1% in 1 iterations"});

    // Twenty iterations reach it
    options.iterations = 20;
    OpenedRing ring = time_opened_ring(folder, "tests/cases/liberty/table.lib", "nokit__inv_1", "A", "Y", options);
    EXPECT_LE(ring.iterations, 20);
    EXPECT_LE(ring.mismatch_pct.rise, 1);
    EXPECT_LE(ring.mismatch_pct.fall, 1);
    EXPECT_NEAR(ring.rising_start, ring.stages[0].fall + ring.stages[1].rise + ring.stages[2].fall, 1e-15);
    EXPECT_NEAR(ring.falling_start, ring.stages[0].rise + ring.stages[1].fall + ring.stages[2].rise, 1e-15);
    std::cout << "OpenSTA: " << ring.iterations << " iterations, rising start " << ring.rising_start * 1e12
              << " ps, falling start " << ring.falling_start * 1e12 << " ps\n";
}

TEST(OpenedRing, EachInputEdgeTakesItsOwnEdgeOfTheLastStage) {
    // Each fixture's last stage has one edge three times as slow as the other, in both orders
    struct Order {
        const char* library;
        double rise;
        double fall;
    };
    int worker = 0;
    for (const Order& order : {Order{"tests/cases/ring/rise_slower.lib", 0.09e-9, 0.03e-9},
                               Order{"tests/cases/ring/fall_slower.lib", 0.03e-9, 0.09e-9}}) {
        RunFolder folder("test_ring_edges", "tt_025C_1v80", "nokit__inv_1", worker++);
        OpenedRing ring = time_opened_ring(folder, order.library, "nokit__inv_1", "A", "Y", three_stages(20));
        std::cout << order.library << ": input transition " << ring.input_transition.rise * 1e12 << " ps rising and "
                  << ring.input_transition.fall * 1e12 << " ps falling after " << ring.iterations << " iterations\n";
        EXPECT_NEAR(ring.input_transition.rise, order.rise, 1e-5 * order.rise) << order.library;
        EXPECT_NEAR(ring.input_transition.fall, order.fall, 1e-5 * order.fall) << order.library;

        // The first iteration starts from 0.1 ns and the second meets the flat tables
        EXPECT_EQ(ring.iterations, 2) << order.library;
        EXPECT_NEAR(ring.mismatch_pct.rise, 0, 1e-3) << order.library;
        EXPECT_NEAR(ring.mismatch_pct.fall, 0, 1e-3) << order.library;
    }
}

TEST(OpenedRing, MissingLibraryFails) {
    RunFolder folder("test_ring", "tt_025C_1v80", "nokit__inv_1", 0);
    expect_error([&] { time_opened_ring(folder, "tests/cases/ring/none.lib", "nokit__inv_1", "A", "Y", three_stages(20)); },
                 {"library tests/cases/ring/none.lib not found"});
    std::cout << "a missing library fails\n";
}

TEST(OpenedRing, VerilogChainsTheStagesIntoALoad) {
    std::string text = opened_ring_verilog("opened_ring", "nokit__inv_1", "A", "Y", 3);
    EXPECT_NE(text.find("module opened_ring (in, out);"), std::string::npos);
    EXPECT_NE(text.find("nokit__inv_1 stage1 (.A(in), .Y(n1));"), std::string::npos);
    EXPECT_NE(text.find("nokit__inv_1 stage3 (.A(n2), .Y(out));"), std::string::npos);
    EXPECT_NE(text.find("nokit__inv_1 load (.A(out), .Y(load_out));"), std::string::npos);
    std::cout << text;
}

TEST(RingStageSplit, SettledOutputsGiveTheParts) {
    ResultLine line;
    line.point = 0;
    line.values = {{"real_rise", 40e-12},      {"real_fall", 38e-12},          {"waveform_rise", 36e-12},
                   {"waveform_fall", 35e-12},  {"capacitance_rise", 42e-12},   {"capacitance_fall", 41e-12},
                   {"real_input_rise", 30e-12}, {"real_input_fall", 28e-12},   {"waveform_input_rise", 30e-12},
                   {"waveform_input_fall", 28e-12}};
    for (const std::string chain : {"real", "waveform", "rise", "fall"}) {
        line.values[chain + "_first"] = 1.8;
        line.values[chain + "_second"] = 0;
    }
    StageSplit split = read_stage_split(line, 1.8, Thresholds{}, "ring_stage.sp");
    ErrorSplit parts = split_error(split, {37e-12, 38e-12}, {40e-12, 38e-12});
    EXPECT_NEAR(parts.stage.rise, -7.5, 1e-9);
    EXPECT_NEAR(parts.waveform.rise, -10, 1e-9);
    EXPECT_NEAR(parts.capacitance.rise, 5, 1e-9);
    EXPECT_NEAR(parts.table.rise, -2.5, 1e-9);
    EXPECT_NEAR(parts.capacitance.fall, 300.0 / 38, 1e-9);

    // An output just past 1% of its rail fails, just inside passes
    line.values["waveform_second"] = 0.0099 * 1.8;
    EXPECT_NO_THROW(read_stage_split(line, 1.8, Thresholds{}, "ring_stage.sp"));
    line.values["waveform_second"] = 0.0101 * 1.8;
    expect_error([&] { read_stage_split(line, 1.8, Thresholds{}, "ring_stage.sp"); },
                 {"ring_stage.sp", "waveform stage's output did not settle"});
    std::cout << "rise: stage -7.5% = waveform -10% + capacitance +5% + table -2.5%\n";
}

TEST(RingStageSplit, WaveformEdgesCrossAtTheRingSlews) {
    CellSetup setup = inverter_setup("tt_025C_1v80");
    SplitInput input;
    input.input_slew = {30e-12, 28e-12};
    input.capacitance = {5.5e-15, 5.4e-15};
    input.waveform = waveform_of(read_case(waveform_case));
    input.hold = 0.8e-9;
    input.step = 1e-12;
    auto values = stage_deck_values(setup, Thresholds{}, input);
    EXPECT_EQ(values.at("rise_capacitance"), "5.5e-15");
    EXPECT_EQ(values.at("input_fall"), "0.9");
    EXPECT_EQ(values.at("upper_rise"), "1.44");

    // Read the waveform source back and measure its falling edge
    std::istringstream points(values.at("waveform"));
    std::vector<double> times, levels;
    for (double time, level; points >> time >> level;) {
        times.push_back(time);
        levels.push_back(level);
    }
    EXPECT_DOUBLE_EQ(levels.front(), 1.8);
    EXPECT_DOUBLE_EQ(levels.back(), 1.8);
    std::vector<double> first(times.begin(), times.begin() + 5), first_levels(levels.begin(), levels.begin() + 5);
    double upper = find_crossings(first, first_levels, 1.44).falling.front();
    double lower = find_crossings(first, first_levels, 0.36).falling.front();
    EXPECT_NEAR(lower - upper, 28e-12, 1e-18);
    std::cout << "waveform falls from 80% to 20% in " << (lower - upper) * 1e12 << " ps\n";

    input.capacitance.fall = 0;
    expect_error([&] { stage_deck_values(setup, Thresholds{}, input); }, {"positive slews, capacitances"});
}

TEST(RingSimulation, RingThatHasNotStartedFailsWithItsCorner) {
    // Stop long before the first node's first rising edge
    CornerRequest request;
    request.name = "tt_025C_1v80";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    std::string netlist = "build/extracted/sky130_fd_sc_hd__clkinv_2.spice";
    ASSERT_TRUE(std::filesystem::exists(netlist)) << netlist << " is missing, make extract builds it";
    Kit kit(Kit::default_root());
    CellSetup setup = make_setup(kit, corner, "sky130_fd_sc_hd__clkinv_2", netlist, "", "test_ring", 1);
    RingOptions options;
    options.first_stop = 50e-12;
    options.extensions = 1;
    expect_error([&] { simulate_ring(setup, Thresholds{}, options); },
                 {"ring of 11 sky130_fd_sc_hd__clkinv_2 at tt_025C_1v80 has not started",
                  "after 1 extensions of the stop time to 0.2 ns"});

    // Two cycles in 2 ns are too few
    options.first_stop = 2e-9;
    options.extensions = 0;
    expect_error([&] { simulate_ring(setup, Thresholds{}, options); },
                 {"ring of 11 sky130_fd_sc_hd__clkinv_2 at tt_025C_1v80 has not run cycles 3 to 8",
                  "2 rising crossings"});
    std::cout << "a ring stopped before it starts and one stopped after two cycles fail with the corner\n";
}
