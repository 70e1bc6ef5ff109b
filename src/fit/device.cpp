// Fitted devices

#include "fit/device.hpp"

#include "kit/error.hpp"

#include <fmt/format.h>

namespace jetrim {

namespace {

const char* model_prefix = "sky130_fd_pr__";

// Contact side of a single finger's diffusion, from the kit's extracted cells
const double diffusion_length = 0.265;

}  // namespace

const std::vector<Device>& fit_devices() {
    static const std::vector<Device> devices = {
        {"nfet_01v8", "sky130_fd_pr__nfet_01v8", 1, 0.42, 0.15},
        {"pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", -1, 1.0, 0.15},
        {"pfet_01v8", "sky130_fd_pr__pfet_01v8", -1, 1.0, 0.15},
        {"nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", 1, 1.0, 0.15},
        {"pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", -1, 1.0, 0.35},
    };
    return devices;
}

const Device& find_device(const std::string& name) {
    std::string short_name = name.rfind(model_prefix, 0) == 0 ? name.substr(std::string(model_prefix).size()) : name;
    std::string known;
    for (const auto& device : fit_devices()) {
        if (device.name == short_name)
            return device;
        known += (known.empty() ? "" : ", ") + device.name;
    }
    throw Error(fmt::format("--device: unknown device {}; the fit knows {}", name, known));
}

double junction_area(const Device& device) { return device.width * diffusion_length; }

double junction_perimeter(const Device& device) { return 2 * (device.width + diffusion_length); }

const std::vector<Flavour>& flavours() {
    static const std::vector<Flavour> list = {
        {"hd", "nfet_01v8", "pfet_01v8_hvt", 2, 3, "sky130_fd_sc_hd__clkinv_2", true},
        {"svt", "nfet_01v8", "pfet_01v8", 7, 6, "jetrim_inverter_svt", false},
        {"lvt", "nfet_01v8_lvt", "pfet_01v8_lvt", 1, 2, "jetrim_inverter_lvt", false},
    };
    return list;
}

}  // namespace jetrim
