// Library figures of the ring

#include "ring/library_figures.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "liberty/style.hpp"

#include <fmt/format.h>
#include <regex>

namespace jetrim {

namespace {

const liberty::Group& find_cell(const liberty::Group& library, const std::string& cell, const std::string& source) {
    for (const liberty::Group* group : library.children("cell"))
        if (!group->names.empty() && group->names.front() == cell)
            return *group;
    throw Error(fmt::format("{}: no cell {}", source, cell));
}

std::string simple_value(const liberty::Group& group, const std::string& name, const std::string& where) {
    const liberty::Attribute* attribute = group.find(name);
    if (attribute == nullptr || attribute->complex || attribute->values.size() != 1 || attribute->values.front().empty())
        throw Error(fmt::format("{}: no {}", where, name));
    return attribute->values.front();
}

// Read one edge's normalized_driver_waveform
WaveformEdge read_edge(const liberty::Group& library, const std::string& name, double time_unit,
                       const std::string& source) {
    const liberty::Group* table = nullptr;
    for (const liberty::Group* group : library.children("normalized_driver_waveform")) {
        const liberty::Attribute* named = group->find("driver_waveform_name");
        if (named != nullptr && named->values.size() == 1 && named->values.front() == name) {
            table = group;
            break;
        }
    }
    std::string where = fmt::format("{}: normalized_driver_waveform {}", source, name);
    if (table == nullptr)
        throw Error(fmt::format("{}: no normalized_driver_waveform named {}", source, name));

    WaveformEdge edge;
    for (double slew : liberty::table_index(library, *table, "index_1", where))
        edge.slews.push_back(slew * time_unit);
    edge.shares = liberty::table_index(library, *table, "index_2", where);

    // Read one row of times for each slew
    const liberty::Attribute* values = table->find("values");
    if (values == nullptr || values->values.empty())
        throw Error(fmt::format("{}: no values", where));
    for (std::size_t k = 0; k < values->values.size(); ++k) {
        std::vector<double> row;
        for (double time : liberty::number_list(values->values[k], fmt::format("{}: values row {}", where, k + 1)))
            row.push_back(time * time_unit);
        edge.times.push_back(row);
    }
    return edge;
}

}  // namespace

double time_unit_seconds(const liberty::Group& library, const std::string& source) {
    static const std::regex unit(R"(\s*([0-9.]+)\s*(ps|ns|us|ms|s)\s*)");
    std::string text = simple_value(library, "time_unit", source);
    std::smatch match;
    if (!std::regex_match(text, match, unit))
        throw Error(fmt::format("{}: time_unit '{}' is not a number and ps, ns, us, ms or s", source, text));
    double scale = match[2] == "ps" ? 1e-12 : match[2] == "ns" ? 1e-9 : match[2] == "us" ? 1e-6 : match[2] == "ms" ? 1e-3 : 1.0;
    return liberty::number_value(match[1], source + ": time_unit") * scale;
}

double load_unit_farads(const liberty::Group& library, const std::string& source) {
    const liberty::Attribute* load = library.find("capacitive_load_unit");
    if (load == nullptr || !load->complex || load->values.size() != 2)
        throw Error(fmt::format("{}: no capacitive_load_unit (value, unit)", source));
    std::string unit = lower(load->values[1]);
    double scale = unit == "ff" ? 1e-15 : unit == "pf" ? 1e-12 : 0;
    if (scale == 0)
        throw Error(fmt::format("{}: capacitive_load_unit '{}' is not ff or pf", source, load->values[1]));
    return liberty::number_value(load->values[0], source + ": capacitive_load_unit") * scale;
}

Thresholds library_thresholds(const liberty::Group& library, const std::string& source) {
    liberty::HeaderStyle style;
    try {
        style = liberty::read_style(library);
    } catch (const Error& error) {
        throw Error(fmt::format("{}: {}", source, error.what()));
    }
    return liberty::thresholds_of(style);
}

DriverWaveform read_driver_waveform(const liberty::Group& library, const std::string& cell, const std::string& source) {
    const liberty::Group& group = find_cell(library, cell, source);
    std::string where = fmt::format("{}: cell {}", source, cell);
    std::string rise_name = simple_value(group, "driver_waveform_rise", where);
    std::string fall_name = simple_value(group, "driver_waveform_fall", where);
    double time_unit = time_unit_seconds(library, source);

    // Name the waveform by its edges' common stem
    DriverWaveform waveform;
    waveform.name = rise_name;
    std::size_t rise_stem = rise_name.size() - std::min<std::size_t>(rise_name.size(), 5);
    std::size_t fall_stem = fall_name.size() - std::min<std::size_t>(fall_name.size(), 5);
    if (rise_name != fall_name && rise_name.substr(rise_stem) == "_rise" && fall_name.substr(fall_stem) == "_fall" &&
        rise_name.substr(0, rise_stem) == fall_name.substr(0, fall_stem))
        waveform.name = rise_name.substr(0, rise_stem);

    waveform.rise = read_edge(library, rise_name, time_unit, source);
    waveform.fall = read_edge(library, fall_name, time_unit, source);
    check_waveform(waveform, fmt::format("{}: driver waveform of {}", source, cell));
    return waveform;
}

EdgePair read_pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin,
                              const std::string& source) {
    const liberty::Group& group = find_cell(library, cell, source);
    const liberty::Group* found = nullptr;
    for (const liberty::Group* candidate : group.children("pin"))
        if (!candidate->names.empty() && candidate->names.front() == pin)
            found = candidate;
    std::string where = fmt::format("{}: pin {} of {}", source, pin, cell);
    if (found == nullptr)
        throw Error(fmt::format("{}: no pin {} in cell {}", source, pin, cell));

    double unit = load_unit_farads(library, source);
    EdgePair capacitance;
    capacitance.rise = liberty::number_value(simple_value(*found, "rise_capacitance", where), where + ": rise_capacitance") * unit;
    capacitance.fall = liberty::number_value(simple_value(*found, "fall_capacitance", where), where + ": fall_capacitance") * unit;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
        throw Error(fmt::format("{}: rise_capacitance and fall_capacitance must be positive", where));
    return capacitance;
}

}  // namespace jetrim
