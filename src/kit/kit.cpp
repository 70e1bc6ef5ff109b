// Process kit access

#include "kit/kit.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace jetrim {

Supplies supply_set(const Corner& corner) {
    Supplies supplies;
    supplies.vpwr = corner.vdd;
    supplies.vgnd = 0;
    supplies.vpb = corner.vdd + corner.rbb;
    supplies.vnb = 0;
    return supplies;
}

void add_supplies(std::map<std::string, std::string>& values, const Corner& corner) {
    Supplies supplies = supply_set(corner);
    values["vpwr"] = fmt::format("{}", supplies.vpwr);
    values["vgnd"] = fmt::format("{}", supplies.vgnd);
    values["vpb"] = fmt::format("{}", supplies.vpb);
    values["vnb"] = fmt::format("{}", supplies.vnb);
}

Kit::Kit(std::string root) : root_(std::move(root)) {
    if (root_.empty())
        throw Error("kit: no kit given and PDK_ROOT is not set");
    if (!fs::exists(combined_library()))
        throw Error(fmt::format("kit {}: {} not found", root_, combined_library()));
    root_ = fs::absolute(root_).lexically_normal().string();
}

std::string Kit::default_root() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        return "";
    return std::string(pdk_root) + "/sky130A";
}

std::string Kit::combined_library() const { return root_ + "/libs.tech/combined/sky130.lib.spice"; }

std::string Kit::library_folder() const { return root_ + "/libs.ref/sky130_fd_sc_hd"; }

std::string Kit::shipped_liberty(const std::string& corner_name) const {
    return library_folder() + "/lib/sky130_fd_sc_hd__" + corner_name + ".lib";
}

std::string corner_lines(const Corner& corner) {
    return fmt::format(".temp {}\n.param vdd={} rbb={}\n", corner.temp, corner.vdd, corner.rbb);
}

std::string Kit::model_header(const Corner& corner) const {
    std::ifstream input(combined_library());
    if (!input)
        throw Error(fmt::format("kit: cannot read {}", combined_library()));
    std::string folder = fs::path(combined_library()).parent_path().string();

    // Copy the section's parameters and includes with absolute paths
    std::ostringstream header;
    header << fmt::format("* model header: .lib {} of {}\n", corner.process, combined_library());
    bool inside = false;
    bool found = false;
    std::string line;
    while (std::getline(input, line)) {
        std::string text = trim(line);
        std::string key = lower(text);
        if (!inside) {
            if (key == ".lib " + corner.process) {
                inside = found = true;
            }
            continue;
        }
        if (key.rfind(".endl", 0) == 0)
            break;
        if (key.empty() || key[0] == '*')
            continue;
        if (key.rfind(".include", 0) == 0) {
            std::string path = trim(text.substr(8));
            if (path.size() >= 2 && (path.front() == '"' || path.front() == '\''))
                path = path.substr(1, path.size() - 2);
            header << ".include " << (fs::path(folder) / path).lexically_normal().string() << "\n";
        } else if (key.rfind(".param", 0) == 0 || key.rfind(".option", 0) == 0) {
            header << text << "\n";
        } else {
            throw Error(fmt::format("kit: unexpected line in .lib {} of {}: {}", corner.process, combined_library(), text));
        }
    }
    if (!found)
        throw Error(fmt::format("kit: {} has no .lib {} section", combined_library(), corner.process));
    header << corner_lines(corner);
    return header.str();
}

void Kit::read_lef() const {
    if (!macros_.empty())
        return;
    std::string path = library_folder() + "/lef/sky130_fd_sc_hd.lef";
    std::ifstream input(path);
    if (!input)
        throw Error(fmt::format("kit: cannot read {}", path));

    // Collect each macro's size and signal pins
    static const std::regex macro_line(R"(^\s*MACRO\s+(\S+))");
    static const std::regex size_line(R"(^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+))");
    static const std::regex pin_line(R"(^\s*PIN\s+(\S+))");
    static const std::regex direction_line(R"(^\s*DIRECTION\s+(\w+))");
    static const std::regex use_line(R"(^\s*USE\s+(\w+))");
    std::string line;
    std::string current;
    std::string pin;
    std::string direction;
    std::smatch match;
    while (std::getline(input, line)) {
        if (std::regex_search(line, match, macro_line)) {
            current = match[1];
            macros_[current];
        } else if (current.empty()) {
            continue;
        } else if (std::regex_search(line, match, size_line)) {
            macros_[current].width = std::stod(match[1]);
            macros_[current].height = std::stod(match[2]);
        } else if (std::regex_search(line, match, pin_line)) {
            pin = match[1];
            direction.clear();
        } else if (!pin.empty() && std::regex_search(line, match, direction_line)) {
            direction = match[1];
        } else if (!pin.empty() && std::regex_search(line, match, use_line)) {
            if (match[1] == "SIGNAL" || match[1] == "CLOCK") {
                if (direction == "INPUT")
                    macros_[current].inputs.push_back(pin);
                else if (direction == "OUTPUT")
                    macros_[current].outputs.push_back(pin);
            }
            pin.clear();
        }
    }
    if (macros_.empty())
        throw Error(fmt::format("kit: no MACRO in {}", path));
}

