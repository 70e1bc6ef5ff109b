// Index file tests

#include "characterize/index_file.hpp"
#include "kit/error.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include <unistd.h>

using namespace jetrim;

namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) {
    return std::string(JETRIM_SOURCE_DIR) + "/tests/cases/index/" + name;
}

// A scratch folder removed at the end of a test
class ScratchFolder {
public:
    ScratchFolder() {
        static int count = 0;
        path_ = fs::temp_directory_path() / ("jetrim_index_" + std::to_string(getpid()) + "_" + std::to_string(count++));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~ScratchFolder() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    const fs::path& path() const { return path_; }
    std::string file(const std::string& name) const { return (path_ / name).string(); }

private:
    fs::path path_;
};


IndexFile two_arcs() {
    IndexFile file;
    file.command = "jetrim lib --corner tt_025C_1v20 nand2_4";
    file.range = {2.9, 3.9123456789e-11, 7.4e-11};
    file.arcs["A Y"] = {{0.01, 0.0123456789, 0.2, 2.9},
                        {0.0005, 0.002, 0.01, 0.08},
                        20,
                        {{0.0005, 0.005, 0.05, 0.2}, {0.5, 0.7, 1.9, 7.0123456789}, {0.4, 0.6, 1.6, 6.1}}};
    file.arcs["B Y"] = {{0.01, 0.1, 2.9}, {0.0005, 0.005, 0.02, 0.08, 0.15}, 40, {}};
    return file;
}

void expect_same_values(const std::vector<double>& read, const std::vector<double>& written, const std::string& what) {
    ASSERT_EQ(read.size(), written.size()) << what;
    for (std::size_t k = 0; k < written.size(); ++k)
        EXPECT_NEAR(read[k], written[k], 1e-9 * written[k]) << what << " point " << k;
}

}  // namespace

TEST(IndexFile, WriteThenReadGivesSameIndex) {
    ScratchFolder scratch;
    std::string path = scratch.file("nand2_4/tt_025C_1v20.idx");
    IndexFile written = two_arcs();
    write_index_file(path, written, "sky130_fd_sc_hd__nand2_4", "tt_025C_1v20");

    IndexFile read = read_index_file(path);
    EXPECT_EQ(read.command, written.command);
    ASSERT_EQ(read.arcs.size(), written.arcs.size());
    for (const auto& [name, index] : written.arcs) {
        ASSERT_EQ(read.arcs.count(name), 1u) << name;
        EXPECT_TRUE(same_index(read.arcs.at(name), index)) << name;
        expect_same_values(read.arcs.at(name).range.loads, index.range.loads, name + " range_loads");
        expect_same_values(read.arcs.at(name).range.rise, index.range.rise, name + " range_rise");
        expect_same_values(read.arcs.at(name).range.fall, index.range.fall, name + " range_fall");
    }

    // Read back the corner's range to ten digits
    EXPECT_NEAR(read.range.max_transition, 2.9, 1e-12);
    EXPECT_NEAR(read.range.reference_stage_delay, 3.9123456789e-11, 1e-9 * 3.9123456789e-11);
    EXPECT_NEAR(read.range.stage_delay, 7.4e-11, 1e-9 * 7.4e-11);
    EXPECT_TRUE(read.arcs.at("B Y").range.loads.empty());
    std::cout << "range and range rows read back as written\n";
}

TEST(IndexFile, WriteWithoutARangeFails) {
    // A file the reader would refuse must not be written
    ScratchFolder scratch;
    IndexFile file = two_arcs();
    file.range = {};
    std::string path = scratch.file("no_range.idx");
    expect_error([&] { write_index_file(path, file, "sky130_fd_sc_hd__nand2_4", "tt_025C_1v20"); },
                 {path, "max_transition"});
    EXPECT_FALSE(fs::exists(path));
}

TEST(IndexFile, WriteLeavesNoTemporaryFile) {
    ScratchFolder scratch;
    write_index_file(scratch.file("clkinv_2.idx"), two_arcs(), "sky130_fd_sc_hd__clkinv_2", "tt_025C_1v20");
    write_index_file(scratch.file("clkinv_2.idx"), two_arcs(), "sky130_fd_sc_hd__clkinv_2", "tt_025C_1v20");
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(scratch.path()))
        names.push_back(entry.path().filename().string());
    EXPECT_EQ(names, std::vector<std::string>{"clkinv_2.idx"});
}

