// Capacitance result tests

#include "characterize/capacitance.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <string>

using namespace jetrim;

namespace {

const std::string deck = "runs/capacitance_ac_A.sp";
const std::string edge_deck = "runs/capacitance_A.sp";
const double vdd = 1.8;

// A settled inverter: the output falls to ground, then rises to the supply
ResultLine inverter_line() {
    ResultLine line;
    line.point = 0;
    line.values = {{"charge_rise", -9e-15}, {"charge_fall", 8e-15}, {"output_first", 0}, {"output_second", vdd}};
    return line;
}

}  // namespace

TEST(RampCharge, OneLineReadsItsValue) {
    EXPECT_DOUBLE_EQ(read_ramp_charge("point 0 charge_ramp=-9.9289E-15\n", deck), -9.9289e-15);
    EXPECT_DOUBLE_EQ(read_ramp_charge("point 0 charge_ramp=2.5e-15", deck), 2.5e-15);
    std::cout << "one line reads -9.9289E-15 C\n";
}

TEST(RampCharge, MissingLineFails) {
    expect_error([] { read_ramp_charge("", deck); }, {deck, "0 of 1"});
    expect_error([] { read_ramp_charge("\n\n", deck); }, {deck, "0 of 1"});
    expect_error([] { read_ramp_charge("point 0 capacitance=1e-15\n", deck); }, {deck, "charge_ramp", "missing"});
    std::cout << "no line fails\n";
}

TEST(RampCharge, TwoLinesFail) {
    // A rerun appending to the same file
    expect_error([] { read_ramp_charge("point 0 charge_ramp=-9.9e-15\npoint 0 charge_ramp=-9.9e-15\n", deck); },
                 {deck, "point 0", "point 1"});
    expect_error([] { read_ramp_charge("point 0 charge_ramp=-9.9e-15\npoint 1 charge_ramp=-8.8e-15\n", deck); },
                 {deck, "2 of 1"});
    std::cout << "two lines fail\n";
}

TEST(RampCharge, GarbledOrEmptyValueFails) {
    expect_error([] { read_ramp_charge("point 0 charge_ramp=\n", deck); }, {deck, "charge_ramp", "failed"});
    expect_error([] { read_ramp_charge("point 0 charge_ramp=failed\n", deck); }, {deck, "charge_ramp", "failed"});
    expect_error([] { read_ramp_charge("point 0 charge_ramp=-9.9e-15C\n", deck); }, {deck, "charge_ramp"});
    expect_error([] { read_ramp_charge("point 0 charge_ramp=nan\n", deck); }, {deck, "charge_ramp"});
    std::cout << "empty and garbled values fail\n";
}

TEST(RampCharge, OldRampLineFails) {
    expect_error([] { read_ramp_charge("ramp charge_ramp=-9.9e-15\n", deck); }, {deck, "line 1"});
    std::cout << "a line without its point fails\n";
}

TEST(EdgeCapacitance, SettledOutputGivesChargeOverSupply) {
    PinCapacitance capacitance = edge_capacitance(inverter_line(), vdd, false, edge_deck);
    EXPECT_DOUBLE_EQ(capacitance.rise, 9e-15 / vdd);
    EXPECT_DOUBLE_EQ(capacitance.fall, 8e-15 / vdd);
    std::cout << "rise " << capacitance.rise * 1e15 << " fF, fall " << capacitance.fall * 1e15 << " fF\n";
}

TEST(EdgeCapacitance, OutputJustPastOnePercentFails) {
    // Move each settled level just inside and just past 1% of the supply
    for (const std::string key : {"output_first", "output_second"}) {
        double rail = key == "output_first" ? 0 : vdd;
        double toward = key == "output_first" ? 1 : -1;
        ResultLine line = inverter_line();
        line.values[key] = rail + toward * 0.0099 * vdd;
        EXPECT_NO_THROW(edge_capacitance(line, vdd, false, edge_deck)) << key;
        line.values[key] = rail + toward * 0.0101 * vdd;
        expect_error([&] { edge_capacitance(line, vdd, false, edge_deck); }, {edge_deck, "settle", "1%"});
        std::cout << key << ": 0.99% passes, 1.01% fails\n";
    }
}

TEST(EdgeCapacitance, RailsInEitherOrder) {
    // Expect the output to rise first when the arc is positive
    ResultLine line = inverter_line();
    expect_error([&] { edge_capacitance(line, vdd, true, edge_deck); }, {edge_deck, "settle"});
    line.values["output_first"] = vdd;
    line.values["output_second"] = 0;
    EXPECT_NO_THROW(edge_capacitance(line, vdd, true, edge_deck));
    expect_error([&] { edge_capacitance(line, vdd, false, edge_deck); }, {edge_deck, "settle"});
    std::cout << "falling then rising and rising then falling outputs each match one sense\n";
}

TEST(EdgeCapacitance, WrongSignFails) {
    for (const std::string key : {"charge_rise", "charge_fall"}) {
        ResultLine line = inverter_line();
        line.values[key] = -line.values[key];
        expect_error([&] { edge_capacitance(line, vdd, false, edge_deck); }, {edge_deck, "wrong sign"});
        line.values[key] = 0;
        expect_error([&] { edge_capacitance(line, vdd, false, edge_deck); }, {edge_deck, "wrong sign"});
        std::cout << key << ": reversed and zero charge fail\n";
    }
}
