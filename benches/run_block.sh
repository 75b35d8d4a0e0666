#!/bin/sh
# Runs a designer deck benches/BLOCK.sp at one corner: benches/run_block.sh BLOCK CORNER [NAME=VALUE ...]
# CORNER: tt ss_hot ff_cold ss_cold ff_hot (the last two are the crossings). Each NAME=VALUE becomes a
# .param in stimulus.spice (the divider deck takes fin, amp and vcm, the output buffer's amp and vcm). Every
# spice/CELL.spice is copied beside the deck, so a deck can include a neighbouring block by name
# (.include bias.spice). Output in build/bench/BLOCK-CORNER[-VALUES].
set -eu
cd "$(dirname "$0")/.."
block=${1:?usage: benches/run_block.sh BLOCK CORNER [NAME=VALUE ...]}
corner=${2:-tt}
[ $# -ge 2 ] && shift 2 || shift $#
deck=benches/$block.sp
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
    tt)      mos=tt; rc=typ; vdd=1.2;  temp=27 ;;
    ss_hot)  mos=ss; rc=wcs; vdd=1.14; temp=125 ;;
    ff_cold) mos=ff; rc=bcs; vdd=1.26; temp=-40 ;;
    ss_cold) mos=ss; rc=wcs; vdd=1.14; temp=-40 ;;
    ff_hot)  mos=ff; rc=bcs; vdd=1.14; temp=125 ;;
    *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

run=build/bench/$block-$corner
for setting in "$@"; do run=$run-${setting#*=}; done
mkdir -p "$run"

# same header as the sign-off's nominal runs
cat > "$run/header.spice" <<HEADER
* $corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$rc
.lib $models/cornerCAP.lib cap_$rc
.lib $models/cornerHBT.lib hbt_$rc
.lib $models/cornerDIO.lib dio_$mos
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HEADER
cp spice/*.spice "$run/"
cp "spice/$block.spice" "$run/cells.spice"
: > "$run/stimulus.spice"
for setting in "$@"; do echo ".param $setting" >> "$run/stimulus.spice"; done

osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
cat > "$run/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $osdi/mosvar.osdi
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
INIT
cp "$deck" "$run/"
cd "$run"
ngspice -b "$block.sp" > "$block.log" 2>&1 || { cat "$block.log" >&2; echo "ngspice failed at $corner" >&2; exit 1; }
grep -E '^[a-z_0-9]+ += ' "$block.log" || { echo "no measurement in $run/$block.log" >&2; exit 1; }
if grep -qi "error\|failed" "$block.log"; then
    grep -i "error\|failed" "$block.log" | sort -u >&2
    echo "a measurement failed at $corner: the figures above are not valid" >&2
    exit 1
fi
