// Liberty writer

#include "liberty/writer.hpp"

#include "kit/error.hpp"
#include "kit/interrupt.hpp"
#include "kit/version.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <system_error>
#include <utility>

#include <unistd.h>

namespace jetrim::liberty {

namespace {

bool is_number(const std::string& text) {
    std::size_t k = 0;
    std::size_t size = text.size();
    auto digits = [&]() {
        std::size_t start = k;
        while (k < size && std::isdigit(static_cast<unsigned char>(text[k])))
            ++k;
        return k - start;
    };
    if (k < size && (text[k] == '-' || text[k] == '+'))
        ++k;
    std::size_t whole = digits();
    std::size_t fraction = 0;
    if (k < size && text[k] == '.') {
        ++k;
        fraction = digits();
    }
    if (whole + fraction == 0)
        return false;
    if (k < size && (text[k] == 'e' || text[k] == 'E')) {
        ++k;
        if (k < size && (text[k] == '-' || text[k] == '+'))
            ++k;
        if (digits() == 0)
            return false;
    }
    return k == size;
}

std::string quote(const std::string& text) {
    if (is_number(text))
        return text;
    std::string quoted = "\"";
    for (char c : text) {
        if (c == '"')
            quoted += '\\';
        quoted += c;
    }
    quoted += '"';
    return quoted;
}

std::string join_quoted(const std::vector<std::string>& values) {
    std::string joined;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (k > 0)
            joined += ", ";
        joined += quote(values[k]);
    }
    return joined;
}

void write_attribute(std::string& out, const Attribute& attribute, int depth) {
    std::string indent(4 * depth, ' ');
    if (!attribute.complex) {
        out += fmt::format("{}{} : {};\n", indent, attribute.name,
                           attribute.values.empty() ? std::string("\"\"") : quote(attribute.values.front()));
        return;
    }

    // Put each row of a table on its own line, as the kit does
    bool rows = attribute.values.size() > 1 &&
                std::all_of(attribute.values.begin(), attribute.values.end(),
                            [](const std::string& value) { return value.find(',') != std::string::npos; });
    if (!rows) {
        out += fmt::format("{}{}({});\n", indent, attribute.name, join_quoted(attribute.values));
        return;
    }
    out += fmt::format("{}{}(", indent, attribute.name);
    for (std::size_t k = 0; k < attribute.values.size(); ++k) {
        if (k > 0)
            out += fmt::format(", \\\n{}    ", indent);
        out += quote(attribute.values[k]);
    }
    out += ");\n";
}

void write_group(std::string& out, const Group& group, int depth) {
    std::string indent(4 * depth, ' ');
    out += fmt::format("{}{} ({}) {{\n", indent, group.type, join_quoted(group.names));
    for (const auto& attribute : group.attributes)
        write_attribute(out, attribute, depth + 1);
    for (const auto& child : group.groups) {
        if (child.type == "cell")
            out += '\n';
        write_group(out, child, depth + 1);
    }
    out += indent + "}\n";
}

Attribute simple(const std::string& name, const std::string& value) {
    return Attribute{name, {value}, false, 0, {}};
}

Attribute simple(const std::string& name, double value) {
    return Attribute{name, {format_number(value)}, false, 0, {}};
}

Attribute complex(const std::string& name, std::vector<std::string> values) {
    return Attribute{name, std::move(values), true, 0, {}};
}

std::string number_row(const std::vector<double>& values) {
    std::string row;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (k > 0)
            row += ", ";
        row += format_number(values[k]);
    }
    return row;
}

// Template indices are placeholders 1, 2, ... that each table overrides
std::string placeholder_row(std::size_t count) {
    std::string row;
    for (std::size_t k = 1; k <= count; ++k) {
        if (k > 1)
            row += ", ";
        row += std::to_string(k);
    }
    return row;
}

Group table_template(const std::string& name, const std::string& variable_1, const std::string& variable_2,
                     std::size_t rows, std::size_t columns) {
    Group group{"lu_table_template", {name}, {}, {}};
    group.attributes.push_back(simple("variable_1", variable_1));
    group.attributes.push_back(simple("variable_2", variable_2));
    group.attributes.push_back(complex("index_1", {placeholder_row(rows)}));
    group.attributes.push_back(complex("index_2", {placeholder_row(columns)}));
    return group;
}

