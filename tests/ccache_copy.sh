#!/bin/bash
# Compiler cache check
#
# Usage: ccache_copy.sh
# Copies the project's CMakeLists.txt and sources to a scratch folder,
# configures it as make does and compiles src/kit/text.cpp there, which
# fills the copy's build/ccache. Then copies that folder with its build
# folder to a second path, as signoff copies the project for a fault, and
# compiles the same file from a fresh build/cmake. Passes when the first
# compile misses the cache, the second hits it, and a third after a change
# to the file misses again.
set -u
scratch=$PWD/build/ccache_test
first=$scratch/first/jetrim
second=$scratch/second_copy/jetrim
object=src/kit/text.cpp.o

# Read one counter of a cache folder
counter() {
    ccache -d "$1/build/ccache" --print-stats | awk -v name="$2" '$1 == name { print $2 }'
}

# Configure a folder and compile the one object
compile() {
    rm -rf "$1/build/cmake"
    if ! cmake -S "$1" -B "$1/build/cmake" -DCMAKE_BUILD_TYPE=RelWithDebInfo >"$1/build/configure.log" 2>&1; then
        cat "$1/build/configure.log"
        echo "FAILED: cmake could not configure $1"
        exit 1
    fi
    if ! grep -q -F "base_dir=$1 hash_dir=false" "$1/build/cmake/CMakeFiles/jetrim_core.dir/build.make"; then
        echo "FAILED: the build in $1 does not compile through ccache with its base folder there"
        exit 1
    fi
    ccache -d "$1/build/ccache" -z >/dev/null
    if ! cmake --build "$1/build/cmake" --target "$object" >"$1/build/compile.log" 2>&1; then
        cat "$1/build/compile.log"
        echo "FAILED: $object did not compile in $1"
        exit 1
    fi
}

# Check the counts of the last compile
expect() {
    local folder=$1 hits=$2 misses=$3 label=$4
    local direct preprocessed miss
    direct=$(counter "$folder" direct_cache_hit)
    preprocessed=$(counter "$folder" preprocessed_cache_hit)
    miss=$(counter "$folder" cache_miss)
    if [ -z "$direct" ] || [ -z "$preprocessed" ] || [ -z "$miss" ]; then
        echo "FAILED: ccache -d $folder/build/ccache --print-stats lacks a hit or miss counter"
        exit 1
    fi
    echo "$label: $((direct + preprocessed)) hits, $miss misses"
    if [ $((direct + preprocessed)) -ne "$hits" ] || [ "$miss" -ne "$misses" ]; then
        echo "FAILED: $label should have $hits hits and $misses misses"
        exit 1
    fi
}

if ! command -v ccache >/dev/null 2>&1; then
    echo "FAILED: ccache not found, install the packages of .ci/packages"
    exit 1
fi

# Copy the sources that the configure step globs
echo "copying the sources to $first"
rm -rf "$scratch"
mkdir -p "$first/tests" "$first/build"
cp -a CMakeLists.txt src "$first/"
cp -a tests/unit tests/library "$first/tests/"

# Compile in the first folder
echo "compiling $object in $first"
compile "$first"
expect "$first" 0 1 "first folder"

# Copy the folder with its cache to another path
echo "copying $first to $second"
mkdir -p "$(dirname "$second")"
cp -a "$first" "$second"
echo "compiling $object in $second"
compile "$second"
expect "$second" 1 0 "copy"

# Change the file in the copy
echo "changing src/kit/text.cpp in $second"
echo "int ccache_test_change() { return 1; }" >>"$second/src/kit/text.cpp"
compile "$second"
expect "$second" 0 1 "changed copy"

rm -rf "$scratch"
echo "passed"
