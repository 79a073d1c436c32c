#!/usr/bin/env bash
# planted.sh self-test
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
patch_file=$here/planted/widened_rule_no_rule_check.patch
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
passed=0
failed=0

# case NAME WANT(pass|fail) REASON PATCH EXPECTED COMMAND...
case_of() {
    local name=$1 want=$2 reason=$3
    shift 3
    "$here/planted.sh" "$@" >"$out/log" 2>&1
    local status=$?
    if { [ "$want" = pass ] && [ "$status" -eq 0 ]; } ||
        { [ "$want" = fail ] && [ "$status" -ne 0 ] && grep -qF -- "$reason" "$out/log"; }; then
        echo "ok: $name"
        passed=$((passed + 1))
    else
        echo "WRONG: $name: exit $status"
        tail -3 "$out/log"
        failed=$((failed + 1))
    fi
}

# a patched copy whose deleted lines are looked for
case_of "the copy holds the planted bug" pass "" \
    "$patch_file" "check deleted" \
    sh -c 'grep -q "is not in {args.rules}" tests/layout/widened_rule.py || { echo "check deleted"; exit 1; }'
case_of "the copy of lib/ holds the planted bug" pass "" \
    "$here/planted/block_falling_edge.patch" "falling_edge planted" \
    sh -c 'grep -q "falling_edge" lib/tt_025C_1v80/folsa_dfbbp_tg_1.lib && { echo "falling_edge planted"; exit 1; }'
case_of "a test that still passes" fail "passes its planted case" \
    "$patch_file" "" true
case_of "a failure without the expected text" fail "does not say 'no such text'" \
    "$patch_file" "no such text" false
case_of "a patch that does not apply" fail "does not apply" \
    "$here/planted.sh" "" false
case_of "a missing patch" fail "no patch at" \
    "$out/none.patch" "" false

echo "test_planted: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
