// Driver waveform edges and files

#include "characterize/arc.hpp"
#include "characterize/waveform.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string cases = "tests/cases/waveform/";

Thresholds thresholds_of(double lower_rise, double upper_rise, double lower_fall, double upper_fall, double derate) {
    Thresholds thresholds;
    thresholds.slew_lower_rise = lower_rise;
    thresholds.slew_upper_rise = upper_rise;
    thresholds.slew_lower_fall = lower_fall;
    thresholds.slew_upper_fall = upper_fall;
    thresholds.slew_derate = derate;
    return thresholds;
}

// Three rows whose middle crossing sits at its own share of the edge, so
// that the scaled edge tells which row was taken. Slews are powers of two
// apart from exact binary fractions, so that a tie is exact.
WaveformEdge three_rows() {
    WaveformEdge edge;
    double unit = std::ldexp(1.0, -36);
    edge.slews = {1 * unit, 2 * unit, 4 * unit};
    edge.shares = {0, 0.2, 0.5, 0.8, 1};
    edge.times = {{0, 1, 2, 3, 4}, {0, 1, 3, 4, 6}, {0, 1, 4, 5, 9}};
    return edge;
}

// The share of the time from the lower to the upper slew threshold at which
// the scaled edge crosses its middle
double middle_place(const InputEdge& edge) {
    double lower = share_time(edge, 0.2), middle = share_time(edge, 0.5), upper = share_time(edge, 0.8);
    return (middle - lower) / (upper - lower);
}

// Which of three_rows() an edge was scaled from
int row_taken(const InputEdge& edge) {
    double place = middle_place(edge);
    if (std::fabs(place - 0.5) < 1e-9)
        return 0;
    if (std::fabs(place - 2.0 / 3.0) < 1e-9)
        return 1;
    if (std::fabs(place - 0.75) < 1e-9)
        return 2;
    return -1;
}

DriverWaveform small_waveform() {
    DriverWaveform waveform;
    waveform.name = "test_stage";
    waveform.corner = {"tt_060C_1v35", "tt", 1.35, 60, 0};
    waveform.comments = {"command: jetrim waveform --corner tt_025C_1v80", "rise 0.01 ns: load 1.5 fF"};
    waveform.rise.slews = {1e-10, 1.0000000015e-10, 1.5e-9};
    waveform.rise.shares = {0, 0.1, 0.5, 0.9, 1};
    waveform.rise.times = {{0, 1.1e-12, 6.3e-12, 1.71e-11, 3.33e-11},
                           {0, 1.3e-11, 6.5e-11, 1.6e-10, 3.1e-10},
                           {0, 1.9e-10, 9.7e-10, 2.4e-9, 4.6e-9}};
    waveform.fall = waveform.rise;
    waveform.fall.slews[1] = 1.000000003e-10;
    waveform.fall.times[2][4] = 4.9e-9;
    return waveform;
}

}  // namespace

TEST(Waveform, RampEdgeMatchesTheOldRamp) {
    for (const auto& thresholds : {Thresholds{}, thresholds_of(10, 90, 30, 70, 0.5), thresholds_of(30, 70, 10, 90, 1.0)}) {
        for (bool rising : {true, false}) {
            double slew = 70e-12;
            InputEdge edge = ramp_edge(rising, slew, thresholds);
            double span = rising ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                                 : thresholds.slew_upper_fall - thresholds.slew_lower_fall;
            double swing = slew * thresholds.slew_derate / (span / 100);
            std::cout << (rising ? "rise" : "fall") << " thresholds " << thresholds.slew_lower_rise << "/"
                      << thresholds.slew_upper_rise << " " << thresholds.slew_lower_fall << "/"
                      << thresholds.slew_upper_fall << " derate " << thresholds.slew_derate << ": swing "
                      << edge.span() * 1e12 << " ps, old ramp " << swing * 1e12 << " ps\n";
            ASSERT_EQ(edge.times.size(), 2u);
            EXPECT_EQ(edge.times.front(), 0.0);
            EXPECT_NEAR(edge.span(), swing, 1e-12 * swing);
            EXPECT_EQ(edge.shares, (std::vector<double>{0.0, 1.0}));
        }
    }

    // The kit's thresholds give a full swing of slew * derate / 0.6
    InputEdge edge = ramp_edge(true, 60e-12, thresholds_of(20, 80, 20, 80, 0.5));
    EXPECT_NEAR(edge.span(), 60e-12 * 0.5 / 0.6, 1e-24);
}

