// Drive check against ngspice

#include "characterize/capacitance.hpp"
#include "characterize/context.hpp"
#include "characterize/pins.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "kit/text.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "liberty/writer.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include "inverter_arc.hpp"
#include "table_corner.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <iostream>
#include <regex>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const char* driver_cell = "sky130_fd_sc_hd__clkinv_2";



// Write a library of one inverter with the given capacitances in the kit's
// style. Its one arc holds placeholder tables, which the drive check never reads.
std::string write_inverter_library(const Kit& kit, const Corner& corner, const std::string& cell, double rise,
                                   double fall) {
    liberty::HeaderStyle style = liberty::read_style(liberty::read_header(kit.shipped_liberty("tt_025C_1v80")));
    liberty::OperatingPoint point;
    point.name = corner.name;
    point.process_name = corner.process;
    point.voltage = corner.vdd;
    point.temperature = corner.temp;
    point.vpb = corner.vdd;

    liberty::Arc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    Table table{{0.01, 1.5}, {0.0005, 0.1}, {{0.01, 0.2}, {0.3, 0.5}}};
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = table;
    liberty::Cell written;
    written.name = cell;
    written.area = 1;
    written.inputs.push_back({"A", (rise + fall) / 2 * 1e12, rise * 1e12, fall * 1e12, 1.5});
    written.outputs.push_back({"Y", "(!A)", 0.1, 1.5, {arc}});

    std::string path = fmt::format("build/runs/test_pins/{}/{}.lib", corner.name, cell);
    liberty::write_file(path, liberty::write_library("jetrim_" + corner.name, style, point, {written}));
    return path;
}

// Write a copy of a library with each pin's rise and fall capacitance changed
std::string write_changed_copy(const std::string& path, const std::string& name, double rise_scale, double fall_scale,
                               bool swap) {
    std::string text = read_text(path);
    std::smatch rise, fall;
    static const std::regex rise_line(R"(rise_capacitance : ([0-9.eE+-]+);)");
    static const std::regex fall_line(R"(fall_capacitance : ([0-9.eE+-]+);)");
    EXPECT_TRUE(std::regex_search(text, rise, rise_line)) << path;
    EXPECT_TRUE(std::regex_search(text, fall, fall_line)) << path;
    double rise_value = std::stod(rise[1].str()) * rise_scale;
    double fall_value = std::stod(fall[1].str()) * fall_scale;
    if (swap)
        std::swap(rise_value, fall_value);
    text = std::regex_replace(text, rise_line, fmt::format("rise_capacitance : {:.10g};", rise_value));
    text = std::regex_replace(text, fall_line, fmt::format("fall_capacitance : {:.10g};", fall_value));
    std::string copy = fs::path(path).replace_filename(name).string();
    liberty::write_file(copy, text);
    return copy;
}

// Run the drive check on every cell of a written library
std::vector<DriveResult> drive_library(const Kit& kit, const Corner& corner, const std::string& path) {
    liberty::Group library = liberty::read_file(path);
    std::vector<DriveResult> results;
    for (const auto& cell : read_written_cells(library, path)) {
        CellSetup setup = make_setup(kit, corner, cell.name, netlist_of(cell.name), "", "test_pins", 1);
        CellSetup driver = driver_setup(kit, setup, driver_cell, netlist_of(driver_cell));
        for (const auto& result : check_drive(setup, driver, cell, Thresholds{})) {
            std::cout << "  " << fs::path(path).filename().string() << " " << result.pin << " " << result.edge
                      << ": into the pin " << result.pin_delay * 1e12 << " ps, into " << result.capacitance * 1e15
                      << " fF " << result.capacitor_delay * 1e12 << " ps, " << result.error_pct << "%\n";
            results.push_back(result);
        }
    }
    return results;
}

}  // namespace

