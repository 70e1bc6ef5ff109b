// Ring case

#include "characterize/context.hpp"
#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "ring/library_figures.hpp"
#include "ring/opened.hpp"
#include "ring/ring.hpp"
#include "ring/split.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <iostream>
#include <string>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const char* cell = "sky130_fd_sc_hd__clkinv_2";
constexpr int stages = 11;
constexpr double bound_pct = 10;

void print(const std::string& line) { std::cout << line << std::endl; }

// Run the ring and its opened ring at one corner, split one stage and check both edges
void run_case(const std::string& corner_name) {
    std::string library_path = fmt::format("build/lib/jetrim_{}.lib", corner_name);
    ASSERT_TRUE(fs::is_regular_file(library_path)) << "library " << library_path << " not found, make libs builds it";
    std::string netlist = fmt::format("build/extracted/{}.spice", cell);
    ASSERT_TRUE(fs::is_regular_file(netlist)) << "netlist " << netlist << " not found, make extract builds it";

    // Read the library's thresholds, waveform and pin capacitance
    liberty::Group library = liberty::read_file(library_path);
    Thresholds thresholds = library_thresholds(library, library_path);
    DriverWaveform waveform = read_driver_waveform(library, cell, library_path);
    EdgePair capacitance = read_pin_capacitance(library, cell, "A", library_path);
    print(fmt::format("{}: {} read, driver waveform {} with {} rising and {} falling rows, A rise_capacitance "
                      "{:.4f} fF, fall_capacitance {:.4f} fF",
                      corner_name, library_path, waveform.name, waveform.rise.slews.size(),
                      waveform.fall.slews.size(), capacitance.rise * 1e15, capacitance.fall * 1e15));

    // Simulate the ring
    CornerRequest request;
    request.name = corner_name;
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    Kit kit(Kit::default_root());
    CellSetup setup = make_setup(kit, corner, cell, netlist, "", "ring_case", 1);
    RingOptions ring_options;
    ring_options.stages = stages;
    RingResult ring = simulate_ring(setup, thresholds, ring_options);
    double stage_sum = 0;
    for (int k = 1; k <= stages; ++k) {
        const StageTiming& stage = ring.stages[static_cast<std::size_t>(k - 1)];
        stage_sum += k % 2 ? stage.fall_delay : stage.rise_delay;
    }
    print(fmt::format("{}: ngspice ring of {} in {} runs to {:.4g} ns at a step of {:.4g} ps, period {:.2f} ps over "
                      "cycles {} to {}, half-period from a rising edge at n0 {:.2f} ps, from a falling edge "
                      "{:.2f} ps",
                      corner_name, stages, ring.runs, ring.run.stop * 1e9, ring.run.step * 1e12,
                      ring.half.period * 1e12, ring_options.first_cycle, ring_options.last_cycle,
                      ring.half.rising_half * 1e12, ring.half.falling_half * 1e12));
    print(fmt::format("{}: the stage delays along the half from a rising edge sum to {:.2f} ps", corner_name,
                      stage_sum * 1e12));

    // Time the opened ring
    OpenedRingOptions opened_options;
    opened_options.stages = stages;
    RunFolder sta_folder("ring_case", corner.name, cell, 2);
    OpenedRing opened = time_opened_ring(sta_folder, library_path, cell, "A", "Y", opened_options);
    EdgeErrors errors{signed_percent(opened.rising_start, ring.half.rising_half),
                      signed_percent(opened.falling_start, ring.half.falling_half)};
    print(fmt::format("{}: OpenSTA input transition rise {:.2f} ps, fall {:.2f} ps after {} iterations (mismatch "
                      "{:.3f}% and {:.3f}%)",
                      corner_name, opened.input_transition.rise * 1e12, opened.input_transition.fall * 1e12,
                      opened.iterations, opened.mismatch_pct.rise, opened.mismatch_pct.fall));
    const StageTiming& last = ring.stages.back();
    print(fmt::format("{}: ngspice slews at n0 rise {:.2f} ps, fall {:.2f} ps, so OpenSTA's transitions there are "
                      "{:+.2f}% and {:+.2f}% off",
                      corner_name, last.rise_slew * 1e12, last.fall_slew * 1e12,
                      signed_percent(opened.input_transition.rise, last.rise_slew),
                      signed_percent(opened.input_transition.fall, last.fall_slew)));
    print(fmt::format("{}: OpenSTA path from a rising start {:.2f} ps, error {:+.2f}%; from a falling start {:.2f} "
                      "ps, error {:+.2f}%",
                      corner_name, opened.rising_start * 1e12, errors.rising_start, opened.falling_start * 1e12,
                      errors.falling_start));

    // Split the middle stage
    int middle = (stages + 1) / 2;
    const StageTiming& before = ring.stages[static_cast<std::size_t>(middle - 2)];
    const StageTiming& stage = ring.stages[static_cast<std::size_t>(middle - 1)];
    SplitInput split_input;
    split_input.input_slew = {before.rise_slew, before.fall_slew};
    split_input.capacitance = capacitance;
    split_input.waveform = waveform;
    split_input.hold = ring.half.period;
    split_input.step = ring.run.step;
    StageSplit split = split_stage(setup, thresholds, split_input, 1);
    ErrorSplit parts = split_error(split, opened.stages[static_cast<std::size_t>(middle - 1)],
                                   {stage.rise_delay, stage.fall_delay});
    print(fmt::format("{}: stage {} in the ring: rise {:.2f} ps, fall {:.2f} ps, input slews rise {:.2f} ps, fall "
                      "{:.2f} ps",
                      corner_name, middle, stage.rise_delay * 1e12, stage.fall_delay * 1e12,
                      split_input.input_slew.rise * 1e12, split_input.input_slew.fall * 1e12));
    print(fmt::format("{}: stage {} alone: real rise {:.2f} ps, fall {:.2f} ps (input slews {:.2f} ps and {:.2f} "
                      "ps); driver waveform rise {:.2f} ps, fall {:.2f} ps (input slews {:.2f} ps and {:.2f} ps); "
                      "written capacitance rise {:.2f} ps, fall {:.2f} ps",
                      corner_name, middle, split.real.rise * 1e12, split.real.fall * 1e12,
                      split.real_input_slew.rise * 1e12, split.real_input_slew.fall * 1e12,
                      split.waveform.rise * 1e12, split.waveform.fall * 1e12, split.waveform_input_slew.rise * 1e12,
                      split.waveform_input_slew.fall * 1e12, split.capacitance.rise * 1e12,
                      split.capacitance.fall * 1e12));
    const EdgePair& sta_stage = opened.stages[static_cast<std::size_t>(middle - 1)];
    print(fmt::format("{}: stage {} in OpenSTA: rise {:.2f} ps, fall {:.2f} ps", corner_name, middle,
                      sta_stage.rise * 1e12, sta_stage.fall * 1e12));
    for (const auto& [edge, total, shape, load, table] :
         {std::tuple{"rise", parts.stage.rise, parts.waveform.rise, parts.capacitance.rise, parts.table.rise},
          std::tuple{"fall", parts.stage.fall, parts.waveform.fall, parts.capacitance.fall, parts.table.fall}})
        print(fmt::format("{}: stage {} {} error {:+.2f}% = driver waveform {:+.2f}% + pin capacitance {:+.2f}% + "
                          "table interpolation and slew {:+.2f}%",
                          corner_name, middle, edge, total, shape, load, table));

    // Hold both edges to the bound
    WorseEdge worse = worse_edge(errors);
    print(fmt::format("{}: worse edge the {} start, {:+.2f}% against a bound of {}%", corner_name, worse.start,
                      worse.error, bound_pct));
    EXPECT_LE(std::fabs(errors.rising_start), bound_pct) << corner_name << ": path from a rising start";
    EXPECT_LE(std::fabs(errors.falling_start), bound_pct) << corner_name << ": path from a falling start";
}

// Fail with the one line of a failed run
void checked_case(const std::string& corner_name) {
    try {
        run_case(corner_name);
    } catch (const Error& error) {
        ADD_FAILURE() << error.what();
    }
}

}  // namespace

TEST(RingCase, OpenedRingWithinTenPercentAt_tt_025C_1v80) { checked_case("tt_025C_1v80"); }

TEST(RingCase, OpenedRingWithinTenPercentAt_tt_025C_1v20) { checked_case("tt_025C_1v20"); }

TEST(RingCase, OpenedRingWithinTenPercentAt_tt_025C_1v50) { checked_case("tt_025C_1v50"); }

TEST(RingCase, OpenedRingWithinTenPercentAt_tt_025C_0v90) { checked_case("tt_025C_0v90"); }

TEST(RingCase, OpenedRingWithinTenPercentAt_ss_100C_1v20) { checked_case("ss_100C_1v20"); }

TEST(RingCase, OpenedRingWithinTenPercentAt_tt_150C_1v80) { checked_case("tt_150C_1v80"); }

TEST(RingCase, OpenedRingWithinTenPercentAt_tt_025C_1v20_vpb1v50) { checked_case("tt_025C_1v20_vpb1v50"); }
