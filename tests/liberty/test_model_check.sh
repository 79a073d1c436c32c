#!/usr/bin/env bash
# model_check self-test
#   test_model_check.sh FOLSA
set -uo pipefail
folsa=$1
here=$(cd "$(dirname "$0")" && pwd)
cases=$(cd "$here/../cases/liberty" && pwd) || { echo "FAIL: there is no tests/cases/liberty beside $here"; exit 1; }
flip_flop=$cases/folsa_dfbbp_tg_1.lib
inverter=$cases/folsa_inv_1.lib
timed_logic=$cases/logic_timed.lib
functions=$cases/functions.lib
for liberty in "$flip_flop" "$inverter" "$timed_logic" "$functions"; do
    [ -f "$liberty" ] || { echo "FAIL: $liberty is missing"; exit 1; }
done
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
    local name=$1 liberty=$2 plant=$3 reason=$4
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

# flip-flop
check "the flip-flop as written" "$flip_flop" "" ""
check "each state follows the last asserting edge alone" "$flip_flop" \
    "s/posedge preset_alone/posedge preset/; s/else if (preset_alone)/else if (preset)/" \
    "release RESET_B first: RESET_B = 1 gives Q = 0, Q_N = 0, the table 1, 0"
check "Q_N high under set" "$flip_flop" "s/if (preset) IQ_N <= 1'b0;/if (preset) IQ_N <= 1'b1;/" \
    "set: SET_B = 0 gives Q = 1, Q_N = 1, the table 1, 0"
check "reset that does not reach Q" "$flip_flop" "s/if (clear) IQ <= 1'b0;/if (1'b0) IQ <= 1'b0;/" \
    "reset: RESET_B = 0 gives Q = x, Q_N = 1, the table 0, 1"
check "the clock taken under reset" "$flip_flop" \
    "s/if (clear) IQ <= 1'b0;/if (clear \& ~CLK) IQ <= 1'b0;/; s/else if (~clear \& ~preset) IQ <= next_state;/else if (~preset) IQ <= next_state;/" \
    "clock ignored under reset: CLK = 1 gives Q = 1"
check "a path from the falling clock" "$flip_flop" "s/(posedge CLK => (Q : D))/(negedge CLK => (Q : D))/" \
    "negedge CLK -> Q is never timed by the bench"
check "a sequential cell without a bench" "$flip_flop" "s/\bD\b/DATA/g" "there is no behaviour bench for its ports"

# inverter
check "the inverter as written" "$inverter" "" ""
check "an inverter that buffers" "$inverter" "s/assign Y = ~A;/assign Y = A;/" \
    "folsa_inv_1 A rise -> Y goes to 1, the function Y = !A gives 0"

# cells of two and three inputs
check "the multi-input cells as written" "$timed_logic" "" ""
check "rise and fall delays of B swapped" "$timed_logic" \
    "s/(B => Y) = (\([^,]*\), \([^)]*\));/(B => Y) = (\2, \1);/" \
    "folsa_case_nand2 B rise with A = 1 -> Y fall after 0.132100 ns, the Liberty cell_fall gives 0.1001"
check "a nand written as an and" "$timed_logic" "s/assign Y = ~(A \& B);/assign Y = A \& B;/" \
    "folsa_case_nand2 B rise with A = 1 -> Y goes to 1, the function Y = !(A&B) gives 0"
check "the mux select inverted" "$timed_logic" \
    "s/assign X = (A0 \& ~S) | (A1 \& S);/assign X = (A0 \& S) | (A1 \& ~S);/" \
    "folsa_case_mux2 S rise with A0 = 0, A1 = 1 -> X goes to 0, the function X = (A0&!S)|(A1&S) gives 1"
check "a nand that ignores B" "$timed_logic" "s/assign Y = ~(A \& B);/assign Y = ~A;/" \
    "folsa_case_nand2 B -> Y is never timed"
check "a nor that switches where it must hold" "$timed_logic" "s/assign Y = ~(A | B);/assign Y = ~(A ^ B);/" \
    "folsa_case_nor2 B rise with A = 1 -> Y changes to 1, the function Y = !(A|B) holds it at 0"
check "a mux path left out" "$timed_logic" "/(S => X)/d" \
    "folsa_case_mux2 arc S -> X of the Liberty has no path in the model"

# mixed operators without arcs
check "the mixed functions as written" "$functions" "" ""
check "a function bound as Verilog binds it" "$functions" "s/assign X = (A ^ B) \& C;/assign X = A ^ B \& C;/" \
    "folsa_logic_1 B rise with A = 1, C = 0 -> X goes to 1, the function X = A ^ B & C gives 0"

echo "test_model_check: ${passed} passed, ${failed} failed"
[ "$failed" -eq 0 ]