TEST(IndexFile, WriteToBareFileName) {
    ScratchFolder scratch;
    fs::path previous = fs::current_path();
    fs::current_path(scratch.path());
    EXPECT_NO_THROW(write_index_file("clkinv_2.idx", two_arcs(), "sky130_fd_sc_hd__clkinv_2", "tt_025C_1v20"));
    fs::current_path(previous);
    EXPECT_TRUE(fs::exists(scratch.file("clkinv_2.idx")));
}

TEST(IndexFile, WriteUnderFileFails) {
    // A regular file where the folder should be stops the write
    ScratchFolder scratch;
    std::ofstream(scratch.file("blocker")) << "not a folder\n";
    std::string path = scratch.file("blocker/clkinv_2.idx");
    expect_error([&] { write_index_file(path, two_arcs(), "sky130_fd_sc_hd__clkinv_2", "tt_025C_1v20"); }, {path});
}

TEST(IndexFile, ReadGoodFile) {
    IndexFile file = read_index_file(case_path("good.idx"));
    EXPECT_EQ(file.command, "jetrim lib --corner tt_025C_1v20 nand2_4");
    ASSERT_EQ(file.arcs.size(), 2u);
    EXPECT_EQ(file.arcs.at("A Y").index_1, (std::vector<double>{0.01, 0.05, 0.2, 2.9}));
    EXPECT_EQ(file.arcs.at("A Y").index_2, (std::vector<double>{0.0005, 0.002, 0.01, 0.08}));
    EXPECT_EQ(file.arcs.at("B Y").index_1, (std::vector<double>{0.01, 0.1, 2.9}));
    EXPECT_EQ(file.arcs.at("B Y").index_2.size(), 5u);
    EXPECT_EQ(file.arcs.at("A Y").step_divisor, 20);
    EXPECT_EQ(file.arcs.at("B Y").step_divisor, 80);

    // Read the corner's range and the row that chose A's last load
    EXPECT_EQ(file.range.max_transition, 2.9);
    EXPECT_EQ(file.range.reference_stage_delay, 3.9e-11);
    EXPECT_EQ(file.range.stage_delay, 7.4e-11);
    EXPECT_EQ(file.arcs.at("A Y").range.loads, (std::vector<double>{0.0005, 0.005, 0.05, 0.2}));
    EXPECT_EQ(file.arcs.at("A Y").range.rise, (std::vector<double>{0.5, 0.7, 1.9, 7}));
    EXPECT_EQ(file.arcs.at("A Y").range.fall, (std::vector<double>{0.4, 0.6, 1.6, 6.1}));
    EXPECT_TRUE(file.arcs.at("B Y").range.loads.empty());
    std::cout << "max_transition " << file.range.max_transition << " ns, A's range row of "
              << file.arcs.at("A Y").range.loads.size() << " loads, B without a row\n";
}

TEST(IndexFile, MissingRangeLineFails) {
    expect_error([] { read_index_file(case_path("lacks_max_transition.idx")); },
                 {"lacks_max_transition.idx", "max_transition or stage_delay"});
    expect_error([] { read_index_file(case_path("lacks_stage_delay.idx")); },
                 {"lacks_stage_delay.idx", "max_transition or stage_delay"});
}

TEST(IndexFile, RangeLineAfterAnArcFails) {
    expect_error([] { read_index_file(case_path("max_transition_after_arc.idx")); },
                 {"max_transition_after_arc.idx:7", "max_transition after an arc line"});
}

TEST(IndexFile, GarbledRangeLineFails) {
    expect_error([] { read_index_file(case_path("max_transition_twice.idx")); },
                 {"max_transition_twice.idx:3", "max_transition line cannot be parsed"});
    expect_error([] { read_index_file(case_path("max_transition_garbled.idx")); },
                 {"max_transition_garbled.idx:2", "2.9x"});
    expect_error([] { read_index_file(case_path("max_transition_two_values.idx")); },
                 {"max_transition_two_values.idx:2", "max_transition line cannot be parsed"});
    expect_error([] { read_index_file(case_path("stage_delay_one_value.idx")); },
                 {"stage_delay_one_value.idx:3", "stage_delay line cannot be parsed"});
}

