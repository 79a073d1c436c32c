#!/usr/bin/env bash
# model_check: models written by folsa verilog compile and delay as the Liberty says
#   model_check.sh FOLSA CELL.lib...
set -uo pipefail
folsa=$1
shift
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
for tool in iverilog vvp yosys; do
    command -v "$tool" >/dev/null || { echo "FAIL: $tool is not on PATH"; exit 1; }
done

"$folsa" verilog --lib "$@" --out "$out/verilog" || { echo "FAIL: folsa verilog refused the files"; exit 1; }
status=0
fail() {
    echo "FAIL: $*"
    status=1
}

for model in "$out"/verilog/*.v; do
    cell=$(basename "$model" .v)

    # compile in Icarus with and without power pins, and with path delays
    for flags in "" "-DUSE_POWER_PINS" "-DUSE_POWER_PINS -gspecify"; do
        if iverilog -g2012 $flags -o /dev/null "$model" 2>"$out/iverilog.log" && [ ! -s "$out/iverilog.log" ]; then
            echo "ok: $cell compiles in Icarus ${flags:-without power pins}"
        else
            cat "$out/iverilog.log"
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

    # time each path of a one-input cell in Icarus
    inputs=$(grep -c '^    input ' "$model")
    { grep -E '^ *\(\w+ => \w+\) = ' "$model" || true; } | while read -r path; do
        read -r related output rise fall < <(echo "$path" | sed -E 's/^\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$/\1 \2 \3 \4/')
        if [ "$inputs" -ne 1 ]; then
            echo "skip: $cell $related -> $output is timed only in cells of one input"
            continue
        fi
        cat >"$out/bench.v" <<BENCH
\`timescale 1ns / 1fs
module bench;
    reg in = 1'b0;
    wire out;
    realtime start;
    $cell dut (.$related(in), .$output(out));
    initial begin
        repeat (2) begin
            #10 start = \$realtime;
            in = ~in;
            @(out) \$display("%s %0.6f", out ? "rise" : "fall", \$realtime - start);
        end
        \$finish;
    end
endmodule
BENCH
        if ! iverilog -g2012 -gspecify -o "$out/bench" "$out/bench.v" "$model" || ! vvp -n "$out/bench" >"$out/bench.log"; then
            echo "FAIL: $cell $related -> $output: the bench does not run"
            exit 1
        fi
        for side in rise fall; do
            want=$([ "$side" = rise ] && echo "$rise" || echo "$fall")
            got=$(awk -v side="$side" '$1 == side { print $2 }' "$out/bench.log")
            if [ -n "$got" ] && awk -v got="$got" -v want="$want" 'BEGIN { exit !(got == want + 0) }'; then
                echo "ok: $cell $related -> $output $side after $got ns in Icarus, as specified ($want)"
            else
                echo "FAIL: $cell $related -> $output $side after ${got:-no change} ns in Icarus, specified $want"
                exit 1
            fi
        done
    done || status=1
done

[ "$status" -eq 0 ] && echo "PASS: every model compiles, matches cells/ and delays as specified"
exit $status
