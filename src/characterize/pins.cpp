// Drive check of written pin capacitance

#include "characterize/pins.hpp"

#include "characterize/arc.hpp"
#include "kit/error.hpp"
#include "kit/text.hpp"
#include "liberty/function.hpp"
#include "liberty/style.hpp"
#include "spice/template.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

// The ramp into the first clkinv_2 of each chain (seconds)
constexpr double ramp_lead = 100e-12;
constexpr double ramp_time = 100e-12;

// The three loads of each input, the real pin and a capacitor of each written value
const std::vector<std::string> chain_loads{"pin", "rise", "fall"};

double positive_number(const liberty::Group& pin, const std::string& attribute, const std::string& where) {
    const liberty::Attribute* found = pin.find(attribute);
    if (!found || found->values.size() != 1)
        throw Error(fmt::format("{}: no {}", where, attribute));
    double value = liberty::number_value(found->values.front(), fmt::format("{} {}", where, attribute));
    if (!(value > 0))
        throw Error(fmt::format("{}: {} {} is not positive", where, attribute, found->values.front()));
    return value;
}

// The scale of the library's capacitive_load_unit to farads
double capacitance_unit(const liberty::Group& library, const std::string& source) {
    const liberty::Attribute* unit = library.find("capacitive_load_unit");
    if (!unit || unit->values.size() != 2)
        throw Error(fmt::format("{}: no capacitive_load_unit", source));
    double value = liberty::number_value(unit->values[0], source + " capacitive_load_unit");
    std::string name = lower(unit->values[1]);
    double scale = name == "pf" ? 1e-12 : name == "ff" ? 1e-15 : 0;
    if (scale == 0)
        throw Error(fmt::format("{}: capacitive_load_unit {} is neither pf nor ff", source, unit->values[1]));
    return value * scale;
}

double library_number(const liberty::Group& library, const std::string& attribute, const std::string& source) {
    const liberty::Attribute* found = library.find(attribute);
    if (!found || found->values.size() != 1)
        throw Error(fmt::format("{}: no {}", source, attribute));
    return liberty::number_value(found->values.front(), fmt::format("{} {}", source, attribute));
}

// A node of one chain of one input pin
std::string chain_node(const std::string& pin, const std::string& load, const std::string& part) {
    return fmt::format("{}_{}_{}", pin_node(pin), load, part);
}

// An instance of the driver with its input and output on the given nodes
std::string driver_line(const CellSetup& driver, const std::string& name, const std::string& input,
                        const std::string& output) {
    return instance_line(driver, name, {{driver.inputs.front(), input}, {driver.outputs.front(), output}});
}

// The longest delay plus four transitions that an output's tables give at
// their smallest load, in the library's time unit
double slowest_settle(const liberty::Group& pin, const std::string& where) {
    double delay = 0, transition = 0;
    for (const liberty::Group* timing : pin.children("timing"))
        for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
            for (const liberty::Group* table : timing->children(name)) {
                const liberty::Attribute* values = table->find("values");
                if (values == nullptr || values->values.empty())
                    throw Error(fmt::format("{}: {} has no values", where, name));
                double& slowest = name[0] == 'c' ? delay : transition;
                for (const auto& row : values->values)
                    slowest = std::max(slowest, liberty::number_list(row, where + " " + name).front());
            }
    return delay + 4 * transition;
}

}  // namespace

std::vector<WrittenCell> read_written_cells(const liberty::Group& library, const std::string& source) {
    double unit = capacitance_unit(library, source);
    double seconds = liberty::time_unit_seconds(liberty::read_style(library));
    std::vector<WrittenCell> cells;
    for (const liberty::Group* group : library.children("cell")) {
        WrittenCell cell;
        if (group->names.size() != 1)
            throw Error(fmt::format("{}: a cell group without one name", source));
        cell.name = group->names.front();
        for (const liberty::Group* pin : group->children("pin")) {
            std::string where = fmt::format("{}: cell {} pin {}", source, cell.name,
                                            pin->names.empty() ? std::string("?") : pin->names.front());
            const liberty::Attribute* direction = pin->find("direction");
            if (pin->names.size() != 1 || !direction || direction->values.size() != 1)
                throw Error(fmt::format("{}: a pin needs one name and a direction", where));
            if (direction->values.front() == "input") {
                cell.inputs.push_back({pin->names.front(), positive_number(*pin, "rise_capacitance", where) * unit,
                                       positive_number(*pin, "fall_capacitance", where) * unit});
            } else if (direction->values.front() == "output") {
                const liberty::Attribute* function = pin->find("function");
                if (!function || function->values.size() != 1)
                    throw Error(fmt::format("{}: an output without a function", where));
                cell.outputs.push_back(pin->names.front());
                cell.functions[pin->names.front()] = function->values.front();
                cell.settle = std::max(cell.settle, slowest_settle(*pin, where) * seconds);
            }
        }
        if (cell.inputs.empty() || cell.outputs.empty())
            throw Error(fmt::format("{}: cell {} has no input or no output pin", source, cell.name));
        cells.push_back(cell);
    }
    if (cells.empty())
        throw Error(fmt::format("{}: the library holds no cell", source));
    return cells;
}

