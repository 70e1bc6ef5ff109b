// Checks that run ngspice

#include "characterize/arc.hpp"
#include "characterize/capacitance.hpp"
#include "characterize/context.hpp"
#include "characterize/refine.hpp"
#include "characterize/tables.hpp"
#include "characterize/truth.hpp"
#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include "hand_truth.hpp"
#include "inverter_arc.hpp"
#include "table_corner.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <gtest/gtest.h>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const char* cell = "sky130_fd_sc_hd__clkinv_2";



}  // namespace

TEST(Simulation, HeaderAgreesWithLibStatement) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    std::string netlist = netlist_of(cell);

    // Write the .lib statement form of the header
    fs::create_directories("build/runs/test/header");
    std::string lib_header = "build/runs/test/header/lib_statement.spice";
    std::ofstream(lib_header) << ".lib " << kit.combined_library() << " " << corner.process << "\n" << corner_lines(corner);

    ArcSpec arc = inverter_arc();
    ArcValues expected{30e-12, 30e-12, 40e-12, 40e-12};
    ArcPoint point = plan_point(50e-12, 5e-15, expected, first_step_divisor);
    std::vector<ArcValues> results;
    for (const std::string& header : {std::string(""), lib_header}) {
        CellSetup setup = make_setup(kit, corner, cell, netlist, header, header.empty() ? "test_include" : "test_lib", 1);
        ArcSimulator simulator(setup, arc, Thresholds{});
        results.push_back(simulator.run({point}).front());
    }

    // Compare both edges to 0.1%
    std::cout << "direct includes: fall " << results[0].cell_fall * 1e12 << " ps, rise " << results[0].cell_rise * 1e12 << " ps\n";
    std::cout << ".lib statement:  fall " << results[1].cell_fall * 1e12 << " ps, rise " << results[1].cell_rise * 1e12 << " ps\n";
    EXPECT_NEAR(results[0].cell_fall, results[1].cell_fall, 1e-3 * results[1].cell_fall);
    EXPECT_NEAR(results[0].cell_rise, results[1].cell_rise, 1e-3 * results[1].cell_rise);
    EXPECT_NEAR(results[0].fall_transition, results[1].fall_transition, 1e-3 * results[1].fall_transition);
    EXPECT_NEAR(results[0].rise_transition, results[1].rise_transition, 1e-3 * results[1].rise_transition);
}

TEST(Simulation, StraightWaveformDrivesLikeTheRamp) {
    // Lay out straight edges on unevenly spaced shares, so that a time or
    // level taken from the wrong place in the deck bends the edge
    auto straight = [](const std::vector<double>& slews) {
        WaveformEdge edge;
        edge.slews = slews;
        edge.shares = {0, 0.1, 0.5, 0.6, 1};
        for (double slew : slews) {
            std::vector<double> row;
            for (double share : edge.shares)
                row.push_back(share * slew / 0.6);
            edge.times.push_back(row);
        }
        return edge;
    };
    auto waveform = std::make_shared<DriverWaveform>();
    waveform->name = "straight";
    waveform->rise = straight({50e-12, 200e-12});
    waveform->fall = straight({50e-12, 200e-12});

    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    ArcValues expected{30e-12, 30e-12, 60e-12, 60e-12};
    std::vector<ArcPoint> points{plan_point(120e-12, 5e-15, expected, first_step_divisor),
                                 plan_point(300e-12, 20e-15, expected, first_step_divisor)};
    std::vector<std::vector<ArcValues>> results;
    for (bool measured : {false, true}) {
        CellSetup setup = make_setup(kit, corner, cell, netlist_of(cell), "", measured ? "test_straight" : "test_ramp", 1);
        if (measured)
            setup.waveform = waveform;
        ArcSimulator simulator(setup, inverter_arc(), Thresholds{});
        results.push_back(simulator.run(points));
    }

    // Compare every value of both points to 0.1%
    for (std::size_t k = 0; k < points.size(); ++k) {
        const ArcValues& ramp = results[0][k];
        const ArcValues& drawn = results[1][k];
        std::cout << "slew " << points[k].slew * 1e12 << " ps: ramp fall " << ramp.cell_fall * 1e12 << " ps rise "
                  << ramp.cell_rise * 1e12 << " ps, straight waveform fall " << drawn.cell_fall * 1e12 << " ps rise "
                  << drawn.cell_rise * 1e12 << " ps\n";
        EXPECT_NEAR(drawn.cell_fall, ramp.cell_fall, 1e-3 * ramp.cell_fall);
        EXPECT_NEAR(drawn.cell_rise, ramp.cell_rise, 1e-3 * ramp.cell_rise);
        EXPECT_NEAR(drawn.fall_transition, ramp.fall_transition, 1e-3 * ramp.fall_transition);
        EXPECT_NEAR(drawn.rise_transition, ramp.rise_transition, 1e-3 * ramp.rise_transition);
    }
}

