// Arc refinement on known surfaces

#include "characterize/refine.hpp"
#include "characterize/tables.hpp"

#include "expect_error.hpp"
#include "inverter_arc.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <gtest/gtest.h>
#include <iostream>

using namespace jetrim;

namespace {

// A test simulator that takes each point's values from the point alone and
// counts one transient a point
class PointSimulator : public ArcSimulator {
public:
    PointSimulator() : ArcSimulator(setup_, spec_, Thresholds{}) {}

    std::vector<ArcValues> run(const std::vector<ArcPoint>& points) override {
        std::vector<ArcValues> values;
        for (const auto& point : points) {
            values.push_back(value(point));
            ++transients_;
        }
        return values;
    }

protected:
    static constexpr double pi = 3.14159265358979323846;
    virtual ArcValues value(const ArcPoint& point) = 0;

private:
    static inline CellSetup setup_{};
    static inline ArcSpec spec_{};
};

// A simulator that returns 1 ns plus a bump in each axis,
// A |sin(pi x)| + B |sin(pi y)| with x in units of 100 ps and y in units of
// 10 fF. On a grid one unit apart the nodes see 1 ns, a slew midpoint misses
// by A, a load midpoint by B and a cell centre by A + B.
class SurfaceSimulator : public PointSimulator {
public:
    explicit SurfaceSimulator(double height) : SurfaceSimulator(height, height) {}
    SurfaceSimulator(double slew_height, double load_height) : slew_height_(slew_height), load_height_(load_height) {}

protected:
    ArcValues value(const ArcPoint& point) override {
        double x = point.slew / 100e-12;
        double y = point.load / 10e-15;
        double value = 1e-9 + slew_height_ * std::fabs(std::sin(pi * x)) + load_height_ * std::fabs(std::sin(pi * y));
        return {value, value, value, value};
    }

private:
    double slew_height_, load_height_;
};

// A simulator whose values grow with the maximum step, 1 ns plus c times the
// step raised to a power, so that the production step and the reference at
// a tenth of it disagree by a chosen amount. A power of 1 halves the
// disagreement with each halving of the step, and a power of 0.25 keeps most
// of it.
class StepSimulator : public PointSimulator {
public:
    StepSimulator(double gain, double power) : gain_(gain), power_(power) {}

protected:
    ArcValues value(const ArcPoint& point) override {
        double value = 1e-9 + gain_ * 1e-12 * std::pow(point.step / 1e-12, power_);
        steps.push_back(point.step);
        return {value, value, value, value};
    }

public:
    std::vector<double> steps;

private:
    double gain_, power_;
};

// A simulator whose delays and slews grow in proportion to the load, and
// which records the points it is given.
class LoadSimulator : public PointSimulator {
protected:
    ArcValues value(const ArcPoint& point) override {
        double delay = 20e-12 + point.load * 1e3;
        double slew = 10e-12 + point.load * 2e3;
        planned.push_back(point);
        return {delay, delay * 1.1, slew, slew * 0.9};
    }

public:
    std::vector<ArcPoint> planned;
};

// A simulator like SurfaceSimulator with its own bump height for each of
// the four values, in the order cell_rise, cell_fall, rise_transition,
// fall_transition.
class FourSurfaceSimulator : public PointSimulator {
public:
    explicit FourSurfaceSimulator(std::array<double, 4> heights) : heights_(heights) {}

protected:
    ArcValues value(const ArcPoint& point) override {
        double bump = std::fabs(std::sin(pi * point.slew / 100e-12)) + std::fabs(std::sin(pi * point.load / 10e-15));
        return {1e-9 + heights_[0] * bump, 1e-9 + heights_[1] * bump, 1e-9 + heights_[2] * bump,
                1e-9 + heights_[3] * bump};
    }

private:
    std::array<double, 4> heights_;
};

// A simulator like StepSimulator with a power of 1 and its own gain for
// each of the four values.
class FourStepSimulator : public PointSimulator {
public:
    explicit FourStepSimulator(std::array<double, 4> gains) : gains_(gains) {}

protected:
    ArcValues value(const ArcPoint& point) override {
        return {1e-9 + gains_[0] * point.step, 1e-9 + gains_[1] * point.step, 1e-9 + gains_[2] * point.step,
                1e-9 + gains_[3] * point.step};
    }

private:
    std::array<double, 4> gains_;
};

// A simulator that returns 1 ns except at chosen midpoints of one axis, and
// there only on chosen lines of the other axis. A unit is 100 ps of slew or
// 10 fF of load. A bump at midpoint m adds its height times |sin(pi u)| for
// u within half a unit of m, on the line at exactly its coordinate. Grid
// points, centres and the other axis's midpoints all see 1 ns, so only the
// bumped midpoints can join.
class LineSimulator : public PointSimulator {
public:
    struct Bump {
        double midpoint;
        double line;
        double height;
    };

