// Drive check of pin capacitance

#include "characterize/pins.hpp"
#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/text.hpp"
#include "liberty/reader.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"
#include "inverter_arc.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace jetrim;

namespace {

const std::string cases = std::string(JETRIM_SOURCE_DIR) + "/tests/cases/pins/";
const std::string deck = "runs/capacitance_drive.sp";

DriveResult result_of(const std::string& cell, const std::string& pin, const std::string& edge, double error_pct) {
    DriveResult result;
    result.cell = cell;
    result.pin = pin;
    result.edge = edge;
    result.error_pct = error_pct;
    return result;
}

// The library case with one line removed or replaced
liberty::Group case_library(const std::string& find = "", const std::string& replace = "") {
    std::string text = read_text(cases + "cells.lib");
    if (!find.empty()) {
        auto at = text.find(find);
        EXPECT_NE(at, std::string::npos) << find;
        if (at != std::string::npos)
            text.replace(at, find.size(), replace);
    }
    return liberty::parse(text, "cells.lib");
}

// The two-input cell of the case library as read
WrittenCell nand_cell() {
    auto cells = read_written_cells(case_library(), "cells.lib");
    return cells.at(1);
}

// A settled results line of the nand's deck, with delays in ps
ResultLine nand_line(double pin_delay, double capacitor_delay) {
    ResultLine line;
    line.point = 0;
    for (const std::string pin : {"a", "b"})
        for (const std::string edge : {"rise", "fall"}) {
            line.values[pin + "_pin_" + edge] = pin_delay * 1e-12;
            line.values[pin + "_capacitor_" + edge] = capacitor_delay * 1e-12;
        }
    line.values["tries"] = 0;
    return line;
}

}  // namespace

TEST(PinsWorst, LargestMagnitudeInBothOrders) {
    std::vector<DriveResult> results{result_of("nokit__inv_1", "A", "rise", -3.0),
                                     result_of("nokit__inv_1", "A", "fall", 4.5)};
    EXPECT_DOUBLE_EQ(worst_drive(results).error_pct, 4.5);
    std::swap(results[0], results[1]);
    EXPECT_DOUBLE_EQ(worst_drive(results).error_pct, 4.5);

    // A negative error can be the worst
    results = {result_of("nokit__inv_1", "A", "rise", 2.0), result_of("nokit__nand2_1", "B", "fall", -6.0)};
    EXPECT_EQ(worst_drive(results).pin, "B");
    std::swap(results[0], results[1]);
    EXPECT_EQ(worst_drive(results).pin, "B");
    EXPECT_DOUBLE_EQ(worst_drive(results).error_pct, -6.0);
    std::cout << "-3% and 4.5% give 4.5% and 2% and -6% give -6% in either order\n";
}

TEST(PinsWorst, NoResultFails) {
    expect_error([] { worst_drive({}); }, {"drive check", "no pin"});
}

TEST(PinsLimit, JustPastFivePercentFails) {
    EXPECT_TRUE(within_drive_limit(4.99));
    EXPECT_TRUE(within_drive_limit(5.0));
    EXPECT_FALSE(within_drive_limit(5.01));
    EXPECT_TRUE(within_drive_limit(-4.99));
    EXPECT_FALSE(within_drive_limit(-5.01));

    // A case just past the bound through the results of a deck
    ResultLine line = nand_line(40, 40);
    line.values["b_capacitor_fall"] = 40 * 1.0501e-12;
    auto results = drive_results(line, nand_cell(), deck);
    const DriveResult& worst = worst_drive(results);
    std::cout << "worst " << worst.error_pct << "% at " << worst.pin << " " << worst.edge << "\n";
    EXPECT_EQ(worst.pin, "B");
    EXPECT_EQ(worst.edge, "fall");
    EXPECT_NEAR(worst.error_pct, 5.01, 1e-9);
    EXPECT_FALSE(within_drive_limit(worst.error_pct));
    std::cout << "4.99% passes, 5.01% fails, both signs\n";
}

