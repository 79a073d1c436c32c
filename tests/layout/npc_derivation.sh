#!/usr/bin/env bash
# npc_derivation: the compiler's NPC equals what Magic derives from the poly
# contacts alone, so the .mag copies lose their NPC hint before the XOR
#   npc_derivation.sh FOLSA CASE.sym...
set -uo pipefail
folsa=$1
shift
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

"$folsa" gen --rules "$root/tech/sky130A.rules" --template "$root/tech/row7t.template" --out "$work" "$@" || exit 1
mkdir -p "$work/bare"
cells=()
for source in "$@"; do
    cell=$(basename "$source" .sym)
    if ! grep -q '^string MASKHINTS_NPC ' "$work/mag/$cell.mag"; then
        echo "FAIL: ${cell} has no NPC to compare"
        exit 1
    fi
    grep -v '^string MASKHINTS_NPC ' "$work/mag/$cell.mag" > "$work/bare/$cell.mag"
    cells+=("$cell")
done
echo "XOR without NPC hints: ${cells[*]}"
"${PYTHON_EXE:-python3}" "$root/tests/layout/xor_check.py" "${cells[@]}" --gds-dir "$work/gds" --mag-dir "$work/bare" --work "$work/xor"
