// Playback subcircuit in ngspice

#include "fit/device.hpp"
#include "fit/model.hpp"
#include "fit/sweep.hpp"
#include "fit/writer.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fmt/format.h>
#include <fstream>
#include <iostream>
#include <vector>

using namespace jetrim;

namespace {

const std::vector<double> gate_levels = {-0.2, 0.3, 0.7, 1.2, 1.8};
const double drain_low = -0.3;
const double drain_high = 1.8;
const double drain_step = 0.05;

// A written record at tt_025C_1v80 with the given constants
FitRecord known_record(const Device& device, double v_t, double alpha, double k_s, double v_d0, double lambda,
                       double grading, double slope, double k_r) {
    FitRecord record;
    record.corner = {"tt_025C_1v80", "tt", 1.8, 25, 0};
    record.device = device.name;
    record.width = device.width;
    record.length = device.length;
    record.written = true;
    AlphaPower& m = record.model;
    m.vdd = 1.8;
    m.thermal = thermal_voltage(25);
    m.v_t = v_t;
    m.alpha = alpha;
    m.k_s = k_s;
    m.v_d0 = v_d0;
    m.lambda = lambda;
    m.grading = grading;
    m.slope = slope;
    m.k_r = k_r;
    return record;
}

std::string number(double value) { return fmt::format("{:.10g}", value); }

// A deck that sweeps the drain of the playback device at each gate level, in
// the device's own sense, and writes the device's own current
std::string playback_deck(const Device& device, double vdd) {
    int polarity = device.polarity;
    std::string text = fmt::format("* Playback check of {}\n", device.name);
    text += ".include \"subcircuit.sp\"\n";
    text += fmt::format("xdevice d g s b {}\n", playback_name(device.name));
    text += fmt::format("vsource s 0 {}\n", number(polarity > 0 ? 0 : vdd));
    text += fmt::format("vbulk b 0 {}\n", number(polarity > 0 ? 0 : vdd));
    text += "vgs g s 0\nvds d s 0\n";
    text += ".control\nset wr_singlescale\nset wr_vecnames\nset appendwrite\n";
    for (std::size_t j = 0; j < gate_levels.size(); ++j) {
        text += fmt::format("echo \"jetrim point {}\"\n", j);
        text += fmt::format("alter vgs dc = {}\n", number(polarity * gate_levels[j]));
        text += fmt::format("dc vds {} {} {}\n", number(polarity * drain_low), number(polarity * drain_high),
                            number(polarity * drain_step));
        text += fmt::format("let current = {} * i(vds)\n", number(-polarity));
        text += "wrdata playback.txt current\ndestroy all\n";
    }
    text += "quit\n.endc\n.end\n";
    return text;
}

// Sweep the playback subcircuit and compare every point with the model
void check_playback(const FitRecord& record, const Device& device) {
    RunFolder folder("fittests", record.corner.name, device.name, 0);
    folder.write_deck("playback_check.sp", playback_deck(device, record.corner.vdd));
    std::ofstream(folder.file("subcircuit.sp")) << playback_subcircuit(record, device.polarity);
    double seconds = run_ngspice(folder, "playback_check.sp");

    std::vector<Curve> curves = parse_wrdata(read_text(folder.file("playback.txt")), folder.file("playback.txt"),
                                             device.polarity);
    ASSERT_EQ(curves.size(), gate_levels.size());
    int compared = 0, reverse = 0, below_threshold = 0;
    double worst = 0;
    for (std::size_t j = 0; j < curves.size(); ++j) {
        const Curve& curve = curves[j];
        int expected_points = static_cast<int>(std::lround((drain_high - drain_low) / drain_step)) + 1;
        ASSERT_EQ(static_cast<int>(curve.voltage.size()), expected_points) << "V_GS " << gate_levels[j];
        for (std::size_t k = 0; k < curve.voltage.size(); ++k) {
            double v_gs = gate_levels[j], v_ds = curve.voltage[k];
            double expected = record.model.current(v_gs, v_ds);
            double difference = std::fabs(curve.current[k] - expected);
            EXPECT_TRUE(difference <= std::max(1e-6 * std::fabs(expected), 1e-15))
                << device.name << " at V_GS " << v_gs << " V, V_DS " << v_ds << " V: ngspice " << curve.current[k]
                << " A, model " << expected << " A";
            if (std::fabs(expected) > 1e-15)
                worst = std::max(worst, difference / std::fabs(expected));
            ++compared;
            reverse += v_ds < -1e-9 ? 1 : 0;
            below_threshold += v_gs < record.model.v_t ? 1 : 0;
        }
    }
    EXPECT_GT(reverse, 0);
    EXPECT_GT(below_threshold, 0);
    std::cout << fmt::format("{}: {} points in {:.2f} s ({} with V_DS < 0, {} below V_T), worst relative "
                             "difference {:.3g}\n",
                             device.name, compared, seconds, reverse, below_threshold, worst);
}

}  // namespace

TEST(FitPlayback, NmosSubcircuitCarriesTheModelsCurrent) {
    SCOPED_TRACE("ngspice through the NMOS playback subcircuit gives AlphaPower::current at every point");
    const Device& device = find_device("nfet_01v8");
    check_playback(known_record(device, 0.45, 1.3, 1.4e-4, 0.6, 0.2, 0.8, 1.4, 1.1e-4), device);
}

TEST(FitPlayback, PmosSubcircuitCarriesTheModelsCurrent) {
    SCOPED_TRACE("ngspice through the PMOS playback subcircuit gives AlphaPower::current at every point");
    const Device& device = find_device("pfet_01v8_hvt");
    check_playback(known_record(device, 0.62, 1.5, 6e-5, 0.8, 0.3, 1.1, 1.6, 5e-5), device);
}
