// Interruption
#pragma once

#include "kit/error.hpp"

#include <filesystem>
#include <string>
#include <sys/types.h>
#include <system_error>

namespace jetrim {

// The error a run stops with once SIGINT or SIGTERM has come.
class Interrupted : public Error {
public:
    explicit Interrupted(int signal);
    int signal() const { return signal_; }

private:
    int signal_;
};

// Catch SIGINT and SIGTERM. The handler records the first signal and kills
// the process group of every tracked child.
void catch_interrupts();

// The signal that interrupted the run, or 0.
int interrupt_signal();

// Throw Interrupted once a signal has come.
void check_interrupt();

// A signal's name, such as SIGINT, or "signal N" for one without a name.
std::string signal_name(int signal);

// Track a child's process group until it ends, so that a signal kills it.
// Tracking kills the group at once when a signal has already come, since the
// handler may have run between the child's start and its tracking.
void track_child(pid_t group);
void untrack_child(pid_t group);

// Rename a finished temporary file to its target unless a signal has come.
// The signals are held off in this thread from the check to the rename, so
// none lands in between. On a signal the temporary file is removed and
// Interrupted thrown; a failed rename sets error.
void rename_into_place(const std::filesystem::path& from, const std::filesystem::path& to, std::error_code& error);

}  // namespace jetrim
