// Fit runs

#include "fit/run.hpp"

#include "characterize/context.hpp"

#include <fmt/format.h>

namespace jetrim {

DeviceSweeps sweep_device(const Kit& kit, const Corner& corner, const Device& device, const std::string& header_file,
                          const std::string& command, const std::string& root) {
    std::string tree = fmt::format("{}/build/runs/{}/{}/{}", root, command, corner.name, device.name);
    std::string header = write_model_header(kit, corner, header_file, tree);
    return run_sweeps(device, corner, header, tree + "/w0");
}

}  // namespace jetrim
