// Corner and kit tests

#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "math/sweep.hpp"

#include "expect_error.hpp"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

using namespace jetrim;

namespace {

std::string case_path(const std::string& name) {
    return std::string(JETRIM_SOURCE_DIR) + "/tests/cases/corners/" + name;
}

std::string locked_table_path() { return std::string(JETRIM_SOURCE_DIR) + "/signoff/jetrim.limits.toml"; }


Corner make_corner(const std::string& name, const std::string& process, double vdd, double temp, double rbb) {
    Corner corner;
    corner.name = name;
    corner.process = process;
    corner.vdd = vdd;
    corner.temp = temp;
    corner.rbb = rbb;
    return corner;
}

// A small table like the locked one
std::vector<Corner> small_table() {
    return {make_corner("tt_025C_1v80", "tt", 1.8, 25, 0), make_corner("tt_025C_1v20", "tt", 1.2, 25, 0),
            make_corner("ss_100C_1v20", "ss", 1.2, 100, 0), make_corner("tt_025C_1v20_vpb1v50", "tt", 1.2, 25, 0.3)};
}

CornerRequest named(const std::string& name) {
    CornerRequest request;
    request.name = name;
    return request;
}

CornerRequest by_value(double vdd, double temp) {
    CornerRequest request;
    request.vdd = vdd;
    request.temp = temp;
    return request;
}

const std::map<std::string, std::string> no_signoff;

}  // namespace

TEST(Corner, NamedCornerResolves) {
    Corner corner = resolve_corner(named("tt_025C_1v20"), small_table(), no_signoff);
    EXPECT_EQ(corner.name, "tt_025C_1v20");
    EXPECT_EQ(corner.process, "tt");
    EXPECT_DOUBLE_EQ(corner.vdd, 1.2);
    EXPECT_DOUBLE_EQ(corner.temp, 25);
    EXPECT_DOUBLE_EQ(corner.rbb, 0);
}

TEST(Corner, NameDisagreeingWithSupplyFails) {
    CornerRequest request = named("tt_025C_1v20");
    request.vdd = 1.5;
    expect_error([&] { resolve_corner(request, small_table(), no_signoff); }, {"tt_025C_1v20", "--vdd", "1.5"});
}

TEST(Corner, NameAgreeingWithSupplyPasses) {
    CornerRequest request = named("tt_025C_1v20");
    request.vdd = 1.2;
    EXPECT_EQ(resolve_corner(request, small_table(), no_signoff).name, "tt_025C_1v20");
}

TEST(Corner, NameDisagreeingWithTemperatureFails) {
    CornerRequest request = named("tt_025C_1v20");
    request.temp = 100;
    expect_error([&] { resolve_corner(request, small_table(), no_signoff); }, {"tt_025C_1v20", "--temp", "100"});
}

TEST(Corner, NameDisagreeingWithBiasFails) {
    CornerRequest request = named("tt_025C_1v20");
    request.rbb = 0.3;
    expect_error([&] { resolve_corner(request, small_table(), no_signoff); }, {"tt_025C_1v20", "--rbb"});
}

TEST(Corner, UnknownCornerFails) {
    expect_error([] { resolve_corner(named("nokit_025C_1v33"), small_table(), no_signoff); },
                 {"unknown corner nokit_025C_1v33", "not in the corner table, nor a name in the kit's form"});
}

TEST(Corner, NameNotWrittenInTheKitsFormFails) {
    expect_error([] { resolve_corner(named("tt_25C_1v33"), small_table(), no_signoff); },
                 {"unknown corner tt_25C_1v33", "the kit's form writes its conditions tt_025C_1v33"});
    expect_error([] { resolve_corner(named("tt_n5C_1v20"), small_table(), no_signoff); },
                 {"the kit's form writes its conditions tt_n05C_1v20"});
    expect_error([] { resolve_corner(named("tt_025C_1v20_vpb1v20"), small_table(), no_signoff); },
                 {"the kit's form writes its conditions tt_025C_1v20"});
    std::cout << "tt_25C_1v33, tt_n5C_1v20 and tt_025C_1v20_vpb1v20 fail with the name the kit's form gives\n";
}

// Corners of the user's own

TEST(Corner, NameInTheKitsFormReadsItsRecord) {
    struct Case {
        std::string name;
        std::string process;
        const char* vdd;
        double temp;
        const char* rbb;
    };
    for (const Case& test : {Case{"tt_060C_1v35", "tt", "1.35", 60, "0"}, Case{"ss_n40C_1v28_vpb1v58", "ss", "1.28", -40, "0.3"},
                             Case{"ff_000C_1v95", "ff", "1.95", 0, "0"}, Case{"fs_n05C_0v90", "fs", "0.9", -5, "0"},
                             Case{"sf_125C_1v20_vpb1v00", "sf", "1.2", 125, "-0.2"}}) {
        auto corner = corner_of_name(test.name);
        ASSERT_TRUE(corner) << test.name;
        std::cout << test.name << ": " << corner->process << ", " << corner->vdd << " V, " << corner->temp << " C, rbb "
                  << corner->rbb << " V\n";
        EXPECT_EQ(corner->name, test.name);
        EXPECT_EQ(corner->process, test.process);

        // Take the same values as the text of each number
        EXPECT_EQ(corner->vdd, std::stod(test.vdd)) << test.name;
        EXPECT_EQ(corner->temp, test.temp) << test.name;
        EXPECT_EQ(corner->rbb, std::stod(test.rbb)) << test.name;
    }
}

