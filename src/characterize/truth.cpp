// Truth tables and arcs

#include "characterize/truth.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <algorithm>
#include <fmt/format.h>

namespace jetrim {

std::vector<int> classify_levels(const std::vector<double>& voltages, double vdd, const std::string& where) {
    std::vector<int> levels;
    for (double voltage : voltages) {
        if (voltage <= 0.1 * vdd)
            levels.push_back(0);
        else if (voltage >= 0.9 * vdd)
            levels.push_back(1);
        else
            throw Error(fmt::format("{}: output at {:.4g} V lies between the rails of {} V", where, voltage, vdd));
    }
    return levels;
}

TruthTable simulate_truth_table(const CellSetup& setup) {
    TruthTable table;
    table.inputs = setup.inputs;
    table.outputs = setup.outputs;
    std::size_t vectors = std::size_t(1) << table.inputs.size();
    double vdd = setup.corner.vdd;

    // Build the input sources and their bit patterns
    std::string sources, patterns, alters, outputs;
    for (std::size_t i = 0; i < table.inputs.size(); ++i) {
        std::string node = pin_node(table.inputs[i]);
        sources += fmt::format("vin_{} {} 0 0\n", node, node);
        std::string bits;
        for (std::size_t k = 0; k < vectors; ++k)
            bits += fmt::format(" {}", ((k >> i) & 1) ? spice_number(vdd) : "0");
        patterns += fmt::format("compose levels_{} values{}\n", node, bits);
        alters += fmt::format("  let level = levels_{}[k]\n  alter vin_{} dc = $&level\n", node, node);
    }
    for (const auto& output : table.outputs)
        outputs += fmt::format(" {}=$&v({})", pin_node(output), pin_node(output));

    auto values = common_values(setup, fmt::format("truth table of {} at {}", setup.cell, setup.corner.name));
    values["dut"] = instance_line(setup, "xdut");
    values["input_sources"] = sources;
    values["input_vectors"] = patterns;
    values["vectors"] = std::to_string(vectors);
    values["alter_inputs"] = alters;
    values["output_values"] = outputs.substr(1);

    // Run the deck and read the levels
    RunFolder folder(setup.command, setup.corner.name, setup.cell, 0);
    std::string deck = folder.write_deck("truth.sp", render_deck("truth.sp", values));
    run_ngspice(folder, "truth.sp");
    std::vector<std::string> keys;
    for (const auto& output : table.outputs)
        keys.push_back(pin_node(output));
    auto lines = parse_results(read_text(folder.file("results.txt")), deck, keys, static_cast<int>(vectors));
    for (const auto& line : lines) {
        std::vector<double> voltages;
        for (const auto& key : keys)
            voltages.push_back(line.values.at(key));
        table.levels.push_back(classify_levels(voltages, vdd, fmt::format("{} vector {}", deck, line.point)));
    }
    return table;
}

std::string liberty_function(const TruthTable& table, std::size_t output) {
    std::size_t count = table.inputs.size();
    std::size_t vectors = std::size_t(1) << count;

    // List the cubes (care mask, value) that imply the output
    struct Cube {
        std::size_t care;
        std::size_t value;
    };
    std::vector<Cube> implicants;
    for (std::size_t care = 0; care < vectors; ++care)
        for (std::size_t value = 0; value < vectors; ++value) {
            if (value & ~care)
                continue;
            bool implies = true;
            for (std::size_t k = 0; k < vectors && implies; ++k)
                if ((k & care) == value && !table.levels[k][output])
                    implies = false;
            if (implies)
                implicants.push_back({care, value});
        }

    // Keep the prime implicants
    std::vector<Cube> primes;
    for (const auto& cube : implicants) {
        bool prime = true;
        for (const auto& other : implicants)
            if (other.care != cube.care && (other.care & cube.care) == other.care && (cube.value & other.care) == other.value)
                prime = false;
        if (prime)
            primes.push_back(cube);
    }

    // Cover the ones greedily, fewest literals first
    std::sort(primes.begin(), primes.end(), [](const Cube& a, const Cube& b) {
        int la = __builtin_popcountll(a.care), lb = __builtin_popcountll(b.care);
        return la != lb ? la < lb : a.value < b.value;
    });
    std::vector<bool> covered(vectors, false);
    std::vector<Cube> chosen;
    for (std::size_t k = 0; k < vectors; ++k) {
        if (!table.levels[k][output] || covered[k])
            continue;
        std::size_t best = primes.size();
        std::size_t best_gain = 0;
        for (std::size_t p = 0; p < primes.size(); ++p) {
            if ((k & primes[p].care) != primes[p].value)
                continue;
            std::size_t gain = 0;
            for (std::size_t m = 0; m < vectors; ++m)
                if (!covered[m] && (m & primes[p].care) == primes[p].value)
                    ++gain;
            if (gain > best_gain) {
                best_gain = gain;
                best = p;
            }
        }
        chosen.push_back(primes[best]);
        for (std::size_t m = 0; m < vectors; ++m)
            if ((m & primes[best].care) == primes[best].value)
                covered[m] = true;
    }
    if (chosen.empty())
        return "0";

    std::vector<std::string> terms;
    for (const auto& cube : chosen) {
        if (cube.care == 0)
            return "1";
        std::string term;
        for (std::size_t i = 0; i < count; ++i) {
            if (!((cube.care >> i) & 1))
                continue;
            if (!term.empty())
                term += "&";
            term += ((cube.value >> i) & 1) ? table.inputs[i] : "!" + table.inputs[i];
        }
        terms.push_back("(" + term + ")");
    }
    std::string function;
    for (const auto& term : terms)
        function += (function.empty() ? "" : " | ") + term;
    return function;
}

std::vector<ArcSpec> find_arcs(const TruthTable& table) {
    std::vector<ArcSpec> arcs;
    std::size_t count = table.inputs.size();
    std::size_t vectors = std::size_t(1) << count;
    for (std::size_t o = 0; o < table.outputs.size(); ++o)
        for (std::size_t i = 0; i < count; ++i) {
            ArcSpec arc;
            arc.input = table.inputs[i];
            arc.output = table.outputs[o];
            bool positive = false, negative = false;

            // Try each state of the other inputs
            for (std::size_t k = 0; k < vectors; ++k) {
                if ((k >> i) & 1)
                    continue;
                int low = table.levels[k][o];
                int high = table.levels[k | (std::size_t(1) << i)][o];
                if (low == high)
                    continue;
                SideState state;
                state.positive = high > low;
                for (std::size_t s = 0; s < count; ++s)
                    if (s != i)
                        state.levels[table.inputs[s]] = (k >> s) & 1;
                (state.positive ? positive : negative) = true;
                arc.states.push_back(state);
            }
            if (arc.states.empty())
                continue;
            arc.timing_sense = positive && negative ? "non_unate" : positive ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    return arcs;
}

}  // namespace jetrim