Group table_group(const std::string& type, const std::string& template_name, const Table& table) {
    Group group{type, {template_name}, {}, {}};
    group.attributes.push_back(complex("index_1", {number_row(table.index_1)}));
    group.attributes.push_back(complex("index_2", {number_row(table.index_2)}));
    std::vector<std::string> rows;
    for (const auto& row : table.values)
        rows.push_back(number_row(row));
    group.attributes.push_back(complex("values", rows));
    return group;
}

Group pg_pin(const std::string& name, const std::string& type, const std::string& key, const std::string& value) {
    Group group{"pg_pin", {name}, {}, {}};
    group.attributes.push_back(simple("pg_type", type));
    group.attributes.push_back(simple(key, value));
    group.attributes.push_back(simple("voltage_name", name));
    return group;
}

bool plain_name(const std::string& name) {
    if (name.empty())
        return false;
    return std::all_of(name.begin(), name.end(), [](char c) {
        auto byte = static_cast<unsigned char>(c);
        return byte > 0x20 && byte < 0x7f && c != '"' && c != '\\';
    });
}

class CellWriter {
public:
    CellWriter(const std::string& library_name, const HeaderStyle& style, const DriverWaveformNames& waveforms)
        : library_name_(library_name), style_(style), waveforms_(waveforms) {}

    [[noreturn]] void fail(const std::string& where, const std::string& what) const {
        throw Error(fmt::format("library {}: {}: {}", library_name_, where, what));
    }

    void check_number(double value, const std::string& where, const char* name, bool positive) const {
        if (!std::isfinite(value) || value < 0 || (positive && value == 0))
            fail(where, fmt::format("{} is {}, it must be {}", name, value, positive ? "positive" : "zero or more"));
    }

    void check_table_of(const Table& table, const std::string& where, const char* name) const {
        try {
            check_table(table);
        } catch (const Error& error) {
            fail(where, fmt::format("{}: {}", name, error.what()));
        }
        if (table.index_1.front() < 0 || table.index_2.front() < 0)
            fail(where, fmt::format("{}: an index starts below zero", name));
        for (const auto& row : table.values)
            for (double value : row)
                if (!std::isfinite(value))
                    fail(where, fmt::format("{}: a value is not finite", name));
    }

