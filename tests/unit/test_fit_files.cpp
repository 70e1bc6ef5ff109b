// Fit input and output files

#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "fit/sweep.hpp"
#include "fit/writer.hpp"
#include "kit/text.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string cases = "tests/cases/fit";
const std::string scratch = "build/test_fit";

const Device& nfet() { return find_device("nfet_01v8"); }

double relative(double value, double reference) { return std::fabs(value / reference - 1); }

// A written record and a left-out one whose reason holds a comma
std::vector<FitRecord> two_records() {
    FitRecord written;
    written.corner = {"tt_025C_1v80", "tt", 1.8, 25, 0};
    written.device = "nfet_01v8";
    written.width = 0.42;
    written.length = 0.15;
    written.written = true;
    AlphaPower& m = written.model;
    m.vdd = 1.8;
    m.thermal = thermal_voltage(25);
    m.v_t = 0.4512345678;
    m.alpha = 1.3123456789;
    m.k_s = 1.40123456789e-4;
    m.v_d0 = 0.6123456789;
    m.lambda = 0.2123456789;
    m.grading = 0.8123456789;
    m.slope = 1.4123456789;
    m.k_r = 1.1123456789e-4;
    written.i_d0 = 2.05e-4;
    written.v_t_cc = 0.179;
    written.window_vgs = 0.55;
    written.window_current = 2.05e-5;
    written.v_dr = 0.62;
    written.i_dr = 1.05e-4;
    written.sat_pct = 0.017;
    written.triode_pct = 0.035;
    written.reverse_pct = 0.5;

    FitRecord left_out = written;
    left_out.corner = {"tt_025C_0v90", "tt", 0.9, 25, 0};
    left_out.written = false;
    left_out.reason = "alpha of 2.9 lies outside 0.8 to 2.5, so the fit lies outside the model";
    left_out.v_t_cc.reset();
    left_out.sat_pct = 25.3;
    return {written, left_out};
}

}  // namespace

TEST(FitWrdata, TwoBlocksInTheDevicesSense) {
    SCOPED_TRACE("two blocks give two curves, a PMOS's voltages turned to its own sense");
    std::string text = " v-sweep         current        \n"
                       " 0.00000000e+00  1.0e-12 \n"
                       " 1.00000000e-02  2.0e-12 \n"
                       "\n"
                       " v-sweep         current        \n"
                       " 0.00000000e+00  3.0e-12 \n"
                       "-1.00000000e-02  4.0e-12 \n"
                       "-2.00000000e-02  5.0e-12 \n";
    std::vector<Curve> curves = parse_wrdata(text, "case.txt", 1);
    ASSERT_EQ(curves.size(), 2u);
    EXPECT_EQ(curves[0].voltage, (std::vector<double>{0, 0.01}));
    EXPECT_EQ(curves[0].current, (std::vector<double>{1e-12, 2e-12}));
    EXPECT_EQ(curves[1].voltage, (std::vector<double>{0, -0.01, -0.02}));
    EXPECT_EQ(curves[1].current, (std::vector<double>{3e-12, 4e-12, 5e-12}));

    // Negate the voltages of a PMOS but not its currents
    curves = parse_wrdata(text, "case.txt", -1);
    EXPECT_EQ(curves[1].voltage, (std::vector<double>{0, 0.01, 0.02}));
    EXPECT_EQ(curves[1].current, (std::vector<double>{3e-12, 4e-12, 5e-12}));
    std::cout << "two blocks of 2 and 3 points read\n";
}

TEST(FitWrdata, GarbledFilesFail) {
    SCOPED_TRACE("a garbled number, three columns, data before a header and an empty file each fail");
    const std::string header = " v-sweep current\n";
    expect_error([&] { parse_wrdata(header + " 0.0 1.0e-12\n 0.01 2.0e-12x\n", "garbled.txt", 1); },
                 {"garbled.txt:3:", "'2.0e-12x' is not a number"});
    expect_error([&] { parse_wrdata(header + " 0.0 1.0e-12\n 0.01 nan\n", "garbled.txt", 1); },
                 {"garbled.txt:3:", "'nan' is not a number"});
    expect_error([&] { parse_wrdata(header + " 0.0 1.0e-12 7\n", "three.txt", 1); },
                 {"three.txt:2:", "expected two columns, found 3"});
    expect_error([&] { parse_wrdata(" 0.0 1.0e-12\n" + header, "early.txt", 1); },
                 {"early.txt:1:", "data before the header line"});
    expect_error([&] { parse_wrdata("", "empty.txt", 1); }, {"empty.txt", "no sweep in the file"});
    expect_error([&] { parse_wrdata("\n  \n", "blank.txt", 1); }, {"blank.txt", "no sweep in the file"});
    std::cout << "garbled number, three columns, early data, empty and blank files fail\n";
}