    LineSimulator(bool slew_axis, std::vector<Bump> bumps) : slew_axis_(slew_axis), bumps_(std::move(bumps)) {}

    // Say whether a point was simulated, in units along and across the bumped axis
    bool simulated(double along, double across) const {
        for (const auto& [a, b] : seen)
            if (std::fabs(a - along) < 1e-6 && std::fabs(b - across) < 1e-6)
                return true;
        return false;
    }

    std::vector<std::pair<double, double>> seen;

protected:
    ArcValues value(const ArcPoint& point) override {
        double slew = point.slew / 100e-12, load = point.load / 10e-15;
        double along = slew_axis_ ? slew : load;
        double across = slew_axis_ ? load : slew;
        double value = 1e-9;
        for (const auto& bump : bumps_)
            if (std::fabs(across - bump.line) < 1e-6 && std::fabs(along - bump.midpoint) < 0.5)
                value += bump.height * std::fabs(std::sin(pi * along));
        seen.push_back({along, across});
        return {value, value, value, value};
    }

private:
    bool slew_axis_;
    std::vector<Bump> bumps_;
};

// A simulator whose delays follow the square of the load's distance from
// 55 fF, -35 ps plus 2.4 ps per 10 fF unit squared, flat in slew, with 20 ps
// transitions. From 0 to 110 fF the delays stay inside the 2 ps floor of the
// allowed error, so an interval h units wide misses at its midpoint by 0.3 h
// squared of the bound, and even spacing suits it best.
class QuadraticSimulator : public PointSimulator {
protected:
    ArcValues value(const ArcPoint& point) override {
        double unit = point.load / 10e-15 - 5.5;
        double delay = -35e-12 + 2.4e-12 * unit * unit;
        return {delay, delay, 20e-12, 20e-12};
    }
};

// A simulator whose delays are 1 ns plus up to 200 ps of fixed pseudo-random
// noise, so that no index and no re-spacing ever serves it.
class NoiseSimulator : public PointSimulator {
protected:
    ArcValues value(const ArcPoint& point) override {
        double hash = std::sin(point.slew * 1e12 * 12.9898 + point.load * 1e15 * 78.233) * 43758.5453;
        double delay = 1e-9 + 200e-12 * (hash - std::floor(hash));
        return {delay, delay, 20e-12, 20e-12};
    }
};

using Candidates = std::vector<std::pair<double, double>>;

const char* value_names[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// Put the worst of four shares at a position and the other three, unequal,
// around it
std::array<double, 4> with_worst_at(std::size_t position, double worst, std::array<double, 3> others) {
    std::array<double, 4> shares{};
    for (std::size_t k = 0, other = 0; k < 4; ++k)
        shares[k] = k == position ? worst : others[other++];
    return shares;
}

// Pick the bump height whose centre miss, 2 A against 5% of 1 ns + 2 A, is
// the given share of the allowed error.
double height_for_centre(double share) { return share * 0.05e-9 / (2 * (1 - 0.05 * share)); }

// Pick the height of a bump in one axis whose miss, A against 5% of
// 1 ns + A, is the given share of the allowed error.
double height_for_share(double share) { return share * 0.05e-9 / (1 - 0.05 * share); }

std::vector<double> even_index(double first, double step, int count) {
    std::vector<double> index;
    for (int k = 0; k < count; ++k)
        index.push_back(first + k * step);
    return index;
}

}  // namespace

TEST(Tables, CentreMissSplitsTheAxisThatCarriesItInBothOrders) {
    // Edge midpoints miss by 0.33 in one axis and 0.31 in the other, so the
    // centres miss by about 0.64 and only the axis of 0.33 is split
    for (bool slew_first : {true, false}) {
        double larger = height_for_share(0.33), smaller = height_for_share(0.31);
        SurfaceSimulator simulator(slew_first ? larger : smaller, slew_first ? smaller : larger);
        ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
        ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);

        std::cout << (slew_first ? "slew" : "load") << " carries 0.33: index " << result.index.index_1.size() << "x"
                  << result.index.index_2.size() << ", worst centre " << result.worst_centre.value << "\n";
        EXPECT_FALSE(result.left_out) << result.miss;
        EXPECT_LE(result.worst_centre.value, centre_limit);
        EXPECT_EQ(result.index.index_1.size(), slew_first ? 7u : 4u);
        EXPECT_EQ(result.index.index_2.size(), slew_first ? 4u : 7u);
    }
}

