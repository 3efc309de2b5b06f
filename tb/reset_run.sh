#!/bin/sh
# Reset test of the training logic in Icarus
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

# Fail when a tool is missing
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "reset: $tool not found" >&2
        exit 1
    fi
done

# Compile the logic with the testbench
echo "reset: compiling rtl/*.sv with tb/reset_tb.sv"
if ! iverilog -g2012 -o "$work/reset_tb" -s reset_tb "$root"/rtl/*.sv "$root/tb/reset_tb.sv" \
        > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "reset: compile failed" >&2
    exit 1
fi

# Run it and pass on the count
echo "reset: running"
vvp -n "$work/reset_tb" > "$work/run.log" 2>&1 || {
    cat "$work/run.log" >&2
    echo "reset: simulation failed" >&2
    exit 1
}
grep '^reset:' "$work/run.log" || true
count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ -z "$count" ]; then
    echo "reset: no unknown_outputs line in the simulation log" >&2
    exit 1
fi
echo "unknown_outputs = $count"
