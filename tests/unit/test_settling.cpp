// Settling tests

#include "characterize/arc.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <string>

using namespace jetrim;

namespace {

const std::string deck = "build/runs/lib/tt_025C_0v90/cell/w0/arc_A_Y_0.sp";

}  // namespace

TEST(Settling, JustInsideTheBandSettles) {
    // 1% of 1.8 V is 18 mV
    std::cout << "band at 1.8 V: 18 mV on either side of the rail\n";
    EXPECT_TRUE(settled(1.8 - 0.0179, 1.8, 1.8));
    EXPECT_TRUE(settled(0.0179, 0, 1.8));
    EXPECT_TRUE(settled(1.8 + 0.0179, 1.8, 1.8));
}

TEST(Settling, JustOutsideTheBandFails) {
    EXPECT_FALSE(settled(1.8 - 0.0181, 1.8, 1.8));
    EXPECT_FALSE(settled(0.0181, 0, 1.8));
    EXPECT_FALSE(settled(-0.0181, 0, 1.8));
}

TEST(Settling, BandScalesWithTheSupply) {
    // 1% of 0.9 V is 9 mV
    EXPECT_TRUE(settled(0.0089, 0, 0.9));
    EXPECT_FALSE(settled(0.0091, 0, 0.9));
}

TEST(Settling, UnsettledPointReads) {
    UnsettledPoint point = read_unsettled("point 0 index=3 first_end=0.05 second_end=0.88 tries=3\n", deck, 4);
    EXPECT_EQ(point.point, 3);
    EXPECT_DOUBLE_EQ(point.first_end, 0.05);
    EXPECT_DOUBLE_EQ(point.second_end, 0.88);
}

TEST(Settling, UnsettledPointOutsideTheDeckFails) {
    expect_error([] { read_unsettled("point 0 index=4 first_end=0.05 second_end=0.88 tries=3\n", deck, 4); },
                 {deck, "unsettled point 4"});
    expect_error([] { read_unsettled("point 0 index=-1 first_end=0.05 second_end=0.88 tries=3\n", deck, 4); },
                 {deck, "unsettled point -1"});
    expect_error([] { read_unsettled("point 0 index=1.5 first_end=0.05 second_end=0.88 tries=3\n", deck, 4); },
                 {deck, "1.5"});
}

TEST(Settling, GarbledUnsettledLineFails) {
    expect_error([] { read_unsettled("point 0 index=1 first_end= second_end=0.88 tries=3\n", deck, 4); },
                 {deck, "first_end"});
    expect_error([] { read_unsettled("point 0 index=1 second_end=0.88 tries=3\n", deck, 4); }, {deck, "first_end"});
    expect_error([] { read_unsettled("", deck, 4); }, {deck, "0 of 1"});
    expect_error([] { read_unsettled("point 0 index=1 first_end=0 second_end=0 tries=3\npoint 0 index=2 first_end=0 "
                                     "second_end=0 tries=3\n",
                                     deck, 4); },
                 {deck});
}

TEST(Settling, RailsFollowTheFirstEdge) {
    // A rising first edge ends at the supply, a falling one at ground
    EdgeRails rising = edge_rails(true, 1.2);
    EdgeRails falling = edge_rails(false, 1.2);
    EXPECT_DOUBLE_EQ(rising.first, 1.2);
    EXPECT_DOUBLE_EQ(rising.second, 0);
    EXPECT_DOUBLE_EQ(falling.first, 0);
    EXPECT_DOUBLE_EQ(falling.second, 1.2);

    std::map<std::string, std::string> values;
    add_settle_values(values, false, 1.2);
    std::cout << "falling first at 1.2 V: rails " << values["first_rail"] << " then " << values["second_rail"]
              << ", band " << values["settle_band"] << "\n";
    EXPECT_EQ(values["first_rail"], "0");
    EXPECT_EQ(values["second_rail"], "1.2");
    EXPECT_EQ(values["settle_band"], "0.012");
}
