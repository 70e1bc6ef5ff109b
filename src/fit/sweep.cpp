// Device sweeps

#include "fit/sweep.hpp"

#include "fit/model.hpp"
#include "kit/error.hpp"
#include "kit/text.hpp"
#include "math/sweep.hpp"
#include "spice/runner.hpp"
#include "spice/template.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <sstream>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

std::string number(double value) { return fmt::format("{:.10g}", value); }

// Parse a number of a results file, naming the file and line on failure
double parse_value(const std::string& text, const std::string& path, int line) {
    return parse_number(text, fmt::format("{}:{}", path, line));
}

// Check that a curve runs from 0 in steps of the sweep
void check_curve(const Curve& curve, double stop, const std::string& what, const std::string& path) {
    int expected = static_cast<int>(std::lround(stop / sweep_step)) + 1;
    if (static_cast<int>(curve.voltage.size()) != expected)
        throw Error(fmt::format("{}: the {} sweep holds {} points, not {}", path, what, curve.voltage.size(), expected));
    for (std::size_t k = 0; k < curve.voltage.size(); ++k)
        if (std::fabs(curve.voltage[k] - k * sweep_step) > 1e-6)
            throw Error(fmt::format("{}: point {} of the {} sweep lies at {} V, not {} V", path, k, what,
                                    curve.voltage[k], k * sweep_step));
}

// Check that a knee sweep runs from its knee in half steps to within a half step of the supply
void check_knee_curve(const Curve& curve, double knee, double vdd, std::size_t index, const std::string& path) {
    int expected = static_cast<int>(std::floor((vdd - knee) / knee_step + 1e-6)) + 1;
    if (static_cast<int>(curve.voltage.size()) != expected)
        throw Error(fmt::format("{}: knee sweep {} from {} V holds {} points, not {}", path, index, knee,
                                curve.voltage.size(), expected));
    for (std::size_t k = 0; k < curve.voltage.size(); ++k)
        if (std::fabs(curve.voltage[k] - (knee + k * knee_step)) > 1e-6)
            throw Error(fmt::format("{}: point {} of knee sweep {} lies at {} V, not {} V", path, k, index,
                                    curve.voltage[k], knee + k * knee_step));
}

}  // namespace

std::string sweep_deck(const Device& device, const Corner& corner, const std::string& header, const std::string& title) {
    Supplies supplies = supply_set(corner);
    int polarity = device.polarity;
    std::map<std::string, std::string> values;
    values["title"] = title;
    values["header"] = header;
    values["model"] = device.model;
    values["w"] = number(device.width);
    values["l"] = number(device.length);
    values["area"] = number(junction_area(device));
    values["perimeter"] = number(junction_perimeter(device));
    values["source"] = number(polarity > 0 ? supplies.vgnd : supplies.vpwr);
    values["bulk"] = number(polarity > 0 ? supplies.vnb : supplies.vpb);
    values["polarity"] = number(polarity);
    values["vdd_signed"] = number(polarity * corner.vdd);
    values["step"] = number(sweep_step);
    values["step_signed"] = number(polarity * sweep_step);
    values["reverse_step_signed"] = number(-polarity * sweep_step);
    values["diode_stop_signed"] = number(-polarity * diode_stop);
    values["window_share"] = number(window_share);
    values["diode_share"] = number(diode_share);
    values["vdd"] = number(corner.vdd);
    values["threshold_current"] = number(threshold_current_per_square * device.width / device.length);
    values["half_step"] = number(knee_step);
    values["half_step_signed"] = number(polarity * knee_step);
    values["knee_floor"] = number(knee_floor_thermals * thermal_voltage(corner.temp));
    values["knee_resolution"] = number(knee_resolution);
    return render_deck("fit_sweep.sp", values);
}

std::vector<Curve> parse_wrdata(const std::string& text, const std::string& path, int polarity) {
    std::vector<Curve> curves;
    std::istringstream stream(text);
    std::string line;
    int number_of_line = 0;
    while (std::getline(stream, line)) {
        ++number_of_line;
        std::string content = trim(line);
        if (content.empty())
            continue;

        // Start a block at each header line
        std::istringstream fields(content);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.size() != 2)
            throw Error(fmt::format("{}:{}: expected two columns, found {}", path, number_of_line, words.size()));
        if (words[0] == "v-sweep") {
            curves.emplace_back();
            continue;
        }
        if (curves.empty())
            throw Error(fmt::format("{}:{}: data before the header line", path, number_of_line));

        // Take the sweep voltage and current in the device's own sense
        curves.back().voltage.push_back(polarity * parse_value(words[0], path, number_of_line));
        curves.back().current.push_back(parse_value(words[1], path, number_of_line));
    }
    if (curves.empty())
        throw Error(fmt::format("{}: no sweep in the file", path));
    return curves;
}

