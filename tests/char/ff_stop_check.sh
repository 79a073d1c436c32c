#!/usr/bin/env bash
# ff_stop_check: folsa char stops a flip-flop on a planted fault in its first run
set -uo pipefail
folsa=$1
mutation=$2
expected=$3
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/char_stop/ff_$mutation
rm -rf "$work"
mkdir -p "$work"

# run the characterisation, the fault planted by the wrapper
echo "mutation ${mutation}: folsa_dfbbp_tg_1 at tt_025C_1v80"
FOLSA_MUTATION=$mutation "$folsa" char --corners "$root/tests/cases/char/corners" \
    --tables "$root/tech/char.tables" --cells "$root/cells" --extracted "$root/build/extracted" \
    --lef "$root/build/lef" --out "$work/lib" --work "$work/run" --jobs 1 \
    --ngspice "$root/tests/char/mutating_ngspice.sh" folsa_dfbbp_tg_1 > "$work/char.out" 2>&1
status=$?
cat "$work/char.out"

# check the outcome
[ $status -ne 0 ] || { echo "FAIL: folsa char went on after the ${mutation} mutation"; exit 1; }
[ ! -e "$work/lib/tt_025C_1v80/folsa_dfbbp_tg_1.lib" ] || { echo "FAIL: a Liberty was written"; exit 1; }
[ ! -e "$work/run/tt_025C_1v80/folsa_dfbbp_tg_1/tables/deck.sp" ] || { echo "FAIL: the table run was started"; exit 1; }
grep -qF -- "$expected" "$work/char.out" || { echo "FAIL: the message does not name '$expected'"; exit 1; }
echo "ok: stopped, naming '$expected'"
