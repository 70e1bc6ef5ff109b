// Committed index files

#include "characterize/index_file.hpp"

#include "characterize/refine.hpp"
#include "kit/error.hpp"
#include "kit/interrupt.hpp"
#include "math/sweep.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace jetrim {

bool valid_step_divisor(int divisor) {
    for (int value = first_step_divisor; value <= last_step_divisor; value *= 2)
        if (divisor == value)
            return true;
    return false;
}

IndexFile read_index_file(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw Error(fmt::format("index file {} not found", path));
    IndexFile file;
    std::string line;
    std::string arc;
    std::map<std::string, bool> has_divisor;
    bool has_max_transition = false;
    bool has_stage_delay = false;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.rfind("# command: ", 0) == 0) {
            file.command = line.substr(11);
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string key;
        fields >> key;
        if (key == "arc") {
            std::string input_pin, output_pin, extra;
            if (!(fields >> input_pin >> output_pin) || (fields >> extra))
                throw Error(fmt::format("{}:{}: arc line cannot be parsed: {}", path, number, line));
            arc = input_pin + " " + output_pin;
            file.arcs[arc];
        } else if (key == "index_1" || key == "index_2") {
            if (arc.empty())
                throw Error(fmt::format("{}:{}: {} before any arc line", path, number, key));
            std::vector<double>& index = key == "index_1" ? file.arcs[arc].index_1 : file.arcs[arc].index_2;
            if (!index.empty())
                throw Error(fmt::format("{}:{}: arc {} has a second {} line", path, number, arc, key));
            std::string word;
            while (fields >> word)
                index.push_back(parse_number(word, fmt::format("{}:{}", path, number)));
            if (index.size() < 2)
                throw Error(fmt::format("{}:{}: {} has fewer than two points", path, number, key));
            if (index.size() > max_axis_points)
                throw Error(fmt::format("{}:{}: {} has {} points, more than the {} an axis may hold", path, number, key,
                                        index.size(), max_axis_points));
            for (std::size_t k = 1; k < index.size(); ++k)
                if (!(index[k] > index[k - 1]))
                    throw Error(fmt::format("{}:{}: {} does not increase", path, number, key));
        } else if (key == "max_transition" || key == "stage_delay") {
            if (!arc.empty())
                throw Error(fmt::format("{}:{}: {} after an arc line", path, number, key));
            std::vector<double> values;
            std::string word;
            while (fields >> word)
                values.push_back(parse_number(word, fmt::format("{}:{}", path, number)));
            std::size_t wanted = key == "max_transition" ? 1 : 2;
            if (values.size() != wanted || (key == "max_transition" ? has_max_transition : has_stage_delay))
                throw Error(fmt::format("{}:{}: {} line cannot be parsed: {}", path, number, key, line));
            for (double value : values)
                if (!(value > 0))
                    throw Error(fmt::format("{}:{}: {} is not positive", path, number, key));
            if (key == "max_transition") {
                file.range.max_transition = values[0];
                has_max_transition = true;
            } else {
                file.range.reference_stage_delay = values[0];
                file.range.stage_delay = values[1];
                has_stage_delay = true;
            }
        } else if (key == "range_loads" || key == "range_rise" || key == "range_fall") {
            if (arc.empty())
                throw Error(fmt::format("{}:{}: {} before any arc line", path, number, key));
            RangeRow& row = file.arcs[arc].range;
            std::vector<double>& values = key == "range_loads" ? row.loads : key == "range_rise" ? row.rise : row.fall;
            if (!values.empty())
                throw Error(fmt::format("{}:{}: arc {} has a second {} line", path, number, arc, key));
            std::string word;
            while (fields >> word)
                values.push_back(parse_number(word, fmt::format("{}:{}", path, number)));
            if (values.empty())
                throw Error(fmt::format("{}:{}: {} holds no value", path, number, key));
        } else if (key == "step_divisor") {
            if (arc.empty())
                throw Error(fmt::format("{}:{}: {} before any arc line", path, number, key));
            std::string word, extra;
            if (!(fields >> word) || (fields >> extra))
                throw Error(fmt::format("{}:{}: step_divisor line cannot be parsed: {}", path, number, line));
            double value = parse_number(word, fmt::format("{}:{}", path, number));
            if (value != std::floor(value) || !valid_step_divisor(static_cast<int>(value)))
                throw Error(fmt::format("{}:{}: step_divisor {} is not {} doubled at most twice", path, number, word,
                                        first_step_divisor));
            file.arcs[arc].step_divisor = static_cast<int>(value);
            has_divisor[arc] = true;
        } else {
            throw Error(fmt::format("{}:{}: line cannot be parsed: {}", path, number, line));
        }
    }
    if (file.arcs.empty())
        throw Error(fmt::format("index file {} holds no arc", path));
    if (!has_max_transition || !has_stage_delay)
        throw Error(fmt::format("index file {} lacks its corner's max_transition or stage_delay line", path));
    for (const auto& [name, index] : file.arcs) {
        if (index.index_1.empty() || index.index_2.empty())
            throw Error(fmt::format("index file {}: arc {} lacks index_1 or index_2", path, name));
        if (!has_divisor[name])
            throw Error(fmt::format("index file {}: arc {} lacks step_divisor", path, name));
        const RangeRow& row = index.range;
        if (!row.loads.empty() || !row.rise.empty() || !row.fall.empty())
            check_range_row(row, fmt::format("index file {}: arc {}", path, name));
    }
    return file;
}