TEST(Waveform, NearestRowInBothOrders) {
    WaveformEdge edge = three_rows();
    double unit = edge.slews[0];
    Thresholds thresholds;

    // Take the lower row when it is nearer, the upper when that is nearer
    struct Case {
        double slew;
        int row;
    };
    for (const Case& test : {Case{1.4 * unit, 0}, Case{1.6 * unit, 1}, Case{2.9 * unit, 1}, Case{3.1 * unit, 2},
                             Case{0.5 * unit, 0}, Case{9 * unit, 2}}) {
        InputEdge scaled = waveform_edge(edge, true, test.slew, thresholds);
        std::cout << "slew " << test.slew / unit << " units: row " << row_taken(scaled) << "\n";
        EXPECT_EQ(row_taken(scaled), test.row) << test.slew / unit;
    }
}

TEST(Waveform, NearestRowOnATieFollowsTheWrittenSlews) {
    // Give rows the slews of a written index in ns, and drive each halfway
    // point the way signoff does: the mean of the two written slews, matched
    // against each row's written slew, the first one on a tie
    WaveformEdge edge = three_rows();
    std::vector<std::string> written = {"0.0230506", "0.0531329", "0.122474"};
    std::vector<double> seconds;
    for (const auto& text : written)
        seconds.push_back(std::strtod(text.c_str(), nullptr) * 1e-9);
    edge.slews = {seconds[0] * (1 + 1e-15), seconds[1], seconds[2] * (1 - 1e-15)};
    Thresholds thresholds;
    for (bool rising : {true, false})
        for (std::size_t k = 0; k + 1 < seconds.size(); ++k) {
            double halfway = (seconds[k] + seconds[k + 1]) / 2;
            int expected = std::fabs(seconds[k + 1] - halfway) < std::fabs(seconds[k] - halfway) ? static_cast<int>(k) + 1
                                                                                                   : static_cast<int>(k);
            int taken = row_taken(waveform_edge(edge, rising, halfway, thresholds));
            std::cout << "halfway between " << written[k] << " and " << written[k + 1] << " ns takes row " << taken
                      << ", as the written slews give " << expected << "\n";
            EXPECT_EQ(taken, expected);
        }
}

TEST(Waveform, ScaledEdgeCrossesItsSlewThresholdsSlewTimesDerateApart) {
    WaveformEdge edge = three_rows();
    edge.shares = {0, 0.1, 0.3, 0.7, 0.9, 1};
    edge.times = {{0, 1, 2, 4, 7, 9}, {0, 2, 3, 6, 8, 11}, {0, 1, 5, 6, 10, 12}};
    double slew = 37e-12;

    // Rise thresholds 10/90, fall 30/70, so that each edge must use its own
    Thresholds thresholds = thresholds_of(10, 90, 30, 70, 0.5);
    for (bool rising : {true, false}) {
        InputEdge scaled = waveform_edge(edge, rising, slew, thresholds);
        double lower = share_time(scaled, rising ? 0.1 : 0.7);
        double upper = share_time(scaled, rising ? 0.9 : 0.3);
        std::cout << (rising ? "rise" : "fall") << ": slew thresholds " << std::fabs(upper - lower) * 1e12
                  << " ps apart, slew * derate " << slew * 0.5 * 1e12 << " ps, starts at " << scaled.times.front()
                  << "\n";
        EXPECT_NEAR(std::fabs(upper - lower), slew * 0.5, 1e-9 * slew);
        EXPECT_EQ(scaled.times.front(), 0.0);
        EXPECT_EQ(scaled.shares, edge.shares);
    }

    // The falling edge counts its shares from the supply down: with 20/80
    // thresholds it measures between shares 0.2 and 0.8 of its swing
    Thresholds kit;
    edge.shares = {0, 0.2, 0.4, 0.8, 1};
    edge.times = {{0, 1, 2, 5, 9}, {0, 1, 2, 5, 9}, {0, 1, 2, 5, 9}};
    InputEdge falling = waveform_edge(edge, false, slew, kit);
    EXPECT_NEAR(share_time(falling, 0.8) - share_time(falling, 0.2), slew, 1e-9 * slew);
    EXPECT_NEAR(falling.times.back(), slew * 9 / 4, 1e-9 * slew);
}

TEST(Waveform, InputEdgeWithoutWaveformIsTheRamp) {
    Thresholds thresholds = thresholds_of(10, 90, 30, 70, 0.5);
    InputEdge ramp = ramp_edge(false, 50e-12, thresholds);
    InputEdge edge = input_edge(nullptr, false, 50e-12, thresholds);
    EXPECT_EQ(edge.times, ramp.times);
    EXPECT_EQ(edge.shares, ramp.shares);
}

TEST(Waveform, RowOfTheWrongLengthFailsBeforeItIsRead) {
    WaveformEdge edge = three_rows();
    edge.times[1].pop_back();
    expect_error([&] { waveform_edge(edge, true, 2.1 * edge.slews[0], Thresholds{}); },
                 {"row 1 holds 4 times for 5 shares"});
}