TEST(IndexFile, RangeValueNotPositiveFails) {
    expect_error([] { read_index_file(case_path("max_transition_zero.idx")); },
                 {"max_transition_zero.idx:2", "max_transition is not positive"});
    expect_error([] { read_index_file(case_path("stage_delay_negative.idx")); },
                 {"stage_delay_negative.idx:3", "stage_delay is not positive"});
}

TEST(IndexFile, GarbledRangeRowFails) {
    expect_error([] { read_index_file(case_path("range_before_arc.idx")); },
                 {"range_before_arc.idx:4", "range_rise before any arc line"});
    expect_error([] { read_index_file(case_path("range_twice.idx")); },
                 {"range_twice.idx:11", "A Y", "second range_rise"});
    expect_error([] { read_index_file(case_path("range_empty.idx")); }, {"range_empty.idx:10", "range_fall holds no value"});
    expect_error([] { read_index_file(case_path("range_garbled.idx")); }, {"range_garbled.idx:9", "0.7x"});
}

TEST(IndexFile, RangeRowOfUnequalLengthsFails) {
    expect_error([] { read_index_file(case_path("range_short.idx")); },
                 {"range_short.idx", "arc A Y", "4 loads, 4 rising and 3 falling transitions"});
    expect_error([] { read_index_file(case_path("range_lacks_fall.idx")); },
                 {"range_lacks_fall.idx", "arc A Y", "4 loads, 4 rising and 0 falling transitions"});
}

TEST(IndexFile, RangeRowOfRepeatedLoadOrZeroTransitionFails) {
    expect_error([] { read_index_file(case_path("range_loads_repeat.idx")); },
                 {"range_loads_repeat.idx", "arc A Y", "loads are not positive and increasing"});
    expect_error([] { read_index_file(case_path("range_zero_transition.idx")); },
                 {"range_zero_transition.idx", "arc A Y", "not positive at 0.005 pF"});
}

TEST(IndexFile, MissingStepDivisorFails) {
    expect_error([] { read_index_file(case_path("lacks_divisor.idx")); }, {"lacks_divisor.idx", "A Y", "step_divisor"});
}

TEST(IndexFile, StepDivisorPastLastFails) {
    // 80 is the last doubling of 20, so 160 is one past it
    expect_error([] { read_index_file(case_path("divisor_past_last.idx")); }, {"divisor_past_last.idx:7", "160"});
}

TEST(IndexFile, StepDivisorBelowFirstFails) {
    expect_error([] { read_index_file(case_path("divisor_below_first.idx")); }, {"divisor_below_first.idx:7", "10"});
}

TEST(IndexFile, StepDivisorNotADoublingFails) {
    expect_error([] { read_index_file(case_path("divisor_not_doubled.idx")); }, {"divisor_not_doubled.idx:7", "30"});
}

TEST(IndexFile, GarbledStepDivisorFails) {
    expect_error([] { read_index_file(case_path("divisor_garbled.idx")); }, {"divisor_garbled.idx:7", "20x"});
}

TEST(IndexFile, StepDivisorBeforeArcFails) {
    expect_error([] { read_index_file(case_path("divisor_before_arc.idx")); }, {"divisor_before_arc.idx:4", "step_divisor"});
}

TEST(IndexFile, StepDivisorRanks) {
    EXPECT_TRUE(valid_step_divisor(20));
    EXPECT_TRUE(valid_step_divisor(40));
    EXPECT_TRUE(valid_step_divisor(80));
    EXPECT_FALSE(valid_step_divisor(10));
    EXPECT_FALSE(valid_step_divisor(60));
    EXPECT_FALSE(valid_step_divisor(160));
}

TEST(IndexFile, GarbledLineFails) {
    expect_error([] { read_index_file(case_path("garbled.idx")); }, {"garbled.idx:6", "slews"});
}

