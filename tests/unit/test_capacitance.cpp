// Capacitance result tests

#include "characterize/capacitance.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <utility>
#include <vector>

using namespace jetrim;

namespace {

const std::string deck = "runs/capacitance_ac_A.sp";
const std::string edge_deck = "runs/capacitance_A.sp";
const double vdd = 1.8;

const std::string ramp_line =
    "point 0 charge_rise=-4.1e-15 charge_fall=4.6e-15 charge_whole_rise=-9.9289E-15 charge_whole_fall=9.93e-15\n";

// A settled inverter: the output falls to ground, then rises to the supply
ResultLine inverter_line() {
    ResultLine line;
    line.point = 0;
    line.values = {{"charge_rise_threshold", -3.6e-15}, {"charge_rise", -9e-15}, {"charge_fall_threshold", 4.5e-15},
                   {"charge_fall", 8e-15},           {"output_first", 0},    {"output_second", vdd}};
    return line;
}

// Thresholds of their own on each edge
Thresholds uneven_thresholds() {
    Thresholds thresholds;
    thresholds.input_rise = 40;
    thresholds.input_fall = 60;
    return thresholds;
}

}  // namespace

TEST(RampCharge, OneLineReadsItsValues) {
    RampCharges charges = read_ramp_charges(ramp_line, deck);
    EXPECT_DOUBLE_EQ(charges.rise, -4.1e-15);
    EXPECT_DOUBLE_EQ(charges.fall, 4.6e-15);
    EXPECT_DOUBLE_EQ(charges.whole_rise, -9.9289e-15);
    EXPECT_DOUBLE_EQ(charges.whole_fall, 9.93e-15);
    std::cout << "one line reads -4.1e-15, 4.6e-15, -9.9289E-15 and 9.93e-15 C\n";
}

TEST(RampCharge, MissingLineFails) {
    expect_error([] { read_ramp_charges("", deck); }, {deck, "0 of 1"});
    expect_error([] { read_ramp_charges("\n\n", deck); }, {deck, "0 of 1"});
    expect_error([] { read_ramp_charges("point 0 capacitance=1e-15\n", deck); }, {deck, "charge_rise", "missing"});
    expect_error([] { read_ramp_charges("point 0 charge_rise=-4.1e-15 charge_fall=4.6e-15 charge_whole_rise=-9.9e-15\n", deck); },
                 {deck, "charge_whole_fall", "missing"});
    std::cout << "no line and a line short of a charge fail\n";
}

TEST(RampCharge, TwoLinesFail) {
    // A rerun appending to the same file
    expect_error([] { read_ramp_charges(ramp_line + ramp_line, deck); }, {deck, "point 0", "point 1"});
    std::string second = ramp_line;
    second.replace(second.find("point 0"), 7, "point 1");
    expect_error([&] { read_ramp_charges(ramp_line + second, deck); }, {deck, "2 of 1"});
    std::cout << "two lines fail\n";
}

TEST(RampCharge, GarbledOrEmptyValueFails) {
    auto with = [](const std::string& value) {
        std::string line = ramp_line;
        line.replace(line.find("-4.1e-15"), 8, value);
        return line;
    };
    expect_error([&] { read_ramp_charges(with(""), deck); }, {deck, "charge_rise", "failed"});
    expect_error([&] { read_ramp_charges(with("failed"), deck); }, {deck, "charge_rise", "failed"});
    expect_error([&] { read_ramp_charges(with("-4.1e-15C"), deck); }, {deck, "charge_rise"});
    expect_error([&] { read_ramp_charges(with("nan"), deck); }, {deck, "charge_rise"});
    std::cout << "empty and garbled values fail\n";
}

TEST(RampCharge, OldRampLineFails) {
    expect_error([] { read_ramp_charges("ramp charge_ramp=-9.9e-15\n", deck); }, {deck, "line 1"});
    expect_error([] { read_ramp_charges("point 0 charge_ramp=-9.9e-15\n", deck); }, {deck, "charge_rise", "missing"});
    std::cout << "a line without its point and the old whole-edge line fail\n";
}

TEST(IntegrateRange, OffTheSamplesAtBothEnds) {
    // Integrate y = 2x + 1 over unequal steps, where the trapezoid rule is exact
    std::vector<double> x{0, 0.1, 0.35, 0.5, 0.9}, y;
    for (double value : x)
        y.push_back(2 * value + 1);
    auto exact = [](double from, double to) { return (to * to + to) - (from * from + from); };
    for (auto [from, to] : {std::pair{0.05, 0.6}, std::pair{0.0, 0.5}, std::pair{0.36, 0.4}, std::pair{0.6, 0.9}}) {
        double integral = integrate_range(x, y, from, to);
        std::cout << "from " << from << " to " << to << ": " << integral << " against " << exact(from, to) << "\n";
        EXPECT_NEAR(integral, exact(from, to), 1e-12);
    }

    // A peak between samples is cut at the range's end
    std::vector<double> peak_x{0, 1, 2}, peak_y{0, 4, 0};
    EXPECT_NEAR(integrate_range(peak_x, peak_y, 0, 1), 2, 1e-12);
    EXPECT_NEAR(integrate_range(peak_x, peak_y, 0.5, 1.5), 3, 1e-12);
    EXPECT_NEAR(integrate_range(peak_x, peak_y, 0, 2), integrate_trapezoid(peak_x, peak_y), 1e-12);
}

