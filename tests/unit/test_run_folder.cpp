// Run folder tests

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <string>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string tree = "build/runs/test_folders";

std::set<std::string> listing(const std::string& folder) {
    std::set<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder))
        names.insert(entry.path().filename().string());
    return names;
}

std::string joined(const std::set<std::string>& names) {
    std::string text;
    for (const auto& name : names)
        text += " " + name;
    return text;
}

}  // namespace

TEST(RunFolders, WritingADeckRemovesStaleFiles) {
    RunFolder folder("test_folders", "tt_025C_1v80", "sky130_fd_sc_hd__clkinv_2", 0);
    std::string header = fs::path(folder.path()).parent_path().string() + "/header.spice";

    // Plant a header and an earlier run's files
    std::ofstream(header) << "* header\n";
    std::ofstream(folder.file("stale.sp")) << "* earlier deck\n";
    std::ofstream(folder.file("results.txt")) << "point 0 delay_first=1\n";
    std::ofstream(folder.file("ramp.txt")) << "point 0 charge_ramp=1e-12\n";
    fs::create_directories(folder.file("old/inner"));
    std::ofstream(folder.file("old/inner/file.txt")) << "old\n";
    std::cout << "before:" << joined(listing(folder.path())) << "\n";

    // Write the first deck
    folder.write_deck("first.sp", "* first\n");
    std::cout << "after first deck:" << joined(listing(folder.path())) << "\n";
    EXPECT_EQ(listing(folder.path()), (std::set<std::string>{".spiceinit", "first.sp"}));
    EXPECT_EQ(read_text(folder.file(".spiceinit")), spiceinit_text());
    EXPECT_EQ(read_text(folder.file("first.sp")), "* first\n");

    // Write a second deck into the same folder
    std::ofstream(folder.file("first.log")) << "log\n";
    folder.write_deck("second.sp", "* second\n");
    std::cout << "after second deck:" << joined(listing(folder.path())) << "\n";
    EXPECT_EQ(listing(folder.path()), (std::set<std::string>{".spiceinit", "second.sp"}));

    // Check the header in the parent folder
    ASSERT_TRUE(fs::exists(header));
    EXPECT_EQ(read_text(header), "* header\n");
    std::cout << "header.spice kept\n";
}

TEST(RunFolders, PathOutsideRunTreeIsRefused) {
    for (const std::string path : {"decks", "src", ".", "build", "build/runs", "build/elsewhere/lib/tt/cell/w0",
                                   "build/runs/lib/tt/w0", "build/runs/lib/tt/cell/scratch", "build/runs/lib/tt/cell/w",
                                   "runs/lib/tt/cell/w0", "build/runs/lib/tt/cell/w0/../../../../../../decks"}) {
        std::cout << path << ": ";
        expect_error([&] { RunFolder folder(path); }, {"not a run folder"});
        expect_error([&] { check_run_folder_path(path); }, {"not a run folder"});
        std::cout << "refused\n";
    }

    // Check that nothing was made or removed
    EXPECT_FALSE(fs::exists("build/elsewhere"));
    EXPECT_FALSE(fs::exists("build/runs/lib/tt/cell/scratch"));
    EXPECT_TRUE(fs::exists("decks/capacitance.sp"));
}

TEST(RunFolders, RunFolderPathsPass) {
    for (const std::string path : {"build/runs/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_2/w0",
                                   "build/runs/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_2/w12/",
                                   "tests/build/runs/lib/tt/cell/w1"}) {
        std::cout << path << ": ";
        EXPECT_NO_THROW(check_run_folder_path(path)) << path;
        std::cout << "accepted\n";
    }
}

TEST(RunFolders, LinkedFolderIsRefused) {
    std::string target = tree + "/link_target";
    std::string link = tree + "/tt/cell/w3";
    fs::remove_all(tree + "/tt");
    fs::create_directories(target);
    fs::create_directories(tree + "/tt/cell");
    std::ofstream(target + "/keep.txt") << "keep\n";
    fs::create_directory_symlink(fs::absolute(target), link);

    // Write a deck through the link
    RunFolder folder(link);
    expect_error([&] { folder.write_deck("deck.sp", "* deck\n"); }, {"w3", "link"});
    EXPECT_TRUE(fs::exists(target + "/keep.txt"));
    EXPECT_FALSE(fs::exists(target + "/deck.sp"));
    std::cout << "linked w3 refused, its target's file kept\n";
}
