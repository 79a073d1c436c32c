#!/usr/bin/env python3
# Flip-flop power in OpenSTA against ngspice transients

import argparse
import os
import re
import shutil
import subprocess
import sys

CELL = "folsa_dfbbp_tg_1"
INSTANCE = "ff"

# A held D is mostly clock energy and a toggling D adds the data and output
# events, so the two figures judge the input pins and the outputs apart.
TOLERANCE = 0.15

PERIOD_NS = 10.0
SLEW_NS = 0.1
LOAD_PF = 0.005

# two periods settle the state, then four periods are measured, so a
# toggling D ends where it began
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4

# D moves a quarter period after the rising edge, while CLK is high, as the
# output of a flip-flop on the same clock would
DATA_DELAY_NS = PERIOD_NS / 4

ACTIVITIES = ("held", "toggling")


class CheckFailure(Exception):
    pass


def fail(message):
    raise CheckFailure(message)


def note(message):
    print(message, flush=True)


# corners

def read_corners(path):
    if not os.path.isfile(path):
        fail(f"no corner file at {path}")
    corners = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 4:
                fail(f"{path}:{number}: a corner is NAME PROCESS VDD TEMPERATURE")
            try:
                corners[words[0]] = {"process": words[1], "vdd": float(words[2]), "temp": float(words[3])}
            except ValueError:
                fail(f"{path}:{number}: VDD or temperature is not a number")
    return corners


# OpenSTA

NETLIST = f"""module energy_ff (CLK, D, SET_B, RESET_B, Q, Q_N);
  input CLK, D, SET_B, RESET_B;
  output Q, Q_N;
  {CELL} {INSTANCE} (.CLK(CLK), .D(D), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule
"""

