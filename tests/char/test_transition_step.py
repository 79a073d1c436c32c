#!/usr/bin/env python3
# Self-test of transition_step.py

import os
import stat
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "..", "benches", "transition_step.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))

import transition_step as bench  # noqa: E402
from selftest import run_cases  # noqa: E402

VDD, TEMP = 1.8, 25.0
KEY = "A:X:4:0"

CIRCUIT = """* folsa_buf_2 at tt_025C_1v80, written by folsa char
.lib "models.lib" tt
.include "folsa_buf_2.spice"
.temp 25
.param vdd=1.8 ramp=1e-10 t1=5e-11 t2=1e-9 load=1e-15
Vvpwr VPWR 0 {vdd}
Xcell A VGND VGND VPWR VPWR X folsa_buf_2
.control
set num_threads=1
"""


def point(key, ramp, load, tran="tran 2e-11 1.77e-09 0 2e-11"):
    return (f"echo folsa point {key}\nalterparam ramp={ramp}\nalterparam t2=9.1e-10\nalterparam load={load}\n"
            f"reset\n{tran}\nmeas tran slew1 trig v(X) val=0.36 td=5e-11 rise=1 targ v(X) val=1.44 td=5e-11 rise=1\n"
            f"echo folsa value {key}:slew1 $&slew1\n")


LEAKAGE = "echo folsa point leakage:0\nalterparam base_A=0\nop\necho folsa value leakage:0:power $&power\n"
WANTED = point(KEY, "5e-10", "1e-15")
NEIGHBOUR = point("A:X:4:1", "5e-10", "3e-15")


def deck(*points, circuit=CIRCUIT):
    return circuit + "".join(points) + "echo folsa done\n.endc\n.end\n"


def take(text):
    return bench.trial_deck(text, VDD, TEMP, "header.spice", "cells.spice")


# the characteriser's trial

def picks_point(*points):
    def check(folder):
        key, step, maximum, body, control = take(deck(*points))
        if key != KEY or step != 2e-11 or maximum != 2e-11:
            return False, f"took {key} at {step} s"
        if any(line.startswith((".lib", ".temp")) or "folsa_buf_2.spice" in line for line in body):
            return False, "kept the deck's models, temperature or netlist"
        if ".param ramp=1e-10 t1=5e-11 t2=1e-9 load=1e-15" not in body:
            return False, "lost the deck's parameters other than vdd"
        return True, f"took {key} at {step * 1e12:g} ps"
    return check


def tenth_step(folder):
    key, step, maximum, body, control = take(deck(WANTED))
    text = bench.with_step(body, control, 0.1)
    if "tran 2e-12 1.77e-09 0 2e-12" not in text.splitlines():
        return False, "the tran line is not at a tenth of the step"
    return True, "tran 2e-12 1.77e-09 0 2e-12"


def fails_on(text):
    def check(folder):
        take(text)
        return True
    return check


# ngspice output

def reads(text):
    def check(folder):
        value = bench.read_transition(text, KEY)
        return True, f"read {value:g} s"
    return check


# tolerance

def share_case(written_ps, reference_ps, expected):
    def check(folder):
        share = bench.error_share(written_ps * 1e-3, reference_ps * 1e-3)
        return abs(share - expected) < 1e-9, f"{written_ps} ps against {reference_ps} ps gives {share:.4f}"
    return check


# the written value

def liberty(folder, slews="0.01, 0.3, 1.2", loads="0.001, 0.003", entry="0.03326", table="rise_transition"):
    path = os.path.join(folder, "folsa_buf_2.lib")
    rows = ", ".join(f'"{entry if row == 1 else "9.9"}, 9.9"' for row in range(3))
    with open(path, "w") as out:
        out.write(f"""library (test) {{
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template (delay_3x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  cell (folsa_buf_2) {{
    pin (X) {{
      direction : output;
      timing () {{
        related_pin : "A";
        timing_type : "combinational";
        {table} (delay_3x2) {{
          index_1 ("{slews}");
          index_2 ("{loads}");
          values ({rows});
        }}
      }}
    }}
  }}
}}
""")
    return path


def written_case(**changes):
    def check(folder):
        value = bench.written_transition(liberty(folder, **changes))
        if abs(value - 0.03326) > 1e-9:
            return False, f"read {value} ns"
        return True, f"read {value} ns"
    return check


def missing_liberty(folder):
    bench.written_transition(os.path.join(folder, "none.lib"))
    return True


# the whole bench with a stand-in ngspice

FAKE_NGSPICE = """#!/bin/sh
# prints slew1 by the deck's time step
if grep -q '^tran 2e-11 ' "$1"; then value=3.326e-11; else value=2.669e-11; fi
echo "folsa value A:X:4:0:slew1 $value"
"""


