// Driver waveform

#include "characterize/waveform.hpp"

#include "kit/error.hpp"
#include "kit/interrupt.hpp"
#include "math/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace jetrim {

namespace {

// Interpolate a time at a share, as numpy's interp does inside the range
double time_at(const std::vector<double>& shares, const std::vector<double>& times, double share) {
    if (share <= shares.front())
        return times.front();
    if (share >= shares.back())
        return times.back();
    auto upper = std::upper_bound(shares.begin(), shares.end(), share);
    std::size_t k = static_cast<std::size_t>(upper - shares.begin());
    double weight = (share - shares[k - 1]) / (shares[k] - shares[k - 1]);
    return times[k - 1] + weight * (times[k] - times[k - 1]);
}

// Scale a shape so that it crosses its slew thresholds slew * derate apart
InputEdge scaled_edge(const std::vector<double>& shares, const std::vector<double>& times, bool rising, double slew,
                      const Thresholds& thresholds) {
    if (!(slew > 0))
        throw Error(fmt::format("an input edge needs a positive slew, not {:.4g} s", slew));
    EdgeMarks marks = edge_marks(rising, thresholds);
    double apart = std::fabs(time_at(shares, times, marks.upper) - time_at(shares, times, marks.lower));
    bool ordered = rising ? thresholds.slew_upper_rise > thresholds.slew_lower_rise
                          : thresholds.slew_upper_fall > thresholds.slew_lower_fall;
    if (!ordered || !(apart > 0) || !(thresholds.slew_derate > 0))
        throw Error(fmt::format("slew thresholds {}% to {}% rising, {}% to {}% falling and derate {} leave no edge",
                                thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.slew_lower_fall,
                                thresholds.slew_upper_fall, thresholds.slew_derate));
    double scale = slew * thresholds.slew_derate / apart;
    InputEdge edge;
    edge.shares = shares;
    for (double time : times)
        edge.times.push_back((time - times.front()) * scale);
    return edge;
}

void check_edge(const WaveformEdge& edge, const std::string& where) {
    if (edge.slews.empty() || edge.times.size() != edge.slews.size())
        throw Error(fmt::format("{}: {} slews and {} rows", where, edge.slews.size(), edge.times.size()));
    if (edge.shares.size() < 2 || edge.shares.front() != 0.0 || edge.shares.back() != 1.0)
        throw Error(fmt::format("{}: the shares must run from 0 to 1", where));
    for (std::size_t k = 1; k < edge.shares.size(); ++k)
        if (!(edge.shares[k] > edge.shares[k - 1]))
            throw Error(fmt::format("{}: share {} does not rise", where, k));
    for (std::size_t k = 0; k < edge.slews.size(); ++k) {
        if (!(edge.slews[k] > (k == 0 ? 0.0 : edge.slews[k - 1])) || !std::isfinite(edge.slews[k]))
            throw Error(fmt::format("{}: slew {} is not positive and increasing", where, k));
        const auto& row = edge.times[k];
        if (row.size() != edge.shares.size())
            throw Error(fmt::format("{}: row {} holds {} times for {} shares", where, k, row.size(), edge.shares.size()));
        if (row.front() != 0.0)
            throw Error(fmt::format("{}: row {} does not start at time 0", where, k));
        for (std::size_t n = 1; n < row.size(); ++n)
            if (!(row[n] > row[n - 1]) || !std::isfinite(row[n]))
                throw Error(fmt::format("{}: row {} time {} does not rise", where, k, n));
    }
}

std::string number_line(const std::string& key, const std::vector<double>& values) {
    std::string line = key;
    for (double value : values)
        line += fmt::format(" {:.12g}", value);
    return line + "\n";
}

}  // namespace

EdgeMarks edge_marks(bool rising, const Thresholds& thresholds) {
    if (rising)
        return {thresholds.slew_lower_rise / 100, thresholds.input_rise / 100, thresholds.slew_upper_rise / 100};
    return {1 - thresholds.slew_lower_fall / 100, 1 - thresholds.input_fall / 100, 1 - thresholds.slew_upper_fall / 100};
}

