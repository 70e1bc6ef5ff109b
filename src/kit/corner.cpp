// Corner records

#include "kit/corner.hpp"

#include "kit/error.hpp"
#include "math/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fmt/format.h>
#include <regex>
#include <toml++/toml.hpp>

namespace jetrim {

namespace {

// Highest supply of the kit's 1.8 V devices, and absolute zero in C
const double highest_supply = 1.95;
const double absolute_zero = -273.15;

bool same_value(double a, double b) { return std::fabs(a - b) < 1e-9; }

std::string volts_text(double volts) {
    long hundredths = std::lround(volts * 100);
    return fmt::format("{}v{:02d}", hundredths / 100, hundredths % 100);
}

std::string temp_text(double temp) {
    long whole = std::lround(temp);
    if (whole < 0)
        return fmt::format("n{:02d}C", -whole);
    return fmt::format("{:03d}C", whole);
}

// The supply, temperature and bias that a name in the kit's form states.
struct NameParts {
    std::string process;
    double vdd;
    double temp;
    double rbb;
};

// Read the parts of a name, counting the supply and VPB in whole 10 mV, so
// that 1v35 gives the same value as the text 1.35.
std::optional<NameParts> parse_corner_name(const std::string& name) {
    static const std::regex form(R"(^(tt|ss|ff|sf|fs)_(n?)(\d{1,4})C_(\d{1,2})v(\d\d)(_vpb(\d{1,2})v(\d\d))?$)");
    std::smatch match;
    if (!std::regex_match(name, match, form))
        return std::nullopt;
    NameParts parts;
    parts.process = match[1];
    parts.temp = std::stoi(match[3]) * (match[2].length() ? -1 : 1);
    long vdd = std::stol(match[4]) * 100 + std::stol(match[5]);
    parts.vdd = vdd / 100.0;
    parts.rbb = 0;
    if (match[6].matched)
        parts.rbb = (std::stol(match[7]) * 100 + std::stol(match[8]) - vdd) / 100.0;
    return parts;
}

void check_against_name(const Corner& corner) {
    auto parts = parse_corner_name(corner.name);
    if (!parts)
        return;
    if (parts->process != corner.process)
        throw Error(fmt::format("corner {}: the name says process {}, the record {}", corner.name, parts->process, corner.process));
    if (std::fabs(parts->vdd - corner.vdd) > 0.005)
        throw Error(fmt::format("corner {}: the name says VDD {:.2f} V, the supply is {} V", corner.name, parts->vdd, corner.vdd));
    if (std::fabs(parts->temp - corner.temp) > 0.5)
        throw Error(fmt::format("corner {}: the name says {} C, the temperature is {} C", corner.name, parts->temp, corner.temp));
    if (std::fabs(parts->rbb - corner.rbb) > 0.005)
        throw Error(fmt::format("corner {}: the name says VPB {:.2f} V, the bias gives {:.2f} V", corner.name,
                                parts->vdd + parts->rbb, corner.vdd + corner.rbb));
}

// Read a key an entry must hold
template <typename Value>
Value required(const toml::table& entry, const std::string& key, const std::string& where, const char* kind) {
    if (!entry.contains(key))
        throw Error(fmt::format("{} lacks {}", where, key));
    auto value = entry[key].value<Value>();
    if (!value)
        throw Error(fmt::format("{}: {} is not {}", where, key, kind));
    return *value;
}

// Refuse given values that no model takes
void check_requested_values(const CornerRequest& request) {
    double vdd = *request.vdd;
    double temp = *request.temp;
    if (!(vdd > 0))
        throw Error(fmt::format("--vdd: supply {} V is not above zero", vdd));
    if (vdd > highest_supply + 1e-9)
        throw Error(fmt::format("--vdd: supply {} V is above the kit's highest of {} V for the 1.8 V devices", vdd,
                                highest_supply));
    if (!std::isfinite(temp))
        throw Error(fmt::format("--temp: {} is not a finite temperature", temp));
    if (!(temp > absolute_zero))
        throw Error(fmt::format("--temp: temperature {} C is not above absolute zero, {} C", temp, absolute_zero));
    if (!request.rbb)
        return;
    double rbb = *request.rbb;
    if (!std::isfinite(rbb))
        throw Error(fmt::format("--rbb: {} is not a finite n-well bias", rbb));
    double vpb = vdd + rbb;
    if (vpb < -1e-9)
        throw Error(fmt::format("--rbb: n-well bias {} V puts VPB at {:.4g} V with the supply of {} V, below 0 V", rbb,
                                vpb, vdd));
    if (vpb > highest_supply + 1e-9)
        throw Error(fmt::format("--rbb: n-well bias {} V puts VPB at {:.4g} V with the supply of {} V, above the "
                                "kit's highest of {} V",
                                rbb, vpb, vdd, highest_supply));
}

double environment_number(const std::map<std::string, std::string>& environment, const std::string& key) {
    return parse_number(environment.at(key), key);
}

}  // namespace

bool Corner::extrapolated() const { return temp < -40 || temp > 125; }

std::string corner_name(const std::string& process, double vdd, double temp, double rbb) {
    std::string name = fmt::format("{}_{}_{}", process, temp_text(temp), volts_text(vdd));
    if (std::fabs(rbb) > 1e-9)
        name += "_vpb" + volts_text(vdd + rbb);
    return name;
}

std::vector<Corner> read_corner_table(const std::string& path) {
    toml::table file;
    try {
        file = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("corner table {}: {}", path, std::string(error.description())));
    }
    const toml::array* corners = file["corner"].as_array();
    if (!corners || corners->empty())
        throw Error(fmt::format("corner table {}: no [[corner]] entries", path));

