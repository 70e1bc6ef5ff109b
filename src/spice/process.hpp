// Tool processes
#pragma once

#include <functional>
#include <string>
#include <sys/types.h>
#include <vector>

namespace jetrim {

// What to call while a tool runs: a report of the complete lines of a file
// the tool writes, at most once an interval (seconds) and only when the file
// has grown, so that a long run shows that it is alive.
struct RunWatch {
    std::function<void(int lines)> report;
    double interval = 15;

    // Called at each poll while the tool runs, every 50 ms
    std::function<void()> tick;
};

// Find a program on PATH, or return an empty string.
std::string find_on_path(const std::string& program);

// Count the complete lines of a file, or 0 when it is missing.
int count_result_lines(const std::string& path);

// Run a program with its arguments (words[0] is its name) in a folder, with
// both output streams in the log, in a process group of its own that an
// interruption kills whole. The watch reports the growth of watched_file.
// Fails on an interruption before or after the run and when the program
// cannot start. Returns the wait status and sets seconds to the time taken.
int run_in_group(const std::string& program, const std::vector<std::string>& words, const std::string& folder,
                 const std::string& log, const std::string& watched_file, const RunWatch& watch, double& seconds);

}  // namespace jetrim
