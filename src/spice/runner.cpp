// ngspice runs

#include "spice/runner.hpp"

#include "kit/error.hpp"
#include "kit/interrupt.hpp"
#include "kit/progress.hpp"
#include "kit/text.hpp"
#include "spice/process.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <regex>
#include <sstream>
#include <sys/wait.h>

namespace fs = std::filesystem;

namespace jetrim {

RunFolder::RunFolder(const std::string& command, const std::string& corner, const std::string& cell, int worker)
    : RunFolder(fmt::format("build/runs/{}/{}/{}/w{}", command, corner, cell, worker)) {}

RunFolder::RunFolder(std::string path) : path_(fs::absolute(path).lexically_normal().string()) {
    check_run_folder_path(path_);
    fs::create_directories(path_);
}

void check_run_folder_path(const std::string& path) {
    fs::path normal = fs::absolute(path).lexically_normal();
    if (normal.filename().empty())
        normal = normal.parent_path();
    std::vector<std::string> parts;
    for (const auto& part : normal)
        parts.push_back(part.string());

    // Match build/runs/COMMAND/CORNER/CELL/wN at the end
    static const std::regex worker(R"(w[0-9]+)");
    std::size_t count = parts.size();
    bool good = count >= 6 && parts[count - 6] == "build" && parts[count - 5] == "runs" &&
                std::regex_match(parts[count - 1], worker);
    if (!good)
        throw Error(fmt::format("{} is not a run folder build/runs/COMMAND/CORNER/CELL/wN", normal.string()));
}

void RunFolder::empty() const {
    check_run_folder_path(path_);

    // Refuse a linked folder, since emptying it would remove its target's files
    if (fs::is_symlink(path_))
        throw Error(fmt::format("{} is a link, not a run folder", path_));

    // List the entries before removing any
    std::error_code error;
    fs::create_directories(path_, error);
    std::vector<fs::path> entries;
    for (fs::directory_iterator it(path_, error), end; !error && it != end; it.increment(error))
        entries.push_back(it->path());
    if (error)
        throw Error(fmt::format("cannot empty {}: {}", path_, error.message()));

    for (const auto& entry : entries) {
        fs::remove_all(entry, error);
        if (error)
            throw Error(fmt::format("cannot remove {}: {}", entry.string(), error.message()));
    }
}

std::string spiceinit_text() {
    return "* jetrim run settings\n"
           "set ngbehavior=hsa\n"
           "set ng_nomodcheck\n"
           "set num_threads=1\n";
}

std::string RunFolder::write_deck(const std::string& name, const std::string& text) const {
    empty();
    std::ofstream(file(".spiceinit")) << spiceinit_text();
    std::ofstream deck(file(name));
    deck << text;
    if (!deck)
        throw Error(fmt::format("cannot write {}", file(name)));
    return file(name);
}

void check_log(const std::string& log_text, const std::string& deck_path) {
    static const std::regex marker(R"(jetrim point (\S+))");
    static const std::regex failure(
        R"((failed!|[Tt]imestep too small|[Nn]o convergence|singular matrix|[Ee]rror:|Fatal|aborted|run simulation\(s\) aborted))");
    std::istringstream lines(log_text);
    std::string line;
    std::string point = "set-up";
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, match, marker))
            point = "point " + match[1].str();
        if (std::regex_search(line, match, failure))
            throw Error(fmt::format("ngspice failed in {} at {}: {}", deck_path, point, line));
    }
}

std::string describe_wait_status(int status) {
    if (WIFEXITED(status))
        return fmt::format("exited with status {}", WEXITSTATUS(status));
    if (WIFSIGNALED(status))
        return fmt::format("was killed by signal {} ({})", WTERMSIG(status), signal_name(WTERMSIG(status)));
    return fmt::format("ended with wait status {}", status);
}

std::string ngspice_failure(int status, const std::string& deck_path, const std::string& log_path) {
    return fmt::format("ngspice {} on {}, see {}", describe_wait_status(status), deck_path, log_path);
}

StallWatch::StallWatch(std::string deck, std::string log, std::string results, Clock::time_point start)
    : deck_(std::move(deck)), log_(std::move(log)), results_(std::move(results)), last_point_(start),
      last_read_(start) {}