TEST(FitSweepFiles, ReadsAGoodFolder) {
    SCOPED_TRACE("the sweeps_good case reads into every curve, the diode and reverse in forward sense");
    DeviceSweeps sweeps = read_sweeps(cases + "/sweeps_good", nfet(), 0.1);
    ASSERT_EQ(sweeps.transfer.voltage.size(), 11u);
    EXPECT_NEAR(sweeps.transfer.voltage[3], 0.03, 1e-12);
    EXPECT_DOUBLE_EQ(sweeps.transfer.current[3], 1.8e-5);
    EXPECT_DOUBLE_EQ(sweeps.transfer.current.back(), 2e-4);
    ASSERT_EQ(sweeps.output.size(), 9u);
    EXPECT_DOUBLE_EQ(sweeps.output[2].current[4], 1.2e-5);
    EXPECT_DOUBLE_EQ(sweeps.output[8].current[10], 9e-5);
    ASSERT_EQ(sweeps.levels.size(), 9u);
    for (std::size_t k = 0; k < sweeps.levels.size(); ++k)
        EXPECT_NEAR(sweeps.levels[k], 0.02 + 0.01 * k, 1e-12) << "level " << k;
    EXPECT_DOUBLE_EQ(sweeps.forward, 0.05);
    ASSERT_EQ(sweeps.diode.voltage.size(), 121u);
    EXPECT_NEAR(sweeps.diode.voltage.back(), 1.2, 1e-12);
    EXPECT_LT(sweeps.diode.current.back(), 0);
    ASSERT_EQ(sweeps.reverse.voltage.size(), 6u);
    EXPECT_NEAR(sweeps.reverse.voltage.back(), 0.05, 1e-12);
    EXPECT_DOUBLE_EQ(sweeps.reverse.current.back(), -5e-6);
    ASSERT_EQ(sweeps.knee_levels.size(), 17u);
    ASSERT_EQ(sweeps.knee_output.size(), 17u);
    EXPECT_NEAR(sweeps.knee_levels[3], 0.035, 1e-12);
    EXPECT_DOUBLE_EQ(sweeps.knees[3], 0.0523);
    EXPECT_EQ(sweeps.knee_output[3].voltage.size(), 10u);
    EXPECT_NEAR(sweeps.knee_output[3].voltage.back(), 0.0973, 1e-12);
    std::cout << "sweeps_good: 11 transfer points, 9 output curves, 17 knee sweeps, 121 diode and 6 reverse points\n";
}

