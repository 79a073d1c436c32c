#!/usr/bin/env bash
# merge_check: the merged library reads in OpenSTA and Yosys without a warning
#   merge_check.sh FOLSA CELL.lib...
set -uo pipefail
folsa=$1
shift
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
for tool in sta yosys; do
    command -v "$tool" >/dev/null || { echo "FAIL: $tool is not on PATH"; exit 1; }
done

# merge the per-cell files
merged="$out/merged.lib"
"$folsa" merge --out "$merged" "$@" || { echo "FAIL: folsa merge refused the files"; exit 1; }
cells=$(grep -c '^    cell (' "$@" | awk -F: '{ total += $NF } END { print total }')
echo "merged ${cells} cells from $# files"
status=0

# OpenSTA: read it, count the cells, list each cell's arcs
cat >"$out/read.tcl" <<TCL
read_liberty $merged
puts "sta cells: [llength [get_lib_cells */*]]"
foreach cell [get_lib_cells */*] { report_lib_cell [get_full_name \$cell] }
TCL
sta -no_init -no_splash -exit "$out/read.tcl" >"$out/sta.log" 2>&1
sta_status=$?
sed 's/^/  sta: /' "$out/sta.log"
if [ "$sta_status" -ne 0 ] || grep -qiE 'warning|error' "$out/sta.log"; then
    echo "FAIL: OpenSTA did not read the merged library cleanly"
    status=1
elif ! grep -qx "sta cells: ${cells}" "$out/sta.log"; then
    echo "FAIL: OpenSTA did not find ${cells} cells"
    status=1
else
    echo "ok: OpenSTA read ${cells} cells with no warning"
fi

# Yosys: read it as a cell library
yosys -p "read_liberty -lib $merged" >"$out/yosys.log" 2>&1
yosys_status=$?
grep -iE 'warning|error|imported' "$out/yosys.log" | sed 's/^/  yosys: /'
if [ "$yosys_status" -ne 0 ] || grep -qiE 'warning|error' "$out/yosys.log"; then
    echo "FAIL: Yosys did not read the merged library cleanly"
    status=1
elif ! grep -q "Imported ${cells} cell types" "$out/yosys.log"; then
    echo "FAIL: Yosys did not import ${cells} cells"
    status=1
else
    echo "ok: Yosys imported ${cells} cells with no warning"
fi

[ "$status" -eq 0 ] && echo "PASS: the merged library reads in OpenSTA and Yosys"
exit $status
