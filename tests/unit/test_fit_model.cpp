// Alpha-power model

#include "fit/model.hpp"

#include "known_model.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <vector>

using namespace jetrim;

namespace {

// The model of these tests
AlphaPower known_model() { return jetrim::known_model(0.3); }

double relative(double value, double reference) { return std::fabs(value / reference - 1); }

}  // namespace

TEST(FitModel, SoftplusFollowsItsTwoLimits) {
    SCOPED_TRACE("softplus is x + ln(1 + e^-x) above zero and stays positive far below");

    // Check the large-x form, including where exp(x) overflows
    for (double x : {0.5, 5.0, 40.0, 800.0}) {
        EXPECT_DOUBLE_EQ(softplus(x), x + std::log1p(std::exp(-x))) << "x = " << x;
        std::cout << "softplus(" << x << ") = " << softplus(x) << "\n";
    }
    EXPECT_DOUBLE_EQ(softplus(800), 800);

    // Check far below zero, where ln(1 + exp(x)) computed directly is zero
    for (double x : {-40.0, -700.0}) {
        EXPECT_EQ(std::log(1 + std::exp(x)), 0.0) << "x = " << x;
        EXPECT_GT(softplus(x), 0) << "x = " << x;
        EXPECT_LT(relative(softplus(x), std::exp(x)), 1e-12) << "x = " << x;
        std::cout << "softplus(" << x << ") = " << softplus(x) << ", e^x = " << std::exp(x) << "\n";
    }
}

TEST(FitModel, OverdriveTendsToTheGateOverdriveInStrongInversion) {
    SCOPED_TRACE("V_ov approaches V_GS - V_T well above threshold and stays positive below it");
    AlphaPower model = known_model();
    EXPECT_NEAR(model.overdrive(1.8), 1.8 - 0.45, 1e-12);
    EXPECT_NEAR(model.overdrive(1.2), 1.2 - 0.45, 1e-8);
    EXPECT_GT(model.overdrive(-2.0), 0);
    EXPECT_LT(model.overdrive(-2.0), 1e-20);
    std::cout << "V_ov(1.8) = " << model.overdrive(1.8) << " V, V_ov(1.2) = " << model.overdrive(1.2)
              << " V, V_ov(-2) = " << model.overdrive(-2.0) << " V\n";
}

TEST(FitModel, ThermalVoltageAtRoomTemperature) {
    SCOPED_TRACE("kT/q at 25 C is 25.69 mV");
    EXPECT_NEAR(thermal_voltage(25), 0.0256926, 1e-7);
    EXPECT_NEAR(thermal_voltage(-273.15), 0, 1e-15);
}

TEST(FitModel, TriodeAndSaturationMeetAtTheKnee) {
    SCOPED_TRACE("the current just below V_D0' equals the current at V_D0', at two gate voltages");
    AlphaPower model = known_model();
    for (double v_gs : {0.9, 1.6}) {
        double knee = model.knee(v_gs);
        double below = model.current(v_gs, std::nextafter(knee, 0.0));
        double at = model.current(v_gs, knee);
        EXPECT_LT(relative(below, at), 1e-9) << "V_GS = " << v_gs;

        // Check the saturation current at the knee by hand
        EXPECT_LT(relative(at, model.k_s * std::pow(model.overdrive(v_gs), model.alpha)), 1e-12);
        std::cout << "V_GS " << v_gs << " V: knee " << knee << " V, current below " << below << " A, at " << at
                  << " A\n";
    }
}

TEST(FitModel, TriodeGainFromContinuity) {
    SCOPED_TRACE("K_t = K_s V_ov(V_DD)^(alpha/2) / V_D0");
    AlphaPower model = known_model();
    double scale = model.slope * model.thermal;
    double x = (model.vdd - model.v_t) / scale;
    double overdrive_dd = scale * (x + std::log1p(std::exp(-x)));
    double expected = model.k_s * std::pow(overdrive_dd, model.alpha / 2) / model.v_d0;
    EXPECT_LT(relative(model.k_t(), expected), 1e-12);
    std::cout << "K_t = " << model.k_t() << ", by hand " << expected << "\n";
}