void StallWatch::read_progress() {
    results_lines_ = count_result_lines(results_);

    // Read the log from where the last look ended
    std::error_code error;
    std::uintmax_t size = fs::file_size(log_, error);
    if (error || size <= log_offset_)
        return;
    std::ifstream input(log_, std::ios::binary);
    input.seekg(static_cast<std::streamoff>(log_offset_));
    std::string text(static_cast<std::size_t>(size - log_offset_), '\0');
    input.read(text.data(), static_cast<std::streamsize>(text.size()));
    text.resize(static_cast<std::size_t>(input.gcount()));
    log_offset_ += text.size();

    // Take the last marker among the whole lines
    partial_line_ += text;
    std::size_t end = partial_line_.rfind('\n');
    if (end == std::string::npos)
        return;
    static const std::regex marker(R"(jetrim point (.*\S))");
    std::istringstream lines(partial_line_.substr(0, end));
    partial_line_.erase(0, end + 1);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, match, marker)) {
            ++markers_;
            point_ = "point " + match[1].str();
        }
    }
}

std::optional<std::string> StallWatch::check(Clock::time_point now) {
    // Restart the span when a point finished
    if (now - last_read_ >= std::chrono::seconds(1)) {
        last_read_ = now;
        int results_lines = results_lines_, markers = markers_;
        try {
            read_progress();
        } catch (const std::exception&) {
        }
        if (results_lines_ != results_lines || markers_ != markers) {
            last_point_ = now;
            lines_given_ = 0;
            return std::nullopt;
        }
    }

    // Give a line once each span has passed
    double waited = std::chrono::duration<double>(now - last_point_).count();
    if (waited < stall_seconds * (lines_given_ + 1))
        return std::nullopt;
    ++lines_given_;
    std::string point = !point_.empty() ? point_
                        : results_lines_ > 0 ? fmt::format("point {}", results_lines_)
                                             : "its set-up";
    return fmt::format("{}: no point has finished for {:.0f} s, still waiting on {} (interrupt the run if ngspice "
                       "has stalled)",
                       deck_, std::floor(waited), point);
}

double run_ngspice(const RunFolder& folder, const std::string& deck_name, const RunWatch& watch) {
    std::string program = find_on_path("ngspice");
    if (program.empty())
        throw Error("ngspice is not on PATH");

    std::string deck = folder.file(deck_name);
    std::string log = deck.substr(0, deck.rfind('.')) + ".log";
    fs::remove(folder.file("results.txt"));

    // Run ngspice in its own process group, reporting a deck that stalls
    double seconds = 0;
    StallWatch stall(deck, log, folder.file("results.txt"), StallWatch::Clock::now());
    RunWatch watched = watch;
    watched.tick = [&] {
        if (auto line = stall.check(StallWatch::Clock::now()))
            print_note(*line);
    };
    int status = run_in_group(program, {"ngspice", "-b", deck_name}, folder.path(), log, folder.file("results.txt"),
                              watched, seconds);

    std::string log_text = fs::exists(log) ? read_text(log) : "";
    check_log(log_text, deck);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error(ngspice_failure(status, deck, log));
    return seconds;
}

std::vector<ResultLine> parse_results(const std::string& text, const std::string& deck_path,
                                      const std::vector<std::string>& keys, int points) {
    std::vector<ResultLine> lines;
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        std::string word;
        ResultLine result;
        fields >> word;
        if (word != "point" || !(fields >> result.point) || result.point < 0)
            throw Error(fmt::format("{}: results line {} cannot be parsed: {}", deck_path, number, line));

        // Read key=value pairs
        while (fields >> word) {
            auto equals = word.find('=');
            if (equals == std::string::npos || equals == 0)
                throw Error(fmt::format("{}: results line {} cannot be parsed: {}", deck_path, number, line));
            std::string key = word.substr(0, equals);
            std::string value = word.substr(equals + 1);
            char* end = nullptr;
            double number_value = std::strtod(value.c_str(), &end);
            if (value.empty() || *end != '\0' || !std::isfinite(number_value))
                throw Error(fmt::format("{}: point {}: measure {} failed ('{}')", deck_path, result.point, key, value));
            result.values[key] = number_value;
        }
        for (const auto& key : keys)
            if (!result.values.count(key))
                throw Error(fmt::format("{}: point {}: measure {} is missing", deck_path, result.point, key));
        if (result.point != static_cast<int>(lines.size()))
            throw Error(fmt::format("{}: point {} found where point {} was expected", deck_path, result.point, lines.size()));
        lines.push_back(result);
    }
    if (static_cast<int>(lines.size()) != points)
        throw Error(fmt::format("{}: {} of {} points have results", deck_path, lines.size(), points));
    return lines;
}

}  // namespace jetrim
