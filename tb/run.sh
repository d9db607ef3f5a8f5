#!/bin/sh
# usage: sh tb/run.sh NAME TOP FIGURE SOURCE...
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
name=$1 top=$2 figure=$3
shift 3
any='^[A-Za-z_][A-Za-z0-9_.]* = '

for file in "$@"; do
    if [ ! -f "$file" ]; then
        echo "$name: missing $file" >&2
        exit 2
    fi
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/$name
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

if ! iverilog -g2012 -s "$top" -o "$work/$top.vvp" "$@"; then
    echo "$name: compile failed" >&2
    exit 2
fi

status=0
vvp -n "$work/$top.vvp" >"$work/$top.log" 2>&1 || status=$?

# diagnostics only, so that the figure below is the one line in name = number form
grep -Ev "$any" "$work/$top.log" || true

if [ "$status" -ne 0 ]; then
    echo "$name: simulation exited with status $status" >&2
    exit 2
fi
figures=$(grep -Ec "$any" "$work/$top.log" || true)
line=$(grep -E "^$figure = [0-9]+\$" "$work/$top.log" || true)
if [ "$figures" -ne 1 ] || [ -z "$line" ]; then
    echo "$name: no single $figure line in the simulation log" >&2
    exit 2
fi
echo "$line"