TEST(Waveform, FileRoundTrip) {
    DriverWaveform written = small_waveform();
    std::string path = "build/test_waveform/round_trip.txt";
    fs::remove(path);
    write_waveform_file(path, written);
    DriverWaveform read = read_waveform_file(path);
    std::cout << "read back " << path << ": " << read.rise.slews.size() << " rise rows, " << read.fall.slews.size()
              << " fall rows, " << read.comments.size() << " comments\n";
    EXPECT_EQ(read.name, written.name);
    EXPECT_EQ(read.comments, written.comments);
    EXPECT_EQ(read.corner.name, "tt_060C_1v35");
    EXPECT_EQ(read.corner.process, "tt");
    EXPECT_EQ(read.corner.vdd, 1.35);
    EXPECT_EQ(read.corner.temp, 60);
    EXPECT_EQ(read.corner.rbb, 0);
    for (const auto& [mine, theirs] : {std::pair{&written.rise, &read.rise}, std::pair{&written.fall, &read.fall}}) {
        ASSERT_EQ(theirs->slews.size(), mine->slews.size());
        EXPECT_EQ(theirs->shares, mine->shares);
        for (std::size_t k = 0; k < mine->slews.size(); ++k) {
            EXPECT_NEAR(theirs->slews[k], mine->slews[k], 1e-12 * mine->slews[k]);
            ASSERT_EQ(theirs->times[k].size(), mine->times[k].size());
            for (std::size_t n = 0; n < mine->times[k].size(); ++n)
                EXPECT_NEAR(theirs->times[k][n], mine->times[k][n], 1e-12 * mine->times[k].back());
        }
    }

    // Slews 1.5e-9 relative apart, which the corner's slew list keeps apart, stay two rows
    EXPECT_LT(read.rise.slews[0], read.rise.slews[1]);
}

TEST(Waveform, CommentWithALineBreakIsRefused) {
    DriverWaveform waveform = small_waveform();
    waveform.comments.push_back("two\nlines");
    expect_error([&] { write_waveform_file("build/test_waveform/line_break.txt", waveform); },
                 {"build/test_waveform/line_break.txt", "comment 3 holds a line break"});
}

TEST(Waveform, GarbledFilesFailWithOneLine) {
    struct Case {
        std::string file;
        std::vector<std::string> parts;
    };
    for (const Case& test : {
             Case{"unknown_line.txt", {"unknown_line.txt:10", "unknown line 'slope fall'"}},
             Case{"missing_time.txt", {"missing_time.txt", "falling edge", "row 1 holds 4 times for 5 shares"}},
             Case{"shares_not_to_one.txt", {"shares_not_to_one.txt", "rising edge", "shares must run from 0 to 1"}},
             Case{"shares_not_from_zero.txt", {"shares_not_from_zero.txt", "rising edge", "shares must run from 0 to 1"}},
             Case{"times_not_rising.txt", {"times_not_rising.txt", "rising edge", "row 0 time 3 does not rise"}},
             Case{"none.txt", {"waveform file tests/cases/waveform/none.txt not found"}},
         }) {
        std::cout << "reading " << test.file << "\n";
        expect_error([&] { read_waveform_file(cases + test.file); }, test.parts);
    }

    // The good file the garbled ones were made from reads
    DriverWaveform good = read_waveform_file(cases + "good.txt");
    EXPECT_EQ(good.name, "test_stage");
    EXPECT_EQ(good.fall.slews.size(), 2u);
}

TEST(Waveform, FileCarriesItsConditions) {
    // Read 1.35 from its text to the same value as the name's 1v35
    DriverWaveform good = read_waveform_file(cases + "good.txt");
    std::cout << "good.txt: corner " << good.corner.name << ", process " << good.corner.process << ", "
              << good.corner.vdd << " V, " << good.corner.temp << " C, rbb " << good.corner.rbb << " V\n";
    EXPECT_EQ(good.corner.name, "tt_060C_1v35");
    EXPECT_EQ(good.corner.process, "tt");
    EXPECT_EQ(good.corner.vdd, std::stod("1.35"));
    EXPECT_EQ(good.corner.temp, 60);
    EXPECT_EQ(good.corner.rbb, 0);
}

