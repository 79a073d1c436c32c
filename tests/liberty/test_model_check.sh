#!/usr/bin/env bash
# model_check self-test
#   test_model_check.sh FOLSA FLIP_FLOP.lib
set -uo pipefail
folsa=$1
liberty=$2
here=$(cd "$(dirname "$0")" && pwd)
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

# plant a fault in every model that folsa verilog writes
cat >"$out/folsa" <<WRAPPER
#!/bin/sh
"$folsa" "\$@" || exit 1
for last; do :; done
sed -i -e "\$PLANT" "\$last"/*.v
WRAPPER
chmod +x "$out/folsa"

passed=0
failed=0
check() {
    local name=$1 plant=$2 reason=$3
    PLANT=$plant "$here/model_check.sh" "$out/folsa" "$liberty" >"$out/log" 2>&1
    local status=$?
    if [ -z "$reason" ] && [ "$status" -eq 0 ]; then
        echo "ok: $name"
        passed=$((passed + 1))
    elif [ -n "$reason" ] && [ "$status" -ne 0 ] && grep -qF -- "$reason" "$out/log"; then
        echo "ok: $name"
        passed=$((passed + 1))
    else
        echo "WRONG: $name: exit $status, expected ${reason:-success}"
        grep -E '^(FAIL|PASS)' "$out/log" | head -5
        failed=$((failed + 1))
    fi
}

check "the model as written" "" ""
check "each state follows the last asserting edge alone" \
    "s/posedge preset_alone/posedge preset/; s/else if (preset_alone)/else if (preset)/" \
    "release RESET_B first: RESET_B = 1 gives Q = 0, Q_N = 0, the table 1, 0"
check "Q_N high under set" "s/if (preset) IQ_N <= 1'b0;/if (preset) IQ_N <= 1'b1;/" \
    "set: SET_B = 0 gives Q = 1, Q_N = 1, the table 1, 0"
check "reset that does not reach Q" "s/if (clear) IQ <= 1'b0;/if (1'b0) IQ <= 1'b0;/" \
    "reset: RESET_B = 0 gives Q = x, Q_N = 1, the table 0, 1"
check "the clock taken under reset" \
    "s/if (clear) IQ <= 1'b0;/if (clear \& ~CLK) IQ <= 1'b0;/; s/else if (~clear \& ~preset) IQ <= next_state;/else if (~preset) IQ <= next_state;/" \
    "clock ignored under reset: CLK = 1 gives Q = 1"
check "a path from the falling clock" "s/(posedge CLK => (Q : D))/(negedge CLK => (Q : D))/" \
    "negedge CLK -> Q is never timed by the bench"
check "a sequential cell without a bench" "s/\bD\b/DATA/g" "there is no behaviour bench for its ports"

echo "test_model_check: ${passed} passed, ${failed} failed"
[ "$failed" -eq 0 ]