TEST(Tables, CentreMissOnAFullAxisRespacesIt) {
    // Twelve loads crowded at the small end leave 40 fF between the last two,
    // where the centres miss by 4.8. The full load axis is re-spaced evenly.
    QuadraticSimulator simulator;
    ArcIndex start{even_index(0.1, 0.1, 4), {0, 0.005, 0.01, 0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.07, 0.11}, first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);

    std::cout << "loads:";
    for (double load : result.index.index_2)
        std::cout << " " << load;
    std::cout << "\n" << result.respaces << " re-spacing, worst centre " << result.worst_centre.value << "\n";
    EXPECT_FALSE(result.left_out) << result.miss;
    EXPECT_EQ(result.respaces, 1);
    EXPECT_EQ(result.index.index_1.size(), 4u);
    ASSERT_EQ(result.index.index_2.size(), 12u);
    EXPECT_EQ(result.index.index_2.front(), 0);
    EXPECT_EQ(result.index.index_2.back(), 0.11);
    for (std::size_t k = 0; k < 12; ++k)
        EXPECT_NEAR(result.index.index_2[k], 0.01 * k, 1e-6) << k;
    EXPECT_LE(result.worst_centre.value, centre_limit);
}

TEST(Tables, RefinementRespacesAFullAxisBeforeTheCentres) {
    // The same crowded axis, refined: no midpoint can join a full axis, so
    // the axis is re-spaced at once and the centres never miss
    QuadraticSimulator simulator;
    ArcIndex start{even_index(0.1, 0.1, 4), {0, 0.005, 0.01, 0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.07, 0.11}, first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);

    std::cout << result.respaces << " re-spacing, index " << result.index.index_1.size() << "x"
              << result.index.index_2.size() << ", worst centre " << result.worst_centre.value << "\n";
    EXPECT_FALSE(result.left_out) << result.miss;
    EXPECT_EQ(result.respaces, 1);
    ASSERT_EQ(result.index.index_2.size(), 12u);
    for (std::size_t k = 0; k < 12; ++k)
        EXPECT_NEAR(result.index.index_2[k], 0.01 * k, 1e-6) << k;
    EXPECT_NEAR(result.worst_centre.value, 0.3, 1e-6);
}

TEST(Tables, RespacingStopsAtItsLimit) {
    // Noise misses everywhere, so each axis is re-spaced as often as it may
    // be and the arc is then left out
    NoiseSimulator simulator;
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);

    std::cout << result.respaces << " re-spacings, index " << result.index.index_1.size() << "x"
              << result.index.index_2.size() << ", " << result.transients << " transients, left out: " << result.miss
              << "\n";
    EXPECT_TRUE(result.left_out);
    EXPECT_EQ(result.respaces, 2 * max_respaces);
    EXPECT_NE(result.miss.find("cap"), std::string::npos);
}

TEST(Tables, CentreMissBelowMidpointRuleStillCaughtWithoutRefinement) {
    // A committed index runs no midpoint passes, so only the centres can catch the miss
    SurfaceSimulator simulator(height_for_centre(0.8));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
    EXPECT_FALSE(result.left_out) << result.miss;
    EXPECT_TRUE(result.index_changed);
}

TEST(Tables, CentreMissAtCapLeavesArcOut) {
    // Start at the 12-point cap in both axes, so no cell can be split
    SurfaceSimulator simulator(height_for_centre(0.9));
    ArcIndex start{even_index(0.1, 0.1, 12), even_index(0.01, 0.01, 12), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);

    std::cout << "left out: " << result.miss << "\n";
    EXPECT_TRUE(result.left_out);
    EXPECT_FALSE(result.index_changed);
    EXPECT_GT(result.worst_centre.value, centre_limit);
    EXPECT_NE(result.miss.find("cap"), std::string::npos);
}

