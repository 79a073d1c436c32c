#!/usr/bin/env bash
# expect: run one command and compare its outcome with the expected one
#   expect.sh "EXPECTED ERROR TEXT" COMMAND ARGS...
# With an empty text the command must succeed; with one, it must exit 1 and
# print that text.
set -uo pipefail
expected=$1
shift
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

# run the command
echo "$*"
"$@" >"$out/stdout" 2>"$out/stderr"
status=$?
cat "$out/stdout" "$out/stderr"

# judge the exit and the message
if [ -z "$expected" ]; then
    if [ "$status" -ne 0 ]; then
        echo "FAIL: expected success, exit ${status}"
        exit 1
    fi
    echo "PASS: succeeded"
    exit 0
fi
if [ "$status" -ne 1 ]; then
    echo "FAIL: expected exit 1 with '${expected}', got exit ${status}"
    exit 1
fi
if ! grep -qF -- "$expected" "$out/stderr"; then
    echo "FAIL: the error does not say '${expected}'"
    exit 1
fi
echo "PASS: refused with '${expected}'"
