#!/usr/bin/env bash
# stop_check: folsa char stops on damaged ngspice output and names the point
set -uo pipefail
folsa=$1
mutation=$2
expected=$3
cell=${4:-folsa_inv_1}
tables=${5:-tests/cases/char/tables}
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/char_stop/$mutation
rm -rf "$work"
mkdir -p "$work"

echo "mutation ${mutation}: ${cell} at tt_025C_1v80 with ${tables}"
FOLSA_MUTATION=$mutation "$folsa" char --corners "$root/tests/cases/char/corners" \
    --tables "$root/$tables" --cells "$root/cells" --extracted "$root/build/extracted" \
    --lef "$root/build/lef" --out "$work/lib" --work "$work/run" --jobs 1 \
    --ngspice "$root/tests/char/mutating_ngspice.sh" "$cell" > "$work/char.out" 2>&1
status=$?
cat "$work/char.out"

# check the outcome
if [ "$mutation" = none ]; then
    [ $status -eq 0 ] || { echo "FAIL: the undamaged run failed"; exit 1; }
    [ -s "$work/lib/tt_025C_1v80/$cell.lib" ] || { echo "FAIL: no Liberty written"; exit 1; }
    echo "ok: undamaged output gives a Liberty"
    exit 0
fi
[ $status -ne 0 ] || { echo "FAIL: folsa char went on after the ${mutation} mutation"; exit 1; }
[ ! -e "$work/lib/tt_025C_1v80/$cell.lib" ] || { echo "FAIL: a Liberty was written"; exit 1; }

# a flip-flop stopped in its first run never starts the second
[ ! -e "$work/run/tt_025C_1v80/$cell/tables/deck.sp" ] || { echo "FAIL: the table run was started"; exit 1; }
grep -qF -- "$expected" "$work/char.out" || { echo "FAIL: the message does not name '$expected'"; exit 1; }
echo "ok: stopped, naming '$expected'"
