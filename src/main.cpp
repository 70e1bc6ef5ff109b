// jetrim command line

#include "characterize/cell.hpp"
#include "characterize/kit_index.hpp"
#include "characterize/liberty_cell.hpp"
#include "characterize/pending.hpp"
#include "characterize/waveform.hpp"
#include "characterize/waveform_measure.hpp"
#include "characterize/pins.hpp"
#include "characterize/ranges.hpp"
#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "fit/listing.hpp"
#include "fit/playback.hpp"
#include "fit/run.hpp"
#include "fit/writer.hpp"
#include "kit/corner.hpp"
#include "kit/error.hpp"
#include "kit/interrupt.hpp"
#include "kit/kit.hpp"
#include "kit/output.hpp"
#include "kit/progress.hpp"
#include "kit/version.hpp"
#include "liberty/closure.hpp"
#include "liberty/curves.hpp"
#include "liberty/merge.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "liberty/writer.hpp"
#include "math/sweep.hpp"
#include "paths/bench.hpp"

#include <CLI/CLI.hpp>
#include <cmath>
#include <csignal>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <optional>

namespace fs = std::filesystem;

namespace {

using namespace jetrim;

const char* corner_table_path = "signoff/jetrim.limits.toml";
const char* committed_index_folder = "index";
const char* user_index_folder = "build/index";
const char* shipped_reference = "tt_025C_1v80";
const char* pending_path = "signoff/pending";

// Options every corner-bound command takes
struct CornerOptions {
    std::string corner;
    std::string vdd;
    std::optional<double> temp;
    std::optional<std::string> process;
    std::optional<double> rbb;
    std::string kit;
    std::string header;

    void add(CLI::App* command) {
        command->add_option("--corner", corner, "corner name, from the corner table or in the kit's form");
        command->add_option("--vdd", vdd, "supply in V, or a sweep lo:hi:step");
        command->add_option("--temp", temp, "temperature in C");
        command->add_option("--process", process, "process section of the kit (default tt)");
        command->add_option("--rbb", rbb, "n-well bias above the supply in V (default 0)");
        command->add_option("--kit", kit, "kit root (default $PDK_ROOT/sky130A)");
        command->add_option("--header", header, "model header to include instead of the kit's section");
    }

    // Resolve one corner per supply of the sweep
    std::vector<Corner> resolve() const {
        std::vector<Corner> table = read_corner_table(corner_table_path);
        std::vector<std::optional<double>> supplies;
        if (vdd.empty())
            supplies.push_back(std::nullopt);
        else
            for (double value : parse_sweep(vdd, "--vdd"))
                supplies.push_back(value);
        std::vector<Corner> corners;
        for (const auto& supply : supplies) {
            CornerRequest request;
            if (!corner.empty())
                request.name = corner;
            request.vdd = supply;
            request.temp = temp;
            request.process = process;
            request.rbb = rbb;
            corners.push_back(resolve_corner(request, table, signoff_environment()));
        }
        return corners;
    }

