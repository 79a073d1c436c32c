#!/usr/bin/env bash
# refuses.sh self-test
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
passed=0
failed=0

# case NAME WANT(pass|fail) REASON SCRIPT
case_of() {
    local name=$1 want=$2 reason=$3 script=$4 log status
    log=$("$here/refuses.sh" "FAIL: VNB and VGND are not joined" sh -c "$script" 2>&1)
    status=$?
    if { [ "$want" = pass ] && [ "$status" -eq 0 ]; } ||
        { [ "$want" = fail ] && [ "$status" -ne 0 ] && echo "$log" | grep -qF -- "$reason"; }; then
        echo "ok: $name"
        passed=$((passed + 1))
    else
        echo "WRONG: $name: exit $status"
        failed=$((failed + 1))
    fi
}

case_of "the refusal with its message" pass "" "echo 'FAIL: VNB and VGND are not joined'; exit 1"
case_of "the message with exit 0" fail "passes its planted case" "echo 'FAIL: VNB and VGND are not joined'; exit 0"
case_of "another failure" fail "does not say" "echo 'FAIL: magic is not on PATH'; exit 1"
case_of "a crash" fail "does not say" "echo 'Traceback (most recent call last):' >&2; exit 1"

echo "test_refuses: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
