// Hand-written truth tables for tests
#pragma once

#include "characterize/truth.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace jetrim {

// Read tests/cases/truth/CELL.txt: a header of pin names, inputs first and
// the outputs last, then one row per input vector in the simulator's order,
// where row k sets input i to bit i of k. A row out of that order, or of the
// wrong length, fails, so that a hand table can never be compared shifted.
inline TruthTable read_hand_table(const std::string& cell, std::size_t outputs = 1) {
    std::string path = std::string(JETRIM_SOURCE_DIR) + "/tests/cases/truth/" + cell + ".txt";
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + " not found");
    TruthTable table;
    std::vector<std::string> pins;
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        if (pins.empty()) {
            for (std::string pin; fields >> pin;)
                pins.push_back(pin);
            if (pins.size() <= outputs)
                throw std::runtime_error(path + ": the header names no input");
            table.inputs.assign(pins.begin(), pins.end() - static_cast<long>(outputs));
            table.outputs.assign(pins.end() - static_cast<long>(outputs), pins.end());
            continue;
        }

        // Check the row's inputs against its vector
        std::vector<int> levels;
        for (int level; fields >> level;)
            levels.push_back(level);
        std::size_t vector = table.levels.size();
        if (levels.size() != pins.size() || !fields.eof())
            throw std::runtime_error(path + ": row " + std::to_string(vector) + " does not hold one level per pin");
        for (std::size_t k = 0; k < table.inputs.size(); ++k)
            if (levels[k] != static_cast<int>((vector >> k) & 1u))
                throw std::runtime_error(path + ": row " + std::to_string(vector) + " is not input vector " +
                                         std::to_string(vector));
        table.levels.emplace_back(levels.begin() + static_cast<long>(table.inputs.size()), levels.end());
    }
    if (table.levels.size() != (std::size_t{1} << table.inputs.size()))
        throw std::runtime_error(path + ": " + std::to_string(table.levels.size()) + " rows for " +
                                 std::to_string(table.inputs.size()) + " inputs");
    return table;
}

}  // namespace jetrim
