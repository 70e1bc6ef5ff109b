// Corners and netlists for simulation tests
#pragma once

#include "kit/corner.hpp"

#include <filesystem>
#include <stdexcept>
#include <string>

namespace jetrim {

// A corner of the locked table by name.
inline Corner table_corner(const std::string& name) {
    CornerRequest request;
    request.name = name;
    return resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
}

// The extracted netlist of a cell, which make extract writes.
inline std::string netlist_of(const std::string& name) {
    std::string path = "build/extracted/" + name + ".spice";
    if (!std::filesystem::exists(path))
        throw std::runtime_error(path + " is missing; run make extract");
    return path;
}

}  // namespace jetrim
