#!/usr/bin/env bash
# model_check: models written by folsa verilog compile, switch and delay as the Liberty says
#   model_check.sh FOLSA CELL.lib...
set -uo pipefail
folsa=$1
shift
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
for tool in iverilog vvp yosys python3; do
    command -v "$tool" >/dev/null || { echo "FAIL: $tool is not on PATH"; exit 1; }
done

"$folsa" verilog --lib "$@" --out "$out/verilog" || { echo "FAIL: folsa verilog refused the files"; exit 1; }

# the cells with an ff group, which go through the behaviour bench
sequential=$(LIBERTY_TESTS="$root/tests/liberty" python3 - "$@" <<'PYTHON'
import os
import sys
sys.path.insert(0, os.environ["LIBERTY_TESTS"])
from liberty_read import read_liberty
for path in sys.argv[1:]:
    for cell in read_liberty(path).children("cell"):
        if cell.children("ff"):
            print(cell.name())
PYTHON
) || { echo "FAIL: the Liberty files cannot be read for their flip-flops"; exit 1; }
status=0
fail() {
    echo "FAIL: $*"
    status=1
}

# flip_flop MODEL CELL: the behaviour table of the D flip-flop with
# active-low set and reset, then the delay of each path in Icarus
flip_flop() {
    local model=$1 cell=$2 port ports
    ports=$(grep -E '^    (input|output) ' "$model" | awk '{ print $3 }' | tr -d ',' | tr '\n' ' ')
    if [ "$ports" != "CLK D RESET_B SET_B Q Q_N " ]; then
        echo "FAIL: $cell is sequential, and there is no behaviour bench for its ports $ports"
        return 1
    fi
    cat >"$out/flip_flop.v" <<BENCH
\`timescale 1ns / 1fs
module bench;
    reg CLK = 1'b0, D = 1'b0, RESET_B = 1'b1, SET_B = 1'b1;
    wire Q, Q_N;
    realtime start = 0;
    reg [8*16-1:0] cause = "";
    integer failures = 0;
    $cell dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .SET_B(SET_B), .Q(Q), .Q_N(Q_N));

    // report each output change with the input edge that caused it
    always @(Q) \$display("change Q %s %0s %0.6f", Q === 1'b1 ? "rise" : Q === 1'b0 ? "fall" : "x", cause, \$realtime - start);
    always @(Q_N) \$display("change Q_N %s %0s %0.6f", Q_N === 1'b1 ? "rise" : Q_N === 1'b0 ? "fall" : "x", cause, \$realtime - start);

    // drive one input, wait for the outputs to settle and compare them
    task step(input [8*8-1:0] pin, input value, input want_q, input want_q_n, input [8*48-1:0] name);
        begin
            start = \$realtime;
            cause = {value === 1'b1 ? "posedge " : value === 1'b0 ? "negedge " : "x ", pin};
            case (pin)
                "CLK": CLK = value;
                "D": D = value;
                "RESET_B": RESET_B = value;
                "SET_B": SET_B = value;
            endcase
            #5;
            if (Q !== want_q || Q_N !== want_q_n) begin
                \$display("FAIL: %0s: %0s = %b gives Q = %b, Q_N = %b, the table %b, %b", name, pin, value, Q, Q_N,
                         want_q, want_q_n);
                failures = failures + 1;
            end else begin
                \$display("ok: %0s: %0s = %b gives Q = %b, Q_N = %b", name, pin, value, Q, Q_N);
            end
            #5;
        end
    endtask

    initial begin
        #5;
        if (Q !== 1'bx || Q_N !== 1'bx) begin
            \$display("FAIL: before any set, reset or clock Q = %b, Q_N = %b, not x", Q, Q_N);
            failures = failures + 1;
        end else begin
            \$display("ok: before any set, reset or clock Q and Q_N are x");
        end
        #5;
        step("RESET_B", 1'b0, 1'b0, 1'b1, "reset");
        step("D", 1'b1, 1'b0, 1'b1, "D high under reset");
        step("CLK", 1'b1, 1'b0, 1'b1, "clock ignored under reset");
        step("CLK", 1'b0, 1'b0, 1'b1, "clock falls under reset");
        step("RESET_B", 1'b1, 1'b0, 1'b1, "release reset");
        step("CLK", 1'b1, 1'b1, 1'b0, "clock in D = 1");
        step("CLK", 1'b0, 1'b1, 1'b0, "falling clock holds");
        step("D", 1'b0, 1'b1, 1'b0, "D falls between edges");
        step("CLK", 1'b1, 1'b0, 1'b1, "clock in D = 0");
        step("CLK", 1'b0, 1'b0, 1'b1, "falling clock holds");
        step("SET_B", 1'b0, 1'b1, 1'b0, "set");
        step("CLK", 1'b1, 1'b1, 1'b0, "clock ignored under set");
        step("CLK", 1'b0, 1'b1, 1'b0, "clock falls under set");
        step("SET_B", 1'b1, 1'b1, 1'b0, "release set");
        step("CLK", 1'b1, 1'b0, 1'b1, "clock in D = 0 after set");
        step("CLK", 1'b0, 1'b0, 1'b1, "falling clock holds");
        step("SET_B", 1'b0, 1'b1, 1'b0, "set");
        step("RESET_B", 1'b0, 1'b0, 1'b0, "reset under set, both low");
        step("D", 1'b1, 1'b0, 1'b0, "D high with both low");
        step("CLK", 1'b1, 1'b0, 1'b0, "clock ignored with both low");
        step("CLK", 1'b0, 1'b0, 1'b0, "clock falls with both low");
        step("SET_B", 1'b1, 1'b0, 1'b1, "release SET_B first");
        step("RESET_B", 1'b1, 1'b0, 1'b1, "then release RESET_B");
        step("RESET_B", 1'b0, 1'b0, 1'b1, "reset");
        step("SET_B", 1'b0, 1'b0, 1'b0, "set under reset, both low");
        step("RESET_B", 1'b1, 1'b1, 1'b0, "release RESET_B first");
        step("SET_B", 1'b1, 1'b1, 1'b0, "then release SET_B");
        step("D", 1'b0, 1'b1, 1'b0, "D low after release");
        step("CLK", 1'b1, 1'b0, 1'b1, "clock in D = 0 after release");
        step("CLK", 1'b0, 1'b0, 1'b1, "falling clock holds");
        step("D", 1'b1, 1'b0, 1'b1, "D high");
        step("CLK", 1'b1, 1'b1, 1'b0, "clock in D = 1");
        step("CLK", 1'b0, 1'b1, 1'b0, "falling clock holds");
        step("D", 1'bx, 1'b1, 1'b0, "D unknown between edges");
        step("CLK", 1'b1, 1'bx, 1'bx, "clock in an unknown D");
        step("CLK", 1'b0, 1'bx, 1'bx, "falling clock holds");
        step("D", 1'b1, 1'bx, 1'bx, "D high");
        step("RESET_B", 1'b0, 1'b0, 1'b1, "reset clears the unknown");
        step("RESET_B", 1'b1, 1'b0, 1'b1, "release reset");
        step("CLK", 1'b1, 1'b1, 1'b0, "clock in D = 1");
        step("RESET_B", 1'bx, 1'bx, 1'bx, "RESET_B unknown with Q = 1");
        step("SET_B", 1'b0, 1'bx, 1'b0, "set with RESET_B unknown");
        step("RESET_B", 1'b1, 1'b1, 1'b0, "RESET_B known again under set");
        step("SET_B", 1'b1, 1'b1, 1'b0, "release set");
        \$display("failures %0d", failures);
        \$finish;
    end
endmodule
BENCH

    # the behaviour, in zero delay and with the path delays
    local flags result=0
    for flags in "" "-gspecify"; do
        if ! iverilog -g2012 $flags -o "$out/flip_flop" "$out/flip_flop.v" "$model" 2>"$out/flip_flop.log" ||
            ! vvp -n "$out/flip_flop" >"$out/flip_flop${flags}.out"; then
            grep -v 'Timing checks are not supported' "$out/flip_flop.log"
            echo "FAIL: $cell: the behaviour bench does not run ${flags:+with $flags}"
            return 1
        fi
        grep -E '^(ok|FAIL): ' "$out/flip_flop${flags}.out" | sed "s/^\(ok\|FAIL\): /\1: $cell ${flags:+($flags) }/"
        if ! grep -qx 'failures 0' "$out/flip_flop${flags}.out"; then
            echo "FAIL: $cell does not follow the behaviour table ${flags:+with $flags}"
            result=1
        fi
    done

    # each change after exactly the delay of its path
    sed -nE 's/^ *\((posedge|negedge) (\w+) => \((\w+) : [^()]+\)\) = \(([^,]+), ([^)]+)\);$/\1 \2 \3 rise \4\n\1 \2 \3 fall \5/p;
             s/^ *\((posedge|negedge) (\w+) => \((\w+) : [^()]+\)\) = ([^;(]+);$/\1 \2 \3 rise \4\n\1 \2 \3 fall \4/p' \
        "$model" >"$out/paths"
    awk -v cell="$cell" '
        FNR == NR { want[$1 " " $2 " " $3 " " $4] = $5; path[$1 " " $2 " " $3] = 1; next }
        $1 != "change" || $3 == "x" || $4 == "x" { next }
        {
            key = $4 " " $5 " " $2 " " $3
            if (!(key in want)) {
                printf "  note: %s %s %ss %s ns after %s %s, which has no path in the Liberty\n", cell, $2, $3, $6, $4, $5
                next
            }
            timed[$4 " " $5 " " $2] = 1
            if ($6 == want[key] + 0) {
                printf "ok: %s %s %s -> %s %s after %s ns, as specified\n", cell, $4, $5, $2, $3, $6
            } else {
                printf "FAIL: %s %s %s -> %s %s after %s ns, specified %s\n", cell, $4, $5, $2, $3, $6, want[key]
                failed = 1
            }
        }
        END {
            for (key in path)
                if (!(key in timed)) {
                    split(key, part, " ")
                    printf "FAIL: %s %s %s -> %s is never timed by the bench\n", cell, part[1], part[2], part[3]
                    failed = 1
                }
            exit failed
        }' "$out/paths" "$out/flip_flop-gspecify.out" || result=1
    [ -s "$out/paths" ] || { echo "FAIL: $cell has no clock, set or reset path"; result=1; }
    return $result
}

for model in "$out"/verilog/*.v; do
    cell=$(basename "$model" .v)

    # compile in Icarus with and without power pins, and with path delays;
    # Icarus warns that it skips each timing check, which is let through on
    # the lines of timing checks only
    for flags in "" "-DUSE_POWER_PINS" "-DUSE_POWER_PINS -gspecify"; do
        iverilog -g2012 $flags -o /dev/null "$model" 2>"$out/iverilog.log"
        compiled=$?
        skipped=0
        : >"$out/iverilog.other"
        while IFS= read -r line; do
            number=$(echo "$line" | sed -nE "s|^$model:([0-9]+): warning: Timing checks are not supported\. *$|\1|p")
            if [ -n "$number" ] && sed -n "${number}p" "$model" | grep -qE '^ *\$(setuphold|recrem|width)\('; then
                skipped=$((skipped + 1))
            else
                echo "$line" >>"$out/iverilog.other"
            fi
        done <"$out/iverilog.log"
        if [ "$compiled" -eq 0 ] && [ ! -s "$out/iverilog.other" ]; then
            echo "ok: $cell compiles in Icarus ${flags:-without power pins}"
            [ "$skipped" -gt 0 ] && echo "  note: Icarus skips the $skipped timing checks of $cell"
        else
            cat "$out/iverilog.other"
            fail "$cell does not compile cleanly in Icarus ${flags:-without power pins}"
        fi
    done

    # read in Yosys; with -specify it turns each real delay into a string, and says so
    for flags in "" "-specify"; do
        if yosys -p "read_verilog $flags $model" >"$out/yosys.log" 2>&1 &&
            ! grep -i 'warning' "$out/yosys.log" | grep -v 'Replacing floating point parameter .* with string' |
                grep -qv '^Warnings: '; then
            echo "ok: $cell reads in Yosys ${flags:-without -specify}"
        else
            grep -iE 'warning|error' "$out/yosys.log"
            fail "$cell does not read cleanly in Yosys ${flags:-without -specify}"
        fi
    done
    if grep -qi warning "$out/yosys.log" && grep -q 'specify' "$model"; then
        echo "  note: Yosys -specify keeps $cell's delays as strings"
    fi

    # run a flip-flop through its behaviour table, with and without delays
    if echo "$sequential" | grep -qx "$cell"; then
        flip_flop "$model" "$cell" || status=1
        continue
    fi

    # time every path in every side state that lets it through
    python3 "$root/tests/liberty/path_check.py" "$model" "$@" || status=1
done

[ "$status" -eq 0 ] && echo "PASS: every model compiles, follows its Liberty function and delays as specified"
exit $status