TEST(FitSweepFiles, BrokenFoldersFail) {
    SCOPED_TRACE("a missing file, a short sweep, a level out of order, off its step or short of the supply, a "
                 "missing output or knee sweep, a knee sweep off its step, off its knee or past the supply, a missing "
                 "knee file, a garbled knee and a wrong polarity each fail");
    expect_error([&] { read_sweeps(cases + "/sweeps_missing_reverse", nfet(), 0.1); },
                 {"sweeps_missing_reverse/reverse.txt", "wrote no such file"});
    expect_error([&] { read_sweeps(cases + "/sweeps_none", nfet(), 0.1); },
                 {"sweeps_none/transfer.txt", "wrote no such file"});
    expect_error([&] { read_sweeps(cases + "/sweeps_short_transfer", nfet(), 0.1); },
                 {"sweeps_short_transfer/transfer.txt", "the transfer sweep holds 10 points, not 11"});
    expect_error([&] { read_sweeps(cases + "/sweeps_short_reverse", nfet(), 0.1); },
                 {"sweeps_short_reverse/reverse.txt", "the reverse sweep holds 5 points, not 6"});
    expect_error([&] { read_sweeps(cases + "/sweeps_level_order", nfet(), 0.1); },
                 {"sweeps_level_order/levels.txt:2:", "level 2 out of order"});
    expect_error([&] { read_sweeps(cases + "/sweeps_level_gap", nfet(), 0.1); },
                 {"sweeps_level_gap/levels.txt:4:", "level 3 lies at 0.05 V, not one step of 0.01 V above the last"});
    expect_error([&] { read_sweeps(cases + "/sweeps_level_short", nfet(), 0.1); },
                 {"sweeps_level_short/levels.txt", "the last level lies at 0.09 V, not at the supply of 0.1 V"});
    expect_error([&] { read_sweeps(cases + "/sweeps_output_short", nfet(), 0.1); },
                 {"sweeps_output_short/output.txt", "holds 8 sweeps, not 9"});
    expect_error([&] { read_sweeps(cases + "/sweeps_knee_short", nfet(), 0.1); },
                 {"sweeps_knee_short/knee.txt", "holds 16 sweeps, not 17"});
    expect_error([&] { read_sweeps(cases + "/sweeps_knee_gap", nfet(), 0.1); },
                 {"sweeps_knee_gap/levels.txt:13:", "knee sweep 3 lies at 0.04 V, not one half step of 0.005 V"});
    expect_error([&] { read_sweeps(cases + "/sweeps_knee_start", nfet(), 0.1); },
                 {"sweeps_knee_start/knee.txt", "point 0 of knee sweep 3 lies at 0.0533 V, not 0.0523 V"});
    expect_error([&] { read_sweeps(cases + "/sweeps_knee_past_supply", nfet(), 0.1); },
                 {"sweeps_knee_past_supply/levels.txt:11:", "knee sweep 1 starts at 0.1001 V, outside 0 to the supply"});
    expect_error([&] { read_sweeps(cases + "/sweeps_knee_missing", nfet(), 0.1); },
                 {"sweeps_knee_missing/knee.txt", "wrote no such file"});
    expect_error([&] { read_sweeps(cases + "/sweeps_knee_garbled", nfet(), 0.1); },
                 {"sweeps_knee_garbled/levels.txt:14", "0.05x3"});

    // Read at another supply, or as a PMOS whose voltages then run negative
    expect_error([&] { read_sweeps(cases + "/sweeps_good", nfet(), 0.2); },
                 {"sweeps_good/transfer.txt", "holds 11 points, not 21"});
    expect_error([&] { read_sweeps(cases + "/sweeps_good", find_device("pfet_01v8"), 0.1); },
                 {"sweeps_good/transfer.txt", "point 1 of the transfer sweep lies at -0.01 V"});
    std::cout << "missing file, missing folder, short transfer and reverse, levels out of order, off their step "
                 "and short of the supply, a missing output or knee sweep, knee sweeps off their step, off their knee "
                 "and past the supply, a missing knee file, a garbled knee, wrong supply and wrong polarity fail\n";
}

