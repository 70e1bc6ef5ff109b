// Known alpha-power model for fit tests
#pragma once

#include "fit/model.hpp"

namespace jetrim {

// An NMOS-like model near nfet_01v8 at 1.8 V with every extension switched on
inline AlphaPower known_model(double lambda) {
    AlphaPower model;
    model.vdd = 1.8;
    model.thermal = thermal_voltage(25);
    model.v_t = 0.45;
    model.alpha = 1.3;
    model.k_s = 1.4e-4;
    model.v_d0 = 0.6;
    model.lambda = lambda;
    model.grading = 0.8;
    model.slope = 1.4;
    model.k_r = 1.1e-4;
    return model;
}

}  // namespace jetrim