TEST(Simulation, DriveCheckCatchesAFactorOfTwoAndReportsASwap) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    for (const std::string cell : {"sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_8"}) {
        std::cout << cell << "\n";

        // Measure the delay-effective capacitance and write it
        CellSetup setup = make_setup(kit, corner, cell, netlist_of(cell), "", "test_pins", 1);
        PinCapacitance measured = measure_capacitance(setup, inverter_arc(), Thresholds{}, 1e-9);
        std::cout << "delay-effective rise " << measured.rise * 1e15 << " fF, fall " << measured.fall * 1e15 << " fF\n";
        std::string good = write_inverter_library(kit, corner, cell, measured.rise, measured.fall);

        // Write copies with both values doubled and with rise and fall swapped
        std::string doubled = write_changed_copy(good, "doubled.lib", 2, 2, false);
        std::string swapped = write_changed_copy(good, "swapped.lib", 1, 1, true);
        double good_error = worst_drive(drive_library(kit, corner, good)).error_pct;
        double doubled_error = worst_drive(drive_library(kit, corner, doubled)).error_pct;
        auto swapped_results = drive_library(kit, corner, swapped);
        double swapped_error = worst_drive(swapped_results).error_pct;
        std::cout << cell << ": worst error as measured " << good_error << "%, doubled " << doubled_error
                  << "%, swapped " << swapped_error << "%\n";

        // Hold the measured values to the bound, and a factor of 2 past it.
        // Both cells' delay-effective edges differ by a quarter or more, so a
        // swap must fail too.
        EXPECT_TRUE(within_drive_limit(good_error)) << cell;
        EXPECT_FALSE(within_drive_limit(doubled_error)) << cell;
        EXPECT_FALSE(within_drive_limit(swapped_error)) << cell;
    }
}

TEST(Simulation, DriveDeckAgreesWithATenthOfItsStep) {
    // Take clkinv_2, whose stage delays are the shortest of the six cells
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    CellSetup setup = make_setup(kit, corner, driver_cell, netlist_of(driver_cell), "", "test_pins_step", 1);
    CellSetup driver = driver_setup(kit, setup, driver_cell, netlist_of(driver_cell));
    WrittenCell cell{driver_cell, {{"A", 5.36e-15, 4.02e-15}}, {"Y"}, {{"Y", "(!A)"}}};

    // Run the deck at its step and at a tenth of it, each in its own folder
    std::vector<std::vector<DriveResult>> runs;
    for (int worker : {0, 1}) {
        double step = worker == 0 ? drive_step : drive_step / 10;
        RunFolder folder(setup.command, corner.name, setup.cell, worker);
        std::string deck = folder.write_deck("capacitance_drive.sp",
                                             render_deck("capacitance_drive.sp", drive_deck_values(setup, driver, cell, Thresholds{}, step)));
        run_ngspice(folder, "capacitance_drive.sp");
        auto lines = parse_results(read_text(folder.file("results.txt")), deck, drive_keys(cell), 1);
        runs.push_back(drive_results(lines.front(), cell, deck));
    }

    // Hold each delay to 0.2% and each error to a fifth of the bound
    for (std::size_t k = 0; k < runs[0].size(); ++k) {
        const DriveResult& production = runs[0][k];
        const DriveResult& fine = runs[1][k];
        std::cout << production.edge << ": into the pin " << production.pin_delay * 1e12 << " ps against "
                  << fine.pin_delay * 1e12 << " ps, into the capacitor " << production.capacitor_delay * 1e12
                  << " ps against " << fine.capacitor_delay * 1e12 << " ps, error " << production.error_pct
                  << "% against " << fine.error_pct << "%\n";
        EXPECT_NEAR(production.pin_delay, fine.pin_delay, 0.002 * fine.pin_delay);
        EXPECT_NEAR(production.capacitor_delay, fine.capacitor_delay, 0.002 * fine.capacitor_delay);
        EXPECT_NEAR(production.error_pct, fine.error_pct, 0.2 * drive_limit_pct);
    }
}
