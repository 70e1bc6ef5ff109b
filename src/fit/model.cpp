// Alpha-power model

#include "fit/model.hpp"

#include <cmath>

namespace jetrim {

namespace {

const double boltzmann = 1.380649e-23;
const double charge = 1.602176634e-19;
const double zero_celsius = 273.15;

}  // namespace

double thermal_voltage(double temp) { return boltzmann * (temp + zero_celsius) / charge; }

double softplus(double x) {
    if (x > 0)
        return x + std::log1p(std::exp(-x));
    return std::log1p(std::exp(x));
}

double AlphaPower::overdrive(double v_gs) const {
    double scale = slope * thermal;
    return scale * softplus((v_gs - v_t) / scale);
}

double AlphaPower::k_t() const { return k_s * std::pow(overdrive(vdd), alpha / 2) / v_d0; }

double AlphaPower::knee(double v_gs) const { return v_d0 * std::pow(overdrive(v_gs) / overdrive(vdd), alpha / 2); }

double AlphaPower::graded_lambda(double v_gs) const {
    return lambda * std::pow(overdrive(vdd) / overdrive(v_gs), grading);
}

GateTerms AlphaPower::gate_terms(double v_gs) const {
    double overdrive_gs = overdrive(v_gs);
    GateTerms gate;
    gate.v_gs = v_gs;
    gate.knee = knee(v_gs);
    gate.triode = k_t() * std::pow(overdrive_gs, alpha / 2);
    gate.saturation = k_s * std::pow(overdrive_gs, alpha);
    gate.lambda = graded_lambda(v_gs);
    return gate;
}

double AlphaPower::forward_current(const GateTerms& gate, double v_ds) {
    // Triode below the knee, saturation above it
    if (v_ds < gate.knee)
        return gate.triode * v_ds;
    return gate.saturation * (1 + gate.lambda * (v_ds - gate.knee));
}

double AlphaPower::current(double v_gs, double v_ds) const {
    // Reverse triode, controlled from the drain side
    if (v_ds < 0) {
        double v_gd = v_gs - v_ds;
        return k_r * std::pow(overdrive(v_gd), alpha / 2) * v_ds;
    }
    return forward_current(gate_terms(v_gs), v_ds);
}

double AlphaPower::reverse_gain(double reverse_current, double forward_voltage) const {
    return reverse_current / (forward_voltage * std::pow(overdrive(vdd), alpha / 2));
}

double paper_k_s(double i_d0, double vdd, double v_t, double alpha) { return i_d0 / std::pow(vdd - v_t, alpha); }

}  // namespace jetrim