    std::string kit_root() const { return kit.empty() ? Kit::default_root() : kit; }
};

// Choose the folder of a corner's index files
//
// A corner of the locked table keeps its refined index in the committed
// folder. A corner of the user's own keeps it under build/, so that its run
// never writes into the source tree, and the folder is made when missing.
std::string corner_index_folder(const Corner& corner, bool locked, const std::string& index_option) {
    if (locked)
        return index_option.empty() ? committed_index_folder : index_option;
    std::string folder = index_option.empty() ? user_index_folder : index_option;
    std::error_code error;
    fs::path given = fs::weakly_canonical(folder, error);
    fs::path committed = fs::weakly_canonical(committed_index_folder, error);
    if (error)
        throw Error(fmt::format("--index {}: cannot resolve the folder: {}", folder, error.message()));
    if (given == committed)
        throw Error(fmt::format("--index {}: corner {} is not in the corner table, so its refined index goes under {} "
                                "and never into the committed folder {}",
                                folder, corner.name, user_index_folder, committed_index_folder));
    fs::create_directories(folder, error);
    if (error)
        throw Error(fmt::format("--index {}: cannot make the folder: {}", folder, error.message()));
    return folder;
}

// Whether each corner is in the locked table, and its index folder
std::pair<std::vector<bool>, std::vector<std::string>> corner_index_folders(const std::vector<Corner>& corners,
                                                                           const std::string& index_option) {
    std::vector<Corner> table = read_corner_table(corner_table_path);
    std::vector<bool> locked;
    std::vector<std::string> folders;
    for (const auto& corner : corners) {
        locked.push_back(in_corner_table(corner.name, table));
        folders.push_back(corner_index_folder(corner, locked.back(), index_option));
    }
    return {locked, folders};
}

std::vector<std::string> split_list(const std::string& text) {
    std::vector<std::string> items;
    std::string item;
    for (char c : text + ",") {
        if (c == ',') {
            if (!item.empty())
                items.push_back(item);
            item.clear();
        } else if (c != ' ') {
            item += c;
        }
    }
    return items;
}

int run_corners(const CornerOptions& options) {
    Kit kit(options.kit_root());
    auto corners = kit.shipped_corners();
    std::cout << fmt::format("{:<22} {:>8} {:>8} {:>8}  {}\n", "corner", "process", "VDD (V)", "temp (C)", "file");
    for (const auto& corner : corners)
        std::cout << fmt::format("{:<22} {:>8} {:>8.2f} {:>8.1f}  {}\n", corner.name, corner.name.substr(0, 2),
                                 corner.voltage, corner.temperature, corner.file);
    std::cout << fmt::format("{} shipped corners of sky130_fd_sc_hd in {}\n", corners.size(), kit.library_folder());
    return 0;
}

// Read a corner's range from its committed index files, else measure it
//
// The committed range is never measured again, so that a build that slows
// a cell keeps its corner's grid.
CornerRange corner_range(const Kit& kit, const Corner& corner, const Thresholds& thresholds,
                         double kit_max_transition, const std::string& index_folder,
                         const std::string& netlist_option, const std::string& header, const std::string& requester) {
    std::string cell = kit.full_cell_name(waveform_stage_cell);
    std::string label = fmt::format("{} {} range", cell, corner.name);

    // Take the range of the corner's index files, which must agree
    if (!fs::is_directory(index_folder))
        throw Error(fmt::format("index folder {} not found", index_folder));
    std::optional<CornerRange> committed;
    std::string first_path;
    {
        std::vector<std::string> paths;
        for (const auto& entry : fs::directory_iterator(index_folder)) {
            std::string path = (entry.path() / (corner.name + ".idx")).string();
            if (entry.is_directory() && fs::exists(path))
                paths.push_back(path);
        }
        std::sort(paths.begin(), paths.end());
        for (const auto& path : paths) {
            CornerRange range = read_index_file(path).range;
            if (!committed) {
                committed = range;
                first_path = path;
            } else if (range.max_transition != committed->max_transition ||
                       range.stage_delay != committed->stage_delay ||
                       range.reference_stage_delay != committed->reference_stage_delay) {
                throw Error(fmt::format("{} and {} disagree on the range of {}", first_path, path, corner.name));
            }
        }
    }
    if (committed) {
        print_line(fmt::format("{}: max_transition {:.4g} ns, read from the index files in {}", label,
                               committed->max_transition, index_folder));
        return *committed;
    }

    // Measure the clkinv_2 stage here and at the reference corner
    //
    // Each corner and requesting command has its own run folders, because
    // make runs the cells of a corner and other corners at once, and each of
    // them may measure the reference corner.
    std::string netlist = netlist_option.empty() ? "build/extracted/" + cell + ".spice" : netlist_option;
    std::string folder = fmt::format("range_{}_for_{}", corner.name, requester);
    CornerRange range;
    range.stage_delay = measure_stage_delay(make_setup(kit, corner, cell, netlist, header, folder, 1), thresholds);
    bool reference = corner.name == range_reference_corner;
    if (reference) {
        range.reference_stage_delay = range.stage_delay;
    } else {
        std::vector<Corner> table = read_corner_table(corner_table_path);
        auto found = std::find_if(table.begin(), table.end(),
                                  [](const Corner& entry) { return entry.name == range_reference_corner; });
        if (found == table.end())
            throw Error(fmt::format("{}: {} lacks the reference corner {}", label, corner_table_path,
                                    range_reference_corner));
        range.reference_stage_delay =
            measure_stage_delay(make_setup(kit, *found, cell, netlist, "", folder, 1), thresholds);
    }
    range.max_transition =
        corner_max_transition(kit_max_transition, range.reference_stage_delay, range.stage_delay, reference);
    print_line(fmt::format("{}: the stage takes {:.4g} ps against {:.4g} ps at {}, so max_transition is {:.4g} ns",
                           label, range.stage_delay * 1e12, range.reference_stage_delay * 1e12,
                           range_reference_corner, range.max_transition));
    return range;
}

// Measure a corner's driver waveform, with comments that say how each row was made
//
// A corner with no index yet takes the kit's slews of the cells with a folder
// in cells_folder.
DriverWaveform corner_waveform(const Kit& kit, const liberty::Group& kit_library, const Corner& corner,
                               const Thresholds& thresholds, const std::string& index_folder,
                               const std::string& cells_folder, const std::string& netlist_option,
                               const std::string& header, const std::string& command_line, double max_transition) {
    std::string cell = kit.full_cell_name(waveform_stage_cell);
    std::string netlist = netlist_option.empty() ? "build/extracted/" + cell + ".spice" : netlist_option;
    std::string label = fmt::format("{} {} driver waveform", cell, corner.name);
    if (corner.extrapolated())
        print_line(fmt::format("{}: {} C lies outside -40 to 125 C, so the models are extrapolated", label, corner.temp));

    // Gather the corner's slews before any run, from the kit's index where none is committed
    SlewList slews;
    if (corner_index_files(index_folder, corner.name) > 0) {
        slews = corner_slews(index_folder, corner.name);
        print_line(fmt::format("{}: {} slews from {:.4g} to {:.4g} ns in {} index files of {}", label,
                               slews.slews.size(), slews.slews.front() * 1e9, slews.slews.back() * 1e9, slews.files,
                               index_folder));
    } else {
        slews = kit_slews(cells_folder, kit_library, max_transition);
        print_line(fmt::format("{}: no index of {} lies in {}, so the rows take the {} slews from {:.4g} to {:.4g} ns "
                               "of the kit's index of the {} cells of {}, moved onto the corner's range; measure again once the refined indices are "
                               "written",
                               label, corner.name, index_folder, slews.slews.size(), slews.slews.front() * 1e9,
                               slews.slews.back() * 1e9, slews.files, cells_folder));
    }

    CellSetup setup = make_setup(kit, corner, cell, netlist, header, "waveform", 1);
    WaveformMeasurement measurement = measure_waveform(setup, thresholds, slews.slews);

    // Say how each row was made
    DriverWaveform waveform = measurement.waveform;
    waveform.corner = corner;
    waveform.comments.push_back(fmt::format("Driver waveform {} at {}, generated by jetrim.", waveform.name, corner.name));
    waveform.comments.push_back("command: " + command_line);
    waveform.comments.push_back(fmt::format("models: .lib {} of libs.tech/combined/sky130.lib.spice in kit {}{}",
                                            corner.process, fs::path(kit.root()).filename().string(),
                                            header.empty() ? "" : ", header " + header));
    waveform.comments.push_back(fmt::format("netlist: {}", fs::path(netlist).filename().string()));
    waveform.comments.push_back(fmt::format(
        "Each edge is the output of a {} stage driven through two {} from a {:.4g} ps ramp and loaded by the "
        "input of another and a capacitor. Share 0 is the last instant within {:.3g}% of its starting rail and "
        "share 1 the crossing of {:.3g}% of the swing.",
        cell, cell, driver_ramp_slew * 1e12, start_band * 100, end_share * 100));
    for (const auto& [word, rows] : {std::pair{"rise", &measurement.rise_rows}, std::pair{"fall", &measurement.fall_rows}}) {
        for (const auto& row : *rows) {
            std::string load = row.fastest ? "no capacitor, the fastest shape"
                               : row.load == 0 ? "no capacitor"
                                               : fmt::format("load {:.6g} fF", row.load * 1e15);
            waveform.comments.push_back(fmt::format("{} {:.6g} ns: {}, achieved {:.6g} ns", word, row.slew * 1e9, load,
                                                    row.achieved * 1e9));
        }
    }
    print_line(fmt::format("{}: measured {} rows per edge ({} transients, {:.1f} s in ngspice, loads up to {:.4g} fF)",
                           label, waveform.rise.slews.size(), measurement.transients, measurement.seconds,
                           measurement.largest_load * 1e15));
    return waveform;
}

// Give each corner of a sweep its own folder under --out
std::string lib_folder(const std::string& out_option, const Corner& corner, std::size_t corners) {
    if (out_option.empty())
        return "build/lib/" + corner.name;
    return corners > 1 ? out_option + "/" + corner.name : out_option;
}

int run_lib(const CornerOptions& options, const std::string& cells_text, const std::string& netlist_option,
            const std::string& out_option, const std::string& index_option, const std::string& waveform_option, int jobs,
            const std::string& command_line) {
    Kit kit(options.kit_root());
    auto corners = options.resolve();

    // Choose each corner's index folder before any simulation
    auto [locked, index_folders] = corner_index_folders(corners, index_option);
    auto cells = split_list(cells_text);
    if (cells.empty())
        throw Error("--cells: no cell given");
    if (!netlist_option.empty() && cells.size() > 1)
        throw Error("--netlist: give one cell with a netlist of its own");
    std::vector<std::string> written_names = cells;
    for (auto& cell : cells)
        cell = kit.full_cell_name(cell);
    check_distinct_cells(written_names, cells);

    // Check every folder the run writes before any simulation
    check_output_folder("run folders", "build/runs");
    for (std::size_t c = 0; c < corners.size(); ++c) {
        check_output_folder("--out", lib_folder(out_option, corners[c], corners.size()));
        for (const auto& cell : cells)
            if (!fs::exists(fmt::format("{}/{}/{}.idx", index_folders[c], cell, corners[c].name)))
                check_output_folder("--index", fmt::format("{}/{}", index_folders[c], cell));
    }

    // Read the kit's header style and its own index for each arc
    std::string reference = kit.shipped_liberty(shipped_reference);
    if (!fs::exists(reference))
        throw Error(fmt::format("kit: {} not found", reference));
    liberty::HeaderStyle style = liberty::read_style(liberty::read_header(reference));
    liberty::Group kit_library = liberty::read_file(reference);
    Thresholds thresholds = liberty::thresholds_of(style);
    auto shipped = kit.shipped_corners();

    // Read the driver waveform that every deck and the header share
    std::shared_ptr<const DriverWaveform> given;
    if (!waveform_option.empty()) {
        if (corners.size() > 1)
            throw Error("--waveform: a waveform belongs to one corner, so give one corner");
        given = std::make_shared<const DriverWaveform>(read_waveform_file(waveform_option));
    }

    bool stale = false;
    std::vector<std::string> unlisted;
    auto pending_keys = read_pending_keys(pending_path);
    for (std::size_t c = 0; c < corners.size(); ++c) {
        const Corner& corner = corners[c];
        const std::string& index_folder = index_folders[c];
        std::string out = lib_folder(out_option, corner, corners.size());

        // Take the given waveform of this corner
        std::shared_ptr<const DriverWaveform> waveform = given;
        std::optional<CornerRange> range;
        if (waveform)
            check_waveform_corner(*waveform, corner, waveform_option);

        for (const auto& cell : cells) {
            check_interrupt();
            std::string label = cell + " " + corner.name;
            print_line(fmt::format("{} at {}", cell, corner.name));
            for (const auto& shipped_corner : shipped)
                if (shipped_corner.name == corner.name)
                    print_line(fmt::format("{}: the kit ships this corner, so this library serves only the comparison with its tables", label));
            if (corner.extrapolated())
                print_line(fmt::format("{}: {} C lies outside -40 to 125 C, so the models are extrapolated", label, corner.temp));

            std::string netlist = netlist_option.empty() ? "build/extracted/" + cell + ".spice" : netlist_option;
            CellSetup setup = make_setup(kit, corner, cell, netlist, options.header, "lib", jobs);

            // Take the corner's range and waveform once its first cell is set up, so that bad input stops first
            if (!range)
                range = corner_range(kit, corner, thresholds, style.default_max_transition, index_folder, "",
                                     options.header, cell);
            if (!waveform)
                waveform = std::make_shared<const DriverWaveform>(corner_waveform(
                    kit, kit_library, corner, thresholds, index_folder,
                    locked[c] ? index_folder : committed_index_folder, "", options.header, command_line,
                    range->max_transition));
            setup.waveform = waveform;

            // Remove the old report once the inputs are read, so that only a run that succeeds leaves one
            std::string library_path = fmt::format("{}/{}.lib", out, cell);
            std::string report_path = fmt::format("{}/{}.json", out, cell);
            fs::remove(report_path);

            // Start from the corner's index, else from the kit's
            std::string index_path = fmt::format("{}/{}/{}.idx", index_folder, cell, corner.name);
            std::optional<IndexFile> committed;
            if (fs::exists(index_path))
                committed = read_index_file(index_path);
            IndexStart start;
            start.committed = committed ? &*committed : nullptr;
            start.kit = kit_index(kit_library, cell);
            start.range = committed ? committed->range : *range;
            start.reference = corner.name == range_reference_corner;

            // Write a changed index, and go on to the library only at a corner of the user's own
            CellResult result = characterize_cell(setup, thresholds, start, command_line);
            if (result.index_changed || !committed) {
                write_index_file(index_path, result.index, cell, corner.name);
                if (locked[c]) {
                    print_line(fmt::format("{}: wrote the refined index {}; commit it and run again", label, index_path));
                    stale = true;
                    continue;
                }
                print_line(fmt::format("{}: wrote the refined index {}, and writes the library in this run, because "
                                       "the corner is not in the corner table",
                                       label, index_path));
            }

            // Decide what is written and hold it to the pending list
            std::vector<ArcOutcome> outcomes;
            for (const auto& arc : result.arcs)
                outcomes.push_back({arc.spec.input, arc.spec.output, arc.left_out, arc.miss});
            CellOutcome outcome = decide_cell(cell, corner.name, setup.outputs, outcomes, pending_keys);

            // Report a left-out arc or cell of a corner of the user's own without a row, since
            // signoff/pending lists the locked corners only
            if (!locked[c])
                outcome.problems.clear();
            for (const auto& problem : outcome.problems)
                unlisted.push_back(problem);

            // Build the Liberty cell from the written measurements
            double max_transition = result.index.range.max_transition;
            liberty::Cell liberty_cell =
                liberty_cell_of(setup, kit.cell_area(cell), result, outcome.written, max_transition);

            nlohmann::json report;
            report["cell"] = cell;
            report["corner"] = corner.name;
            report["left_out"] = outcome.left_out;
            if (outcome.left_out)
                report["reason"] = outcome.reason;
            report["transients"] = result.transients;
            report["ngspice_seconds"] = result.seconds;
            for (const auto& output : setup.outputs) {
                for (std::size_t k = 0; k < result.arcs.size(); ++k) {
                    const ArcResult& arc = result.arcs[k];
                    if (arc.spec.output != output)
                        continue;
                    report["arcs"].push_back(arc_report(arc));
                    if (!outcome.written[k] && !outcome.left_out)
                        print_line(fmt::format("{}: arc {} to {} left out of the library: {}", label, arc.spec.input, output, arc.miss));
                }
            }
            for (const auto& [input, capacitance] : result.capacitances) {
                report["capacitance_pf"][input] = {{"rise", capacitance.rise * 1e12}, {"fall", capacitance.fall * 1e12}};
                report["whole_edge_capacitance_pf"][input] = {{"rise", capacitance.whole_rise * 1e12},
                                                              {"fall", capacitance.whole_fall * 1e12}};
            }

            // Write the library, or remove an old one of a left-out cell
            fs::create_directories(out);
            if (outcome.left_out) {
                check_interrupt();
                fs::remove(library_path);
                print_line(fmt::format("{}: left out of the library, because {}", label, outcome.reason));
            } else {
                liberty::OperatingPoint point;
                point.name = corner.name;
                point.process_name = corner.process;
                point.voltage = corner.vdd;
                point.temperature = corner.temp;
                point.vpb = supply_set(corner).vpb;
                point.extrapolated = corner.extrapolated();
                point.comments.push_back("command: " + command_line);
                point.comments.push_back(fmt::format("models: .lib {} of libs.tech/combined/sky130.lib.spice in kit {}", corner.process,
                                                     fs::path(kit.root()).filename().string()));
                point.comments.push_back(fmt::format("netlist: {}", fs::path(netlist).filename().string()));
                if (waveform)
                    point.comments.push_back(fmt::format("driver waveform: {}, measured at this corner", waveform->name));
                liberty::HeaderStyle corner_style = style;
                corner_style.default_max_transition = max_transition;
                std::string library =
                    liberty::write_library("jetrim_" + corner.name, corner_style, point, {liberty_cell}, waveform.get());
                liberty::write_file(library_path, library);
                print_line(fmt::format("{}: wrote {} ({} transients, {:.1f} s in ngspice)", label, library_path,
                                       result.transients, result.seconds));
            }

            // Write the report last, and only when the list agrees
            if (!outcome.problems.empty())
                continue;
            std::ofstream file(report_path + ".tmp");
            file << report.dump(1) << "\n";
            file.close();
            if (!file)
                throw Error(fmt::format("cannot write {}", report_path + ".tmp"));
            std::error_code error;
            rename_into_place(report_path + ".tmp", report_path, error);
            if (error)
                throw Error(fmt::format("cannot rename {} to {}: {}", report_path + ".tmp", report_path, error.message()));
        }
    }
    if (stale)
        throw Error("the refined index changed; commit the index files written above and run again");
    for (const auto& problem : unlisted)
        std::cerr << "jetrim: " + problem + "\n";
    if (!unlisted.empty())
        throw Error("signoff/pending disagrees with the run as listed above, so the cells concerned have no report");
    return 0;
}

int run_waveform(const CornerOptions& options, const std::string& index_option, const std::string& out_option,
                 const std::string& netlist_option, const std::string& command_line) {
    Kit kit(options.kit_root());
    auto corners = options.resolve();
    if (!out_option.empty() && corners.size() > 1)
        throw Error(fmt::format("--out: {} corners cannot share one waveform file", corners.size()));

    // Choose each corner's index folder before any simulation
    auto [locked, index_folders] = corner_index_folders(corners, index_option);

    // Read the kit's thresholds
    std::string reference = kit.shipped_liberty(shipped_reference);
    if (!fs::exists(reference))
        throw Error(fmt::format("kit: {} not found", reference));
    liberty::HeaderStyle style = liberty::read_style(liberty::read_header(reference));
    Thresholds thresholds = thresholds_of(style);
    liberty::Group kit_library = liberty::read_file(reference);

    // Check every folder the run writes before any simulation
    auto out_of = [&](const Corner& corner) {
        return out_option.empty() ? "build/waveform/" + corner.name + ".txt" : out_option;
    };
    check_output_folder("run folders", "build/runs");
    for (const auto& corner : corners)
        check_output_file("--out", out_of(corner));

    for (std::size_t c = 0; c < corners.size(); ++c) {
        check_interrupt();
        const Corner& corner = corners[c];
        const std::string& index_folder = index_folders[c];
        std::string out = out_of(corner);
        CornerRange range = corner_range(kit, corner, thresholds, style.default_max_transition, index_folder,
                                         netlist_option, options.header, "waveform");
        DriverWaveform waveform =
            corner_waveform(kit, kit_library, corner, thresholds, index_folder,
                            locked[c] ? index_folder : committed_index_folder, netlist_option, options.header,
                            command_line, range.max_transition);
        write_waveform_file(out, waveform);
        print_line(fmt::format("{} {} driver waveform: wrote {}", kit.full_cell_name(waveform_stage_cell), corner.name, out));
    }
    return 0;
}

int run_closure(const std::vector<std::string>& files) {
    int failed = 0;
    for (const auto& file : files) {
        auto misses = check_closure(liberty::read_file(file), file);
        for (const auto& miss : misses)
            std::cerr << "jetrim: closure: " << miss << "\n";
        if (misses.empty())
            std::cout << fmt::format("closure: {} is closed\n", file);
        else
            ++failed;
    }
    if (failed > 0)
        throw Error(fmt::format("closure: {} of {} libraries are not closed", failed, files.size()));
    return 0;
}

int run_merge(const std::vector<std::string>& files, const std::string& output) {
    if (files.empty())
        throw Error("merge: no Liberty file given");
    check_output_file("-o", output);
    std::string merged = liberty::merge_libraries(files);
    liberty::write_file(output, merged);
    std::cout << fmt::format("merged {} files into {}\n", files.size(), output);
    return 0;
}

// Read a list of positive numbers, or none from an empty option
std::vector<double> positive_list(const std::string& text, const std::string& option) {
    std::vector<double> values;
    for (const auto& item : split_list(text)) {
        double value = liberty::number_value(item, option);
        if (!(value > 0))
            throw Error(fmt::format("{}: {} is not above zero", option, item));
        values.push_back(value);
    }
    return values;
}

// Loads a curve takes between two of a table's loads
constexpr int loads_between = 7;

int run_curves(const std::string& library_path, const std::string& cell_name, const std::string& out,
               const std::string& slews_text, const std::string& loads_text, const std::string& shipped,
               const std::string& kit_option) {
    std::vector<double> slews = positive_list(slews_text, "--slews");
    std::vector<double> loads = positive_list(loads_text, "--loads");

    // Read the cell's arcs
    if (!fs::exists(library_path))
        throw Error(fmt::format("--lib {} not found", library_path));
    liberty::Group library = liberty::read_file(library_path);
    const liberty::Group& cell = liberty::find_cell(library, cell_name, library_path);
    auto arcs = liberty::timing_arcs(library, cell, library_path);
    std::string full_name = cell.names.front();

    // Read the kit's library of the same corner for the comparison
    std::string kit_path;
    std::vector<liberty::TimingArc> kit_arcs;
    if (!shipped.empty()) {
        Kit kit(kit_option.empty() ? Kit::default_root() : kit_option);
        kit_path = kit.shipped_liberty(shipped);
        if (!fs::exists(kit_path))
            throw Error(fmt::format("--shipped: the kit ships no corner {}, {} not found", shipped, kit_path));
        liberty::Group kit_library = liberty::read_file(kit_path);
        liberty::check_same_conditions(library, library_path, kit_library, kit_path);
        kit_arcs = liberty::timing_arcs(kit_library, liberty::find_cell(kit_library, full_name, kit_path), kit_path);
    }

    // Sample every arc before writing, so that a fault writes no file
    std::vector<std::pair<std::string, std::string>> files;
    for (const auto& arc : arcs) {
        std::string label = fmt::format("{} {}", full_name, liberty::arc_label(arc));
        std::vector<double> arc_slews = slews.empty() ? liberty::default_slews(arc) : slews;
        liberty::Curves curves = liberty::sample_curves(arc, arc_slews, loads.empty() ? liberty::arc_loads(arc, loads_between) : loads,
                                                        fmt::format("{}: {}", library_path, label));
        std::string path = fmt::format("{}/{}.dat", out, liberty::arc_file_name(arc));
        files.push_back({path, liberty::curves_text(curves, {fmt::format("Curves of {} from {}", label, library_path)})});
        if (kit_path.empty())
            continue;

        // Sample the kit's arc at the same slews along its own loads
        const liberty::TimingArc& kit_arc = liberty::matching_arc(kit_arcs, arc, kit_path);
        liberty::Curves kit_curves =
            liberty::sample_curves(kit_arc, arc_slews, loads.empty() ? liberty::arc_loads(kit_arc, loads_between) : loads,
                                   fmt::format("{}: {}", kit_path, label));
        files.push_back({fmt::format("{}/{}_shipped.dat", out, liberty::arc_file_name(arc)),
                         liberty::curves_text(kit_curves, {fmt::format("Curves of {} from the kit's {}, at the slews "
                                                                       "of {}",
                                                                       label, kit_path, library_path)})});
    }
    for (const auto& [path, text] : files) {
        liberty::write_file(path, text);
        print_line(fmt::format("{}: wrote {}", full_name, path));
    }
    return 0;
}

int run_paths(const CornerOptions& options, const std::string& library, const std::string& netlist, double step) {
    Kit kit(options.kit_root());
    auto corners = options.resolve();
    if (corners.size() != 1)
        throw Error("--vdd: the paths bench takes one supply, not a sweep");
    if (!(step > 0) || !std::isfinite(step))
        throw Error(fmt::format("--step {} is not a finite time above zero", step));
    if (!netlist.empty() && !fs::exists(netlist))
        throw Error(fmt::format("netlist {} not found", netlist));

    // Keep the runs in signoff's folder under signoff
    PathsOptions paths;
    paths.library = library;
    paths.netlist = netlist;
    paths.header = options.header;
    paths.step = step;
    const char* signoff_folder = std::getenv("SIGNOFF_DIR");
    paths.root = signoff_folder && *signoff_folder ? signoff_folder : ".";
    check_output_folder("run folders", paths.root + "/build/runs");

    // Print the figures alone on standard output
    std::string figures;
    for (const auto& line : run_paths_bench(kit, corners.front(), paths))
        figures += line + "\n";
    std::cout << figures << std::flush;
    return 0;
}

int run_pins(const CornerOptions& options, const std::string& library_path, const std::string& netlist_option) {
    Kit kit(options.kit_root());
    auto corners = options.resolve();
    if (corners.size() != 1)
        throw Error("--vdd: pins checks one corner, not a sweep");
    const Corner& corner = corners.front();
    check_output_folder("run folders", "build/runs");

    // Read the written library and check that it is the corner's
    if (!fs::exists(library_path))
        throw Error(fmt::format("--lib: {} not found", library_path));
    liberty::Group library = liberty::read_file(library_path);
    check_library_corner(library, corner, library_path);
    auto cells = read_written_cells(library, library_path);
    Thresholds thresholds = thresholds_of(liberty::read_style(library));
    std::string driver_cell = kit.full_cell_name("clkinv_2");
    print_line(fmt::format("pins: {} cells of {} at {}, each input driven by a clkinv_2 stage into the pin and into "
                           "its written capacitance",
                           cells.size(), library_path, corner.name));

    // Drive each cell's pins and their written capacitors
    std::vector<DriveResult> results;
    for (const auto& cell : cells) {
        check_interrupt();
        std::string netlist = netlist_option.empty() ? "build/extracted/" + cell.name + ".spice" : netlist_option;
        std::string driver_netlist = netlist_option.empty() ? "build/extracted/" + driver_cell + ".spice" : netlist_option;
        CellSetup setup = make_setup(kit, corner, cell.name, netlist, options.header, "pins", 1);
        CellSetup driver = driver_setup(kit, setup, driver_cell, driver_netlist);
        for (const auto& result : check_drive(setup, driver, cell, thresholds)) {
            print_line(fmt::format("{} {} {}: stage delay into the pin {:.4g} ps, into {:.4g} fF {:.4g} ps, {:+.2f}%{}",
                                   setup.label(), result.pin, result.edge, result.pin_delay * 1e12,
                                   result.capacitance * 1e15, result.capacitor_delay * 1e12, result.error_pct,
                                   within_drive_limit(result.error_pct) ? "" : ", beyond 5%"));
            results.push_back(result);
        }
    }

    // Print each figure, then the worst
    for (const auto& result : results)
        std::cout << fmt::format("{} = {:.4f}\n", drive_figure(result), result.error_pct);
    const DriveResult& worst = worst_drive(results);
    std::cout << fmt::format("worst_drive_error_pct = {:.4f}\n", std::fabs(worst.error_pct));
    print_line(fmt::format("pins: worst drive error {:.2f}% at {} {} {}, {} the {}% bound", std::fabs(worst.error_pct),
                           worst.cell, worst.pin, worst.edge,
                           within_drive_limit(worst.error_pct) ? "within" : "beyond", drive_limit_pct));
    return 0;
}

int run_fit(const CornerOptions& options, const std::string& device_name, const std::string& out_option,
            const std::string& command_line) {
    const Device& device = find_device(device_name);
    auto corners = options.resolve();
    Kit kit(options.kit_root());
    std::string out = out_option.empty() ? "build/fit" : out_option;
    check_output_folder("run folders", "build/runs");
    check_output_folder("--out", out);

    // Fit each corner of the sweep in its own ngspice session
    std::vector<FitRecord> records;
    for (const auto& corner : corners) {
        check_interrupt();
        std::string label = fmt::format("{} {}", device.name, corner.name);
        if (corner.extrapolated())
            print_line(fmt::format("{}: {} C lies outside -40 to 125 C, so the models are extrapolated", label, corner.temp));
        DeviceSweeps sweeps = sweep_device(kit, corner, device, options.header, "fit");
        FitResult result = fit_device(sweeps, device, corner.temp);
        const AlphaPower& m = result.model;
        print_line(fmt::format("{}: W/L {}/{} um, I_D0 {:.4g} uA, window from {:.2f} V, V_T,cc {}", label,
                               device.width, device.length, result.points.i_d0 * 1e6, result.points.window_vgs,
                               result.points.v_t_cc ? fmt::format("{:.3f} V", *result.points.v_t_cc) : "none"));
        print_line(fmt::format("{}: V_T {:.4f} V, alpha {:.4f}, K_s {:.4g}, V_D0 {:.4f} V, lambda {:.4f}/V, g {:.3f}, "
                               "n {:.3f}, K_r {:.4g}",
                               label, m.v_t, m.alpha, m.k_s, m.v_d0, m.lambda, m.grading, m.slope, m.k_r));
        print_line(fmt::format("{}: saturation {:.2f}% (worst at V_GS {:.3f} V, V_DS {:.4f} V), {:.2f}% on the "
                               "held-out points alone; triode {:.2f}% and reverse {:.2f}%, reported and not gated",
                               label, result.sat_pct, result.worst_saturation.v_gs, result.worst_saturation.v_ds,
                               result.held_out_pct, result.triode_pct, result.reverse_pct));
        if (!result.written)
            print_line(fmt::format("{}: not written, because {}", label, result.reason));
        records.push_back(record_of(result, corner, device));
        liberty::write_file(points_file(out, device.name, corner.name), points_file_text(result, device.name, corner.name));
    }

    // Write the playback subcircuits, then the table
    for (const auto& record : records)
        if (record.written)
            liberty::write_file(playback_file(out, device.name, record.corner.name),
                                playback_subcircuit(record, device.polarity));
    std::vector<std::string> comments = {
        fmt::format("Alpha-power constants of {}, generated by jetrim fit.", device.name),
        "command: " + command_line,
        fmt::format("models: libs.tech/combined/sky130.lib.spice in kit {}{}", fs::path(kit.root()).filename().string(),
                    options.header.empty() ? "" : ", header " + options.header),
        "Units: V, A and C; k_s in A/V^alpha, k_t and k_r in A/V^(1+alpha/2), lambda per V.",
        "triode_pct and reverse_pct are reported and not gated, because the model does not claim those regions.",
    };
    std::string table = fmt::format("{}/{}.csv", out, device.name);
    liberty::write_file(table, fit_file_text(records, comments));
    print_line(fmt::format("{}: wrote {} with {} corners", device.name, table, records.size()));
    return 0;
}

int run_playback_bench(const CornerOptions& options, const std::string& fits_option, const std::string& netlist_option) {
    Kit kit(options.kit_root());
    auto corners = options.resolve();
    if (corners.size() != 1)
        throw Error("--vdd: playback checks one corner, not a sweep");
    const Corner& corner = corners.front();
    std::string fits = fits_option.empty() ? "build/fit/" + corner.name : fits_option;
    const char* signoff_folder = std::getenv("SIGNOFF_DIR");
    std::string root = signoff_folder && *signoff_folder ? signoff_folder : ".";
    check_output_folder("run folders", root + "/build/runs");
    auto keys = read_pending_keys(pending_path);

    // Check the given netlist of the hd inverter at every corner, also where it is not played back
    if (!netlist_option.empty())
        for (const auto& flavour : flavours())
            if (flavour.library_cell)
                check_inverter_ports(netlist_option, flavour.cell);

    // Read each device's written record of this corner
    std::map<std::string, FitRecord> records;
    std::map<std::string, bool> written;
    for (const auto& device : fit_devices()) {
        std::string path = fmt::format("{}/{}.csv", fits, device.name);
        FitRecord record = find_record(read_fit_file(path), corner.name, path);
        if (std::fabs(record.corner.vdd - corner.vdd) > 1e-9 || std::fabs(record.corner.temp - corner.temp) > 1e-9 ||
            std::fabs(record.corner.rbb - corner.rbb) > 1e-9 || record.corner.process != corner.process)
            throw Error(fmt::format("{}: the row of {} was fitted at {} {} V {} C rbb {} V, not at the corner's {} {} V "
                                    "{} C rbb {} V",
                                    path, corner.name, record.corner.process, record.corner.vdd, record.corner.temp,
                                    record.corner.rbb, corner.process, corner.vdd, corner.temp, corner.rbb));
        if (record.width != device.width || record.length != device.length)
            throw Error(fmt::format("{}: {} was fitted at W/L {}/{} um, not {}/{} um", path, device.name, record.width,
                                    record.length, device.width, device.length));
        records[device.name] = record;
        written[fit_key(device.name, corner.name)] = record.written;
    }
    for (const auto& flavour : flavours())
        written[playback_key(flavour.name, corner.name)] = records[flavour.nmos].written && records[flavour.pmos].written;

    // Hold the left-out devices to the list before any simulation
    std::vector<std::string> problems = check_fit_listing(written, keys);
    for (const auto& problem : problems)
        std::cerr << "jetrim: " + problem + "\n";
    if (!problems.empty())
        throw Error("signoff/pending disagrees with the written fits as listed above");

    // Judge each written device on fresh sweeps at its held-out points
    std::string figures;
    for (const auto& device : fit_devices()) {
        check_interrupt();
        const FitRecord& record = records[device.name];
        std::string label = fmt::format("{} {}", device.name, corner.name);
        if (!record.written) {
            print_note(fmt::format("{}: not written ({}), listed as {}", label, record.reason,
                                   fit_key(device.name, corner.name)));
            continue;
        }
        DeviceSweeps sweeps = sweep_device(kit, corner, device, options.header, "playback", root);
        FitPoints points = select_points(sweeps, device, record.model.thermal);
        FitPoint worst;
        double sat_pct = saturation_pct(record.model, points, &worst);
        print_note(fmt::format("{}: worst saturation point {:.2f}% at V_GS {:.3f} V, V_DS {:.4f} V (the fit "
                               "wrote {:.2f}%), {} the {}% bound",
                               label, sat_pct, worst.v_gs, worst.v_ds, record.sat_pct,
                               sat_pct <= sat_limit_pct ? "within" : "beyond", sat_limit_pct));
        figures += fmt::format("{}_sat_pct = {:.4f}\n", device.name, sat_pct);

        // Report the triode and reverse errors, which no row gates
        double triode_pct = worst_error_pct(record.model, points.below_knee_held);
        double reverse_pct = worst_error_pct(record.model, points.reverse_held);
        print_note(fmt::format("{}: worst held-out triode point {:.2f}% and reverse point {:.2f}%, reported and not "
                               "gated, because the model does not claim those regions",
                               label, triode_pct, reverse_pct));
        figures += fmt::format("{}_triode_pct = {:.4f}\n{}_reverse_pct = {:.4f}\n", device.name, triode_pct,
                               device.name, reverse_pct);
    }

    // Play back each flavour whose two devices are written
    for (const auto& flavour : flavours()) {
        check_interrupt();
        std::string label = fmt::format("{} inverter {}", flavour.name, corner.name);
        if (!written[playback_key(flavour.name, corner.name)]) {
            print_note(fmt::format("{}: not played back, because a device of it is not written, listed as {}", label,
                                   playback_key(flavour.name, corner.name)));
            continue;
        }
        std::string transistor = flavour.library_cell && !netlist_option.empty() ? netlist_option
                                                                                  : flavour_netlist(flavour);
        PlaybackResult result = run_playback(kit, corner, flavour, playback_file(fits, flavour.nmos, corner.name),
                                             playback_file(fits, flavour.pmos, corner.name), transistor,
                                             options.header, root);
        const PlaybackPoint& worst = result.worst;
        print_note(fmt::format("{}: worst {} edge at slew {:.4g} ps and load {:.4g} fF, {:.4g} ps against {:.4g} ps, "
                               "ratio {:.3f}, {} the bound",
                               label, worst.edge,
                               worst.slew * 1e12, worst.load * 1e15, worst.playback_delay * 1e12,
                               worst.transistor_delay * 1e12, worst.ratio, worst.ratio <= 1 ? "within" : "beyond"));
        figures += fmt::format("{}_playback_ratio = {:.4f}\n", flavour.name, worst.ratio);
    }
    std::cout << figures << std::flush;
    return 0;
}

// Stop with the signal itself, so that make or a shell sees the interruption
int stop_interrupted(int signal) {
    std::cout.flush();
    std::cerr << fmt::format("jetrim: interrupted by {}; every ngspice it started was stopped and no output was "
                             "written after the signal\n",
                             signal_name(signal))
              << std::flush;
    std::signal(signal, SIG_DFL);
    std::raise(signal);
    return 128 + signal;
}

}  // namespace

