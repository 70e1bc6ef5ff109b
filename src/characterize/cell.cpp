// Cell characterisation

#include "characterize/cell.hpp"

#include "kit/error.hpp"
#include "kit/progress.hpp"

#include <algorithm>
#include <fmt/format.h>

namespace jetrim {

std::vector<ArcSpec> cell_arcs(const std::string& cell, const TruthTable& truth) {
    auto specs = find_arcs(truth);
    if (specs.empty())
        throw Error(fmt::format("{}: no input switches an output", cell));
    for (const auto& input : truth.inputs) {
        auto found = std::find_if(specs.begin(), specs.end(), [&](const ArcSpec& spec) { return spec.input == input; });
        if (found == specs.end())
            throw Error(fmt::format("{}: input {} switches no output, so it has no arc to time and no capacitance to measure",
                                    cell, input));
    }
    return specs;
}

ArcIndex ranged_index(ArcSimulator& simulator, const ArcSpec& spec, const ArcIndex& kit, double max_transition) {
    std::string label = fmt::format("{} {} to {}", simulator.setup().label(), spec.input, spec.output);
    ArcIndex index = kit;

    // End the slew axis at max_transition
    index.index_1 = stretch_axis(kit.index_1, max_transition);

    // End the load axis where the output reaches max_transition
    index.range = measure_range_row(simulator, spec, index.index_1.front(), max_transition, kit.index_2);
    double end = load_axis_end(index.range, max_transition, kit.index_2.back(), label);
    index.index_2 = stretch_axis(kit.index_2, end);
    print_line(fmt::format("{}: slew axis {:.4g} to {:.4g} ns, load axis {:.4g} to {:.4g} pF (the kit's ends at {:.4g} pF)",
                           label, index.index_1.front(), index.index_1.back(), index.index_2.front(),
                           index.index_2.back(), kit.index_2.back()));
    return index;
}

CellResult characterize_cell(const CellSetup& setup, const Thresholds& thresholds, const IndexStart& start,
                             const std::string& command_line) {
    CellResult result;
    result.cell = setup.cell;
    result.index.command = command_line;
    result.index.range = start.committed ? start.committed->range : start.range;

    // Find the function and arcs from the DC truth table
    result.truth = simulate_truth_table(setup);
    auto specs = cell_arcs(setup.cell, result.truth);
    for (std::size_t o = 0; o < result.truth.outputs.size(); ++o)
        result.functions[result.truth.outputs[o]] = liberty_function(result.truth, o);
    for (const auto& [output, function] : result.functions)
        print_line(fmt::format("{}: {} = {}", setup.label(), output, function));

    // Characterise each arc from its starting index
    for (const auto& spec : specs) {
        std::string key = spec.input + " " + spec.output;
        ArcIndex index;
        bool refine = true;
        if (start.committed) {
            auto found = start.committed->arcs.find(key);
            if (found == start.committed->arcs.end())
                throw Error(fmt::format("{}: the committed index has no arc {}", setup.cell, key));
            index = found->second;
            refine = false;
        } else {
            auto found = start.kit.find(key);
            if (found == start.kit.end())
                throw Error(fmt::format("{}: the kit's Liberty has no arc {}", setup.cell, key));
            index = found->second;
        }
        ArcSimulator simulator(setup, spec, thresholds);
        if (refine && !start.reference)
            index = ranged_index(simulator, spec, index, start.range.max_transition);
        ArcResult arc = characterize_arc(simulator, spec, index, refine);
        print_line(fmt::format("{} {} to {}: {} sense, index {}x{}, step the slew over {}, {} points, {} transients in "
                               "{:.1f} s ({:.1f} s in references), worst centre {:.2f}, simulator {:.2f}{}",
                               setup.label(), spec.input, spec.output, spec.timing_sense, arc.index.index_1.size(),
                               arc.index.index_2.size(), arc.index.step_divisor, arc.points, arc.transients,
                               arc.seconds, arc.reference_seconds, arc.worst_centre.value, arc.worst_simulator.value,
                               arc.left_out ? ", left out: " + arc.miss : ""));
        result.index.arcs[key] = arc.index;
        result.index.arcs[key].range = index.range;
        result.index_changed = result.index_changed || arc.index_changed;
        result.transients += arc.transients;
        result.seconds += arc.seconds;
        result.arcs.push_back(arc);
    }

    // Measure each input's capacitance in its first arc
    for (const auto& input : setup.inputs)
        for (std::size_t k = 0; k < specs.size(); ++k)
            if (specs[k].input == input) {
                double hold = capacitance_hold(result.arcs[k].tables);
                PinCapacitance capacitance = measure_capacitance(setup, specs[k], thresholds, hold);
                print_line(fmt::format("{} {}: delay-effective capacitance rise {:.4g} fF, fall {:.4g} fF; whole edge "
                                       "rise {:.4g} fF, fall {:.4g} fF",
                                       setup.label(), input, capacitance.rise * 1e15, capacitance.fall * 1e15,
                                       capacitance.whole_rise * 1e15, capacitance.whole_fall * 1e15));
                result.capacitances[input] = capacitance;
                break;
            }
    return result;
}

}  // namespace jetrim