TEST(FitFile, RoundTrip) {
    SCOPED_TRACE("fit_file_text read back gives the same rows, a reason with a comma intact");
    std::vector<FitRecord> records = two_records();
    fs::create_directories(scratch);
    std::string path = scratch + "/round_trip.csv";
    std::ofstream(path) << fit_file_text(records, {"Alpha-power constants of nfet_01v8, a test case."});
    std::vector<FitRecord> read = read_fit_file(path);
    ASSERT_EQ(read.size(), 2u);

    // Check the written row's constants to the file's ten digits
    const AlphaPower& original = records[0].model;
    const AlphaPower& back = read[0].model;
    EXPECT_TRUE(read[0].written);
    EXPECT_EQ(read[0].corner.name, "tt_025C_1v80");
    EXPECT_EQ(read[0].device, "nfet_01v8");
    auto expect_close = [](const char* name, double value, double expected) {
        EXPECT_LT(relative(value, expected), 1e-9) << name;
    };
    expect_close("k_s", back.k_s, original.k_s);
    expect_close("k_r", back.k_r, original.k_r);
    expect_close("alpha", back.alpha, original.alpha);
    expect_close("v_t", back.v_t, original.v_t);
    expect_close("v_d0", back.v_d0, original.v_d0);
    expect_close("lambda", back.lambda, original.lambda);
    expect_close("grading", back.grading, original.grading);
    expect_close("slope", back.slope, original.slope);
    expect_close("k_t", back.k_t(), original.k_t());
    expect_close("vdd", back.vdd, original.vdd);
    expect_close("thermal", back.thermal, original.thermal);
    ASSERT_TRUE(read[0].v_t_cc.has_value());
    EXPECT_DOUBLE_EQ(*read[0].v_t_cc, 0.179);
    EXPECT_DOUBLE_EQ(read[0].window_current, 2.05e-5);
    EXPECT_DOUBLE_EQ(read[0].width, 0.42);

    // Check the left-out row
    EXPECT_FALSE(read[1].written);
    EXPECT_EQ(read[1].reason, records[1].reason);
    EXPECT_FALSE(read[1].v_t_cc.has_value());
    EXPECT_DOUBLE_EQ(read[1].corner.vdd, 0.9);
    EXPECT_DOUBLE_EQ(read[1].sat_pct, 25.3);
    EXPECT_EQ(find_record(read, "tt_025C_0v90", path).reason, records[1].reason);
    expect_error([&] { find_record(read, "tt_025C_1v20", path); }, {path, "no row for corner tt_025C_1v20"});
    std::cout << "round trip: 2 rows, reason '" << read[1].reason << "'\n";
}

// The paper_k_s field of the row that fit_file_text writes for a record
std::string paper_gain_field(const FitRecord& record) {
    std::string text = fit_file_text({record}, {"a test case"});
    std::string row = text.substr(text.rfind('\n', text.size() - 2) + 1);
    std::vector<std::string> fields;
    std::string field;
    for (char c : row) {
        if (c == ',' || c == '\n') {
            fields.push_back(field);
            field.clear();
        } else {
            field += c;
        }
    }
    return fields.at(19);
}

TEST(FitFile, PaperGainLeftEmptyWithTheThresholdAtOrAboveTheSupply) {
    SCOPED_TRACE("paper_k_s is written just below V_T = V_DD and left empty at and above it, and reads back");
    FitRecord record = two_records()[0];
    ASSERT_EQ(fit_columns()[19], "paper_k_s");

    // Write V_T just below, at and above the supply
    record.model.v_t = record.model.vdd - 1e-6;
    std::string below = paper_gain_field(record);
    EXPECT_FALSE(below.empty());
    record.model.v_t = record.model.vdd;
    EXPECT_EQ(paper_gain_field(record), "");
    record.model.v_t = record.model.vdd + 0.03;
    EXPECT_EQ(paper_gain_field(record), "");

    // Read the row above the supply back
    fs::create_directories(scratch);
    std::string path = scratch + "/above_supply.csv";
    std::ofstream(path) << fit_file_text({record}, {"a test case"});
    std::vector<FitRecord> read = read_fit_file(path);
    ASSERT_EQ(read.size(), 1u);
    EXPECT_TRUE(read[0].written);
    EXPECT_NEAR(read[0].model.v_t, record.model.vdd + 0.03, 1e-9);
    std::cout << "V_T 1 uV below V_DD writes paper_k_s " << below << ", at and above V_DD it stays empty\n";
}

TEST(FitFile, EmptyPaperGainBelowTheSupplyFails) {
    SCOPED_TRACE("an empty paper_k_s with V_T below V_DD is garbled");
    FitRecord record = two_records()[0];
    std::string text = fit_file_text({record}, {"a test case"});
    std::string field = paper_gain_field(record);
    std::size_t at = text.find("," + field + ",");
    ASSERT_NE(at, std::string::npos);
    text.replace(at, field.size() + 2, ",,");
    fs::create_directories(scratch);
    std::string path = scratch + "/empty_paper_gain.csv";
    std::ofstream(path) << text;
    expect_error([&] { read_fit_file(path); }, {path, "column paper_k_s"});
}