TEST(Corner, NameOutsideTheKitsFormReadsNoRecord) {
    for (const std::string name : {"tt_25C_1v20", "tt_n5C_1v20", "tt_n00C_1v20", "tt_025C_1v20_vpb1v20", "tt_025c_1v20",
                                   "tt_025C_1v2", "nokit_025C_1v20", "tt_025C_1v20_", "tt_025C_1v20_vpb1v5", ""}) {
        EXPECT_FALSE(corner_of_name(name)) << name;
    }
}

TEST(Corner, UserNameAloneTakesItsValues) {
    Corner corner = resolve_corner(named("tt_060C_1v35"), small_table(), no_signoff);
    EXPECT_EQ(corner.name, "tt_060C_1v35");
    EXPECT_EQ(corner.process, "tt");
    EXPECT_EQ(corner.vdd, 1.35);
    EXPECT_EQ(corner.temp, 60);
    EXPECT_EQ(corner.rbb, 0);
    EXPECT_FALSE(in_corner_table(corner.name, small_table()));
    EXPECT_TRUE(in_corner_table("tt_025C_1v20", small_table()));
}

TEST(Corner, UserNameWithAgreeingValuesPasses) {
    CornerRequest request = named("ss_n40C_1v28_vpb1v58");
    request.vdd = std::stod("1.28");
    request.temp = -40;
    request.process = "ss";
    request.rbb = std::stod("0.3");
    Corner corner = resolve_corner(request, small_table(), no_signoff);
    EXPECT_EQ(corner.name, "ss_n40C_1v28_vpb1v58");
    EXPECT_EQ(corner.vdd, 1.28);
    EXPECT_EQ(corner.rbb, 0.3);
}

TEST(Corner, UserNameWithDisagreeingValuesFails) {
    struct Case {
        CornerRequest request;
        std::vector<std::string> parts;
    };
    CornerRequest vdd_high = named("tt_060C_1v35"), vdd_low = named("tt_060C_1v35"), temp_high = named("tt_060C_1v35"),
                  temp_low = named("tt_060C_1v35"), process = named("tt_060C_1v35"), rbb = named("tt_060C_1v35");
    vdd_high.vdd = 1.36;
    vdd_low.vdd = 1.34;
    temp_high.temp = 61;
    temp_low.temp = 59;
    process.process = "ss";
    rbb.rbb = 0.3;
    for (const Case& test : {Case{vdd_high, {"corner tt_060C_1v35 has VDD 1.35 V, --vdd gives 1.36 V"}},
                             Case{vdd_low, {"corner tt_060C_1v35 has VDD 1.35 V, --vdd gives 1.34 V"}},
                             Case{temp_high, {"corner tt_060C_1v35 is at 60 C, --temp gives 61 C"}},
                             Case{temp_low, {"corner tt_060C_1v35 is at 60 C, --temp gives 59 C"}},
                             Case{process, {"corner tt_060C_1v35 is process tt, --process gives ss"}},
                             Case{rbb, {"corner tt_060C_1v35 has rbb 0 V, --rbb gives 0.3 V"}}}) {
        expect_error([&] { resolve_corner(test.request, small_table(), no_signoff); }, test.parts);
    }
}

TEST(Corner, UserNameKeepsTheKitsLimits) {
    expect_error([] { resolve_corner(named("tt_025C_1v96"), small_table(), no_signoff); },
                 {"corner tt_025C_1v96", "above the kit's highest of 1.95 V"});
    expect_error([] { resolve_corner(named("tt_025C_0v00"), small_table(), no_signoff); },
                 {"corner tt_025C_0v00", "not above zero"});
}

TEST(Corner, SupplyOnTheStepPasses) {
    // 1.35 read from its text, a sum that misses it by rounding and a value 1e-12 off
    for (double vdd : {std::stod("1.35"), 1.0 + 0.35, 1.35 + 1e-12, 1.35 - 1e-12}) {
        Corner corner = resolve_corner(by_value(vdd, 60), small_table(), no_signoff);
        EXPECT_EQ(corner.name, "tt_060C_1v35");
        EXPECT_EQ(corner.vdd, 1.35) << "the record takes the name's value";
    }
    std::cout << "1.35 V passes as read, as a sum and 1e-12 V either side, and holds 1.35 V\n";
}

TEST(Corner, SupplyBetweenTheStepsFails) {
    for (double vdd : {1.354, 1.3549, 1.3451, 1.346, 1.355, 1.35 + 1e-6, 1.35 - 1e-6}) {
        std::string value = fmt::format("--vdd {} V lies between the 10 mV steps of a corner name", vdd);
        expect_error([&] { resolve_corner(by_value(vdd, 60), small_table(), no_signoff); }, {value, "whole 10 mV"});
    }
    expect_error([] { resolve_corner(by_value(1.354, 60), small_table(), no_signoff); },
                 {"would share the name tt_060C_1v35 with 1.35 V"});
    expect_error([] { resolve_corner(by_value(1.346, 60), small_table(), no_signoff); },
                 {"would share the name tt_060C_1v35 with 1.35 V"});
    std::cout << "1.354, 1.3549, 1.3451, 1.346, 1.355 and 1.35 V +- 1 uV fail\n";
}

TEST(Corner, TemperatureOnTheStepPasses) {
    for (double temp : {60.0, std::stod("60"), 60 + 1e-12, 60 - 1e-12}) {
        Corner corner = resolve_corner(by_value(1.35, temp), small_table(), no_signoff);
        EXPECT_EQ(corner.name, "tt_060C_1v35");
        EXPECT_EQ(corner.temp, 60);
    }
    Corner cold = resolve_corner(by_value(1.35, -40), small_table(), no_signoff);
    EXPECT_EQ(cold.name, "tt_n40C_1v35");
}