    std::vector<Corner> table;
    for (std::size_t k = 0; k < corners->size(); ++k) {
        const toml::table* entry = (*corners)[k].as_table();
        if (!entry)
            throw Error(fmt::format("corner table {}: [[corner]] entry {} is not a table", path, k + 1));
        auto name = (*entry)["name"].value<std::string>();
        if (!name)
            throw Error(fmt::format("corner table {}: [[corner]] entry {} lacks name", path, k + 1));

        // Take every key from the entry, since a default would hide a typing slip
        std::string where = fmt::format("corner table {}: corner {}", path, *name);
        Corner corner;
        corner.name = *name;
        corner.process = required<std::string>(*entry, "process", where, "a string");
        corner.vdd = required<double>(*entry, "vdd", where, "a number");
        corner.temp = required<double>(*entry, "temp", where, "a number");
        if (!entry->contains("params"))
            throw Error(fmt::format("{} lacks params", where));
        const toml::table* params = (*entry)["params"].as_table();
        if (!params)
            throw Error(fmt::format("{}: params is not a table", where));
        corner.rbb = required<double>(*params, "rbb", where + " params", "a number");
        check_against_name(corner);
        table.push_back(corner);
    }
    return table;
}

std::optional<Corner> corner_of_name(const std::string& name) {
    auto parts = parse_corner_name(name);
    if (!parts)
        return std::nullopt;
    Corner corner;
    corner.name = name;
    corner.process = parts->process;
    corner.vdd = parts->vdd;
    corner.temp = parts->temp;
    corner.rbb = parts->rbb;
    if (corner_name(corner.process, corner.vdd, corner.temp, corner.rbb) != name)
        return std::nullopt;
    return corner;
}

void check_name_holds(const Corner& corner, const std::string& where) {
    auto named = corner_of_name(corner.name);
    if (!named)
        throw Error(fmt::format("{}: corner {} is not a name in the kit's form", where, corner.name));
    if (named->process != corner.process || !same_value(named->vdd, corner.vdd) ||
        !same_value(named->temp, corner.temp) || !same_value(named->rbb, corner.rbb))
        throw Error(fmt::format("{}: corner {} stands for {}, {} V, {} C and rbb {} V, not {}, {} V, {} C and rbb {} V",
                                where, corner.name, named->process, named->vdd, named->temp, named->rbb,
                                corner.process, corner.vdd, corner.temp, corner.rbb));
}

