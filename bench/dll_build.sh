#!/bin/sh
# Build the DLL bench logic for d_cosim
# Usage: dll_build.sh ROOT, run in the bench's run folder.
# d_cosim does not stop when its simulation file is missing, so the deck sources
# dll_built.cmd after this script, which exists only when the build succeeded.
set -e
rm -f dll_bench dll_built.cmd

# Compile the wrapper and the loop for Icarus
echo "dll_build: compiling dll_bench with iverilog"
iverilog -g2012 -o dll_bench "$1/bench/dll_bench.sv" "$1/rtl/dll_loop.sv"

# Leave the marker that the deck sources
printf '* DLL bench logic built\n.control\necho "dll_build: logic built"\n.endc\n' > dll_built.cmd
