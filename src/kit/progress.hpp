// Progress lines
#pragma once

#include <string>

namespace jetrim {

// Print one line to standard output at once. The line goes out in a single
// write, so that lines from worker threads, or from other jetrim processes
// sharing the output under make -j, never mix within a line.
void print_line(const std::string& line);

// Print one line to standard error in the same way, for a command whose
// standard output carries only its figures.
void print_note(const std::string& line);

}  // namespace jetrim
