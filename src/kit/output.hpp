// Output folders
#pragma once

#include <string>

namespace jetrim {

// Create a folder the command will write and write a temporary file in it,
// failing with one line that names the input, the path and the reason in
// plain words. what names the input, such as "--out".
void check_output_folder(const std::string& what, const std::string& folder);

// Check the folder a file will be written to, and that the file is no folder.
void check_output_file(const std::string& what, const std::string& file);

// The reason a path cannot be created or written, in plain words, from the
// error number of the failed call.
std::string write_failure_reason(const std::string& path, int error_number);

}  // namespace jetrim