bool in_corner_table(const std::string& name, const std::vector<Corner>& table) {
    return std::any_of(table.begin(), table.end(), [&](const Corner& entry) { return entry.name == name; });
}

namespace {

// Refuse a supply, temperature or VPB between the steps that a name holds
//
// A name holds the supply and VPB to 10 mV and the temperature to 1 C, so a
// value between the steps would share its name, index and library with the
// value on the step.
void hold_to_steps(const Corner& corner) {
    if (!std::isfinite(corner.temp))
        throw Error(fmt::format("--temp {} C is not a finite temperature", corner.temp));
    std::string name = corner_name(corner.process, corner.vdd, corner.temp, corner.rbb);
    double vdd = std::lround(corner.vdd * 100) / 100.0;
    if (!same_value(corner.vdd, vdd))
        throw Error(fmt::format("--vdd {} V lies between the 10 mV steps of a corner name and would share the name {} "
                                "with {} V, so give the supply in whole 10 mV",
                                corner.vdd, name, vdd));
    double temp = static_cast<double>(std::lround(corner.temp));
    if (!same_value(corner.temp, temp))
        throw Error(fmt::format("--temp {} C lies between the 1 C steps of a corner name and would share the name {} "
                                "with {} C, so give the temperature in whole degrees",
                                corner.temp, name, temp));
    double vpb = std::lround((corner.vdd + corner.rbb) * 100) / 100.0;
    if (!same_value(corner.vdd + corner.rbb, vpb))
        throw Error(fmt::format("--rbb {} V puts VPB at {} V, between the 10 mV steps of a corner name, and would share "
                                "the name {} with VPB {} V, so give the bias in whole 10 mV",
                                corner.rbb, corner.vdd + corner.rbb, name, vpb));
}

// Check the supply and temperature against the kit and physics
void check_values(const Corner& corner) {
    if (!(corner.vdd > 0))
        throw Error(fmt::format("corner {}: supply {} V is not above zero", corner.name, corner.vdd));
    if (corner.vdd > highest_supply + 1e-9)
        throw Error(fmt::format("corner {}: supply {} V is above the kit's highest of {} V for the 1.8 V devices",
                                corner.name, corner.vdd, highest_supply));
    if (!(corner.temp > absolute_zero))
        throw Error(fmt::format("corner {}: temperature {} C is not above absolute zero", corner.name, corner.temp));
    double vpb = corner.vdd + corner.rbb;
    if (!(vpb > -1e-9) || vpb > highest_supply + 1e-9)
        throw Error(fmt::format("corner {}: the n-well bias puts VPB at {} V, outside 0 to {} V", corner.name, vpb,
                                highest_supply));
}

// Hold the given values to a named corner's record
void check_request(const Corner& corner, const CornerRequest& request) {
    if (request.vdd && !same_value(*request.vdd, corner.vdd))
        throw Error(fmt::format("corner {} has VDD {} V, --vdd gives {} V", corner.name, corner.vdd, *request.vdd));
    if (request.temp && !same_value(*request.temp, corner.temp))
        throw Error(fmt::format("corner {} is at {} C, --temp gives {} C", corner.name, corner.temp, *request.temp));
    if (request.process && *request.process != corner.process)
        throw Error(fmt::format("corner {} is process {}, --process gives {}", corner.name, corner.process, *request.process));
    if (request.rbb && !same_value(*request.rbb, corner.rbb))
        throw Error(fmt::format("corner {} has rbb {} V, --rbb gives {} V", corner.name, corner.rbb, *request.rbb));
}

// Put the given values in place of a record's
Corner with_request(Corner corner, const CornerRequest& request) {
    if (request.vdd)
        corner.vdd = *request.vdd;
    if (request.temp)
        corner.temp = *request.temp;
    if (request.process)
        corner.process = *request.process;
    if (request.rbb)
        corner.rbb = *request.rbb;
    return corner;
}

void check_process(const std::string& process) {
    static const std::vector<std::string> processes{"tt", "ss", "ff", "sf", "fs"};
    if (std::find(processes.begin(), processes.end(), process) == processes.end())
        throw Error(fmt::format("--process {}: the kit has tt, ss, ff, sf and fs", process));
}

}  // namespace