TEST(IndexFile, GarbledNumberFails) {
    expect_error([] { read_index_file(case_path("garbled_number.idx")); }, {"garbled_number.idx:5", "0.05x"});
}

TEST(IndexFile, GarbledArcLineFails) {
    expect_error([] { read_index_file(case_path("garbled_arc.idx")); }, {"garbled_arc.idx:4", "arc"});
}

TEST(IndexFile, IndexBeforeArcFails) {
    expect_error([] { read_index_file(case_path("index_before_arc.idx")); }, {"index_before_arc.idx:4", "index_1"});
}

TEST(IndexFile, RepeatedPointFails) {
    expect_error([] { read_index_file(case_path("repeated_point.idx")); }, {"repeated_point.idx:5", "index_1"});
}

TEST(IndexFile, DecreasingIndexFails) {
    expect_error([] { read_index_file(case_path("decreasing.idx")); }, {"decreasing.idx:6", "index_2"});
}

TEST(IndexFile, TwelvePointsOnEitherAxisRead) {
    EXPECT_EQ(read_index_file(case_path("slews_12.idx")).arcs.at("A Y").index_1.size(), 12u);
    EXPECT_EQ(read_index_file(case_path("loads_12.idx")).arcs.at("A Y").index_2.size(), 12u);
    std::cout << "12 slews and 12 loads read\n";
}

TEST(IndexFile, ThirteenPointsOnEitherAxisFail) {
    expect_error([] { read_index_file(case_path("slews_13.idx")); }, {"slews_13.idx:5", "index_1 has 13 points", "12"});
    expect_error([] { read_index_file(case_path("loads_13.idx")); }, {"loads_13.idx:6", "index_2 has 13 points", "12"});
    std::cout << "13 slews and 13 loads fail\n";
}

TEST(IndexFile, SecondIndexLineFails) {
    // A second line would add its points to the first
    expect_error([] { read_index_file(case_path("repeated_index.idx")); }, {"repeated_index.idx:6", "A Y", "second index_1"});
}

TEST(IndexFile, ArcWithoutIndexFails) {
    expect_error([] { read_index_file(case_path("lacks_index.idx")); }, {"lacks_index.idx", "A Y"});
}

TEST(IndexFile, MissingFileFails) {
    expect_error([] { read_index_file(case_path("absent.idx")); }, {"absent.idx"});
}

TEST(IndexFile, EmptyFileFails) {
    ScratchFolder scratch;
    std::ofstream(scratch.file("empty.idx")) << "# command: jetrim lib\n";
    expect_error([&] { read_index_file(scratch.file("empty.idx")); }, {"empty.idx"});
}

TEST(IndexFile, SameIndexEqual) {
    ArcIndex a{{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.08}, first_step_divisor, {}};
    ArcIndex b = a;
    EXPECT_TRUE(same_index(a, b));
    b.index_1[1] *= 1 + 1e-12;
    EXPECT_TRUE(same_index(a, b));
    EXPECT_TRUE(same_index(b, a));
}

TEST(IndexFile, SameIndexUnequalValue) {
    ArcIndex a{{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.08}, first_step_divisor, {}};
    ArcIndex b = a;
    b.index_1[1] = 0.11;
    EXPECT_FALSE(same_index(a, b));
    EXPECT_FALSE(same_index(b, a));
}

TEST(IndexFile, SameIndexUnequalSecondAxis) {
    ArcIndex a{{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.08}, first_step_divisor, {}};
    ArcIndex b = a;
    b.index_2[2] = 0.081;
    EXPECT_FALSE(same_index(a, b));
    EXPECT_FALSE(same_index(b, a));
}

TEST(IndexFile, SameIndexUnequalLength) {
    ArcIndex a{{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.08}, first_step_divisor, {}};
    ArcIndex b = a;
    b.index_1.push_back(3.0);
    EXPECT_FALSE(same_index(a, b));
    EXPECT_FALSE(same_index(b, a));
}

TEST(IndexFile, SameIndexUnequalStepDivisor) {
    ArcIndex a{{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.08}, 20, {}};
    ArcIndex b = a;
    b.step_divisor = 40;
    EXPECT_FALSE(same_index(a, b));
    EXPECT_FALSE(same_index(b, a));
}