void check_library_corner(const liberty::Group& library, const Corner& corner, const std::string& source) {
    double voltage = library_number(library, "nom_voltage", source);
    double temperature = library_number(library, "nom_temperature", source);
    if (std::fabs(voltage - corner.vdd) > 1e-6 || std::fabs(temperature - corner.temp) > 1e-6)
        throw Error(fmt::format("{}: written for {} V and {} C, not for corner {} at {} V and {} C", source, voltage,
                                temperature, corner.name, corner.vdd, corner.temp));
}

std::map<std::string, ArcSpec> sensitised_inputs(const WrittenCell& cell) {
    // Tabulate the written functions over every input vector
    TruthTable table;
    for (const auto& pin : cell.inputs)
        table.inputs.push_back(pin.name);
    table.outputs = cell.outputs;
    for (std::size_t k = 0; k < (std::size_t(1) << table.inputs.size()); ++k) {
        std::map<std::string, int> levels;
        for (std::size_t i = 0; i < table.inputs.size(); ++i)
            levels[table.inputs[i]] = static_cast<int>((k >> i) & 1);
        std::vector<int> row;
        for (const auto& output : cell.outputs)
            row.push_back(liberty::evaluate_function(cell.functions.at(output), levels));
        table.levels.push_back(row);
    }

    // Keep each input's first arc
    std::map<std::string, ArcSpec> inputs;
    for (const auto& arc : find_arcs(table))
        inputs.emplace(arc.input, arc);
    for (const auto& pin : cell.inputs)
        if (!inputs.count(pin.name))
            throw Error(fmt::format("cell {}: input {} switches no output in the written functions", cell.name, pin.name));
    return inputs;
}

CellSetup driver_setup(const Kit& kit, const CellSetup& cell_setup, const std::string& driver_cell,
                       const std::string& driver_netlist) {
    if (!fs::exists(driver_netlist))
        throw Error(fmt::format("netlist {} not found", driver_netlist));
    CellSetup driver = cell_setup;
    driver.cell = driver_cell;
    driver.netlist = fs::absolute(driver_netlist).lexically_normal().string();
    driver.ports = read_subcircuit_ports(driver.netlist, driver_cell);
    driver.inputs = kit.input_pins(driver_cell);
    driver.outputs = kit.output_pins(driver_cell);
    if (driver.inputs.size() != 1 || driver.outputs.size() != 1)
        throw Error(fmt::format("{}: the driver needs one input and one output", driver_cell));
    return driver;
}

