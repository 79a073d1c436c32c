#!/usr/bin/env python3
# Flip-flop energy in OpenSTA against ngspice transients

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

CELL = "folsa_dfbbp_tg_1"
INSTANCE = "ff"
TOLERANCE = 0.15

PERIOD_NS = 10.0
SLEW_NS = 0.1
LOAD_PF = 0.005

# two periods settle the state, then four periods are measured, so a
# toggling D ends where it began
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4

# Each activity isolates a few energy groups. CLK runs only in held and
# toggling, D moves a quarter period into a period, and an asynchronous pulse
# is a low pulse. "q" gives Q's level at times after the measured window
# opens, in periods, and "rises" counts the rising edges of Q and Q_N in the
# window. For OpenSTA, "density" is transitions a period of each input, and
# "outputs" is the density stated on Q and Q_N (None lets OpenSTA take it
# from D through the flip-flop).
ACTIVITIES = {
    "held": {
        "clock": True, "D": "low", "SET_B": "high", "RESET_B": "high",
        "q": ((0.5, 0), (1.5, 0)), "rises": 0,
        "density": {"D": (0, 0), "SET_B": (0, 1), "RESET_B": (0, 1)}, "outputs": None,
    },
    "toggling": {
        "clock": True, "D": "toggle", "SET_B": "high", "RESET_B": "high",
        "q": ((0.5, "differs"), (1.5, "differs")), "rises": MEASURED_PERIODS,
        "density": {"D": (1, 0.5), "SET_B": (0, 1), "RESET_B": (0, 1)}, "outputs": None,
    },
    "data": {
        "clock": False, "D": "toggle", "SET_B": "high", "RESET_B": "reset first",
        "q": ((0.5, 0), (1.5, 0)), "rises": 0,
        "density": {"CLK": (0, 0), "D": (1, 0.5), "SET_B": (0, 1), "RESET_B": (0, 1)},
        "outputs": ((0, 0), (0, 1)),
    },
    "set": {
        "clock": False, "D": "low", "SET_B": "pulse", "RESET_B": "high",
        "q": ((0.5, 1), (1.0, 1)), "rises": 0,
        "density": {"CLK": (0, 0), "D": (0, 0), "SET_B": (2, 0.5), "RESET_B": (0, 1)},
        "outputs": ((0, 1), (0, 0)),
    },
    "reset": {
        "clock": False, "D": "high", "SET_B": "high", "RESET_B": "pulse",
        "q": ((0.5, 0), (1.0, 0)), "rises": 0,
        "density": {"CLK": (0, 0), "D": (0, 1), "SET_B": (0, 1), "RESET_B": (2, 0.5)},
        "outputs": ((0, 0), (0, 1)),
    },
    # OpenSTA averages an output group's rise and fall tables, and a set or
    # reset group has only one of them, so Q and Q_N are stated at twice
    # their two transitions a period to read each set and reset whole
    "set_reset": {
        "clock": False, "D": "low", "SET_B": "early pulse", "RESET_B": "late pulse",
        "q": ((0.5, 1), (1.0, 0)), "rises": 2 * MEASURED_PERIODS,
        "density": {"CLK": (0, 0), "D": (0, 0), "SET_B": (2, 0.75), "RESET_B": (2, 0.75)},
        "outputs": ((4, 0.5), (4, 0.5)),
    },
}

# Each figure is a sum of activities, and each isolates the groups named
FIGURES = {
    "clock": ({"held": 1}, "CLK running, D held"),
    "capture": ({"toggling": 1, "held": -1}, "what a toggling D adds"),
    "data": ({"data": 1}, "D moving while CLK is low"),
    "set": ({"set": 1}, "SET_B pulsing, Q high"),
    "reset": ({"reset": 1}, "RESET_B pulsing, Q low"),
    "set_reset": ({"set_reset": 1, "set": -1, "reset": -1}, "sets and resets in turn, less the pulses alone"),
}

