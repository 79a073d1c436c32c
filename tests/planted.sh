#!/usr/bin/env bash
# planted: a deliberate test bug in a copy must make a test fail as named
#   planted.sh PATCH "EXPECTED TEXT" COMMAND ARGS...
# The command runs in a copy of tests/, tech/, cells/ and lib/ with the
# patch applied, and must fail as refuses.sh judges.
set -uo pipefail
patch_file=$(readlink -f "$1")
expected=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

# copy and plant
[ -f "$patch_file" ] || { echo "FAIL: no patch at $1"; exit 1; }
cp -r "$root/tests" "$root/tech" "$root/cells" "$root/lib" "$copy/" || { echo "FAIL: cannot copy the tests"; exit 1; }
if ! (cd "$copy" && patch -p1 --quiet --no-backup-if-mismatch <"$patch_file"); then
    echo "FAIL: $(basename "$patch_file") does not apply"
    exit 1
fi
echo "planted $(basename "$patch_file")"

# run the test on the copy
cd "$copy" && "$root/tests/refuses.sh" "$expected" "$@"
