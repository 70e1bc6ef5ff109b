// Table curves

#include "liberty/curves.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "liberty/writer.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>

namespace jetrim::liberty {

namespace {

// Allow for the rounding of a value read back from ten digits
constexpr double slack = 1e-9;

const char* prefix = "sky130_fd_sc_hd__";

std::string name_of(const Group& group) { return group.names.empty() ? "?" : group.names.front(); }

// The library's time unit in ns, such as 1e-3 for "1ps"
double time_scale(const Group& library, const std::string& source) {
    const Attribute* unit = library.find("time_unit");
    if (unit == nullptr || unit->complex || unit->values.size() != 1)
        throw Error(fmt::format("{}: no time_unit", source));
    std::string text = lower(trim(unit->values.front()));
    std::size_t split = text.find_first_not_of("0123456789.");
    if (split == 0 || split == std::string::npos)
        throw Error(fmt::format("{}: time_unit '{}' is not a number and ps, ns or us", source, unit->values.front()));
    double count = number_value(text.substr(0, split), fmt::format("{}: time_unit", source));
    std::string name = text.substr(split);
    if (name == "ps")
        return count * 1e-3;
    if (name == "ns")
        return count;
    if (name == "us")
        return count * 1e3;
    throw Error(fmt::format("{}: time_unit '{}' is not a number and ps, ns or us", source, unit->values.front()));
}

// The library's capacitive load unit in pF, such as 1e-3 for (1, "ff")
double load_scale(const Group& library, const std::string& source) {
    const Attribute* unit = library.find("capacitive_load_unit");
    if (unit == nullptr || !unit->complex || unit->values.size() != 2)
        throw Error(fmt::format("{}: no capacitive_load_unit of a number and a unit", source));
    double count = number_value(unit->values[0], fmt::format("{}: capacitive_load_unit", source));
    std::string name = lower(trim(unit->values[1]));
    if (name == "pf")
        return count;
    if (name == "ff")
        return count * 1e-3;
    throw Error(fmt::format("{}: capacitive_load_unit '{}' is not ff or pf", source, unit->values[1]));
}

// Check that a table's template puts the slew first and the load second
void check_variables(const Group& library, const Group& table, const std::string& where) {
    const Group* pattern = nullptr;
    for (const Group* candidate : library.children("lu_table_template"))
        if (!table.names.empty() && candidate->names == table.names)
            pattern = candidate;
    if (pattern == nullptr)
        throw Error(fmt::format("{}: no lu_table_template {}", where, name_of(table)));
    const char* expected[2] = {"input_net_transition", "total_output_net_capacitance"};
    const char* names[2] = {"variable_1", "variable_2"};
    for (int k = 0; k < 2; ++k) {
        const Attribute* variable = pattern->find(names[k]);
        std::string value = variable && variable->values.size() == 1 ? variable->values.front() : "nothing";
        if (value != expected[k])
            throw Error(fmt::format("{}: template {} has {} {}, not {}", where, name_of(table), names[k], value,
                                    expected[k]));
    }
}

bool past_end(double value, const std::vector<double>& axis) {
    return value > axis.back() + slack * std::fabs(axis.back()) ||
           value < axis.front() - slack * std::fabs(axis.front());
}

}  // namespace

std::string arc_label(const TimingArc& arc) {
    std::string label = arc.related_pin + " to " + arc.pin;
    return arc.when.empty() ? label : label + " when " + arc.when;
}

std::string arc_file_name(const TimingArc& arc) {
    std::string name = arc.related_pin + "_to_" + arc.pin;
    if (!arc.when.empty())
        name += "_when_" + arc.when;
    for (char& c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            c = '_';
    return name;
}

const Group& find_cell(const Group& library, const std::string& name, const std::string& source) {
    for (const std::string& candidate : {name, std::string(prefix) + name})
        for (const Group* cell : library.children("cell"))
            if (name_of(*cell) == candidate)
                return *cell;
    throw Error(fmt::format("{}: the library has no cell {}", source, name));
}

std::vector<TimingArc> timing_arcs(const Group& library, const Group& cell, const std::string& source) {
    double time = time_scale(library, source);
    double load = load_scale(library, source);
    std::vector<TimingArc> arcs;
    int outputs = 0;
    for (const Group* pin : cell.children("pin")) {
        const Attribute* direction = pin->find("direction");
        if (direction == nullptr || direction->values.size() != 1 || direction->values.front() != "output")
            continue;
        ++outputs;
        std::string where = fmt::format("{}: cell {} pin {}", source, name_of(cell), name_of(*pin));
        auto timings = pin->children("timing");
        if (timings.empty())
            throw Error(fmt::format("{}: no timing group", where));
        for (const Group* timing : timings) {
            TimingArc arc;
            arc.cell = name_of(cell);
            arc.pin = name_of(*pin);
            const Attribute* related = timing->find("related_pin");
            if (related == nullptr || related->values.size() != 1 || trim(related->values.front()).empty())
                throw Error(fmt::format("{}: a timing group has no related_pin", where));
            arc.related_pin = trim(related->values.front());
            if (const Attribute* when = timing->find("when"); when != nullptr && when->values.size() == 1)
                arc.when = when->values.front();

            // Read the four tables in ns and pF
            for (std::size_t k = 0; k < curve_tables.size(); ++k) {
                std::string table_where = fmt::format("{} {} {}", where, arc_label(arc), curve_tables[k]);
                auto groups = timing->children(curve_tables[k]);
                if (groups.size() != 1)
                    throw Error(fmt::format("{}: {} tables, not one", table_where, groups.size()));
                check_variables(library, *groups.front(), table_where);
                Table table = read_table(library, *groups.front(), table_where);
                for (double& value : table.index_1)
                    value *= time;
                for (double& value : table.index_2)
                    value *= load;
                for (auto& row : table.values)
                    for (double& value : row)
                        value *= time;
                arc.tables[k] = std::move(table);
            }
            arcs.push_back(std::move(arc));
        }
    }
    if (outputs == 0)
        throw Error(fmt::format("{}: cell {} has no output pin", source, name_of(cell)));
    return arcs;
}

std::vector<double> default_slews(const TimingArc& arc) {
    const std::vector<double>& axis = arc.tables[0].index_1;
    if (axis.size() < 2)
        throw Error(fmt::format("cell {} {}: the slew axis has {} points", arc.cell, arc_label(arc), axis.size()));
    double middle = axis.size() == 2 ? (axis[0] + axis[1]) / 2 : axis[(axis.size() - 1) / 2];
    return {axis.front(), middle, axis.back()};
}

std::vector<double> arc_loads(const TimingArc& arc, int between) {
    if (between < 0)
        throw Error(fmt::format("cell {} {}: {} loads between the grid's", arc.cell, arc_label(arc), between));
    std::vector<double> loads;
    for (const Table& table : arc.tables)
        loads.insert(loads.end(), table.index_2.begin(), table.index_2.end());
    std::sort(loads.begin(), loads.end());
    std::vector<double> merged;
    for (double value : loads)
        if (merged.empty() || value - merged.back() > slack * std::fabs(value))
            merged.push_back(value);

    // Add the loads between
    std::vector<double> spread;
    for (std::size_t k = 0; k < merged.size(); ++k) {
        if (k > 0)
            for (int step = 1; step <= between; ++step)
                spread.push_back(merged[k - 1] + (merged[k] - merged[k - 1]) * step / (between + 1));
        spread.push_back(merged[k]);
    }
    return spread;
}

Curves sample_curves(const TimingArc& arc, const std::vector<double>& slews, const std::vector<double>& loads,
                     const std::string& where) {
    if (slews.empty() || loads.empty())
        throw Error(fmt::format("{}: no slew or no load to sample", where));
    Curves curves{slews, loads, {}, {}};
    for (double load : loads) {
        bool on_grid = true;
        for (const Table& table : arc.tables)
            on_grid = on_grid && std::any_of(table.index_2.begin(), table.index_2.end(), [&](double point) {
                          return std::fabs(point - load) <= slack * std::fabs(point);
                      });
        curves.on_grid.push_back(on_grid);
    }
    for (std::size_t k = 0; k < curve_tables.size(); ++k) {
        const Table& table = arc.tables[k];
        check_table(table);
        for (double slew : slews)
            if (past_end(slew, table.index_1))
                throw Error(fmt::format("{} {}: slew {:.6g} ns lies outside its index_1 from {:.6g} to {:.6g} ns, and "
                                        "the curves do not extrapolate",
                                        where, curve_tables[k], slew, table.index_1.front(), table.index_1.back()));
        for (double load : loads)
            if (past_end(load, table.index_2))
                throw Error(fmt::format("{} {}: load {:.6g} pF lies outside its index_2 from {:.6g} to {:.6g} pF, "
                                        "and the curves do not extrapolate",
                                        where, curve_tables[k], load, table.index_2.front(), table.index_2.back()));

        // Sample each slew along the loads
        for (double slew : slews) {
            std::vector<double> row;
            for (double load : loads)
                row.push_back(interpolate(table, slew, load));
            curves.values[k].push_back(std::move(row));
        }
    }
    return curves;
}

std::string curves_text(const Curves& curves, const std::vector<std::string>& comments) {
    std::string text;
    for (const auto& comment : comments)
        text += "# " + comment + "\n";
    text += "# slews_ns:";
    for (double slew : curves.slews)
        text += " " + format_number(slew);
    text += "\n# columns: load_pf";
    for (const char* name : curve_tables)
        text += fmt::format(" {}_ns", name);
    text += " on_grid\n";

    // Write one block per slew
    for (std::size_t i = 0; i < curves.slews.size(); ++i) {
        text += fmt::format("{}# slew {} ns\n", i > 0 ? "\n\n" : "", format_number(curves.slews[i]));
        for (std::size_t j = 0; j < curves.loads.size(); ++j) {
            text += format_number(curves.loads[j]);
            for (const auto& values : curves.values)
                text += " " + format_number(values[i][j]);
            text += curves.on_grid[j] ? " 1\n" : " 0\n";
        }
    }
    return text;
}

const TimingArc& matching_arc(const std::vector<TimingArc>& arcs, const TimingArc& like, const std::string& source) {
    for (const auto& arc : arcs)
        if (arc.pin == like.pin && arc.related_pin == like.related_pin && arc.when == like.when)
            return arc;
    throw Error(fmt::format("{}: cell {} has no arc {}", source, like.cell, arc_label(like)));
}

void check_same_conditions(const Group& library, const std::string& source, const Group& other,
                           const std::string& other_source) {
    for (const char* name : {"nom_process", "nom_voltage", "nom_temperature"}) {
        auto value_of = [&](const Group& group, const std::string& path) {
            const Attribute* attribute = group.find(name);
            if (attribute == nullptr || attribute->complex || attribute->values.size() != 1)
                throw Error(fmt::format("{}: no {}", path, name));
            return number_value(attribute->values.front(), fmt::format("{}: {}", path, name));
        };
        double value = value_of(library, source);
        double other_value = value_of(other, other_source);
        if (std::fabs(value - other_value) > slack * std::max(std::fabs(value), std::fabs(other_value)))
            throw Error(fmt::format("{} has {} {} and {} has {}, so their curves do not compare", source, name,
                                    format_number(value), other_source, format_number(other_value)));
    }
}

}  // namespace jetrim::liberty
