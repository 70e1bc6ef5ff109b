// Alpha-power model
#pragma once

#include <string>

namespace jetrim {

// Thermal voltage kT/q at a temperature in C.
double thermal_voltage(double temp);

// ln(1 + exp(x)) without overflow above or underflow below.
double softplus(double x);

// The terms of the forward current that depend on V_GS alone, which every
// point of one output curve shares
struct GateTerms {
    double v_gs = 0;
    double knee = 0;          // V_D0'
    double triode = 0;        // K_t V_ov^(alpha/2)
    double saturation = 0;    // K_s V_ov^alpha
    double lambda = 0;        // graded lambda
};

// The modified alpha-power law with graded lambda and the smooth overdrive,
// in the device's own sense (V_GS, V_DS and the drain-to-source current of an
// NMOS; V_SG, V_SD and the source-to-drain current of a PMOS).
struct AlphaPower {
    double vdd = 0;
    double thermal = 0;     // V_t
    double v_t = 0;         // V_T
    double alpha = 1;
    double k_s = 0;         // A / V^alpha
    double v_d0 = 0;        // V_D0
    double lambda = 0;      // lambda_0, per V
    double grading = 0;     // g
    double slope = 1;       // n
    double k_r = 0;         // A / V^(1 + alpha/2)

    // V_ov = n V_t ln(1 + exp((v - V_T) / (n V_t)))
    double overdrive(double v_gs) const;

    // K_t = K_s V_ov(V_DD)^(alpha/2) / V_D0, from continuity at V_D0'
    double k_t() const;

    // V_D0' = V_D0 (V_ov / V_ov(V_DD))^(alpha/2)
    double knee(double v_gs) const;

    // lambda_0 (V_ov(V_DD) / V_ov)^g
    double graded_lambda(double v_gs) const;

    // The forward current's terms at one gate voltage
    GateTerms gate_terms(double v_gs) const;

    // Forward current (V_DS >= 0) from the terms of its gate voltage
    static double forward_current(const GateTerms& gate, double v_ds);

    // Drain current in every region
    double current(double v_gs, double v_ds) const;

    // K_r from the reverse current I_Dr at V_GD = V_DD and V_SD = V_Dr
    double reverse_gain(double reverse_current, double forward_voltage) const;
};

// The paper's K_s = I_D0 / (V_DD - V_T)^alpha, its lambda = 0 form.
double paper_k_s(double i_d0, double vdd, double v_t, double alpha);

}  // namespace jetrim