TEST(Waveform, FileWithoutOrWithGarbledConditionsFails) {
    struct Case {
        std::string file;
        std::vector<std::string> parts;
    };
    for (const Case& test : {
             Case{"no_corner.txt", {"no_corner.txt", "no corner line", "measure it again with jetrim waveform"}},
             Case{"no_conditions.txt", {"no_conditions.txt", "no conditions line", "measure it again"}},
             Case{"conditions_not_number.txt", {"conditions_not_number.txt:5 vdd", "'1.35V' is not a number"}},
             Case{"conditions_without_bias.txt",
                  {"conditions_without_bias.txt:5", "expected 'conditions process P vdd V temp T rbb B'"}},
             Case{"conditions_twice.txt", {"conditions_twice.txt:6", "a second conditions line"}},
             Case{"name_rounds_supply.txt", {"name_rounds_supply.txt", "tt_060C_1v35 stands for tt, 1.35 V", "1.354 V"}},
             Case{"name_rounds_temperature.txt", {"name_rounds_temperature.txt", "tt_060C_1v35", "60.4 C"}},
             Case{"name_of_other_process.txt", {"name_of_other_process.txt", "stands for tt", "not ss"}},
             Case{"name_lacks_bias.txt", {"name_lacks_bias.txt", "rbb 0 V, not", "rbb 0.3 V"}},
             Case{"name_not_in_kit_form.txt", {"name_not_in_kit_form.txt", "test_corner is not a name in the kit's form"}},
         }) {
        std::cout << "reading " << test.file << "\n";
        expect_error([&] { read_waveform_file(cases + test.file); }, test.parts);
    }
}

TEST(Waveform, WriterRefusesAWaveformWithoutItsConditions) {
    DriverWaveform waveform = small_waveform();
    waveform.corner = Corner{};
    expect_error([&] { write_waveform_file("build/test_waveform/no_corner.txt", waveform); },
                 {"build/test_waveform/no_corner.txt", "is not a name in the kit's form"});
    waveform.corner = {"tt_060C_1v35", "tt", 1.354, 60, 0};
    expect_error([&] { write_waveform_file("build/test_waveform/rounded.txt", waveform); },
                 {"build/test_waveform/rounded.txt", "tt_060C_1v35 stands for tt, 1.35 V"});
}

TEST(Waveform, CornerCheckComparesEveryCondition) {
    DriverWaveform waveform = small_waveform();
    Corner corner{"tt_060C_1v35", "tt", std::stod("1.35"), 60, 0};
    check_waveform_corner(waveform, corner, "w.txt");
    std::cout << "the waveform's own corner passes\n";

    // Change one condition at a time, keeping the name, in both directions
    struct Case {
        const char* what;
        Corner corner;
        std::string part;
    };
    for (const Case& test : {
             Case{"another name", {"tt_060C_1v36", "tt", 1.35, 60, 0}, "not at the corner's tt_060C_1v36"},
             Case{"another process", {"tt_060C_1v35", "ss", 1.35, 60, 0}, "(ss, 1.35 V"},
             Case{"a higher supply", {"tt_060C_1v35", "tt", 1.354, 60, 0}, "1.354 V"},
             Case{"a lower supply", {"tt_060C_1v35", "tt", 1.346, 60, 0}, "1.346 V"},
             Case{"a higher temperature", {"tt_060C_1v35", "tt", 1.35, 60.4, 0}, "60.4 C"},
             Case{"a lower temperature", {"tt_060C_1v35", "tt", 1.35, 59.6, 0}, "59.6 C"},
             Case{"a bias", {"tt_060C_1v35", "tt", 1.35, 60, 0.3}, "rbb 0.3 V"},
         }) {
        std::cout << "a corner with " << test.what << " fails\n";
        expect_error([&] { check_waveform_corner(waveform, test.corner, "w.txt"); },
                     {"--waveform: w.txt was measured at tt_060C_1v35 (tt, 1.35 V, 60 C, rbb 0 V)", test.part});
    }

    // A waveform of another supply against the corner's
    waveform.corner = {"tt_060C_1v36", "tt", 1.36, 60, 0};
    expect_error([&] { check_waveform_corner(waveform, corner, "w.txt"); },
                 {"measured at tt_060C_1v36 (tt, 1.36 V", "not at the corner's tt_060C_1v35 (tt, 1.35 V"});
}

TEST(Waveform, EdgeMarksCountAFallingEdgeFromTheSupplyDown) {
    Thresholds thresholds = thresholds_of(10, 90, 30, 70, 1.0);
    thresholds.input_fall = 40;
    EdgeMarks rise = edge_marks(true, thresholds);
    EdgeMarks fall = edge_marks(false, thresholds);
    std::cout << "rise marks " << rise.lower << " " << rise.middle << " " << rise.upper << ", fall marks " << fall.lower
              << " " << fall.middle << " " << fall.upper << "\n";
    EXPECT_DOUBLE_EQ(rise.lower, 0.1);
    EXPECT_DOUBLE_EQ(rise.middle, 0.5);
    EXPECT_DOUBLE_EQ(rise.upper, 0.9);
    EXPECT_DOUBLE_EQ(fall.lower, 0.7);
    EXPECT_DOUBLE_EQ(fall.middle, 0.6);
    EXPECT_DOUBLE_EQ(fall.upper, 0.3);
}
