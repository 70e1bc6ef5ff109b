// Inverter arc and set-up for tests
#pragma once

#include "characterize/context.hpp"
#include "characterize/truth.hpp"
#include "kit/corner.hpp"

#include <string>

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

// clkinv_2's ports at a corner of the locked table, with placeholder header
// and netlist paths for rendering decks.
inline CellSetup inverter_setup(const std::string& corner_name = "tt_025C_1v80") {
    CornerRequest request;
    request.name = corner_name;
    CellSetup setup;
    setup.corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    setup.cell = "sky130_fd_sc_hd__clkinv_2";
    setup.header = "header.spice";
    setup.netlist = "cell.spice";
    setup.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A"};
    setup.outputs = {"Y"};
    return setup;
}

}  // namespace jetrim