InputEdge ramp_edge(bool rising, double slew, const Thresholds& thresholds) {
    return scaled_edge({0.0, 1.0}, {0.0, 1.0}, rising, slew, thresholds);
}

InputEdge waveform_edge(const WaveformEdge& edge, bool rising, double slew, const Thresholds& thresholds) {
    // Check the rows, since a short row would be read past its end
    check_edge(edge, "the driver waveform");

    // Take the nearest row, the lower one on a tie. A slew halfway between two
    // rows ties only up to rounding, so each row's slew is first read back
    // from the ns the Liberty holds, as signoff reads it.
    auto distance = [&](std::size_t k) { return std::fabs(std::strtod(fmt::format("{:.10g}", edge.slews[k] * 1e9).c_str(), nullptr) * 1e-9 - slew); };
    std::size_t nearest = 0;
    for (std::size_t k = 1; k < edge.slews.size(); ++k)
        if (distance(k) < distance(nearest))
            nearest = k;
    InputEdge scaled = scaled_edge(edge.shares, edge.times[nearest], rising, slew, thresholds);
    scaled.row = static_cast<int>(nearest);
    return scaled;
}

InputEdge input_edge(const DriverWaveform* waveform, bool rising, double slew, const Thresholds& thresholds) {
    if (waveform == nullptr)
        return ramp_edge(rising, slew, thresholds);
    return waveform_edge(rising ? waveform->rise : waveform->fall, rising, slew, thresholds);
}

double share_time(const InputEdge& edge, double share) { return time_at(edge.shares, edge.times, share); }

void check_waveform(const DriverWaveform& waveform, const std::string& where) {
    if (waveform.name.empty() || waveform.name.find_first_of(" \t\"") != std::string::npos)
        throw Error(fmt::format("{}: the waveform needs a name of one word", where));
    check_edge(waveform.rise, where + ", rising edge");
    check_edge(waveform.fall, where + ", falling edge");
}

void write_waveform_file(const std::string& path, const DriverWaveform& waveform) {
    check_waveform(waveform, path);
    for (std::size_t k = 0; k < waveform.comments.size(); ++k)
        if (waveform.comments[k].find_first_of("\r\n") != std::string::npos)
            throw Error(fmt::format("{}: comment {} holds a line break", path, k + 1));

    // Write the comments, then each edge's shares and rows
    check_name_holds(waveform.corner, path);
    std::string text;
    for (const auto& comment : waveform.comments)
        text += "# " + comment + "\n";
    text += "# The conditions are the process section, VDD in V, the temperature in C and the n-well bias above "
            "VDD in V. Each row gives a slew in s, then the time in s at which the edge reaches each share.\n";
    text += "name " + waveform.name + "\n";
    text += "corner " + waveform.corner.name + "\n";
    text += fmt::format("conditions process {} vdd {:.12g} temp {:.12g} rbb {:.12g}\n", waveform.corner.process,
                        waveform.corner.vdd, waveform.corner.temp, waveform.corner.rbb);
    for (const auto& [word, edge] : {std::pair<const char*, const WaveformEdge*>{"rise", &waveform.rise},
                                     std::pair<const char*, const WaveformEdge*>{"fall", &waveform.fall}}) {
        text += fmt::format("edge {}\n", word);
        text += number_line("shares", edge->shares);
        for (std::size_t k = 0; k < edge->slews.size(); ++k) {
            std::vector<double> row{edge->slews[k]};
            row.insert(row.end(), edge->times[k].begin(), edge->times[k].end());
            text += number_line("row", row);
        }
    }

    // Write to a temporary name, then rename into place
    std::filesystem::path target(path);
    if (target.has_parent_path())
        std::filesystem::create_directories(target.parent_path());
    std::string temporary = fmt::format("{}.tmp{}", path, static_cast<long>(getpid()));
    std::ofstream file(temporary);
    file << text;
    file.close();
    if (!file)
        throw Error(fmt::format("cannot write {}", temporary));
    std::error_code error;
    rename_into_place(temporary, path, error);
    if (error)
        throw Error(fmt::format("cannot rename {} to {}: {}", temporary, path, error.message()));
}

