#!/usr/bin/env bash
# Block testbench run at one corner
set -euo pipefail

block=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/blocks/$block.sp
run=$root/build/blocks/$block/$corner

# Pick corner settings
case $corner in
  tt)      mos=mos_tt cap=cap_typ vdd=1.2  temp=27 ;;
  ss_cold) mos=mos_ss cap=cap_wcs vdd=1.14 temp=0 ;;
  ss_hot)  mos=mos_ss cap=cap_wcs vdd=1.14 temp=85 ;;
  ff_hot)  mos=mos_ff cap=cap_bcs vdd=1.26 temp=85 ;;
  ff_hot_low) mos=mos_ff cap=cap_bcs vdd=1.14 temp=85 ;;
  ss_cold_bcs) mos=mos_ss cap=cap_bcs vdd=1.14 temp=0 ;;
  ff_hot_wcs) mos=mos_ff cap=cap_wcs vdd=1.26 temp=85 ;;
  *) echo "run_block: unknown corner $corner" >&2; exit 2 ;;
esac
[ -f "$deck" ] || { echo "run_block: no deck $deck" >&2; exit 2; }

# Prepare run folder
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
sed -e "s|\$ROOT|$root|g" \
    -e "s/\bmos_tt\b/$mos/g" -e "s/\bcap_typ\b/$cap/g" \
    -e "s/^\.param vdd *= *[0-9.]*/.param vdd=$vdd/" \
    -e "s/^\.temp .*/.temp $temp/" \
    "$deck" > "$run/deck.sp"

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