# Energy groups as (pin, related pin, edge) tables of the Liberty
GROUPS = {
    "clock_pin": (("CLK", None, "rise"), ("CLK", None, "fall")),
    "data_rise": (("D", None, "rise"),),
    "data_fall": (("D", None, "fall"),),
    "set_pin": (("SET_B", None, "rise"), ("SET_B", None, "fall")),
    "reset_pin": (("RESET_B", None, "rise"), ("RESET_B", None, "fall")),
    "capture_outputs": tuple((out, "CLK", edge) for out in ("Q", "Q_N") for edge in ("rise", "fall")),
    "set_outputs": tuple((out, "SET_B", edge) for out in ("Q", "Q_N") for edge in ("rise", "fall")),
    "reset_outputs": tuple((out, "RESET_B", edge) for out in ("Q", "Q_N") for edge in ("rise", "fall")),
}

INPUTS = ("CLK", "D", "SET_B", "RESET_B")
OUTPUTS = ("Q", "Q_N")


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


# Liberty tables

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"[^"]*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def parse_liberty(text, where):
    """The Liberty as nested groups: {"name", "args", "attrs", "groups"}."""
    tokens = [token for token in TOKEN.findall(text)
              if token.strip() and not token.startswith("/*") and token != "\\\n"]
    if "".join(TOKEN.findall(text)) != text:
        fail(f"{where}: cannot read the Liberty")
    root = {"name": None, "args": [], "attrs": {}, "groups": []}
    stack, index = [root], 0

    def words_until(end):
        nonlocal index
        words = []
        while index < len(tokens) and tokens[index] != end:
            if tokens[index] != ",":
                words.append(tokens[index].strip('"'))
            index += 1
        if index == len(tokens):
            fail(f"{where}: a statement is not closed")
        index += 1
        return words

    while index < len(tokens):
        token = tokens[index]
        if token == "}":
            if len(stack) == 1:
                fail(f"{where}: a group closes twice")
            stack.pop()
            index += 1
            continue
        name = token
        index += 1
        if index < len(tokens) and tokens[index] == ":":
            index += 1
            value = words_until(";")
            stack[-1]["attrs"][name] = value[0] if value else ""
        elif index < len(tokens) and tokens[index] == "(":
            index += 1
            args = words_until(")")
            if index < len(tokens) and tokens[index] == "{":
                index += 1
                group = {"name": name, "args": args, "attrs": {}, "groups": []}
                stack[-1]["groups"].append(group)
                stack.append(group)
            else:
                if index < len(tokens) and tokens[index] == ";":
                    index += 1
                stack[-1]["attrs"].setdefault(name, args)
        else:
            fail(f"{where}: cannot read the Liberty near '{token}'")
    if len(stack) != 1:
        fail(f"{where}: a group is not closed")
    return root


def numbers(text, where):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        fail(f"{where}: '{text}' is not a list of numbers")


def table_of(group, templates, where):
    """(index_1, index_2, rows) of a power table, indices from its template
    where it has none."""
    template = templates.get(group["args"][0] if group["args"] else "", {})
    index_1 = group["attrs"].get("index_1", template.get("index_1"))
    index_2 = group["attrs"].get("index_2", template.get("index_2"))
    rows = group["attrs"].get("values")
    if index_1 is None or rows is None:
        fail(f"{where}: a table without index_1 or values")
    first = numbers(index_1[0], where)
    second = numbers(index_2[0], where) if index_2 else None
    values = [numbers(row, where) for row in rows]
    if second is None and len(values) == 1 and len(values[0]) == len(first):
        return first, None, values[0]
    if second is not None and len(values) == len(first) and all(len(row) == len(second) for row in values):
        return first, second, values
    fail(f"{where}: a table whose values do not match its indices")


def interpolate(index, values, point):
    """Linear in the pair of points around point, and extrapolated from the
    end pair outside the index."""
    if len(index) == 1:
        return values[0]
    upper = next((i for i in range(1, len(index)) if point <= index[i]), len(index) - 1)
    lower = upper - 1
    fraction = (point - index[lower]) / (index[upper] - index[lower])
    return values[lower] + fraction * (values[upper] - values[lower])


