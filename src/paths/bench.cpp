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
// inverse square of the supply, since the six-cell chain's delay grows at
// least that fast (0.68 ns at 1.8 V, 2.3 ns at 1.2 V) and each extension reruns the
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

// Join the extracted netlists of the bench's cells into one file
std::string joined_netlist(const std::vector<std::string>& cells, const std::string& folder) {
    std::string text = "* Extracted netlists of the paths bench cells\n";
    for (const auto& cell : cells) {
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

// The Tcl list of a number, checked positive and finite
std::string positive_number(double value, const std::string& what) {
    if (!(value > 0) || !std::isfinite(value))
        throw Error(fmt::format("{} is {:g}, not a positive number", what, value));
    return fmt::format("{:.9g}", value);
}

}  // namespace

std::map<std::string, std::string> paths_deck_values(const TimedPath& path,
                                                     const std::map<std::string, CellSetup>& setups,
                                                     const Corner& corner, const Thresholds& thresholds, double step) {
    auto setup_of = [&](const std::string& cell) -> const CellSetup& {
        auto found = setups.find(cell);
        if (found == setups.end())
            throw Error(fmt::format("the paths deck has no set-up of {}", cell));
        return found->second;
    };
    auto place = [&](const ChainStage& stage, const std::string& name, const std::string& from, const std::string& to) {
        std::map<std::string, std::string> rename{{stage.input, from}, {stage.output, to}};
        for (const auto& pin : stage.held_high)
            rename[pin] = "high";
        return instance_line(setup_of(stage.cell), name, rename);
    };

    // Place the driver, each stage and each side load between its nodes
    std::string instances = place(driver_stage(), "xdriver", "in", "n0");
    for (std::size_t k = 0; k < path.stages.size(); ++k)
        instances += "\n" + place(path.stages[k], fmt::format("xstage{}", k + 1), fmt::format("n{}", k),
                                  fmt::format("n{}", k + 1));
    for (std::size_t j = 0; j < path.sides.size(); ++j)
        instances += "\n" + place(path.sides[j].stage, fmt::format("xside{}", j + 1),
                                  fmt::format("n{}", path.sides[j].node), fmt::format("s{}", j + 1));

    // Take the rails from the corner and the measures from the path
    auto values = common_values(setup_of(driver_stage().cell),
                                fmt::format("paths bench path {} at {}", path.name, corner.name));
    for (const auto& [key, value] : chain_measure_values(path, thresholds, corner.vdd))
        values[key] = value;

    // Drive the path with one ramp for both edges
    double rise_span = ramp_edge(true, driver_input_slew, thresholds).span();
    double fall_span = ramp_edge(false, driver_input_slew, thresholds).span();
    if (std::fabs(fall_span - rise_span) > 1e-12 * rise_span)
        throw Error("the library's rising and falling slew thresholds differ, and the driver ramp takes one");
    values["instances"] = instances;
    values["ramp"] = spice_number(fall_span);
    values["lead"] = "20e-12";
    values["half"] = spice_number(first_window(corner.vdd));
    values["step"] = spice_number(step);
    return values;
}

std::map<std::string, std::string> paths_sta_variables(const TimedPath& path, const PathTiming& ngspice,
                                                       const StaInputs& inputs) {
    positive_number(inputs.time_unit, "the library's time unit in s");
    positive_number(inputs.load_unit, "the library's capacitance unit in F");

    // List the cells, each stage's pins and each output's fixed load
    std::string cells, stage_pins, loads;
    for (const auto& cell : inputs.cells)
        cells += (cells.empty() ? "" : " ") + cell;
    for (std::size_t k = 0; k < path.stages.size(); ++k)
        stage_pins += fmt::format("{}stage{} {} {}", k == 0 ? "" : " ", k + 1, path.stages[k].input,
                                  path.stages[k].output);
    loads = "out " + positive_number(path.load / inputs.load_unit, fmt::format("path {}: the fixed load", path.name));
    for (std::size_t j = 0; j < path.sides.size(); ++j)
        loads += fmt::format(" side{}_out {}", j + 1,
                             positive_number(path.sides[j].load / inputs.load_unit,
                                             fmt::format("path {}: side load {}'s fixed load", path.name, j + 1)));

    // Give each edge the slew ngspice measured on that edge
    std::vector<bool> rise_nodes = node_rising(path.stages, Edge::rise);
    std::vector<bool> fall_nodes = node_rising(path.stages, Edge::fall);
    return {
        {"jetrim_liberty", inputs.liberty},
        {"jetrim_verilog", inputs.verilog},
        {"jetrim_module", inputs.module},
        {"jetrim_cells", cells},
        {"jetrim_stages", stage_pins},
        {"jetrim_rise_slew", positive_number(ngspice.rise.input_slew / inputs.time_unit,
                                             fmt::format("path {}: the rising input slew", path.name))},
        {"jetrim_fall_slew", positive_number(ngspice.fall.input_slew / inputs.time_unit,
                                             fmt::format("path {}: the falling input slew", path.name))},
        {"jetrim_loads", loads},
        {"jetrim_rise_end", rise_nodes.back() ? "rise" : "fall"},
        {"jetrim_fall_end", fall_nodes.back() ? "rise" : "fall"},
    };
}

std::vector<std::string> run_paths_bench(const Kit& kit, const Corner& corner, const PathsOptions& options) {
    std::string label = "paths " + corner.name;
    auto say = [&](const std::string& line) { print_note(label + ": " + line); };
    std::vector<TimedPath> paths = timed_paths();
    std::vector<std::string> cells = bench_cells(paths);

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
    check_library(library, paths, load_unit, options.library);
    say(fmt::format("library {}, time unit {:g} s, load unit {:g} F, slew derate {:g}", options.library, time_unit,
                    load_unit, thresholds.slew_derate));
    say("every net's load lies inside its driving pin's load index and max_capacitance");

    // Set up each cell from one netlist and one header
    std::string folder = fmt::format("{}/build/runs/paths/{}", options.root, corner.name);
    fs::create_directories(folder);
    std::string netlist = options.netlist.empty() ? joined_netlist(cells, folder) : options.netlist;
    std::map<std::string, CellSetup> setups;
    for (const auto& cell : cells)
        setups.emplace(cell, make_setup(kit, corner, cell, netlist, options.header, "paths", 1, folder));

    std::vector<PathResult> results;
    for (const auto& path : paths) {
        std::string tag = "path " + path.name;

        // Simulate the path
        RunFolder run(fmt::format("{}/{}/w0", folder, path.name));
        std::string deck = run.write_deck("paths.sp",
                                          render_deck("paths.sp", paths_deck_values(path, setups, corner, thresholds,
                                                                                    options.step)));
        say(fmt::format("{}: ngspice on {} (driver ramp {:g} ps, fixed load {:g} fF, {} side loads, step {:g} ps)", tag,
                        deck, driver_input_slew * 1e12, path.load * 1e15, path.sides.size(), options.step * 1e12));
        double seconds = run_ngspice(run, "paths.sp");
        if (fs::exists(run.file("unsettled.txt")))
            throw Error(fmt::format("{}: path {} did not settle within 1% of its rails after three extensions ({})", deck,
                                    path.name, trim(read_text(run.file("unsettled.txt")))));
        ResultLine line = parse_results(read_text(run.file("results.txt")), deck, chain_result_keys(path), 1).front();
        PathResult result{path, {}, {}};
        for (Edge edge : {Edge::rise, Edge::fall})
            (edge == Edge::rise ? result.ngspice.rise : result.ngspice.fall) =
                ngspice_timing(line, path, edge, thresholds, corner.vdd, deck);
        say(fmt::format("{}: ngspice took {:.1f} s, {} extensions of the window, driver output slew {:.3f} ps rising "
                        "and {:.3f} ps falling",
                        tag, seconds, line.values.at("tries"), result.ngspice.rise.input_slew * 1e12,
                        result.ngspice.fall.input_slew * 1e12));

        // Check the stage delays against the path by hand
        for (Edge edge : {Edge::rise, Edge::fall}) {
            double share = check_stage_sum(result.ngspice.at(edge), edge, deck);
            say(fmt::format("{}: hand check: the ngspice {} stage delays sum to the path delay within {:+.4f}% (bound "
                            "0.1%)",
                            tag, edge_word(edge), share * 100));
        }

        // Time the path in OpenSTA from the driver output's slew
        StaInputs inputs;
        inputs.liberty = fs::absolute(options.library).lexically_normal().string();
        inputs.verilog = fs::absolute(fmt::format("{}/{}.v", folder, path.name)).lexically_normal().string();
        inputs.module = "paths_" + path.name;
        inputs.cells = cells;
        inputs.time_unit = time_unit;
        inputs.load_unit = load_unit;
        write_file(inputs.verilog, chain_verilog(path, inputs.module));
        RunFolder sta_run(fmt::format("{}/{}_sta/w0", folder, path.name));
        std::string script = project_folder() + "/sta/paths.tcl";
        say(fmt::format("{}: sta on {} in {}", tag, script, sta_run.path()));
        StaValues sta_values = run_sta(sta_run, script, paths_sta_variables(path, result.ngspice, inputs));
        std::string log = sta_run.file("paths.log");
        check_sta_names(sta_values, path.stages.size(), log);
        result.sta.rise = sta_timing(sta_values, path.stages, Edge::rise, time_unit, log);
        result.sta.fall = sta_timing(sta_values, path.stages, Edge::fall, time_unit, log);

        // Report each stage and the path
        for (Edge edge : {Edge::rise, Edge::fall}) {
            const EdgeTiming& ngspice = result.ngspice.at(edge);
            const EdgeTiming& sta = result.sta.at(edge);
            for (std::size_t k = 0; k < path.stages.size(); ++k)
                say(fmt::format("{} {} stage {} {}: delay ngspice {:.2f} ps, OpenSTA {:.2f} ps, {:+.2f}%, output slew "
                                "ngspice {:.2f} ps, OpenSTA {:.2f} ps, {:+.2f}%",
                                tag, edge_word(edge), k + 1, short_cell_name(path.stages[k].cell),
                                ngspice.stages[k] * 1e12, sta.stages[k] * 1e12, error_pct(sta.stages[k], ngspice.stages[k]),
                                ngspice.slews[k] * 1e12, sta.slews[k] * 1e12, error_pct(sta.slews[k], ngspice.slews[k])));
            say(fmt::format("{} {} path: ngspice {:.2f} ps, OpenSTA {:.2f} ps, {:+.2f}%", tag, edge_word(edge),
                            ngspice.path * 1e12, sta.path * 1e12, error_pct(sta.path, ngspice.path)));
        }
        results.push_back(result);
    }

    // Report the worst of every path
    BenchFigures worst = bench_figures(results);
    say(fmt::format("worst path error {:+.2f}% ({}), {} the {:g}% bound", worst.path.pct, worst.path.where,
                    std::fabs(worst.path.pct) <= path_error_bound_pct ? "inside" : "beyond", path_error_bound_pct));
    say(fmt::format("worst stage delay error {:+.2f}% ({}) and node slew error {:+.2f}% ({}), reported, not gated",
                    worst.stage.pct, worst.stage.where, worst.slew.pct, worst.slew.where));
    return figure_lines(results);
}

}  // namespace jetrim