TEST(IntegrateRange, RangeOutsideTheSamplesFails) {
    std::vector<double> x{0, 0.9, 1.8}, y{1, 2, 1};
    expect_error([&] { integrate_range(x, y, -0.1, 0.9); }, {"integral", "does not lie inside"});
    expect_error([&] { integrate_range(x, y, 0.9, 1.81); }, {"integral", "does not lie inside"});
    expect_error([&] { integrate_range(x, y, 0.9, 0.9); }, {"integral", "does not lie inside"});
    expect_error([&] { integrate_range(x, y, 1.0, 0.5); }, {"integral", "does not lie inside"});
    expect_error([&] { integrate_range({0, 0.9, 0.9}, y, 0, 0.5); }, {"integral", "does not increase"});

    // Printed samples may fall a millionth short of the supply
    EXPECT_NO_THROW(integrate_range({0, 0.9, 1.7999995}, y, 0.9, 1.8));
    std::cout << "ranges outside the samples, empty or reversed fail\n";
}

TEST(EdgeCapacitance, SettledOutputGivesChargeOverSwing) {
    PinCapacitance capacitance = edge_capacitance(inverter_line(), vdd, Thresholds{}, false, edge_deck);
    EXPECT_DOUBLE_EQ(capacitance.rise, 3.6e-15 / (vdd / 2));
    EXPECT_DOUBLE_EQ(capacitance.fall, 4.5e-15 / (vdd / 2));
    EXPECT_DOUBLE_EQ(capacitance.whole_rise, 9e-15 / vdd);
    EXPECT_DOUBLE_EQ(capacitance.whole_fall, 8e-15 / vdd);
    std::cout << "delay-effective rise " << capacitance.rise * 1e15 << " fF, fall " << capacitance.fall * 1e15
              << " fF, whole edge rise " << capacitance.whole_rise * 1e15 << " fF, fall "
              << capacitance.whole_fall * 1e15 << " fF\n";
}

TEST(EdgeCapacitance, EachEdgeTakesItsOwnThreshold) {
    // Rising to 40% of the supply, falling from the supply to 60%
    PinCapacitance capacitance = edge_capacitance(inverter_line(), vdd, uneven_thresholds(), false, edge_deck);
    EXPECT_DOUBLE_EQ(capacitance.rise, 3.6e-15 / (0.4 * vdd));
    EXPECT_DOUBLE_EQ(capacitance.fall, 4.5e-15 / (0.4 * vdd));
    Thresholds swapped;
    swapped.input_rise = 60;
    swapped.input_fall = 40;
    capacitance = edge_capacitance(inverter_line(), vdd, swapped, false, edge_deck);
    EXPECT_DOUBLE_EQ(capacitance.rise, 3.6e-15 / (0.6 * vdd));
    EXPECT_DOUBLE_EQ(capacitance.fall, 4.5e-15 / (0.6 * vdd));
    std::cout << "40% rising and 60% falling, then 60% and 40%, each divide by their own swing\n";
}

TEST(EdgeCapacitance, ThresholdsAtTheRailsFail) {
    for (double threshold : {0.0, 100.0}) {
        Thresholds thresholds;
        thresholds.input_fall = threshold;
        expect_error([&] { edge_capacitance(inverter_line(), vdd, thresholds, false, edge_deck); },
                     {"input thresholds", "between the rails"});
    }
    std::cout << "a falling threshold at 0% or 100% fails\n";
}

TEST(EdgeCapacitance, OutputJustPastOnePercentFails) {
    // Move each settled level just inside and just past 1% of the supply
    for (const std::string key : {"output_first", "output_second"}) {
        double rail = key == "output_first" ? 0 : vdd;
        double toward = key == "output_first" ? 1 : -1;
        ResultLine line = inverter_line();
        line.values[key] = rail + toward * 0.0099 * vdd;
        EXPECT_NO_THROW(edge_capacitance(line, vdd, Thresholds{}, false, edge_deck)) << key;
        line.values[key] = rail + toward * 0.0101 * vdd;
        expect_error([&] { edge_capacitance(line, vdd, Thresholds{}, false, edge_deck); }, {edge_deck, "settle", "1%"});
        std::cout << key << ": 0.99% passes, 1.01% fails\n";
    }
}

TEST(EdgeCapacitance, RailsInEitherOrder) {
    // Expect the output to rise first when the arc is positive
    ResultLine line = inverter_line();
    expect_error([&] { edge_capacitance(line, vdd, Thresholds{}, true, edge_deck); }, {edge_deck, "settle"});
    line.values["output_first"] = vdd;
    line.values["output_second"] = 0;
    EXPECT_NO_THROW(edge_capacitance(line, vdd, Thresholds{}, true, edge_deck));
    expect_error([&] { edge_capacitance(line, vdd, Thresholds{}, false, edge_deck); }, {edge_deck, "settle"});
    std::cout << "falling then rising and rising then falling outputs each match one sense\n";
}

TEST(EdgeCapacitance, WrongSignFails) {
    for (const std::string key : {"charge_rise_threshold", "charge_rise", "charge_fall_threshold", "charge_fall"}) {
        ResultLine line = inverter_line();
        line.values[key] = -line.values[key];
        expect_error([&] { edge_capacitance(line, vdd, Thresholds{}, false, edge_deck); }, {edge_deck, "wrong sign"});
        line.values[key] = 0;
        expect_error([&] { edge_capacitance(line, vdd, Thresholds{}, false, edge_deck); }, {edge_deck, "wrong sign"});
        std::cout << key << ": reversed and zero charge fail\n";
    }
}
