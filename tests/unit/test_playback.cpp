// Playback inverter tests

#include "characterize/context.hpp"
#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "fit/playback.hpp"
#include "fit/run.hpp"
#include "fit/writer.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "liberty/writer.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"
#include "table_corner.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <gtest/gtest.h>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string deck = "runs/capacitance.sp";
const std::string delay_deck = "runs/delay.sp";

const Flavour& flavour_named(const std::string& name) {
    for (const auto& flavour : flavours())
        if (flavour.name == name)
            return flavour;
    throw std::runtime_error("no flavour " + name);
}

PlaybackPoint point_with_ratio(double ratio, double load) {
    PlaybackPoint point;
    point.slew = 10e-12;
    point.load = load;
    point.edge = "fall";
    point.ratio = ratio;
    return point;
}

// One rail of a capacitance sweep with hand values: C_M constant, C_DBn
// rising linearly, C_DBp constant, and the output's own scaled from their sum
struct RailValues {
    double c_m = 1e-15;
    double c_vgnd = 0.2e-15;
    double c_vnb_base = 0.3e-15;
    double c_vnb_slope = 1e-15;     // per volt
    double c_vpwr = 0.5e-15;
    double c_vpb = 0.25e-15;
    double out_scale = 1;
    double peak = 100e-6;           // the largest current, at the output's low end
};

std::string capacitance_text(double vdd, const RailValues& low, const RailValues& high) {
    int levels = static_cast<int>(std::lround(vdd / playback_step)) + 1;
    std::string text;
    int point = 0;
    for (int rail = 0; rail < 2; ++rail) {
        const RailValues& r = rail == 0 ? low : high;
        for (int k = 0; k < levels; ++k, ++point) {
            double level = k * playback_step;
            double c_vnb = r.c_vnb_base + r.c_vnb_slope * level;
            double sum = r.c_m + r.c_vgnd + c_vnb + r.c_vpwr + r.c_vpb;
            double current = (rail == 0 ? -1 : 1) * r.peak * (1 - 0.5 * level / vdd);
            text += fmt::format("point {} input={} level={} current={:.10g} c_m={:.10g} c_vgnd={:.10g} c_vnb={:.10g} "
                                "c_vpwr={:.10g} c_vpb={:.10g} c_out={:.10g}\n",
                                point, rail * vdd, level, current, r.c_m, r.c_vgnd, c_vnb, r.c_vpwr, r.c_vpb,
                                sum * r.out_scale);
        }
    }
    return text;
}

// Replace the n-th line of a text
std::string with_line(const std::string& text, int number, const std::string& line) {
    std::istringstream input(text);
    std::string result, current;
    for (int k = 0; std::getline(input, current); ++k)
        result += (k == number ? line : current) + (k == number && line.empty() ? "" : "\n");
    return result;
}

std::string line_of(const std::string& text, int number) {
    std::istringstream input(text);
    std::string current;
    for (int k = 0; std::getline(input, current); ++k)
        if (k == number)
            return current;
    return "";
}

DelayPlan one_plan(double step) {
    DelayPlan plan;
    plan.slew = 20e-12;
    plan.load = 8e-15;
    plan.span = plan.slew / 0.6;
    plan.step = step;
    plan.half = 500e-12;
    return plan;
}

std::string delay_line(int point, double transition) {
    return fmt::format("point {} transistor_fall=3e-11 transistor_rise=4e-11 playback_fall=3.1e-11 playback_rise=3.9e-11 "
                       "transistor_fall_transition={:.10g} transistor_rise_transition=9e-11 "
                       "playback_fall_transition=8e-11 playback_rise_transition=8.5e-11 tries=0\n",
                       point, transition);
}

