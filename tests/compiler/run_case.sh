#!/usr/bin/env bash
# run_case: compile one test cell and compare the outcome with the expected one
#   run_case.sh FOLSA CASE.sym [EXPECTED ERROR TEXT]
# With no expected text the cell must compile; with one, folsa must exit 1
# and print that text.
set -uo pipefail
folsa=$1
source=$2
expected=${3:-}
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

echo "compile ${source}"
"$folsa" gen --rules "$root/tech/sky130A.rules" --template "$root/tech/row7t.template" --out "$out" "$source" \
    >"$out/stdout" 2>"$out/stderr"
status=$?
cat "$out/stdout" "$out/stderr"

if [ -z "$expected" ]; then
    if [ "$status" -ne 0 ]; then
        echo "FAIL: expected the cell to compile, exit ${status}"
        exit 1
    fi
    echo "PASS: compiled"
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
