// Left-out fits on the pending list

#include "fit/listing.hpp"

#include <algorithm>
#include <fmt/format.h>

namespace jetrim {

std::string fit_key(const std::string& device, const std::string& corner) {
    return fmt::format("fit:{}/{}", device, corner);
}

std::string playback_key(const std::string& flavour, const std::string& corner) {
    return fmt::format("playback:{}/{}", flavour, corner);
}

std::vector<std::string> check_fit_listing(const std::map<std::string, bool>& written, const std::vector<std::string>& keys) {
    std::vector<std::string> problems;
    for (const auto& [key, is_written] : written) {
        bool listed = std::find(keys.begin(), keys.end(), key) != keys.end();
        if (!is_written && !listed)
            problems.push_back(fmt::format("{} is left out, but signoff/pending has no row {}", key, key));
        if (is_written && listed)
            problems.push_back(fmt::format("{} is written, so its row in signoff/pending must go", key));
    }
    return problems;
}

}  // namespace jetrim
