#!/usr/bin/env bash
# functions_check: Liberty functions become the expected Verilog assignments
#   functions_check.sh FOLSA CELL.lib EXPECTED
set -uo pipefail
folsa=$1
liberty=$2
expected=$3
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

"$folsa" verilog --lib "$liberty" --out "$out" || { echo "FAIL: folsa verilog refused $liberty"; exit 1; }
grep -h '^    assign ' "$out"/*.v >"$out/assignments"
if diff "$expected" "$out/assignments"; then
    sed 's/^ */ok: /' "$out/assignments"
    echo "PASS: $(wc -l <"$expected") functions written as expected"
else
    echo "FAIL: the assignments differ from $expected"
    exit 1
fi
