// OpenSTA runs

#include "ring/sta.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "spice/process.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <regex>
#include <sstream>
#include <sys/wait.h>

namespace fs = std::filesystem;

namespace jetrim {

std::string sta_wrapper(const std::string& script, const std::map<std::string, std::string>& variables) {
    static const std::regex tcl_word(R"([A-Za-z_][A-Za-z0-9_]*)");
    std::string text = "# OpenSTA run set-up\n";
    for (const auto& [name, value] : variables) {
        if (!std::regex_match(name, tcl_word))
            throw Error(fmt::format("sta variable '{}' is not a Tcl word", name));
        if (value.find_first_of("{}\\\n\r") != std::string::npos)
            throw Error(fmt::format("sta variable {}: value '{}' holds a brace, backslash or line break", name, value));
        text += fmt::format("set {} {{{}}}\n", name, value);
    }
    if (script.find_first_of("{}\\\n\r") != std::string::npos)
        throw Error(fmt::format("sta script path '{}' holds a brace, backslash or line break", script));
    return text + fmt::format("source {{{}}}\n", script);
}

StaValues parse_sta_log(const std::string& text, const std::string& log_path) {
    static const std::regex name_word(R"(\w+)");
    StaValues values;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = fmt::format("{}:{}", log_path, number);
        std::string body = trim(line);
        if (body.rfind("Error", 0) == 0 || body.rfind("Warning", 0) == 0)
            throw Error(fmt::format("sta: {}: {}", where, body));

        // Read a figure line
        std::istringstream fields(body);
        std::string first, name, value, extra;
        fields >> first;
        if (first != "jetrim")
            continue;
        if (!(fields >> name >> value) || (fields >> extra) || !std::regex_match(name, name_word))
            throw Error(fmt::format("sta: {}: garbled line '{}', expected 'jetrim NAME NUMBER'", where, body));
        char* end = nullptr;
        double number_value = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(number_value))
            throw Error(fmt::format("sta: {}: {} is '{}', not a number", where, name, value));
        if (!values.emplace(name, number_value).second)
            throw Error(fmt::format("sta: {}: {} is printed twice", where, name));
    }
    return values;
}

StaValues run_sta(const RunFolder& folder, const std::string& script, const std::map<std::string, std::string>& variables) {
    std::string program = find_on_path("sta");
    if (program.empty())
        throw Error("sta (OpenSTA) is not on PATH");
    std::string script_path = fs::absolute(script).lexically_normal().string();
    if (!fs::is_regular_file(script_path))
        throw Error(fmt::format("sta script {} not found", script));

    // Write the wrapper into the emptied folder
    folder.empty();
    std::string wrapper = folder.file("run.tcl");
    std::ofstream(wrapper) << sta_wrapper(script_path, variables);
    if (!fs::exists(wrapper))
        throw Error(fmt::format("cannot write {}", wrapper));
    std::string log = folder.file(fs::path(script_path).stem().string() + ".log");

    // Run OpenSTA in its own process group
    double seconds = 0;
    int status = run_in_group(program, {"sta", "-no_init", "-no_splash", "-exit", "run.tcl"}, folder.path(), log, "", {},
                              seconds);

    // Judge the log before the exit, since its error line says more
    StaValues values = parse_sta_log(fs::exists(log) ? read_text(log) : "", log);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error(fmt::format("sta {} on {}, see {}", describe_wait_status(status), script_path, log));
    return values;
}

}  // namespace jetrim
