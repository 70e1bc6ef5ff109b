// Output folder checks

#include "kit/output.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cerrno>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

// A fresh scratch folder holding a plain file, one for each test, since
// ctest runs the tests at once
std::string fresh_scratch() {
    std::string scratch = std::string("build/output_check_test/") +
                          ::testing::UnitTest::GetInstance()->current_test_info()->name();
    fs::remove_all(scratch);
    fs::create_directories(scratch);
    std::ofstream(scratch + "/plain.txt") << "a file\n";
    return scratch;
}

}  // namespace

TEST(OutputFolder, NewFolderIsCreatedAndLeftEmpty) {
    std::string folder = fresh_scratch() + "/new/deeper";
    check_output_folder("--out", folder);
    ASSERT_TRUE(fs::is_directory(folder));
    EXPECT_TRUE(fs::is_empty(folder)) << "the temporary file was left in " << folder;
}

TEST(OutputFolder, FileInThePathFails) {
    std::string root = fresh_scratch();
    expect_error([&] { check_output_folder("--out", root + "/plain.txt/lib"); },
                 {"--out " + root + "/plain.txt/lib: cannot create the folder, because " + root +
                  "/plain.txt is a file, not a folder"});
}

TEST(OutputFolder, FileInPlaceOfTheFolderFails) {
    std::string root = fresh_scratch();
    expect_error([&] { check_output_folder("--out", root + "/plain.txt"); },
                 {"cannot create the folder, because " + root + "/plain.txt is a file, not a folder"});
}

TEST(OutputFile, FolderInPlaceOfTheFileFails) {
    std::string root = fresh_scratch();
    expect_error([&] { check_output_file("-o", root); }, {"-o " + root + ": a folder of that name is in the place of the file"});
}

TEST(OutputFile, FileUnderAFileFails) {
    std::string root = fresh_scratch();
    expect_error([&] { check_output_file("-o", root + "/plain.txt/merged.lib"); },
                 {"-o " + root + "/plain.txt/merged.lib: cannot create its folder " + root + "/plain.txt, because " + root +
                  "/plain.txt is a file, not a folder"});
}

TEST(OutputFile, FileInANewFolderPasses) {
    std::string root = fresh_scratch();
    check_output_file("--out", root + "/waveform/tt_025C_1v80.txt");
    EXPECT_TRUE(fs::is_directory(root + "/waveform"));
    EXPECT_FALSE(fs::exists(root + "/waveform/tt_025C_1v80.txt"));
}

TEST(OutputFile, FileInTheWorkingFolderPasses) {
    check_output_file("-o", "merged_check_only.lib");
    EXPECT_FALSE(fs::exists("merged_check_only.lib"));
}

TEST(OutputReason, ReasonsAreInPlainWords) {
    std::string root = fresh_scratch();
    for (auto [number, words] : std::vector<std::pair<int, std::string>>{
             {EACCES, "you have no permission to write there"},
             {EPERM, "you have no permission to write there"},
             {EROFS, "it lies on a read-only file system"},
             {ENOSPC, "the disk is full"},
             {EDQUOT, "your disk quota is used up"},
             {ENAMETOOLONG, "the path is too long"}}) {
        std::string reason = write_failure_reason(root + "/x", number);
        std::cout << number << ": " << reason << "\n";
        EXPECT_EQ(reason, words);
    }
    EXPECT_EQ(write_failure_reason(root + "/plain.txt/x", ENOTDIR), root + "/plain.txt is a file, not a folder");
}
