// Opened ring in OpenSTA

#include "ring/opened.hpp"

#include "kit/error.hpp"
#include "ring/sta.hpp"
#include "spice/template.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

// OpenSTA's times are set to ns by the script
constexpr double nanosecond = 1e-9;

double figure(const std::map<std::string, double>& values, const std::string& name, const std::string& where) {
    auto found = values.find(name);
    if (found == values.end())
        throw Error(fmt::format("{}: OpenSTA printed no {}", where, name));
    return found->second;
}

}  // namespace

std::string opened_ring_verilog(const std::string& design, const std::string& cell, const std::string& input_pin,
                                const std::string& output_pin, int stages) {
    if (stages < 1)
        throw Error(fmt::format("an opened ring needs at least one stage, not {}", stages));
    std::string text = fmt::format("// Opened ring of {} {}\nmodule {} (in, out);\n  input in;\n  output out;\n",
                                   stages, cell, design);
    if (stages > 1) {
        text += "  wire";
        for (int k = 1; k < stages; ++k)
            text += fmt::format("{} n{}", k > 1 ? "," : "", k);
        text += ";\n";
    }
    text += "  wire load_out;\n";

    // Chain the stages, then load the last one with one more
    for (int k = 1; k <= stages; ++k) {
        std::string from = k == 1 ? "in" : fmt::format("n{}", k - 1);
        std::string to = k == stages ? "out" : fmt::format("n{}", k);
        text += fmt::format("  {} stage{} (.{}({}), .{}({}));\n", cell, k, input_pin, from, output_pin, to);
    }
    text += fmt::format("  {} load (.{}(out), .{}(load_out));\n", cell, input_pin, output_pin);
    return text + "endmodule\n";
}

OpenedRing read_opened_ring(const std::map<std::string, double>& values, const OpenedRingOptions& options,
                            const std::string& where) {
    OpenedRing ring;
    double iterations = figure(values, "iterations", where);
    ring.input_transition = {figure(values, "rise_transition_ns", where) * nanosecond,
                             figure(values, "fall_transition_ns", where) * nanosecond};
    ring.mismatch_pct = {figure(values, "rise_mismatch_pct", where), figure(values, "fall_mismatch_pct", where)};

    // Check the iteration's count and its result
    if (iterations != std::floor(iterations) || iterations < 1 || iterations > options.iterations)
        throw Error(fmt::format("{}: OpenSTA reports {} iterations of the input transition, the bound is {}", where,
                                iterations, options.iterations));
    ring.iterations = static_cast<int>(iterations);
    if (!(ring.mismatch_pct.rise <= options.tolerance_pct) || !(ring.mismatch_pct.fall <= options.tolerance_pct))
        throw Error(fmt::format("{}: the input transition did not reach the last stage's within {}% in {} "
                                "iterations (rise {:.3g}%, fall {:.3g}%)",
                                where, options.tolerance_pct, ring.iterations, ring.mismatch_pct.rise,
                                ring.mismatch_pct.fall));

    // Read the paths and the stages
    ring.rising_start = figure(values, "rising_start_path_ns", where) * nanosecond;
    ring.falling_start = figure(values, "falling_start_path_ns", where) * nanosecond;
    for (int k = 1; k <= options.stages; ++k)
        ring.stages.push_back({figure(values, fmt::format("stage_{}_rise_ns", k), where) * nanosecond,
                               figure(values, fmt::format("stage_{}_fall_ns", k), where) * nanosecond});
    for (double path : {ring.rising_start, ring.falling_start})
        if (!(path > 0))
            throw Error(fmt::format("{}: a path delay of {:.4g} s is not positive", where, path));
    return ring;
}

OpenedRing time_opened_ring(const RunFolder& folder, const std::string& library, const std::string& cell,
                            const std::string& input_pin, const std::string& output_pin,
                            const OpenedRingOptions& options) {
    if (!fs::is_regular_file(library))
        throw Error(fmt::format("library {} not found", library));

    // Write the netlist beside the run folder, which the run empties
    const std::string design = "opened_ring";
    fs::path netlist = fs::path(folder.path()).parent_path() / fmt::format("{}_{}.v", design, options.stages);
    std::ofstream(netlist) << opened_ring_verilog(design, cell, input_pin, output_pin, options.stages);
    if (!fs::exists(netlist))
        throw Error(fmt::format("cannot write {}", netlist.string()));

    std::map<std::string, std::string> variables{
        {"library", fs::absolute(library).lexically_normal().string()},
        {"netlist", fs::absolute(netlist).lexically_normal().string()},
        {"design", design},
        {"output_pin", output_pin},
        {"stages", std::to_string(options.stages)},
        {"iterations", std::to_string(options.iterations)},
        {"tolerance_pct", fmt::format("{}", options.tolerance_pct)},
        {"first_transition_ns", fmt::format("{}", options.first_transition / nanosecond)},
    };
    auto values = run_sta(folder, project_folder() + "/sta/ring_case.tcl", variables);
    return read_opened_ring(values, options, fmt::format("opened ring of {} {} on {}", options.stages, cell, library));
}

}  // namespace jetrim
