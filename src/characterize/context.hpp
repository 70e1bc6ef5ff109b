// Characterisation set-up
#pragma once

#include "characterize/waveform.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace jetrim {

// What every deck of one cell at one corner shares.
struct CellSetup {
    const Kit* kit = nullptr;
    Corner corner;
    std::string cell;           // full name
    std::string netlist;        // absolute path
    std::string header;         // absolute path of the model header file
    std::vector<std::string> ports;    // subcircuit order
    std::vector<std::string> inputs;   // LEF order
    std::vector<std::string> outputs;
    std::string command = "lib";
    int jobs = 1;

    // The waveform that drives the inputs, or none for a straight ramp
    std::shared_ptr<const DriverWaveform> waveform;

    // The cell and corner that begin each progress line
    std::string label() const { return cell + " " + corner.name; }
};

// Read the port order of a subcircuit, failing if the netlist lacks it.
std::vector<std::string> read_subcircuit_ports(const std::string& netlist, const std::string& cell);

// Build the cell set-up: netlist ports, pins and the header file in the run
// tree, in build/runs/COMMAND/CORNER/CELL unless header_folder is given.
CellSetup make_setup(const Kit& kit, const Corner& corner, const std::string& cell, const std::string& netlist,
                     const std::string& header_file, const std::string& command, int jobs,
                     const std::string& header_folder = "");

// Write the corner's model header (the kit's section, or a copy of a given
// file) as folder/header.spice and return its absolute path.
std::string write_model_header(const Kit& kit, const Corner& corner, const std::string& header_file,
                               const std::string& folder);

// The node a pin of the cell under test sits on.
std::string pin_node(const std::string& pin);

// An instance line with each pin on its node; rename maps pins to other nodes.
std::string instance_line(const CellSetup& setup, const std::string& instance,
                          const std::map<std::string, std::string>& rename = {});

// Sources holding the other inputs at their levels, 1 at the supply and 0 at ground.
std::string side_sources(const CellSetup& setup, const std::map<std::string, int>& levels);

// Template values every deck takes: title, header, netlist and the rails.
std::map<std::string, std::string> common_values(const CellSetup& setup, const std::string& title);

// Format a number for a deck with enough digits for picosecond edges near microseconds.
std::string spice_number(double value);

}  // namespace jetrim
