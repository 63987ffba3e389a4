#!/usr/bin/env bash
set -uo pipefail

cell=${1:?usage: layout/check.sh CELL [REFERENCE]}
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
work=$root/build/layout
reference=$(realpath -m "${2:-$here/$cell.spice}")

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
kit=$PDK_ROOT/ihp-sg13g2/libs.tech
drc_script=$kit/klayout/tech/drc/run_drc.py
magicrc=$kit/magic/ihp-sg13g2.magicrc
netgen_setup=$kit/netgen/ihp-sg13g2_setup.tcl

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

# tools and kit files
for tool in "$PYTHON_EXE" klayout magic netgen timeout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$here/$cell.py" "$here/rules.py" "$reference" "$drc_script" "$magicrc" "$netgen_setup"; do
    [[ -f $file ]] || fail "missing $file"
done
"$PYTHON_EXE" -c "import gdstk" 2>/dev/null || fail "gdstk is not installed for $PYTHON_EXE"

mkdir -p "$work" && cd "$work" || fail "cannot enter $work"
rm -rf "drc_main_$cell" "drc_full_$cell" "drc_antenna_$cell" "$cell.gds" "$cell.ext" "$cell.ext.spice" "$cell.lvs.spice" "lvs_$cell.out" ./*"_$cell.log"

# layout
"$PYTHON_EXE" "$here/$cell.py" "$work/$cell.gds" >"layout_$cell.log" 2>&1 \
    || fail "layout script, see $work/layout_$cell.log"
[[ -s $cell.gds ]] || fail "no $cell.gds written"

# drc, one thread, no density for a lone cell
count_items() {
    "$PYTHON_EXE" - "$1" <<'EOF'
import sys
import xml.etree.ElementTree as tree
print(sum(1 for _ in tree.parse(sys.argv[1]).getroot().iter("item")))
EOF
}

run_drc() {
    local run_dir=$1_$cell
    shift
    timeout 1800 "$PYTHON_EXE" "$drc_script" --path="$work/$cell.gds" --topcell="$cell" \
        --run_dir="$work/$run_dir" --mp=1 --density_thr=1 --no_density "$@" >"$run_dir.log" 2>&1
    local report
    report=$(ls "$run_dir"/*.lyrdb 2>/dev/null | head -n 1)
    [[ -n $report ]] || fail "klayout drc wrote no report, see $work/$run_dir.log"
    count_items "$report" || fail "cannot read $report"
}

main_errors=$(run_drc drc_main --disable_extra_rules) || exit 1
full_errors=$(run_drc drc_full) || exit 1
echo "drc errors: $main_errors (main rule set), $full_errors (with extra rules)"
antenna_errors=$(run_drc drc_antenna --antenna_only) || exit 1
echo "antenna errors: $antenna_errors"

# the project's own latch-up and wide-metal measures
"$PYTHON_EXE" "$here/rules.py" "$cell.gds" "$cell"
rules_status=$?

# extraction, capacitance only
cat >"extract_$cell.tcl" <<EOF
gds readonly true
gds read $cell.gds
load $cell
select top cell
extract all
ext2spice lvs
ext2spice -o $cell.ext.spice
quit -noprompt
EOF
timeout 900 magic -dnull -noconsole -rcfile "$magicrc" "extract_$cell.tcl" >"magic_$cell.log" 2>&1 </dev/null \
    || fail "magic, see $work/magic_$cell.log"
[[ -s $cell.ext.spice ]] || fail "magic wrote no netlist, see $work/magic_$cell.log"
devices=$(grep -c -E '^[XxMm]' "$cell.ext.spice")
echo "extracted devices: $devices"
[[ $devices -gt 0 ]] || fail "no device in $cell.ext.spice"

# lvs, without the dummies, whose drain, gate and source share one net
"$PYTHON_EXE" - "$cell.ext.spice" "$cell.lvs.spice" <<'EOF' || fail "cannot filter $cell.ext.spice"
import sys
lines = open(sys.argv[1]).read().splitlines()
kept = [line for line in lines if not (line[:1] in "Xx" and len(set(line.split()[1:4])) == 1)]
open(sys.argv[2], "w").write("\n".join(kept) + "\n")
print(f"shorted dummies left out: {len(lines) - len(kept)}")
EOF
timeout 900 netgen -batch lvs "$cell.lvs.spice $cell" "$reference $cell" "$netgen_setup" "lvs_$cell.out" \
    >"netgen_$cell.log" 2>&1 </dev/null || fail "netgen, see $work/netgen_$cell.log"
[[ -s lvs_$cell.out ]] || fail "netgen wrote no report"
verdict=$(grep -m 1 'Final result' "lvs_$cell.out")
echo "lvs: ${verdict:-no verdict}"

# netgen still says "match uniquely" when only the sizes differ
status=0
if [[ $verdict != *"Circuits match uniquely"* ]] || grep -q 'Property errors were found' "lvs_$cell.out"; then
    grep -q 'Property errors were found' "lvs_$cell.out" && echo "lvs: property errors, see $work/lvs_$cell.out"
    status=1
fi
[[ $main_errors == 0 && $full_errors == 0 && $antenna_errors == 0 && $rules_status == 0 ]] || status=1
exit $status
