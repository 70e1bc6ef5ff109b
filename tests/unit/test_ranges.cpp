// Corner range tests

#include "characterize/context.hpp"
#include "characterize/ranges.hpp"
#include "characterize/waveform_measure.hpp"
#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "ring/ring.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

using namespace jetrim;

namespace {

const double nan_value = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

// The kit's clkinv_2 load axis at tt_025C_1v80, in pF
const std::vector<double> kit_loads{0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518};

// A row whose rising edge reaches 2.2 ns between the last two loads and whose falling edge never does
RangeRow slow_rise_row() {
    return {kit_loads,
            {0.279674, 0.300908, 0.347725, 0.443538, 0.637131, 1.06898, 2.25821},
            {0.232625, 0.254119, 0.302888, 0.400149, 0.589369, 0.990886, 2.01273}};
}

void expect_increasing(const std::vector<double>& axis, const std::string& what) {
    for (std::size_t k = 1; k < axis.size(); ++k)
        EXPECT_GT(axis[k], axis[k - 1]) << what << " point " << k;
}

}  // namespace

TEST(RoundSignificant, UpJustPastAndExactlyOnADigit) {
    // 1.5 scaled by a hair more than one passes 1.5, scaled by exactly two stays 3
    EXPECT_DOUBLE_EQ(round_up_significant(1.5 * 1.0000001, 2), 1.6);
    EXPECT_DOUBLE_EQ(round_up_significant(1.5 * 2.0, 2), 3.0);
    EXPECT_DOUBLE_EQ(round_up_significant(1.5, 2), 1.5);

    // Floating error of a division stays on the digit
    EXPECT_DOUBLE_EQ(round_up_significant(1.5 * 56.8882e-12 / 56.8882e-12, 2), 1.5);
    EXPECT_DOUBLE_EQ(round_up_significant(1.5 * (1 + 1e-12), 2), 1.5);
    std::cout << "1.5 x 1.0000001 rounds up to " << round_up_significant(1.5 * 1.0000001, 2) << ", 1.5 x 2 to "
              << round_up_significant(3.0, 2) << "\n";
}

TEST(RoundSignificant, UpAcrossADecade) {
    EXPECT_DOUBLE_EQ(round_up_significant(0.099, 2), 0.099);
    EXPECT_DOUBLE_EQ(round_up_significant(0.0991, 2), 0.1);
    EXPECT_DOUBLE_EQ(round_up_significant(9.91, 2), 10.0);
    EXPECT_DOUBLE_EQ(round_up_significant(0.38252, 2), 0.39);
    EXPECT_DOUBLE_EQ(round_up_significant(47.1, 2), 48.0);
}

TEST(RoundSignificant, DownJustPastAndExactlyOnADigit) {
    EXPECT_DOUBLE_EQ(round_down_significant(1.6 * 0.9999999, 2), 1.5);
    EXPECT_DOUBLE_EQ(round_down_significant(1.6, 2), 1.6);
    EXPECT_DOUBLE_EQ(round_down_significant(0.176666666, 6), 0.176666);
    EXPECT_DOUBLE_EQ(round_down_significant(0.1, 6), 0.1);
    EXPECT_DOUBLE_EQ(round_down_significant(0.0999999, 2), 0.099);
}

TEST(RoundSignificant, NotPositiveOrNotFiniteFails) {
    for (double value : {0.0, -1.5, nan_value, infinity}) {
        expect_error([&] { round_up_significant(value, 2); }, {"cannot round", "to significant digits"});
        expect_error([&] { round_down_significant(value, 2); }, {"cannot round", "to significant digits"});
    }
}

TEST(CornerMaxTransition, ReferenceCornerKeepsTheKitsValue) {
    // Unequal delays at the reference corner change nothing
    EXPECT_EQ(corner_max_transition(1.5, 39.287e-12, 39.287e-12, true), 1.5);
    EXPECT_EQ(corner_max_transition(1.5, 39.287e-12, 80e-12, true), 1.5);
    EXPECT_EQ(corner_max_transition(1.5, 80e-12, 39.287e-12, true), 1.5);
}