    Group cell_group(const Cell& cell) {
        std::string where = fmt::format("cell {}", cell.name);
        check_number(cell.area, where, "area", true);
        if (cell.outputs.empty())
            fail(where, "no output pin");

        Group group{"cell", {cell.name}, {}, {}};
        group.attributes.push_back(simple("area", cell.area));
        group.attributes.push_back(simple("driver_waveform_fall", waveforms_.fall));
        group.attributes.push_back(simple("driver_waveform_rise", waveforms_.rise));

        // Add the power and bias pins
        group.groups.push_back(pg_pin("VGND", "primary_ground", "related_bias_pin", "VNB"));
        group.groups.push_back(pg_pin("VNB", "pwell", "physical_connection", "device_layer"));
        group.groups.push_back(pg_pin("VPB", "nwell", "physical_connection", "device_layer"));
        group.groups.push_back(pg_pin("VPWR", "primary_power", "related_bias_pin", "VPB"));

        std::set<std::string> names;
        auto claim = [&](const std::string& name) {
            if (!plain_name(name))
                fail(where, fmt::format("pin name '{}' is empty or holds a blank or quote", name));
            if (!names.insert(name).second)
                fail(where, fmt::format("pin {} appears twice", name));
        };

        // Add the input pins
        std::set<std::string> inputs;
        for (const auto& input : cell.inputs) {
            claim(input.name);
            inputs.insert(input.name);
            std::string pin_where = fmt::format("{} pin {}", where, input.name);
            check_number(input.capacitance, pin_where, "capacitance", true);
            check_number(input.rise_capacitance, pin_where, "rise_capacitance", true);
            check_number(input.fall_capacitance, pin_where, "fall_capacitance", true);
            check_number(input.max_transition, pin_where, "max_transition", true);

            Group pin{"pin", {input.name}, {}, {}};
            pin.attributes.push_back(simple("capacitance", input.capacitance));
            pin.attributes.push_back(simple("rise_capacitance", input.rise_capacitance));
            pin.attributes.push_back(simple("fall_capacitance", input.fall_capacitance));
            pin.attributes.push_back(simple("direction", "input"));
            pin.attributes.push_back(simple("max_transition", input.max_transition));
            pin.attributes.push_back(simple("related_power_pin", "VPWR"));
            pin.attributes.push_back(simple("related_ground_pin", "VGND"));
            group.groups.push_back(std::move(pin));
        }

        // Add the output pins and their arcs
        for (const auto& output : cell.outputs) {
            claim(output.name);
            std::string pin_where = fmt::format("{} pin {}", where, output.name);
            if (output.function.empty())
                fail(pin_where, "no function");
            if (output.arcs.empty())
                fail(pin_where, "no timing arc");
            check_number(output.max_capacitance, pin_where, "max_capacitance", true);
            check_number(output.max_transition, pin_where, "max_transition", true);

            Group pin{"pin", {output.name}, {}, {}};
            pin.attributes.push_back(simple("direction", "output"));
            pin.attributes.push_back(simple("function", output.function));
            pin.attributes.push_back(simple("max_capacitance", output.max_capacitance));
            pin.attributes.push_back(simple("max_transition", output.max_transition));
            pin.attributes.push_back(simple("related_power_pin", "VPWR"));
            pin.attributes.push_back(simple("related_ground_pin", "VGND"));
            for (const auto& arc : output.arcs)
                pin.groups.push_back(timing_group(arc, pin_where, inputs));
            group.groups.push_back(std::move(pin));
        }
        return group;
    }

    const std::set<std::pair<std::size_t, std::size_t>>& sizes() const { return sizes_; }

private:
    const std::string& library_name_;
    const HeaderStyle& style_;
    DriverWaveformNames waveforms_;
    std::set<std::pair<std::size_t, std::size_t>> sizes_;

    Group timing_group(const Arc& arc, const std::string& pin_where, const std::set<std::string>& inputs) {
        std::string where = fmt::format("{} arc from {}", pin_where, arc.related_pin);
        if (inputs.count(arc.related_pin) == 0)
            fail(where, "related_pin is not an input of the cell");
        if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate" && arc.timing_sense != "non_unate")
            fail(where, fmt::format("timing_sense '{}' is not positive_unate, negative_unate or non_unate", arc.timing_sense));

        Group timing{"timing", {}, {}, {}};
        timing.attributes.push_back(simple("related_pin", arc.related_pin));
        timing.attributes.push_back(simple("timing_sense", arc.timing_sense));
        timing.attributes.push_back(simple("timing_type", "combinational"));
        if (!arc.when.empty())
            timing.attributes.push_back(simple("when", arc.when));

        const std::pair<const char*, const Table*> tables[] = {{"cell_rise", &arc.cell_rise},
                                                               {"cell_fall", &arc.cell_fall},
                                                               {"rise_transition", &arc.rise_transition},
                                                               {"fall_transition", &arc.fall_transition}};
        for (const auto& [name, table] : tables) {
            check_table_of(*table, where, name);
            std::size_t rows = table->index_1.size();
            std::size_t columns = table->index_2.size();
            sizes_.insert({rows, columns});
            timing.groups.push_back(table_group(name, template_name(style_, rows, columns), *table));
        }
        return timing;
    }
};

// Write a line of the header comment, keeping it inside the comment
std::string comment_line(const std::string& text) {
    std::string line = text;
    for (std::size_t at = line.find("*/"); at != std::string::npos; at = line.find("*/", at))
        line.replace(at, 2, "* /");
    std::replace(line.begin(), line.end(), '\n', ' ');
    std::replace(line.begin(), line.end(), '\r', ' ');
    return line.empty() ? " *\n" : " * " + line + "\n";
}

}  // namespace

std::string format_number(double value) {
    if (!std::isfinite(value))
        throw Error(fmt::format("Liberty number {} is not finite", value));
    if (value == 0)
        return "0";
    return fmt::format("{:.10g}", value);
}