TEST(PinsResults, ErrorIsSignedCapacitorOverPin) {
    auto results = drive_results(nand_line(40, 42), nand_cell(), deck);
    ASSERT_EQ(results.size(), 4u);
    for (const auto& result : results)
        EXPECT_NEAR(result.error_pct, 5.0, 1e-9) << result.pin << " " << result.edge;
    EXPECT_EQ(results[0].pin, "A");
    EXPECT_EQ(results[0].edge, "rise");
    EXPECT_DOUBLE_EQ(results[0].capacitance, 2.5e-15);
    EXPECT_DOUBLE_EQ(results[1].capacitance, 2e-15);
    EXPECT_DOUBLE_EQ(results[3].capacitance, 2.2e-15);
    results = drive_results(nand_line(40, 38), nand_cell(), deck);
    EXPECT_NEAR(results[0].error_pct, -5.0, 1e-9);
    EXPECT_EQ(drive_figure(results[3]), "nand2_1_B_fall_error_pct");
    std::cout << "42 ps into the capacitor against 40 ps into the pin is +5%, 38 ps is -5%\n";
}

TEST(PinsResults, GarbledLineFails) {
    auto keys = drive_keys(nand_cell());
    std::string good = "point 0 a_pin_fall=7.0e-11 a_capacitor_fall=7.1e-11 a_pin_rise=8.0e-11 a_capacitor_rise=8.1e-11 "
                       "b_pin_fall=7.0e-11 b_capacitor_fall=7.1e-11 b_pin_rise=8.0e-11 b_capacitor_rise=8.1e-11 tries=0\n";
    EXPECT_NO_THROW(parse_results(good, deck, keys, 1));

    auto with = [&](const std::string& find, const std::string& replace) {
        std::string text = good;
        text.replace(text.find(find), find.size(), replace);
        return text;
    };
    expect_error([&] { parse_results(with("a_capacitor_fall=7.1e-11", "a_capacitor_fall="), deck, keys, 1); },
                 {deck, "a_capacitor_fall", "failed"});
    expect_error([&] { parse_results(with("b_pin_rise=8.0e-11", "b_pin_rise=failed"), deck, keys, 1); },
                 {deck, "b_pin_rise", "failed"});
    expect_error([&] { parse_results(with("b_capacitor_rise=8.1e-11 ", ""), deck, keys, 1); },
                 {deck, "b_capacitor_rise", "missing"});
    expect_error([&] { parse_results(with("point 0", "pont 0"), deck, keys, 1); }, {deck, "cannot be parsed"});
    expect_error([&] { parse_results(with("a_pin_fall=7.0e-11", "a_pin_fall 7.0e-11"), deck, keys, 1); },
                 {deck, "cannot be parsed"});
    std::cout << "an empty or failed measure, a missing key and a garbled line fail\n";

    // A delay that is not positive fails with both delays named
    ResultLine line = nand_line(40, 40);
    line.values["a_pin_rise"] = -1e-12;
    expect_error([&] { drive_results(line, nand_cell(), deck); }, {deck, "A rise delay is not positive"});
    line = nand_line(40, 40);
    line.values.erase("b_capacitor_fall");
    expect_error([&] { drive_results(line, nand_cell(), deck); }, {deck, "b_capacitor_fall", "missing"});
}

TEST(PinsLibrary, ReadsEachInputInFarads) {
    auto cells = read_written_cells(case_library(), "cells.lib");
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells[0].name, "nokit__inv_1");
    ASSERT_EQ(cells[1].inputs.size(), 2u);
    EXPECT_DOUBLE_EQ(cells[1].inputs[1].rise, 2.6e-15);
    EXPECT_DOUBLE_EQ(cells[1].inputs[1].fall, 2.2e-15);
    EXPECT_EQ(cells[1].functions.at("Y"), "(!A) | (!B)");

    // A library in fF reads the same farads
    auto in_femtofarads = read_written_cells(
        case_library("capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1, \"ff\");"), "cells.lib");
    EXPECT_DOUBLE_EQ(in_femtofarads[1].inputs[1].rise, 2.6e-18);
    std::cout << "nand2 B: rise " << cells[1].inputs[1].rise * 1e15 << " fF, fall " << cells[1].inputs[1].fall * 1e15
              << " fF\n";
}

