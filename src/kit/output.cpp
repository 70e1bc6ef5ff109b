// Output folders

#include "kit/output.hpp"

#include "kit/error.hpp"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fmt/format.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

// Find the part of a path that exists but is not a folder
std::string file_in_the_way(const std::string& path) {
    fs::path part;
    for (const auto& name : fs::path(path)) {
        part /= name;
        std::error_code error;
        fs::file_status status = fs::status(part, error);
        if (error || !fs::exists(status))
            return "";
        if (!fs::is_directory(status))
            return part.string();
    }
    return "";
}

// Create a folder and write a temporary file in it, naming the input in
// each failure
void check_folder_of(const std::string& label, const std::string& folder, const std::string& noun) {
    // Create the folder
    std::string file = file_in_the_way(folder);
    if (!file.empty())
        throw Error(fmt::format("{}: cannot create {}, because {} is a file, not a folder", label, noun, file));
    std::error_code error;
    fs::create_directories(folder, error);
    if (error)
        throw Error(fmt::format("{}: cannot create {}, because {}", label, noun,
                                write_failure_reason(folder, error.value())));

    // Write and remove a temporary file in it
    std::string probe = (fs::path(folder) / ".jetrim_write_check_XXXXXX").string();
    int descriptor = mkstemp(probe.data());
    if (descriptor < 0)
        throw Error(fmt::format("{}: cannot write in {}, because {}", label, noun,
                                write_failure_reason(folder, errno)));
    bool written = write(descriptor, "\n", 1) == 1;
    int write_error = errno;
    close(descriptor);
    unlink(probe.c_str());
    if (!written)
        throw Error(fmt::format("{}: cannot write in {}, because {}", label, noun,
                                write_failure_reason(folder, write_error)));
}

}  // namespace

std::string write_failure_reason(const std::string& path, int error_number) {
    switch (error_number) {
    case EACCES:
    case EPERM:
        return "you have no permission to write there";
    case EROFS:
        return "it lies on a read-only file system";
    case ENOSPC:
        return "the disk is full";
    case EDQUOT:
        return "your disk quota is used up";
    case ENAMETOOLONG:
        return "the path is too long";
    case ELOOP:
        return "its path runs through a loop of links";
    case ENOENT:
        return "the file system there takes no new folders";
    case ENOTDIR:
    case EEXIST: {
        std::string file = file_in_the_way(path);
        if (!file.empty())
            return fmt::format("{} is a file, not a folder", file);
        return "a part of the path is not a folder";
    }
    default:
        return fmt::format("the system refused it with error {} ({})", error_number, std::strerror(error_number));
    }
}

void check_output_folder(const std::string& what, const std::string& folder) {
    check_folder_of(fmt::format("{} {}", what, folder), folder, "the folder");
}

void check_output_file(const std::string& what, const std::string& file) {
    if (fs::is_directory(file))
        throw Error(fmt::format("{} {}: a folder of that name is in the place of the file", what, file));
    fs::path parent = fs::path(file).parent_path();
    std::string folder = parent.empty() ? "." : parent.string();
    check_folder_of(fmt::format("{} {}", what, file), folder, "its folder " + folder);
}

}  // namespace jetrim
