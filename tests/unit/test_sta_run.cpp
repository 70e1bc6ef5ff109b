// OpenSTA runner

#include "kit/text.hpp"
#include "ring/sta.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string cases = "tests/cases/sta/";

// Give each case its own folder, since ctest runs the tests at once
RunFolder sta_folder(const std::string& script) {
    return RunFolder("test_sta", "tt_025C_1v80", fs::path(script).stem().string(), 0);
}

// Run a case script and print what it gave
StaValues run_case(const std::string& script, const std::map<std::string, std::string>& variables = {}) {
    std::cout << "sta on " << script << "\n";
    StaValues values = run_sta(sta_folder(script), cases + script, variables);
    for (const auto& [name, value] : values)
        std::cout << "  " << name << " " << value << "\n";
    return values;
}

// Set PATH to an empty folder for the life of the object
class EmptyPath {
public:
    EmptyPath() : old_path_(std::getenv("PATH") ? std::getenv("PATH") : "") {
        std::string empty = fs::absolute("build/runs/test_sta/empty_path").string();
        fs::create_directories(empty);
        setenv("PATH", empty.c_str(), 1);
        std::cout << "PATH=" << empty << "\n";
    }
    ~EmptyPath() { setenv("PATH", old_path_.c_str(), 1); }

private:
    std::string old_path_;
};

}  // namespace

TEST(StaRun, FiguresComeFromTheWrapperVariables) {
    StaValues values = run_case("figures.tcl", {{"jetrim_value", "0.125"}, {"jetrim_label", "two words"}});
    EXPECT_EQ(values.size(), 2u);
    EXPECT_DOUBLE_EQ(values.at("doubled"), 0.25);
    EXPECT_DOUBLE_EQ(values.at("label_length"), 9);
    EXPECT_TRUE(fs::exists(sta_folder("figures.tcl").file("figures.log")));
    EXPECT_TRUE(fs::exists(sta_folder("figures.tcl").file("run.tcl")));
}

TEST(StaRun, MissingScriptFails) {
    expect_error([] { run_case("none.tcl"); }, {"sta script tests/cases/sta/none.tcl not found"});
}

TEST(StaRun, MissingStaFails) {
    EmptyPath empty;
    expect_error([] { run_case("figures.tcl", {{"jetrim_value", "1"}, {"jetrim_label", "a"}}); },
                 {"sta (OpenSTA) is not on PATH"});
}

TEST(StaRun, GarbledLineFails) {
    expect_error([] { run_case("garbled.tcl"); },
                 {"garbled.log:1: garbled line 'jetrim rise_path', expected 'jetrim NAME NUMBER'"});
}

TEST(StaRun, ValueThatIsNoNumberFails) {
    expect_error([] { run_case("not_number.tcl"); }, {"not_number.log:1: rise_path is '0.1x', not a number"});
}

TEST(StaRun, RepeatedFigureFails) {
    expect_error([] { run_case("repeated.tcl"); }, {"repeated.log:2: rise_path is printed twice"});
}

TEST(StaRun, WarningLineFails) {
    expect_error([] { run_case("warning.tcl"); }, {"warning.log:1: Warning", "module nokit_inv_1 not found"});
}

TEST(StaRun, TclErrorFails) {
    expect_error([] { run_case("tcl_error.tcl"); }, {"tcl_error.log:1: Error", "library nokit has no cell nokit_inv_1"});
}

TEST(StaRun, FailedExitFails) {
    expect_error([] { run_case("failing_exit.tcl"); }, {"sta exited with status 3 on", "failing_exit.tcl, see",
                                                        "failing_exit.log"});
}

TEST(StaLog, ErrorAndWarningLinesFailAnywhere) {
    for (const char* text : {"jetrim a 1\nWarning: planted\n", "  Error: planted\njetrim a 1\n"}) {
        std::cout << "log: " << text;
        expect_error([&] { parse_sta_log(text, "sta.log"); }, {"sta: sta.log:", "planted"});
    }
}

TEST(StaLog, GarbledLinesFail) {
    for (const char* line : {"jetrim", "jetrim a", "jetrim a 1 2", "jetrim a-b 1", "jetrim a nan", "jetrim a inf"}) {
        std::cout << "line: " << line << "\n";
        expect_error([&] { parse_sta_log(std::string("jetrim first 1\n") + line + "\n", "sta.log"); }, {"sta: sta.log:2:"});
    }
}

TEST(StaLog, OtherLinesAreIgnored) {
    StaValues values = parse_sta_log("Startpoint: in\njetrim_note 3\njetrim rise_path 1.5e-1\n", "sta.log");
    ASSERT_EQ(values.size(), 1u);
    EXPECT_DOUBLE_EQ(values.at("rise_path"), 0.15);
}

TEST(StaWrapper, BadNamesAndValuesFail) {
    expect_error([] { sta_wrapper("/s.tcl", {{"1name", "a"}}); }, {"sta variable '1name' is not a Tcl word"});
    expect_error([] { sta_wrapper("/s.tcl", {{"name", "a}b"}}); }, {"sta variable name: value 'a}b' holds a brace"});
    std::string text = sta_wrapper("/s.tcl", {{"name", "a b"}});
    std::cout << text;
    EXPECT_EQ(text, "# OpenSTA run set-up\nset name {a b}\nsource {/s.tcl}\n");
}