def whole_bench(written, expected_line, ngspice=FAKE_NGSPICE, with_deck=True):
    def check(folder):
        tools = os.path.join(folder, "tools")
        os.makedirs(tools)
        fake = os.path.join(tools, "ngspice")
        with open(fake, "w") as out:
            out.write(ngspice)
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IEXEC)
        source = os.path.join(folder, "deck.sp")
        if with_deck:
            with open(source, "w") as out:
                out.write(deck(NEIGHBOUR, WANTED, LEAKAGE))
        environment = dict(os.environ, PATH=tools + os.pathsep + os.environ["PATH"], SIGNOFF_HEADER="header.spice",
                           SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt_025C_1v80",
                           SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25")
        result = subprocess.run([sys.executable, BENCH, "--lib", liberty(folder, entry=written), "--deck", source],
                                env=environment, capture_output=True, text=True)
        output = result.stdout + result.stderr
        last = output.strip().splitlines()[-1] if output.strip() else ""
        if result.returncode != 0:
            return False, last
        return last == expected_line, last
    return check


def run(folder, check):
    try:
        got = check(folder)
    except (bench.CheckError, bench.BenchFailure) as failure:
        print(f"    {failure}")
        return False, str(failure)
    if isinstance(got, tuple):
        print(f"    {got[1]}")
    return got


def main():
    cases = [
        ("the point after its neighbour", True, (picks_point(NEIGHBOUR, WANTED, LEAKAGE),)),
        ("the point before its neighbour", True, (picks_point(LEAKAGE, WANTED, NEIGHBOUR),)),
        ("a tenth of the step", True, (tenth_step,)),
        ("no point at 0.3 ns and 1 fF", False, (fails_on(deck(NEIGHBOUR)),), "0 points"),
        ("the point twice", False, (fails_on(deck(WANTED, WANTED)),), "2 points"),
        ("a point without a tran line", False, (fails_on(deck(point(KEY, "5e-10", "1e-15", tran=""))),),
         "no tran line"),
        ("a garbled step", False, (fails_on(deck(point(KEY, "5e-10", "1e-15", tran="tran 2e-1l 1e-9 0 2e-11"))),),
         "'2e-1l' is not a number"),
        ("a deck at another vdd", False, (fails_on(deck(WANTED, circuit=CIRCUIT.replace("vdd=1.8", "vdd=1.6"))),),
         "vdd 1.6 V"),
        ("a deck at another temperature", False, (fails_on(deck(WANTED, circuit=CIRCUIT.replace(".temp 25",
                                                                                               ".temp 100"))),),
         "runs at 100 C"),
        ("a deck without .control", False, (fails_on(CIRCUIT.replace(".control\n", "") + WANTED + ".end\n"),),
         "no .control"),
        ("clean ngspice output", True, (reads(f"folsa value {KEY}:slew1 2.669E-11\n"),)),
        ("a failed measurement", False, (reads(f"slew1 failed!\nfolsa value {KEY}:slew1\n"),), "ngspice reported"),
        ("no value line", False, (reads("folsa value A:X:4:1:slew1 2.669E-11\n"),), "no single value"),
        ("a garbled value", False, (reads(f"folsa value {KEY}:slew1 2.669E-1l\n"),), "is not a number"),
        ("32.0 ps against 30 ps is at 2 ps", True, (share_case(32.0, 30.0, 1.0),)),
        ("32.1 ps against 30 ps is past 2 ps", True, (share_case(32.1, 30.0, 1.05),)),
        ("27.9 ps against 30 ps is past 2 ps", True, (share_case(27.9, 30.0, 1.05),)),
        ("52.6 ps against 50 ps is past 5 %", True, (share_case(52.6, 50.0, 1.04),)),
        ("47.4 ps against 50 ps is past 5 %", True, (share_case(47.4, 50.0, 1.04),)),
        ("the entry at 0.3 ns and 0.001 pF", True, (written_case(),)),
        ("a Liberty without 0.001 pF", False, (written_case(loads="0.0015, 0.003"),), "no total_output_net_capacitance"),
        ("a Liberty without rise_transition", False, (written_case(table="fall_transition"),), "no rise_transition"),
        ("a garbled entry", False, (written_case(entry="0.0332b"),), "is not a number"),
        ("a missing Liberty", False, (missing_liberty,), "is missing"),
        ("the bench on a coarse Liberty", True, (whole_bench("0.03326", "rise_transition_error = 3.2850"),)),
        ("the bench on a fine Liberty", True, (whole_bench("0.02677", "rise_transition_error = 0.0400"),)),
        ("the bench without the deck", False, (whole_bench("0.02677", "", with_deck=False),), "make char writes it"),
        ("ngspice that stops", False, (whole_bench("0.02677", "", ngspice="#!/bin/sh\nexit 3\n"),),
         "stopped with code 3"),
    ]
    run_cases("test_transition_step", cases, run)


if __name__ == "__main__":
    main()
