#!/usr/bin/env bash
# Block or stage testbench run at one corner
set -euo pipefail

block=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
runs=${BLOCK_RUNS:-$root/build/blocks}
run=$(realpath -m "$runs")/$block/$corner

# Pick corner settings
case $corner in
  tt)      mos=mos_tt cap=cap_typ res=res_typ vdd=1.2  temp=27 ;;
  ss_cold) mos=mos_ss cap=cap_wcs res=res_wcs vdd=1.14 temp=0 ;;
  ss_hot)  mos=mos_ss cap=cap_wcs res=res_wcs vdd=1.14 temp=85 ;;
  ff_hot)  mos=mos_ff cap=cap_bcs res=res_bcs vdd=1.26 temp=85 ;;
  ff_hot_low) mos=mos_ff cap=cap_bcs res=res_bcs vdd=1.14 temp=85 ;;
  ss_cold_bcs) mos=mos_ss cap=cap_bcs res=res_wcs vdd=1.14 temp=0 ;;
  ff_hot_wcs) mos=mos_ff cap=cap_wcs res=res_bcs vdd=1.26 temp=85 ;;
  sf_cold) mos=mos_sf cap=cap_typ res=res_typ vdd=1.14 temp=0 ;;
  fs_cold) mos=mos_fs cap=cap_typ res=res_typ vdd=1.14 temp=0 ;;
  *) echo "run_block: unknown corner $corner" >&2; exit 2 ;;
esac

# Find the deck
# A stage bench leaves models and leaf cells to signoff, so they are added here.
if [ -f "$root/benches/blocks/$block.sp" ]; then
  deck=$root/benches/blocks/$block.sp
  header=/dev/null
elif [ -f "$root/benches/$block.sp" ]; then
  deck=$root/benches/$block.sp
  header=$(mktemp)
  trap 'rm -f "$header"' EXIT
  {
    echo ".lib cornerMOSlv.lib mos_tt"
    echo ".lib cornerCAP.lib cap_typ"
    echo ".lib cornerRES.lib res_typ"
    echo ".temp 27"
    echo ".options reltol=1e-4"
    for cell in ota cmfb bias sampling clockgen subadc; do echo ".include $root/spice/$cell.spice"; done
  } > "$header"
else
  echo "run_block: no deck for $block" >&2
  exit 2
fi

# Prepare run folder
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
{ head -n 1 "$deck"; cat "$header"; tail -n +2 "$deck"; } |
sed -e "s|\$ROOT|$root|g" -e "s|\.\./spice/|$root/spice/|g" \
    -e "s/\bmos_tt\b/$mos/g" -e "s/\bcap_typ\b/$cap/g" -e "s/\bres_typ\b/$res/g" \
    -e "s/^\.param vdd *= *[0-9.]*/.param vdd=$vdd/" \
    -e "s/^\.temp .*/.temp $temp/" > "$run/deck.sp"

# Run ngspice
echo "run_block: $block at $corner in $run"
cd "$run"
PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; echo "run_block: ngspice failed" >&2; exit 1; }
if grep -qi "^error\|fatal\|timestep too small\|singular matrix" run.log; then
  grep -i "^error\|fatal\|timestep too small\|singular matrix" run.log | head
  echo "run_block: simulation errors" >&2
  exit 1
fi
grep -E "^[A-Za-z_0-9]+ *= *[-+0-9.eE]+" run.log || { echo "run_block: no figures printed" >&2; exit 1; }
