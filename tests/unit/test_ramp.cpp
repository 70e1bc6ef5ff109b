// Input ramp per edge

#include "characterize/arc.hpp"
#include "characterize/capacitance.hpp"
#include "characterize/context.hpp"
#include "kit/error.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"
#include "inverter_arc.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <memory>
#include <sstream>
#include <iostream>
#include <memory>
#include <regex>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

using namespace jetrim;

namespace {

const double slew = 100e-12;

// Rise and fall slew thresholds of their own
Thresholds thresholds_of(double lower_rise, double upper_rise, double lower_fall, double upper_fall) {
    Thresholds thresholds;
    thresholds.slew_lower_rise = lower_rise;
    thresholds.slew_upper_rise = upper_rise;
    thresholds.slew_lower_fall = lower_fall;
    thresholds.slew_upper_fall = upper_fall;
    return thresholds;
}

double number_in(const std::string& text, const std::string& pattern, const std::string& deck) {
    std::smatch match;
    EXPECT_TRUE(std::regex_search(text, match, std::regex(pattern))) << deck << " lacks " << pattern;
    if (match.empty())
        return -1;
    return std::strtod(match[1].str().c_str(), nullptr);
}

// The two input ramps of the arc deck, from its control script
struct Ramps {
    double rise = 0;
    double fall = 0;
};

Ramps arc_deck_ramps(const Thresholds& thresholds) {
    CellSetup setup = inverter_setup();
    auto values = arc_deck_values(setup, inverter_arc(), inverter_arc().states.front(), 0, thresholds);
    add_input_edges(values, setup, {ArcPoint{slew, 5e-15, 1e-12, 1e-9}}, thresholds);
    values["points"] = "1";
    values["loads"] = " 5e-15 0";
    values["steps"] = " 1e-12 0";
    values["halves"] = " 1e-9 0";
    std::string deck = render_deck("arc.sp", values);

    // Each edge's end must follow from its own edge
    EXPECT_NE(deck.find("let t1end = t1 + ramp_rise\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("let t2end = t2 + ramp_fall\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("let rise_count = 2\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("let fall_count = 2\n"), std::string::npos) << deck;
    Ramps ramps;
    ramps.rise = number_in(deck, R"(compose rise_spans values +(\S+) 0\n)", "arc.sp");
    ramps.fall = number_in(deck, R"(compose fall_spans values +(\S+) 0\n)", "arc.sp");
    EXPECT_NE(deck.find("compose rise_shapes values  0 1 0\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("compose fall_shapes values  0 1 0\n"), std::string::npos) << deck;
    return ramps;
}

// The numbers of a compose line of the deck
std::vector<double> composed(const std::string& deck, const std::string& name) {
    std::smatch match;
    EXPECT_TRUE(std::regex_search(deck, match, std::regex("compose " + name + " values ([^\n]*)\n"))) << name;
    std::vector<double> numbers;
    std::istringstream words(match.empty() ? "" : match[1].str());
    for (double number; words >> number;)
        numbers.push_back(number);
    return numbers;
}

Ramps capacitance_deck_ramps(const Thresholds& thresholds) {
    std::string deck =
        render_deck("capacitance.sp", capacitance_deck_values(inverter_setup(), inverter_arc(), thresholds, 1e-9));

    // Each edge runs from rail to rail
    auto rise_times = composed(deck, "rise_times"), rise_levels = composed(deck, "rise_levels");
    auto fall_times = composed(deck, "fall_times"), fall_levels = composed(deck, "fall_levels");
    double vdd = inverter_setup().corner.vdd;
    EXPECT_EQ(rise_levels, (std::vector<double>{0, vdd}));
    EXPECT_EQ(fall_levels, (std::vector<double>{vdd, 0}));
    EXPECT_EQ(rise_times.size(), 2u);
    EXPECT_EQ(fall_times.size(), 2u);
    if (rise_times.size() != 2 || fall_times.size() != 2)
        return {};
    Ramps ramps;
    ramps.rise = rise_times[1] - rise_times[0];
    ramps.fall = fall_times[1] - fall_times[0];

    // The step resolves the shorter ramp
    static const std::string number = R"(([-+0-9.eE]+))";
    double step = number_in(deck, R"(let tend = tstop - )" + number + "\n", "capacitance.sp");
    EXPECT_NEAR(step, std::min(ramps.rise, ramps.fall) / 80, 1e-6 * step);
    return ramps;
}

// Expect a ramp that crosses its edge's slew thresholds in the slew
void expect_ramps(const Ramps& ramps, const Thresholds& thresholds, const std::string& deck) {
    double rise_span = (thresholds.slew_upper_rise - thresholds.slew_lower_rise) / 100;
    double fall_span = (thresholds.slew_upper_fall - thresholds.slew_lower_fall) / 100;
    EXPECT_NEAR(ramps.rise * rise_span, slew * thresholds.slew_derate, 1e-6 * slew) << deck;
    EXPECT_NEAR(ramps.fall * fall_span, slew * thresholds.slew_derate, 1e-6 * slew) << deck;
    std::cout << deck << ": rise " << thresholds.slew_lower_rise << "% to " << thresholds.slew_upper_rise
              << "%, fall " << thresholds.slew_lower_fall << "% to " << thresholds.slew_upper_fall << "%, derate "
              << thresholds.slew_derate << ": a " << slew * 1e12 << " ps slew rises over " << ramps.rise * 1e12
              << " ps and falls over " << ramps.fall * 1e12 << " ps\n";
}

}  // namespace

TEST(Ramp, SpanPerEdge) {
    auto spans = [](const Thresholds& thresholds) {
        return std::make_pair(ramp_edge(true, slew, thresholds).span() / slew,
                              ramp_edge(false, slew, thresholds).span() / slew);
    };
    auto [rise, fall] = spans(thresholds_of(20, 80, 10, 90));
    EXPECT_NEAR(rise, 1 / 0.6, 1e-12);
    EXPECT_NEAR(fall, 1 / 0.8, 1e-12);

    // Swap the thresholds and the spans follow
    std::tie(rise, fall) = spans(thresholds_of(10, 90, 20, 80));
    EXPECT_NEAR(rise, 1 / 0.8, 1e-12);
    EXPECT_NEAR(fall, 1 / 0.6, 1e-12);

    Thresholds derated = thresholds_of(20, 80, 20, 80);
    derated.slew_derate = 0.5;
    std::tie(rise, fall) = spans(derated);
    EXPECT_NEAR(rise, 0.5 / 0.6, 1e-12);
    EXPECT_NEAR(fall, 0.5 / 0.6, 1e-12);
}

TEST(Ramp, ThresholdsThatLeaveNoRampFail) {
    // Equal thresholds leave no span, a hundredth of a percent does
    expect_error([] { ramp_edge(true, slew, thresholds_of(50, 50, 20, 80)); }, {"50% to 50% rising", "no edge"});
    expect_error([] { ramp_edge(false, slew, thresholds_of(20, 80, 50, 50)); }, {"50% to 50% falling", "no edge"});
    expect_error([] { ramp_edge(true, slew, thresholds_of(80, 20, 20, 80)); }, {"80% to 20% rising", "no edge"});
    expect_error([] { ramp_edge(false, slew, thresholds_of(20, 80, 80, 20)); }, {"80% to 20% falling", "no edge"});
    EXPECT_NO_THROW(ramp_edge(true, slew, thresholds_of(50, 50.01, 50, 50.01)));
    EXPECT_NO_THROW(ramp_edge(false, slew, thresholds_of(50, 50.01, 50, 50.01)));
    Thresholds underated = thresholds_of(20, 80, 20, 80);
    underated.slew_derate = 0;
    expect_error([&] { ramp_edge(true, slew, underated); }, {"derate 0", "no edge"});
    std::cout << "equal and reversed thresholds and a zero derate fail\n";
}

TEST(Ramp, ArcDeckRampsEachEdgeOverItsThresholds) {
    for (const Thresholds& thresholds : {thresholds_of(20, 80, 10, 90), thresholds_of(10, 90, 20, 80)}) {
        Ramps ramps = arc_deck_ramps(thresholds);
        EXPECT_NE(ramps.rise, ramps.fall);
        expect_ramps(ramps, thresholds, "arc.sp");
    }
    Thresholds derated = thresholds_of(20, 80, 10, 90);
    derated.slew_derate = 0.5;
    expect_ramps(arc_deck_ramps(derated), derated, "arc.sp");
}

TEST(Ramp, CapacitanceDeckRampsEachEdgeOverItsThresholds) {
    for (const Thresholds& thresholds : {thresholds_of(20, 80, 10, 90), thresholds_of(10, 90, 20, 80)}) {
        Ramps ramps = capacitance_deck_ramps(thresholds);
        EXPECT_NE(ramps.rise, ramps.fall);
        expect_ramps(ramps, thresholds, "capacitance.sp");
    }
}

TEST(Ramp, FullGridDeckKeepsItsLinesShort) {
    // Make a waveform of 47 rows and a deck of 12 by 12 points with a
    // slew of its own between each pair of rows
    auto waveform = std::make_shared<DriverWaveform>();
    waveform->name = "nokit_stage";
    for (WaveformEdge* edge : {&waveform->rise, &waveform->fall}) {
        edge->shares = {0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1};
        for (int row = 0; row < 47; ++row) {
            edge->slews.push_back(10e-12 * std::pow(1.12, row));
            std::vector<double> times;
            for (double share : edge->shares)
                times.push_back(edge->slews.back() * (share + 0.8 * share * share * share) / 0.6);
            edge->times.push_back(times);
        }
    }
    CellSetup setup = inverter_setup();
    setup.waveform = waveform;
    std::vector<ArcPoint> points;
    for (int k = 0; k < 144; ++k)
        points.push_back({10e-12 * std::pow(1.12, (k % 47) + 0.3), 1e-15 * (k + 1), 1e-12, 1e-9});
    auto values = arc_deck_values(setup, inverter_arc(), inverter_arc().states.front(), 0, Thresholds{});
    add_input_edges(values, setup, points, Thresholds{});
    for (const char* name : {"loads", "steps", "halves"}) {
        std::string list;
        for (const auto& point : points)
            list += " " + spice_number(name[0] == 'l' ? point.load : name[0] == 's' ? point.step : point.half);
        values[name] = list + " 0";
    }
    values["points"] = "144";
    std::string deck = render_deck("arc.sp", values);

    // ngspice drops a control line of about 17,900 characters, so hold each to 12,000
    std::size_t longest = 0;
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);)
        longest = std::max(longest, line.size());
    std::cout << "144 points over 47 rows: longest deck line " << longest << " characters\n";
    EXPECT_LT(longest, 12000u);
}

TEST(Ramp, CapacitanceDeckTakesTheWaveformEdge) {
    // Give the set-up a waveform of four shares whose rows differ by edge
    DriverWaveform waveform;
    waveform.name = "nokit_wave";
    waveform.rise = {{50e-12, 200e-12}, {0, 0.2, 0.8, 1}, {{0, 10e-12, 60e-12, 150e-12}, {0, 40e-12, 240e-12, 600e-12}}};
    waveform.fall = {{50e-12, 200e-12}, {0, 0.2, 0.8, 1}, {{0, 20e-12, 70e-12, 100e-12}, {0, 80e-12, 280e-12, 400e-12}}};
    CellSetup setup = inverter_setup();
    setup.waveform = std::make_shared<DriverWaveform>(waveform);
    auto values = capacitance_deck_values(setup, inverter_arc(), Thresholds{}, 1e-9);
    std::string deck = render_deck("capacitance.sp", values);

    // The 100 ps slew takes the 50 ps row, scaled so that 20% to 80% lasts the slew
    double vdd = setup.corner.vdd;
    auto rise_times = composed(deck, "rise_times"), fall_times = composed(deck, "fall_times");
    ASSERT_EQ(rise_times.size(), 4u);
    ASSERT_EQ(fall_times.size(), 4u);
    EXPECT_NEAR(rise_times[2] - rise_times[1], slew, 1e-6 * slew);
    EXPECT_NEAR(rise_times[3], 150e-12 * 2, 1e-6 * slew);
    EXPECT_NEAR(fall_times[2] - fall_times[1], slew, 1e-6 * slew);
    EXPECT_NEAR(fall_times[3], 100e-12 * 2, 1e-6 * slew);
    auto rise_levels = composed(deck, "rise_levels"), fall_levels = composed(deck, "fall_levels");
    ASSERT_EQ(rise_levels.size(), 4u);
    ASSERT_EQ(fall_levels.size(), 4u);
    EXPECT_NEAR(rise_levels[1], 0.2 * vdd, 1e-9);
    EXPECT_NEAR(fall_levels[1], 0.8 * vdd, 1e-9);

    // Each edge crosses 50% inside its shape, not where a straight ramp would
    EXPECT_NEAR(std::stod(values["rise_cross"]), 20e-12 + 0.5 * 100e-12, 1e-6 * slew);
    EXPECT_NEAR(std::stod(values["fall_cross"]), 40e-12 + 0.5 * 100e-12, 1e-6 * slew);
    EXPECT_NEAR(std::stod(values["step"]), 200e-12 / 80, 1e-6 * slew);
    std::cout << "rise " << rise_times[1] * 1e12 << ", " << rise_times[2] * 1e12 << ", " << rise_times[3] * 1e12
              << " ps, crossing 50% at " << std::stod(values["rise_cross"]) * 1e12 << " ps; fall " << fall_times[1] * 1e12
              << ", " << fall_times[2] * 1e12 << ", " << fall_times[3] * 1e12 << " ps, crossing 50% at "
              << std::stod(values["fall_cross"]) * 1e12 << " ps\n";
}