TEST(PinsLibrary, FirstHoldIsTheLongerOfTheLeastAndTheCellsSettling) {
    // Give the inverter tables whose first column peaks in another row for each
    auto with_tables = [](const std::string& delay, const std::string& transition) {
        std::string timing = "function : \"(!A)\";\n timing () { related_pin : \"A\";\n"
                             " cell_rise (\"tbl_2_5_6\") { index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\");"
                             " values (\"" + delay + "\", \"0.2, 0.3\"); }\n"
                             " rise_transition (\"tbl_2_5_6\") { index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\");"
                             " values (\"0.1, 0.2\", \"" + transition + "\"); }\n }";
        return read_written_cells(case_library("function : \"(!A)\";", timing), "cells.lib").front();
    };

    // Take the greatest delay and transition of the smallest load, in ns
    WrittenCell slow = with_tables("0.9, 5.0", "0.8, 9.0");
    EXPECT_NEAR(slow.settle, (0.9 + 4 * 0.8) * 1e-9, 1e-15);
    EXPECT_NEAR(first_hold(slow), (0.9 + 4 * 0.8) * 1e-9, 1e-15);

    // Keep the least hold for a fast cell, just under it and just over it
    WrittenCell fast = with_tables("0.05, 5.0", "0.05, 9.0");
    EXPECT_DOUBLE_EQ(first_hold(fast), drive_hold);
    EXPECT_DOUBLE_EQ(first_hold(with_tables("0.39, 1", "0.4, 1")), drive_hold);
    EXPECT_NEAR(first_hold(with_tables("0.41, 1", "0.4, 1")), 2.01e-9, 1e-15);
    std::cout << "first holds: slow " << first_hold(slow) * 1e9 << " ns, fast " << first_hold(fast) * 1e9 << " ns\n";
}

TEST(PinsLibrary, MissingPinCapacitanceFails) {
    expect_error([] { read_written_cells(liberty::read_file(cases + "missing_fall_capacitance.lib"), "missing.lib"); },
                 {"missing.lib", "cell nokit__nand2_1 pin B", "no fall_capacitance"});
    expect_error([] { read_written_cells(case_library("rise_capacitance : 0.004;", ""), "cells.lib"); },
                 {"cell nokit__inv_1 pin A", "no rise_capacitance"});
    expect_error([] { read_written_cells(case_library("rise_capacitance : 0.004;", "rise_capacitance : 0;"), "cells.lib"); },
                 {"cell nokit__inv_1 pin A", "rise_capacitance 0 is not positive"});
    expect_error([] { read_written_cells(case_library("fall_capacitance : 0.003;", "fall_capacitance : 0.003x;"), "cells.lib"); },
                 {"cell nokit__inv_1 pin A", "fall_capacitance"});
    expect_error([] { read_written_cells(case_library("function : \"(!A)\";", ""), "cells.lib"); },
                 {"cell nokit__inv_1 pin Y", "without a function"});
    expect_error([] { read_written_cells(case_library("capacitive_load_unit(1.0000000000, \"pf\");", ""), "cells.lib"); },
                 {"cells.lib", "no capacitive_load_unit"});
    std::cout << "a missing, zero or garbled pin capacitance, a missing function and a missing unit fail\n";
}

TEST(PinsLibrary, CornerMustMatch) {
    auto table = read_corner_table("signoff/jetrim.limits.toml");
    CornerRequest request;
    request.name = "tt_025C_1v80";
    EXPECT_NO_THROW(check_library_corner(case_library(), resolve_corner(request, table, {}), "cells.lib"));
    request.name = "tt_025C_1v20";
    expect_error([&] { check_library_corner(case_library(), resolve_corner(request, table, {}), "cells.lib"); },
                 {"cells.lib", "written for 1.8 V and 25 C, not for corner tt_025C_1v20"});
    request.name = "tt_150C_1v80";
    expect_error([&] { check_library_corner(case_library(), resolve_corner(request, table, {}), "cells.lib"); },
                 {"cells.lib", "not for corner tt_150C_1v80"});
    std::cout << "the 1.8 V library passes at tt_025C_1v80 and fails at tt_025C_1v20 and tt_150C_1v80\n";
}

TEST(PinsLibrary, SideInputsFromTheWrittenFunction) {
    auto inputs = sensitised_inputs(nand_cell());
    EXPECT_EQ(inputs.at("A").states.front().levels.at("B"), 1);
    EXPECT_EQ(inputs.at("B").states.front().levels.at("A"), 1);

    // A NOR is sensitised with the other input low
    WrittenCell nor = nand_cell();
    nor.functions["Y"] = "!(A | B)";
    inputs = sensitised_inputs(nor);
    EXPECT_EQ(inputs.at("A").states.front().levels.at("B"), 0);

    // An input the function ignores has no state
    WrittenCell ignored = nand_cell();
    ignored.functions["Y"] = "(!A)";
    expect_error([&] { sensitised_inputs(ignored); }, {"nokit__nand2_1", "input B switches no output"});
    std::cout << "nand side inputs high, nor side inputs low, an ignored input fails\n";
}

