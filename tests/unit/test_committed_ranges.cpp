// Committed range tests

#include "characterize/index_file.hpp"
#include "characterize/kit_index.hpp"
#include "characterize/ranges.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string cases = std::string(JETRIM_SOURCE_DIR) + "/tests/cases/ranges/";

// The kit's Liberty at the reference corner and its default_max_transition
struct KitRanges {
    liberty::Group library;
    double max_transition = 0;
};

const KitRanges& kit_ranges() {
    static const KitRanges ranges = [] {
        Kit kit(Kit::default_root());
        std::string path = kit.shipped_liberty(range_reference_corner);
        KitRanges read;
        read.library = liberty::read_file(path);
        read.max_transition = liberty::read_style(liberty::read_header(path)).default_max_transition;
        return read;
    }();
    return ranges;
}

// Index files keep ten significant digits
bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

// What the check found in a folder of index files
struct RangeCheck {
    int files = 0;
    std::vector<std::string> misses;
};

// Check one arc's axes and range row against the rule
void check_arc(const ArcIndex& index, const ArcIndex& kit, double max_transition, bool reference,
               const std::string& where, std::vector<std::string>& misses) {
    if (index.index_1.empty() || index.index_2.empty()) {
        misses.push_back(where + ": an axis is empty");
        return;
    }

    // Check the slew axis from the kit's first slew to max_transition
    if (!same_value(index.index_1.front(), kit.index_1.front()))
        misses.push_back(fmt::format("{}: index_1 starts at {:.10g}, not at the kit's {:.10g}", where,
                                     index.index_1.front(), kit.index_1.front()));
    if (!same_value(index.index_1.back(), max_transition))
        misses.push_back(fmt::format("{}: index_1 ends at {:.10g}, not at max_transition {:.10g}", where,
                                     index.index_1.back(), max_transition));

    // Check the load axis from the kit's first load to the rule's last
    if (!same_value(index.index_2.front(), kit.index_2.front()))
        misses.push_back(fmt::format("{}: index_2 starts at {:.10g}, not at the kit's {:.10g}", where,
                                     index.index_2.front(), kit.index_2.front()));
    const RangeRow& row = index.range;
    if (reference) {
        if (!row.loads.empty() || !row.rise.empty() || !row.fall.empty())
            misses.push_back(where + ": a range row at the reference corner, whose axes stay the kit's");
        if (!same_value(index.index_2.back(), kit.index_2.back()))
            misses.push_back(fmt::format("{}: index_2 ends at {:.10g}, not at the kit's {:.10g}", where,
                                         index.index_2.back(), kit.index_2.back()));
        return;
    }
    if (row.loads.empty()) {
        misses.push_back(where + ": no range row away from the reference corner");
        return;
    }
    if (!same_value(row.loads.front(), kit.index_2.front()) || !same_value(row.loads.back(), kit.index_2.back()))
        misses.push_back(fmt::format("{}: the range row runs from {:.10g} to {:.10g} pF, not over the kit's {:.10g} "
                                     "to {:.10g} pF",
                                     where, row.loads.front(), row.loads.back(), kit.index_2.front(),
                                     kit.index_2.back()));
    try {
        double end = load_axis_end(row, max_transition, kit.index_2.back(), where);
        if (!same_value(index.index_2.back(), end))
            misses.push_back(fmt::format("{}: index_2 ends at {:.10g}, not at the rule's {:.10g}", where,
                                         index.index_2.back(), end));
    } catch (const Error& error) {
        misses.push_back(error.what());
    }
}

// Check every index file CELL/CORNER.idx of a folder against the range rule
RangeCheck check_ranges(const std::string& folder) {
    RangeCheck check;
    if (!fs::is_directory(folder)) {
        check.misses.push_back("index folder " + folder + " not found");
        return check;
    }
    std::vector<fs::path> paths;
    for (const auto& cell : fs::directory_iterator(folder))
        if (cell.is_directory())
            for (const auto& file : fs::directory_iterator(cell.path()))
                if (file.path().extension() == ".idx")
                    paths.push_back(file.path());
    std::sort(paths.begin(), paths.end());

    std::map<std::string, std::pair<std::string, CornerRange>> corners;
    for (const auto& path : paths) {
        ++check.files;
        std::string cell = path.parent_path().filename().string();
        std::string corner = path.stem().string();
        std::string where = fmt::format("{}/{}", cell, path.filename().string());
        try {
            IndexFile file = read_index_file(path.string());
            bool reference = corner == range_reference_corner;

            // Check max_transition against the rule
            const CornerRange& range = file.range;
            double expected = corner_max_transition(kit_ranges().max_transition, range.reference_stage_delay,
                                                    range.stage_delay, reference);
            if (!same_value(range.max_transition, expected))
                check.misses.push_back(fmt::format("{}: max_transition {:.10g}, the rule gives {:.10g}", where,
                                                   range.max_transition, expected));
            if (reference && !same_value(range.reference_stage_delay, range.stage_delay))
                check.misses.push_back(fmt::format("{}: two stage delays {:.10g} and {:.10g} s at the reference "
                                                   "corner",
                                                   where, range.reference_stage_delay, range.stage_delay));

            // Check that the files of a corner share one range
            auto [first, added] = corners.emplace(corner, std::pair{where, range});
            const CornerRange& shared = first->second.second;
            if (!added && (range.max_transition != shared.max_transition ||
                           range.stage_delay != shared.stage_delay ||
                           range.reference_stage_delay != shared.reference_stage_delay))
                check.misses.push_back(fmt::format("{}: its range differs from that of {}", where,
                                                   first->second.first));

            // Check each of the kit's arcs
            auto kit = kit_index(kit_ranges().library, cell);
            for (const auto& [name, kit_arc] : kit) {
                auto found = file.arcs.find(name);
                if (found == file.arcs.end()) {
                    check.misses.push_back(fmt::format("{}: no arc {}", where, name));
                    continue;
                }
                check_arc(found->second, kit_arc, range.max_transition, reference,
                          fmt::format("{} arc {}", where, name), check.misses);
            }
            for (const auto& [name, arc] : file.arcs)
                if (kit.count(name) == 0)
                    check.misses.push_back(fmt::format("{}: arc {} is not the kit's", where, name));
        } catch (const Error& error) {
            check.misses.push_back(fmt::format("{}: {}", where, error.what()));
        }
    }
    if (check.files == 0)
        check.misses.push_back("index folder " + folder + " holds no index file CELL/CORNER.idx");
    return check;
}

