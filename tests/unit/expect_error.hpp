// Error expectations for tests
#pragma once

#include "kit/error.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

namespace jetrim {

// Expect an Error whose message is one line holding every part
template <typename Action>
void expect_error(Action action, const std::vector<std::string>& parts) {
    try {
        action();
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_EQ(message.find('\n'), std::string::npos) << message;
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
        return;
    }
    ADD_FAILURE() << "no error";
}

}  // namespace jetrim
