#!/usr/bin/env python3
# Output transition against the time step

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "liberty"))

from constraint_pushout import (NUMBER, TOLERANCE_FLOOR_NS, TOLERANCE_SHARE, BenchFailure, entry_at,  # noqa: E402
                                environment, fail, find_cell, timing_table)
from liberty_read import CheckError, read_liberty, units  # noqa: E402

CELL = "folsa_buf_2"
INPUT, OUTPUT = "A", "X"
SLEW_NS = 0.3
LOAD_PF = 0.001
STEP_SHARE = 0.1

ERROR_LINE = re.compile(r"Error|error:|ERROR|failed|Timestep too small")


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise BenchFailure(f"{what}: '{text}' is not a number")
    return float(text)


# take the characteriser's trial

def deck_parameters(line):
    return dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)


def circuit_lines(lines, vdd, temp):
    """The deck's circuit without its models and temperature, which the signoff header gives."""
    kept = []
    for line in lines:
        if line.startswith(".lib ") or line.startswith(".include "):
            continue
        if line.startswith(".temp "):
            if not math.isclose(number(line.split()[1], ".temp"), temp, abs_tol=1e-9):
                raise BenchFailure(f"the deck runs at {line.split()[1]} C, the corner at {temp:g} C")
            continue
        parameters = deck_parameters(line) if line.startswith(".param ") else {}
        if "vdd" in parameters:
            written = number(parameters["vdd"], ".param vdd")
            if not math.isclose(written, vdd, abs_tol=1e-9):
                raise BenchFailure(f"the deck runs at vdd {written:g} V, the corner at {vdd:g} V")
            line = " ".join(word for word in line.split() if not word.startswith("vdd="))
        kept.append(line)
    return kept


def point_lines(lines, ramp_s, load_f):
    """The control lines of the arc's one table point with this input ramp and load."""
    blocks, block = [], None
    for line in lines:
        if line.startswith(f"echo folsa point {INPUT}:{OUTPUT}:"):
            block = [line]
            blocks.append(block)
        elif line.startswith("echo folsa point ") or line == "echo folsa done":
            block = None
        elif block is not None:
            block.append(line)
    found = []
    for block in blocks:
        settings = dict(line.split()[1].split("=", 1) for line in block if line.startswith("alterparam "))
        if "ramp" not in settings or "load" not in settings:
            raise BenchFailure(f"point {block[0].split()[3]} sets no ramp or load")
        ramp = number(settings["ramp"], "alterparam ramp")
        load = number(settings["load"], "alterparam load")
        if math.isclose(ramp, ramp_s, rel_tol=1e-4) and math.isclose(load, load_f, rel_tol=1e-4):
            found.append(block)
    if len(found) != 1:
        raise BenchFailure(f"the deck holds {len(found)} points with a {ramp_s:g} s ramp and {load_f:g} F, not one")
    return found[0]


def trial_deck(text, vdd, temp, header, netlist):
    """The characteriser's trial of the point, as its own deck, and its time step."""
    lines = text.splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise BenchFailure("the deck has no .control block")
    start, end = lines.index(".control"), lines.index(".endc")
    circuit = circuit_lines(lines[1:start], vdd, temp)
    control = point_lines(lines[start + 1:end], SLEW_NS * 1e-9 / 0.6, LOAD_PF * 1e-12)
    trans = [line for line in control if line.startswith("tran ")]
    if len(trans) != 1 or len(trans[0].split()) != 5:
        raise BenchFailure("the point has no tran line of the form 'tran STEP STOP 0 MAXSTEP'")
    words = trans[0].split()
    step, maximum = number(words[1], "tran step"), number(words[4], "tran maximum step")
    key = control[0].split()[3]
    body = [f'.include "{header}"', f'.include "{netlist}"'] + circuit + [".control", "set num_threads=1"]
    return key, step, maximum, body, control


def with_step(body, control, share):
    lines = list(body)
    for line in control:
        if line.startswith("tran "):
            words = line.split()
            line = f"tran {float(words[1]) * share:.6g} {words[2]} 0 {float(words[4]) * share:.6g}"
        lines.append(line)
    return "\n".join(["* " + CELL + " output transition at one time step"] + lines + [".endc", ".end", ""])


