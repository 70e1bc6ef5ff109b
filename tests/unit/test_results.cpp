// ngspice results and log tests

#include "kit/error.hpp"
#include "spice/runner.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace jetrim;

namespace {


const std::string deck = "runs/arc.sp";
const std::vector<std::string> keys{"delay_first", "slew_first"};

}  // namespace

TEST(Results, GoodLinesParse) {
    std::string text = "point 0 delay_first=1.5e-11 slew_first=2.25e-11\n"
                       "\n"
                       "point 1 delay_first=3e-11 slew_first=4.5e-11 extra=7\n";
    auto lines = parse_results(text, deck, keys, 2);
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[0].point, 0);
    EXPECT_DOUBLE_EQ(lines[0].values.at("delay_first"), 1.5e-11);
    EXPECT_DOUBLE_EQ(lines[0].values.at("slew_first"), 2.25e-11);
    EXPECT_EQ(lines[1].point, 1);
    EXPECT_DOUBLE_EQ(lines[1].values.at("delay_first"), 3e-11);
    EXPECT_DOUBLE_EQ(lines[1].values.at("extra"), 7);
}

TEST(Results, GarbledLineFails) {
    expect_error([] { parse_results("pointless 0 delay_first=1 slew_first=1\n", deck, keys, 1); }, {deck, "line 1"});
    expect_error([] { parse_results("point zero delay_first=1 slew_first=1\n", deck, keys, 1); }, {deck, "line 1"});
    expect_error([] { parse_results("point 0 delay_first 1 slew_first=1\n", deck, keys, 1); }, {deck, "line 1"});
    expect_error([] { parse_results("point 0 =1 slew_first=1\n", deck, keys, 1); }, {deck, "line 1"});
}

TEST(Results, NegativePointFails) {
    expect_error([] { parse_results("point -1 delay_first=1 slew_first=1\n", deck, keys, 1); }, {deck, "line 1"});
}

TEST(Results, EmptyMeasureFailsNamingPoint) {
    std::string text = "point 0 delay_first=1e-11 slew_first=2e-11\n"
                       "point 1 delay_first= slew_first=2e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 2); }, {deck, "point 1", "delay_first"});
}

TEST(Results, NonNumericMeasureFailsNamingPoint) {
    std::string text = "point 0 delay_first=1e-11 slew_first=2e-11\n"
                       "point 1 delay_first=failed slew_first=2e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 2); }, {deck, "point 1", "delay_first", "failed"});
}

TEST(Results, NumberWithTrailingTextFails) {
    std::string text = "point 0 delay_first=1e-11s slew_first=2e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 1); }, {deck, "point 0", "delay_first"});
}

TEST(Results, NotANumberMeasureFails) {
    std::string text = "point 0 delay_first=nan slew_first=2e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 1); }, {deck, "point 0", "delay_first"});
}

TEST(Results, MissingKeyFails) {
    std::string text = "point 0 delay_first=1e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 1); }, {deck, "point 0", "slew_first"});
}

TEST(Results, MissingLastPointFails) {
    std::string text = "point 0 delay_first=1e-11 slew_first=2e-11\n"
                       "point 1 delay_first=1e-11 slew_first=2e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 3); }, {deck, "2 of 3"});
}

TEST(Results, SkippedPointFails) {
    std::string text = "point 0 delay_first=1e-11 slew_first=2e-11\n"
                       "point 2 delay_first=1e-11 slew_first=2e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 2); }, {deck, "point 2", "point 1"});
}

TEST(Results, ExtraPointFails) {
    std::string text = "point 0 delay_first=1e-11 slew_first=2e-11\n"
                       "point 1 delay_first=1e-11 slew_first=2e-11\n";
    expect_error([&] { parse_results(text, deck, keys, 1); }, {deck, "2 of 1"});
}

TEST(Results, EmptyResultsFail) {
    expect_error([] { parse_results("", deck, keys, 1); }, {deck, "0 of 1"});
}

TEST(Results, CleanLogPasses) {
    std::string log = "Circuit: arc deck\n"
                      "jetrim point 0\n"
                      "delay_first = 1.5e-11\n"
                      "jetrim point 1\n"
                      "delay_first = 3e-11\n";
    EXPECT_NO_THROW(check_log(log, deck));
}

TEST(Results, FailedMeasureInLogNamesLatestPoint) {
    std::string log = "jetrim point 0\n"
                      "jetrim point 1\n"
                      "jetrim point 2\n"
                      "meas tran delay_first: failed!\n"
                      "jetrim point 3\n";
    expect_error([&] { check_log(log, deck); }, {deck, "point 2", "failed!"});
}

TEST(Results, TimestepTooSmallFails) {
    std::string log = "jetrim point 0\n"
                      "jetrim point 5\n"
                      "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22\n";
    expect_error([&] { check_log(log, deck); }, {deck, "point 5", "Timestep too small"});

    std::string lower = "jetrim point 7\ntimestep too small\n";
    expect_error([&] { check_log(lower, deck); }, {deck, "point 7"});
}

TEST(Results, FailureBeforeAnyPointNamesSetUp) {
    expect_error([] { check_log("Error: unknown subckt: xdut\n", deck); }, {deck, "set-up"});
}