def table_energy(table, slew, load):
    first, second, values = table
    if second is None:
        return interpolate(first, values, slew)
    return interpolate(first, [interpolate(second, row, load) for row in values], slew)


def read_energies(path, slew=SLEW_NS, load=LOAD_PF):
    """Each (pin, related pin, edge) table of the cell in pJ at slew and load;
    a missing table reads 0."""
    if not os.path.isfile(path):
        fail(f"no Liberty at {path}")
    with open(path) as source:
        root = parse_liberty(source.read(), path)
    libraries = [group for group in root["groups"] if group["name"] == "library"]
    if len(libraries) != 1:
        fail(f"{path}: not one library group")
    templates = {}
    for group in libraries[0]["groups"]:
        if group["name"] == "power_lut_template" and group["args"]:
            templates[group["args"][0]] = group["attrs"]
    cells = [group for group in libraries[0]["groups"] if group["name"] == "cell" and group["args"] == [CELL]]
    if len(cells) != 1:
        fail(f"{path}: no cell {CELL}")
    energies = {}
    for pin in cells[0]["groups"]:
        if pin["name"] != "pin" or not pin["args"] or pin["args"][0] not in INPUTS + OUTPUTS:
            continue
        name = pin["args"][0]
        for power in pin["groups"]:
            if power["name"] != "internal_power":
                continue
            related = power["attrs"].get("related_pin") if name in OUTPUTS else None
            if name in OUTPUTS and related not in INPUTS:
                fail(f"{path}: an internal_power of {name} without a related input pin")
            for table in power["groups"]:
                edge = {"rise_power": "rise", "fall_power": "fall"}.get(table["name"])
                if edge is None:
                    continue
                key = (name, related, edge)
                if key in energies:
                    fail(f"{path}: two {table['name']} tables of {name}" + (f" from {related}" if related else ""))
                energies[key] = table_energy(table_of(table, templates, f"{path}: {name}"), slew, load)
    return energies


def table_weights(activity, related):
    """Each table's energies a period in OpenSTA's power model: an input's
    rise and fall each at half its density, and an output group's mean of
    rise and fall at the output's density, shared among the related pins of
    the output's groups by their densities."""
    densities = {pin: (2.0 if activity["clock"] else 0.0) if pin == "CLK" else 0.0 for pin in INPUTS}
    for pin, (density, _) in activity["density"].items():
        densities[pin] = density
    if activity["outputs"] is None:
        output_density = min(densities["D"], 1.0) if activity["clock"] else densities["D"]
        outputs = {"Q": output_density, "Q_N": output_density}
    else:
        outputs = {"Q": activity["outputs"][0][0], "Q_N": activity["outputs"][1][0]}
    weights = {}
    for pin in INPUTS:
        for edge in ("rise", "fall"):
            weights[(pin, None, edge)] = densities[pin] / 2
    for out in OUTPUTS:
        total = sum(densities[pin] for pin in related[out])
        for pin in related[out]:
            for edge in ("rise", "fall"):
                weights[(out, pin, edge)] = outputs[out] * densities[pin] / total / 2 if total else 0.0
    return weights


def figure_shares(energies, figure):
    """Each table's energy a period (pJ) in a figure."""
    related = {out: sorted({key[1] for key in energies if key[0] == out}) for out in OUTPUTS}
    counts = {}
    for activity, sign in FIGURES[figure][0].items():
        for key, weight in table_weights(ACTIVITIES[activity], related).items():
            counts[key] = counts.get(key, 0.0) + sign * weight
    return {key: count * energies.get(key, 0.0) for key, count in counts.items()}


def predicted_move(base, planted, figure):
    """The change of a figure's power (W) from base to planted energies."""
    before, after = figure_shares(base, figure), figure_shares(planted, figure)
    joules = sum(after.values()) - sum(before.values())
    return joules * 1e-12 / (PERIOD_NS * 1e-9)


