#!/bin/sh
# MODEL names another model source, such as a patched copy
set -eu
cd "$(dirname "$0")/.."
exec sh tb/run.sh bist bist_tb failures rtl/march_bist.sv "${MODEL:-model/welltimed_sram.sv}" tb/bist_tb.sv
