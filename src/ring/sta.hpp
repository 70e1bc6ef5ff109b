// OpenSTA runs
#pragma once

#include "spice/runner.hpp"

#include <map>
#include <string>

namespace jetrim {

// The figures a script prints as "jetrim NAME VALUE" lines.
using StaValues = std::map<std::string, double>;

// The wrapper that sets each variable as a Tcl global and then sources the
// script. A name must be a Tcl word and a value must hold no brace,
// backslash or line break, so that it stands as written.
std::string sta_wrapper(const std::string& script, const std::map<std::string, std::string>& variables);

// Read an OpenSTA log. Any line that starts with Error or Warning fails, and
// so does a "jetrim" line that is not "jetrim NAME NUMBER" or repeats a name.
StaValues parse_sta_log(const std::string& text, const std::string& log_path);

// Run `sta -no_init -no_splash -exit` on a script in an emptied run folder,
// with the variables set by a generated wrapper and the log in the folder
// (named after the script). Fails on a missing sta or script, a failed exit
// and anything parse_sta_log refuses, and returns the printed figures.
StaValues run_sta(const RunFolder& folder, const std::string& script, const std::map<std::string, std::string>& variables);

}  // namespace jetrim