TEST(Tables, CentreJustUnderLimitPasses) {
    // Centres at 0.58 of the bound pass with the grid unchanged
    SurfaceSimulator simulator(height_for_centre(0.58));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
    EXPECT_FALSE(result.left_out);
    EXPECT_FALSE(result.index_changed);
    EXPECT_LE(result.worst_centre.value, centre_limit);
}

TEST(Tables, CentreJustPastLimitSplits) {
    // Centres at 0.62 of the bound split their cells
    SurfaceSimulator simulator(height_for_centre(0.62));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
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

TEST(Tables, PlanPointStepsByTheSmallerExpectedSlew) {
    // A twentieth of the smaller output slew, whichever edge it is on
    ArcPoint point = plan_point(100e-12, 10e-15, ArcValues{60e-12, 40e-12, 80e-12, 30e-12}, 20);
    EXPECT_NEAR(point.step, 1.5e-12, 1e-18);
    ArcPoint swapped = plan_point(100e-12, 10e-15, ArcValues{40e-12, 60e-12, 30e-12, 80e-12}, 20);
    EXPECT_NEAR(swapped.step, 1.5e-12, 1e-18);
}

TEST(Tables, PlanPointStepIgnoresDelayNearZero) {
    // A delay near zero at large input slew and small load must not set the step
    ArcPoint point = plan_point(1500e-12, 0.5e-15, ArcValues{0.1e-12, -2e-12, 300e-12, 200e-12}, 20);
    EXPECT_NEAR(point.step, 10e-12, 1e-18);
}

TEST(Tables, PlanPointStepFollowsTheDivisor) {
    ArcValues expected{60e-12, 40e-12, 80e-12, 30e-12};
    EXPECT_NEAR(plan_point(100e-12, 10e-15, expected, 40).step, 0.75e-12, 1e-18);
    EXPECT_NEAR(plan_point(100e-12, 10e-15, expected, 80).step, 0.375e-12, 1e-18);
}

TEST(Tables, PlanPointSettlesForTheLargerDelayAndSlew) {
    // The larger delay plus four of the larger slew, in both orders
    ArcPoint point = plan_point(100e-12, 10e-15, ArcValues{60e-12, 40e-12, 80e-12, 30e-12}, 20);
    EXPECT_NEAR(point.half, 60e-12 + 4 * 80e-12, 1e-18);
    ArcPoint swapped = plan_point(100e-12, 10e-15, ArcValues{40e-12, 60e-12, 30e-12, 80e-12}, 20);
    EXPECT_NEAR(swapped.half, 60e-12 + 4 * 80e-12, 1e-18);
}

TEST(Tables, PlanPointSettlesANegativeDelayFromZero) {
    ArcPoint point = plan_point(1500e-12, 0.5e-15, ArcValues{-5e-12, -2e-12, 300e-12, 200e-12}, 20);
    EXPECT_NEAR(point.half, 4 * 300e-12, 1e-18);
}

TEST(Tables, PlanPointSettlesADelayCellPastItsDelay) {
    // A delay cell's delay is many times its slew, and the window must cover it
    ArcPoint point = plan_point(10e-12, 0.5e-15, ArcValues{900e-12, 850e-12, 50e-12, 60e-12}, 20);
    EXPECT_GT(point.half, 900e-12 + 2 * 60e-12);
}

TEST(Tables, PlanPointRefusesASlewThatIsNotPositive) {
    expect_error([] { plan_point(100e-12, 10e-15, ArcValues{60e-12, 40e-12, 0, 30e-12}, 20); }, {"slew 100 ps", "not positive"});
    expect_error([] { plan_point(100e-12, 10e-15, ArcValues{60e-12, 40e-12, 30e-12, -1e-12}, 20); }, {"not positive"});
}

TEST(Tables, ScaleToLoadScalesAllFourValues) {
    ArcValues scaled = scale_to_load(ArcValues{10e-12, -2e-12, 30e-12, 40e-12}, 100);
    EXPECT_NEAR(scaled.cell_rise, 1e-9, 1e-18);
    EXPECT_NEAR(scaled.cell_fall, -200e-12, 1e-18);
    EXPECT_NEAR(scaled.rise_transition, 3e-9, 1e-18);
    EXPECT_NEAR(scaled.fall_transition, 4e-9, 1e-18);
}

TEST(Tables, CalibrationPlansLargeLoadsFromSmallOnes) {
    // The large loads run second, planned from the small loads scaled by 100
    LoadSimulator simulator;
    ArcIndex start{{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}, first_step_divisor, {}};
    characterize_arc(simulator, inverter_arc(), start, false);
    ASSERT_GE(simulator.planned.size(), 4u);
    for (int k : {0, 1})
        EXPECT_NEAR(simulator.planned[k].load, 1e-15, 1e-21);
    for (int k : {2, 3}) {
        const ArcPoint& point = simulator.planned[k];
        EXPECT_NEAR(point.load, 100e-15, 1e-21);

        // At 1 fF the slower slew is 12 ps and the fall delay 23.1 ps
        double small_slew = 10e-12 + 1e-15 * 2e3;
        double small_delay = (20e-12 + 1e-15 * 1e3) * 1.1;
        EXPECT_NEAR(point.half, 100 * small_delay + settle_slews * 100 * small_slew, 1e-15);
        EXPECT_NEAR(point.step, 100 * small_slew * 0.9 / first_step_divisor, 1e-18);
        std::cout << "large-load calibration point: step " << point.step * 1e12 << " ps, window " << point.half * 1e12
                  << " ps\n";
    }
}

TEST(Tables, SimulatorShareJustUnderLimitKeepsTheStep) {
    // Values grow with the step so that a tenth of it moves them by 0.19 of the bound
    StepSimulator simulator(0.2045, 1);
    ArcIndex start{even_index(0.1, 0.1, 3), even_index(0.01, 0.01, 3), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
    std::cout << "simulator share " << result.worst_simulator.value << " at " << result.worst_simulator.label << "\n";
    EXPECT_NEAR(result.worst_simulator.value, 0.19, 0.004);
    EXPECT_FALSE(result.left_out) << result.miss;
    EXPECT_EQ(result.index.step_divisor, first_step_divisor);
    EXPECT_FALSE(result.index_changed);
    EXPECT_TRUE(result.coarser.empty());
    ASSERT_EQ(result.references.size(), 4u);
}

TEST(Tables, SimulatorShareJustPastLimitHalvesTheStep) {
    // At 0.21 of the bound the step halves, and the share then halves too
    StepSimulator simulator(0.2252, 1);
    ArcIndex start{even_index(0.1, 0.1, 3), even_index(0.01, 0.01, 3), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
    ASSERT_EQ(result.coarser.size(), 1u);
    std::cout << "simulator share " << result.coarser.front().value << " at a twentieth, " << result.worst_simulator.value
              << " at a fortieth\n";
    EXPECT_NEAR(result.coarser.front().value, 0.21, 0.004);
    EXPECT_FALSE(result.left_out) << result.miss;
    EXPECT_EQ(result.index.step_divisor, 2 * first_step_divisor);
    EXPECT_TRUE(result.index_changed);
    EXPECT_LE(result.worst_simulator.value, simulator_limit);
}

TEST(Tables, SimulatorShareMissingAtLastDivisorLeavesArcOut) {
    // A share that falls only by the fourth root of the step stays past 0.2
    StepSimulator simulator(21.5, 0.25);
    ArcIndex start{even_index(0.1, 0.1, 3), even_index(0.01, 0.01, 3), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
    std::cout << "left out: " << result.miss << "\n";
    EXPECT_TRUE(result.left_out);
    EXPECT_EQ(result.index.step_divisor, last_step_divisor);
    EXPECT_GT(result.worst_simulator.value, simulator_limit);
    EXPECT_NE(result.miss.find("simulator"), std::string::npos);
}

TEST(Tables, ReferenceRunsAtAllFourGridCorners) {
    StepSimulator simulator(0.1, 1);
    ArcIndex start{even_index(0.1, 0.1, 3), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
    ASSERT_EQ(result.references.size(), 4u);
    std::vector<std::string> corners{"slew 100 ps, load 10 fF", "slew 100 ps, load 40 fF", "slew 300 ps, load 10 fF",
                                     "slew 300 ps, load 40 fF"};
    for (std::size_t k = 0; k < 4; ++k)
        EXPECT_EQ(result.references[k].label.rfind(corners[k], 0), 0u) << result.references[k].label;

    // Check that each reference ran at a tenth of the step its corner's values give
    ASSERT_GE(simulator.steps.size(), 4u);
    std::vector<double> references(simulator.steps.end() - 4, simulator.steps.end());
    for (double step : references) {
        bool tenth = false;
        for (double production : simulator.steps) {
            double value = 1e-9 + 0.1 * production;
            tenth = tenth || std::fabs(value / first_step_divisor / reference_step_ratio - step) < 1e-9 * step;
        }
        EXPECT_TRUE(tenth) << step;
    }
}

TEST(Tables, MidpointJustUnderRefineLimitAddsNoPoint) {
    // Only the slew axis bumps, so midpoints and centres both miss by 0.48
    SurfaceSimulator simulator(height_for_share(0.48), 0);
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);
    std::cout << "index " << result.index.index_1.size() << "x" << result.index.index_2.size() << ", worst centre "
              << result.worst_centre.value << "\n";
    EXPECT_NEAR(result.worst_centre.value, 0.48, 1e-6);
    EXPECT_FALSE(result.index_changed);
}

TEST(Tables, MidpointJustPastRefineLimitJoinsTheIndex) {
    SurfaceSimulator simulator(height_for_share(0.52), 0);
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);
    std::cout << "index " << result.index.index_1.size() << "x" << result.index.index_2.size() << "\n";
    EXPECT_TRUE(result.index_changed);
    EXPECT_GT(result.index.index_1.size(), 4u);
    EXPECT_EQ(result.index.index_2.size(), 4u);

    // Check that the slew midpoints joined
    for (double midpoint : {0.15, 0.25, 0.35})
        EXPECT_NE(std::find_if(result.index.index_1.begin(), result.index.index_1.end(),
                               [&](double value) { return std::fabs(value - midpoint) < 1e-9; }),
                  result.index.index_1.end())
            << midpoint;
}

TEST(Tables, LoadMidpointJustPastRefineLimitJoinsTheLoadIndex) {
    SurfaceSimulator simulator(0, height_for_share(0.52));
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);
    EXPECT_EQ(result.index.index_1.size(), 4u);
    EXPECT_GT(result.index.index_2.size(), 4u);
}

TEST(Tables, WorstValueShareTakesTheWorstOfTheFourInEachPosition) {
    // Miss by 0.5, 1.5, 2.5 and 3.5 ps against the 2 ps floor, the worst in each place
    ArcValues interpolated{20e-12, 20e-12, 20e-12, 20e-12};
    for (std::size_t position = 0; position < 4; ++position) {
        auto misses = with_worst_at(position, 3.5e-12, {0.5e-12, 2.5e-12, 1.5e-12});
        ArcValues simulated{20e-12 + misses[0], 20e-12 + misses[1], 20e-12 + misses[2], 20e-12 + misses[3]};
        double worst = worst_value_share(simulated, interpolated);
        std::cout << "misses " << misses[0] * 1e12 << ", " << misses[1] * 1e12 << ", " << misses[2] * 1e12 << ", "
                  << misses[3] * 1e12 << " ps: worst share " << worst << ", expected 1.75 from " << value_names[position]
                  << "\n";
        EXPECT_NEAR(worst, 1.75, 1e-9) << value_names[position];
    }
}

TEST(Tables, WorstValueShareCountsAMissBelowAsMuchAsAbove) {
    // A value 3 ps low outweighs one 2 ps high, in both orders
    ArcValues interpolated{100e-12, 100e-12, 100e-12, 100e-12};
    double low_first = worst_value_share(ArcValues{97e-12, 102e-12, 100e-12, 100e-12}, interpolated);
    double low_last = worst_value_share(ArcValues{100e-12, 100e-12, 102e-12, 97e-12}, interpolated);
    double expected = 3e-12 / (0.05 * 97e-12);
    std::cout << "3 ps low beside 2 ps high: " << low_first << " and " << low_last << ", expected " << expected
              << " of 4.85 ps\n";
    EXPECT_NEAR(low_first, expected, 1e-9);
    EXPECT_NEAR(low_last, expected, 1e-9);
}

namespace {

// Run a 4 by 4 arc whose four values miss by the given shares at each centre
ArcResult run_with_centre_shares(const std::array<double, 4>& shares) {
    std::array<double, 4> heights{};
    for (std::size_t k = 0; k < 4; ++k)
        heights[k] = height_for_centre(shares[k]);
    FourSurfaceSimulator simulator(heights);
    ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
    return characterize_arc(simulator, inverter_arc(), start, false);
}

}  // namespace

TEST(Tables, CentreReportsTheWorstOfTheFourValues) {
    // The worst value misses by 0.58 at the centres and the others by less
    for (std::size_t position = 0; position < 4; ++position) {
        ArcResult result = run_with_centre_shares(with_worst_at(position, 0.58, {0.2, 0.45, 0.35}));
        std::cout << "worst centre 0.58 in " << value_names[position] << ": reported " << result.worst_centre.value
                  << " at " << result.worst_centre.label << "\n";
        EXPECT_NEAR(result.worst_centre.value, 0.58, 1e-6) << value_names[position];
        EXPECT_FALSE(result.index_changed) << value_names[position];
    }
}

TEST(Tables, CentreSplitsOnTheWorstOfTheFourValues) {
    // Only the worst value misses past the 0.6 limit
    for (std::size_t position = 0; position < 4; ++position) {
        ArcResult result = run_with_centre_shares(with_worst_at(position, 0.62, {0.45, 0.2, 0.35}));
        std::cout << "worst centre 0.62 in " << value_names[position] << ": index " << result.index.index_1.size()
                  << "x" << result.index.index_2.size() << ", worst centre now " << result.worst_centre.value << "\n";
        EXPECT_TRUE(result.index_changed) << value_names[position];
        EXPECT_FALSE(result.left_out) << result.miss;
    }
}

// The gains below follow SimulatorShareJustUnderLimitKeepsTheStep and
// SimulatorShareJustPastLimitHalvesTheStep, where 0.2045 gives 0.19 of the
// bound and 0.2252 gives 0.21. Here the step follows the faster transition,
// whose gain moves with the order, so the worst share moves by a few
// thousandths. A gain of 0.15 stays under 0.15 of the bound in every order.
TEST(Tables, ReferenceReportsTheWorstOfTheFourValues) {
    for (std::size_t position = 0; position < 4; ++position) {
        FourStepSimulator simulator(with_worst_at(position, 0.2045, {0.05, 0.15, 0.1}));
        ArcIndex start{even_index(0.1, 0.1, 3), even_index(0.01, 0.01, 3), first_step_divisor, {}};
        ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
        std::cout << "worst gain in " << value_names[position] << ": simulator share " << result.worst_simulator.value
                  << ", expected near 0.19\n";
        EXPECT_GT(result.worst_simulator.value, 0.18) << value_names[position];
        EXPECT_LE(result.worst_simulator.value, simulator_limit) << value_names[position];
        ASSERT_EQ(result.references.size(), 4u);
        for (const auto& reference : result.references) {
            std::cout << "  " << reference.label << ": " << reference.value << "\n";
            EXPECT_GT(reference.value, 0.15) << reference.label;
        }
        EXPECT_TRUE(result.coarser.empty()) << value_names[position];
    }
}

TEST(Tables, ReferenceHalvesTheStepOnTheWorstOfTheFourValues) {
    for (std::size_t position = 0; position < 4; ++position) {
        FourStepSimulator simulator(with_worst_at(position, 0.2252, {0.1, 0.05, 0.15}));
        ArcIndex start{even_index(0.1, 0.1, 3), even_index(0.01, 0.01, 3), first_step_divisor, {}};
        ArcResult result = characterize_arc(simulator, inverter_arc(), start, false);
        ASSERT_EQ(result.coarser.size(), 1u) << value_names[position];
        std::cout << "worst gain in " << value_names[position] << ": " << result.coarser.front().value
                  << " halved the step, then " << result.worst_simulator.value << "\n";
        EXPECT_GT(result.coarser.front().value, simulator_limit);
        EXPECT_LT(result.coarser.front().value, 0.215);
        EXPECT_EQ(result.index.step_divisor, 2 * first_step_divisor);
    }
}

TEST(Tables, MidpointKeepsTheWorstShareOverItsLinesInBothOrders) {
    // Worst on the first line, then worst on the last line
    Candidates first = worst_midpoint_shares({{0.15, 0.7}, {0.15, 0.3}, {0.15, 0.55}});
    Candidates last = worst_midpoint_shares({{0.15, 0.55}, {0.15, 0.3}, {0.15, 0.7}});
    for (const auto& result : {first, last}) {
        ASSERT_EQ(result.size(), 1u);
        std::cout << "midpoint " << result.front().first << " keeps " << result.front().second << ", expected 0.7\n";
        EXPECT_DOUBLE_EQ(result.front().first, 0.15);
        EXPECT_DOUBLE_EQ(result.front().second, 0.7);
    }
}

TEST(Tables, MidpointMissingOnOneLineOnlyStillJoins) {
    for (std::size_t line = 0; line < 3; ++line) {
        Candidates shares{{0.25, 0.1}, {0.25, 0.2}, {0.25, 0.3}};
        shares[line].second = 0.6;
        Candidates result = worst_midpoint_shares(shares);
        std::cout << "miss 0.6 on line " << line << " only: " << result.size() << " midpoint joins\n";
        ASSERT_EQ(result.size(), 1u);
        EXPECT_DOUBLE_EQ(result.front().second, 0.6);
    }
}

TEST(Tables, MidpointsAtOrUnderTheLimitAreLeftOut) {
    // 0.5 is not past the limit, 0.51 is, and each midpoint keeps its own worst
    Candidates result = worst_midpoint_shares({{0.35, 0.5}, {0.15, 0.51}, {0.35, 0.4}, {0.25, 0.9}, {0.15, 0.2}});
    std::cout << "midpoints kept:";
    for (const auto& [midpoint, share] : result)
        std::cout << " " << midpoint << " at " << share;
    std::cout << "\n";
    EXPECT_EQ(result, (Candidates{{0.15, 0.51}, {0.25, 0.9}}));
}

TEST(Tables, ArcMidpointMissingOnOneLineOnlyJoins) {
    // A slew or load midpoint misses by 0.6 on one of the three lines of the other axis
    for (bool slew_axis : {true, false})
        for (double line : {1.0, 3.0, 4.0}) {
            LineSimulator simulator(slew_axis, {{2.5, line, height_for_share(0.6)}});
            ArcIndex start{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 4), first_step_divisor, {}};
            ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);
            const auto& along = slew_axis ? result.index.index_1 : result.index.index_2;
            const auto& across = slew_axis ? result.index.index_2 : result.index.index_1;
            double midpoint = slew_axis ? 0.25 : 0.025;
            std::cout << (slew_axis ? "slew" : "load") << " midpoint 2.5 missing on line " << line << " only: index "
                      << result.index.index_1.size() << "x" << result.index.index_2.size() << "\n";
            ASSERT_EQ(along.size(), 5u);
            EXPECT_NEAR(along[2], midpoint, 1e-9);
            EXPECT_EQ(across.size(), 4u);
            EXPECT_FALSE(result.left_out) << result.miss;
        }
}

