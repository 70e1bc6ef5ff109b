// Characterisation set-up

#include "characterize/context.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"

#include <algorithm>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace jetrim {

std::vector<std::string> read_subcircuit_ports(const std::string& netlist, const std::string& cell) {
    std::ifstream input(netlist);
    if (!input)
        throw Error(fmt::format("netlist {} not found", netlist));

    // Join continuation lines of the .subckt card
    std::string line;
    std::vector<std::string> words;
    bool inside = false;
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        std::string first;
        fields >> first;
        if (inside) {
            if (first != "+")
                break;
        } else {
            std::string name;
            if (lower(first) != ".subckt" || !(fields >> name) || name != cell)
                continue;
            inside = true;
        }
        std::string word;
        while (fields >> word) {
            if (word.find('=') != std::string::npos)
                break;
            words.push_back(word);
        }
    }
    if (!inside)
        throw Error(fmt::format("netlist {} has no .subckt {}", netlist, cell));
    return words;
}

CellSetup make_setup(const Kit& kit, const Corner& corner, const std::string& cell, const std::string& netlist,
                     const std::string& header_file, const std::string& command, int jobs,
                     const std::string& header_folder) {
    CellSetup setup;
    setup.kit = &kit;
    setup.corner = corner;
    setup.cell = cell;
    setup.command = command;
    setup.jobs = std::max(1, jobs);
    if (!fs::exists(netlist))
        throw Error(fmt::format("netlist {} not found", netlist));
    setup.netlist = fs::absolute(netlist).lexically_normal().string();
    setup.ports = read_subcircuit_ports(setup.netlist, cell);
    setup.inputs = kit.input_pins(cell);
    setup.outputs = kit.output_pins(cell);

    // Check that every signal pin is a port
    for (const auto& pin : setup.inputs)
        if (std::find(setup.ports.begin(), setup.ports.end(), pin) == setup.ports.end())
            throw Error(fmt::format("netlist {}: .subckt {} has no port {}", netlist, cell, pin));
    for (const auto& pin : setup.outputs)
        if (std::find(setup.ports.begin(), setup.ports.end(), pin) == setup.ports.end())
            throw Error(fmt::format("netlist {}: .subckt {} has no port {}", netlist, cell, pin));

    // Write the model header once for the cell's runs
    std::string folder =
        header_folder.empty() ? fmt::format("build/runs/{}/{}/{}", command, corner.name, cell) : header_folder;
    setup.header = write_model_header(kit, corner, header_file, folder);
    return setup;
}

std::string write_model_header(const Kit& kit, const Corner& corner, const std::string& header_file,
                               const std::string& folder) {
    fs::create_directories(folder);
    std::string text = header_file.empty() ? kit.model_header(corner) : read_text(header_file);
    std::string path = folder + "/header.spice";
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file)
        throw Error(fmt::format("cannot write {}", path));
    return fs::absolute(path).lexically_normal().string();
}

std::string pin_node(const std::string& pin) { return lower(pin); }

std::string instance_line(const CellSetup& setup, const std::string& instance,
                          const std::map<std::string, std::string>& rename) {
    std::string line = instance;
    for (const auto& port : setup.ports) {
        auto found = rename.find(port);
        line += " " + (found != rename.end() ? found->second : pin_node(port));
    }
    return line + " " + setup.cell;
}

std::string side_sources(const CellSetup& setup, const std::map<std::string, int>& levels) {
    std::string sources;
    for (const auto& [pin, level] : levels)
        sources += fmt::format("vside_{} {} 0 {}\n", pin_node(pin), pin_node(pin), level ? spice_number(setup.corner.vdd) : "0");
    return sources;
}

std::map<std::string, std::string> common_values(const CellSetup& setup, const std::string& title) {
    std::map<std::string, std::string> values;
    values["title"] = title;
    values["header"] = setup.header;
    values["netlist"] = setup.netlist;
    add_supplies(values, setup.corner);
    return values;
}

std::string spice_number(double value) { return fmt::format("{:.12g}", value); }

}  // namespace jetrim