TEST(FitFile, ValueThatIsNotANumberIsNotWritten) {
    SCOPED_TRACE("a constant or error that is not finite stops the writer, naming its column");
    FitRecord record = two_records()[0];
    record.model.k_r = std::nan("");
    expect_error([&] { fit_file_text({record}, {"a test case"}); }, {"nfet_01v8 at tt_025C_1v80", "column k_r"});
    record = two_records()[0];
    record.sat_pct = INFINITY;
    expect_error([&] { fit_file_text({record}, {"a test case"}); }, {"column sat_pct", "inf"});
    std::cout << "K_r not a number and an infinite sat_pct are refused\n";
}

TEST(FitFile, ReadsTheGoodCase) {
    SCOPED_TRACE("fit_good.csv gives each constant from its own column");
    std::vector<FitRecord> read = read_fit_file(cases + "/fit_good.csv");
    ASSERT_EQ(read.size(), 2u);
    const AlphaPower& m = read[0].model;
    EXPECT_DOUBLE_EQ(m.k_s, 0.00014);
    EXPECT_DOUBLE_EQ(m.k_r, 0.00011);
    EXPECT_DOUBLE_EQ(m.alpha, 1.3);
    EXPECT_DOUBLE_EQ(m.v_t, 0.45);
    EXPECT_DOUBLE_EQ(m.v_d0, 0.6);
    EXPECT_DOUBLE_EQ(m.lambda, 0.2);
    EXPECT_DOUBLE_EQ(m.grading, 0.8);
    EXPECT_DOUBLE_EQ(m.slope, 1.4);
    EXPECT_DOUBLE_EQ(read[0].i_d0, 0.000205);
    EXPECT_DOUBLE_EQ(read[0].window_vgs, 0.55);
    EXPECT_DOUBLE_EQ(read[0].v_dr, 0.62);
    EXPECT_DOUBLE_EQ(read[0].i_dr, 0.000105);
    EXPECT_EQ(read[1].reason, "alpha of 2.9 lies outside 0.8 to 2.5, so the fit lies outside the model");
}

TEST(FitFile, BrokenFilesFail) {
    SCOPED_TRACE("a missing or misplaced column, a garbled number, a bad written flag, no reason and no file fail");
    expect_error([&] { read_fit_file(cases + "/fit_missing_column.csv"); },
                 {"fit_missing_column.csv:2:", "does not hold the fit's columns in order"});
    expect_error([&] { read_fit_file(cases + "/fit_column_order.csv"); },
                 {"fit_column_order.csv:2:", "does not hold the fit's columns in order"});
    expect_error([&] { read_fit_file(cases + "/fit_garbled_number.csv"); },
                 {"fit_garbled_number.csv:3:", "column k_s: '0.00014x' is not a number"});
    expect_error([&] { read_fit_file(cases + "/fit_written_maybe.csv"); },
                 {"fit_written_maybe.csv:3:", "column written: 'maybe' is neither yes nor no"});
    expect_error([&] { read_fit_file(cases + "/fit_no_reason.csv"); },
                 {"fit_no_reason.csv:4:", "not written gives no reason"});
    expect_error([&] { read_fit_file(cases + "/none.csv"); }, {"fit file tests/cases/fit/none.csv not found"});
    std::cout << "missing column, column out of order, garbled number, written 'maybe', no reason and no file fail\n";
}

TEST(FitFile, ShortRowAndEmptyConstantFail) {
    SCOPED_TRACE("a row with a field too few and a written row without a constant fail");
    std::string good = read_text(cases + "/fit_good.csv");
    fs::create_directories(scratch);

    // Drop the last field of the written row
    std::string short_row = good;
    short_row.replace(short_row.find(",0.035,0.5\n"), 11, ",0.035\n");
    std::ofstream(scratch + "/short_row.csv") << short_row;
    expect_error([&] { read_fit_file(scratch + "/short_row.csv"); }, {"short_row.csv:3:", "28 fields, not 29"});

    // Empty the written row's V_D0
    std::string empty_constant = good;
    empty_constant.replace(empty_constant.find(",0.45,0.6,"), 10, ",0.45,,");
    std::ofstream(scratch + "/empty_constant.csv") << empty_constant;
    expect_error([&] { read_fit_file(scratch + "/empty_constant.csv"); },
                 {"empty_constant.csv:3:", "column v_d0: '' is not a number"});
}
