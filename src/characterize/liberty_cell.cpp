// Liberty cell from measurements

#include "characterize/liberty_cell.hpp"

#include "kit/error.hpp"
#include "liberty/closure.hpp"

#include <algorithm>
#include <fmt/format.h>

namespace jetrim {

Table liberty_table(const Table& table) {
    Table scaled;
    for (double value : table.index_1)
        scaled.index_1.push_back(value * 1e9);
    for (double value : table.index_2)
        scaled.index_2.push_back(value * 1e12);
    for (const auto& row : table.values) {
        scaled.values.emplace_back();
        for (double value : row)
            scaled.values.back().push_back(value * 1e9);
    }
    return scaled;
}

liberty::Cell liberty_cell_of(const CellSetup& setup, double area, const CellResult& result,
                              const std::vector<bool>& written, double max_transition) {
    if (written.size() != result.arcs.size())
        throw Error(fmt::format("{}: {} arcs measured but {} marked written or not", setup.cell, result.arcs.size(),
                                written.size()));
    liberty::Cell cell;
    cell.name = setup.cell;
    cell.area = area;

    // Add the inputs with their mean capacitance
    for (const auto& input : setup.inputs) {
        auto found = result.capacitances.find(input);
        if (found == result.capacitances.end())
            throw Error(fmt::format("{}: input {} has no measured capacitance", setup.cell, input));
        const PinCapacitance& capacitance = found->second;
        cell.inputs.push_back({input, (capacitance.rise + capacitance.fall) / 2 * 1e12, capacitance.rise * 1e12,
                               capacitance.fall * 1e12, max_transition});
    }

    // Add the outputs with their written arcs
    for (const auto& output : setup.outputs) {
        auto function = result.functions.find(output);
        if (function == result.functions.end())
            throw Error(fmt::format("{}: output {} has no function", setup.cell, output));
        liberty::OutputPin pin;
        pin.name = output;
        pin.function = function->second;
        pin.max_transition = max_transition;
        std::vector<Table> transitions;
        for (std::size_t k = 0; k < result.arcs.size(); ++k) {
            const ArcResult& arc = result.arcs[k];
            if (arc.spec.output != output || !written[k])
                continue;
            liberty::Arc liberty_arc;
            liberty_arc.related_pin = arc.spec.input;
            liberty_arc.timing_sense = arc.spec.timing_sense;
            liberty_arc.cell_rise = liberty_table(arc.tables.cell_rise);
            liberty_arc.cell_fall = liberty_table(arc.tables.cell_fall);
            liberty_arc.rise_transition = liberty_table(arc.tables.rise_transition);
            liberty_arc.fall_transition = liberty_table(arc.tables.fall_transition);
            pin.arcs.push_back(liberty_arc);
            transitions.push_back(liberty_arc.rise_transition);
            transitions.push_back(liberty_arc.fall_transition);
        }

        // Close the output at the largest load its tables keep within max_transition
        if (!transitions.empty())
            pin.max_capacitance = closed_max_capacitance(transitions, max_transition, max_transition,
                                                         fmt::format("{} pin {}", setup.cell, output));
        cell.outputs.push_back(pin);
    }
    return cell;
}

}  // namespace jetrim
