// ngspice exit status and interruption

#include "characterize/index_file.hpp"
#include "kit/interrupt.hpp"
#include "kit/text.hpp"
#include "liberty/writer.hpp"
#include "spice/runner.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <memory>
#include <optional>
#include <string>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const std::string fake_folder = "build/runs/test_fake_ngspice";

// The running test's name, so that tests run at once keep apart
std::string test_name() { return ::testing::UnitTest::GetInstance()->current_test_info()->name(); }

// A folder of the running test's own files
std::string test_folder() { return fake_folder + "/files/" + test_name(); }

// Put a fake ngspice, a shell script with the given body, first on PATH for
// the life of the object
class FakeNgspice {
public:
    explicit FakeNgspice(const std::string& body) : old_path_(std::getenv("PATH") ? std::getenv("PATH") : "") {
        std::string bin = fs::absolute(test_folder() + "/bin").string();
        fs::create_directories(bin);
        std::ofstream(bin + "/ngspice") << "#!/bin/sh\n" << body << "\n";
        fs::permissions(bin + "/ngspice", fs::perms::owner_all | fs::perms::group_read | fs::perms::group_exec);
        setenv("PATH", (bin + ":" + old_path_).c_str(), 1);
        std::cout << "fake ngspice: " << body << "\n";
    }
    ~FakeNgspice() { setenv("PATH", old_path_.c_str(), 1); }

private:
    std::string old_path_;
};

RunFolder fake_run_folder() { return RunFolder("test_fake_ngspice", "tt_025C_1v80", test_name(), 0); }

// Collect what a death test's child finds wrong, and end the child with it
struct Findings {
    std::string problems;
    void require(bool good, const std::string& what) {
        std::cerr << (good ? "found: " : "wrong: ") << what << "\n";
        if (!good)
            problems += what + "; ";
    }
    [[noreturn]] void finish() const {
        std::cerr << (problems.empty() ? "all as expected" : "problems: " + problems) << std::endl;
        std::_Exit(problems.empty() ? 0 : 1);
    }
};

// Whether a process has ended, polling a bounded number of times. An orphan
// counts as ended once it is a zombie, since no one may reap it here.
bool gone(pid_t pid) {
    for (int poll = 0; poll < 200; ++poll) {
        std::ifstream stat("/proc/" + std::to_string(pid) + "/stat");
        std::string number, name, state;
        if (!(stat >> number >> name >> state) || state == "Z")
            return true;
        std::this_thread::sleep_for(std::chrono::milliseconds(10));
    }
    return false;
}

// A small index file that the reader would take
IndexFile small_index() {
    IndexFile file;
    file.range = {1.5, 3.9e-11, 3.9e-11};
    file.arcs["A Y"] = {{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.395518}, first_step_divisor, {}};
    return file;
}

}  // namespace

TEST(NgspiceStatus, ExitCodeIsNamed) {
    for (int code : {1, 2}) {
        std::string text = describe_wait_status(W_EXITCODE(code, 0));
        std::cout << "exit " << code << ": " << text << "\n";
        EXPECT_EQ(text, "exited with status " + std::to_string(code));
    }
    std::string line = ngspice_failure(W_EXITCODE(1, 0), "/runs/w0/truth.sp", "/runs/w0/truth.log");
    std::cout << line << "\n";
    EXPECT_EQ(line, "ngspice exited with status 1 on /runs/w0/truth.sp, see /runs/w0/truth.log");
}

TEST(NgspiceStatus, KillingSignalIsNamed) {
    std::string killed = describe_wait_status(W_EXITCODE(0, SIGKILL));
    std::string crashed = describe_wait_status(W_EXITCODE(0, SIGSEGV) | WCOREFLAG);
    std::cout << "SIGKILL: " << killed << "\nSIGSEGV with a core: " << crashed << "\n";
    EXPECT_EQ(killed, "was killed by signal 9 (SIGKILL)");
    EXPECT_EQ(crashed, "was killed by signal 11 (SIGSEGV)");
    std::string line = ngspice_failure(W_EXITCODE(0, SIGKILL), "/runs/w0/arc.sp", "/runs/w0/arc.log");
    std::cout << line << "\n";
    EXPECT_EQ(line, "ngspice was killed by signal 9 (SIGKILL) on /runs/w0/arc.sp, see /runs/w0/arc.log");
}

