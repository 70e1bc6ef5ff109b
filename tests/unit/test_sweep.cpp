// Supply sweep tests

#include "kit/error.hpp"
#include "math/sweep.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace jetrim;

namespace {


void expect_values(const std::vector<double>& values, const std::vector<double>& expected) {
    ASSERT_EQ(values.size(), expected.size());
    for (std::size_t k = 0; k < values.size(); ++k)
        EXPECT_NEAR(values[k], expected[k], 1e-12) << "value " << k;
}

}  // namespace

TEST(Sweep, BothEndsIncluded) {
    expect_values(parse_sweep("0.9:1.8:0.3", "--vdd"), {0.9, 1.2, 1.5, 1.8});
}

TEST(Sweep, UpperEndKeptWhenStepOvershoots) {
    expect_values(parse_sweep("0.9:1.8:0.4", "--vdd"), {0.9, 1.3, 1.7, 1.8});
}

TEST(Sweep, EqualEndsGiveOneValue) {
    expect_values(parse_sweep("1.2:1.2:0.1", "--vdd"), {1.2});
}

TEST(Sweep, SingleValue) {
    expect_values(parse_sweep("1.8", "--vdd"), {1.8});
}

TEST(Sweep, ZeroStepFails) {
    expect_error([] { parse_sweep("0.9:1.8:0", "--vdd"); }, {"--vdd", "step"});
}

TEST(Sweep, NegativeStepFails) {
    expect_error([] { parse_sweep("0.9:1.8:-0.3", "--vdd"); }, {"--vdd", "step"});
}

TEST(Sweep, SmallPositiveStepPasses) {
    EXPECT_EQ(parse_sweep("0.9:1.0:0.001", "--vdd").size(), 101u);
}

TEST(Sweep, LowAboveHighFails) {
    expect_error([] { parse_sweep("1.8:0.9:0.3", "--vdd"); }, {"--vdd", "1.8", "0.9"});
}

TEST(Sweep, LowJustAboveHighFails) {
    expect_error([] { parse_sweep("1.81:1.8:0.3", "--vdd"); }, {"--vdd"});
}

TEST(Sweep, GarbledNumberFails) {
    expect_error([] { parse_sweep("0.9:1.8x:0.3", "--vdd"); }, {"--vdd", "1.8x"});
    expect_error([] { parse_sweep("abc", "--vdd"); }, {"--vdd", "abc"});
    expect_error([] { parse_sweep("0.9::0.3", "--vdd"); }, {"--vdd"});
}

TEST(Sweep, WrongFieldCountFails) {
    expect_error([] { parse_sweep("0.9:1.8", "--vdd"); }, {"--vdd", "0.9:1.8"});
    expect_error([] { parse_sweep("0.9:1.8:0.3:0.1", "--vdd"); }, {"--vdd"});
}

TEST(Sweep, NumberParses) {
    EXPECT_DOUBLE_EQ(parse_number("1.25e-3", "slew"), 1.25e-3);
    EXPECT_DOUBLE_EQ(parse_number("-40", "temp"), -40);
}

TEST(Sweep, NumberWithTrailingTextFails) {
    expect_error([] { parse_number("1.2V", "SIGNOFF_VDD"); }, {"SIGNOFF_VDD", "1.2V"});
    expect_error([] { parse_number("", "SIGNOFF_VDD"); }, {"SIGNOFF_VDD"});
    expect_error([] { parse_number("inf", "SIGNOFF_VDD"); }, {"SIGNOFF_VDD", "inf"});
}
