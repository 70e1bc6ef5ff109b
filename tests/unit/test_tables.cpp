// Arc refinement on known surfaces

#include "characterize/refine.hpp"
#include "characterize/tables.hpp"

#include <cmath>
#include <gtest/gtest.h>

using namespace jetrim;

namespace {

// A simulator that returns 1 ns plus a bump of height A in each axis,
// A |sin(pi x)| + A |sin(pi y)| with x in units of 100 ps and y in units of
// 10 fF. On a grid one unit apart the nodes see 1 ns, a midpoint misses by A
// and a cell centre by 2 A, so the two axes add at the centre.
class SurfaceSimulator : public ArcSimulator {
public:
    explicit SurfaceSimulator(double height) : ArcSimulator(setup_, spec_, Thresholds{}), height_(height) {}

    std::vector<ArcValues> run(const std::vector<ArcPoint>& points) override {
        std::vector<ArcValues> values;
        for (const auto& point : points) {
            double x = point.slew / 100e-12;
            double y = point.load / 10e-15;
            double value = 1e-9 + height_ * (std::fabs(std::sin(pi * x)) + std::fabs(std::sin(pi * y)));
            values.push_back({value, value, value, value});
            ++transients_;
        }
        return values;
    }

private:
    static constexpr double pi = 3.14159265358979323846;
    static inline CellSetup setup_{};
    static inline ArcSpec spec_{};
    double height_;
};

ArcSpec inverter() {
    ArcSpec spec;
    spec.input = "A";
    spec.output = "Y";
    spec.timing_sense = "negative_unate";
    spec.states.push_back(SideState{});
    return spec;
}

// Pick the bump height whose centre miss, 2 A against 5% of 1 ns + 2 A, is
// the given share of the allowed error.
double height_for_centre(double share) { return share * 0.05e-9 / (2 * (1 - 0.05 * share)); }

std::vector<double> even_index(double first, double step, int count) {
    std::vector<double> index;
    for (int k = 0; k < count; ++k)
        index.push_back(first + k * step);
    return index;
}

}  // namespace

TEST(Tables, CentreMissSplitsBothIntervals) {
    // Start from 4x4 points one unit apart: slews 100 ps apart, loads 10 fF apart
    std::cout << "midpoints miss by 0.4 of the bound in each axis, so the centres miss by 0.8\n";
    SurfaceSimulator simulator(height_for_centre(0.8));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4)};
    ArcResult result = characterize_arc(simulator, inverter(), start, true);

    std::cout << "index " << result.index.index_1.size() << "x" << result.index.index_2.size() << ", worst centre "
              << result.worst_centre.value << "\n";
    EXPECT_FALSE(result.left_out) << result.miss;
    EXPECT_TRUE(result.index_changed);
    EXPECT_LE(result.worst_centre.value, centre_limit);
    EXPECT_GT(result.index.index_1.size(), 4u);
    EXPECT_GT(result.index.index_2.size(), 4u);
}

TEST(Tables, CentreMissBelowMidpointRuleStillCaughtWithoutRefinement) {
    // A committed index runs no midpoint passes, so only the centres can catch the miss
    SurfaceSimulator simulator(height_for_centre(0.8));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4)};
    ArcResult result = characterize_arc(simulator, inverter(), start, false);
    EXPECT_FALSE(result.left_out) << result.miss;
    EXPECT_TRUE(result.index_changed);
}

TEST(Tables, CentreMissAtCapLeavesArcOut) {
    // Start at the 12-point cap in both axes, so no cell can be split
    SurfaceSimulator simulator(height_for_centre(0.9));
    ArcIndex start{even_index(0.1, 0.1, 12), even_index(0.01, 0.01, 12)};
    ArcResult result = characterize_arc(simulator, inverter(), start, true);

    std::cout << "left out: " << result.miss << "\n";
    EXPECT_TRUE(result.left_out);
    EXPECT_FALSE(result.index_changed);
    EXPECT_GT(result.worst_centre.value, centre_limit);
    EXPECT_NE(result.miss.find("cap"), std::string::npos);
}

TEST(Tables, CentreJustUnderLimitPasses) {
    // Centres at 0.58 of the bound pass with the grid unchanged
    SurfaceSimulator simulator(height_for_centre(0.58));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4)};
    ArcResult result = characterize_arc(simulator, inverter(), start, false);
    EXPECT_FALSE(result.left_out);
    EXPECT_FALSE(result.index_changed);
    EXPECT_LE(result.worst_centre.value, centre_limit);
}

TEST(Tables, CentreJustPastLimitSplits) {
    // Centres at 0.62 of the bound split their cells
    SurfaceSimulator simulator(height_for_centre(0.62));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4)};
    ArcResult result = characterize_arc(simulator, inverter(), start, false);
    EXPECT_FALSE(result.left_out);
    EXPECT_TRUE(result.index_changed);
}

TEST(Tables, SlowestStateTakesTheLargerOfEachValueInBothOrders) {
    ArcValues first{10e-12, 40e-12, 30e-12, 20e-12};
    ArcValues second{20e-12, 30e-12, 25e-12, 35e-12};
    for (const auto& result : {slowest(first, second), slowest(second, first)}) {
        EXPECT_DOUBLE_EQ(result.cell_rise, 20e-12);
        EXPECT_DOUBLE_EQ(result.cell_fall, 40e-12);
        EXPECT_DOUBLE_EQ(result.rise_transition, 30e-12);
        EXPECT_DOUBLE_EQ(result.fall_transition, 35e-12);
    }
}

TEST(Tables, ValueSharesKeepTheirTable) {
    // Only the fall transition misses, by 3 ps against a 2 ps floor
    ArcValues simulated{20e-12, 20e-12, 20e-12, 23e-12};
    ArcValues interpolated{20e-12, 20e-12, 20e-12, 20e-12};
    auto shares = value_shares(simulated, interpolated);
    ASSERT_EQ(shares.size(), 4u);
    EXPECT_DOUBLE_EQ(shares[0], 0);
    EXPECT_DOUBLE_EQ(shares[2], 0);
    EXPECT_NEAR(shares[3], 1.5, 1e-9);
}

TEST(Tables, PlanPointTakesTheSmallerExpectedValue) {
    // A twentieth of the smallest of the four expected values
    ArcPoint point = plan_point(100e-12, 10e-15, ArcValues{60e-12, 40e-12, 80e-12, 30e-12}, 1 / 0.6);
    EXPECT_NEAR(point.step, 1.5e-12, 1e-18);
    ArcPoint swapped = plan_point(100e-12, 10e-15, ArcValues{40e-12, 60e-12, 30e-12, 80e-12}, 1 / 0.6);
    EXPECT_NEAR(swapped.step, 1.5e-12, 1e-18);
    EXPECT_NEAR(point.half, swapped.half, 1e-18);
}
