// Inverter arc for tests
#pragma once

#include "characterize/truth.hpp"

namespace jetrim {

// The one arc of an inverter, A to Y, with no side input.
inline ArcSpec inverter_arc() {
    ArcSpec arc;
    arc.input = "A";
    arc.output = "Y";
    arc.timing_sense = "negative_unate";
    arc.states.push_back(SideState{});
    return arc;
}

}  // namespace jetrim
