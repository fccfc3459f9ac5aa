#!/usr/bin/env bash
# TIE start-up from the wrong state (HI = 0, LO = VDD), schematic, 1.2 V
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
netlist=$(realpath -m "${TIE_NETLIST:-$root/spice/TIE.spice}")
work=${TIE_WORK:-$root/build/benches/tie_start}
[ -r "$netlist" ] || { echo "tie_start: no netlist $netlist" >&2; exit 1; }
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"

echo "corner temp hi_end_V lo_end_V settle_ns"
for corner in mos_tt mos_ss mos_ff; do
    for temp in -40 25 125; do
        cat > tie_start.sp <<DECK
TIE start-up from the wrong state
.lib cornerMOSlv.lib $corner
.include $netlist
.temp $temp
vdd vdd 0 1.2
vss vss 0 0
x1 hi lo vdd vss vdd TIE
.ic v(hi)=0 v(lo)=1.2
.tran 1n 2u uic
.control
set num_threads=1
run
meas tran hi_end find v(hi) at=2u
meas tran lo_end find v(lo) at=2u
meas tran settle when v(hi)=1.08 cross=1
.endc
.end
DECK
        if ! PDK=ihp-sg13g2 ngspice -b tie_start.sp > tie_start.out 2>&1 || grep -qi error tie_start.out; then
            echo "tie_start: ngspice failed at $corner $temp C, see $work/tie_start.out" >&2
            exit 1
        fi
        hi=$(awk '/^hi_end/ {print $3}' tie_start.out)
        lo=$(awk '/^lo_end/ {print $3}' tie_start.out)
        settle=$(awk '/^settle/ {print $3}' tie_start.out)
        if [ -z "$hi" ] || [ -z "$lo" ] || [ -z "$settle" ]; then
            echo "tie_start: no result at $corner $temp C, see $work/tie_start.out" >&2
            exit 1
        fi
        printf '%s %s %.3f %.3f %.1f\n' "$corner" "$temp" "$hi" "$lo" "$(awk "BEGIN {print $settle * 1e9}")"
    done
done