TEST(NgspiceStatus, CleanRunPassesInItsFolder) {
    FakeNgspice fake("echo \"ran $1 $2 in $(pwd)\"; echo to the error stream >&2");
    RunFolder folder = fake_run_folder();
    folder.write_deck("clean.sp", "* clean\n");
    run_ngspice(folder, "clean.sp");

    // Check the folder, the arguments and the log
    std::string log = read_text(folder.file("clean.log"));
    std::cout << "log: " << log;
    EXPECT_EQ(log, "ran -b clean.sp in " + folder.path() + "\nto the error stream\n");
}

TEST(NgspiceStatus, FailedExitNamesStatusDeckAndLog) {
    FakeNgspice fake("echo \"ran in $(pwd)\"; exit 1");
    RunFolder folder = fake_run_folder();
    folder.write_deck("failing.sp", "* failing\n");
    try {
        run_ngspice(folder, "failing.sp");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::cout << "error: " << error.what() << "\n";
        EXPECT_EQ(std::string(error.what()),
                  "ngspice exited with status 1 on " + folder.file("failing.sp") + ", see " + folder.file("failing.log"));
    }
    EXPECT_EQ(read_text(folder.file("failing.log")), "ran in " + folder.path() + "\n");
}

TEST(NgspiceStatus, KilledNgspiceNamesSignal) {
    FakeNgspice fake("kill -9 $$");
    RunFolder folder = fake_run_folder();
    folder.write_deck("killed.sp", "* killed\n");
    expect_error([&] { run_ngspice(folder, "killed.sp"); },
                 {"ngspice was killed by signal 9 (SIGKILL) on " + folder.file("killed.sp"), "see " + folder.file("killed.log")});
}

TEST(NgspiceStatus, MissingNgspiceFails) {
    std::string old_path = std::getenv("PATH") ? std::getenv("PATH") : "";
    std::string empty = fs::absolute(test_folder() + "/empty").string();
    fs::create_directories(empty);
    setenv("PATH", empty.c_str(), 1);
    RunFolder folder = fake_run_folder();
    folder.write_deck("missing.sp", "* missing\n");
    std::cout << "PATH=" << empty << "\n";
    expect_error([&] { run_ngspice(folder, "missing.sp"); }, {"ngspice is not on PATH"});
    setenv("PATH", old_path.c_str(), 1);
}

TEST(Interruption, RenameBeforeAnySignalPasses) {
    fs::create_directories(test_folder());
    std::string target = test_folder() + "/renamed.txt";
    std::ofstream(target) << "before\n";
    std::ofstream(target + ".tmp") << "after\n";
    std::error_code error;
    rename_into_place(target + ".tmp", target, error);
    std::cout << "renamed: " << read_text(target);
    EXPECT_FALSE(error);
    EXPECT_EQ(read_text(target), "after\n");
    EXPECT_FALSE(fs::exists(target + ".tmp"));
}

// Each signal test runs in a child process, since the signal stays recorded
TEST(Interruption, NoOutputIsRenamedAfterASignal) {
    GTEST_FLAG_SET(death_test_style, "threadsafe");
    for (int signal : {SIGINT, SIGTERM}) {
        std::cout << "raising " << signal_name(signal) << " in a child\n";
        EXPECT_EXIT(
            {
                Findings findings;
                catch_interrupts();
                std::string files = test_folder();
                fs::remove_all(files);
                fs::create_directories(files);
                std::string library = files + "/planted.lib";
                std::string index = files + "/planted.idx";
                std::string report = files + "/planted.json";
                for (const auto& path : {library, index, report})
                    std::ofstream(path) << "planted\n";
                std::ofstream(report + ".tmp") << "new report\n";
                raise(signal);
                std::string name = signal_name(signal);
                findings.require(interrupt_signal() == signal, name + " recorded");

                // Try each write into place
                std::error_code error;
                try {
                    rename_into_place(report + ".tmp", report, error);
                    findings.require(false, "report renamed after the signal");
                } catch (const Interrupted& interrupted) {
                    findings.require(std::string(interrupted.what()) == "interrupted by " + name, interrupted.what());
                }
                try {
                    liberty::write_file(library, "library\n");
                    findings.require(false, "library written after the signal");
                } catch (const Interrupted& interrupted) {
                    findings.require(true, std::string("write_file: ") + interrupted.what());
                }
                try {
                    write_index_file(index, small_index(), "sky130_fd_sc_hd__clkinv_2", "tt_025C_1v80");
                    findings.require(false, "index written after the signal");
                } catch (const Interrupted& interrupted) {
                    findings.require(true, std::string("write_index_file: ") + interrupted.what());
                }

                // Check that the targets are as planted and no temporary file is left
                for (const auto& path : {library, index, report})
                    findings.require(read_text(path) == "planted\n", path + " unchanged");
                for (const auto& entry : fs::directory_iterator(files))
                    findings.require(entry.path().string().find(".tmp") == std::string::npos,
                                     "no temporary file " + entry.path().string());

                // Check that no ngspice starts
                RunFolder folder = fake_run_folder();
                folder.write_deck("after.sp", "* after\n");
                try {
                    run_ngspice(folder, "after.sp");
                    findings.require(false, "ngspice ran after the signal");
                } catch (const Interrupted& interrupted) {
                    findings.require(!fs::exists(folder.file("after.log")), "no ngspice started");
                }
                findings.finish();
            },
            ::testing::ExitedWithCode(0), "all as expected");
    }
}

