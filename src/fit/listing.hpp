// Left-out fits on the pending list
#pragma once

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The pending key of a device left out of the fit output at a corner,
// fit:DEVICE/CORNER, and of a flavour whose playback cannot run there
// because a device of it is left out, playback:FLAVOUR/CORNER.
std::string fit_key(const std::string& device, const std::string& corner);
std::string playback_key(const std::string& flavour, const std::string& corner);

// Check what is written at a corner against the list: each key whose value
// is false (left out) must stand on it, and each whose value is true must
// not. Returns one line per disagreement.
std::vector<std::string> check_fit_listing(const std::map<std::string, bool>& written, const std::vector<std::string>& keys);

}  // namespace jetrim
