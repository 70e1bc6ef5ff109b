// Paths bench

#include "paths/bench.hpp"

#include "characterize/arc.hpp"
#include "characterize/context.hpp"
#include "kit/error.hpp"
#include "kit/progress.hpp"
#include "kit/text.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "paths/chain.hpp"
#include "ring/sta.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <map>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

// The first window after each edge is 2 ns at 1.8 V and grows as the
// inverse square of the supply, since the chain's delay grows at least that
// fast (0.68 ns at 1.8 V, 2.3 ns at 1.2 V) and each extension reruns the
// whole transient. The deck doubles it, at most three times, until every
// node has settled.
double first_window(double vdd) { return 2e-9 * (1.8 / vdd) * (1.8 / vdd); }

// Write a file whole, failing with its path
void write_file(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file)
        throw Error(fmt::format("cannot write {}", path));
}

// Join the extracted netlists of the chain's cells into one file
std::string joined_netlist(const std::string& folder) {
    std::string text = "* Extracted netlists of the paths bench chain\n";
    for (const auto& cell : chain_cells()) {
        std::string path = "build/extracted/" + cell + ".spice";
        if (!fs::exists(path))
            throw Error(fmt::format("netlist {} not found", path));
        text += read_text(path);
        if (!text.empty() && text.back() != '\n')
            text += "\n";
    }
    std::string path = folder + "/cells.spice";
    write_file(path, text);
    return path;
}

}  // namespace

std::map<std::string, std::string> paths_deck_values(const std::map<std::string, CellSetup>& setups, const Corner& corner,
                                                     const Thresholds& thresholds, double step) {
    std::vector<ChainStage> stages = chain_stages();
    std::vector<ChainStage> all_stages = stages;
    all_stages.insert(all_stages.begin(), driver_stage());
    auto setup_of = [&](const std::string& cell) -> const CellSetup& {
        auto found = setups.find(cell);
        if (found == setups.end())
            throw Error(fmt::format("the paths deck has no set-up of {}", cell));
        return found->second;
    };

    // Place the driver and each stage between its nodes
    std::string instances;
    for (std::size_t k = 0; k < all_stages.size(); ++k) {
        const ChainStage& stage = all_stages[k];
        std::map<std::string, std::string> rename{{stage.input, k == 0 ? "in" : fmt::format("n{}", k - 1)},
                                                  {stage.output, fmt::format("n{}", k)}};
        for (const auto& pin : stage.held_high)
            rename[pin] = "high";
        std::string name = k == 0 ? "xdriver" : fmt::format("xstage{}", k);
        instances += instance_line(setup_of(stage.cell), name, rename) + (k + 1 < all_stages.size() ? "\n" : "");
    }

    // Take the rails from the corner and the measures from the chain
    auto values = common_values(setup_of(driver_stage().cell), fmt::format("paths bench chain at {}", corner.name));
    for (const auto& [key, value] : chain_measure_values(stages, thresholds, corner.vdd))
        values[key] = value;

    // Drive the chain with one ramp for both edges
    double rise_span = ramp_edge(true, driver_input_slew, thresholds).span();
    double fall_span = ramp_edge(false, driver_input_slew, thresholds).span();
    if (std::fabs(fall_span - rise_span) > 1e-12 * rise_span)
        throw Error("the library's rising and falling slew thresholds differ, and the driver ramp takes one");
    values["instances"] = instances;
    values["load"] = spice_number(chain_load);
    values["ramp"] = spice_number(fall_span);
    values["lead"] = "20e-12";
    values["half"] = spice_number(first_window(corner.vdd));
    values["step"] = spice_number(step);
    return values;
}