int main(int argc, char** argv) {
    catch_interrupts();
    CLI::App app{"jetrim: characterises sky130 clock cells with ngspice and writes NLDM Liberty"};
    app.require_subcommand(1);
    app.set_version_flag("--version", std::string(version()));

    std::string command_line = "jetrim";
    for (int k = 1; k < argc; ++k)
        command_line += std::string(" ") + argv[k];

    CornerOptions corner_options;
    auto* corners = app.add_subcommand("corners", "list the kit's shipped Liberty corners");
    corners->add_option("--kit", corner_options.kit, "kit root (default $PDK_ROOT/sky130A)");

    CornerOptions lib_options;
    std::string cells, netlist, out, waveform_file, index_folder;
    int jobs = 1;
    auto* lib = app.add_subcommand("lib", "characterise cells at a corner and write one Liberty file per cell");
    lib->add_option("--cells", cells, "cells, short or full names, comma separated")->required();
    lib_options.add(lib);
    lib->add_option("--netlist", netlist, "netlist of the one cell given (default build/extracted/CELL.spice)");
    lib->add_option("--out", out, "output folder (default build/lib/CORNER)");
    lib->add_option("--index", index_folder,
                    "folder of index files (default index, and build/index for a corner outside the corner table)");
    lib->add_option("--waveform", waveform_file, "driver waveform file of the corner, from jetrim waveform");
    lib->add_option("--jobs", jobs, "ngspice processes per arc (default 1)")->check(CLI::Range(1, 64));

    std::vector<std::string> merge_files;
    std::string merge_output;
    auto* merge = app.add_subcommand("merge", "merge the cell files of one corner into its library");
    merge->add_option("files", merge_files, "Liberty files of one corner")->required();
    merge->add_option("-o,--output", merge_output, "merged library")->required();

    std::vector<std::string> closure_files;
    auto* closure = app.add_subcommand("closure", "check that no output transition passes max_transition inside "
                                                  "max_transition and max_capacitance");
    closure->add_option("files", closure_files, "Liberty libraries")->required();

    std::string curves_library, curves_cell, curves_out, curves_slews, curves_loads, curves_shipped, curves_kit;
    auto* curves = app.add_subcommand("curves", "write each timing arc's delay and transition against load at a few "
                                                "slews as gnuplot data, beside the kit's own tables when asked");
    curves->add_option("--lib", curves_library, "Liberty library")->required();
    curves->add_option("--cell", curves_cell, "cell, short or full name")->required();
    curves->add_option("--out", curves_out, "output folder")->required();
    curves->add_option("--slews", curves_slews,
                       "input slews in ns, comma separated (default the first, middle and last of each arc's axis)");
    curves->add_option("--loads", curves_loads, "loads in pF, comma separated (default each arc's own loads and seven between each two)");
    curves->add_option("--shipped", curves_shipped,
                       "a corner the kit ships, whose library is sampled at the same slews beside");
    curves->add_option("--kit", curves_kit, "kit root (default $PDK_ROOT/sky130A)");

    CornerOptions waveform_options;
    std::string waveform_index, waveform_out, waveform_netlist;
    auto* waveform = app.add_subcommand("waveform", "measure the driver waveform of a clkinv_2 stage at a corner");
    waveform_options.add(waveform);
    waveform->add_option("--index", waveform_index,
                         "folder of index files whose slews make the rows (default index, and build/index for a "
                         "corner outside the corner table)");
    waveform->add_option("--out", waveform_out, "waveform file (default build/waveform/CORNER.txt)");
    waveform->add_option("--netlist", waveform_netlist, "netlist of clkinv_2 (default build/extracted/CELL.spice)");

    CornerOptions paths_options;
    std::string paths_library, paths_netlist;
    double paths_step = default_step;
    auto* paths = app.add_subcommand("paths", "time the chain, fanout and small-into-large paths in ngspice and in OpenSTA and print the errors");
    paths_options.add(paths);
    paths->add_option("--lib", paths_library, "the corner's Liberty library")->required();
    paths->add_option("--netlist", paths_netlist, "one netlist with all six cells (default build/extracted)");
    paths->add_option("--step", paths_step, "maximum ngspice time step in s (default 1e-12)");
    CornerOptions pins_options;
    std::string pins_library, pins_netlist;
    auto* pins = app.add_subcommand("pins", "drive each input and a capacitor of its written capacitance from a "
                                            "clkinv_2 stage and compare the delays");
    pins_options.add(pins);
    pins->add_option("--lib", pins_library, "the corner's written library")->required();
    pins->add_option("--netlist", pins_netlist,
                     "one netlist holding every cell and clkinv_2 (default build/extracted/CELL.spice)");

    CornerOptions fit_options;
    std::string fit_device_name, fit_out;
    auto* fit = app.add_subcommand("fit", "fit the alpha-power constants of a device at each corner");
    fit->add_option("--device", fit_device_name, "device, such as nfet_01v8_lvt")->required();
    fit_options.add(fit);
    fit->add_option("--out", fit_out, "output folder (default build/fit)");

    CornerOptions playback_options;
    std::string playback_fits, playback_netlist;
    auto* playback = app.add_subcommand("playback", "judge the written fits of a corner on fresh sweeps and play "
                                                    "back the flavour inverters against their transistor netlists");
    playback_options.add(playback);
    playback->add_option("--fits", playback_fits, "folder of the corner's fit files (default build/fit/CORNER)");
    playback->add_option("--netlist", playback_netlist,
                         "netlist of clkinv_2, the hd inverter (default build/extracted/CELL.spice)");

    // Name a missing or unknown command, which CLI11 would only call missing
    std::string names;
    bool known = false;
    for (const CLI::App* command : app.get_subcommands([](const CLI::App*) { return true; })) {
        names += (names.empty() ? "" : ", ") + command->get_name();
        known = known || (argc > 1 && command->get_name() == argv[1]);
    }
    if (argc < 2) {
        std::cerr << fmt::format("jetrim: no command given; commands are {}\n", names);
        return 1;
    }
    if (!known && argv[1][0] != '-') {
        std::cerr << fmt::format("jetrim: unknown command '{}'; commands are {}\n", argv[1], names);
        return 1;
    }

    try {
        app.parse(argc, argv);
    } catch (const CLI::CallForHelp& help) {
        return app.exit(help);
    } catch (const CLI::CallForAllHelp& help) {
        return app.exit(help);
    } catch (const CLI::CallForVersion& version) {
        return app.exit(version);
    } catch (const CLI::ParseError& error) {
        std::cerr << "jetrim: " << error.what() << "\n";
        return error.get_exit_code();
    }

    // Run the command, and stop with the signal if one came
    int status = 0;
    try {
        if (*corners)
            status = run_corners(corner_options);
        else if (*lib)
            status = run_lib(lib_options, cells, netlist, out, index_folder, waveform_file, jobs, command_line);
        else if (*merge)
            status = run_merge(merge_files, merge_output);
        else if (*closure)
            status = run_closure(closure_files);
        else if (*curves)
            status = run_curves(curves_library, curves_cell, curves_out, curves_slews, curves_loads, curves_shipped,
                                curves_kit);
        else if (*waveform)
            status = run_waveform(waveform_options, waveform_index, waveform_out, waveform_netlist, command_line);
        else if (*paths)
            status = run_paths(paths_options, paths_library, paths_netlist, paths_step);
        else if (*pins)
            status = run_pins(pins_options, pins_library, pins_netlist);
        else if (*fit)
            status = run_fit(fit_options, fit_device_name, fit_out, command_line);
        else if (*playback)
            status = run_playback_bench(playback_options, playback_fits, playback_netlist);
    } catch (const std::exception& error) {
        if (!interrupt_signal()) {
            std::cerr << std::string("jetrim: ") + error.what() + "\n";
            return 1;
        }
    }
    if (int signal = interrupt_signal())
        return stop_interrupted(signal);
    return status;
}
