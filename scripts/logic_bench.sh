#!/usr/bin/env bash
# ==============================================================================
# logic_bench.sh  sequencer testbench and reset test in Icarus
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work" || exit 1

die() {
    echo "logic_bench: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

run_bench() {
    local top=$1
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" rtl/rt_seq.sv "rtl/$top.sv" \
        >"$work/$top.compile.log" 2>&1 || die "compile of $top failed, see $work/$top.compile.log"
    vvp -n "$work/$top.vvp" >"$work/$top.log" 2>&1 || die "$top stopped with an error, see $work/$top.log"
}

run_bench tb_rt_seq
run_bench tb_rt_seq_reset

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

failures=$(grep -E '^failures = [0-9]+$' "$work/tb_rt_seq.log" | tail -n 1)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$work/tb_rt_seq_reset.log" | tail -n 1)
[ -n "$failures" ] || die "tb_rt_seq printed no failures line, see $work/tb_rt_seq.log"
[ -n "$unknown" ] || die "tb_rt_seq_reset printed no unknown_outputs line, see $work/tb_rt_seq_reset.log"

echo "$failures"
echo "$unknown"