std::map<std::string, std::string> drive_deck_values(const CellSetup& setup, const CellSetup& driver,
                                                     const WrittenCell& cell, const Thresholds& thresholds,
                                                     double step) {
    double vdd = setup.corner.vdd;
    auto values = common_values(setup, fmt::format("drive check of the pins of {} at {}", cell.name, setup.corner.name));

    // Include each netlist once
    values["driver_include"] = driver.netlist == setup.netlist
                                   ? fmt::format("* {} comes from the same netlist", driver.cell)
                                   : fmt::format(".include \"{}\"", driver.netlist);

    // Check that every written pin is a port of the netlist
    for (const auto& pin : cell.inputs)
        if (std::find(setup.ports.begin(), setup.ports.end(), pin.name) == setup.ports.end())
            throw Error(fmt::format("{}: .subckt {} has no port {}", setup.netlist, cell.name, pin.name));
    for (const auto& output : cell.outputs)
        if (std::find(setup.ports.begin(), setup.ports.end(), output) == setup.ports.end())
            throw Error(fmt::format("{}: .subckt {} has no port {}", setup.netlist, cell.name, output));

    auto arcs = sensitised_inputs(cell);
    std::string chains, settle_measures, settled, unsettled, delay_measures, results;
    std::string band = spice_number(settle_fraction * vdd);
    auto watch = [&](const std::string& node, const std::string& test_first, const std::string& test_second) {
        settle_measures += fmt::format("  meas tran {0}_first find v({0}) at=$&t2\n", node);
        settle_measures += fmt::format("  meas tran {0}_second find v({0}) at=$&tend\n", node);
        settled += fmt::format("{}({} and {})", settled.empty() ? "" : " and ", test_first, test_second);
        unsettled += fmt::format("{0}{1}_first=$&{1}_first {1}_second=$&{1}_second", unsettled.empty() ? "" : " ", node);
    };
    auto at_rail = [&](const std::string& name, double rail) {
        return fmt::format("(abs({} - {}) lt {})", name, spice_number(rail), band);
    };

    for (const auto& pin : cell.inputs) {
        const ArcSpec& arc = arcs.at(pin.name);
        std::string node = pin_node(pin.name);
        chains += fmt::format("* input {}\n", pin.name);

        // Build the three chains, each a ramp into two clkinv_2 and the stage
        for (const auto& load : chain_loads) {
            std::string first = chain_node(pin.name, load, "first");
            std::string in = chain_node(pin.name, load, "in");
            std::string out = chain_node(pin.name, load, "out");
            chains += driver_line(driver, fmt::format("x{}_{}_1", node, load), "ramp", first) + "\n";
            chains += driver_line(driver, fmt::format("x{}_{}_2", node, load), first, in) + "\n";
            chains += driver_line(driver, fmt::format("x{}_{}_3", node, load), in, out) + "\n";

            // Watch the stage's output fall, then rise
            watch(out, at_rail(out + "_first", 0), at_rail(out + "_second", vdd));
        }
        chains += fmt::format("c{0}_rise {1} 0 {2}\n", node, chain_node(pin.name, "rise", "out"), spice_number(pin.rise));
        chains += fmt::format("c{0}_fall {1} 0 {2}\n", node, chain_node(pin.name, "fall", "out"), spice_number(pin.fall));

        // Load the cell's output with a second instance, side inputs at their state
        std::map<std::string, std::string> dut, load;
        for (const auto& other : cell.inputs)
            if (other.name != pin.name) {
                std::string level = arc.states.front().levels.at(other.name) ? "high" : "low";
                dut[other.name] = level;
                load[other.name] = level;
            }
        dut[pin.name] = chain_node(pin.name, "pin", "out");
        for (const auto& output : cell.outputs) {
            dut[output] = fmt::format("{}_cell_{}", node, pin_node(output));
            load[output] = fmt::format("{}_load_{}", node, pin_node(output));
        }
        load[pin.name] = dut.at(arc.output);
        chains += instance_line(setup, "xcell_" + node, dut) + "\n";
        chains += instance_line(setup, "xload_" + node, load) + "\n";

        // Watch the cell's output settle at either rail
        std::string cell_output = dut.at(arc.output);
        watch(cell_output, "(" + at_rail(cell_output + "_first", 0) + " or " + at_rail(cell_output + "_first", vdd) + ")",
              "(" + at_rail(cell_output + "_second", 0) + " or " + at_rail(cell_output + "_second", vdd) + ")");

        // Time the pin's falling edge first, then its rising edge
        std::string input_rise = spice_number(thresholds.input_rise / 100 * vdd);
        std::string input_fall = spice_number(thresholds.input_fall / 100 * vdd);
        std::string output_rise = spice_number(thresholds.output_rise / 100 * vdd);
        std::string output_fall = spice_number(thresholds.output_fall / 100 * vdd);
        for (const auto& [load_name, key] : {std::pair<std::string, std::string>{"pin", "pin"}, {"fall", "capacitor"}}) {
            std::string measure = fmt::format("{}_{}_fall", node, key);
            delay_measures += fmt::format("meas tran {} trig v({}) val={} rise=1 targ v({}) val={} fall=1\n", measure,
                                          chain_node(pin.name, load_name, "in"), input_rise,
                                          chain_node(pin.name, load_name, "out"), output_fall);
            results += fmt::format("{0}{1}=$&{1}", results.empty() ? "" : " ", measure);
        }
        for (const auto& [load_name, key] : {std::pair<std::string, std::string>{"pin", "pin"}, {"rise", "capacitor"}}) {
            std::string measure = fmt::format("{}_{}_rise", node, key);
            delay_measures += fmt::format("meas tran {} trig v({}) val={} fall=1 targ v({}) val={} rise=1\n", measure,
                                          chain_node(pin.name, load_name, "in"), input_fall,
                                          chain_node(pin.name, load_name, "out"), output_rise);
            results += fmt::format(" {0}=$&{0}", measure);
        }
    }
    values["chains"] = chains;
    values["settle_measures"] = settle_measures.substr(0, settle_measures.size() - 1);
    values["settled"] = settled;
    values["unsettled"] = unsettled;
    values["delay_measures"] = delay_measures.substr(0, delay_measures.size() - 1);
    values["results"] = results;

    // Ramp up at the lead and down after the hold
    values["t1"] = spice_number(ramp_lead);
    values["t1end"] = spice_number(ramp_lead + ramp_time);
    values["ramp"] = spice_number(ramp_time);
    values["hold"] = spice_number(first_hold(cell));
    values["step"] = spice_number(step);
    return values;
}

