// ngspice runs
#pragma once

#include "spice/process.hpp"

#include <chrono>
#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace jetrim {

// One line of results: the point number and its measured values.
struct ResultLine {
    int point = -1;
    std::map<std::string, double> values;
};

// A run folder owned by one ngspice process: build/runs/COMMAND/CORNER/CELL/wN.
// Any other path is refused.
class RunFolder {
public:
    RunFolder(const std::string& command, const std::string& corner, const std::string& cell, int worker);
    explicit RunFolder(std::string path);

    const std::string& path() const { return path_; }
    std::string file(const std::string& name) const { return path_ + "/" + name; }

    // Empty the folder, then write the deck and a .spiceinit with the kit's
    // settings and one thread, so that the folder holds only this run's files.
    std::string write_deck(const std::string& name, const std::string& text) const;

    // Remove everything in the folder. The cell's header.spice in the parent
    // folder stays.
    void empty() const;

private:
    std::string path_;
};

// Fail unless a path has the form .../build/runs/COMMAND/CORNER/CELL/wN.
void check_run_folder_path(const std::string& path);

// The .spiceinit that every run folder holds.
std::string spiceinit_text();

// Seconds without a finished point after which a running deck is reported,
// and again after each further such span. Nothing is stopped for time.
constexpr double stall_seconds = 30;

// Watches a running deck for finished points: a new line of results.txt or
// a new "jetrim point" marker in its log. Gives a line naming the deck and
// the point it waits on once no point has finished for stall_seconds, and
// again after each further stall_seconds. The files are read at most once a
// second, so a point is seen up to a second late, and a file that cannot be
// read counts as unchanged.
class StallWatch {
public:
    using Clock = std::chrono::steady_clock;
    StallWatch(std::string deck, std::string log, std::string results, Clock::time_point start);

    // The line due at now, if any
    std::optional<std::string> check(Clock::time_point now);

private:
    void read_progress();

    std::string deck_, log_, results_;
    Clock::time_point last_point_, last_read_;
    int results_lines_ = 0;
    int markers_ = 0;
    std::string point_;
    std::uintmax_t log_offset_ = 0;
    std::string partial_line_;
    int lines_given_ = 0;
};

// Run ngspice in batch mode on a deck in its folder, with its output in the
// deck's log, failing on a missing ngspice, an interruption, an error in its
// log or a failed exit. Returns the seconds it took. A deck with no finished
// point for stall_seconds is reported on standard error.
double run_ngspice(const RunFolder& folder, const std::string& deck_name, const RunWatch& watch = {});

// How a child ended, from its wait status: "exited with status 1" or "was
// killed by signal 9 (SIGKILL)".
std::string describe_wait_status(int status);

// The line a failed ngspice stops the run with.
std::string ngspice_failure(int status, const std::string& deck_path, const std::string& log_path);

// Scan an ngspice log for failures, naming the deck and the point being run
// (from "jetrim point N" markers that the control scripts echo).
void check_log(const std::string& log_text, const std::string& deck_path);

// Parse "point N key=value ..." lines, failing on a garbled line, an empty or
// non-numeric value (a failed measure), a missing key or a missing point.
std::vector<ResultLine> parse_results(const std::string& text, const std::string& deck_path,
                                      const std::vector<std::string>& keys, int points);

}  // namespace jetrim
