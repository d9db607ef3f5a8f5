#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
exec sh tb/run.sh bist_reset bist_reset_tb unknown_outputs rtl/march_bist.sv tb/bist_reset_tb.sv