TEST(Simulation, IntegratedAcCapacitanceMatchesCharge) {
    // Take an inverter and a two-stage buffer, whose input sees the first
    // stage only
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    ArcSpec buffer_arc = inverter_arc();
    buffer_arc.output = "X";
    buffer_arc.timing_sense = "positive_unate";
    buffer_arc.states.front().positive = true;
    Thresholds thresholds;
    for (const auto& [name, arc] : std::vector<std::pair<std::string, ArcSpec>>{{cell, inverter_arc()},
                                                                              {"sky130_fd_sc_hd__clkbuf_4", buffer_arc}}) {
        std::cout << name << "\n";
        CellSetup setup = make_setup(kit, corner, name, netlist_of(name), "", "test_capacitance", 1);

        // Plant an earlier run's ramp charges, ten times too large
        RunFolder folder(setup.command, corner.name, name, 0);
        std::ofstream(folder.file("ramp.txt"))
            << "point 0 charge_rise=-1e-13 charge_fall=1e-13 charge_whole_rise=-1e-13 charge_whole_fall=1e-13\n";
        std::ofstream(folder.file("stale.sp")) << "* earlier deck\n";

        CapacitanceCheck check = check_capacitance(setup, arc, thresholds);

        // Check that the folder holds this run's files and one ramp line
        std::set<std::string> names;
        for (const auto& entry : fs::directory_iterator(folder.path()))
            names.insert(entry.path().filename().string());
        std::string ramp = read_text(folder.file("ramp.txt"));
        std::cout << "after the AC run:";
        for (const auto& file : names)
            std::cout << " " << file;
        std::cout << "\nramp.txt: " << ramp;
        EXPECT_EQ(names, (std::set<std::string>{".spiceinit", "capacitance_ac_A.sp", "capacitance_ac_A.log",
                                                "results.txt", "ramp.txt"}));
        EXPECT_EQ(std::count(ramp.begin(), ramp.end(), '\n'), 1) << ramp;
        EXPECT_DOUBLE_EQ(-read_ramp_charges(ramp, "ramp.txt").rise / (corner.vdd / 2), check.slow_ramp_rise);
        EXPECT_TRUE(fs::exists(setup.header));

        PinCapacitance edge = measure_capacitance(setup, arc, thresholds, 1e-9);
        std::cout << "up to 50%: integrated AC rise " << check.integrated_ac_rise * 1e15 << " fF, fall "
                  << check.integrated_ac_fall * 1e15 << " fF; slow ramp rise " << check.slow_ramp_rise * 1e15
                  << " fF, fall " << check.slow_ramp_fall * 1e15 << " fF; 100 ps edge rise " << edge.rise * 1e15
                  << " fF, fall " << edge.fall * 1e15 << " fF\n";
        std::cout << "whole edge: integrated AC " << check.integrated_ac_whole * 1e15 << " fF; slow ramp rise "
                  << check.slow_ramp_whole_rise * 1e15 << " fF, fall " << check.slow_ramp_whole_fall * 1e15
                  << " fF; 100 ps edge rise " << edge.whole_rise * 1e15 << " fF, fall " << edge.whole_fall * 1e15
                  << " fF\n";
        auto apart = [](double value, double reference) { return (value / reference - 1) * 100; };
        std::cout << "100 ps edge against the AC integral to 50%: rise " << apart(edge.rise, check.integrated_ac_rise)
                  << "%, fall " << apart(edge.fall, check.integrated_ac_fall) << "%; against the slow ramp to 50%: rise "
                  << apart(edge.rise, check.slow_ramp_rise) << "%, fall " << apart(edge.fall, check.slow_ramp_fall)
                  << "%; delay-effective over whole edge: rise " << edge.rise / edge.whole_rise << ", fall "
                  << edge.fall / edge.whole_fall << "\n";

        // Hold the integral to the slow ramp, to 5%, up to 50% and over the whole edge
        EXPECT_NEAR(check.integrated_ac_rise, check.slow_ramp_rise, 0.05 * check.slow_ramp_rise) << name;
        EXPECT_NEAR(check.integrated_ac_fall, check.slow_ramp_fall, 0.05 * check.slow_ramp_fall) << name;
        EXPECT_NEAR(check.integrated_ac_whole, check.slow_ramp_whole_rise, 0.05 * check.slow_ramp_whole_rise) << name;
        EXPECT_NEAR(check.integrated_ac_whole, check.slow_ramp_whole_fall, 0.05 * check.slow_ramp_whole_fall) << name;

        // Hold the 100 ps falling edge to the integral up to 50% to 5%, and
        // both whole edges to the whole integral. The rising edge is only
        // reported. A rising input passes the switching point before 50%, and
        // at 100 ps the output has not yet swung there, so the edge draws
        // about a fifth less Miller charge than the DC sweep. The drive check
        // holds that figure instead.
        EXPECT_NEAR(edge.fall, check.integrated_ac_fall, 0.05 * check.integrated_ac_fall) << name;
        EXPECT_NEAR(edge.whole_rise, check.integrated_ac_whole, 0.05 * check.integrated_ac_whole) << name;
        EXPECT_NEAR(edge.whole_fall, check.integrated_ac_whole, 0.05 * check.integrated_ac_whole) << name;

        // Rerun the same deck at a tenth of its step in another worker's folder
        auto values = capacitance_deck_values(setup, arc, thresholds, 1e-9);
        values["step"] = spice_number(std::stod(values["step"]) / 10);
        RunFolder fine_folder(setup.command, corner.name, name, 1);
        std::string fine_deck = fine_folder.write_deck("capacitance_fine.sp", render_deck("capacitance.sp", values));
        run_ngspice(fine_folder, "capacitance_fine.sp");
        auto lines = parse_results(read_text(fine_folder.file("results.txt")), fine_deck,
                                   {"charge_rise_threshold", "charge_rise", "charge_fall_threshold", "charge_fall",
                                    "output_first", "output_second"},
                                   1);
        PinCapacitance fine = edge_capacitance(lines.front(), corner.vdd, thresholds, arc.states.front().positive, fine_deck);
        std::cout << "at a tenth of the step: delay-effective rise " << fine.rise * 1e15 << " fF, fall "
                  << fine.fall * 1e15 << " fF, fall over rise " << fine.fall / fine.rise << "; whole edge rise "
                  << fine.whole_rise * 1e15 << " fF, fall " << fine.whole_fall * 1e15 << " fF, apart by "
                  << std::fabs(fine.whole_rise - fine.whole_fall) / fine.whole_rise * 100 << "%\n";

        // Hold each figure to its finer run, to 0.5%
        EXPECT_NEAR(edge.rise, fine.rise, 0.005 * fine.rise) << name;
        EXPECT_NEAR(edge.fall, fine.fall, 0.005 * fine.fall) << name;
        EXPECT_NEAR(edge.whole_rise, fine.whole_rise, 0.005 * fine.whole_rise) << name;
        EXPECT_NEAR(edge.whole_fall, fine.whole_fall, 0.005 * fine.whole_fall) << name;

        // Whole-edge charge depends only on the pins' end voltages, so rise
        // and fall agree there and a swap cannot be seen. Up to 50% a falling
        // input has not reached the switching point, so it must draw at least
        // a tenth less than a rising one.
        EXPECT_LT(fine.fall, 0.9 * fine.rise) << name;
    }
}