void write_index_file(const std::string& path, const IndexFile& file, const std::string& cell,
                      const std::string& corner) {
    // Refuse a file that the reader would refuse
    const CornerRange& range = file.range;
    if (!(range.max_transition > 0) || !(range.stage_delay > 0) || !(range.reference_stage_delay > 0))
        throw Error(fmt::format("cannot write index file {}: max_transition {} and stage delays {} and {} must be "
                                "positive",
                                path, range.max_transition, range.reference_stage_delay, range.stage_delay));
    for (const auto& [name, index] : file.arcs)
        if (!index.range.loads.empty() || !index.range.rise.empty() || !index.range.fall.empty())
            check_range_row(index.range, fmt::format("cannot write index file {}: arc {}", path, name));

    std::ostringstream text;
    text << fmt::format("# Refined NLDM index of {} at {}, generated by jetrim lib.\n", cell, corner);
    text << "# index_1 is the input slew in ns, index_2 the output load in pF.\n";
    text << "# The maximum step is the expected output slew over step_divisor.\n";
    text << "# max_transition in ns is the corner's, scaled from the kit's by the clkinv_2 stage delays in s\n";
    text << "# at the reference corner and here. range_loads in pF and range_rise and range_fall in ns are\n";
    text << "# the output transitions with the input at max_transition that chose the last load.\n";
    text << "# command: " << file.command << "\n";
    text << fmt::format("max_transition {:.10g}\n", file.range.max_transition);
    text << fmt::format("stage_delay {:.10g} {:.10g}\n", file.range.reference_stage_delay, file.range.stage_delay);
    auto write_list = [&](const char* key, const std::vector<double>& values) {
        text << key;
        for (double value : values)
            text << fmt::format(" {:.10g}", value);
        text << "\n";
    };
    for (const auto& [name, index] : file.arcs) {
        text << "arc " << name << "\n";
        write_list("index_1", index.index_1);
        write_list("index_2", index.index_2);
        text << "step_divisor " << index.step_divisor << "\n";
        if (!index.range.loads.empty()) {
            write_list("range_loads", index.range.loads);
            write_list("range_rise", index.range.rise);
            write_list("range_fall", index.range.fall);
        }
    }

    // Write under a temporary name and rename
    std::string temporary = fmt::format("{}.tmp.{}", path, getpid());
    std::error_code error;
    fs::path folder = fs::path(path).parent_path();
    if (!folder.empty())
        fs::create_directories(folder, error);
    if (error)
        throw Error(fmt::format("cannot write index file {}: {}", path, error.message()));
    std::ofstream output(temporary);
    output << text.str();
    output.close();
    if (!output)
        throw Error(fmt::format("cannot write index file {}", path));
    rename_into_place(temporary, path, error);
    if (error)
        throw Error(fmt::format("cannot write index file {}: {}", path, error.message()));
}

bool same_index(const ArcIndex& a, const ArcIndex& b) {
    auto same = [](const std::vector<double>& x, const std::vector<double>& y) {
        if (x.size() != y.size())
            return false;
        for (std::size_t k = 0; k < x.size(); ++k)
            if (std::fabs(x[k] - y[k]) > 1e-9 * std::max(std::fabs(x[k]), 1e-12))
                return false;
        return true;
    };
    return same(a.index_1, b.index_1) && same(a.index_2, b.index_2) && a.step_divisor == b.step_divisor;
}

}  // namespace jetrim