DriverWaveform read_waveform_file(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw Error(fmt::format("waveform file {} not found", path));
    DriverWaveform waveform;
    WaveformEdge* edge = nullptr;
    bool conditions = false;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = fmt::format("{}:{}", path, number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.rfind("# ", 0) == 0 && line.find("Each row gives") == std::string::npos) {
            waveform.comments.push_back(line.substr(2));
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;

        // Split the line into its key and words
        std::istringstream fields(line);
        std::string key, word;
        fields >> key;
        std::vector<std::string> words;
        while (fields >> word)
            words.push_back(word);

        if (key == "name") {
            if (words.size() != 1 || !waveform.name.empty())
                throw Error(fmt::format("{}: expected one name line of one word", where));
            waveform.name = words.front();
        } else if (key == "corner") {
            if (words.size() != 1 || !waveform.corner.name.empty())
                throw Error(fmt::format("{}: expected one corner line of one word", where));
            waveform.corner.name = words.front();
        } else if (key == "conditions") {
            if (conditions)
                throw Error(fmt::format("{}: a second conditions line", where));
            if (words.size() != 8 || words[0] != "process" || words[2] != "vdd" || words[4] != "temp" ||
                words[6] != "rbb")
                throw Error(fmt::format("{}: expected 'conditions process P vdd V temp T rbb B', not '{}'", where, line));
            waveform.corner.process = words[1];
            waveform.corner.vdd = parse_number(words[3], where + " vdd");
            waveform.corner.temp = parse_number(words[5], where + " temp");
            waveform.corner.rbb = parse_number(words[7], where + " rbb");
            conditions = true;
        } else if (key == "edge") {
            if (words.size() != 1 || (words.front() != "rise" && words.front() != "fall"))
                throw Error(fmt::format("{}: an edge is rise or fall", where));
            edge = words.front() == "rise" ? &waveform.rise : &waveform.fall;
            if (!edge->shares.empty())
                throw Error(fmt::format("{}: edge {} appears twice", where, words.front()));
        } else if (key == "shares" || key == "row") {
            if (edge == nullptr)
                throw Error(fmt::format("{}: {} before any edge line", where, key));
            std::vector<double> values;
            for (const auto& text : words)
                values.push_back(parse_number(text, where));
            if (key == "shares") {
                if (!edge->shares.empty())
                    throw Error(fmt::format("{}: a second shares line", where));
                edge->shares = values;
            } else {
                if (values.size() < 2)
                    throw Error(fmt::format("{}: a row needs a slew and its times", where));
                edge->slews.push_back(values.front());
                edge->times.emplace_back(values.begin() + 1, values.end());
            }
        } else {
            throw Error(fmt::format("{}: unknown line '{}'", where, line));
        }
    }
    if (input.bad())
        throw Error(fmt::format("cannot read {}", path));

    // Require the corner and its conditions, which files before them lack
    if (waveform.corner.name.empty() || !conditions)
        throw Error(fmt::format("{}: no {} line, so the conditions it was measured at are unknown; measure it again "
                                "with jetrim waveform",
                                path, waveform.corner.name.empty() ? "corner" : "conditions"));
    check_name_holds(waveform.corner, path);
    check_waveform(waveform, path);
    return waveform;
}

void check_waveform_corner(const DriverWaveform& waveform, const Corner& corner, const std::string& path) {
    const Corner& measured = waveform.corner;
    auto same = [](double a, double b) { return std::fabs(a - b) < 1e-9; };
    if (measured.name == corner.name && measured.process == corner.process && same(measured.vdd, corner.vdd) &&
        same(measured.temp, corner.temp) && same(measured.rbb, corner.rbb))
        return;
    throw Error(fmt::format("--waveform: {} was measured at {} ({}, {} V, {} C, rbb {} V), not at the corner's {} ({}, "
                            "{} V, {} C, rbb {} V)",
                            path, measured.name, measured.process, measured.vdd, measured.temp, measured.rbb,
                            corner.name, corner.process, corner.vdd, corner.temp, corner.rbb));
}

}  // namespace jetrim