TEST(CornerMaxTransition, ScaledByTheStageDelayAndRoundedUp) {
    // A stage 1.448 times slower gives 2.172 ns, so 2.2 ns
    EXPECT_DOUBLE_EQ(corner_max_transition(1.5, 39.287e-12, 56.8882e-12, false), 2.2);

    // Just past one and exactly two
    EXPECT_DOUBLE_EQ(corner_max_transition(1.5, 40e-12, 40e-12 * 1.0000001, false), 1.6);
    EXPECT_DOUBLE_EQ(corner_max_transition(1.5, 40e-12, 80e-12, false), 3.0);
    EXPECT_DOUBLE_EQ(corner_max_transition(1.5, 40e-12, 40e-12, false), 1.5);

    // A faster corner shrinks the range
    EXPECT_DOUBLE_EQ(corner_max_transition(1.5, 40e-12, 31.6e-12, false), 1.2);
}

TEST(CornerMaxTransition, MissingOrZeroDelayFails) {
    expect_error([] { corner_max_transition(1.5, 0, 56e-12, false); }, {"stage delays", "must be positive"});
    expect_error([] { corner_max_transition(1.5, 39e-12, 0, false); }, {"stage delays", "must be positive"});
    expect_error([] { corner_max_transition(1.5, 39e-12, -56e-12, false); }, {"stage delays", "must be positive"});
    expect_error([] { corner_max_transition(1.5, nan_value, 56e-12, false); }, {"stage delays", "must be positive"});
    expect_error([] { corner_max_transition(0, 39e-12, 56e-12, false); }, {"the kit's max_transition 0 is not positive"});
    expect_error([] { corner_max_transition(-1.5, 39e-12, 39e-12, true); },
                 {"the kit's max_transition -1.5 is not positive"});
}