Corner resolve_corner(const CornerRequest& request, const std::vector<Corner>& table,
                      const std::map<std::string, std::string>& environment) {
    std::optional<std::string> name = request.name;

    // Take the name from signoff when the command line gives none
    auto signoff_name = environment.find("SIGNOFF_CORNER");
    if (signoff_name != environment.end()) {
        if (name && *name != signoff_name->second)
            throw Error(fmt::format("--corner {} disagrees with SIGNOFF_CORNER {}", *name, signoff_name->second));
        name = signoff_name->second;
    }

    Corner corner;
    if (name) {
        auto found = std::find_if(table.begin(), table.end(), [&](const Corner& c) { return c.name == *name; });
        if (found != table.end()) {
            // Keep the locked table's rules
            corner = *found;
            check_request(corner, request);
        } else {
            // Take a name in the kit's form as a corner of the user's own
            auto named = corner_of_name(*name);
            if (!named) {
                auto parts = parse_corner_name(*name);
                if (parts)
                    throw Error(fmt::format("unknown corner {}: it is not in the corner table, and the kit's form "
                                            "writes its conditions {}",
                                            *name, corner_name(parts->process, parts->vdd, parts->temp, parts->rbb)));
                throw Error(fmt::format("unknown corner {}: it is not in the corner table, nor a name in the kit's "
                                        "form such as tt_025C_1v20, ss_n40C_1v28 or tt_025C_1v20_vpb1v50",
                                        *name));
            }
            corner = *named;
            Corner given = with_request(corner, request);
            given.name = corner.name;
            check_values(given);
            hold_to_steps(given);
            check_request(corner, request);
        }
    } else {
        if (!request.vdd || !request.temp)
            throw Error("no corner: give --corner NAME, or --vdd and --temp");
        check_requested_values(request);
        corner.vdd = *request.vdd;
        corner.temp = *request.temp;
        corner.process = request.process.value_or("tt");
        corner.rbb = request.rbb.value_or(0.0);
        check_process(corner.process);
        corner.name = corner_name(corner.process, corner.vdd, corner.temp, corner.rbb);
        check_values(corner);
        hold_to_steps(corner);

        // Take the values the name states, and the table's record when it lists the name
        auto named = corner_of_name(corner.name);
        if (!named)
            throw Error(fmt::format("--vdd {} V, --temp {} C and --rbb {} V give no corner name in the kit's form",
                                    corner.vdd, corner.temp, corner.rbb));
        corner = *named;
        auto found = std::find_if(table.begin(), table.end(), [&](const Corner& c) { return c.name == corner.name; });
        if (found != table.end()) {
            check_request(*found, request);
            corner = *found;
        }
    }

    check_values(corner);

    // Hold the record to what signoff set
    if (environment.count("SIGNOFF_VDD") && !same_value(environment_number(environment, "SIGNOFF_VDD"), corner.vdd))
        throw Error(fmt::format("SIGNOFF_VDD {} disagrees with corner {} at {} V", environment.at("SIGNOFF_VDD"), corner.name, corner.vdd));
    if (environment.count("SIGNOFF_TEMP") && !same_value(environment_number(environment, "SIGNOFF_TEMP"), corner.temp))
        throw Error(fmt::format("SIGNOFF_TEMP {} disagrees with corner {} at {} C", environment.at("SIGNOFF_TEMP"), corner.name, corner.temp));
    if (environment.count("SIGNOFF_RBB") && !same_value(environment_number(environment, "SIGNOFF_RBB"), corner.rbb))
        throw Error(fmt::format("SIGNOFF_RBB {} disagrees with corner {} at rbb {} V", environment.at("SIGNOFF_RBB"), corner.name, corner.rbb));
    return corner;
}

std::map<std::string, std::string> signoff_environment() {
    std::map<std::string, std::string> environment;
    for (const char* key : {"SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RBB"})
        if (const char* value = std::getenv(key))
            environment[key] = value;
    return environment;
}

}  // namespace jetrim
