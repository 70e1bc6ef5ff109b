// Left-out fits against the pending list and the bench rows

#include "characterize/pending.hpp"
#include "fit/device.hpp"
#include "fit/listing.hpp"
#include "kit/corner.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <iostream>
#include <set>
#include <toml++/toml.hpp>

using namespace jetrim;

namespace {

std::string project(const std::string& path) { return std::string(JETRIM_SOURCE_DIR) + "/" + path; }

// The corners a [[spec]] row judges: its own list, else every locked corner
std::set<std::string> row_corners(const toml::table& configuration, const std::string& row,
                                  const std::set<std::string>& locked) {
    const toml::array* specs = configuration["spec"].as_array();
    if (!specs)
        throw std::runtime_error("signoff/benches.toml has no [[spec]] rows");
    for (const auto& node : *specs) {
        const toml::table& spec = *node.as_table();
        if (spec["name"].value_or(std::string()) != row)
            continue;
        const toml::array* corners = spec["corners"].as_array();
        if (!corners)
            return locked;
        std::set<std::string> names;
        for (const auto& corner : *corners)
            names.insert(corner.value_or(std::string()));
        return names;
    }
    throw std::runtime_error("signoff/benches.toml has no row " + row);
}

}  // namespace

TEST(FitListing, KeysNameDeviceOrFlavourAndCorner) {
    EXPECT_EQ(fit_key("pfet_01v8", "tt_025C_0v90"), "fit:pfet_01v8/tt_025C_0v90");
    EXPECT_EQ(playback_key("svt", "tt_025C_1v20"), "playback:svt/tt_025C_1v20");
}

TEST(FitListing, LeftOutDeviceMustBeListed) {
    auto problems = check_fit_listing({{"fit:pfet_01v8/tt_025C_0v90", false}}, {});
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("has no row fit:pfet_01v8/tt_025C_0v90"), std::string::npos);
}

TEST(FitListing, WrittenDeviceMustNotBeListed) {
    auto problems = check_fit_listing({{"fit:nfet_01v8/tt_025C_1v80", true}}, {"fit:nfet_01v8/tt_025C_1v80"});
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("must go"), std::string::npos);
}

TEST(FitListing, AgreeingListGivesNoProblem) {
    auto problems = check_fit_listing({{"fit:nfet_01v8/tt_025C_1v80", true}, {"fit:pfet_01v8/tt_025C_0v90", false}},
                                      {"fit:pfet_01v8/tt_025C_0v90", "plan:bench:make_bench"});
    EXPECT_TRUE(problems.empty());
}

// Each fit and playback row judges exactly the corners where nothing is listed
TEST(FitListing, BenchRowsLeaveOutExactlyTheListedCorners) {
    std::set<std::string> locked;
    for (const auto& corner : read_corner_table(project("signoff/jetrim.limits.toml")))
        locked.insert(corner.name);
    auto keys = read_pending_keys(project("signoff/pending"));
    auto listed = [&](const std::string& key) { return std::find(keys.begin(), keys.end(), key) != keys.end(); };
    toml::table configuration = toml::parse_file(project("signoff/benches.toml"));

    for (const auto& device : fit_devices()) {
        std::set<std::string> expected;
        for (const auto& corner : locked)
            if (!listed(fit_key(device.name, corner)))
                expected.insert(corner);
        std::cout << "fit_" << device.name << ": " << expected.size() << " of " << locked.size() << " corners judged\n";
        EXPECT_EQ(row_corners(configuration, "fit_" + device.name, locked), expected) << device.name;
    }

    for (const auto& flavour : flavours()) {
        std::set<std::string> expected;
        for (const auto& corner : locked) {
            bool left_out = listed(fit_key(flavour.nmos, corner)) || listed(fit_key(flavour.pmos, corner));
            EXPECT_EQ(listed(playback_key(flavour.name, corner)), left_out) << flavour.name << " at " << corner;
            if (!left_out)
                expected.insert(corner);
        }
        std::cout << "playback_" << flavour.name << ": " << expected.size() << " of " << locked.size() << " corners judged\n";
        EXPECT_EQ(row_corners(configuration, "playback_" + flavour.name, locked), expected) << flavour.name;
    }
}
