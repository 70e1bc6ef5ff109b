// Tool processes

#include "spice/process.hpp"

#include "kit/error.hpp"
#include "kit/interrupt.hpp"

#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <spawn.h>
#include <sstream>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

// Start a program in a folder with the log as its output, in a process group
// of its own
pid_t start_in_group(const std::string& program, std::vector<std::string> words, const std::string& folder,
                     const std::string& log) {
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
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

    std::vector<char*> arguments;
    for (auto& word : words)
        arguments.push_back(word.data());
    arguments.push_back(nullptr);
    pid_t pid = 0;
    int error = posix_spawn(&pid, program.c_str(), &actions, &attributes, arguments.data(), environ);
    posix_spawn_file_actions_destroy(&actions);
    posix_spawnattr_destroy(&attributes);
    if (error != 0)
        throw Error(fmt::format("cannot start {} in {}: {}", program, folder, std::strerror(error)));
    return pid;
}

// Wait for a child to end and return its wait status. The child is untracked
// before it is reaped, so that the handler never kills a reused process group.
// With a watch, poll every 50 ms, call its tick and pass on the growth of the
// watched file.
int wait_for_child(pid_t pid, const std::string& watched_file, const RunWatch& watch) {
    auto last = std::chrono::steady_clock::now();
    int reported = 0;
    for (;;) {
        siginfo_t info{};
        bool polling = watch.report || watch.tick;
        int flags = WEXITED | WNOWAIT | (polling ? WNOHANG : 0);
        if (waitid(P_PID, static_cast<id_t>(pid), &info, flags) != 0) {
            if (errno == EINTR)
                continue;
            break;
        }
        if (info.si_pid == pid)
            break;

        // Report the lines written since the last report
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
        if (watch.tick)
            watch.tick();
        if (!watch.report)
            continue;
        auto now = std::chrono::steady_clock::now();
        if (std::chrono::duration<double>(now - last).count() < watch.interval)
            continue;
        int lines = count_result_lines(watched_file);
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
            throw Error(fmt::format("cannot wait for process {}: {}", pid, std::strerror(errno)));
    return status;
}

}  // namespace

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

int count_result_lines(const std::string& path) {
    std::ifstream input(path);
    int lines = 0;
    for (char c; input.get(c);)
        lines += c == '\n';
    return lines;
}

int run_in_group(const std::string& program, const std::vector<std::string>& words, const std::string& folder,
                 const std::string& log, const std::string& watched_file, const RunWatch& watch, double& seconds) {
    check_interrupt();

    // Run the program, tracked so that an interruption kills it
    auto start = std::chrono::steady_clock::now();
    pid_t pid = start_in_group(program, words, folder, log);
    try {
        track_child(pid);
    } catch (const Error&) {
        wait_for_child(pid, "", {});
        throw;
    }
    int status = wait_for_child(pid, watched_file, watch);
    seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    check_interrupt();
    return status;
}

}  // namespace jetrim