// Write a case file under build/
std::string write_case(const std::string& name, const std::string& text) {
    std::string path = "build/test_playback/cases/" + name;
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(PlaybackRatio, FivePercentBranchJustInsideAndPast) {
    double transistor = 100e-12;
    EXPECT_LT(playback_ratio(transistor, 104.99e-12), 1);
    EXPECT_GT(playback_ratio(transistor, 105.01e-12), 1);
    EXPECT_LT(playback_ratio(transistor, 95.01e-12), 1);
    EXPECT_GT(playback_ratio(transistor, 94.99e-12), 1);
    EXPECT_NEAR(playback_ratio(transistor, 102.5e-12), 0.5, 1e-9);
    std::cout << "at 100 ps the bound is 5 ps: 104.99 ps gives " << playback_ratio(transistor, 104.99e-12)
              << ", 105.01 ps gives " << playback_ratio(transistor, 105.01e-12) << "\n";
}

TEST(PlaybackRatio, TwoPicosecondBranchJustInsideAndPast) {
    double transistor = 20e-12;
    EXPECT_LT(playback_ratio(transistor, 21.99e-12), 1);
    EXPECT_GT(playback_ratio(transistor, 22.01e-12), 1);
    EXPECT_LT(playback_ratio(transistor, 18.01e-12), 1);
    EXPECT_GT(playback_ratio(transistor, 17.99e-12), 1);

    // The branches meet at 40 ps
    EXPECT_NEAR(playback_ratio(40e-12, 42e-12), 1, 1e-9);
    std::cout << "at 20 ps the bound is 2 ps: 21.99 ps gives " << playback_ratio(transistor, 21.99e-12)
              << ", 22.01 ps gives " << playback_ratio(transistor, 22.01e-12) << "\n";
}

TEST(PlaybackRatio, DelayNotANumberFails) {
    expect_error([] { playback_ratio(NAN, 1e-11); }, {"playback ratio", "numbers"});
    expect_error([] { playback_ratio(1e-11, INFINITY); }, {"playback ratio", "numbers"});
    std::cout << "a delay that is not a number fails\n";
}

TEST(WorstPlayback, GreatestRatioInBothOrders) {
    std::vector<PlaybackPoint> rising = {point_with_ratio(0.4, 1e-15), point_with_ratio(0.9, 4e-15)};
    std::vector<PlaybackPoint> falling = {point_with_ratio(0.9, 4e-15), point_with_ratio(0.4, 1e-15)};
    EXPECT_DOUBLE_EQ(worst_playback(rising).ratio, 0.9);
    EXPECT_DOUBLE_EQ(worst_playback(rising).load, 4e-15);
    EXPECT_DOUBLE_EQ(worst_playback(falling).ratio, 0.9);
    EXPECT_DOUBLE_EQ(worst_playback(falling).load, 4e-15);
    std::cout << "0.9 is the worst of 0.4 and 0.9 in either order\n";
}

TEST(WorstPlayback, EmptyListFails) {
    expect_error([] { worst_playback({}); }, {"no delay point"});
    std::cout << "an empty list fails\n";
}

TEST(ChargeOverSwing, ConstantCapacitanceGivesItself) {
    std::vector<double> levels, capacitance;
    for (int k = 0; k <= 90; ++k) {
        levels.push_back(k * 0.01);
        capacitance.push_back(2e-15);
    }
    EXPECT_NEAR(charge_over_swing(levels, capacitance, 0.9), 2e-15, 1e-24);
    std::cout << "2 fF held over 0.9 V gives 2 fF\n";
}

TEST(ChargeOverSwing, LinearCapacitanceGivesItsMiddle) {
    // C = 1 fF + 2 fF/V, so the charge over 0.9 V is 0.9 fC + 0.81 fC and the mean 1.9 fF
    std::vector<double> levels, capacitance;
    for (int k = 0; k <= 90; ++k) {
        levels.push_back(k * 0.01);
        capacitance.push_back(1e-15 + 2e-15 * k * 0.01);
    }
    EXPECT_NEAR(charge_over_swing(levels, capacitance, 0.9), 1.9e-15, 1e-24);
    std::cout << "1 fF + 2 fF/V over 0.9 V gives 1.9 fF\n";
}

TEST(ChargeOverSwing, LevelsShortOfTheSupplyFail) {
    std::vector<double> levels = {0, 0.4, 0.8}, capacitance = {1e-15, 1e-15, 1e-15};
    expect_error([&] { charge_over_swing(levels, capacitance, 0.9); }, {"0 to 0.9 V"});
    std::vector<double> late = {0.1, 0.5, 0.9};
    expect_error([&] { charge_over_swing(late, capacitance, 0.9); }, {"0 to 0.9 V"});
    std::cout << "levels that stop at 0.8 V or start at 0.1 V fail\n";
}

TEST(ChargeToMiddle, LinearCapacitanceGivesTheMeanOfEachHalf) {
    std::vector<double> levels, capacitance;
    for (int k = 0; k <= 90; ++k) {
        levels.push_back(k * 0.01);
        capacitance.push_back(1e-15 + 2e-15 * levels.back());
    }

    // Average a + b v over 0 to V/2 and over V/2 to V by hand
    EXPECT_NEAR(charge_to_middle(levels, capacitance, 0.9, false), 1e-15 + 2e-15 * 0.225, 1e-21);
    EXPECT_NEAR(charge_to_middle(levels, capacitance, 0.9, true), 1e-15 + 2e-15 * 0.675, 1e-21);
    std::cout << "lower half " << charge_to_middle(levels, capacitance, 0.9, false) * 1e15 << " fF, upper half "
              << charge_to_middle(levels, capacitance, 0.9, true) * 1e15 << " fF\n";
}

TEST(ChargeToMiddle, LevelsWithoutTheMiddleFail) {
    std::vector<double> levels = {0, 0.3, 0.6, 0.9}, capacitance = {1, 1, 1, 1};
    expect_error([&] { charge_to_middle(levels, capacitance, 0.9, false); }, {"no point at 0.45 V"});
    expect_error([&] { charge_to_middle({0, 0.9}, {1, 1}, 0.9, true); }, {"0 to 0.9 V"});
}

namespace {

// An injection sweep at 0.9 V with one value for each held output
std::string injection_text(double low, double high) {
    std::string text;
    int point = 0;
    for (double level : {0.0, 0.9})
        for (int k = 0; k <= 90; ++k)
            text += fmt::format("point {} level={} input={:.10g} c_inject={:.10g}\n", point++, level, k * 0.01,
                                level == 0 ? low : high);
    return text;
}

}  // namespace

TEST(PlaybackInjection, OutputLowGivesTheRisingEdgeAndHighTheFalling) {
    PlaybackCapacitance capacitance;
    read_injection(injection_text(1e-15, 2e-15), "deck.sp", 0.9, capacitance);
    EXPECT_NEAR(capacitance.rise.c_inject, 1e-15, 1e-24);
    EXPECT_NEAR(capacitance.fall.c_inject, 2e-15, 1e-24);
    read_injection(injection_text(2e-15, 1e-15), "deck.sp", 0.9, capacitance);
    EXPECT_NEAR(capacitance.rise.c_inject, 2e-15, 1e-24);
    EXPECT_NEAR(capacitance.fall.c_inject, 1e-15, 1e-24);
    std::cout << "injection read for each held output\n";
}

TEST(PlaybackInjection, GarbledMissingOrNonPositiveFails) {
    PlaybackCapacitance capacitance;
    std::string text = injection_text(1e-15, 2e-15);
    expect_error([&] { read_injection(injection_text(0, 2e-15), "deck.sp", 0.9, capacitance); },
                 {"deck.sp", "with the output at 0 V", "not a positive"});
    expect_error([&] { read_injection(with_line(text, 40, "point 40 level=0 input=0.4 c_inject=abc"), "deck.sp", 0.9,
                                      capacitance); },
                 {"deck.sp", "point 40"});
    expect_error([&] { read_injection(with_line(text, 100, "point 100 level=0 input=0.09 c_inject=1e-15"), "deck.sp",
                                      0.9, capacitance); },
                 {"deck.sp", "not 0.9 V"});
    expect_error([&] { read_injection("", "deck.sp", 0.9, capacitance); }, {"deck.sp", "0 of 182"});
}

TEST(PlaybackCapacitance, HandValuesOfBothRails) {
    RailValues low, high;
    high.c_m = 3e-15;
    high.c_vnb_slope = 0;
    high.peak = 250e-6;
    auto result = read_capacitance(capacitance_text(0.9, low, high), deck, 0.9);

    // C_M (1 + 3) / 2; C_DBn 0.2 + 0.3 + 0.45 at 0 V and 0.5 at 0.9 V; C_DBp 0.75
    EXPECT_NEAR(result.c_m, 2e-15, 1e-24);
    EXPECT_NEAR(result.c_dbn, (0.95e-15 + 0.5e-15) / 2, 1e-24);
    EXPECT_NEAR(result.c_dbp, 0.75e-15, 1e-24);
    EXPECT_NEAR(result.pull_up, 100e-6, 1e-15);
    EXPECT_NEAR(result.pull_down, 250e-6, 1e-15);

    // Give the rising edge the input-low C_M and the falling edge the input-high one
    EXPECT_NEAR(result.rise.c_m, 1e-15, 1e-24);
    EXPECT_NEAR(result.fall.c_m, 3e-15, 1e-24);
    EXPECT_NEAR(result.fall.c_dbn, 0.5e-15, 1e-24);
    std::cout << "C_M " << result.c_m * 1e15 << " fF, C_DBn " << result.c_dbn * 1e15 << " fF, C_DBp "
              << result.c_dbp * 1e15 << " fF, drives " << result.pull_up * 1e6 << " and " << result.pull_down * 1e6
              << " uA\n";
}

TEST(PlaybackCapacitance, SumJustInsideAndPastOnePercent) {
    for (double scale : {1.0099, 0.9902}) {
        RailValues low, high;
        high.out_scale = scale;
        EXPECT_NO_THROW(read_capacitance(capacitance_text(0.9, low, high), deck, 0.9)) << scale;
        low.out_scale = scale;
        high.out_scale = 1;
        EXPECT_NO_THROW(read_capacitance(capacitance_text(0.9, low, high), deck, 0.9)) << scale;
    }
    for (double scale : {1.0102, 0.9899}) {
        RailValues low, high;
        high.out_scale = scale;
        expect_error([&] { read_capacitance(capacitance_text(0.9, low, high), deck, 0.9); },
                     {deck, "input at 0.9 V", "beyond 1%"});
        low.out_scale = scale;
        high.out_scale = 1;
        expect_error([&] { read_capacitance(capacitance_text(0.9, low, high), deck, 0.9); },
                     {deck, "input at 0 V", "beyond 1%"});
    }
    std::cout << "an output capacitance 0.99% off the sum passes and 1.01% off fails, above and below, at either rail\n";
}

TEST(PlaybackCapacitance, GarbledOrMissingLineFails) {
    std::string text = capacitance_text(0.9, RailValues{}, RailValues{});
    std::string garbled = std::regex_replace(line_of(text, 40), std::regex("c_m=\\S+"), "c_m=abc");
    expect_error([&] { read_capacitance(with_line(text, 40, garbled), deck, 0.9); }, {deck, "point 40", "c_m"});
    std::string empty = std::regex_replace(line_of(text, 40), std::regex("c_vpb=\\S+"), "c_vpb=");
    expect_error([&] { read_capacitance(with_line(text, 40, empty), deck, 0.9); }, {deck, "point 40", "c_vpb"});
    expect_error([&] { read_capacitance(with_line(text, 40, ""), deck, 0.9); }, {deck, "point 41"});
    expect_error([&] { read_capacitance(with_line(text, 181, ""), deck, 0.9); }, {deck, "181 of 182"});
    expect_error([&] { read_capacitance("", deck, 0.9); }, {deck, "0 of 182"});
    std::cout << "a garbled value, an empty value, a missing line and an empty file fail\n";
}

TEST(PlaybackCapacitance, PointOffTheSweepFails) {
    std::string text = capacitance_text(0.9, RailValues{}, RailValues{});
    std::string shifted = std::regex_replace(line_of(text, 40), std::regex("level=\\S+"), "level=0.405");
    expect_error([&] { read_capacitance(with_line(text, 40, shifted), deck, 0.9); }, {deck, "point 40", "0.405 V"});
    std::string wrong_rail = std::regex_replace(line_of(text, 100), std::regex("input=\\S+"), "input=0");
    expect_error([&] { read_capacitance(with_line(text, 100, wrong_rail), deck, 0.9); }, {deck, "point 100", "not 0.9 V"});
    std::cout << "an output level off the 10 mV grid and an input at the wrong rail fail\n";
}

TEST(PlaybackPlan, StepFromTheStrongerDriveInBothOrders) {
    PlaybackCapacitance capacitance;
    capacitance.c_m = 1e-15;
    capacitance.c_dbn = 0.4e-15;
    capacitance.c_dbp = 0.6e-15;
    for (bool swap : {false, true}) {
        capacitance.pull_up = swap ? 100e-6 : 200e-6;
        capacitance.pull_down = swap ? 200e-6 : 100e-6;

        // 10 fF over 60% of 1.8 V: 54 ps at 200 uA, 108 ps at 100 uA
        DelayPlan plan = plan_point(capacitance, 30e-12, 8e-15, 1.8);
        EXPECT_NEAR(plan.step, 54e-12 / 50, 1e-18);
        EXPECT_NEAR(plan.half, 5 * 108e-12, 1e-15);
        EXPECT_NEAR(plan.span, 50e-12, 1e-18);
        EXPECT_DOUBLE_EQ(plan.load, 8e-15);
    }
    std::cout << "the step is a fiftieth of 54 ps and the hold five times 108 ps whichever rail drives harder\n";
}

TEST(PlaybackPlan, FinerStepOnlyWhereAMeasuredTransitionIsFaster) {
    std::vector<DelayPlan> plans(2);
    plans[0].step = 1e-12;
    plans[1].step = 1e-12;
    DelayMeasure slow{10e-12, 10e-12, 10e-12, 10e-12, 60e-12, 60e-12, 60e-12, 60e-12};
    DelayMeasure fast = slow;
    fast.playback_fall_transition = 40e-12;

    // Keep a step of a fiftieth or less, and refine one past it in either order
    EXPECT_FALSE(refine_steps({slow, slow}, plans));
    EXPECT_DOUBLE_EQ(plans[0].step, 1e-12);
    EXPECT_TRUE(refine_steps({slow, fast}, plans));
    EXPECT_DOUBLE_EQ(plans[0].step, 1e-12);
    EXPECT_NEAR(plans[1].step, 0.9 * 40e-12 / 50, 1e-24);
    plans[1].step = 1e-12;
    EXPECT_TRUE(refine_steps({fast, slow}, plans));
    EXPECT_NEAR(plans[0].step, 0.9 * 40e-12 / 50, 1e-24);
    EXPECT_DOUBLE_EQ(plans[1].step, 1e-12);

    // Fail on a count that disagrees or a transition of nothing
    expect_error([&] { refine_steps({slow}, plans); }, {"1 measured points for 2 planned"});
    DelayMeasure empty = slow;
    empty.transistor_rise_transition = 0;
    expect_error([&] { refine_steps({slow, empty}, plans); }, {"point 1"});
    std::cout << "steps refined where a transition came out faster\n";
}

TEST(PlaybackPlan, NoLoadOrSlewFails) {
    PlaybackCapacitance capacitance;
    capacitance.c_m = 1e-15;
    capacitance.pull_up = capacitance.pull_down = 1e-4;
    expect_error([&] { plan_point(capacitance, 0, 1e-15, 1.8); }, {"must be positive"});
    expect_error([&] { plan_point(capacitance, 1e-11, 0, 1.8); }, {"must be positive"});
    std::cout << "a slew or load of zero fails\n";
}

TEST(PlaybackDelays, StepJustInsideAndPastAFiftieth) {
    std::vector<DelayPlan> plans = {one_plan(1e-12)};
    auto measures = read_delays(delay_line(0, 50.01e-12), delay_deck, plans);
    ASSERT_EQ(measures.size(), 1u);
    EXPECT_DOUBLE_EQ(measures[0].transistor_fall, 3e-11);
    EXPECT_DOUBLE_EQ(measures[0].playback_rise, 3.9e-11);
    expect_error([&] { read_delays(delay_line(0, 49.99e-12), delay_deck, plans); },
                 {delay_deck, "point 0 (slew 20 ps, load 8 fF)", "exceeds a fiftieth"});
    std::cout << "a 1 ps step passes a 50.01 ps transition and fails a 49.99 ps one\n";
}

TEST(PlaybackDelays, GarbledOrMissingLineFails) {
    std::vector<DelayPlan> plans = {one_plan(1e-12), one_plan(1e-12)};
    std::string good = delay_line(0, 60e-12) + delay_line(1, 60e-12);
    EXPECT_NO_THROW(read_delays(good, delay_deck, plans));
    expect_error([&] { read_delays(delay_line(0, 60e-12), delay_deck, plans); }, {delay_deck, "1 of 2"});
    std::string failed = std::regex_replace(good, std::regex("playback_rise=3.9e-11"), "playback_rise=failed");
    expect_error([&] { read_delays(failed, delay_deck, plans); }, {delay_deck, "playback_rise"});
    std::string short_line = std::regex_replace(good, std::regex(" tries=0"), "");
    expect_error([&] { read_delays(short_line, delay_deck, plans); }, {delay_deck, "tries", "missing"});
    std::cout << "a missing point, a failed measure and a missing key fail\n";
}

TEST(PlaybackDelays, UnsettledPointIsNamed) {
    std::vector<DelayPlan> plans = {one_plan(1e-12), one_plan(1e-12)};
    plans[1].load = 32e-15;
    std::string text = "point 0 index=1 transistor_low=0.2 transistor_high=1.7 playback_low=0.19 playback_high=1.71 tries=3\n";
    std::string message = unsettled_message(text, delay_deck, plans);
    EXPECT_NE(message.find("point 1 (slew 20 ps, load 32 fF) did not settle"), std::string::npos) << message;
    expect_error([&] { unsettled_message("point 0 index=2 transistor_low=0 transistor_high=0 playback_low=0 "
                                         "playback_high=0 tries=3\n",
                                         delay_deck, plans); },
                 {delay_deck, "not one of the deck's 2 points"});
    expect_error([&] { unsettled_message("point 0 index=1\n", delay_deck, plans); }, {delay_deck, "missing"});
    std::cout << message << "\n";
}

TEST(PlaybackDecks, RenderWithTheWellBias) {
    Corner corner = table_corner("tt_025C_1v20_vpb1v50");
    const Flavour& flavour = flavour_named("hd");
    std::string capacitance_deck =
        render_deck("playback_capacitance.sp", capacitance_values(corner, flavour, "cell.spice", "header.spice"));
    PlaybackCapacitance capacitance;
    capacitance.c_m = 0.9e-15;
    capacitance.c_dbn = 0.5e-15;
    capacitance.c_dbp = 1.4e-15;
    capacitance.pull_up = capacitance.pull_down = 200e-6;
    capacitance.fall = {0.8e-15, 0.45e-15, 1.45e-15, 1.9e-15};
    capacitance.rise = {0.7e-15, 0.55e-15, 1.2e-15, 0.6e-15};
    std::vector<DelayPlan> plans = {plan_point(capacitance, 10e-12, 11e-15, corner.vdd)};
    std::string delays = render_deck("playback_delay.sp", delay_values(corner, flavour, "cell.spice", "header.spice",
                                                                       "n.sp", "p.sp", capacitance, plans));
    for (const auto& [name, text] : {std::pair<std::string, std::string>{"playback_capacitance.sp", capacitance_deck},
                                     {"playback_delay.sp", delays}}) {
        EXPECT_NE(text.find("vvpb vpb 0 1.5\n"), std::string::npos) << name;
        EXPECT_NE(text.find("vvpwr vpwr 0 1.2\n"), std::string::npos) << name;
        EXPECT_NE(text.find("vvnb vnb 0 0\n"), std::string::npos) << name;
        EXPECT_NE(text.find("vvgnd vgnd 0 0\n"), std::string::npos) << name;
        std::cout << name << ": VPB at 1.5 V\n";
    }

    // Count the playback inverter's fingers and capacitors
    auto count = [&](const std::string& pattern) {
        std::regex expression(pattern);
        std::istringstream lines(delays);
        int matches = 0;
        for (std::string line; std::getline(lines, line);)
            matches += std::regex_match(line, expression) ? 1 : 0;
        return matches;
    };
    for (const std::string edge : {"fall", "rise"}) {
        EXPECT_EQ(count("x" + edge + R"(_n\d y_)" + edge + " a vgnd vnb jetrim_nfet_01v8"), 2) << edge;
        EXPECT_EQ(count("x" + edge + R"(_p\d y_)" + edge + " a vpwr vpb jetrim_pfet_01v8_hvt"), 3) << edge;
    }
    EXPECT_NE(delays.find("cmiller_fall a y_fall 8e-16\n"), std::string::npos);
    EXPECT_NE(delays.find("cdbn_fall y_fall vgnd 4.5e-16\n"), std::string::npos);
    EXPECT_NE(delays.find("cdbp_fall y_fall vpwr 1.45e-15\n"), std::string::npos);
    EXPECT_NE(delays.find("cmiller_rise a y_rise 7e-16\n"), std::string::npos);

    // Push the rest of each edge's injection, of either sign, through a mirrored capacitor current
    EXPECT_NE(delays.find("cinject_fall a inject_fall 1.1e-15\n"), std::string::npos);
    EXPECT_NE(delays.find("finject_fall 0 y_fall vinject_fall 1\n"), std::string::npos);
    EXPECT_NE(delays.find("cinject_rise a inject_rise 1e-16\n"), std::string::npos);
    EXPECT_NE(delays.find("finject_rise 0 y_rise vinject_rise -1\n"), std::string::npos);
    EXPECT_NE(delays.find("xtransistor a vgnd vnb vpb vpwr y_transistor sky130_fd_sc_hd__clkinv_2\n"), std::string::npos);
    EXPECT_NE(capacitance_deck.find("xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__clkinv_2\n"), std::string::npos);
    EXPECT_NE(capacitance_deck.find("let nlevel = 121\n"), std::string::npos);
    std::cout << "two nfet_01v8 and three pfet_01v8_hvt fingers, C_M, C_DBn, C_DBp and the injection of each edge in place\n";
}

TEST(PlaybackNetlists, FlavourInvertersParse) {
    for (const auto& flavour : flavours()) {
        std::string netlist = flavour.library_cell ? netlist_of(flavour.cell) : flavour_netlist(flavour);
        EXPECT_NO_THROW(check_inverter_ports(netlist, flavour.cell)) << netlist;
        auto ports = read_subcircuit_ports(netlist, flavour.cell);
        ASSERT_EQ(ports.size(), 6u) << netlist;
        std::cout << flavour.name << ": " << flavour.cell << " has the ports A VGND VNB VPB VPWR Y\n";
    }
}

TEST(PlaybackNetlists, FingersFollowTheFlavourTable) {
    static const std::regex finger(
        R"(^X\S+ Y A (VGND VNB|VPWR VPB) sky130_fd_pr__(\S+) w=(\S+) l=(\S+) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)$)");
    for (const auto& flavour : flavours()) {
        if (flavour.library_cell)
            continue;
        std::ifstream input(flavour_netlist(flavour));
        ASSERT_TRUE(input) << flavour.cell;
        int nmos = 0, pmos = 0;
        std::string line;
        std::smatch match;
        while (std::getline(input, line)) {
            if (line.empty() || line[0] != 'X')
                continue;
            ASSERT_TRUE(std::regex_match(line, match, finger)) << line;
            const Device& device = find_device(match[2].str());
            EXPECT_EQ(device.name, match[1].str() == "VGND VNB" ? flavour.nmos : flavour.pmos) << line;
            EXPECT_DOUBLE_EQ(std::stod(match[3].str()), device.width) << line;
            EXPECT_DOUBLE_EQ(std::stod(match[4].str()), device.length) << line;
            for (int k : {5, 6})
                EXPECT_NEAR(std::stod(match[k].str()), junction_area(device), 1e-9) << line;
            for (int k : {7, 8})
                EXPECT_NEAR(std::stod(match[k].str()), junction_perimeter(device), 1e-9) << line;
            (device.polarity > 0 ? nmos : pmos) += 1;
        }
        EXPECT_EQ(nmos, flavour.nmos_fingers) << flavour.cell;
        EXPECT_EQ(pmos, flavour.pmos_fingers) << flavour.cell;
        std::cout << flavour.cell << ": " << nmos << " " << flavour.nmos << " and " << pmos << " " << flavour.pmos
                  << " fingers, each with its junction area and perimeter\n";
    }
}

TEST(PlaybackNetlists, PortsOutOfOrderOrMissingFail) {
    expect_error([] { check_inverter_ports("tests/cases/playback/ports_out_of_order.spice", "jetrim_inverter_lvt"); },
                 {"ports_out_of_order.spice", "A VGND VNB VPB VPWR Y"});
    expect_error([] { check_inverter_ports("tests/cases/playback/none.spice", "jetrim_inverter_lvt"); },
                 {"none.spice", "not found"});
    expect_error([] { check_inverter_ports(flavour_netlist(flavour_named("lvt")), "jetrim_inverter_svt"); },
                 {"no .subckt jetrim_inverter_svt"});
    std::cout << "ports out of order, a missing netlist and a missing subcircuit fail\n";
}

TEST(PlaybackRun, MissingOrWrongSubcircuitFailsBeforeAnySimulation) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    const Flavour& flavour = flavour_named("lvt");
    std::string root = "build/test_playback/missing";
    fs::remove_all(root);
    std::string nmos = write_case("nfet_01v8_lvt_tt_025C_1v80.sp", ".subckt jetrim_nfet_01v8_lvt d g s b\n.ends\n");
    std::string wrong = write_case("pfet_01v8_lvt_wrong.sp", ".subckt jetrim_pfet_01v8_lvt d g s\n.ends\n");
    expect_error([&] { run_playback(kit, corner, flavour, nmos, "build/test_playback/cases/none.sp",
                                    flavour_netlist(flavour), "", root); },
                 {"none.sp", "not found"});
    expect_error([&] { run_playback(kit, corner, flavour, nmos, wrong, flavour_netlist(flavour), "", root); },
                 {"pfet_01v8_lvt_wrong.sp", "d g s b"});
    expect_error([&] { run_playback(kit, corner, flavour, wrong, nmos, flavour_netlist(flavour), "", root); },
                 {"no .subckt jetrim_nfet_01v8_lvt"});
    EXPECT_FALSE(fs::exists(root + "/build/runs"));
    std::cout << "a missing file, a subcircuit short of a port and a swapped pair fail with no run folder made\n";
}

