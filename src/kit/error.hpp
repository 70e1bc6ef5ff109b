// Command errors
#pragma once

#include <stdexcept>
#include <string>

namespace jetrim {

// A bad input or a failed run. The message is one line that names the input
// and what is wrong, and the command exits non-zero with it.
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace jetrim
