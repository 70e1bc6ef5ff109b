// Deck templates

#include "spice/template.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace jetrim {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& template_name) {
    static const std::regex placeholder(R"(@([a-z_][a-z0-9_]*)@)");
    std::string output;
    std::set<std::string> used;
    std::size_t line = 1;
    std::size_t last = 0;

    // Replace each placeholder in order
    for (auto it = std::sregex_iterator(text.begin(), text.end(), placeholder); it != std::sregex_iterator(); ++it) {
        const std::smatch& match = *it;
        std::string before = text.substr(last, match.position(0) - last);
        line += std::count(before.begin(), before.end(), '\n');
        output += before;
        std::string name = match[1];
        auto found = values.find(name);
        if (found == values.end())
            throw Error(fmt::format("template {}: @{}@ on line {} has no value", template_name, name, line));
        output += found->second;
        used.insert(name);
        last = match.position(0) + match.length(0);
    }
    output += text.substr(last);

    // Reject values that no placeholder takes
    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw Error(fmt::format("template {}: no placeholder @{}@ for the value given", template_name, name));
    return output;
}

std::string project_folder() {
    if (const char* home = std::getenv("JETRIM_HOME"); home && *home)
        return home;
    return std::filesystem::current_path().string();
}

std::string render_deck(const std::string& name, const std::map<std::string, std::string>& values) {
    std::string path = project_folder() + "/decks/" + name;
    std::ifstream input(path);
    if (!input)
        throw Error(fmt::format("template {}: cannot read {}", name, path));
    std::stringstream text;
    text << input.rdbuf();
    return fill_template(text.str(), values, name);
}

}  // namespace jetrim
