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

# SYNTHESIS AND TIMING: kit's slow Liberty, 5 % late derate, ideal clocks
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
[ -f "$liberty" ] || { echo "slow Liberty missing: $liberty" >&2; exit 1; }
LIBERTY="$liberty" LOGIC_OUT="$out" yosys -q -l "$out/synth.log" -c benches/logic_synth.tcl > /dev/null \
    || { echo "synthesis failed, see $out/synth.log" >&2; exit 1; }
LIBERTY="$liberty" LOGIC_OUT="$out" sta -no_init -no_splash -exit benches/logic_timing.tcl > "$out/timing.log" 2>&1 \
    || { echo "timing analysis failed, see $out/timing.log" >&2; exit 1; }
grep -E '^setup_slack_ns = -?[0-9]+\.[0-9]+$' "$out/timing.log" || { echo "no setup slack in $out/timing.log" >&2; exit 1; }
