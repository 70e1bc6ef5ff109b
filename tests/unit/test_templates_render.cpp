// Well bias in every deck

#include "characterize/capacitance.hpp"
#include "characterize/context.hpp"
#include "fit/device.hpp"
#include "fit/sweep.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "ring/library_figures.hpp"
#include "ring/split.hpp"
#include "spice/template.hpp"

#include "inverter_arc.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <gtest/gtest.h>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

// Expect every measure time inside the transient, the last one step before the stop
void expect_measures_inside(const std::string& deck, const std::string& name) {
    static const std::regex tran(R"(^tran (\S+) (\S+) )");
    static const std::regex time(R"(\b(at|from|to)=(\S+))");
    std::istringstream lines(deck);
    std::string line;
    double step = 0, stop = 0, last = -1;
    int measures = 0;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, match, tran)) {
            step = std::strtod(match[1].str().c_str(), nullptr);
            stop = std::strtod(match[2].str().c_str(), nullptr);
        }
        if (line.rfind("meas ", 0) != 0)
            continue;
        ASSERT_GT(stop, 0) << name << ": meas before tran: " << line;
        for (auto it = std::sregex_iterator(line.begin(), line.end(), time); it != std::sregex_iterator(); ++it) {
            char* end = nullptr;
            std::string text = (*it)[2].str();
            double value = std::strtod(text.c_str(), &end);
            ASSERT_EQ(*end, '\0') << name << ": time is not a number: " << line;
            EXPECT_GE(value, 0) << name << ": " << line;
            EXPECT_LT(value, stop) << name << ": " << line;
            last = std::max(last, value);
            ++measures;
        }
    }
    EXPECT_GT(measures, 0) << name;
    EXPECT_NEAR(last, stop - step, 1e-6 * stop) << name;
    std::cout << name << ": " << measures << " measure times, the last " << last * 1e9 << " ns against stop "
              << stop * 1e9 << " ns\n";
}

// Expect a looping deck's measures at the edge boundary t2, at tend or at
// another of the deck's named times, and tend one step before the stop time
void expect_loop_measures_inside(const std::string& deck, const std::string& name,
                                 const std::set<std::string>& other_times = {}) {
    static const std::regex time(R"(\b(at|from|to)=(\S+))");
    static const std::regex end(R"(let tend = tstop - (\S+))");
    static const std::regex tran(R"(tran (\S+) \$&tstop )");
    std::smatch step_match, tran_match;
    ASSERT_TRUE(std::regex_search(deck, step_match, end)) << name << ": no tend";
    ASSERT_TRUE(std::regex_search(deck, tran_match, tran)) << name << ": no tran to tstop";
    std::string tran_step = tran_match[1].str();
    if (tran_step.rfind("$&", 0) == 0)
        tran_step = tran_step.substr(2);
    EXPECT_EQ(step_match[1].str(), tran_step) << name << ": tend is not one step before the stop";

    std::istringstream lines(deck);
    std::string line;
    int measures = 0;
    while (std::getline(lines, line)) {
        if (line.find("meas ") == std::string::npos)
            continue;
        for (auto it = std::sregex_iterator(line.begin(), line.end(), time); it != std::sregex_iterator(); ++it) {
            std::string value = (*it)[2].str();
            if ((*it)[1].str() == "from" && value == "0")
                continue;
            EXPECT_TRUE(value == "$&t2" || value == "$&tend" || other_times.count(value)) << name << ": " << line;
            ++measures;
        }
    }
    EXPECT_GT(measures, 0) << name;
    std::cout << name << ": " << measures << " measure times, each at t2 or at tend = tstop - " << step_match[1].str()
              << "\n";
}

}  // namespace

