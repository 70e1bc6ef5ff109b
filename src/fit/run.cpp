// Fit runs

#include "fit/run.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"

#include <filesystem>
#include <fmt/format.h>
#include <fstream>

namespace fs = std::filesystem;

namespace jetrim {

std::string write_device_header(const Kit& kit, const Corner& corner, const std::string& header_file,
                                const std::string& tree) {
    fs::create_directories(tree);
    std::string text = header_file.empty() ? kit.model_header(corner) : read_text(header_file);
    std::string path = tree + "/header.spice";
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file)
        throw Error(fmt::format("cannot write {}", path));
    return fs::absolute(path).lexically_normal().string();
}

DeviceSweeps sweep_device(const Kit& kit, const Corner& corner, const Device& device, const std::string& header_file,
                          const std::string& command, const std::string& root) {
    std::string tree = fmt::format("{}/build/runs/{}/{}/{}", root, command, corner.name, device.name);
    std::string header = write_device_header(kit, corner, header_file, tree);
    return run_sweeps(device, corner, header, tree + "/w0");
}

}  // namespace jetrim