TEST(Corner, TemperatureBetweenTheStepsFails) {
    for (double temp : {60.4, 60.49, 60.5, 59.6, 59.5, 60 + 1e-6, -40.5, -39.6}) {
        std::string value = fmt::format("--temp {} C lies between the 1 C steps of a corner name", temp);
        expect_error([&] { resolve_corner(by_value(1.35, temp), small_table(), no_signoff); },
                     {value, "whole degrees"});
    }
    expect_error([] { resolve_corner(by_value(1.35, 60.4), small_table(), no_signoff); },
                 {"would share the name tt_060C_1v35 with 60 C"});
    std::cout << "60.4, 60.49, 60.5, 59.6, 59.5, 60 C + 1 uC, -40.5 and -39.6 C fail\n";
}

TEST(Corner, BiasBetweenTheStepsFails) {
    CornerRequest request = by_value(1.2, 25);
    request.rbb = 0.305;
    expect_error([&] { resolve_corner(request, small_table(), no_signoff); },
                 {"--rbb 0.305 V puts VPB at 1.505 V, between the 10 mV steps", "whole 10 mV"});
    request.rbb = std::stod("0.3");
    EXPECT_EQ(resolve_corner(request, small_table(), no_signoff).name, "tt_025C_1v20_vpb1v50");
}

TEST(Corner, SupplyAndTemperatureBetweenTheStepsFailOnTheSupply) {
    expect_error([] { resolve_corner(by_value(1.354, 60.4), small_table(), no_signoff); },
                 {"--vdd 1.354 V", "10 mV", "tt_060C_1v35"});
}

TEST(Corner, NamedCornerWithValuesBetweenTheStepsFails) {
    CornerRequest request = named("tt_060C_1v35");
    request.vdd = 1.354;
    request.temp = 60.4;
    expect_error([&] { resolve_corner(request, small_table(), no_signoff); },
                 {"--vdd 1.354 V lies between the 10 mV steps", "tt_060C_1v35"});
    request.vdd = std::stod("1.35");
    expect_error([&] { resolve_corner(request, small_table(), no_signoff); },
                 {"--temp 60.4 C lies between the 1 C steps", "tt_060C_1v35"});
    request.temp = 60;
    EXPECT_EQ(resolve_corner(request, small_table(), no_signoff).name, "tt_060C_1v35");
}

TEST(Corner, BuiltNameOfALockedCornerTakesItsRecord) {
    std::vector<Corner> table = read_corner_table(locked_table_path());
    CornerRequest request = by_value(1.2, 25);
    request.rbb = 0.3;
    Corner corner = resolve_corner(request, table, no_signoff);
    EXPECT_EQ(corner.name, "tt_025C_1v20_vpb1v50");
    EXPECT_TRUE(in_corner_table(corner.name, table));
    EXPECT_EQ(corner.rbb, 0.3);
}

TEST(Corner, SweepOnTheStepsGivesExactValues) {
    std::vector<std::string> names;
    for (double vdd : parse_sweep("0.9:1.8:0.3", "--vdd")) {
        Corner corner = resolve_corner(by_value(vdd, 25), {}, no_signoff);
        names.push_back(corner.name);
        EXPECT_EQ(corner.vdd, std::stod(fmt::format("{:.2f}", vdd))) << corner.name;
    }
    EXPECT_EQ(names, (std::vector<std::string>{"tt_025C_0v90", "tt_025C_1v20", "tt_025C_1v50", "tt_025C_1v80"}));
    std::vector<double> off_steps = parse_sweep("0.9:1.0:0.025", "--vdd");
    expect_error([&] { resolve_corner(by_value(off_steps[1], 25), {}, no_signoff); }, {"--vdd 0.92", "10 mV"});
}

TEST(Corner, RecordHoldingItsNameExactlyPasses) {
    check_name_holds(make_corner("tt_060C_1v35", "tt", std::stod("1.35"), 60, 0), "test");
    check_name_holds(make_corner("ss_n40C_1v28_vpb1v58", "ss", 1.28, -40, std::stod("0.3")), "test");
}

TEST(Corner, RecordNotHoldingItsNameFails) {
    expect_error([] { check_name_holds(make_corner("tt_060C_1v35", "tt", 1.354, 60, 0), "test"); },
                 {"test: corner tt_060C_1v35 stands for tt, 1.35 V, 60 C and rbb 0 V, not tt, 1.354 V"});
    expect_error([] { check_name_holds(make_corner("tt_060C_1v35", "tt", 1.346, 60, 0), "test"); }, {"1.346 V"});
    expect_error([] { check_name_holds(make_corner("tt_060C_1v35", "tt", 1.35, 60.4, 0), "test"); }, {"60.4 C"});
    expect_error([] { check_name_holds(make_corner("tt_060C_1v35", "ss", 1.35, 60, 0), "test"); }, {"not ss"});
    expect_error([] { check_name_holds(make_corner("tt_060C_1v35", "tt", 1.35, 60, 0.3), "test"); }, {"rbb 0.3 V"});
    expect_error([] { check_name_holds(make_corner("nocorner", "tt", 1.35, 60, 0), "test"); },
                 {"test: corner nocorner is not a name in the kit's form"});
}

TEST(Corner, NoNameAndNoSupplyFails) {
    CornerRequest request;
    request.temp = 25;
    expect_error([&] { resolve_corner(request, small_table(), no_signoff); }, {"--vdd"});
}

TEST(Corner, SignoffVddDisagreeingFails) {
    std::map<std::string, std::string> signoff{{"SIGNOFF_VDD", "1.5"}};
    expect_error([&] { resolve_corner(named("tt_025C_1v20"), small_table(), signoff); },
                 {"SIGNOFF_VDD", "1.5", "tt_025C_1v20"});
}

TEST(Corner, SignoffVddAgreeingPasses) {
    std::map<std::string, std::string> signoff{{"SIGNOFF_VDD", "1.20"}};
    EXPECT_EQ(resolve_corner(named("tt_025C_1v20"), small_table(), signoff).name, "tt_025C_1v20");
}

