// Interruption

#include "kit/interrupt.hpp"

#include <array>
#include <atomic>
#include <cerrno>
#include <csignal>
#include <cstring>
#include <fmt/format.h>
#include <pthread.h>

namespace jetrim {

namespace {

// The handler reads these, so they must be lock-free atomics
static_assert(std::atomic<int>::is_always_lock_free);
static_assert(std::atomic<pid_t>::is_always_lock_free);

// A run has at most 64 workers, each with one ngspice
constexpr std::size_t child_slots = 128;

std::atomic<int> received{0};
std::array<std::atomic<pid_t>, child_slots> children{};

void on_signal(int signal) {
    int saved = errno;
    int none = 0;
    received.compare_exchange_strong(none, signal);
    for (auto& child : children) {
        pid_t group = child.load();
        if (group > 0)
            kill(-group, SIGKILL);
    }
    errno = saved;
}

sigset_t interrupt_signals() {
    sigset_t signals;
    sigemptyset(&signals);
    sigaddset(&signals, SIGINT);
    sigaddset(&signals, SIGTERM);
    return signals;
}

}  // namespace

Interrupted::Interrupted(int signal) : Error("interrupted by " + signal_name(signal)), signal_(signal) {}

void catch_interrupts() {
    // Catch the signals even where they were ignored at start, because a shell
    // without job control starts background commands with SIGINT ignored
    struct sigaction action {};
    action.sa_handler = on_signal;
    action.sa_mask = interrupt_signals();
    action.sa_flags = SA_RESTART;
    for (int signal : {SIGINT, SIGTERM})
        if (sigaction(signal, &action, nullptr) != 0)
            throw Error(fmt::format("cannot catch {}: {}", signal_name(signal), std::strerror(errno)));
}

int interrupt_signal() { return received.load(); }

void check_interrupt() {
    if (int signal = interrupt_signal())
        throw Interrupted(signal);
}

std::string signal_name(int signal) {
    const char* name = sigabbrev_np(signal);
    return name ? std::string("SIG") + name : fmt::format("signal {}", signal);
}

void track_child(pid_t group) {
    for (auto& child : children) {
        pid_t empty = 0;
        if (child.compare_exchange_strong(empty, group)) {
            if (interrupt_signal())
                kill(-group, SIGKILL);
            return;
        }
    }
    kill(-group, SIGKILL);
    throw Error(fmt::format("more than {} ngspice runs at once, so ngspice {} was stopped", child_slots, group));
}

void untrack_child(pid_t group) {
    for (auto& child : children) {
        pid_t tracked = group;
        if (child.compare_exchange_strong(tracked, 0))
            return;
    }
}

void rename_into_place(const std::filesystem::path& from, const std::filesystem::path& to, std::error_code& error) {
    sigset_t signals = interrupt_signals();
    sigset_t previous;
    pthread_sigmask(SIG_BLOCK, &signals, &previous);
    int signal = interrupt_signal();
    if (!signal)
        std::filesystem::rename(from, to, error);
    pthread_sigmask(SIG_SETMASK, &previous, nullptr);
    if (signal) {
        std::error_code ignored;
        std::filesystem::remove(from, ignored);
        throw Interrupted(signal);
    }
}

}  // namespace jetrim