std::vector<std::string> run_paths_bench(const Kit& kit, const Corner& corner, const PathsOptions& options) {
    std::string label = "paths " + corner.name;
    auto say = [&](const std::string& line) { print_note(label + ": " + line); };
    std::vector<ChainStage> stages = chain_stages();
    std::vector<ChainStage> all_stages = stages;
    all_stages.insert(all_stages.begin(), driver_stage());

    // Read the library, its units and thresholds
    if (options.library.empty())
        throw Error("--lib: no library given");
    if (!fs::is_regular_file(options.library))
        throw Error(fmt::format("--lib {} not found", options.library));
    liberty::Group library = liberty::read_file(options.library);
    liberty::HeaderStyle style = liberty::read_style(library);
    Thresholds thresholds = liberty::thresholds_of(style);
    double time_unit = liberty::time_unit_seconds(style);
    double load_unit = liberty::capacitance_unit_farads(style);
    check_library(library, all_stages, chain_load / load_unit, options.library);
    say(fmt::format("library {}, time unit {:g} s, load unit {:g} F, slew derate {:g}", options.library, time_unit,
                    load_unit, thresholds.slew_derate));

    // Set up each cell from one netlist and one header
    std::string folder = fmt::format("{}/build/runs/paths/{}", options.root, corner.name);
    fs::create_directories(folder);
    std::string netlist = options.netlist.empty() ? joined_netlist(folder) : options.netlist;
    std::map<std::string, CellSetup> setups;
    for (const auto& cell : chain_cells())
        setups.emplace(cell, make_setup(kit, corner, cell, netlist, options.header, "paths", 1, folder));

    // Fill the deck
    auto values = paths_deck_values(setups, corner, thresholds, options.step);

    // Simulate the chain
    RunFolder run(fmt::format("{}/chain/w0", folder));
    std::string deck = run.write_deck("paths.sp", render_deck("paths.sp", values));
    say(fmt::format("ngspice on {} (driver ramp {:g} ps, load {:g} fF, step {:g} ps)", deck, driver_input_slew * 1e12,
                    chain_load * 1e15, options.step * 1e12));
    double seconds = run_ngspice(run, "paths.sp");
    if (fs::exists(run.file("unsettled.txt")))
        throw Error(fmt::format("{}: the chain did not settle within 1% of its rails after three extensions ({})", deck,
                                trim(read_text(run.file("unsettled.txt")))));
    ResultLine line = parse_results(read_text(run.file("results.txt")), deck, chain_result_keys(stages.size()), 1).front();
    EdgeTiming ngspice_rise = ngspice_timing(line, stages, Edge::rise, thresholds, corner.vdd, deck);
    EdgeTiming ngspice_fall = ngspice_timing(line, stages, Edge::fall, thresholds, corner.vdd, deck);
    say(fmt::format("ngspice took {:.1f} s, {} extensions of the window, driver output slew {:.3f} ps rising and {:.3f} ps "
                    "falling",
                    seconds, line.values.at("tries"), ngspice_rise.slew * 1e12, ngspice_fall.slew * 1e12));

    // Check the stage delays against the path by hand
    for (Edge edge : {Edge::rise, Edge::fall}) {
        double share = check_stage_sum(edge == Edge::rise ? ngspice_rise : ngspice_fall, edge, deck);
        say(fmt::format("hand check: the ngspice {} stage delays sum to the path delay within {:+.4f}% (bound 0.1%)",
                        edge_word(edge), share * 100));
    }

    // Time the chain in OpenSTA from the driver output's slew
    std::string verilog = folder + "/chain.v";
    write_file(verilog, chain_verilog(stages, "paths_chain"));
    std::string cells, stage_pins;
    for (const auto& cell : chain_cells())
        cells += (cells.empty() ? "" : " ") + cell;
    for (std::size_t k = 0; k < stages.size(); ++k)
        stage_pins += fmt::format("{}stage{} {} {}", k == 0 ? "" : " ", k + 1, stages[k].input, stages[k].output);
    std::vector<bool> rise_nodes = node_rising(stages, Edge::rise);
    std::vector<bool> fall_nodes = node_rising(stages, Edge::fall);
    std::map<std::string, std::string> variables{
        {"jetrim_liberty", fs::absolute(options.library).lexically_normal().string()},
        {"jetrim_verilog", fs::absolute(verilog).lexically_normal().string()},
        {"jetrim_module", "paths_chain"},
        {"jetrim_cells", cells},
        {"jetrim_stages", stage_pins},
        {"jetrim_rise_slew", fmt::format("{:.9g}", ngspice_rise.slew / time_unit)},
        {"jetrim_fall_slew", fmt::format("{:.9g}", ngspice_fall.slew / time_unit)},
        {"jetrim_load", fmt::format("{:.9g}", chain_load / load_unit)},
        {"jetrim_rise_end", rise_nodes.back() ? "rise" : "fall"},
        {"jetrim_fall_end", fall_nodes.back() ? "rise" : "fall"},
    };
    RunFolder sta_run(fmt::format("{}/sta/w0", folder));
    std::string script = project_folder() + "/sta/paths.tcl";
    say(fmt::format("sta on {} in {}", script, sta_run.path()));
    StaValues sta_values = run_sta(sta_run, script, variables);
    std::string log = sta_run.file("paths.log");
    check_sta_names(sta_values, stages.size(), log);
    EdgeTiming sta_rise = sta_timing(sta_values, stages.size(), Edge::rise, time_unit, log);
    EdgeTiming sta_fall = sta_timing(sta_values, stages.size(), Edge::fall, time_unit, log);

    // Report each stage and the path
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const EdgeTiming& ngspice = edge == Edge::rise ? ngspice_rise : ngspice_fall;
        const EdgeTiming& sta = edge == Edge::rise ? sta_rise : sta_fall;
        for (std::size_t k = 0; k < stages.size(); ++k)
            say(fmt::format("{} stage {} {}: ngspice {:.2f} ps, OpenSTA {:.2f} ps, {:+.2f}%", edge_word(edge), k + 1,
                            short_cell_name(stages[k].cell), ngspice.stages[k] * 1e12, sta.stages[k] * 1e12,
                            error_pct(sta.stages[k], ngspice.stages[k])));
        say(fmt::format("{} path: ngspice {:.2f} ps, OpenSTA {:.2f} ps, {:+.2f}%", edge_word(edge), ngspice.path * 1e12,
                        sta.path * 1e12, error_pct(sta.path, ngspice.path)));
    }
    PathFigures figures = path_figures(ngspice_rise, ngspice_fall, sta_rise, sta_fall);
    say(fmt::format("worse edge {} at {:.2f}%, {} the {:g}% bound", edge_word(figures.worst_edge), figures.worst_error_pct,
                    figures.worst_error_pct <= path_error_bound_pct ? "inside" : "beyond", path_error_bound_pct));
    return figure_lines(stages, ngspice_rise, ngspice_fall, sta_rise, sta_fall);
}

}  // namespace jetrim
