// Liberty header style

#include "liberty/style.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cstdlib>
#include <regex>

namespace jetrim::liberty {

namespace {

// The delay template axes the writer's tables use
const char* const slew_variable = "input_net_transition";
const char* const load_variable = "total_output_net_capacitance";

class StyleReader {
public:
    explicit StyleReader(const Group& library)
        : library_(library), label_(library.names.empty() ? std::string("library") : "library " + library.names.front()) {}

    [[noreturn]] void fail(const std::string& what) const {
        throw Error(fmt::format("{}: {}", label_, what));
    }

    const Attribute& require(const std::string& name) const {
        const Attribute* attribute = library_.find(name);
        if (attribute == nullptr || attribute->values.empty())
            fail(fmt::format("header lacks {}", name));
        return *attribute;
    }

    std::string text(const std::string& name) const {
        const Attribute& attribute = require(name);
        if (attribute.complex || attribute.values.front().empty())
            fail(fmt::format("{} is not a simple attribute with a value", name));
        return attribute.values.front();
    }

    double number(const std::string& name) const {
        return number_value(text(name), fmt::format("{}: {}", label_, name));
    }

    const std::string& label() const { return label_; }

private:
    const Group& library_;
    std::string label_;
};

std::size_t count_of(const Group& group, const char* name, const StyleReader& reader) {
    const Attribute* attribute = group.find(name);
    if (attribute == nullptr || attribute->values.size() != 1)
        reader.fail(fmt::format("delay template {} lacks {}", group.names.empty() ? "" : group.names.front(), name));
    return number_list(attribute->values.front(), fmt::format("{}: template {}", reader.label(), name)).size();
}

}  // namespace

HeaderStyle read_style(const Group& library) {
    StyleReader reader(library);
    HeaderStyle style;

    style.delay_model = reader.text("delay_model");

    // Read the units
    style.time_unit = reader.text("time_unit");
    style.voltage_unit = reader.text("voltage_unit");
    style.current_unit = reader.text("current_unit");
    style.leakage_power_unit = reader.text("leakage_power_unit");
    style.pulling_resistance_unit = reader.text("pulling_resistance_unit");
    const Attribute& load = reader.require("capacitive_load_unit");
    if (!load.complex || load.values.size() != 2 || load.values[1].empty())
        reader.fail("capacitive_load_unit is not (value, unit)");
    style.capacitive_load_value = number_value(load.values[0], reader.label() + ": capacitive_load_unit");
    style.capacitive_load_unit = load.values[1];

    // Read the thresholds
    style.input_threshold_pct_rise = reader.number("input_threshold_pct_rise");
    style.input_threshold_pct_fall = reader.number("input_threshold_pct_fall");
    style.output_threshold_pct_rise = reader.number("output_threshold_pct_rise");
    style.output_threshold_pct_fall = reader.number("output_threshold_pct_fall");
    style.slew_lower_threshold_pct_rise = reader.number("slew_lower_threshold_pct_rise");
    style.slew_lower_threshold_pct_fall = reader.number("slew_lower_threshold_pct_fall");
    style.slew_upper_threshold_pct_rise = reader.number("slew_upper_threshold_pct_rise");
    style.slew_upper_threshold_pct_fall = reader.number("slew_upper_threshold_pct_fall");
    if (!(style.slew_upper_threshold_pct_rise > style.slew_lower_threshold_pct_rise))
        reader.fail("slew_upper_threshold_pct_rise is not above slew_lower_threshold_pct_rise");
    if (!(style.slew_upper_threshold_pct_fall > style.slew_lower_threshold_pct_fall))
        reader.fail("slew_upper_threshold_pct_fall is not above slew_lower_threshold_pct_fall");

    style.slew_derate_from_library = reader.number("slew_derate_from_library");
    if (!(style.slew_derate_from_library > 0))
        reader.fail("slew_derate_from_library is not positive");
    style.default_max_transition = reader.number("default_max_transition");
    if (!(style.default_max_transition > 0))
        reader.fail("default_max_transition is not positive");

    // Find the delay template by its axes
    const Group* delay = nullptr;
    for (const Group* group : library.children("lu_table_template")) {
        const Attribute* first = group->find("variable_1");
        const Attribute* second = group->find("variable_2");
        if (first && second && first->values.size() == 1 && second->values.size() == 1 &&
            first->values.front() == slew_variable && second->values.front() == load_variable) {
            delay = group;
            break;
        }
    }
    if (delay == nullptr)
        reader.fail(fmt::format("header lacks a delay template (lu_table_template over {} and {})", slew_variable, load_variable));
    if (delay->names.size() != 1)
        reader.fail("delay template has no single name");

    // Take the prefix before the template's size
    const std::string& name = delay->names.front();
    std::string size = fmt::format("{}_{}", count_of(*delay, "index_1", reader), count_of(*delay, "index_2", reader));
    if (name.size() <= size.size() || name.compare(name.size() - size.size(), size.size(), size) != 0)
        reader.fail(fmt::format("delay template {} does not end with its size {}", name, size));
    style.delay_template_prefix = name.substr(0, name.size() - size.size());
    style.delay_variable_1 = slew_variable;
    style.delay_variable_2 = load_variable;

    // Read the named driver waveform
    for (const Group* group : library.children("normalized_driver_waveform")) {
        const Attribute* waveform = group->find("driver_waveform_name");
        const Attribute* index = group->find("index_1");
        if (waveform == nullptr || waveform->values.size() != 1 || index == nullptr || index->values.size() != 1)
            continue;
        style.driver_waveform_name = waveform->values.front();
        style.driver_waveform_slews = number_list(index->values.front(), reader.label() + ": normalized_driver_waveform index_1");
        break;
    }
    if (style.driver_waveform_name.empty())
        reader.fail("header lacks a normalized_driver_waveform with driver_waveform_name and index_1");
    for (std::size_t k = 0; k < style.driver_waveform_slews.size(); ++k)
        if (!(style.driver_waveform_slews[k] > (k == 0 ? 0.0 : style.driver_waveform_slews[k - 1])))
            reader.fail("normalized_driver_waveform index_1 is not positive and increasing");

    // Read the voltage_map names
    for (const auto& attribute : library.attributes)
        if (attribute.name == "voltage_map" && !attribute.values.empty())
            style.voltage_names.push_back(attribute.values.front());
    for (const char* rail : {"VPWR", "VGND", "VPB", "VNB"})
        if (std::find(style.voltage_names.begin(), style.voltage_names.end(), rail) == style.voltage_names.end())
            reader.fail(fmt::format("voltage_map lacks {}", rail));

    return style;
}

Thresholds thresholds_of(const HeaderStyle& style) {
    Thresholds thresholds;
    thresholds.input_rise = style.input_threshold_pct_rise;
    thresholds.input_fall = style.input_threshold_pct_fall;
    thresholds.output_rise = style.output_threshold_pct_rise;
    thresholds.output_fall = style.output_threshold_pct_fall;
    thresholds.slew_lower_rise = style.slew_lower_threshold_pct_rise;
    thresholds.slew_upper_rise = style.slew_upper_threshold_pct_rise;
    thresholds.slew_lower_fall = style.slew_lower_threshold_pct_fall;
    thresholds.slew_upper_fall = style.slew_upper_threshold_pct_fall;
    thresholds.slew_derate = style.slew_derate_from_library;
    return thresholds;
}

double time_unit_seconds(const HeaderStyle& style) {
    static const std::regex unit(R"(\s*([0-9]+(?:\.[0-9]*)?)\s*(ps|ns|us)\s*)", std::regex::icase);
    std::smatch match;
    if (!std::regex_match(style.time_unit, match, unit) || !(std::strtod(match[1].str().c_str(), nullptr) > 0))
        throw Error(fmt::format("time_unit '{}' is not a number of ps, ns or us", style.time_unit));
    std::string word = lower(match[2].str());
    double scale = word == "ps" ? 1e-12 : word == "ns" ? 1e-9 : 1e-6;
    return std::strtod(match[1].str().c_str(), nullptr) * scale;
}

double capacitance_unit_farads(const HeaderStyle& style) {
    std::string word = lower(style.capacitive_load_unit);
    if ((word != "ff" && word != "pf") || !(style.capacitive_load_value > 0))
        throw Error(fmt::format("capacitive_load_unit ({}, {}) is not a number of ff or pf", style.capacitive_load_value,
                                style.capacitive_load_unit));
    return style.capacitive_load_value * (word == "ff" ? 1e-15 : 1e-12);
}

}  // namespace jetrim::liberty