DeviceSweeps read_sweeps(const std::string& folder, const Device& device, double vdd) {
    DeviceSweeps sweeps;
    sweeps.vdd = vdd;
    sweeps.step = sweep_step;
    auto read_curves = [&](const std::string& name, std::size_t count) {
        std::string path = folder + "/" + name;
        if (!fs::exists(path))
            throw Error(fmt::format("{}: the sweep deck wrote no such file", path));
        auto curves = parse_wrdata(read_text(path), path, device.polarity);
        if (curves.size() != count)
            throw Error(fmt::format("{}: holds {} sweeps, not {}", path, curves.size(), count));
        return curves;
    };

    // Read the transfer sweep
    sweeps.transfer = read_curves("transfer.txt", 1).front();
    check_curve(sweeps.transfer, vdd, "transfer", folder + "/transfer.txt");

    // Read the levels and the deck's forward voltage
    std::string levels_path = folder + "/levels.txt";
    if (!fs::exists(levels_path))
        throw Error(fmt::format("{}: the sweep deck wrote no such file", levels_path));
    std::istringstream levels(read_text(levels_path));
    std::string line;
    int number_of_line = 0;
    bool forward_seen = false;
    while (std::getline(levels, line)) {
        ++number_of_line;
        std::istringstream fields(line);
        std::string word;
        fields >> word;
        if (word == "level") {
            int index = -1;
            std::string value;
            fields >> index >> value;
            if (index != static_cast<int>(sweeps.levels.size()))
                throw Error(fmt::format("{}:{}: level {} out of order", levels_path, number_of_line, index));
            double level = parse_value(value, levels_path, number_of_line);
            if (!sweeps.levels.empty() && std::fabs(level - sweeps.levels.back() - sweep_step) > 1e-6)
                throw Error(fmt::format("{}:{}: level {} lies at {} V, not one step of {} V above the last", levels_path,
                                        number_of_line, index, level, sweep_step));
            sweeps.levels.push_back(level);
        } else if (word == "knee") {
            int index = -1;
            std::string level_text, knee_text;
            fields >> index >> level_text >> knee_text;
            if (index != static_cast<int>(sweeps.knee_levels.size()))
                throw Error(fmt::format("{}:{}: knee sweep {} out of order", levels_path, number_of_line, index));
            double level = parse_value(level_text, levels_path, number_of_line);
            double knee = parse_value(knee_text, levels_path, number_of_line);
            if (!sweeps.knee_levels.empty() && std::fabs(level - sweeps.knee_levels.back() - knee_step) > 1e-6)
                throw Error(fmt::format("{}:{}: knee sweep {} lies at {} V, not one half step of {} V above the last",
                                        levels_path, number_of_line, index, level, knee_step));
            if (!(knee > 0 && knee <= vdd + 1e-9))
                throw Error(fmt::format("{}:{}: knee sweep {} starts at {} V, outside 0 to the supply of {} V",
                                        levels_path, number_of_line, index, knee, vdd));
            sweeps.knee_levels.push_back(level);
            sweeps.knees.push_back(knee);
        } else if (word == "forward") {
            std::string value;
            fields >> value;
            sweeps.forward = parse_value(value, levels_path, number_of_line);
            forward_seen = true;
        } else if (!trim(line).empty()) {
            throw Error(fmt::format("{}:{}: unexpected line '{}'", levels_path, number_of_line, trim(line)));
        }
    }
    if (sweeps.levels.empty() || !forward_seen)
        throw Error(fmt::format("{}: expected the levels and the forward voltage", levels_path));
    if (std::fabs(sweeps.levels.back() - vdd) > 1e-6)
        throw Error(fmt::format("{}: the last level lies at {} V, not at the supply of {} V", levels_path,
                                sweeps.levels.back(), vdd));

    // Read one output sweep per level
    sweeps.output = read_curves("output.txt", sweeps.levels.size());
    for (const auto& curve : sweeps.output)
        check_curve(curve, vdd, "output", folder + "/output.txt");

    // Read one knee sweep per half step from the first level to the supply
    std::size_t knee_count = 2 * sweeps.levels.size() - 1;
    if (sweeps.knee_levels.size() != knee_count || std::fabs(sweeps.knee_levels.front() - sweeps.levels.front()) > 1e-6)
        throw Error(fmt::format("{}: expected {} knee sweeps from {} V, found {}{}", levels_path, knee_count,
                                sweeps.levels.front(), sweeps.knee_levels.size(),
                                sweeps.knee_levels.empty() ? "" : fmt::format(" from {} V", sweeps.knee_levels.front())));
    sweeps.knee_output = read_curves("knee.txt", knee_count);
    for (std::size_t level = 0; level < knee_count; ++level)
        check_knee_curve(sweeps.knee_output[level], sweeps.knees[level], vdd, level, folder + "/knee.txt");

    // Read the diode and reverse sweeps, whose voltages run the other way
    sweeps.diode = read_curves("diode.txt", 1).front();
    sweeps.reverse = read_curves("reverse.txt", 1).front();
    for (Curve* curve : {&sweeps.diode, &sweeps.reverse})
        for (double& voltage : curve->voltage)
            voltage = -voltage;
    check_curve(sweeps.diode, diode_stop, "diode", folder + "/diode.txt");
    check_curve(sweeps.reverse, sweeps.forward, "reverse", folder + "/reverse.txt");
    return sweeps;
}

DeviceSweeps run_sweeps(const Device& device, const Corner& corner, const std::string& header_path,
                        const std::string& folder_path) {
    RunFolder folder(folder_path);
    std::string title = fmt::format("jetrim fit sweeps of {} at {}", device.name, corner.name);
    folder.write_deck("sweep.sp", sweep_deck(device, corner, header_path, title));
    run_ngspice(folder, "sweep.sp");
    return read_sweeps(folder.path(), device, corner.vdd);
}

}  // namespace jetrim
