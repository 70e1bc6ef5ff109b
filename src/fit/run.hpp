// Fit runs
#pragma once

#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"

#include <string>

namespace jetrim {

// Sweep a device at a corner in one ngspice session under root/build/runs/COMMAND.
DeviceSweeps sweep_device(const Kit& kit, const Corner& corner, const Device& device, const std::string& header_file,
                          const std::string& command, const std::string& root = ".");

}  // namespace jetrim