TEST(StretchAxis, KeepsBothEndsAndStaysIncreasing) {
    // Stretch the kit's clkinv_2 slew axis out to 47 ns and the load axis in to 0.039 pF
    std::vector<double> slews{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    for (const auto& [axis, last] : {std::pair{slews, 47.0}, std::pair{slews, 2.2}, std::pair{kit_loads, 0.39},
                                     std::pair{kit_loads, 0.039}}) {
        std::vector<double> stretched = stretch_axis(axis, last);
        ASSERT_EQ(stretched.size(), axis.size());
        EXPECT_EQ(stretched.front(), axis.front());
        EXPECT_EQ(stretched.back(), last);
        expect_increasing(stretched, "stretched to " + std::to_string(last));
        std::cout << "stretched to " << last << ":";
        for (double value : stretched)
            std::cout << " " << value;
        std::cout << "\n";
    }
}

TEST(StretchAxis, KeepsEachPointsShareOnALogScale) {
    // From 0.01 to 1 and to 100, the middle point at 0.1 moves to 1
    std::vector<double> stretched = stretch_axis({0.01, 0.1, 1.0}, 100.0);
    EXPECT_NEAR(stretched[1], 1.0, 1e-12);

    // Points between keep four significant digits
    std::vector<double> rounded = stretch_axis({0.01, 0.0230506, 1.5}, 2.2);
    double exact = 0.01 * std::pow(2.30506, std::log(220.0) / std::log(150.0));
    EXPECT_NEAR(rounded[1], exact, 5e-5 * exact);
    EXPECT_NEAR(rounded[1] * 1e5, std::round(rounded[1] * 1e5), 1e-6);
    std::cout << "0.0230506 of 0.01 to 1.5 moves to " << rounded[1] << " of 0.01 to 2.2, " << exact << " unrounded\n";
}

TEST(StretchAxis, LastValueUnchangedKeepsTheAxis) {
    std::vector<double> axis{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    EXPECT_EQ(stretch_axis(axis, 1.5), axis);
    EXPECT_EQ(stretch_axis(kit_loads, 0.395518), kit_loads);

    // A hair past the last value moves it
    std::vector<double> moved = stretch_axis(axis, 1.5 * (1 + 1e-9));
    EXPECT_EQ(moved.back(), 1.5 * (1 + 1e-9));
}

TEST(StretchAxis, TooShortOrBackwardFails) {
    expect_error([] { stretch_axis({0.01}, 1.5); }, {"an axis to stretch needs two points"});
    expect_error([] { stretch_axis({}, 1.5); }, {"an axis to stretch needs two points"});
    expect_error([] { stretch_axis({0.01, 1.5}, 0.01); }, {"cannot stretch an axis from 0.01 to 0.01"});
    expect_error([] { stretch_axis({0.01, 1.5}, 0.005); }, {"cannot stretch an axis from 0.01 to 0.005"});
    expect_error([] { stretch_axis({0, 1.5}, 2.2); }, {"cannot stretch an axis from 0 to 2.2"});
}

TEST(StretchAxis, PointsThatMeetAtFourDigitsFail) {
    // Both points between round to 1.000, onto the first
    expect_error([] { stretch_axis({1.0, 1.00001, 1.00002, 10.0}, 20.0); },
                 {"the axis stretched to 20 has two points at 1"});
}

TEST(StretchAxis, AxisThatDoesNotIncreaseFails) {
    // A garbled axis must not come back as a good one, whether its last value moves or not
    expect_error([] { stretch_axis({0.01, 0.3, 0.2, 1.5}, 1.5); }, {"axis", "0.2"});
    expect_error([] { stretch_axis({0.01, 0.005}, 1.5); }, {"axis", "0.005"});
}

TEST(RangeRow, GoodRowPasses) {
    EXPECT_NO_THROW(check_range_row(slow_rise_row(), "good"));
    EXPECT_NO_THROW(check_range_row({{0.0005, 0.001}, {0.3, 0.4}, {0.2, 0.3}}, "two loads"));
}

TEST(RangeRow, EmptyOrOneLoadFails) {
    expect_error([] { check_range_row({}, "empty row"); }, {"empty row: the range row has 0 loads, fewer than two"});
    expect_error([] { check_range_row({{0.0005}, {0.3}, {0.2}}, "one load"); },
                 {"one load: the range row has 1 loads, fewer than two"});
}

TEST(RangeRow, UnequalLengthsFail) {
    RangeRow short_rise = slow_rise_row();
    short_rise.rise.pop_back();
    expect_error([&] { check_range_row(short_rise, "short rise"); },
                 {"short rise: the range row has 7 loads, 6 rising and 7 falling transitions"});
    RangeRow long_fall = slow_rise_row();
    long_fall.fall.push_back(3.0);
    expect_error([&] { check_range_row(long_fall, "long fall"); },
                 {"long fall: the range row has 7 loads, 7 rising and 8 falling transitions"});
}

TEST(RangeRow, LoadsThatDoNotIncreaseFail) {
    RangeRow repeated = slow_rise_row();
    repeated.loads[3] = repeated.loads[2];
    expect_error([&] { check_range_row(repeated, "repeated"); },
                 {"repeated: the range row's loads are not positive and increasing"});
    RangeRow decreasing = slow_rise_row();
    std::swap(decreasing.loads[5], decreasing.loads[6]);
    expect_error([&] { check_range_row(decreasing, "decreasing"); },
                 {"decreasing: the range row's loads are not positive and increasing"});
    RangeRow zero = slow_rise_row();
    zero.loads[0] = 0;
    expect_error([&] { check_range_row(zero, "zero load"); },
                 {"zero load: the range row's loads are not positive and increasing"});
}

TEST(RangeRow, TransitionNotPositiveFails) {
    RangeRow zero_rise = slow_rise_row();
    zero_rise.rise[2] = 0;
    expect_error([&] { check_range_row(zero_rise, "zero rise"); },
                 {"zero rise: the range row has a transition that is not positive at 0.00462419 pF"});
    RangeRow garbled_fall = slow_rise_row();
    garbled_fall.fall[4] = nan_value;
    expect_error([&] { check_range_row(garbled_fall, "garbled fall"); },
                 {"garbled fall: the range row has a transition that is not positive at 0.0427662 pF"});
}

TEST(CrossingLoad, LinearBetweenLoads) {
    // The rising edge reaches 2.2 ns 0.95105 of the way from 0.130057 to 0.395518 pF
    auto crossing = crossing_load(slow_rise_row(), 2.2, "row");
    ASSERT_TRUE(crossing.has_value());
    double expected = 0.130057 + (2.2 - 1.06898) / (2.25821 - 1.06898) * (0.395518 - 0.130057);
    EXPECT_NEAR(*crossing, expected, 1e-12);
    std::cout << "rising edge reaches 2.2 ns at " << *crossing << " pF\n";
}

TEST(CrossingLoad, LeastOfBothEdgesInBothOrders) {
    // The rising edge crosses first, then the same numbers with the edges swapped
    RangeRow rise_first{{0.001, 0.01, 0.1}, {0.3, 0.9, 2.5}, {0.3, 0.8, 1.7}};
    double rise_crossing = 0.01 + (1.5 - 0.9) / (2.5 - 0.9) * 0.09;
    double fall_crossing = 0.01 + (1.5 - 0.8) / (1.7 - 0.8) * 0.09;
    ASSERT_LT(rise_crossing, fall_crossing);
    RangeRow fall_first{rise_first.loads, rise_first.fall, rise_first.rise};
    EXPECT_NEAR(*crossing_load(rise_first, 1.5, "rise first"), rise_crossing, 1e-15);
    EXPECT_NEAR(*crossing_load(fall_first, 1.5, "fall first"), rise_crossing, 1e-15);

    // An edge that crosses in an earlier interval wins over a steeper one
    RangeRow early_fall{{0.001, 0.01, 0.1}, {0.3, 0.9, 9.0}, {0.3, 1.6, 1.7}};
    EXPECT_NEAR(*crossing_load(early_fall, 1.5, "early fall"), 0.001 + (1.2 / 1.3) * 0.009, 1e-15);
    std::cout << "the least crossing is " << rise_crossing << " pF in both orders, " << fall_crossing
              << " pF for the other edge\n";
}

TEST(CrossingLoad, RowThatNeverCrossesGivesNone) {
    EXPECT_FALSE(crossing_load(slow_rise_row(), 2.3, "row").has_value());

    // Reaching max_transition exactly at a load is not past it
    RangeRow exact{{0.001, 0.01, 0.1}, {0.3, 0.9, 1.5}, {0.3, 0.8, 1.5}};
    EXPECT_FALSE(crossing_load(exact, 1.5, "exact").has_value());
    RangeRow past = exact;
    past.fall.back() = 1.5 * (1 + 1e-7);
    auto crossing = crossing_load(past, 1.5, "past");
    ASSERT_TRUE(crossing.has_value());
    EXPECT_LT(*crossing, 0.1);
    EXPECT_NEAR(*crossing, 0.1, 1e-6);
}

TEST(CrossingLoad, PastMaxTransitionAtTheFirstLoadFails) {
    RangeRow row{{0.001, 0.01, 0.1}, {0.3, 0.9, 2.5}, {0.3, 0.8, 1.7}};
    RangeRow rise_past = row;
    rise_past.rise.front() = 1.5 * (1 + 1e-7);
    rise_past.rise[1] = 1.6;
    expect_error([&] { crossing_load(rise_past, 1.5, "rise past"); },
                 {"rise past: the rising transition is 1.5 ns at the first load, 0.001 pF", "no load is closed"});
    RangeRow fall_past = row;
    fall_past.fall.front() = 1.6;
    fall_past.fall[1] = 1.65;
    expect_error([&] { crossing_load(fall_past, 1.5, "fall past"); },
                 {"fall past: the falling transition is 1.6 ns at the first load", "no load is closed"});

    // Exactly max_transition at the first load is closed there
    RangeRow at_limit = row;
    at_limit.rise.front() = 1.5;
    at_limit.rise[1] = 1.6;
    EXPECT_NEAR(*crossing_load(at_limit, 1.5, "at limit"), 0.001, 1e-15);
}

TEST(CrossingLoad, GarbledInputFails) {
    expect_error([] { crossing_load({}, 1.5, "empty"); }, {"empty: the range row has 0 loads"});
    RangeRow row{{0.001, 0.01, 0.1}, {0.3, 0.9, 2.5}, {0.3, 0.8}};
    expect_error([&] { crossing_load(row, 1.5, "short"); }, {"short: the range row has 3 loads"});
    RangeRow good{{0.001, 0.01, 0.1}, {0.3, 0.9, 2.5}, {0.3, 0.8, 1.7}};
    expect_error([&] { crossing_load(good, 0, "zero limit"); }, {"zero limit: max_transition 0 is not positive"});
    expect_error([&] { crossing_load(good, nan_value, "no limit"); }, {"no limit: max_transition nan is not positive"});
}

TEST(LoadAxisEnd, CrossingRoundedUpToTwoDigits) {
    // The rising edge reaches 2.2 ns at 0.3825 pF, so the axis ends at 0.39 pF
    EXPECT_DOUBLE_EQ(load_axis_end(slow_rise_row(), 2.2, 0.395518, "row"), 0.39);

    // A crossing exactly on two digits stays there
    RangeRow exact{{0.001, 0.01, 0.1}, {0.3, 1.0, 2.0}, {0.3, 0.8, 1.7}};
    EXPECT_DOUBLE_EQ(load_axis_end(exact, 1.5, 0.1, "exact"), 0.055);
}

TEST(LoadAxisEnd, RowThatNeverCrossesKeepsTheKitsLastLoad) {
    EXPECT_EQ(load_axis_end(slow_rise_row(), 2.3, 0.395518, "row"), 0.395518);
    RangeRow fast{{0.001, 0.01, 0.1}, {0.3, 0.4, 0.5}, {0.2, 0.3, 0.4}};
    EXPECT_EQ(load_axis_end(fast, 1.5, 0.1, "fast"), 0.1);
}

TEST(LoadAxisEnd, RoundedCrossingPastTheKitsLastLoadIsCapped) {
    // 0.3901 pF rounds up to 0.40 pF, past the kit's 0.395518 pF
    RangeRow row{{0.1, 0.3, 0.5}, {0.3, 1.0, 2.0}, {0.3, 0.8, 1.7}};
    double max_transition = 1.0 + (0.3901 - 0.3) / 0.2;
    EXPECT_NEAR(*crossing_load(row, max_transition, "row"), 0.3901, 1e-12);
    EXPECT_EQ(load_axis_end(row, max_transition, 0.395518, "row"), 0.395518);

    // 0.3899 pF rounds up to 0.39 pF, inside it
    double inside = 1.0 + (0.3899 - 0.3) / 0.2;
    EXPECT_DOUBLE_EQ(load_axis_end(row, inside, 0.395518, "row"), 0.39);
}

TEST(LoadAxisEnd, GarbledRowFails) {
    expect_error([] { load_axis_end({}, 1.5, 0.395518, "empty"); }, {"empty: the range row has 0 loads"});
    RangeRow first_past{{0.001, 0.01, 0.1}, {1.6, 1.7, 2.5}, {0.3, 0.8, 1.7}};
    expect_error([&] { load_axis_end(first_past, 1.5, 0.395518, "first past"); }, {"first past", "no load is closed"});
}

TEST(RangeSimulation, StageDelayAgreesWithTheRingAtTt1v80) {
    // The stage drives one clkinv_2 from a clkinv_2, as each stage of a ring does,
    // so the mean stage delay is the ring's period over twice its stages
    auto start = std::chrono::steady_clock::now();
    CornerRequest request;
    request.name = range_reference_corner;
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    std::string netlist = "build/extracted/sky130_fd_sc_hd__clkinv_2.spice";
    ASSERT_TRUE(std::filesystem::exists(netlist)) << netlist << " is missing, make extract builds it";
    Kit kit(Kit::default_root());

    CellSetup stage_setup = make_setup(kit, corner, waveform_stage_cell, netlist, "", "test_range_stage", 1);
    double stage_delay = measure_stage_delay(stage_setup, Thresholds{});
    std::cout << "stage delay " << stage_delay * 1e12 << " ps\n";

    CellSetup ring_setup = make_setup(kit, corner, waveform_stage_cell, netlist, "", "test_range_ring", 1);
    RingOptions options;
    RingResult ring = simulate_ring(ring_setup, Thresholds{}, options);
    double ring_delay = ring.half.period / (2 * options.stages);
    double error = stage_delay / ring_delay - 1;
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "ring of " << options.stages << " stages: period " << ring.half.period * 1e12 << " ps, "
              << ring_delay * 1e12 << " ps a stage; the stage delay is " << error * 100 << "% off, in " << seconds
              << " s\n";
    EXPECT_LT(std::fabs(error), 0.15);
}
