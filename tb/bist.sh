#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
figure='^[A-Za-z_][A-Za-z0-9_.]* = '
model=${MODEL:-model/welltimed_sram.sv}

for file in rtl/march_bist.sv tb/bist_tb.sv "$model"; do
    if [ ! -f "$file" ]; then
        echo "bist: missing $file" >&2
        exit 2
    fi
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/bist
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

if ! iverilog -g2012 -s bist_tb -o "$work/bist_tb.vvp" rtl/march_bist.sv "$model" tb/bist_tb.sv; then
    echo "bist: compile failed" >&2
    exit 2
fi

status=0
vvp -n "$work/bist_tb.vvp" >"$work/bist_tb.log" 2>&1 || status=$?

# diagnostics only, so that the figure below is the one line in name = number form
grep -Ev "$figure" "$work/bist_tb.log" || true

if [ "$status" -ne 0 ]; then
    echo "bist: simulation exited with status $status" >&2
    exit 2
fi
figures=$(grep -Ec "$figure" "$work/bist_tb.log" || true)
line=$(grep -E '^failures = [0-9]+$' "$work/bist_tb.log" || true)
if [ "$figures" -ne 1 ] || [ -z "$line" ]; then
    echo "bist: no single failures line in the simulation log" >&2
    exit 2
fi
echo "$line"
