#!/bin/sh
# Usage: benches/run_divider.sh CORNER [FIN_HZ] [AMP_V], from the project root.
# CORNER is tt, ss_hot, ff_cold, ss_cold (ss, 1.14 V, -40 C) or ff_hot (ff, 1.14 V, 125 C).
# DIVIDER_NETLIST and DIVIDER_WORK override the netlist and the work folder (build/divider).
set -e
: "${PDK_ROOT:?PDK_ROOT is not set}"
corner=${1:?usage: run_divider.sh CORNER [FIN_HZ] [AMP_V]}
fin=${2:-5e9}
amp=${3:-0.8}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

case $corner in
  tt)      mos=tt; pas=typ; temp=27;  vdd=1.2 ;;
  ss_hot)  mos=ss; pas=wcs; temp=125; vdd=1.14 ;;
  ff_cold) mos=ff; pas=bcs; temp=-40; vdd=1.26 ;;
  ss_cold) mos=ss; pas=wcs; temp=-40; vdd=1.14 ;;
  ff_hot)  mos=ff; pas=bcs; temp=125; vdd=1.14 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

work=${DIVIDER_WORK:-build/divider}/$corner-$fin-$amp
mkdir -p "$work"
cp benches/divider.sp "$work/"
cp "${DIVIDER_NETLIST:-spice/divider.spice}" "$work/netlist.spice"
cat > "$work/header.spice" <<END
* $corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$pas
.lib $models/cornerCAP.lib cap_$pas
.lib $models/cornerHBT.lib hbt_$pas
.lib $models/cornerDIO.lib dio_$mos
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
END
echo ".param fin=$fin amp=$amp" > "$work/stimulus.spice"
cat > "$work/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $osdi/mosvar.osdi
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
END
cd "$work"
ngspice -b divider.sp > divider.log 2>&1 || { tail -5 divider.log >&2; echo "divider bench failed at $corner" >&2; exit 1; }
grep -E "^(p64min|p64max|p32min|p32max|duty32|duty64|pmw|cinp_ff|cinn_ff) " divider.log
