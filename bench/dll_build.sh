#!/bin/sh
# Build the DLL bench logic for d_cosim
# Usage: dll_build.sh ROOT, run in the bench's run folder.
# d_cosim does not stop when its simulation file is missing, so the deck sources
# dll_built.cmd after this script, which exists only when the build succeeded.
set -e
rm -f dll_bench dll_built.cmd dll_reference.cir

# Compile the wrapper and the loop for Icarus
echo "dll_build: compiling dll_bench with iverilog"
iverilog -g2012 -o dll_bench "$1/bench/dll_bench.sv" "$1/rtl/dll_loop.sv"

# Write the reference's own circuit from the run's header, the corner's models and cells
# The deck sources it after its transient, because operating points before the transient
# restart d_cosim, which then finds no ports in Icarus.
echo "dll_build: writing dll_reference.cir"
header=$(sed -n '1,/^\.include cells\.spice$/p' run.sp)
case "$header" in
  *".include cells.spice") ;;
  *) echo "dll_build: no header ending in .include cells.spice in run.sp" >&2; exit 1 ;;
esac
{
  echo "* DLL reference at vdd and +-5 %"
  printf '%s\n' "$header" | tail -n +2
  echo "Vaux vaux 0 {vdd}"
  echo "Vnominal nominal 0 {vdd}"
  echo "Xaux 0 0 0 0 0 0 auxbn auxbp vaux 0 control_dac"
  echo ".end"
} > dll_reference.cir

# Leave the marker that the deck sources
printf '* DLL bench logic built\n.control\necho "dll_build: logic built"\n.endc\n' > dll_built.cmd