TEST(Templates, EveryDeckTakesTheWellBias) {
    CornerRequest request;
    request.name = "tt_025C_1v20_vpb1v50";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    CellSetup setup;
    setup.corner = corner;
    setup.header = "header.spice";
    setup.netlist = "cell.spice";

    // The fit sweep sets each device's source and bulk through its own renderer, checked below
    int decks = 0;
    for (const auto& entry : fs::directory_iterator("decks")) {
        if (entry.path().extension() != ".sp" || entry.path().filename() == "fit_sweep.sp")
            continue;
        std::ifstream input(entry.path());
        std::stringstream text;
        text << input.rdbuf();

        // Fill the rails from the corner and every other placeholder with a marker
        auto values = common_values(setup, "well bias test");
        static const std::regex placeholder(R"(@([a-z_][a-z0-9_]*)@)");
        std::string body = text.str();
        for (auto it = values.begin(); it != values.end();)
            it = body.find("@" + it->first + "@") == std::string::npos ? values.erase(it) : std::next(it);
        for (auto it = std::sregex_iterator(body.begin(), body.end(), placeholder); it != std::sregex_iterator(); ++it)
            values.emplace((*it)[1].str(), "0");
        std::string deck = fill_template(body, values, entry.path().filename().string());

        std::cout << entry.path().filename().string() << ": ";
        EXPECT_NE(deck.find("vvpb vpb 0 1.5\n"), std::string::npos) << entry.path();
        EXPECT_NE(deck.find("vvpwr vpwr 0 1.2\n"), std::string::npos) << entry.path();
        EXPECT_NE(deck.find("vvnb vnb 0 0\n"), std::string::npos) << entry.path();
        EXPECT_NE(deck.find("vvgnd vgnd 0 0\n"), std::string::npos) << entry.path();
        std::cout << "VPB at 1.5 V\n";
        ++decks;
    }
    EXPECT_GE(decks, 4);
}

TEST(Templates, FitSweepTakesTheWellBias) {
    CornerRequest request;
    request.name = "tt_025C_1v20_vpb1v50";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});

    // Hold each device's source and bulk at its rails, the PMOS bulk at the biased well
    std::string pmos = sweep_deck(find_device("pfet_01v8_hvt"), corner, "header.spice", "well bias test");
    EXPECT_NE(pmos.find("vsource s 0 1.2\n"), std::string::npos);
    EXPECT_NE(pmos.find("vbulk b 0 1.5\n"), std::string::npos);
    std::string nmos = sweep_deck(find_device("nfet_01v8"), corner, "header.spice", "well bias test");
    EXPECT_NE(nmos.find("vsource s 0 0\n"), std::string::npos);
    EXPECT_NE(nmos.find("vbulk b 0 0\n"), std::string::npos);
    std::cout << "fit_sweep.sp: PMOS bulk at 1.5 V, NMOS bulk at 0 V\n";
}

TEST(Templates, ArcDeckMeasuresInsideTheTransient) {
    std::ifstream input("decks/arc.sp");
    std::stringstream text;
    text << input.rdbuf();
    expect_loop_measures_inside(text.str(), "arc.sp");
}

TEST(Templates, WaveformDeckMeasuresInsideTheTransient) {
    std::ifstream input("decks/waveform.sp");
    std::stringstream text;
    text << input.rdbuf();
    expect_loop_measures_inside(text.str(), "waveform.sp");
}

TEST(Templates, CapacitanceDecksMeasureInsideTheTransient) {
    for (const std::string corner : {"tt_025C_1v80", "tt_025C_1v20"}) {
        CellSetup setup = inverter_setup(corner);
        std::cout << corner << "\n";
        // Allow the threshold crossings, which lie inside their edges
        auto values = capacitance_deck_values(setup, inverter_arc(), Thresholds{}, 1e-9);
        EXPECT_LT(std::stod(values["rise_cross"]), std::stod(values["rise_span"]));
        EXPECT_LT(std::stod(values["fall_cross"]), std::stod(values["fall_span"]));
        std::string deck = render_deck("capacitance.sp", values);
        EXPECT_NE(deck.find("let rise_cross = " + values["t1"] + " + " + values["rise_cross"] + "\n"), std::string::npos);
        EXPECT_NE(deck.find("let fall_cross = t2 + " + values["fall_cross"] + "\n"), std::string::npos);
        expect_loop_measures_inside(deck, "capacitance.sp", {"$&rise_cross", "$&fall_cross"});
        expect_measures_inside(render_deck("capacitance_ac.sp", ac_capacitance_deck_values(setup, inverter_arc(), Thresholds{})),
                               "capacitance_ac.sp");
    }
}

TEST(Templates, RingStageDeckMeasuresInsideTheTransient) {
    SplitInput input;
    input.input_slew = {30e-12, 28e-12};
    input.capacitance = {5.5e-15, 5.4e-15};
    input.waveform = read_driver_waveform(liberty::read_file("tests/cases/ring/waveform.lib"), "nokit__inv_1",
                                          "tests/cases/ring/waveform.lib");
    input.hold = 0.8e-9;
    input.step = 1e-12;
    for (const std::string corner : {"tt_025C_1v80", "tt_025C_1v20"}) {
        std::cout << corner << "\n";
        expect_measures_inside(render_deck("ring_stage.sp", stage_deck_values(inverter_setup(corner), Thresholds{}, input)),
                               "ring_stage.sp");
    }
}