std::string serialize(const Group& group) {
    std::string out;
    write_group(out, group, 0);
    return out;
}

double process_value(const std::string& process_name) {
    if (process_name == "tt" || process_name == "ss" || process_name == "ff")
        return 1.0;
    throw Error(fmt::format("process '{}' is not tt, ss or ff", process_name));
}

std::string template_name(const HeaderStyle& style, std::size_t rows, std::size_t columns) {
    return fmt::format("{}{}_{}", style.delay_template_prefix, rows, columns);
}

DriverWaveformNames driver_waveform_names(const HeaderStyle& style) {
    double rise_span = style.slew_upper_threshold_pct_rise - style.slew_lower_threshold_pct_rise;
    double fall_span = style.slew_upper_threshold_pct_fall - style.slew_lower_threshold_pct_fall;
    if (rise_span == fall_span)
        return {style.driver_waveform_name, style.driver_waveform_name};
    return {style.driver_waveform_name + "_rise", style.driver_waveform_name + "_fall"};
}

std::string write_library(const std::string& library_name, const HeaderStyle& style, const OperatingPoint& point,
                          const std::vector<Cell>& cells, const DriverWaveform* waveform) {
    if (!plain_name(library_name))
        throw Error(fmt::format("library name '{}' is empty or holds a blank or quote", library_name));
    auto fail = [&](const std::string& what) { throw Error(fmt::format("library {}: {}", library_name, what)); };

    // Check the units the tables are given in
    if (style.time_unit != "1ns")
        fail(fmt::format("time_unit is {}, the writer takes times in ns", style.time_unit));
    std::string load_unit = style.capacitive_load_unit;
    std::transform(load_unit.begin(), load_unit.end(), load_unit.begin(), [](unsigned char c) { return std::tolower(c); });
    if (style.capacitive_load_value != 1.0 || load_unit != "pf")
        fail(fmt::format("capacitive_load_unit is ({}, {}), the writer takes loads in pF",
                         style.capacitive_load_value, style.capacitive_load_unit));
    if (style.delay_template_prefix.empty() || style.driver_waveform_name.empty() || style.driver_waveform_slews.empty())
        fail("the style lacks the delay template prefix or the driver waveform");
    double rise_swing = (style.slew_upper_threshold_pct_rise - style.slew_lower_threshold_pct_rise) / 100.0;
    double fall_swing = (style.slew_upper_threshold_pct_fall - style.slew_lower_threshold_pct_fall) / 100.0;
    if (!(rise_swing > 0) || !(fall_swing > 0) || !(style.slew_derate_from_library > 0))
        fail("the style's slew thresholds or derate leave no ramp");

    // Check the operating point
    if (!plain_name(point.name))
        fail(fmt::format("operating point name '{}' is empty or holds a blank or quote", point.name));
    if (!std::isfinite(point.voltage) || point.voltage <= 0)
        fail(fmt::format("voltage {} is not positive", point.voltage));
    if (!std::isfinite(point.vpb) || point.vpb <= 0)
        fail(fmt::format("VPB {} is not positive", point.vpb));
    if (!std::isfinite(point.temperature) || !std::isfinite(point.process) || point.process <= 0)
        fail("temperature or process is not a finite number");

    // Sort the cells and refuse a name given twice
    std::vector<const Cell*> sorted;
    for (const auto& cell : cells)
        sorted.push_back(&cell);
    std::sort(sorted.begin(), sorted.end(), [](const Cell* a, const Cell* b) { return a->name < b->name; });
    for (std::size_t k = 0; k < sorted.size(); ++k) {
        if (!plain_name(sorted[k]->name))
            fail(fmt::format("cell name '{}' is empty or holds a blank or quote", sorted[k]->name));
        if (k > 0 && sorted[k]->name == sorted[k - 1]->name)
            fail(fmt::format("cell {} appears twice", sorted[k]->name));
    }

    // Name the measured waveform's edges, else the ramp's
    if (waveform != nullptr) {
        try {
            check_waveform(*waveform, "driver waveform");
        } catch (const Error& error) {
            fail(error.what());
        }
        if (waveform->rise.slews.size() != waveform->fall.slews.size() ||
            waveform->rise.shares.size() != waveform->fall.shares.size())
            fail("the driver waveform's edges differ in size");
    }
    DriverWaveformNames names = waveform != nullptr
                                    ? DriverWaveformNames{waveform->name + "_rise", waveform->name + "_fall"}
                                    : driver_waveform_names(style);

    CellWriter writer(library_name, style, names);
    std::vector<Group> cell_groups;
    for (const Cell* cell : sorted)
        cell_groups.push_back(writer.cell_group(*cell));

    // Write the header attributes
    Group library{"library", {library_name}, {}, {}};
    auto& attributes = library.attributes;
    attributes.push_back(complex("technology", {"cmos"}));
    attributes.push_back(simple("delay_model", style.delay_model));
    attributes.push_back(simple("time_unit", style.time_unit));
    attributes.push_back(simple("voltage_unit", style.voltage_unit));
    attributes.push_back(simple("current_unit", style.current_unit));
    attributes.push_back(simple("leakage_power_unit", style.leakage_power_unit));
    attributes.push_back(simple("pulling_resistance_unit", style.pulling_resistance_unit));
    attributes.push_back(complex("capacitive_load_unit", {format_number(style.capacitive_load_value), style.capacitive_load_unit}));
    attributes.push_back(simple("input_threshold_pct_rise", style.input_threshold_pct_rise));
    attributes.push_back(simple("input_threshold_pct_fall", style.input_threshold_pct_fall));
    attributes.push_back(simple("output_threshold_pct_rise", style.output_threshold_pct_rise));
    attributes.push_back(simple("output_threshold_pct_fall", style.output_threshold_pct_fall));
    attributes.push_back(simple("slew_lower_threshold_pct_rise", style.slew_lower_threshold_pct_rise));
    attributes.push_back(simple("slew_lower_threshold_pct_fall", style.slew_lower_threshold_pct_fall));
    attributes.push_back(simple("slew_upper_threshold_pct_rise", style.slew_upper_threshold_pct_rise));
    attributes.push_back(simple("slew_upper_threshold_pct_fall", style.slew_upper_threshold_pct_fall));
    attributes.push_back(simple("slew_derate_from_library", style.slew_derate_from_library));
    attributes.push_back(simple("default_max_transition", style.default_max_transition));
    attributes.push_back(simple("nom_process", point.process));
    attributes.push_back(simple("nom_voltage", point.voltage));
    attributes.push_back(simple("nom_temperature", point.temperature));
    attributes.push_back(simple("default_operating_conditions", point.name));

    // Tie the ground and well rails to their own voltages
    for (const auto& name : style.voltage_names) {
        double voltage = point.voltage;
        if (name == "VGND" || name == "VNB" || name == "VSS")
            voltage = 0;
        else if (name == "VPB")
            voltage = point.vpb;
        attributes.push_back(complex("voltage_map", {name, format_number(voltage)}));
    }

    Group conditions{"operating_conditions", {point.name}, {}, {}};
    conditions.attributes.push_back(simple("process", point.process));
    conditions.attributes.push_back(simple("voltage", point.voltage));
    conditions.attributes.push_back(simple("temperature", point.temperature));
    conditions.attributes.push_back(simple("tree_type", "balanced_tree"));
    library.groups.push_back(std::move(conditions));

    // Add one delay template per table size
    for (const auto& [rows, columns] : writer.sizes())
        library.groups.push_back(table_template(template_name(style, rows, columns), style.delay_variable_1,
                                                style.delay_variable_2, rows, columns));

    // Write the measured waveform, one table per edge with times in ns
    const char* const waveform_template = "driver_waveform_template";
    if (waveform != nullptr) {
        library.groups.push_back(table_template(waveform_template, "input_net_transition", "normalized_voltage",
                                                waveform->rise.slews.size(), waveform->rise.shares.size()));
        for (const auto& [name, edge] : {std::pair<std::string, const WaveformEdge*>{names.rise, &waveform->rise},
                                         std::pair<std::string, const WaveformEdge*>{names.fall, &waveform->fall}}) {
            Group group{"normalized_driver_waveform", {waveform_template}, {}, {}};
            group.attributes.push_back(simple("driver_waveform_name", name));
            std::vector<double> slews;
            for (double slew : edge->slews)
                slews.push_back(slew * 1e9);
            group.attributes.push_back(complex("index_1", {number_row(slews)}));
            group.attributes.push_back(complex("index_2", {number_row(edge->shares)}));
            std::vector<std::string> rows;
            for (const auto& row : edge->times) {
                std::vector<double> times;
                for (double time : row)
                    times.push_back(time * 1e9);
                rows.push_back(number_row(times));
            }
            group.attributes.push_back(complex("values", rows));
            library.groups.push_back(std::move(group));
        }
    }

    // The ramp crosses the slew thresholds in slew * derate, so it runs rail
    // to rail in slew * derate / (upper - lower). With the kit's 20% and 80%
    // and derate 1.0 that is slew / 0.6. Edges whose thresholds differ get a
    // waveform each.
    const std::vector<double> voltages = {0.0, 0.5, 1.0};
    if (waveform == nullptr) {
        library.groups.push_back(table_template(waveform_template, "input_net_transition", "normalized_voltage",
                                                style.driver_waveform_slews.size(), voltages.size()));
        std::vector<std::pair<std::string, double>> ramps{{names.rise, rise_swing}};
        if (names.fall != names.rise)
            ramps.push_back({names.fall, fall_swing});
        for (const auto& [name, swing] : ramps) {
            Group ramp{"normalized_driver_waveform", {waveform_template}, {}, {}};
            ramp.attributes.push_back(simple("driver_waveform_name", name));
            ramp.attributes.push_back(complex("index_1", {number_row(style.driver_waveform_slews)}));
            ramp.attributes.push_back(complex("index_2", {number_row(voltages)}));
            std::vector<std::string> rows;
            for (double slew : style.driver_waveform_slews) {
                double full_swing = slew * style.slew_derate_from_library / swing;
                std::vector<double> times;
                for (double voltage : voltages)
                    times.push_back(voltage * full_swing);
                rows.push_back(number_row(times));
            }
            ramp.attributes.push_back(complex("values", rows));
            library.groups.push_back(std::move(ramp));
        }
    }

    for (auto& cell : cell_groups)
        library.groups.push_back(std::move(cell));

    // Write the header comment
    std::string text = "/*\n";
    text += comment_line(fmt::format("Library {} generated by jetrim", library_name));
    text += comment_line(fmt::format("jetrim version: {}", version()));
    text += comment_line(fmt::format("Operating point {}: process {} ({}), {} V, {} C, VPB {} V", point.name,
                                     point.process_name, format_number(point.process), format_number(point.voltage),
                                     format_number(point.temperature), format_number(point.vpb)));
    for (const auto& comment : point.comments)
        text += comment_line(comment);
    if (point.extrapolated)
        text += comment_line("The temperature is extrapolated outside the -40 to 125 C range of the models.");
    text += " */\n";
    return text + serialize(library);
}

void write_file(const std::string& path, const std::string& text) {
    namespace fs = std::filesystem;
    fs::path target(path);
    std::error_code error;
    if (target.has_parent_path()) {
        fs::create_directories(target.parent_path(), error);
        if (error)
            throw Error(fmt::format("{}: cannot create its folder: {}", path, error.message()));
    }

    // Write beside the target and rename, so a reader never sees half a file
    std::string partial = fmt::format("{}.tmp.{}", path, static_cast<long>(getpid()));
    {
        std::ofstream stream(partial, std::ios::binary | std::ios::trunc);
        if (!stream)
            throw Error(fmt::format("{}: cannot write", partial));
        stream << text;
        stream.close();
        if (!stream) {
            fs::remove(partial, error);
            throw Error(fmt::format("{}: cannot write", partial));
        }
    }
    rename_into_place(partial, target, error);
    if (error) {
        std::error_code ignored;
        fs::remove(partial, ignored);
        throw Error(fmt::format("{}: cannot rename {} to it: {}", path, partial, error.message()));
    }
}

}  // namespace jetrim::liberty
