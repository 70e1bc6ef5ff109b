// ngspice runs

#include "spice/runner.hpp"

#include "kit/error.hpp"
#include "kit/interrupt.hpp"
#include "kit/text.hpp"

#include <cerrno>
#include <chrono>
#include <cmath>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <regex>
#include <spawn.h>
#include <sstream>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

// Find a program on PATH, or return an empty string
std::string find_on_path(const std::string& program) {
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::string candidate = (folder.empty() ? "." : folder) + "/" + program;
        if (access(candidate.c_str(), X_OK) == 0 && !fs::is_directory(candidate))
            return candidate;
    }
    return "";
}

// Start ngspice on a deck in its folder, with the log as its output, in a
// process group of its own that an interruption kills whole
pid_t start_ngspice(const std::string& program, const RunFolder& folder, const std::string& deck_name,
                    const std::string& log) {
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.path().c_str());
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);

    posix_spawnattr_t attributes;
    posix_spawnattr_init(&attributes);
    posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGDEF | POSIX_SPAWN_SETSIGMASK);
    posix_spawnattr_setpgroup(&attributes, 0);
    sigset_t signals;
    sigemptyset(&signals);
    posix_spawnattr_setsigmask(&attributes, &signals);
    sigaddset(&signals, SIGINT);
    sigaddset(&signals, SIGTERM);
    posix_spawnattr_setsigdefault(&attributes, &signals);

    std::vector<std::string> words{"ngspice", "-b", deck_name};
    std::vector<char*> arguments;
    for (auto& word : words)
        arguments.push_back(word.data());
    arguments.push_back(nullptr);
    pid_t pid = 0;
    int error = posix_spawn(&pid, program.c_str(), &actions, &attributes, arguments.data(), environ);
    posix_spawn_file_actions_destroy(&actions);
    posix_spawnattr_destroy(&attributes);
    if (error != 0)
        throw Error(fmt::format("cannot start {} on {}: {}", program, folder.file(deck_name), std::strerror(error)));
    return pid;
}

// Wait for a child to end and return its wait status. The child is untracked
// before it is reaped, so that the handler never kills a reused process group.
// With a watch, poll every 50 ms and pass on the growth of the results file.
int wait_for_child(pid_t pid, const std::string& results, const RunWatch& watch) {
    auto last = std::chrono::steady_clock::now();
    int reported = 0;
    for (;;) {
        siginfo_t info{};
        int flags = WEXITED | WNOWAIT | (watch.report ? WNOHANG : 0);
        if (waitid(P_PID, static_cast<id_t>(pid), &info, flags) != 0) {
            if (errno == EINTR)
                continue;
            break;
        }
        if (info.si_pid == pid)
            break;

        // Report the points written since the last report
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
        auto now = std::chrono::steady_clock::now();
        if (std::chrono::duration<double>(now - last).count() < watch.interval)
            continue;
        int lines = count_result_lines(results);
        if (lines > reported) {
            watch.report(lines);
            reported = lines;
        }
        last = now;
    }
    untrack_child(pid);
    int status = 0;
    while (waitpid(pid, &status, 0) != pid)
        if (errno != EINTR)
            throw Error(fmt::format("cannot wait for ngspice {}: {}", pid, std::strerror(errno)));
    return status;
}

}  // namespace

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

int count_result_lines(const std::string& path) {
    std::ifstream input(path);
    int lines = 0;
    for (char c; input.get(c);)
        lines += c == '\n';
    return lines;
}

double run_ngspice(const RunFolder& folder, const std::string& deck_name, const RunWatch& watch) {
    std::string program = find_on_path("ngspice");
    if (program.empty())
        throw Error("ngspice is not on PATH");

    std::string deck = folder.file(deck_name);
    std::string log = deck.substr(0, deck.rfind('.')) + ".log";
    fs::remove(folder.file("results.txt"));
    check_interrupt();

    // Run ngspice, tracked so that an interruption kills it
    auto start = std::chrono::steady_clock::now();
    pid_t pid = start_ngspice(program, folder, deck_name, log);
    try {
        track_child(pid);
    } catch (const Error&) {
        wait_for_child(pid, "", {});
        throw;
    }
    int status = wait_for_child(pid, folder.file("results.txt"), watch);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    check_interrupt();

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