TEST(Corner, SignoffVddGarbledFails) {
    std::map<std::string, std::string> signoff{{"SIGNOFF_VDD", "1.2V"}};
    expect_error([&] { resolve_corner(named("tt_025C_1v20"), small_table(), signoff); }, {"SIGNOFF_VDD", "1.2V"});
}

TEST(Corner, SignoffTempDisagreeingFails) {
    std::map<std::string, std::string> signoff{{"SIGNOFF_TEMP", "100"}};
    expect_error([&] { resolve_corner(named("tt_025C_1v20"), small_table(), signoff); }, {"SIGNOFF_TEMP", "tt_025C_1v20"});
}

TEST(Corner, SignoffRbbDisagreeingFails) {
    std::map<std::string, std::string> signoff{{"SIGNOFF_RBB", "0"}};
    expect_error([&] { resolve_corner(named("tt_025C_1v20_vpb1v50"), small_table(), signoff); },
                 {"SIGNOFF_RBB", "tt_025C_1v20_vpb1v50"});
}

TEST(Corner, SignoffCornerNamingAnotherFails) {
    std::map<std::string, std::string> signoff{{"SIGNOFF_CORNER", "tt_025C_1v80"}};
    expect_error([&] { resolve_corner(named("tt_025C_1v20"), small_table(), signoff); },
                 {"tt_025C_1v20", "SIGNOFF_CORNER", "tt_025C_1v80"});
}

TEST(Corner, SignoffCornerGivesTheName) {
    std::map<std::string, std::string> signoff{{"SIGNOFF_CORNER", "ss_100C_1v20"}};
    Corner corner = resolve_corner(CornerRequest{}, small_table(), signoff);
    EXPECT_EQ(corner.name, "ss_100C_1v20");
    EXPECT_EQ(corner.process, "ss");
    EXPECT_DOUBLE_EQ(corner.temp, 100);
}

TEST(Corner, BuiltNameAtRoomTemperature) {
    EXPECT_EQ(corner_name("tt", 1.2, 25, 0), "tt_025C_1v20");
    EXPECT_EQ(resolve_corner(by_value(1.2, 25), {}, no_signoff).name, "tt_025C_1v20");
}

TEST(Corner, BuiltNameBelowZero) {
    EXPECT_EQ(corner_name("ss", 1.28, -40, 0), "ss_n40C_1v28");
    CornerRequest request = by_value(1.28, -40);
    request.process = "ss";
    EXPECT_EQ(resolve_corner(request, {}, no_signoff).name, "ss_n40C_1v28");
}

TEST(Corner, BuiltNameWithBias) {
    EXPECT_EQ(corner_name("tt", 1.2, 25, 0.3), "tt_025C_1v20_vpb1v50");
    CornerRequest request = by_value(1.2, 25);
    request.rbb = 0.3;
    EXPECT_EQ(resolve_corner(request, {}, no_signoff).name, "tt_025C_1v20_vpb1v50");
}

TEST(Corner, UnknownProcessFails) {
    CornerRequest request = by_value(1.2, 25);
    request.process = "nokit";
    expect_error([&] { resolve_corner(request, {}, no_signoff); }, {"--process", "nokit"});
}

TEST(Corner, ZeroSupplyFails) {
    expect_error([] { resolve_corner(by_value(0, 25), {}, no_signoff); }, {"supply"});
}

TEST(Corner, NegativeSupplyFails) {
    expect_error([] { resolve_corner(by_value(-0.1, 25), {}, no_signoff); }, {"supply"});
}

TEST(Corner, SmallPositiveSupplyPasses) {
    EXPECT_EQ(resolve_corner(by_value(0.01, 25), {}, no_signoff).name, "tt_025C_0v01");
}

TEST(Corner, SupplyAtTheKitsHighestPasses) {
    EXPECT_EQ(resolve_corner(by_value(1.95, 25), {}, no_signoff).name, "tt_025C_1v95");
}

TEST(Corner, SupplyJustAboveTheKitsHighestFails) {
    expect_error([] { resolve_corner(by_value(1.96, 25), {}, no_signoff); },
                 {"--vdd: supply 1.96 V is above the kit's highest of 1.95 V"});
}

TEST(Corner, FarTooHighSupplyFails) {
    expect_error([] { resolve_corner(by_value(100, 25), {}, no_signoff); }, {"--vdd: supply 100 V is above"});
}

TEST(Corner, TemperatureJustAboveAbsoluteZeroPasses) {
    EXPECT_EQ(resolve_corner(by_value(1.8, -273), {}, no_signoff).name, "tt_n273C_1v80");
}

TEST(Corner, TemperatureAtAbsoluteZeroFails) {
    expect_error([] { resolve_corner(by_value(1.8, -273.15), {}, no_signoff); },
                 {"--temp: temperature -273.15 C is not above absolute zero"});
}

TEST(Corner, TemperatureBelowAbsoluteZeroFails) {
    expect_error([] { resolve_corner(by_value(1.8, -300), {}, no_signoff); },
                 {"--temp: temperature -300 C is not above absolute zero"});
}

TEST(Corner, TemperatureNotFiniteFails) {
    for (double temp : {std::nan(""), HUGE_VAL, -HUGE_VAL}) {
        std::cout << "temperature " << temp << "\n";
        expect_error([&] { resolve_corner(by_value(1.8, temp), {}, no_signoff); }, {"--temp:", "is not a finite temperature"});
    }
}

