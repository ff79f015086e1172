#!/usr/bin/env bash
# ==============================================================================
# synth_seq.sh  rt_seq to sg13g2_stdcell netlist and SPICE
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

die() {
    echo "synth_seq: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
for tool in yosys python3; do
    command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done

stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells=$stdcell/spice/sg13g2_stdcell.spice
out=build/seq
ports="clk rst_n sel0 sel1 obs_en force_en ch_on0 ch_on1 ch_on2 ch_on3 buf_en force_on vddl vss"

[ -f "$liberty" ] || die "missing $liberty"
[ -f "$cells" ] || die "missing $cells"
mkdir -p "$out"

# yosys-abc hangs without a terminal type or with a long temporary path
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# The outputs come straight from sg13g2_dfrbpq_1 flops. Into 30 fF their
# Liberty transition is about 0.13 ns typical and 0.2 ns slow, so no output
# buffers are added.
cat >"$out/rt_seq.ys" <<EOF
read_liberty -lib $liberty
read_slang rtl/rt_seq.sv
hierarchy -check -top rt_seq
synth -top rt_seq -flatten

# No cell with three or four devices in series: at -40 C and vddl 1.32 V an
# inner node of such a stack, kicked below vss when two of its inputs fall
# together, left 1.68 V across the top device. Two-high stacks keep it under 1.65 V.
dfflibmap -liberty $liberty
abc -liberty $liberty \
    -dont_use 'sg13g2_nand3*' -dont_use 'sg13g2_nand4*' -dont_use 'sg13g2_nor3*' -dont_use 'sg13g2_nor4*' \
    -dont_use 'sg13g2_and3*' -dont_use 'sg13g2_and4*' -dont_use 'sg13g2_or3*' -dont_use 'sg13g2_or4*' \
    -dont_use 'sg13g2_a221oi*' -dont_use 'sg13g2_mux4*'
opt_clean

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
select -assert-none t:\$*
select -assert-none t:sg13g2_dl*
tee -o $out/rt_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/rt_seq.v
select rt_seq
write_json -selected -noscopeinfo $out/rt_seq.json
EOF

timeout 600 yosys -q -l "$out/rt_seq.yosys.log" -s "$out/rt_seq.ys" </dev/null \
    || die "yosys failed, see $out/rt_seq.yosys.log"

# ------------------------------------------------------------------------------
# SPICE view
# ------------------------------------------------------------------------------

python3 scripts/seq_to_spice.py "$out/rt_seq.json" -o "$out/rt_seq.sp" \
    --cells "$cells" --vdd vddl --vss vss --ports "$ports" \
    || die "conversion to SPICE failed"

echo "cells = $(grep -c '^X' "$out/rt_seq.sp")"
echo "area_um2 = $(awk '/Chip area for module/ {print $NF}' "$out/rt_seq.stat")"