TEST(Simulation, TruthTablesMatchHandWrittenOnes) {
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v20");
    for (const std::string name : {"clkinv_2", "clkinv_8", "clkbuf_4", "clkdlybuf4s25_1", "inv_6", "nand2_4"}) {
        std::string full = kit.full_cell_name(name);
        CellSetup setup = make_setup(kit, corner, full, netlist_of(full), "", "test_truth", 1);
        TruthTable simulated = simulate_truth_table(setup);
        TruthTable hand = read_hand_table(name);
        std::cout << name << ": " << liberty_function(simulated, 0) << "\n";
        EXPECT_EQ(simulated.inputs, hand.inputs) << name;
        EXPECT_EQ(simulated.outputs, hand.outputs) << name;
        EXPECT_EQ(simulated.levels, hand.levels) << name;
    }
}

TEST(Simulation, ReferenceStepAgreesWithAMuchFinerOne) {
    // Take the corners where the production step errs most: small slew and
    // large load at 1.8 V, large slew and large load at 0.9 V
    Kit kit(Kit::default_root());
    struct Case {
        std::string corner;
        double slew, load;
    };
    for (const Case& item : {Case{"tt_025C_1v80", 10e-12, 395.5e-15}, Case{"tt_025C_0v90", 1500e-12, 395.5e-15}}) {
        Corner corner = table_corner(item.corner);
        CellSetup setup = make_setup(kit, corner, cell, netlist_of(cell), "", "test_reference", 1);
        ArcSimulator simulator(setup, inverter_arc(), Thresholds{});

        // Plan from a first run with a long window
        ArcPoint first{item.slew, item.load, 10e-12, 400e-9};
        ArcValues expected = simulator.run({first}).front();
        ArcPoint production = plan_point(item.slew, item.load, expected, first_step_divisor);
        ArcPoint reference = production, finer = production;
        reference.step /= reference_step_ratio;
        finer.step /= 10 * reference_step_ratio;
        auto values = simulator.run({production, reference, finer});

        // Compare each run with the one ten times finer
        auto worst = [](const ArcValues& simulated, const ArcValues& interpolated) {
            auto shares = value_shares(simulated, interpolated);
            return *std::max_element(shares.begin(), shares.end());
        };
        double production_share = worst(values[1], values[0]);
        double finer_share = worst(values[2], values[0]);
        double reference_share = worst(values[2], values[1]);
        std::cout << item.corner << ", slew " << item.slew * 1e12 << " ps, load " << item.load * 1e15 << " fF: step "
                  << production.step * 1e12 << " ps, production against a tenth of it " << production_share
                  << ", against a hundredth " << finer_share << ", the tenth against the hundredth " << reference_share
                  << "\n";

        // Hold the reference's verdict to the finer run's, and its own error to a quarter of the limit
        EXPECT_NEAR(production_share, finer_share, 0.01) << item.corner;
        EXPECT_LE(reference_share, 0.25 * simulator_limit) << item.corner;
    }
}

TEST(Simulation, UnsettledPointFailsWithItsOwnMessage) {
    // A 1 ps window doubled three times cannot hold a 395 fF edge
    Kit kit(Kit::default_root());
    Corner corner = table_corner("tt_025C_1v80");
    CellSetup setup = make_setup(kit, corner, cell, netlist_of(cell), "", "test_unsettled", 1);
    ArcSimulator simulator(setup, inverter_arc(), Thresholds{});
    ArcPoint short_window{10e-12, 395.5e-15, 0.5e-12, 1e-12};
    try {
        simulator.run({ArcPoint{10e-12, 0.5e-15, 0.5e-12, 200e-12}, short_window});
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        std::cout << message << "\n";
        EXPECT_NE(message.find("point 1 (slew 10 ps, load 395.5 fF) did not settle within 1%"), std::string::npos);
        EXPECT_EQ(message.find("measure"), std::string::npos);
    }
}
