#!/usr/bin/env bash
# refuses: a check must fail on its planted case, and say why
#   refuses.sh "EXPECTED TEXT" COMMAND ARGS...
set -uo pipefail
expected=$1
shift
out=$(mktemp)
trap 'rm -f "$out"' EXIT

# run the check
echo "$*"
"$@" >"$out" 2>&1
status=$?
cat "$out"

# judge the exit and the message
if [ "$status" -eq 0 ]; then
    echo "FAIL: the check passes its planted case"
    exit 1
fi
if ! grep -qF -- "$expected" "$out"; then
    echo "FAIL: the check fails with exit $status, but does not say '$expected'"
    exit 1
fi
echo "PASS: refused with '$expected'"
