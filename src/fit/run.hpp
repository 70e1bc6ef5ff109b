// Fit runs
#pragma once

#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"

#include <string>

namespace jetrim {

// Write the corner's model header (the kit's section, or a given file) into
// a device's run tree and return its absolute path.
std::string write_device_header(const Kit& kit, const Corner& corner, const std::string& header_file,
                                const std::string& tree);

// Sweep a device at a corner in one ngspice session under root/build/runs/COMMAND.
DeviceSweeps sweep_device(const Kit& kit, const Corner& corner, const Device& device, const std::string& header_file,
                          const std::string& command, const std::string& root = ".");

}  // namespace jetrim
