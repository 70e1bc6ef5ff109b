// Truth tables and arcs
#pragma once

#include "characterize/context.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// Output levels for every input vector; vector k sets input i to bit i of k.
struct TruthTable {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::vector<int>> levels;  // [vector][output]
};

// One input-to-output arc with one sensitising state of the other inputs.
struct SideState {
    std::map<std::string, int> levels;
    bool positive = false;  // output follows the input in this state
};

struct ArcSpec {
    std::string input;
    std::string output;
    std::string timing_sense;  // positive_unate, negative_unate, non_unate
    std::vector<SideState> states;
};

// Classify output voltages as levels, failing on one between the rails.
std::vector<int> classify_levels(const std::vector<double>& voltages, double vdd, const std::string& where);

// Run the DC deck over every input vector.
TruthTable simulate_truth_table(const CellSetup& setup);

// Write an output's function as a sum of products in Liberty syntax.
std::string liberty_function(const TruthTable& table, std::size_t output);

// Find each input-to-output pair with its sensitising states and sense.
std::vector<ArcSpec> find_arcs(const TruthTable& table);

}  // namespace jetrim