TEST(Corner, BiasPuttingTheWellAtTheSupplyLimitsPasses) {
    for (double rbb : {-1.8, 0.15}) {
        CornerRequest request = by_value(1.8, 25);
        request.rbb = rbb;
        Corner corner = resolve_corner(request, {}, no_signoff);
        std::cout << "rbb " << rbb << " V: " << corner.name << "\n";
        EXPECT_DOUBLE_EQ(corner.rbb, rbb);
    }
}

TEST(Corner, BiasPuttingTheWellJustBelowZeroFails) {
    CornerRequest request = by_value(1.8, 25);
    request.rbb = -1.81;
    expect_error([&] { resolve_corner(request, {}, no_signoff); }, {"--rbb: n-well bias -1.81 V puts VPB at -0.01 V", "below 0 V"});
}

TEST(Corner, BiasPuttingTheWellFarBelowZeroFails) {
    CornerRequest request = by_value(1.8, 25);
    request.rbb = -5;
    expect_error([&] { resolve_corner(request, {}, no_signoff); }, {"--rbb: n-well bias -5 V puts VPB at -3.2 V", "below 0 V"});
}

TEST(Corner, BiasPuttingTheWellJustAboveTheKitsHighestFails) {
    CornerRequest request = by_value(1.8, 25);
    request.rbb = 0.16;
    expect_error([&] { resolve_corner(request, {}, no_signoff); },
                 {"--rbb: n-well bias 0.16 V puts VPB at 1.96 V", "above the kit's highest of 1.95 V"});
}

TEST(Corner, BiasNotFiniteFails) {
    for (double rbb : {std::nan(""), HUGE_VAL}) {
        CornerRequest request = by_value(1.8, 25);
        request.rbb = rbb;
        expect_error([&] { resolve_corner(request, {}, no_signoff); }, {"--rbb:", "is not a finite n-well bias"});
    }
}

TEST(Corner, TableCornerWithTheWellAboveTheKitsHighestFails) {
    std::vector<Corner> table{make_corner("tt_025C_1v80_vpb2v00", "tt", 1.8, 25, 0.2)};
    expect_error([&] { resolve_corner(named("tt_025C_1v80_vpb2v00"), table, no_signoff); },
                 {"corner tt_025C_1v80_vpb2v00: the n-well bias puts VPB at 2 V, outside 0 to 1.95 V"});
}

TEST(Corner, ExtrapolatedOutsideKitTemperatures) {
    EXPECT_FALSE(make_corner("a", "tt", 1.8, 125, 0).extrapolated());
    EXPECT_TRUE(make_corner("b", "tt", 1.8, 126, 0).extrapolated());
    EXPECT_FALSE(make_corner("c", "tt", 1.8, -40, 0).extrapolated());
    EXPECT_TRUE(make_corner("d", "tt", 1.8, -41, 0).extrapolated());
}

TEST(Corner, LockedTableBiasesTheWell) {
    std::vector<Corner> table = read_corner_table(locked_table_path());
    Corner corner = resolve_corner(named("tt_025C_1v20_vpb1v50"), table, no_signoff);
    EXPECT_DOUBLE_EQ(corner.rbb, 0.3);

    // Check the rails
    Supplies supplies = supply_set(corner);
    EXPECT_DOUBLE_EQ(supplies.vpwr, 1.2);
    EXPECT_DOUBLE_EQ(supplies.vgnd, 0);
    EXPECT_DOUBLE_EQ(supplies.vpb, 1.5);
    EXPECT_DOUBLE_EQ(supplies.vnb, 0);

    // Check the template values
    std::map<std::string, std::string> values;
    add_supplies(values, corner);
    EXPECT_EQ(values.at("vpwr"), "1.2");
    EXPECT_EQ(values.at("vgnd"), "0");
    EXPECT_EQ(values.at("vpb"), "1.5");
    EXPECT_EQ(values.at("vnb"), "0");
}

TEST(Corner, LockedTableUnbiasedWellFollowsSupply) {
    std::vector<Corner> table = read_corner_table(locked_table_path());
    Supplies supplies = supply_set(resolve_corner(named("tt_025C_1v20"), table, no_signoff));
    EXPECT_DOUBLE_EQ(supplies.vpb, 1.2);
}

TEST(Corner, GoodTableReads) {
    std::vector<Corner> table = read_corner_table(case_path("good.toml"));
    ASSERT_EQ(table.size(), 2u);
    EXPECT_EQ(table[1].name, "ss_n40C_1v28_vpb1v58");
    EXPECT_EQ(table[1].process, "ss");
    EXPECT_DOUBLE_EQ(table[1].vdd, 1.28);
    EXPECT_DOUBLE_EQ(table[1].temp, -40);
    EXPECT_DOUBLE_EQ(table[1].rbb, 0.3);
}

TEST(Corner, GarbledTableFails) {
    expect_error([] { read_corner_table(case_path("garbled.toml")); }, {"garbled.toml"});
}

TEST(Corner, TableWithoutCornersFails) {
    expect_error([] { read_corner_table(case_path("no_corner.toml")); }, {"no_corner.toml", "[[corner]]"});
}

TEST(Corner, TableEntryWithoutSupplyFails) {
    expect_error([] { read_corner_table(case_path("lacks_supply.toml")); }, {"lacks_supply.toml", "corner tt_025C_1v20", "lacks vdd"});
}

TEST(Corner, TableEntryWithoutProcessFails) {
    // A missing process must not fall back to tt
    expect_error([] { read_corner_table(case_path("lacks_process.toml")); },
                 {"lacks_process.toml", "corner ss_n40C_1v28_vpb1v58", "lacks process"});
    std::cout << "a corner without process fails\n";
}