TEST(Interruption, SignalKillsTheRunningNgspiceAndItsGroup) {
    GTEST_FLAG_SET(death_test_style, "threadsafe");
    EXPECT_EXIT(
        {
            Findings findings;
            catch_interrupts();

            // Adopt the orphaned sleeper, so that it can be reaped here
            prctl(PR_SET_CHILD_SUBREAPER, 1);

            // Start a fake ngspice whose child sleeps in its process group
            FakeNgspice fake("echo $$ > shell.txt; sleep 30 & echo $! > sleeper.txt; wait");
            RunFolder folder = fake_run_folder();
            folder.write_deck("sleeping.sp", "* sleeping\n");
            auto run = std::async(std::launch::async, [&] { return run_ngspice(folder, "sleeping.sp"); });

            // Wait for the sleeper, a bounded number of times
            pid_t shell = 0;
            pid_t sleeper = 0;
            for (int poll = 0; poll < 500 && sleeper <= 0; ++poll) {
                std::this_thread::sleep_for(std::chrono::milliseconds(10));
                std::ifstream(folder.file("sleeper.txt")) >> sleeper;
            }
            std::ifstream(folder.file("shell.txt")) >> shell;
            findings.require(shell > 0 && sleeper > 0, "the fake ngspice started its sleeper");
            kill(getpid(), SIGINT);

            // Check that the run stops within a bounded number of polls, long
            // before the sleeper would end by itself
            bool stopped = false;
            for (int poll = 0; poll < 500 && !stopped; ++poll)
                stopped = run.wait_for(std::chrono::milliseconds(10)) == std::future_status::ready;
            findings.require(stopped, "the run stopped within 500 polls of 10 ms");
            if (!stopped) {
                kill(sleeper, SIGKILL);
                kill(shell, SIGKILL);
                findings.finish();
            }
            try {
                run.get();
                findings.require(false, "the run finished as if not interrupted");
            } catch (const Interrupted& interrupted) {
                findings.require(std::string(interrupted.what()) == "interrupted by SIGINT", interrupted.what());
            }
            findings.require(gone(shell), "the fake ngspice was killed");
            findings.require(gone(sleeper), "the sleeper in ngspice's process group was killed");
            waitpid(sleeper, nullptr, WNOHANG);
            findings.finish();
        },
        ::testing::ExitedWithCode(0), "all as expected");
}

TEST(NgspiceWatch, ResultLinesCountOnlyWholeLines) {
    RunFolder folder = fake_run_folder();
    folder.empty();
    std::string path = folder.file("results.txt");
    EXPECT_EQ(count_result_lines(path), 0) << "missing file";
    std::ofstream(path) << "point 0 a=1\npoint 1 a=2\npoint 2 a=";
    int lines = count_result_lines(path);
    std::cout << "two whole lines and a partial one: " << lines << "\n";
    EXPECT_EQ(lines, 2);
}

TEST(NgspiceWatch, LongDeckReportsItsPointsAsTheyGrow) {
    // Write one point every 0.3 s, and watch every 0.2 s
    FakeNgspice fake("for k in 0 1 2 3 4; do echo \"point $k a=1\" >> results.txt; sleep 0.3; done");
    RunFolder folder = fake_run_folder();
    folder.write_deck("deck.sp", "* deck\n");
    std::vector<int> reports;
    RunWatch watch{[&](int lines) { reports.push_back(lines); }, 0.2, {}};
    run_ngspice(folder, "deck.sp", watch);

    std::cout << "reports:";
    for (int lines : reports)
        std::cout << " " << lines;
    std::cout << "\n";

    // Expect growing counts within the five points, none repeated
    ASSERT_GE(reports.size(), 2u);
    for (std::size_t k = 1; k < reports.size(); ++k)
        EXPECT_GT(reports[k], reports[k - 1]);
    EXPECT_GE(reports.front(), 1);
    EXPECT_LE(reports.back(), 5);
}

