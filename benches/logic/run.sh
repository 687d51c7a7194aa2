#!/usr/bin/env bash
# Logic benches in Icarus
# Usage: benches/logic/run.sh BENCH [PLUSARG ...]
set -euo pipefail
cd "$(dirname "$0")/../.."
bench=${1:?usage: run.sh BENCH [PLUSARG ...]}
shift
out=${SIGNOFF_DIR:-build/logic/$bench}
mkdir -p "$out"

# compile
iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" rtl/encoder.sv model/tadc_model.sv "benches/logic/$bench.sv"

# run, then require one figure line
vvp -n "$out/$bench.vvp" "$@" | tee "$out/$bench.out"
grep -Eq '^[a-z_]+ = [0-9]+$' "$out/$bench.out" || { echo "$bench: no figure printed"; exit 1; }