def group_power(energies, figure, group):
    shares = figure_shares(energies, figure)
    return sum(shares.get(key, 0.0) for key in GROUPS[group]) * 1e-12 / (PERIOD_NS * 1e-9)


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


def activity_script(name):
    activity = ACTIVITIES[name]
    lines = []
    for pin, (density, duty) in activity["density"].items():
        lines.append(f"set_power_activity -input_ports {pin} -density {density / PERIOD_NS:.6g} -duty {duty}")
    if activity["outputs"] is None:
        lines.append(f"unset_power_activity -pins {{{INSTANCE}/Q {INSTANCE}/Q_N}}")
    else:
        for out, (density, duty) in zip(OUTPUTS, activity["outputs"]):
            lines.append(f"set_power_activity -pins {INSTANCE}/{out} -density {density / PERIOD_NS:.6g} -duty {duty}")
    lines.append(f'puts "folsa activity {name}"')
    lines.append(f"report_power -instances [get_cells {INSTANCE}] -digits 6")
    return "\n".join(lines) + "\n"


def sta_power(liberty, work, name="power"):
    """OpenSTA's internal plus leakage power (W) of every activity; the
    clock-stopped activities run before the clock is made."""
    if shutil.which("sta") is None:
        fail("sta is not on the PATH")
    if not os.path.isfile(liberty):
        fail(f"no Liberty at {liberty}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "energy_ff.v"), "w") as out:
        out.write(NETLIST)
    script = f"""read_liberty {os.path.abspath(liberty)}
read_verilog energy_ff.v
link_design energy_ff
set_input_transition {SLEW_NS} [all_inputs]
set_load {LOAD_PF} [get_ports {{Q Q_N}}]
"""
    stopped = [a for a in ACTIVITIES if not ACTIVITIES[a]["clock"]]
    running = [a for a in ACTIVITIES if ACTIVITIES[a]["clock"]]
    script += "".join(activity_script(a) for a in stopped)
    script += "unset_power_activity -input_ports CLK\n"
    script += f"create_clock -name clk -period {PERIOD_NS} [get_ports CLK]\n"
    script += f"set_clock_transition {SLEW_NS} [get_clocks clk]\n"
    script += "".join(activity_script(a) for a in running)
    path = os.path.join(work, name + ".tcl")
    with open(path, "w") as out:
        out.write(script)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", name + ".tcl"], cwd=work,
                                capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        fail(f"OpenSTA ran past 120 s on {path}")
    log = result.stdout + result.stderr
    with open(os.path.join(work, name + ".log"), "w") as out:
        out.write(log)
    if result.returncode != 0:
        fail(f"OpenSTA failed on {path} (exit {result.returncode})")
    for line in log.splitlines():
        if re.search(r"\b(warning|error)\b", line, re.I):
            fail(f"OpenSTA: {line.strip()}")
    return read_activities(log, os.path.join(work, name + ".log"))


def read_activities(log, where):
    parts = re.split(r"^folsa activity (\S+)\s*$", log, flags=re.M)
    powers = {}
    for activity, text in zip(parts[1::2], parts[2::2]):
        if activity not in ACTIVITIES or activity in powers:
            fail(f"{where}: an unexpected report of activity '{activity}'")
        row = read_power_report(text, f"{where} ({activity})")
        powers[activity] = row["internal"] + row["leakage"]
    missing = [a for a in ACTIVITIES if a not in powers]
    if missing:
        fail(f"{where}: no report of activity {', '.join(missing)}")
    return powers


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


def source(kind, vdd):
    ramp = SLEW_NS / 0.6
    period = PERIOD_NS
    if kind == "low":
        return "dc 0"
    if kind == "high":
        return f"dc {vdd}"
    if kind == "toggle":
        return f"pulse(0 {vdd} {period / 4}n {ramp}n {ramp}n {period - ramp}n {2 * period}n)"
    if kind == "reset first":
        return f"pwl(0 0 {period / 2}n 0 {period / 2 + ramp}n {vdd})"
    pulses = {"pulse": (period / 4, period / 2), "early pulse": (period / 8, period / 4),
              "late pulse": (5 * period / 8, period / 4)}
    if kind in pulses:
        start, width = pulses[kind]
        return f"pulse({vdd} 0 {start}n {ramp}n {ramp}n {width - ramp}n {period}n)"
    fail(f"unknown stimulus '{kind}'")


def transient_deck(netlist, models, corner, name):
    activity = ACTIVITIES[name]
    vdd = corner["vdd"]
    ramp = SLEW_NS / 0.6
    period = PERIOD_NS
    nodes = {"VPB": "VPWR", "VNB": "VGND"}
    ports = " ".join(nodes.get(port, port) for port in subckt_ports(netlist))
    clock = f"pulse(0 {vdd} 0 {ramp}n {ramp}n {period / 2 - ramp}n {period}n)" if activity["clock"] else "dc 0"
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * period
    samples = "".join(f"meas tran q_{k} find v(Q) at={start + at * period}n\necho folsa value q_{k} $&q_{k}\n"
                      for k, (at, _) in enumerate(activity["q"]))
    return f"""* {CELL} at 100 MHz, activity {name}, written by energy_check.py
.lib "{models}" {corner['process']}
.include "{os.path.abspath(netlist)}"
.temp {corner['temp']}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vclk CLK 0 {clock}
Vd D 0 {source(activity['D'], vdd)}
Vset SET_B 0 {source(activity['SET_B'], vdd)}
Vreset RESET_B 0 {source(activity['RESET_B'], vdd)}
Xcell {ports} {CELL}
Cq Q 0 {LOAD_PF}p
Cqn Q_N 0 {LOAD_PF}p
.control
set num_threads=1
tran 10p {stop}n 0 10p
meas tran charge integ i(Vvpwr) from={start}n to={stop}n
echo folsa value charge $&charge
{samples}echo folsa done
.endc
.end
"""


def spice_power(netlist, models, corner, name, work):
    """The cell's own power (W) in one activity: the supply's, less the
    C V^2 of each rising output edge."""
    if shutil.which("ngspice") is None:
        fail("ngspice is not on the PATH")
    os.makedirs(work, exist_ok=True)
    deck = f"transient_{name}.spice"
    where = os.path.join(work, deck)
    with open(where, "w") as out:
        out.write(transient_deck(netlist, models, corner, name))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past 600 s on {where}")
    log = result.stdout + result.stderr
    with open(where + ".log", "w") as out:
        out.write(log)
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["folsa", "value"] and len(words) == 4:
            try:
                values[words[2]] = float(words[3])
            except ValueError:
                fail(f"{where}.log: cannot read '{line.strip()}'")
    if result.returncode != 0 or "folsa done" not in log:
        fail(f"ngspice failed on {where}")
    activity = ACTIVITIES[name]
    keys = ["charge"] + [f"q_{k}" for k in range(len(activity["q"]))]
    for key in keys:
        if key not in values:
            fail(f"{where}: no measurement {key}")

    # Q must sit at the levels that the activity gives it
    vdd = corner["vdd"]
    levels = []
    for k, (at, want) in enumerate(activity["q"]):
        value = values[f"q_{k}"]
        if min(abs(value), abs(value - vdd)) > 0.1 * vdd:
            fail(f"{where}: Q is between the rails {at} periods into the window")
        levels.append(int(value > vdd / 2))
        if want != "differs" and levels[-1] != want:
            fail(f"{where}: Q is {levels[-1]} {at} periods into the window, not {want}")
    if any(want == "differs" for _, want in activity["q"]) and len(set(levels)) == 1:
        fail(f"{where}: Q did not follow D")
    energy = -vdd * values["charge"] - activity["rises"] * LOAD_PF * 1e-12 * vdd * vdd
    return energy / (MEASURED_PERIODS * PERIOD_NS * 1e-9)


def spice_runs(netlist, models, corners, libs, work, jobs=2):
    """Every activity at every corner, two transients at a time."""
    tasks = [(corner, name) for corner in libs for name in ACTIVITIES]

    def run(task):
        corner, name = task
        began = time.monotonic()
        power = spice_power(netlist, models, corners[corner], name, os.path.join(work, corner))
        note(f"  ngspice {corner} {name}: {time.monotonic() - began:.1f} s")
        return power

    runs = {corner: {} for corner in libs}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for (corner, name), power in zip(tasks, pool.map(run, tasks)):
            runs[corner][name] = power
    return runs


# comparison

def compare(figure, reference, what):
    """The figure's share off the reference, and whether it is within the tolerance."""
    if not reference > 0:
        fail(f"{what}: the transient gives {reference:.4g} W, not a power to compare with")
    share = (figure - reference) / reference
    return share, abs(share) <= TOLERANCE


def figures(powers):
    """Each figure (W) from the activities' powers."""
    missing = [a for a in ACTIVITIES if a not in powers]
    if missing:
        fail(f"no power for activity {', '.join(missing)}")
    return {name: sum(sign * powers[a] for a, sign in terms.items()) for name, (terms, _) in FIGURES.items()}


def judge(corner, label, sta, spice, quiet=False):
    """Print every figure against the transients, or only those outside the
    tolerance when quiet; the biases, and True when all agree."""
    agree, biases = True, {}
    for name, (_, text) in FIGURES.items():
        if name not in sta or name not in spice:
            fail(f"{corner}: no {name} figure")
        bias, ok = compare(sta[name], spice[name], f"{corner} {name}")
        if not (quiet and ok):
            note(f"  {label}: {name} ({text}) {sta[name] * 1e6:.4f} uW in OpenSTA, {spice[name] * 1e6:.4f} uW "
                 f"in ngspice ({bias * 100:+.1f} %){'' if ok else ', outside 15 %'}")
        biases[name] = bias
        agree = agree and ok
    return biases, agree


def worst(biases):
    """Of {corner: {figure: bias}}, each figure's corner furthest from ngspice."""
    if not biases:
        fail("no corner to compare")
    result = {}
    for figure in FIGURES:
        corner = max(sorted(biases), key=lambda c: abs(biases[c][figure]))
        result[figure] = (corner, biases[corner][figure])
    return result


def print_shares(corner, energies, spice):
    note(f"  {corner}: each group's share of each figure, of the ngspice figure")
    note("    " + "group".ljust(16) + "".join(name.rjust(11) for name in FIGURES))
    for group in GROUPS:
        cells = []
        for name in FIGURES:
            share = group_power(energies, name, group) / spice[name]
            cells.append(f"{share * 100:+.1f} %".rjust(11) if abs(share) > 5e-4 else "-".rjust(11))
        note("    " + group.ljust(16) + "".join(cells))


def judge_plant(corner, plant, base_energies, planted_energies, sta, spice, biases, moved):
    """A planted copy must fail or pass as its expectation says, as the
    Liberty predicts, and OpenSTA's move must follow the prediction."""
    name, _, expect = plant
    ok = True
    predicted = {}
    for figure in FIGURES:
        move = predicted_move(base_energies, planted_energies, figure) / spice[figure]
        predicted[figure] = (move, abs(biases[figure] + move) > TOLERANCE)
    largest = max(FIGURES, key=lambda f: abs(predicted[f][0]))
    move, outside = predicted[largest]
    fails = [f for f in FIGURES if predicted[f][1]]
    note(f"  planted {name}: the Liberty predicts {largest} {move * 100:+.1f} % on a bias of "
         f"{biases[largest] * 100:+.1f} %, so {biases[largest] * 100 + move * 100:+.1f} %"
         f"{', outside 15 %' if outside else ''}")
    if expect == "fail" and not fails:
        print(f"FAIL: {corner}: planted {name} cannot fail: no figure's bias plus its predicted move leaves 15 %")
        ok = False
    if expect == "pass" and fails:
        print(f"FAIL: {corner}: planted {name} must pass, but the Liberty predicts {', '.join(fails)} outside 15 %")
        ok = False
    for figure in FIGURES:
        observed = (moved[figure] - sta[figure]) / spice[figure]
        if abs(observed - predicted[figure][0]) > 0.005:
            print(f"FAIL: {corner}: planted {name} moves {figure} by {observed * 100:+.2f} % in OpenSTA, "
                  f"the Liberty predicts {predicted[figure][0] * 100:+.2f} %")
            ok = False
    _, agrees = judge(corner, f"planted {name}", moved, spice, quiet=True)
    if expect == "fail" and agrees:
        print(f"FAIL: {corner}: planted {name} agrees with ngspice")
        ok = False
    elif expect == "pass" and not agrees:
        print(f"FAIL: {corner}: planted {name} differs from ngspice by more than 15 %")
        ok = False
    if ok:
        note(f"ok: {corner}: planted {name} {'fails' if expect == 'fail' else 'passes'} as predicted")
    return ok


def read_plants(path):
    """NAME PATCH fail|pass on each line of a plant list."""
    if not os.path.isfile(path):
        fail(f"no plant list at {path}")
    plants = []
    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 3 or words[2] not in ("fail", "pass"):
                fail(f"{path}:{number}: a plant is NAME PATCH fail|pass")
            plants.append(tuple(words))
    if not plants:
        fail(f"{path}: no plant")
    return plants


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="flip-flop energy in OpenSTA against ngspice transients")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--lib", action="append", required=True, metavar="CORNER=LIBERTY")
    parser.add_argument("--plants", help="a list of planted patches, each NAME PATCH fail|pass")
    parser.add_argument("--work", required=True)
    parser.add_argument("--models")
    args = parser.parse_args(argv)
    began = time.monotonic()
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
            if name in libs:
                fail(f"--lib {item}: corner {name} given twice")
            libs[name] = liberty
        plants = read_plants(args.plants) if args.plants else []
        copies = {name: planted_copy(name, patch, libs, args.work) for name, patch, _ in plants}
        base_energies = {corner: read_energies(liberty) for corner, liberty in libs.items()}

        note(f"ngspice transients of {os.path.basename(args.netlist)}, {len(ACTIVITIES)} activities a corner")
        spice_all = spice_runs(args.netlist, models, corners, libs, args.work)

        status, biases = 0, {}
        for corner, liberty in libs.items():
            work = os.path.join(args.work, corner)
            sta_runs = sta_power(liberty, work)
            for name in ACTIVITIES:
                note(f"  {corner} {name}: {sta_runs[name] * 1e6:.4f} uW in OpenSTA, "
                     f"{spice_all[corner][name] * 1e6:.4f} uW in ngspice")
            spice, sta = figures(spice_all[corner]), figures(sta_runs)
            biases[corner], agrees = judge(corner, liberty, sta, spice)
            if agrees:
                note(f"ok: {corner}: OpenSTA agrees with ngspice within 15 %")
            else:
                print(f"FAIL: {corner}: OpenSTA's power of {liberty} differs from ngspice by more than 15 %")
                status = 1
            if plants:
                print_shares(corner, base_energies[corner], spice)
            for plant in plants:
                planted = copies[plant[0]][corner]
                moved = figures(sta_power(planted, os.path.join(work, plant[0])))
                if not judge_plant(corner, plant, base_energies[corner], read_energies(planted), sta, spice,
                                   biases[corner], moved):
                    status = 1

        for figure, (corner, bias) in worst(biases).items():
            note(f"worst {figure}: {corner} at {bias * 100:+.1f} %")
        note(f"energy check took {time.monotonic() - began:.0f} s")
    except CheckFailure as error:
        print(f"FAIL: {error}")
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
