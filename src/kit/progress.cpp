// Progress lines

#include "kit/progress.hpp"

#include <cerrno>
#include <iostream>
#include <mutex>
#include <unistd.h>

namespace jetrim {

void print_line(const std::string& line) {
    static std::mutex output;
    std::lock_guard<std::mutex> lock(output);

    // Send what the stream holds first, so that the lines keep their order
    std::cout.flush();

    std::string text = line + "\n";
    std::size_t written = 0;
    while (written < text.size()) {
        ssize_t count = write(STDOUT_FILENO, text.data() + written, text.size() - written);
        if (count < 0 && errno == EINTR)
            continue;
        // Give up on a closed output, since progress is no result
        if (count <= 0)
            return;
        written += static_cast<std::size_t>(count);
    }
}

}  // namespace jetrim
