#!/usr/bin/env bash
# tap_ties: Magic's extraction of a tap cell joins VPB to VPWR and VNB to VGND
#   tap_ties.sh CELL.gds
# Stands in until signoff's routed check judges the ties in a block.
set -uo pipefail
gds=$(readlink -f "$1")
cell=$(basename "$gds" .gds)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
[ -f "$gds" ] || { echo "FAIL: no GDS at $1"; exit 1; }
command -v magic >/dev/null || { echo "FAIL: magic is not on PATH"; exit 1; }

cat > "$work/extract.tcl" <<TCL
if {[catch {
    gds read $gds
    load $cell
    extract all
    ext2spice lvs
    ext2spice
} message]} {
    puts "extract failed: \$message"
    quit -noprompt
}
quit -noprompt
TCL
echo "extract ${cell}"
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract.tcl \
    </dev/null >magic.log 2>&1)
if grep -q "extract failed" "$work/magic.log" || [ ! -s "$work/$cell.spice" ]; then
    echo "FAIL: Magic did not extract ${cell}"
    cat "$work/magic.log"
    exit 1
fi

status=0
for pair in "VPWR VPB" "VNB VGND"; do
    set -- $pair
    if grep -q "Ports \"$1\" and \"$2\" are electrically shorted" "$work/magic.log"; then
        echo "ok: $1 and $2 are one net"
    else
        echo "FAIL: $1 and $2 are not joined"
        status=1
    fi
done
exit $status
