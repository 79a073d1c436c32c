#!/usr/bin/env bash
# test_regen_check: the regeneration check passes a steady generator and
# fails an unsteady one, a missing one and one that writes nothing
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# stand-in generators: folsa gen's arguments, views written under --out
cat > "$work/steady" <<'SH'
#!/usr/bin/env bash
out=$7; mkdir -p "$out/gds"; echo same > "$out/gds/a.gds"
SH
cat > "$work/unsteady" <<'SH'
#!/usr/bin/env bash
out=$7; mkdir -p "$out/gds"; date +%s%N > "$out/gds/a.gds"
SH
cat > "$work/silent" <<'SH'
#!/usr/bin/env bash
out=$7; mkdir -p "$out"
SH
chmod +x "$work/steady" "$work/unsteady" "$work/silent"

expect() {
    local want=$1 generator=$2
    if "$here/regen_check.sh" "$generator" template cell.sym >"$work/log" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$want" ]; then
        passed=$((passed + 1)); echo "ok: $(basename "$generator") -> ${got}"
    else
        failed=$((failed + 1)); echo "WRONG: $(basename "$generator") -> ${got}, expected ${want}"; cat "$work/log"
    fi
}
expect pass "$work/steady"
expect fail "$work/unsteady"
expect fail "$work/silent"
expect fail "$work/missing"
echo "test_regen_check: ${passed} passed, ${failed} failed"
[ "$failed" -eq 0 ]