std::vector<std::string> drive_keys(const WrittenCell& cell) {
    std::vector<std::string> keys;
    for (const auto& pin : cell.inputs)
        for (const char* key : {"pin_fall", "capacitor_fall", "pin_rise", "capacitor_rise"})
            keys.push_back(pin_node(pin.name) + "_" + key);
    return keys;
}

std::vector<DriveResult> drive_results(const ResultLine& line, const WrittenCell& cell, const std::string& deck_path) {
    std::vector<DriveResult> results;
    for (const auto& pin : cell.inputs)
        for (const std::string edge : {"rise", "fall"}) {
            DriveResult result;
            result.cell = cell.name;
            result.pin = pin.name;
            result.edge = edge;
            result.capacitance = edge == "rise" ? pin.rise : pin.fall;
            std::string node = pin_node(pin.name);
            std::string pin_key = fmt::format("{}_pin_{}", node, edge);
            std::string capacitor_key = fmt::format("{}_capacitor_{}", node, edge);
            if (!line.values.count(pin_key) || !line.values.count(capacitor_key))
                throw Error(fmt::format("{}: point {}: measure {} or {} is missing", deck_path, line.point, pin_key,
                                        capacitor_key));
            result.pin_delay = line.values.at(pin_key);
            result.capacitor_delay = line.values.at(capacitor_key);
            if (!(result.pin_delay > 0) || !(result.capacitor_delay > 0))
                throw Error(fmt::format("{}: {} {} delay is not positive (into the pin {:.4g} ps, into {:.4g} fF {:.4g} ps)",
                                        deck_path, pin.name, edge, result.pin_delay * 1e12, result.capacitance * 1e15,
                                        result.capacitor_delay * 1e12));
            result.error_pct = (result.capacitor_delay / result.pin_delay - 1) * 100;
            results.push_back(result);
        }
    return results;
}

std::vector<DriveResult> check_drive(const CellSetup& setup, const CellSetup& driver, const WrittenCell& cell,
                                     const Thresholds& thresholds) {
    auto values = drive_deck_values(setup, driver, cell, thresholds, drive_step);
    RunFolder folder(setup.command, setup.corner.name, setup.cell, 0);
    std::string name = "capacitance_drive.sp";
    std::string deck = folder.write_deck(name, render_deck(name, values));
    run_ngspice(folder, name);

    // Fail an output that never settled, naming the levels at the ends of both edges
    if (fs::exists(folder.file("unsettled.txt")))
        throw Error(fmt::format("{}: an output did not settle within 1% of its rail after three extensions of a {:.4g} "
                                "ns hold: {}",
                                deck, first_hold(cell) * 1e9, trim(read_text(folder.file("unsettled.txt")))));
    auto lines = parse_results(read_text(folder.file("results.txt")), deck, drive_keys(cell), 1);
    return drive_results(lines.front(), cell, deck);
}

double first_hold(const WrittenCell& cell) { return std::max(drive_hold, cell.settle); }

const DriveResult& worst_drive(const std::vector<DriveResult>& results) {
    if (results.empty())
        throw Error("drive check: no pin was checked");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < results.size(); ++k)
        if (std::fabs(results[k].error_pct) > std::fabs(results[worst].error_pct))
            worst = k;
    return results[worst];
}

bool within_drive_limit(double error_pct) { return std::fabs(error_pct) <= drive_limit_pct; }

std::string drive_figure(const DriveResult& result) {
    std::string cell = result.cell;
    auto prefix = cell.find("__");
    if (prefix != std::string::npos)
        cell = cell.substr(prefix + 2);
    return fmt::format("{}_{}_{}_error_pct", cell, result.pin, result.edge);
}

}  // namespace jetrim