TEST(Corner, TableEntryWithoutParamsFails) {
    // A missing bias must not fall back to 0 V
    expect_error([] { read_corner_table(case_path("lacks_params.toml")); },
                 {"lacks_params.toml", "corner ss_n40C_1v28_vpb1v58", "lacks params"});
    expect_error([] { read_corner_table(case_path("lacks_rbb.toml")); },
                 {"lacks_rbb.toml", "corner ss_n40C_1v28_vpb1v58 params", "lacks rbb"});
    std::cout << "a corner without params, and one whose params lack rbb, fail\n";
}

TEST(Corner, TableEntryOfWrongTypeFails) {
    expect_error([] { read_corner_table(case_path("process_number.toml")); },
                 {"process_number.toml", "corner tt_025C_1v20", "process is not a string"});
    expect_error([] { read_corner_table(case_path("params_number.toml")); },
                 {"params_number.toml", "corner tt_025C_1v20", "params is not a table"});
    std::cout << "a number for process and for params fails\n";
}

TEST(Corner, TableEntryWithoutNameFails) {
    expect_error([] { read_corner_table(case_path("lacks_name.toml")); }, {"lacks_name.toml", "entry 1", "lacks name"});
}

TEST(Corner, LockedTableGivesEveryKey) {
    std::vector<Corner> table = read_corner_table(locked_table_path());
    ASSERT_EQ(table.size(), 7u);
    for (const auto& corner : table) {
        EXPECT_EQ(corner.process, corner.name.substr(0, 2)) << corner.name;
        std::cout << corner.name << ": process " << corner.process << ", rbb " << corner.rbb << " V\n";
    }
    EXPECT_EQ(resolve_corner(named("ss_100C_1v20"), table, no_signoff).process, "ss");
    EXPECT_DOUBLE_EQ(resolve_corner(named("tt_025C_1v20_vpb1v50"), table, no_signoff).rbb, 0.3);
}

TEST(Corner, MissingTableFails) {
    expect_error([] { read_corner_table(case_path("absent.toml")); }, {"absent.toml"});
}

TEST(Corner, TableNameDisagreeingWithSupplyFails) {
    expect_error([] { read_corner_table(case_path("name_supply.toml")); }, {"tt_025C_1v20", "1.5"});
}

TEST(Corner, TableNameDisagreeingWithTemperatureFails) {
    expect_error([] { read_corner_table(case_path("name_temperature.toml")); }, {"tt_025C_1v20", "100"});
}

// Kit tests

TEST(KitRoot, WrongKitFailsNamingPath) {
    std::string root = (std::filesystem::temp_directory_path() / "nokit").string();
    expect_error([&] { Kit kit(root); }, {root});
}

TEST(KitRoot, EmptyKitFails) {
    expect_error([] { Kit kit(""); }, {"PDK_ROOT"});
}

namespace {

// Open the kit from PDK_ROOT, failing the test when it is unset
class KitTest : public ::testing::Test {
protected:
    void SetUp() override {
        const char* pdk_root = std::getenv("PDK_ROOT");
        ASSERT_TRUE(pdk_root && *pdk_root) << "PDK_ROOT is not set, so the sky130A kit cannot be found";
        kit = std::make_unique<Kit>(Kit::default_root());
    }

    std::unique_ptr<Kit> kit;
};

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);
    return lines;
}

// The statements of one .lib section of a combined library, as the file
// writes them, without blank or comment lines. An empty list means no section.
std::vector<std::string> section_statements(const std::string& combined, const std::string& process) {
    std::ifstream input(combined);
    EXPECT_TRUE(input.good()) << "cannot read " << combined;
    std::vector<std::string> statements;
    std::string line;
    bool inside = false;
    while (std::getline(input, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (!inside) {
            inside = first == ".lib" && second == process;
            continue;
        }
        if (first == ".endl")
            break;
        if (first.empty() || first[0] == '*')
            continue;
        statements.push_back(line);
    }
    return statements;
}

// What a header holds for a section statement: an include by its absolute path
std::string header_line(const std::string& combined, const std::string& statement) {
    std::istringstream words(statement);
    std::string first, path;
    words >> first >> path;
    if (first != ".include")
        return statement;
    return ".include " + (std::filesystem::path(combined).parent_path() / path).lexically_normal().string();
}

// The header lines between its title and the corner's two lines
std::vector<std::string> header_body(const std::string& header) {
    std::vector<std::string> lines = lines_of(header);
    EXPECT_GE(lines.size(), 3u) << header;
    if (lines.size() < 3)
        return {};
    return std::vector<std::string>(lines.begin() + 1, lines.end() - 2);
}

// The statements of one section that another lacks
std::vector<std::string> only_in(const std::vector<std::string>& section, const std::vector<std::string>& other) {
    std::vector<std::string> lines;
    for (const auto& line : section)
        if (std::find(other.begin(), other.end(), line) == other.end())
            lines.push_back(line);
    return lines;
}

bool holds(const std::vector<std::string>& lines, const std::string& line) {
    return std::find(lines.begin(), lines.end(), line) != lines.end();
}

}  // namespace

TEST_F(KitTest, ShortNameMapsToFullName) {
    EXPECT_EQ(kit->full_cell_name("clkinv_2"), "sky130_fd_sc_hd__clkinv_2");
    EXPECT_EQ(kit->full_cell_name("sky130_fd_sc_hd__clkinv_2"), "sky130_fd_sc_hd__clkinv_2");
}

TEST(CellList, DistinctCellsPass) {
    check_distinct_cells({"clkinv_2", "sky130_fd_sc_hd__clkinv_8"},
                         {"sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_8"});
}

TEST(CellList, CellNamedThreeTimesFails) {
    expect_error(
        [] {
            check_distinct_cells({"clkinv_2", "clkinv_2", "sky130_fd_sc_hd__clkinv_2"},
                                 {"sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_2"});
        },
        {"--cells: sky130_fd_sc_hd__clkinv_2 is named 3 times (clkinv_2, clkinv_2 and sky130_fd_sc_hd__clkinv_2)"});
}

