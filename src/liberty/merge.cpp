// Liberty merge

#include "liberty/merge.hpp"

#include "kit/error.hpp"
#include "kit/version.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <map>
#include <optional>
#include <set>

namespace jetrim::liberty {

namespace {

struct Source {
    std::string path;
    std::string comment;
    Group library;
};

bool is_merged(const Group& group) {
    return group.type == "lu_table_template" || group.type == "cell";
}

std::string label_of(const Group& group) {
    std::string label = group.type;
    label += " (";
    for (std::size_t k = 0; k < group.names.size(); ++k)
        label += (k > 0 ? ", " : "") + group.names[k];
    label += ")";
    return label;
}

std::string values_of(const Attribute& attribute) {
    std::string text;
    for (std::size_t k = 0; k < attribute.values.size(); ++k)
        text += (k > 0 ? ", " : "") + attribute.values[k];
    return attribute.complex ? "(" + text + ")" : text;
}

// Describe the first difference of two groups, or nothing when they match.
// The header comparison leaves out templates and cells at the top.
std::optional<std::string> difference(const Group& a, const Group& b, const std::string& path, bool header) {
    std::string here = path.empty() ? label_of(a) : path + " " + label_of(a);
    if (a.type != b.type || a.names != b.names)
        return fmt::format("{} against {}", here, path.empty() ? label_of(b) : path + " " + label_of(b));

    // Compare the attributes in order
    std::size_t count = std::max(a.attributes.size(), b.attributes.size());
    for (std::size_t k = 0; k < count; ++k) {
        if (k >= a.attributes.size())
            return fmt::format("{} has no {} in the first", here, b.attributes[k].name);
        if (k >= b.attributes.size())
            return fmt::format("{} has no {} in the second", here, a.attributes[k].name);
        const Attribute& left = a.attributes[k];
        const Attribute& right = b.attributes[k];
        if (left.name != right.name)
            return fmt::format("{} has {} against {}", here, left.name, right.name);
        if (left.values != right.values || left.complex != right.complex)
            return fmt::format("{} {} is {} against {}", here, left.name, values_of(left), values_of(right));
    }

    // Compare the subgroups in order
    std::vector<const Group*> left_groups;
    std::vector<const Group*> right_groups;
    for (const auto& group : a.groups)
        if (!header || !is_merged(group))
            left_groups.push_back(&group);
    for (const auto& group : b.groups)
        if (!header || !is_merged(group))
            right_groups.push_back(&group);
    count = std::max(left_groups.size(), right_groups.size());
    for (std::size_t k = 0; k < count; ++k) {
        if (k >= left_groups.size())
            return fmt::format("{} has no {} in the first", here, label_of(*right_groups[k]));
        if (k >= right_groups.size())
            return fmt::format("{} has no {} in the second", here, label_of(*left_groups[k]));
        if (auto found = difference(*left_groups[k], *right_groups[k], here, false))
            return found;
    }
    return std::nullopt;
}

// Order names with digit runs compared as numbers, so del_1_7_7 comes
// before del_1_11_9 as the writer orders sizes
bool natural_less(const std::string& a, const std::string& b) {
    std::size_t i = 0;
    std::size_t j = 0;
    while (i < a.size() && j < b.size()) {
        bool digit_a = std::isdigit(static_cast<unsigned char>(a[i]));
        bool digit_b = std::isdigit(static_cast<unsigned char>(b[j]));
        if (digit_a && digit_b) {
            std::size_t end_a = i;
            std::size_t end_b = j;
            while (end_a < a.size() && std::isdigit(static_cast<unsigned char>(a[end_a])))
                ++end_a;
            while (end_b < b.size() && std::isdigit(static_cast<unsigned char>(b[end_b])))
                ++end_b;
            std::string run_a = a.substr(i, end_a - i);
            std::string run_b = b.substr(j, end_b - j);
            run_a.erase(0, std::min(run_a.find_first_not_of('0'), run_a.size()));
            run_b.erase(0, std::min(run_b.find_first_not_of('0'), run_b.size()));
            if (run_a.size() != run_b.size())
                return run_a.size() < run_b.size();
            if (run_a != run_b)
                return run_a < run_b;
            i = end_a;
            j = end_b;
            continue;
        }
        if (a[i] != b[j])
            return a[i] < b[j];
        ++i;
        ++j;
    }
    return a.size() - i < b.size() - j;
}

std::string name_of(const Group& group, const std::string& path) {
    if (group.names.size() != 1 || group.names.front().empty())
        throw Error(fmt::format("{}: {} has no single name", path, label_of(group)));
    return group.names.front();
}

// Split a comment block into its body lines, without the opening and closing marks
std::vector<std::string> comment_lines(const std::string& comment) {
    std::vector<std::string> lines;
    std::size_t start = 0;
    while (start < comment.size()) {
        std::size_t end = comment.find('\n', start);
        std::string line = comment.substr(start, end == std::string::npos ? std::string::npos : end - start);
        std::size_t first = line.find_first_not_of(" \t");
        bool mark = first != std::string::npos && (line.compare(first, 2, "/*") == 0 || line.compare(first, 2, "*/") == 0);
        if (first != std::string::npos && !mark)
            lines.push_back(line);
        start = end == std::string::npos ? comment.size() : end + 1;
    }
    return lines;
}

// The text of a comment line without its leading mark
std::string comment_text(const std::string& line) {
    std::size_t first = line.find_first_not_of(" \t");
    if (first == std::string::npos)
        return "";
    if (line[first] == '*') {
        ++first;
        if (first < line.size() && line[first] == ' ')
            ++first;
    }
    return line.substr(first);
}

// Keep the comment lines that every merged file holds at the top, then each
// file's own lines, such as its command, under the names of its cells
std::string merged_comment(const std::vector<Source>& sources) {
    std::vector<std::vector<std::string>> lines;
    for (const auto& source : sources)
        lines.push_back(comment_lines(source.comment));
    auto shared = [&](const std::string& line) {
        for (const auto& other : lines)
            if (std::find(other.begin(), other.end(), line) == other.end())
                return false;
        return true;
    };

    std::string names;
    for (std::size_t k = 0; k < sources.size(); ++k)
        names += (k > 0 ? ", " : "") + std::filesystem::path(sources[k].path).filename().string();
    std::string text = "/*\n";
    for (const auto& line : lines.front())
        if (shared(line))
            text += line + "\n";
    text += fmt::format(" * Merged by jetrim version {} from {}\n", version(), names);

    // Give each file's own lines under its cells
    for (std::size_t k = 0; k < sources.size(); ++k) {
        std::vector<std::string> own;
        for (const auto& line : lines[k])
            if (!shared(line))
                own.push_back(comment_text(line));
        if (own.empty())
            continue;
        std::string label;
        for (const Group* cell : sources[k].library.children("cell"))
            label += (label.empty() ? "" : ", ") + (cell->names.empty() ? std::string("?") : cell->names.front());
        if (label.empty())
            label = std::filesystem::path(sources[k].path).filename().string();
        text += fmt::format(" * {}:\n", label);
        for (const auto& line : own)
            text += fmt::format(" *   {}\n", line);
    }
    return text + " */\n";
}

}  // namespace

std::string merge_libraries(const std::vector<std::string>& paths) {
    if (paths.empty())
        throw Error("merge: no Liberty files given");

    // Read every file
    std::vector<Source> sources;
    for (const auto& path : paths) {
        std::string text = read_text(path);
        sources.push_back({path, leading_comment(text), parse(text, path)});
    }

    // Compare each header with the first
    const Source& first = sources.front();
    for (std::size_t k = 1; k < sources.size(); ++k)
        if (auto found = difference(first.library, sources[k].library, "", true))
            throw Error(fmt::format("merge: {} and {} differ at {}", first.path, sources[k].path, *found));

    // Join the templates and the cells
    std::map<std::string, std::pair<const Group*, const std::string*>> templates;
    std::map<std::string, std::pair<const Group*, const std::string*>> cells;
    for (const auto& source : sources) {
        for (const auto& group : source.library.groups) {
            if (group.type == "lu_table_template") {
                std::string name = name_of(group, source.path);
                auto [at, added] = templates.insert({name, {&group, &source.path}});
                if (!added && difference(*at->second.first, group, "", false))
                    throw Error(fmt::format("merge: template {} differs between {} and {}", name, *at->second.second,
                                            source.path));
            } else if (group.type == "cell") {
                std::string name = name_of(group, source.path);
                auto [at, added] = cells.insert({name, {&group, &source.path}});
                if (!added)
                    throw Error(fmt::format("merge: cell {} appears in {} and {}", name, *at->second.second, source.path));
            }
        }
    }

    // Order the delay templates by size and the waveform templates last,
    // as the writer does
    std::set<std::string> waveform_templates;
    for (const Group* waveform : first.library.children("normalized_driver_waveform"))
        waveform_templates.insert(waveform->names.begin(), waveform->names.end());
    std::vector<const Group*> ordered;
    for (const auto& entry : templates)
        ordered.push_back(entry.second.first);
    std::sort(ordered.begin(), ordered.end(), [&](const Group* a, const Group* b) {
        bool last_a = waveform_templates.count(a->names.front()) > 0;
        bool last_b = waveform_templates.count(b->names.front()) > 0;
        if (last_a != last_b)
            return last_b;
        return natural_less(a->names.front(), b->names.front());
    });

    // Put the joined templates where the first file had its templates

    Group merged{first.library.type, first.library.names, first.library.attributes, {}};
    bool placed = false;
    auto place_templates = [&]() {
        for (const Group* group : ordered)
            merged.groups.push_back(*group);
        placed = true;
    };
    for (const auto& group : first.library.groups) {
        if (group.type == "lu_table_template" && !placed)
            place_templates();
        if (!is_merged(group))
            merged.groups.push_back(group);
    }
    if (!placed)
        place_templates();

    // Add the cells in name order
    for (const auto& entry : cells)
        merged.groups.push_back(*entry.second.first);

    return merged_comment(sources) + serialize(merged);
}

}  // namespace jetrim::liberty
