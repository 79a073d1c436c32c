#!/usr/bin/env bash
# verilog_models: every cell model compiles in Icarus with and without power pins
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
command -v iverilog >/dev/null || { echo "FAIL: iverilog is not on PATH"; exit 1; }
status=0
count=0
for model in "$root"/cells/*.v; do
    for defines in "" "-DUSE_POWER_PINS"; do
        if iverilog -g2012 $defines -o /dev/null "$model"; then
            echo "ok: $(basename "$model") ${defines:-without power pins}"
        else
            echo "FAIL: $(basename "$model") ${defines:-without power pins}"
            status=1
        fi
        count=$((count + 1))
    done
done
[ "$count" -gt 0 ] || { echo "FAIL: no models in cells/"; exit 1; }
exit $status