TEST(CellList, ShortAndFullNameCountAsOneInEitherOrder) {
    std::vector<std::string> full{"sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_2"};
    expect_error([&] { check_distinct_cells({"clkinv_8", "sky130_fd_sc_hd__clkinv_2", "clkinv_2"}, full); },
                 {"sky130_fd_sc_hd__clkinv_2 is named twice (sky130_fd_sc_hd__clkinv_2 and clkinv_2)"});
    expect_error([&] { check_distinct_cells({"clkinv_8", "clkinv_2", "sky130_fd_sc_hd__clkinv_2"}, full); },
                 {"sky130_fd_sc_hd__clkinv_2 is named twice (clkinv_2 and sky130_fd_sc_hd__clkinv_2)"});
}

TEST_F(KitTest, UnknownCellFails) {
    expect_error([&] { kit->full_cell_name("nocell_1"); }, {"nocell_1"});
}

TEST_F(KitTest, UnknownCellPinsFail) {
    expect_error([&] { kit->input_pins("sky130_fd_sc_hd__nocell_1"); }, {"sky130_fd_sc_hd__nocell_1"});
}

TEST_F(KitTest, ClockInverterPins) {
    std::string cell = kit->full_cell_name("clkinv_2");
    EXPECT_EQ(kit->input_pins(cell), std::vector<std::string>{"A"});
    EXPECT_EQ(kit->output_pins(cell), std::vector<std::string>{"Y"});
}