TEST(Tables, ArcMidpointRanksByItsWorstLineInBothOrders) {
    // With room for one more point, the midpoint at 1.5 must win by its worst
    // line, 0.9, over the one at 2.5 whose worst is 0.8. Keeping the first or
    // the last line instead would pick 2.5 in one of the two orders. The other
    // axis holds 1 to 4 units, judged on lines 1, 3 and 4, so that only a
    // midpoint that joins the index is simulated on line 2. The axis is
    // re-spaced afterwards, so the join is read from the simulated points.
    struct Order {
        const char* name;
        double first_15, last_15, first_25, last_25;
    };
    for (bool slew_axis : {true, false})
        for (const Order& order : {Order{"worst on the first line", 0.9, 0.55, 0.6, 0.8},
                                   Order{"worst on the last line", 0.55, 0.9, 0.8, 0.6}}) {
            LineSimulator simulator(slew_axis, {{1.5, 1, height_for_share(order.first_15)},
                                                {1.5, 3, height_for_share(order.last_15)},
                                                {2.5, 1, height_for_share(order.first_25)},
                                                {2.5, 3, height_for_share(order.last_25)}});
            ArcIndex start = slew_axis ? ArcIndex{even_index(0.1, 0.1, 11), even_index(0.01, 0.01, 4), first_step_divisor, {}}
                                       : ArcIndex{even_index(0.1, 0.1, 4), even_index(0.01, 0.01, 11), first_step_divisor, {}};
            ArcResult result = characterize_arc(simulator, inverter_arc(), start, true);
            const auto& along = slew_axis ? result.index.index_1 : result.index.index_2;
            std::cout << (slew_axis ? "slew" : "load") << " axis, " << order.name << ": index "
                      << result.index.index_1.size() << "x" << result.index.index_2.size() << ", 1.5 on line 2 "
                      << (simulator.simulated(1.5, 2) ? "simulated" : "not simulated") << ", 2.5 on line 2 "
                      << (simulator.simulated(2.5, 2) ? "simulated" : "not simulated") << "\n";
            EXPECT_EQ(along.size(), max_axis_points);
            EXPECT_TRUE(simulator.simulated(1.5, 2)) << order.name;
            EXPECT_FALSE(simulator.simulated(2.5, 2)) << order.name;
            EXPECT_FALSE(result.left_out) << result.miss;
        }
}
