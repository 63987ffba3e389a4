#!/usr/bin/env bash
# usage: ota_loop.sh OUTDIR [CORNER...]
# DECK picks another deck with the same corner header (default ota_loop.sp), BLOCK another ota (default ota).
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
spice="$(cd "$here/../../spice" && pwd)"
deck="$here/${DECK:-ota_loop.sp}"
block="${BLOCK:-ota}"
outdir="$1"
shift
corners=("$@")
if [ ${#corners[@]} -eq 0 ]; then
  corners=(tt ss ff sf fs)
fi

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
mkdir -p "$outdir"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$outdir/"

# corner table: process, passives, temperature, supply, VSREF, VCM
# VSREF and VCM sit at the ends of their ranges that stress the input pair and tail
declare -A table=(
  [tt]="tt typ 27 3.3 0.45 1.3"
  [ss]="ss wcs -40 3.0 0.8 1.5"
  [ff]="ff bcs 85 3.6 0.3 1.0"
  [sf]="sf bcs -40 3.0 0.8 1.5"
  [fs]="fs wcs 85 3.0 0.3 1.0"
  [ss_bcs]="ss bcs -40 3.0 0.8 1.5"
  [ff_wcs]="ff wcs 85 3.6 0.3 1.0"
  [ff_low]="ff bcs 85 3.0 0.3 1.0"
  [ff_cold]="ff bcs -40 3.0 0.8 1.5"
  [tt_bcs]="tt bcs 27 3.3 0.45 1.3"
  [tt_wcs]="tt wcs 27 3.3 0.45 1.3"
)

name="$(basename "$deck" .sp)"
failed=0
for corner in "${corners[@]}"; do
  if [ -z "${table[$corner]:-}" ]; then
    echo "no corner $corner in the table" >&2
    exit 2
  fi
  read -r process passive temp supply vsref vcm <<< "${table[$corner]}"
  sed -e "s/^\.lib cornerMOShv\.lib mos_.*/.lib cornerMOShv.lib mos_$process/" \
      -e "s/^\.lib cornerCAP\.lib cap_.*/.lib cornerCAP.lib cap_$passive/" \
      -e "s/^\.lib cornerRES\.lib res_.*/.lib cornerRES.lib res_$passive/" \
      -e "s/^\.temp .*/.temp $temp/" \
      -e "s/^\.param supply=.*/.param supply=$supply vsref=$vsref vcm=$vcm/" \
      -e "s#\.\./\.\./spice/ota\.spice#$spice/$block.spice#" \
      -e "s#\.\./\.\./spice/#$spice/#" \
      -e "s/^\(xota .*\) ota$/\1 $block/" \
      "$deck" > "$outdir/${name}_${block}_$corner.sp"
  if ! (cd "$outdir" && ngspice -b "${name}_${block}_$corner.sp" > "${name}_${block}_$corner.log" 2>&1); then
    echo "ngspice failed at $corner, see $outdir/${name}_${block}_$corner.log" >&2
    failed=1
  fi
  if [ -f "$outdir/loop_gain.txt" ]; then
    mv "$outdir/loop_gain.txt" "$outdir/loop_gain_${block}_$corner.txt"
  fi
  echo "block = $block, corner = $corner"
  if ! grep -E '^[a-z_]+ = ' "$outdir/${name}_${block}_$corner.log"; then
    echo "no results at $corner, see $outdir/${name}_${block}_$corner.log" >&2
    failed=1
  fi
done
exit "$failed"