TEST_F(KitTest, NandPins) {
    std::string cell = kit->full_cell_name("nand2_4");
    EXPECT_EQ(kit->input_pins(cell), (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(kit->output_pins(cell), std::vector<std::string>{"Y"});
}

TEST_F(KitTest, LargerInverterHasLargerArea) {
    double small = kit->cell_area("sky130_fd_sc_hd__clkinv_2");
    double large = kit->cell_area("sky130_fd_sc_hd__clkinv_8");
    EXPECT_GT(small, 0);
    EXPECT_GT(large, small);
}

TEST_F(KitTest, ModelHeaderIncludesExistingFiles) {
    Corner corner = make_corner("tt_025C_1v20", "tt", 1.2, 25, 0);
    std::size_t includes = 0;
    for (const auto& line : lines_of(kit->model_header(corner))) {
        if (line.rfind(".include ", 0) != 0)
            continue;
        ++includes;
        std::filesystem::path path = line.substr(9);
        EXPECT_TRUE(path.is_absolute()) << line;
        EXPECT_TRUE(std::filesystem::is_regular_file(path)) << line;
    }
    EXPECT_GT(includes, 0u);
}

TEST_F(KitTest, ModelHeaderEndsWithCornerLines) {
    Corner corner = make_corner("tt_025C_1v20", "tt", 1.2, 25, 0);
    std::vector<std::string> lines = lines_of(kit->model_header(corner));
    ASSERT_GE(lines.size(), 2u);
    EXPECT_EQ(lines[lines.size() - 2], ".temp 25");
    EXPECT_EQ(lines.back().rfind(".param vdd=1.2 ", 0), 0u) << lines.back();
}

TEST_F(KitTest, ModelHeaderBelowZero) {
    Corner corner = make_corner("ss_n40C_1v28", "ss", 1.28, -40, 0);
    std::string header = kit->model_header(corner);
    EXPECT_NE(header.find(".lib ss"), std::string::npos);
    EXPECT_NE(header.find("\n.temp -40\n"), std::string::npos);
    EXPECT_NE(header.find("\n.param vdd=1.28 "), std::string::npos);
}

TEST_F(KitTest, ModelHeaderHoldsItsOwnProcessSection) {
    // Read the tt and ss sections of the combined library
    std::string combined = kit->combined_library();
    std::vector<Corner> table = read_corner_table(locked_table_path());
    std::map<std::string, std::vector<std::string>> sections;
    std::map<std::string, std::vector<std::string>> bodies;
    for (const std::string name : {"tt_025C_1v20", "ss_100C_1v20"}) {
        Corner corner = resolve_corner(named(name), table, {});
        sections[corner.process] = section_statements(combined, corner.process);
        bodies[corner.process] = header_body(kit->model_header(corner));
        ASSERT_FALSE(sections[corner.process].empty()) << combined << " has no .lib " << corner.process;

        // Hold the section's statements in the file's order and nothing else
        std::vector<std::string> expected;
        for (const auto& statement : sections[corner.process])
            expected.push_back(header_line(combined, statement));
        EXPECT_EQ(bodies[corner.process], expected) << name;
        std::cout << name << ": " << expected.size() << " statements of .lib " << corner.process << "\n";
    }

    // Each header holds the lines its section has and the other's lacks, in both orders
    for (const auto& [process, other] : {std::pair{"tt", "ss"}, std::pair{"ss", "tt"}}) {
        std::vector<std::string> own = only_in(sections[process], sections[other]);
        ASSERT_FALSE(own.empty()) << ".lib " << process << " and .lib " << other << " hold the same lines";
        for (const auto& statement : own) {
            std::string line = header_line(combined, statement);
            EXPECT_TRUE(holds(bodies[process], line)) << process << " header lacks " << line;
            EXPECT_FALSE(holds(bodies[other], line)) << other << " header holds " << line;
        }
        std::cout << own.size() << " lines of .lib " << process << " are not in .lib " << other << ", such as "
                  << own.front() << "\n";
    }
}

TEST_F(KitTest, MissingProcessSectionFails) {
    Corner corner = make_corner("nokit_025C_1v20", "nokit", 1.2, 25, 0);
    expect_error([&] { kit->model_header(corner); }, {".lib nokit"});
}

TEST_F(KitTest, ShippedCornersListedOnce) {
    std::vector<ShippedCorner> corners = kit->shipped_corners();
    std::set<std::string> names;
    for (const auto& corner : corners) {
        EXPECT_TRUE(names.insert(corner.name).second) << corner.name << " is listed twice";
        EXPECT_EQ(corner.file, library_prefix + corner.name + ".lib") << corner.name;
    }
    EXPECT_EQ(corners.size(), 16u);
    EXPECT_EQ(names.count("ff_n40C_1v95"), 1u);
    EXPECT_EQ(names.count("ss_n40C_1v60"), 1u);
    std::cout << corners.size() << " corners, each once from its plain file\n";
}

namespace {

// A kit folder with the combined models and a Liberty folder of its own
class FakeKit {
public:
    FakeKit() {
        static int count = 0;
        root_ = std::filesystem::temp_directory_path() /
                ("jetrim_kit_" + std::to_string(getpid()) + "_" + std::to_string(count++)) / "nokit";
        std::filesystem::create_directories(root_ / "libs.tech/combined");
        std::filesystem::create_directories(root_ / "libs.ref/sky130_fd_sc_hd/lib");
        std::ofstream(root_ / "libs.tech/combined/sky130.lib.spice") << "* no models\n";
    }
    ~FakeKit() {
        std::error_code ignored;
        std::filesystem::remove_all(root_.parent_path(), ignored);
    }

    // Write a Liberty file holding only its operating conditions
    void add(const std::string& file, const std::string& corner, double voltage) const {
        std::ofstream(root_ / "libs.ref/sky130_fd_sc_hd/lib" / file)
            << "library (\"" << file << "\") {\n    operating_conditions (\"" << corner << "\") {\n"
            << "        voltage : " << voltage << ";\n        process : 1.0;\n        temperature : 25.0;\n    }\n}\n";
    }

    // Replace the combined models with a text
    void models(const std::string& text) const {
        std::ofstream(root_ / "libs.tech/combined/sky130.lib.spice") << text;
    }

    std::string root() const { return root_.string(); }

private:
    std::filesystem::path root_;
};

}  // namespace

TEST(KitCorners, PlainFileWinsOverItsVariant) {
    FakeKit fake;
    fake.add("sky130_fd_sc_hd__nokit_025C_1v20_ccsnoise.lib", "nokit_025C_1v20", 1.2);
    fake.add("sky130_fd_sc_hd__nokit_025C_1v20.lib", "nokit_025C_1v20", 1.2);
    fake.add("sky130_fd_sc_hd__nokit_025C_1v50_ccsnoise.lib", "nokit_025C_1v50", 1.5);
    std::vector<ShippedCorner> corners = Kit(fake.root()).shipped_corners();
    ASSERT_EQ(corners.size(), 2u);
    EXPECT_EQ(corners[0].file, "sky130_fd_sc_hd__nokit_025C_1v20.lib");

    // A corner shipped only as a variant keeps its variant
    EXPECT_EQ(corners[1].file, "sky130_fd_sc_hd__nokit_025C_1v50_ccsnoise.lib");
    std::cout << "nokit_025C_1v20 from its plain file, nokit_025C_1v50 from its only file\n";
}

TEST(KitCorners, FilesDisagreeingOnACornerFail) {
    FakeKit fake;
    fake.add("sky130_fd_sc_hd__nokit_025C_1v20.lib", "nokit_025C_1v20", 1.2);
    fake.add("sky130_fd_sc_hd__nokit_025C_1v20_ccsnoise.lib", "nokit_025C_1v20", 1.25);
    expect_error([&] { Kit(fake.root()).shipped_corners(); },
                 {"sky130_fd_sc_hd__nokit_025C_1v20.lib", "sky130_fd_sc_hd__nokit_025C_1v20_ccsnoise.lib",
                  "corner nokit_025C_1v20", "different operating conditions"});
}

TEST(KitHeader, EachProcessTakesItsOwnSectionOfAFakeKit) {
    // Put a section whose name begins with ss between tt and ss
    FakeKit fake;
    fake.models("* Fake combined models\n"
                ".lib tt\n.param corner_factor=1\n* tt models\n.include corners/tt.spice\n.endl tt\n\n"
                ".lib ss_mm\n.param corner_factor=3\n.include corners/ss_mm.spice\n.endl ss_mm\n\n"
                ".lib ss\n.param corner_factor=2\n.include corners/ss.spice\n.endl ss\n");
    Kit kit(fake.root());
    std::string folder = std::filesystem::path(kit.combined_library()).parent_path().string();
    for (const auto& [process, factor] : {std::pair{"tt", "1"}, std::pair{"ss", "2"}, std::pair{"ss_mm", "3"}}) {
        std::vector<std::string> body = header_body(kit.model_header(make_corner("nokit", process, 1.2, 25, 0)));
        std::vector<std::string> expected{std::string(".param corner_factor=") + factor,
                                          ".include " + folder + "/corners/" + process + ".spice"};
        EXPECT_EQ(body, expected) << process;
    }

    // A process without a section fails, whichever section comes first
    expect_error([&] { kit.model_header(make_corner("nokit", "ff", 1.2, 25, 0)); },
                 {kit.combined_library(), "has no .lib ff section"});
    fake.models(".lib ss\n.param corner_factor=2\n.endl ss\n.lib tt\n.param corner_factor=1\n.endl tt\n");
    expect_error([&] { Kit(fake.root()).model_header(make_corner("nokit", "ff", 1.2, 25, 0)); },
                 {"has no .lib ff section"});
    std::cout << "tt, ss and ss_mm each take their own section, and ff fails\n";
}
