#!/usr/bin/env bash
# regen_check: two builds of every cell's views must be byte-identical
#   regen_check.sh FOLSA TEMPLATE CELL.sym...
set -uo pipefail
folsa=$1
template=$2
shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for run in first second; do
    echo "build ${run}: $*"
    "$folsa" gen --rules "$root/tech/sky130A.rules" --template "$template" --out "$work/$run" "$@" >/dev/null || exit 1
done

count=0
status=0
while IFS= read -r file; do
    name=${file#"$work/first/"}
    if ! cmp -s "$file" "$work/second/$name"; then
        echo "FAIL: ${name} differs between builds"
        status=1
    fi
    count=$((count + 1))
done < <(find "$work/first" -type f | sort)
if [ "$count" -eq 0 ] || [ "$(find "$work/second" -type f | wc -l)" -ne "$count" ]; then
    echo "FAIL: the builds wrote different file sets"
    exit 1
fi
[ "$status" -eq 0 ] && echo "PASS: ${count} files identical"
exit $status
