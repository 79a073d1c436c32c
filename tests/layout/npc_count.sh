#!/usr/bin/env bash
# npc_count: a test cell compiles to the expected number of NPC rectangles
#   npc_count.sh FOLSA CASE.sym COUNT
set -uo pipefail
folsa=$1
source=$2
expected=$3
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

"$folsa" gen --rules "$root/tech/sky130A.rules" --template "$root/tech/row7t.template" --out "$work" "$source" || exit 1
cell=$(basename "$source" .sym)
count=$(grep -c '^rect 95 20 ' "$work/dump/$cell.txt")
echo "${cell}: ${count} NPC rectangles, expected ${expected}"
[ "$count" -eq "$expected" ]
