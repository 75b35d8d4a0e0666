#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
rtl=$(ls rtl/*.sv)

iverilog -g2012 -I tests/cases -s logic_bench -o "$out/logic_bench.vvp" benches/logic_bench.sv benches/logic_model.sv $rtl
iverilog -g2012 -s logic_reset -o "$out/logic_reset.vvp" benches/logic_reset.sv $rtl

# each run must reach its last figure, or the bench fails
vvp -n "$out/logic_bench.vvp" > "$out/logic_bench.log"
grep -q '^failures = ' "$out/logic_bench.log" || { echo "logic bench did not finish" >&2; exit 1; }
grep -v '^case .*: pass' "$out/logic_bench.log" | grep -v 'finish called'
vvp -n "$out/logic_reset.vvp" > "$out/logic_reset.log"
grep -q '^reset_unknowns = ' "$out/logic_reset.log" || { echo "reset test did not finish" >&2; exit 1; }
grep -v 'finish called' "$out/logic_reset.log"