// Fit both lvt devices at tt_025C_1v80 and play the lvt inverter back: three
// ngspice sessions of the fit and three of the playback
TEST(Simulation, PlaybackOfTheLvtInverterSimulatesEveryPoint) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    const Flavour& flavour = flavour_named("lvt");
    std::string root = "build/test_playback/lvt";
    std::string fit_folder = root + "/fit";

    // Fit the devices and write their subcircuits
    for (const auto& name : {flavour.nmos, flavour.pmos}) {
        const Device& device = find_device(name);
        DeviceSweeps sweeps = sweep_device(kit, corner, device, "", "test_playback", root);
        FitResult result = fit_device(sweeps, device, corner.temp);
        ASSERT_TRUE(result.written) << name << ": " << result.reason;
        liberty::write_file(playback_file(fit_folder, name, corner.name),
                            playback_subcircuit(record_of(result, corner, device), device.polarity));
        std::cout << name << ": fitted, held-out saturation " << result.sat_pct << "%\n";
    }

    // Play the inverter back
    PlaybackResult result = run_playback(kit, corner, flavour, playback_file(fit_folder, flavour.nmos, corner.name),
                                         playback_file(fit_folder, flavour.pmos, corner.name),
                                         flavour_netlist(flavour), "", root);
    EXPECT_GT(result.c_m, 0);
    EXPECT_GT(result.c_dbn, 0);
    EXPECT_GT(result.c_dbp, 0);
    EXPECT_GT(result.reference_transition, 0);
    EXPECT_TRUE(fs::exists(root + "/build/runs/playback/tt_025C_1v80/lvt/w2/results.txt"));

    // Check every slew, load and edge once
    double c_out = result.c_m + result.c_dbn + result.c_dbp;
    ASSERT_EQ(result.points.size(), 18u);
    std::set<std::tuple<long, long, std::string>> seen;
    double worst = 0;
    for (const auto& point : result.points) {
        double slew_factor = point.slew / result.reference_transition;
        double load_factor = point.load / c_out;
        seen.insert({std::lround(slew_factor * 4), std::lround(load_factor), point.edge});
        EXPECT_NEAR(slew_factor * 4, std::round(slew_factor * 4), 1e-9);
        EXPECT_NEAR(load_factor, std::round(load_factor), 1e-9);
        EXPECT_DOUBLE_EQ(point.ratio, playback_ratio(point.transistor_delay, point.playback_delay));

        // Catch a factor of two or a swapped edge, which no model error explains
        EXPECT_GT(point.playback_delay, 0.5 * point.transistor_delay);
        EXPECT_LT(point.playback_delay, 2 * point.transistor_delay);
        worst = std::max(worst, point.ratio);
    }
    EXPECT_EQ(seen.size(), 18u);
    EXPECT_EQ(seen.count({1, 1, "fall"}) + seen.count({4, 4, "rise"}) + seen.count({16, 16, "fall"}), 3u);
    EXPECT_DOUBLE_EQ(result.worst.ratio, worst);
    std::cout << fmt::format("C_M {:.4g} fF, C_DBn {:.4g} fF, C_DBp {:.4g} fF; worst ratio {:.3f} on the {} edge at "
                             "{:.4g} ps and {:.4g} fF, reported and not judged here\n",
                             result.c_m * 1e15, result.c_dbn * 1e15, result.c_dbp * 1e15, result.worst.ratio,
                             result.worst.edge, result.worst.slew * 1e12, result.worst.load * 1e15);
}
