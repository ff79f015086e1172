#!/usr/bin/env bash
# ==============================================================================
# crossed.sh  block benches at the crossed corners, outside CI
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

out=build/crossed
jobs=${JOBS:-4}
mkdir -p "$out/runs"

# ------------------------------------------------------------------------------
# Configuration: the sign-off one with the crossed corners added
# ------------------------------------------------------------------------------

# name      process  vddh  temp  vddl  passives
corners="
sf_cold_lo  sf  3.0  -40  1.08  -
sf_cold_hi  sf  3.6  -40  1.32  -
sf_hot_lo   sf  3.0  125  1.08  -
sf_hot_hi   sf  3.6  125  1.32  -
fs_cold_lo  fs  3.0  -40  1.08  -
fs_cold_hi  fs  3.6  -40  1.32  -
fs_hot_lo   fs  3.0  125  1.08  -
fs_hot_hi   fs  3.6  125  1.32  -
ss_bcs_cold ss  3.0  -40  1.08  bcs
ss_bcs_hot  ss  3.0  125  1.08  bcs
ff_wcs_cold ff  3.6  -40  1.32  wcs
ff_wcs_hot  ff  3.6  125  1.32  wcs
"

config=$out/reintap.toml
cp signoff/reintap.toml "$config"
echo "$corners" | while read -r name process vdd temp vddl passives; do
    [ -n "$name" ] || continue
    {
        echo
        echo "[[corner]]"
        echo "name    = \"$name\""
        echo "process = \"$process\""
        echo "vdd     = $vdd"
        echo "temp    = $temp"
        if [ "$passives" != "-" ]; then
            echo "res     = \"$passives\""
            echo "cap     = \"$passives\""
            echo "hbt     = \"$passives\""
        fi
        echo "params  = {vddl = $vddl}"
    } >>"$config"
done
signoff validate "$config" >/dev/null

# ------------------------------------------------------------------------------
# Runs: each block's shortest bench once at each crossed corner
# ------------------------------------------------------------------------------

# bench     pins       blocks it judges (the leak row is at 125 C whatever the corner)
benches="
lshift    vdd        rt_ls
leak      vdd        rt_channel
vmid      vdd        rt_vmid,rt_bias
loop      -          rt_buffer
ac        -          rt_buffer,rt_pad
offstate  vdd        rt_channel,rt_core
force     -          rt_pad
"

list=$out/runs.txt
: >"$list"
echo "$corners" | while read -r name process vdd temp vddl passives; do
    [ -n "$name" ] || continue
    echo "$benches" | while read -r bench pins blocks; do
        [ -n "$bench" ] || continue
        # xargs joins a line that ends in a blank to the next one
        case "$pins" in
            vdd) echo "$bench $name --at vdd=$vdd" >>"$list" ;;
            *)   echo "$bench $name" >>"$list" ;;
        esac
    done
done

run_one() {
    bench=$1 corner=$2
    shift 2
    log=build/crossed/runs/$bench.$corner.log
    signoff sim build/crossed/reintap.toml "$bench" --corner "$corner" "$@" \
        --out "build/crossed/runs/$bench.$corner" >"$log" 2>&1 || echo "exit $?" >>"$log"
}
export -f run_one
xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _ <"$list"

# ------------------------------------------------------------------------------
# Summary: every row line each run printed
# ------------------------------------------------------------------------------

summary=$out/summary.txt
: >"$summary"
while read -r bench corner _; do
    log=$out/runs/$bench.$corner.log
    if grep -q '^row ' "$log"; then
        grep '^row \|^exit ' "$log" | sed "s/^/$bench $corner: /" >>"$summary"
    else
        echo "$bench $corner: no row printed, see $log" >>"$summary"
    fi
done <"$list"
grep -c 'missed\|not measured\|no row\|exit' "$summary" | sed 's/^/rows missed or not run: /'
echo "summary in $summary"