ROW = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_power_report(text, where):
    """The instance's internal, switching, leakage and total power (W) from
    report_power -instances."""
    lines = text.splitlines()
    header = [n for n, line in enumerate(lines) if line.split()[:4] == ["Internal", "Switching", "Leakage", "Total"]]
    if len(header) != 1:
        fail(f"{where}: no report_power -instances header")
    rows = [line for line in lines[header[0] + 1:] if line.strip() and not set(line.strip()) <= {"-"}]
    rows = [line for line in rows if not line.strip().startswith("Power")]
    found = None
    for line in rows:
        match = ROW.match(line)
        if not match:
            fail(f"{where}: cannot read the report line '{line.strip()}'")
        if match.group(5) == INSTANCE:
            try:
                found = [float(match.group(i)) for i in range(1, 5)]
            except ValueError:
                fail(f"{where}: cannot read the report line '{line.strip()}'")
    if found is None:
        fail(f"{where}: no row for instance {INSTANCE}")
    internal, switching, leakage, total = found
    if any(value < 0 for value in found) or abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
        fail(f"{where}: the row of {INSTANCE} does not add up to its total")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def sta_power(liberty, activity, work):
    if shutil.which("sta") is None:
        fail("sta is not on the PATH")
    if not os.path.isfile(liberty):
        fail(f"no Liberty at {liberty}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "energy_ff.v"), "w") as out:
        out.write(NETLIST)
    data = "-activity 1 -duty 0.5" if activity == "toggling" else "-activity 0 -duty 0"
    script = f"""read_liberty {os.path.abspath(liberty)}
read_verilog energy_ff.v
link_design energy_ff
create_clock -name clk -period {PERIOD_NS} [get_ports CLK]
set_input_transition {SLEW_NS} [all_inputs]
set_load {LOAD_PF} [get_ports {{Q Q_N}}]
set_power_activity -input_ports {{SET_B RESET_B}} -activity 0 -duty 1
set_power_activity -input_ports D {data}
report_power -instances [get_cells {INSTANCE}] -digits 6
"""
    name = f"power_{activity}"
    with open(os.path.join(work, name + ".tcl"), "w") as out:
        out.write(script)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", name + ".tcl"], cwd=work,
                                capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        fail(f"OpenSTA ran past 120 s on {os.path.join(work, name + '.tcl')}")
    log = result.stdout + result.stderr
    with open(os.path.join(work, name + ".log"), "w") as out:
        out.write(log)
    if result.returncode != 0:
        fail(f"OpenSTA failed on {os.path.join(work, name + '.tcl')} (exit {result.returncode})")
    for line in log.splitlines():
        if re.search(r"\b(warning|error)\b", line, re.I):
            fail(f"OpenSTA: {line.strip()}")
    return read_power_report(log, os.path.join(work, name + ".log"))


# ngspice

def subckt_ports(path):
    if not os.path.isfile(path):
        fail(f"no extracted netlist at {path}")
    with open(path) as source:
        for line in source:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
                return words[2:]
    fail(f"{path} has no .subckt {CELL}")


def transient_deck(netlist, models, corner, activity):
    vdd = corner["vdd"]
    ramp = SLEW_NS / 0.6
    period = PERIOD_NS
    width = period / 2 - ramp
    nodes = {"VPB": "VPWR", "VNB": "VGND"}
    ports = " ".join(nodes.get(port, port) for port in subckt_ports(netlist))
    if activity == "toggling":
        data = f"pulse(0 {vdd} {DATA_DELAY_NS}n {ramp}n {ramp}n {period - ramp}n {2 * period}n)"
    else:
        data = "dc 0"
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * period
    return f"""* {CELL} at 100 MHz, D {activity}, written by energy_check.py
.lib "{models}" {corner['process']}
.include "{os.path.abspath(netlist)}"
.temp {corner['temp']}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vclk CLK 0 pulse(0 {vdd} 0 {ramp}n {ramp}n {width}n {period}n)
Vd D 0 {data}
Vset SET_B 0 {vdd}
Vreset RESET_B 0 {vdd}
Xcell {ports} {CELL}
Cq Q 0 {LOAD_PF}p
Cqn Q_N 0 {LOAD_PF}p
.control
set num_threads=1
tran 10p {stop}n 0 10p
meas tran charge integ i(Vvpwr) from={start}n to={stop}n
meas tran q_first find v(Q) at={start + period / 2}n
meas tran q_second find v(Q) at={start + 3 * period / 2}n
echo folsa value charge $&charge
echo folsa value q_first $&q_first
echo folsa value q_second $&q_second
echo folsa done
.endc
.end
"""


def spice_power(netlist, models, corner, activity, work):
    if shutil.which("ngspice") is None:
        fail("ngspice is not on the PATH")
    os.makedirs(work, exist_ok=True)
    name = f"transient_{activity}.spice"
    with open(os.path.join(work, name), "w") as out:
        out.write(transient_deck(netlist, models, corner, activity))
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past 600 s on {os.path.join(work, name)}")
    log = result.stdout + result.stderr
    with open(os.path.join(work, name + ".log"), "w") as out:
        out.write(log)
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["folsa", "value"] and len(words) == 4:
            try:
                values[words[2]] = float(words[3])
            except ValueError:
                fail(f"{os.path.join(work, name)}.log: cannot read '{line.strip()}'")
    if result.returncode != 0 or "folsa done" not in log:
        fail(f"ngspice failed on {os.path.join(work, name)}")
    for key in ("charge", "q_first", "q_second"):
        if key not in values:
            fail(f"{os.path.join(work, name)}: no measurement {key}")

    # Q must hold in the held run and follow D in the toggling one
    vdd = corner["vdd"]
    levels = [values["q_first"] > vdd / 2, values["q_second"] > vdd / 2]
    if any(min(abs(values[key]), abs(values[key] - vdd)) > 0.1 * vdd for key in ("q_first", "q_second")):
        fail(f"{os.path.join(work, name)}: Q is between the rails")
    if activity == "held" and levels != [False, False]:
        fail(f"{os.path.join(work, name)}: Q moved while D was held low")
    if activity == "toggling" and levels[0] == levels[1]:
        fail(f"{os.path.join(work, name)}: Q did not follow D")
    energy = -vdd * values["charge"]
    return energy / (MEASURED_PERIODS * PERIOD_NS * 1e-9)


# comparison

def compare(figure, reference, what):
    """The figure's share off the reference, and whether it is within the tolerance."""
    if not reference > 0:
        fail(f"{what}: the transient gives {reference:.4g} W, not a power to compare with")
    share = (figure - reference) / reference
    return share, abs(share) <= TOLERANCE


def figures(powers):
    """D held, and what a toggling D adds."""
    return {"held": powers["held"], "data": powers["toggling"] - powers["held"]}


def judge(corner, label, sta, spice):
    """Print both figures against the transients; True when both agree."""
    agree = True
    for name, text in (("held", "D held"), ("data", "toggling D adds")):
        share, ok = compare(sta[name], spice[name], f"{corner} {name}")
        note(f"  {label}: {text} {sta[name] * 1e6:.4f} uW in OpenSTA, {spice[name] * 1e6:.4f} uW in ngspice "
             f"({share * 100:+.1f} %){'' if ok else ', outside 15 %'}")
        agree = agree and ok
    return agree


def planted_copy(name, patch, libs, work):
    """The Liberty files of libs, patched, in a folder of their own."""
    if not os.path.isfile(patch):
        fail(f"no patch at {patch}")
    root = os.path.join(work, "planted", name)
    shutil.rmtree(root, ignore_errors=True)
    for liberty in libs.values():
        if os.path.isabs(liberty):
            fail(f"{liberty}: a planted patch needs Liberty paths from the project's root")
        os.makedirs(os.path.join(root, os.path.dirname(liberty)), exist_ok=True)
        shutil.copy(liberty, os.path.join(root, liberty))
    with open(patch) as source:
        result = subprocess.run(["patch", "-p1", "--batch", "-d", root], stdin=source, capture_output=True,
                                text=True)
    if result.returncode != 0:
        fail(f"{patch} does not apply: {(result.stdout + result.stderr).strip()}")
    return {corner: os.path.join(root, liberty) for corner, liberty in libs.items()}


def main():
    parser = argparse.ArgumentParser(description="flip-flop power in OpenSTA against ngspice transients")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--lib", action="append", required=True, metavar="CORNER=LIBERTY")
    parser.add_argument("--plant", action="append", default=[], metavar="NAME=PATCH:FIGURE",
                        help="a planted copy that must fail, moving FIGURE (held or data) by twice the tolerance")
    parser.add_argument("--work", required=True)
    parser.add_argument("--models")
    args = parser.parse_args()
    try:
        models = args.models
        if not models:
            root = os.environ.get("PDK_ROOT")
            if not root:
                fail("PDK_ROOT is not set and --models is not given")
            models = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
        if not os.path.isfile(models):
            fail(f"no model library at {models}")
        corners = read_corners(args.corners)
        libs = {}
        for item in args.lib:
            name, _, liberty = item.partition("=")
            if name not in corners or not liberty:
                fail(f"--lib {item}: expected CORNER=LIBERTY with a corner of {args.corners}")
            libs[name] = liberty
        plants = []
        for item in args.plant:
            name, _, rest = item.partition("=")
            patch, _, figure = rest.rpartition(":")
            if not name or not patch or figure not in ("held", "data"):
                fail(f"--plant {item}: expected NAME=PATCH:held or NAME=PATCH:data")
            plants.append((name, planted_copy(name, patch, libs, args.work), figure))

        status = 0
        for corner, liberty in libs.items():
            work = os.path.join(args.work, corner)
            note(f"{corner}: ngspice transients of {os.path.basename(args.netlist)}")
            spice_runs = {a: spice_power(args.netlist, models, corners[corner], a, work) for a in ACTIVITIES}
            sta_runs = {a: sta_power(liberty, a, work)["total"] for a in ACTIVITIES}
            for tool, runs in (("ngspice", spice_runs), ("OpenSTA", sta_runs)):
                note(f"  {tool}: D held {runs['held'] * 1e6:.4f} uW, D toggling {runs['toggling'] * 1e6:.4f} uW, "
                     f"{runs['held'] * PERIOD_NS * 1e6:.2f} and {runs['toggling'] * PERIOD_NS * 1e6:.2f} fJ a cycle")
            spice, sta = figures(spice_runs), figures(sta_runs)
            if judge(corner, liberty, sta, spice):
                note(f"ok: {corner}: OpenSTA agrees with ngspice within 15 %")
            else:
                print(f"FAIL: {corner}: OpenSTA's power of {liberty} differs from ngspice by more than 15 %")
                status = 1

            # each planted copy must fail, and move its figure by twice the tolerance
            for name, planted, figure in plants:
                moved = figures({a: sta_power(planted[corner], a, os.path.join(work, name))["total"]
                                 for a in ACTIVITIES})
                agrees = judge(corner, f"planted {name}", moved, spice)
                shift = (moved[figure] - sta[figure]) / spice[figure]
                if agrees:
                    print(f"FAIL: {corner}: planted {name} agrees with ngspice")
                    status = 1
                elif abs(shift) < 2 * TOLERANCE:
                    print(f"FAIL: {corner}: planted {name} moves the {figure} figure by {shift * 100:+.1f} %, "
                          f"under twice the tolerance")
                    status = 1
                else:
                    note(f"ok: {corner}: planted {name} fails, moving the {figure} figure by {shift * 100:+.1f} %")
    except CheckFailure as error:
        print(f"FAIL: {error}")
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
