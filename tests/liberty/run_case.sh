#!/usr/bin/env bash
# run_case: run folsa merge or folsa verilog on test Liberty files and compare the outcome
#   run_case.sh FOLSA merge|verilog "EXPECTED ERROR TEXT" FILE.lib...
# With an empty text the command must succeed; with one, folsa must exit 1
# and print that text.
set -uo pipefail
folsa=$1
command=$2
expected=$3
shift 3
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

# run the command into a scratch folder
echo "folsa ${command} $*"
if [ "$command" = merge ]; then
    "$folsa" merge --out "$out/merged.lib" "$@" >"$out/stdout" 2>"$out/stderr"
else
    "$folsa" verilog --lib "$@" --out "$out/verilog" >"$out/stdout" 2>"$out/stderr"
fi
status=$?
cat "$out/stdout" "$out/stderr"

# judge the exit and the message
if [ -z "$expected" ]; then
    if [ "$status" -ne 0 ]; then
        echo "FAIL: expected folsa ${command} to succeed, exit ${status}"
        exit 1
    fi
    echo "PASS: folsa ${command} succeeded"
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