TEST(PinsDeck, ChainsAndLoadsForEachInput) {
    CellSetup setup = inverter_setup();
    setup.cell = "nokit__nand2_1";
    setup.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A", "B"};
    CellSetup driver = inverter_setup();
    driver.netlist = "driver.spice";
    std::string text = render_deck("capacitance_drive.sp", drive_deck_values(setup, driver, nand_cell(), Thresholds{}, 1e-12));

    // Count the lines that begin with a word
    auto lines_starting = [&](const std::string& word) {
        std::istringstream lines(text);
        std::string line;
        int count = 0;
        while (std::getline(lines, line))
            if (line.rfind(word, 0) == 0)
                ++count;
        return count;
    };
    EXPECT_EQ(lines_starting(".include \"cell.spice\""), 1);
    EXPECT_EQ(lines_starting(".include \"driver.spice\""), 1);
    EXPECT_EQ(lines_starting("xa_pin_"), 3);
    EXPECT_EQ(lines_starting("xb_fall_"), 3);

    // Each stage drives the pin, or a capacitor of its edge's written value
    EXPECT_NE(text.find("xa_pin_3 a_pin_in vgnd vnb vpb vpwr a_pin_out sky130_fd_sc_hd__clkinv_2\n"), std::string::npos);
    EXPECT_NE(text.find("ca_rise a_rise_out 0 2.5e-15\n"), std::string::npos);
    EXPECT_NE(text.find("ca_fall a_fall_out 0 2e-15\n"), std::string::npos);
    EXPECT_NE(text.find("cb_rise b_rise_out 0 2.6e-15\n"), std::string::npos);
    EXPECT_NE(text.find("cb_fall b_fall_out 0 2.2e-15\n"), std::string::npos);

    // The cell's pin sits on the stage, its other input high, and its output loads a second instance
    EXPECT_NE(text.find("xcell_a a_pin_out high vgnd vnb vpb vpwr a_cell_y nokit__nand2_1\n"), std::string::npos);
    EXPECT_NE(text.find("xload_a a_cell_y high vgnd vnb vpb vpwr a_load_y nokit__nand2_1\n"), std::string::npos);
    EXPECT_NE(text.find("xcell_b high b_pin_out vgnd vnb vpb vpwr b_cell_y nokit__nand2_1\n"), std::string::npos);
    EXPECT_NE(text.find("xload_b high b_cell_y vgnd vnb vpb vpwr b_load_y nokit__nand2_1\n"), std::string::npos);

    // The pin's falling edge is timed against the fall capacitor, its rising edge against the rise one
    EXPECT_NE(text.find("meas tran a_capacitor_fall trig v(a_fall_in) val=0.9 rise=1 targ v(a_fall_out) val=0.9 fall=1\n"),
              std::string::npos);
    EXPECT_NE(text.find("meas tran b_capacitor_rise trig v(b_rise_in) val=0.9 fall=1 targ v(b_rise_out) val=0.9 rise=1\n"),
              std::string::npos);
    for (const auto& key : drive_keys(nand_cell()))
        EXPECT_NE(text.find(" " + key + "=$&" + key), std::string::npos) << key;
    std::cout << "two inputs, three chains each, the fall capacitor on the falling edge and the rise one on the rising\n";

    // One netlist holding both cells is included once
    driver.netlist = setup.netlist;
    text = render_deck("capacitance_drive.sp", drive_deck_values(setup, driver, nand_cell(), Thresholds{}, 1e-12));
    EXPECT_EQ(lines_starting(".include \"cell.spice\""), 1);
}

TEST(PinsDeck, MissingPortFails) {
    CellSetup setup = inverter_setup();
    setup.cell = "nokit__nand2_1";
    setup.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    expect_error([&] { drive_deck_values(setup, inverter_setup(), nand_cell(), Thresholds{}, 1e-12); },
                 {"cell.spice", ".subckt nokit__nand2_1 has no port B"});
}