TEST(FitModel, ReverseCurrentIsNegativeAndZeroAtZeroBias) {
    SCOPED_TRACE("V_DS < 0 gives a negative current, V_DS = 0 none");
    AlphaPower model = known_model();
    for (double v_gs : {0.3, 1.0, 1.8}) {
        EXPECT_LT(model.current(v_gs, -0.1), 0) << "V_GS = " << v_gs;
        EXPECT_LT(model.current(v_gs, -1e-6), 0) << "V_GS = " << v_gs;
        EXPECT_EQ(model.current(v_gs, 0), 0) << "V_GS = " << v_gs;
    }

    // Check the reverse current by hand, controlled from the drain side
    double v_gd = 1.0 + 0.1;
    double expected = -model.k_r * std::pow(model.overdrive(v_gd), model.alpha / 2) * 0.1;
    EXPECT_LT(relative(model.current(1.0, -0.1), expected), 1e-12);
    std::cout << "I(1.0, -0.1) = " << model.current(1.0, -0.1) << " A\n";
}

TEST(FitModel, GradingBelowAlphaKeepsTheOffCurrentFalling) {
    SCOPED_TRACE("with g below alpha the off current falls as V_GS falls");
    AlphaPower model = known_model();
    model.grading = model.alpha - 0.1;
    std::vector<double> currents;
    for (double v_gs : {0.2, 0.1, 0.0})
        currents.push_back(model.current(v_gs, model.vdd));
    EXPECT_LT(currents[1], currents[0]);
    EXPECT_LT(currents[2], currents[1]);
    EXPECT_GT(currents[2], 0);
    std::cout << "g " << model.grading << ": " << currents[0] << ", " << currents[1] << ", " << currents[2]
              << " A at V_GS 0.2, 0.1, 0\n";
}

TEST(FitModel, GradingAboveAlphaMakesTheOffCurrentRise) {
    SCOPED_TRACE("with g above alpha the off current rises as V_GS falls");
    AlphaPower model = known_model();
    model.grading = model.alpha + 0.1;
    std::vector<double> currents;
    for (double v_gs : {0.2, 0.1, 0.0})
        currents.push_back(model.current(v_gs, model.vdd));
    EXPECT_GT(currents[1], currents[0]);
    EXPECT_GT(currents[2], currents[1]);
    std::cout << "g " << model.grading << ": " << currents[0] << ", " << currents[1] << ", " << currents[2]
              << " A at V_GS 0.2, 0.1, 0\n";
}

TEST(FitModel, ReverseGainReproducesTheReverseCurrent) {
    SCOPED_TRACE("K_r from I_Dr gives -I_Dr back at V_GD = V_DD, V_SD = V_Dr");
    AlphaPower model = known_model();
    double reverse_current = 2.05e-4;
    double forward_voltage = 0.74;
    model.k_r = model.reverse_gain(reverse_current, forward_voltage);
    double v_ds = -forward_voltage;
    double v_gs = model.vdd + v_ds;
    EXPECT_LT(relative(model.current(v_gs, v_ds), -reverse_current), 1e-12);
    std::cout << "K_r = " << model.k_r << ", I(" << v_gs << ", " << v_ds << ") = " << model.current(v_gs, v_ds)
              << " A\n";
}

TEST(FitModel, PaperGainIsTheCurrentOverTheOverdrivePower) {
    SCOPED_TRACE("the paper's K_s = I_D0 / (V_DD - V_T)^alpha");
    EXPECT_DOUBLE_EQ(paper_k_s(2e-4, 1.8, 0.5, 1.0), 2e-4 / 1.3);
    EXPECT_LT(relative(paper_k_s(2e-4, 1.8, 0.45, 1.3), 2e-4 / std::pow(1.35, 1.3)), 1e-14);
}
