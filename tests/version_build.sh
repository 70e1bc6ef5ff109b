#!/bin/bash
# Version build check
#
# Usage: version_build.sh names|cache
# Copies the project's CMakeLists.txt and sources to a scratch folder.
#
# names: configures the copy outside any git work tree of its own, then as a
# git repository of one commit, then with a changed file, then with a git
# that cannot run. Passes when the generated version is "unknown", the short
# hash of the commit, that hash with "-modified", and "unknown" again.
#
# cache: compiles the version, src/kit/text.cpp and src/liberty/writer.cpp,
# which reads the version, in a repository copy. After a new commit that
# changes no source, make must recompile the version alone. A copy of that
# folder with text.cpp patched, built from a fresh build/cmake as signoff
# builds a fault, must then miss the cache for text.cpp and the version
# (whose tree now has a change) and hit it for writer.cpp.
set -u
mode=${1:-}
scratch=$PWD/build/version_test/$mode
first=$scratch/first/jetrim
second=$scratch/second_copy/jetrim
version_object=generated/version.cpp.o
objects="$version_object src/kit/text.cpp.o src/liberty/writer.cpp.o"

fail() {
    echo "FAILED: $*"
    exit 1
}

# Run git in a folder without the user's settings
git_in() {
    local folder=$1
    shift
    git -C "$folder" -c user.name="jetrim version test" -c user.email=version-test@localhost \
        -c init.defaultBranch=main -c commit.gpgsign=false "$@"
}

# Configure a folder, with extra cmake arguments, and print its version
configure() {
    local folder=$1
    shift
    if ! cmake -S "$folder" -B "$folder/build/cmake" -DCMAKE_BUILD_TYPE=RelWithDebInfo "$@" \
        >"$folder/build/configure.log" 2>&1; then
        cat "$folder/build/configure.log"
        fail "cmake could not configure $folder"
    fi
    sed -n 's/.*return "\(.*\)";.*/\1/p' "$folder/build/cmake/generated/version.cpp"
}

# Check one version against the expected one and the configure line
expect_version() {
    local folder=$1 got=$2 expected=$3 label=$4
    echo "$label: version $got"
    [ "$got" = "$expected" ] || fail "$label: the version is '$got', not '$expected'"
    grep -q -F -- "-- jetrim version $expected" "$folder/build/configure.log" ||
        fail "$label: cmake did not print the line 'jetrim version $expected'"
}

# Read one counter of a cache folder
counter() {
    ccache -d "$1/build/ccache" --print-stats | awk -v name="$2" '$1 == name { print $2 }'
}

# Compile the objects and check the cache's hits and misses
compile_and_expect() {
    local folder=$1 hits=$2 misses=$3 label=$4
    local direct preprocessed miss
    ccache -d "$folder/build/ccache" -z >/dev/null
    # shellcheck disable=SC2086
    if ! cmake --build "$folder/build/cmake" --target $objects >"$folder/build/compile.log" 2>&1; then
        cat "$folder/build/compile.log"
        fail "$label: the objects did not compile in $folder"
    fi
    direct=$(counter "$folder" direct_cache_hit)
    preprocessed=$(counter "$folder" preprocessed_cache_hit)
    miss=$(counter "$folder" cache_miss)
    if [ -z "$direct" ] || [ -z "$preprocessed" ] || [ -z "$miss" ]; then
        fail "ccache -d $folder/build/ccache --print-stats lacks a hit or miss counter"
    fi
    echo "$label: $((direct + preprocessed)) hits, $miss misses"
    if [ $((direct + preprocessed)) -ne "$hits" ] || [ "$miss" -ne "$misses" ]; then
        fail "$label should have $hits hits and $misses misses"
    fi
}

# Copy the sources that the configure step globs
copy_sources() {
    echo "copying the sources to $1"
    mkdir -p "$1/tests" "$1/build"
    cp -a CMakeLists.txt .gitignore src "$1/"
    cp -a tests/unit tests/library "$1/tests/"
}

command -v git >/dev/null 2>&1 || fail "git not found, install the packages of .ci/packages"
rm -rf "$scratch"

case $mode in
names)
    copy_sources "$first"

    # A copy inside another work tree is not a repository of its own
    version=$(configure "$first")
    expect_version "$first" "$version" unknown "copy without its own repository"

    # A repository of one commit gives that commit
    git_in "$first" init -q || fail "git init failed in $first"
    git_in "$first" add -A && git_in "$first" commit -q -m "Sources" || fail "git commit failed in $first"
    commit=$(git_in "$first" rev-parse --short HEAD)
    version=$(configure "$first")
    expect_version "$first" "$version" "$commit" "clean repository"

    # A changed file marks the version
    echo "// changed" >>"$first/src/kit/text.cpp"
    version=$(configure "$first")
    expect_version "$first" "$version" "$commit-modified" "changed repository"

    # A git that cannot run gives unknown, and the configure goes on
    rm -rf "$first/build/cmake"
    version=$(configure "$first" -DGIT_EXECUTABLE="$scratch/no_git/git")
    expect_version "$first" "$version" unknown "git that cannot run"
    ;;
cache)
    command -v ccache >/dev/null 2>&1 || fail "ccache not found, install the packages of .ci/packages"
    copy_sources "$first"
    git_in "$first" init -q || fail "git init failed in $first"
    git_in "$first" add -A && git_in "$first" commit -q -m "Sources" || fail "git commit failed in $first"

    # Fill the cache
    version=$(configure "$first")
    echo "first folder: version $version"
    compile_and_expect "$first" 0 3 "first build"

    # A commit that changes no source recompiles the version alone
    echo "notes" >"$first/notes.txt"
    git_in "$first" add notes.txt && git_in "$first" commit -q -m "Notes" || fail "git commit failed in $first"
    version=$(configure "$first")
    echo "after a new commit: version $version"
    [ "$version" = "$(git_in "$first" rev-parse --short HEAD)" ] || fail "the version did not follow the new commit"
    compile_and_expect "$first" 0 1 "rebuild after a new commit"

    # A patched copy built afresh hits the cache for the untouched file
    echo "copying $first to $second"
    mkdir -p "$(dirname "$second")"
    cp -a "$first" "$second"
    echo "int version_test_change() { return 1; }" >>"$second/src/kit/text.cpp"
    rm -rf "$second/build/cmake"
    version=$(configure "$second")
    echo "patched copy: version $version"
    compile_and_expect "$second" 1 2 "patched copy"
    ;;
*)
    fail "unknown mode '$mode', give names or cache"
    ;;
esac

rm -rf "$scratch"
echo "passed"