const Kit::Macro& Kit::macro(const std::string& full_name) const {
    read_lef();
    auto found = macros_.find(full_name);
    if (found == macros_.end() || found->second.width <= 0)
        throw Error(fmt::format("unknown cell {}: not in the kit's LEF", full_name));
    return found->second;
}

void check_distinct_cells(const std::vector<std::string>& given, const std::vector<std::string>& full) {
    for (std::size_t k = 0; k < full.size(); ++k) {
        std::vector<std::string> names;
        for (std::size_t n = 0; n < full.size(); ++n)
            if (full[n] == full[k])
                names.push_back(given.at(n));
        if (names.size() < 2)
            continue;
        std::string listed;
        for (std::size_t n = 0; n < names.size(); ++n)
            listed += (n == 0 ? "" : n + 1 == names.size() ? " and " : ", ") + names[n];
        std::string times = names.size() == 2 ? "twice" : fmt::format("{} times", names.size());
        throw Error(fmt::format("--cells: {} is named {} ({}); give each cell once", full[k], times, listed));
    }
}

std::string Kit::full_cell_name(const std::string& name) const {
    read_lef();
    std::string full = name.rfind(library_prefix, 0) == 0 ? name : library_prefix + name;
    if (!macros_.count(full))
        throw Error(fmt::format("unknown cell {}: the kit's sky130_fd_sc_hd library has no {}", name, full));
    return full;
}

double Kit::cell_area(const std::string& full_name) const {
    const Macro& found = macro(full_name);
    return found.width * found.height;
}

std::vector<std::string> Kit::input_pins(const std::string& full_name) const { return macro(full_name).inputs; }

std::vector<std::string> Kit::output_pins(const std::string& full_name) const { return macro(full_name).outputs; }

std::vector<ShippedCorner> Kit::shipped_corners() const {
    std::vector<ShippedCorner> corners;
    std::string folder = library_folder() + "/lib";
    if (!fs::is_directory(folder))
        throw Error(fmt::format("kit: {} not found", folder));

    static const std::regex start(R"(operating_conditions\s*\(\s*\"?([^\")]+)\"?\s*\))");
    static const std::regex field(R"(^\s*(process|voltage|temperature)\s*:\s*([0-9.eE+-]+))");
    for (const auto& entry : fs::directory_iterator(folder)) {
        if (entry.path().extension() != ".lib")
            continue;
        std::ifstream input(entry.path());
        ShippedCorner corner;
        corner.file = entry.path().filename().string();
        std::string line;
        std::smatch match;
        bool inside = false;
        int fields = 0;
        int lines = 0;
        while (std::getline(input, line) && ++lines < 2000) {
            if (!inside && std::regex_search(line, match, start)) {
                corner.name = match[1];
                inside = true;
            } else if (inside && std::regex_search(line, match, field)) {
                double value = std::stod(match[2]);
                if (match[1] == "process")
                    corner.process = value;
                else if (match[1] == "voltage")
                    corner.voltage = value;
                else
                    corner.temperature = value;
                if (++fields == 3)
                    break;
            }
        }
        if (fields != 3)
            throw Error(fmt::format("kit: {} has no complete operating_conditions", entry.path().string()));
        corners.push_back(corner);
    }
    std::sort(corners.begin(), corners.end(), [](const auto& a, const auto& b) { return a.file < b.file; });

    // Keep one entry per corner, from the plain file where the kit also ships a variant such as _ccsnoise
    std::vector<ShippedCorner> unique;
    for (const auto& corner : corners) {
        auto same = std::find_if(unique.begin(), unique.end(), [&](const auto& kept) { return kept.name == corner.name; });
        if (same == unique.end()) {
            unique.push_back(corner);
            continue;
        }
        if (same->process != corner.process || same->voltage != corner.voltage || same->temperature != corner.temperature)
            throw Error(fmt::format("kit: {} and {} both hold corner {} under different operating conditions", same->file,
                                    corner.file, corner.name));
        if (corner.file == fmt::format("{}{}.lib", library_prefix, corner.name))
            *same = corner;
    }
    return unique;
}

}  // namespace jetrim
