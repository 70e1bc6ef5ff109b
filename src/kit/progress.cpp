// Progress lines

#include "kit/progress.hpp"

#include <cerrno>
#include <iostream>
#include <mutex>
#include <unistd.h>

namespace jetrim {

namespace {

// Write a line in a single write, giving up on a closed output, since
// progress is no result
void write_line(int descriptor, const std::string& line) {
    static std::mutex output;
    std::lock_guard<std::mutex> lock(output);

    // Send what the streams hold first, so that the lines keep their order
    std::cout.flush();
    std::cerr.flush();

    std::string text = line + "\n";
    std::size_t written = 0;
    while (written < text.size()) {
        ssize_t count = write(descriptor, text.data() + written, text.size() - written);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0)
            return;
        written += static_cast<std::size_t>(count);
    }
}

}  // namespace

void print_line(const std::string& line) { write_line(STDOUT_FILENO, line); }

void print_note(const std::string& line) { write_line(STDERR_FILENO, line); }

}  // namespace jetrim