void print(const std::string& name, const RangeCheck& check) {
    std::cout << name << ": " << check.files << " index files, " << check.misses.size() << " misses\n";
    for (const auto& miss : check.misses)
        std::cout << "  " << miss << "\n";
}

// Expect the check of a case folder to miss with a line holding every part
void expect_miss(const std::string& name, const std::vector<std::string>& parts) {
    RangeCheck check = check_ranges(cases + name);
    print(name, check);
    ASSERT_FALSE(check.misses.empty()) << name;
    bool found = std::any_of(check.misses.begin(), check.misses.end(), [&](const std::string& miss) {
        return std::all_of(parts.begin(), parts.end(),
                           [&](const std::string& part) { return miss.find(part) != std::string::npos; });
    });
    std::string wanted;
    for (const auto& part : parts)
        wanted += " '" + part + "'";
    EXPECT_TRUE(found) << name << ": no miss holds" << wanted;
}

}  // namespace

TEST(CommittedRanges, EveryCommittedIndexFollowsTheRule) {
    RangeCheck check = check_ranges(std::string(JETRIM_SOURCE_DIR) + "/index");
    print("committed index", check);
    EXPECT_GT(check.files, 0);
    EXPECT_TRUE(check.misses.empty());
}

TEST(CommittedRanges, HandWrittenIndexFollowsTheRule) {
    RangeCheck check = check_ranges(cases + "good");
    print("good", check);
    EXPECT_EQ(check.files, 4);
    EXPECT_TRUE(check.misses.empty());
}

TEST(CommittedRanges, NoIndexFileFails) {
    fs::path empty = fs::path("build/test_ranges/empty");
    fs::remove_all(empty);
    fs::create_directories(empty / "sky130_fd_sc_hd__clkinv_2");
    RangeCheck check = check_ranges(empty.string());
    print("empty", check);
    EXPECT_EQ(check.files, 0);
    ASSERT_EQ(check.misses.size(), 1u);
    EXPECT_NE(check.misses.front().find("holds no index file"), std::string::npos);

    RangeCheck missing = check_ranges(cases + "none");
    EXPECT_EQ(missing.misses, std::vector<std::string>{"index folder " + cases + "none not found"});
}

TEST(CommittedRanges, MaxTransitionOffTheRuleFails) {
    expect_miss("wrong_max_transition", {"clkinv_2/tt_025C_1v50.idx", "max_transition 2.1, the rule gives 2.2"});
    expect_miss("reference_delays", {"clkinv_2/tt_025C_1v80.idx", "two stage delays"});
}

TEST(CommittedRanges, SlewAxisOffTheRuleFails) {
    expect_miss("slew_axis_short", {"arc A Y", "index_1 ends at 1.5, not at max_transition 2.2"});
    expect_miss("slew_axis_start", {"arc A Y", "index_1 starts at 0.02, not at the kit's 0.01"});
}

TEST(CommittedRanges, LoadAxisOffTheRuleFails) {
    expect_miss("load_axis_end", {"clkinv_2/tt_025C_1v50.idx arc A Y", "index_2 ends at 0.395518, not at the rule's 0.39"});
    expect_miss("load_axis_start", {"arc A Y", "index_2 starts at 0.001, not at the kit's 0.0005"});
    expect_miss("reference_load_axis", {"clkinv_2/tt_025C_1v80.idx arc A Y", "index_2 ends at 0.39, not at the kit's 0.395518"});
}

TEST(CommittedRanges, RangeRowOffTheRuleFails) {
    expect_miss("no_row", {"clkinv_2/tt_025C_1v50.idx arc A Y", "no range row"});
    expect_miss("row_short", {"arc A Y", "the range row runs from 0.0005 to 0.130057 pF"});
    expect_miss("reference_row", {"clkinv_2/tt_025C_1v80.idx arc A Y", "a range row at the reference corner"});
}

TEST(CommittedRanges, CellsOfACornerThatDisagreeFail) {
    expect_miss("disagree", {"nand2_4/tt_025C_1v50.idx: its range differs from that of", "clkinv_2/tt_025C_1v50.idx"});
}

TEST(CommittedRanges, MissingArcGarbledFileOrUnknownCellFails) {
    expect_miss("missing_arc", {"nand2_4/tt_025C_1v50.idx: no arc B Y"});
    expect_miss("garbled", {"clkinv_2/tt_025C_1v50.idx", "lacks its corner's max_transition"});
    expect_miss("unknown_cell", {"nokit__inv_1/tt_025C_1v80.idx", "nokit__inv_1"});
}
