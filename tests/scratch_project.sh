#!/bin/bash
# Scratch copy of the project
#
# Sourced by the scripts that run make in a folder of their own. Defines
# copy_project SCRATCH JETRIM, which copies the inputs of make's Liberty
# stage, the built binary and the extracted netlists from the current folder
# to SCRATCH, so that make there builds only the waveforms, indices and
# libraries and leaves build/ of the project alone.

copy_project() {
    local scratch=$1 jetrim=$2
    local cell
    for cell in clkinv_2 clkinv_8 clkbuf_4 clkdlybuf4s25_1 inv_6 nand2_4; do
        if [ ! -f "build/extracted/sky130_fd_sc_hd__$cell.spice" ]; then
            echo "FAILED: build/extracted/sky130_fd_sc_hd__$cell.spice not found, run make extract first"
            return 1
        fi
    done
    if [ ! -x "$jetrim" ]; then
        echo "FAILED: $jetrim not found"
        return 1
    fi

    # Copy the sources, decks, corner table and committed indices
    echo "copying the project to $scratch"
    rm -rf "$scratch"
    mkdir -p "$scratch/.ci" "$scratch/build/cmake" "$scratch/build/extracted"
    cp -a Makefile CMakeLists.txt src decks cells signoff index "$scratch/" || return 1
    cp -a .ci/install_packages .ci/packages "$scratch/.ci/" || return 1
    cp -a build/extracted/*.spice "$scratch/build/extracted/" || return 1

    # List the sources as make does, then put the netlists and the binary after
    # every input, so that make neither extracts nor compiles again
    (cd "$scratch" && find src -type f | LC_ALL=C sort >build/sources) || return 1
    cp "$jetrim" "$scratch/build/cmake/jetrim" || return 1
    touch "$scratch"/build/extracted/*.spice
    touch "$scratch/build/cmake/jetrim"
}