# run and read

def read_transition(text, key):
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchFailure("ngspice reported: " + "; ".join(errors[:3]))
    # A rises first and folsa_buf_2 follows it, so the first edge's slew is X's rise
    wanted = f"folsa value {key}:slew1"
    values = [line.split()[3:] for line in text.splitlines() if line.startswith(wanted + " ")]
    if len(values) != 1 or len(values[0]) != 1:
        raise BenchFailure(f"ngspice printed no single value for {wanted}")
    return number(values[0][0], wanted)


def run_trial(path, text, key):
    with open(path, "w") as deck:
        deck.write(text)
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as out:
        process = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                                 cwd=os.path.dirname(path))
    with open(log) as source:
        output = source.read()
    if process.returncode != 0:
        raise BenchFailure(f"ngspice stopped with code {process.returncode} (see {log})")
    return read_transition(output, key)


def written_transition(path):
    library = read_liberty(path)
    time_ns, load_pf = units(library)
    cell = find_cell(library, CELL)
    table, what = timing_table(cell, OUTPUT, INPUT, "combinational", "rise_transition")
    wanted = {"input_net_transition": SLEW_NS / time_ns, "total_output_net_capacitance": LOAD_PF / load_pf}
    return entry_at(library, table, wanted, what) * time_ns


def error_share(written_ns, reference_ns):
    """The written value's distance from the reference, over 5 % of the reference or 2 ps."""
    tolerance = max(TOLERANCE_FLOOR_NS, TOLERANCE_SHARE * abs(reference_ns))
    return abs(written_ns - reference_ns) / tolerance


def main():
    parser = argparse.ArgumentParser(description=f"{CELL} rise_transition against a finer time step")
    parser.add_argument("--lib", help="Liberty to judge (default lib/$SIGNOFF_CORNER/{CELL}.lib)")
    parser.add_argument("--deck", help=f"folsa char's deck (default build/char/$SIGNOFF_CORNER/{CELL}/deck.sp)")
    args = parser.parse_args()

    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    work, corner = os.path.abspath(environment("SIGNOFF_DIR")), environment("SIGNOFF_CORNER")
    vdd_text, temp_text = environment("SIGNOFF_VDD"), environment("SIGNOFF_TEMP")
    if not NUMBER.fullmatch(vdd_text) or not NUMBER.fullmatch(temp_text):
        fail(f"SIGNOFF_VDD '{vdd_text}' or SIGNOFF_TEMP '{temp_text}' is not a number")
    liberty = args.lib or os.path.join("lib", corner, f"{CELL}.lib")
    source = args.deck or os.path.join("build", "char", corner, CELL, "deck.sp")
    if not shutil.which("ngspice"):
        fail("ngspice is not on PATH")
    if not os.path.isfile(source):
        fail(f"{source} is missing; make char writes it")

    # read the written value and the characteriser's trial
    print(f"reading {liberty} and {source}", flush=True)
    try:
        written = written_transition(liberty)
        with open(source) as deck:
            key, step, maximum, body, control = trial_deck(deck.read(), float(vdd_text), float(temp_text),
                                                           os.path.abspath(header), os.path.abspath(netlist))
    except (CheckError, BenchFailure) as error:
        fail(str(error))
    print(f"point {key}: {SLEW_NS} ns input, {LOAD_PF * 1e3:g} fF, time step {step * 1e12:.4g} ps "
          f"(maximum {maximum * 1e12:.4g} ps)", flush=True)

    # run the trial at its own step and at a tenth
    try:
        coarse = run_trial(os.path.join(work, "step_char.sp"), with_step(body, control, 1), key) * 1e9
        print(f"rise_transition at the characteriser's step: {coarse * 1e3:.2f} ps", flush=True)
        fine = run_trial(os.path.join(work, "step_tenth.sp"), with_step(body, control, STEP_SHARE), key) * 1e9
        print(f"rise_transition at a tenth of the step: {fine * 1e3:.2f} ps", flush=True)
    except BenchFailure as failure:
        fail(str(failure))
    print(f"written rise_transition: {written * 1e3:.2f} ps")
    print(f"rise_transition_error = {error_share(written, fine):.4f}")


if __name__ == "__main__":
    main()