TEST(NgspiceWatch, ShortDeckReportsNothing) {
    FakeNgspice fake("echo \"point 0 a=1\" >> results.txt");
    RunFolder folder = fake_run_folder();
    folder.write_deck("deck.sp", "* deck\n");
    int reports = 0;
    run_ngspice(folder, "deck.sp", RunWatch{[&](int) { ++reports; }, 15, {}});
    std::cout << "reports from a deck shorter than the interval: " << reports << "\n";
    EXPECT_EQ(reports, 0);
}

namespace {

// A stall watch on a fresh run folder, with times given in seconds from its start
struct StallCase {
    RunFolder folder{"test_stall_watch", "tt_025C_1v80", test_name(), 0};
    StallWatch::Clock::time_point start = StallWatch::Clock::now();
    std::string deck, log, results;
    std::unique_ptr<StallWatch> watch;

    StallCase() {
        folder.empty();
        deck = folder.file("deck.sp");
        log = folder.file("deck.log");
        results = folder.file("results.txt");
        watch = std::make_unique<StallWatch>(deck, log, results, start);
    }

    std::optional<std::string> at(double seconds) {
        auto now = start + std::chrono::duration_cast<StallWatch::Clock::duration>(std::chrono::duration<double>(seconds));
        auto line = watch->check(now);
        std::cout << seconds << " s: " << (line ? *line : "no line") << "\n";
        return line;
    }

    void append(const std::string& path, const std::string& text) { std::ofstream(path, std::ios::app) << text; }
};

}  // namespace

TEST(NgspiceStall, NoLineBeforeThirtySeconds) {
    StallCase stall;
    EXPECT_FALSE(stall.at(1));
    EXPECT_FALSE(stall.at(29.9));
    auto line = stall.at(30);
    ASSERT_TRUE(line);
    EXPECT_EQ(*line, stall.deck + ": no point has finished for 30 s, still waiting on its set-up (interrupt the run "
                                  "if ngspice has stalled)");
}

TEST(NgspiceStall, LineRepeatsEveryThirtySeconds) {
    StallCase stall;
    EXPECT_TRUE(stall.at(30));
    EXPECT_FALSE(stall.at(31));
    EXPECT_FALSE(stall.at(59.9));
    auto line = stall.at(60);
    ASSERT_TRUE(line);
    EXPECT_NE(line->find("no point has finished for 60 s"), std::string::npos);
    EXPECT_FALSE(stall.at(61));
    EXPECT_TRUE(stall.at(90.5));
}

TEST(NgspiceStall, ResultLineRestartsTheSpanAndNamesTheNextPoint) {
    StallCase stall;
    stall.append(stall.results, "point 0 a=1\n");
    EXPECT_FALSE(stall.at(20));
    EXPECT_FALSE(stall.at(49.9));
    auto line = stall.at(50);
    ASSERT_TRUE(line);
    EXPECT_NE(line->find("no point has finished for 30 s, still waiting on point 1"), std::string::npos);
}

TEST(NgspiceStall, MarkerRestartsTheSpanAndNamesItsPoint) {
    StallCase stall;
    stall.append(stall.log, "Circuit: * deck\njetrim point 0\n");
    EXPECT_FALSE(stall.at(5));
    stall.append(stall.log, "jetrim point output 3\n");
    EXPECT_FALSE(stall.at(10));
    EXPECT_FALSE(stall.at(39.9));
    auto line = stall.at(40);
    ASSERT_TRUE(line);
    EXPECT_NE(line->find("still waiting on point output 3 "), std::string::npos);
}

TEST(NgspiceStall, PartialMarkerWaitsForItsLine) {
    StallCase stall;
    stall.append(stall.log, "jetrim point 0\njetrim poi");
    EXPECT_FALSE(stall.at(1));
    auto line = stall.at(31);
    ASSERT_TRUE(line);
    EXPECT_NE(line->find("still waiting on point 0 "), std::string::npos);

    // Finish the line, which restarts the span
    stall.append(stall.log, "nt 1\n");
    EXPECT_FALSE(stall.at(32));
    line = stall.at(62);
    ASSERT_TRUE(line);
    EXPECT_NE(line->find("for 30 s, still waiting on point 1 "), std::string::npos);
}

TEST(NgspiceStall, FilesAreReadAtMostOnceASecond) {
    StallCase stall;
    EXPECT_FALSE(stall.at(29.5));
    stall.append(stall.results, "point 0 a=1\n");

    // The result line is not seen within a second of the last look
    EXPECT_TRUE(stall.at(30.2));
    EXPECT_FALSE(stall.at(30.6));
    EXPECT_FALSE(stall.at(60.5));
    EXPECT_TRUE(stall.at(60.6));
}
