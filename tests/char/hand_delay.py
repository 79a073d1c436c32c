#!/usr/bin/env python3
# inv_1 delay against a hand calculation
#
# At 0.01 ns and 0.15 pF (tt, 1.80 V, 25 C) the hand figures, 0.6324 ns
# falling and 1.4084 ns rising, are 0.4 % and 0.3 % under those of an ngspice
# transient of build/extracted/folsa_inv_1.spice, 0.6352 ns and 1.4133 ns, from
# "hand_delay.py --netlist build/extracted/folsa_inv_1.spice --liberty
# tests/cases/char/folsa_inv_1.lib --process tt --vdd 1.8 --temp 25 --work
# build/char_check/reference --transient".

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "liberty"))

import liberty_read  # noqa: E402

# The hand figure is within 0.5 % of a transient at tt and at ss, so 5 %
# leaves room for the characteriser's time step and crossing interpolation.
# At this point the rise is 2.2 times the fall, so swapped tables fail too.
TOLERANCE = 0.05

# Capacitance between A and Y (wire and gate-drain) sees the sharp input's
# full swing plus the output's half swing, three times the half swing that a
# capacitor to a supply sees.
MILLER = 3.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
POINTS = 100


def fail(message):
    print(f"FAIL: {message}")
    sys.exit(1)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# extracted netlist

def read_netlist(path, input_pin, output_pin):
    if not os.path.isfile(path):
        fail(f"no extracted netlist at {path}")
    # join continuations, drop comments
    lines = []
    with open(path) as source:
        for number, line in enumerate(source, 1):
            line = line.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            elif line and not line.startswith("*"):
                lines.append((number, line))

    cell, ports, devices, capacitors = None, [], [], []
    for number, line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            cell, ports = words[1], words[2:]
        elif key[0] == "x" and len(words) >= 6:
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            devices.append({"nodes": words[1:5], "model": words[5], "params": params, "line": number})
        elif key[0] == "c" and len(words) == 4:
            try:
                capacitors.append((words[1], words[2], spice_number(words[3])))
            except ValueError:
                fail(f"{path}:{number}: '{words[3]}' is not a capacitance")
    if cell is None:
        fail(f"{path} has no .subckt")
    for pin in (input_pin, output_pin):
        if pin not in ports:
            fail(f"{path}: {cell} has no pin {pin}")

    # find one pull-down and one pull-up, drain on the output
    found = {}
    for device in devices:
        kind = "nfet" if "nfet" in device["model"] else "pfet" if "pfet" in device["model"] else None
        drain, gate, source, bulk = device["nodes"]
        if kind is None or kind in found or gate != input_pin or output_pin not in (drain, source):
            fail(f"{path}:{device['line']}: {cell} is not a single inverter from {input_pin} to {output_pin}")
        params = dict(device["params"])
        if source == output_pin:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in params:
                fail(f"{path}:{device['line']}: the {kind} has no {name}")
        found[kind] = {"model": device["model"], "params": params, "source": source, "bulk": bulk}
    if set(found) != {"nfet", "pfet"}:
        fail(f"{path}: {cell} is not a single inverter from {input_pin} to {output_pin}")

    ground = {found["nfet"]["source"], found["nfet"]["bulk"]}
    power = {found["pfet"]["source"], found["pfet"]["bulk"]}
    for port in ports:
        if port not in ground | power | {input_pin, output_pin}:
            fail(f"{path}: pin {port} of {cell} is neither a supply nor {input_pin} or {output_pin}")

    # sum the capacitors at the output, the one to the input apart
    fixed = miller = 0.0
    for first, second, value in capacitors:
        if output_pin not in (first, second):
            continue
        other = second if first == output_pin else first
        if other == input_pin:
            miller += value
        elif other in ground | power:
            fixed += value
        else:
            fail(f"{path}: {output_pin} couples to {other}, which is not a supply")
    return {"cell": cell, "ports": ports, "nfet": found["nfet"], "pfet": found["pfet"], "ground": ground,
            "power": power, "fixed": fixed, "miller": miller}


# Liberty

def read_liberty(path):
    if not os.path.isfile(path):
        fail(f"no Liberty at {path}")
    try:
        return liberty_read.read_liberty(path)
    except liberty_read.CheckError as error:
        fail(str(error))


def children(group, kind, name=None):
    return [child for child in group.children(kind) if name is None or child.name() == name]


def complex_values(group, name):
    found = group.attributes.get(name)
    return found[1] if found and found[0] else None


def numbers(text, path, what):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        fail(f"{path}: {what} holds something other than numbers")


def delay_table(library, path, cell, input_pin, output_pin, table_name):
    cells = children(library, "cell", cell)
    if len(cells) != 1:
        fail(f"{path}: no cell {cell}")
    pins = children(cells[0], "pin", output_pin)
    if len(pins) != 1:
        fail(f"{path}: {cell} has no pin {output_pin}")
    arcs = [timing for timing in children(pins[0], "timing") if timing.simple("related_pin") == input_pin]
    if len(arcs) != 1:
        fail(f"{path}: {cell} pin {output_pin} has {len(arcs)} timing groups from {input_pin}")
    tables = children(arcs[0], table_name)
    if len(tables) != 1:
        fail(f"{path}: {cell} {input_pin} to {output_pin} has no {table_name} table")
    table = tables[0]

    # take the indices from the table, else from its template
    templates = children(library, "lu_table_template", table.name())
    indices = []
    for name in ("index_1", "index_2"):
        source = complex_values(table, name) or (complex_values(templates[0], name) if templates else None)
        if not source:
            fail(f"{path}: {table_name} has no {name}, nor a template that gives one")
        indices.append(numbers(" ".join(source), path, f"{table_name} {name}"))
    if not complex_values(table, "values"):
        fail(f"{path}: {table_name} has no values")
    rows = [numbers(row, path, f"{table_name} values") for row in complex_values(table, "values")]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        fail(f"{path}: {table_name} is not {len(indices[0])} by {len(indices[1])}")
    return indices[0], indices[1], rows


def liberty_units(library, path, vdd, temp):
    def number(name, default):
        try:
            return float(library.simple(name) or default)
        except ValueError:
            fail(f"{path}: {name} is not a number")

    try:
        time_scale, load_scale = liberty_read.units(library)
    except liberty_read.CheckError as error:
        fail(f"{path}: {error}")

    # check the thresholds and the corner
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall"):
        if number(name, "50") != 50:
            fail(f"{path}: {name} is {library.simple(name)}, the hand calculation measures at 50 %")
    lower = number("slew_lower_threshold_pct_rise", "20")
    upper = number("slew_upper_threshold_pct_rise", "80")
    if number("slew_lower_threshold_pct_fall", "20") != lower or number("slew_upper_threshold_pct_fall", "80") != upper:
        fail(f"{path}: the slew thresholds differ between rise and fall")
    for name, value in (("nom_voltage", vdd), ("nom_temperature", temp)):
        if library.simple(name) and abs(number(name, "0") - value) > 1e-6:
            fail(f"{path}: {name} is {library.simple(name)}, the corner asked for is {value}")
    return time_scale, load_scale, (upper - lower) / 100


# ngspice

def write_spiceinit(work):
    with open(os.path.join(work, ".spiceinit"), "w") as out:
        out.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n")


def run_ngspice(work, deck_name, deck):
    write_spiceinit(work)
    with open(os.path.join(work, deck_name), "w") as out:
        out.write(deck)
    log = os.path.join(work, deck_name.replace(".spice", ".log"))
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=work, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            fail("ngspice is not on the PATH")
    with open(log) as source:
        text = source.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        fail(f"ngspice failed on {os.path.join(work, deck_name)}: {reason}")
    return text


def device_line(name, drain, gate, source, bulk, device):
    params = " ".join(f"{key}={device['params'][key]}" for key in ("w", "l", "ad", "as", "pd", "ps"))
    extra = " ".join(f"{key}={value}" for key, value in device["params"].items()
                     if key not in ("w", "l", "ad", "as", "pd", "ps"))
    return f"{name} {drain} {gate} {source} {bulk} {device['model']} {params} {extra}".rstrip()


def probe(tag, device, parameter):
    return f"@m.x{tag}.m{device['model'].lower()}[{parameter}]"


def read_columns(path, names):
    if not os.path.isfile(path):
        fail(f"ngspice wrote no {path}")
    rows = []
    with open(path) as source:
        next(source, None)
        for line in source:
            if line.strip():
                rows.append(dict(zip(["voltage"] + names, map(float, line.split()))))
    if len(rows) < POINTS or any(len(row) != len(names) + 1 for row in rows):
        fail(f"{path} does not hold the sweep")
    return rows


def device_sweeps(work, models, process, vdd, temp, cell):
    """Drain sweeps with the gate at a rail, gate sweeps with the drain at its
    starting rail, each for the falling and the rising output."""
    nfet, pfet = cell["nfet"], cell["pfet"]
    half = vdd / 2
    step = vdd / (2 * POINTS)
    # save the drain current and op-point capacitances of each device
    names = ["nfet", "pfet"]
    vectors = ["i(vmn)", "i(vmp)"]
    for tag, device in (("n", nfet), ("p", pfet)):
        for parameter in ("capbd", "cgd", "cgdo"):
            names.append(f"{tag}fet {parameter}")
            vectors.append(probe(tag, device, parameter))
    listed = " ".join(vectors)
    deck = f"""* {cell['cell']} device currents
.lib {models} {process}
.temp {temp}
vy y 0 {vdd}
va a 0 {vdd}
vpwr vpwr 0 {vdd}
vmn y yn 0
vmp yp y 0
{device_line('xn', 'yn', 'a', '0', '0', nfet)}
{device_line('xp', 'yp', 'a', 'vpwr', 'vpwr', pfet)}
.control
set wr_singlescale
set wr_vecnames
save {listed}
alter va {vdd}
dc vy {half} {vdd} {step}
wrdata fall_drain.txt {listed}
alter va 0
dc vy 0 {half} {step}
wrdata rise_drain.txt {listed}
alter vy {vdd}
dc va 0 {vdd} {step}
wrdata fall_gate.txt i(vmn) i(vmp)
alter vy 0
dc va 0 {vdd} {step}
wrdata rise_gate.txt i(vmn) i(vmp)
.endc
.end
"""
    run_ngspice(work, "devices.spice", deck)
    sweeps = {}
    for name in ("fall_drain", "rise_drain"):
        sweeps[name] = read_columns(os.path.join(work, f"{name}.txt"), names)
    for name in ("fall_gate", "rise_gate"):
        sweeps[name] = read_columns(os.path.join(work, f"{name}.txt"), names[:2])
    return sweeps


# hand calculation

def hand_delay(sweeps, edge, vdd, load, fixed, miller, ramp):
    """Delay in s from the input's 50 % point to the output's, for an output
    falling (pulled by the nfet) or rising (by the pfet)."""
    sign = 1 if edge == "fall" else -1

    # integrate C / I over the output's half swing
    swing = charge = current_sum = 0.0
    previous = None
    for row in sweeps[f"{edge}_drain"]:
        current = sign * (row["nfet"] - row["pfet"])
        junction = row["nfet capbd"] + row["pfet capbd"]
        gate_drain = abs(row["nfet cgd"]) + row["nfet cgdo"] + abs(row["pfet cgd"]) + row["pfet cgdo"]
        capacitance = load + fixed + junction + MILLER * (miller + gate_drain)
        if current <= 0:
            fail(f"the {'nfet' if edge == 'fall' else 'pfet'} carries no current at {row['voltage']:.3f} V")
        point = (row["voltage"], capacitance / current, capacitance, current)
        if previous:
            width = abs(point[0] - previous[0])
            swing += width * (point[1] + previous[1]) / 2
            charge += width * (point[2] + previous[2]) / 2
            current_sum += width * (point[3] + previous[3]) / 2
        previous = point

    # Add the ramp term. The output is taken to hold while the input ramps,
    # so the charge the ramp delivers brings forward a step at full drive.
    gate = sweeps[f"{edge}_gate"]
    drive = [sign * (row["nfet"] - row["pfet"]) for row in gate]
    full = drive[-1] if edge == "fall" else drive[0]
    mean = sum((drive[index] + drive[index + 1]) / 2 for index in range(len(drive) - 1)) / (len(drive) - 1)
    share = mean / full
    delay = swing + ramp * (0.5 - share)
    return {"delay": delay, "capacitance": charge / (vdd / 2), "current": current_sum / (vdd / 2),
            "ramp": ramp * (0.5 - share)}


# transient at the table point, for the reference

def transient(work, models, process, vdd, temp, cell, netlist, input_pin, output_pin, slew, load, ramp, estimate):
    nodes = []
    for port in cell["ports"]:
        nodes.append("a" if port == input_pin else "y" if port == output_pin else
                     "vpwr" if port in cell["power"] else "0")
    start = 2 * ramp + 50e-12
    back = start + ramp + 6 * estimate
    stop = back + ramp + 6 * estimate
    step = min(ramp / 20, estimate / 500)
    deck = f"""* {cell['cell']} ramp at {slew * 1e9:g} ns and {load * 1e12:g} pF
.lib {models} {process}
.include {os.path.abspath(netlist)}
.temp {temp}
vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {back} {vdd} {back + ramp} 0)
xcell {' '.join(nodes)} {cell['cell']}
cload y 0 {load}
.control
tran {step} {stop} 0 {step}
meas tran fall_delay trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran rise_delay trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
.endc
.end
"""
    log = run_ngspice(work, "transient.spice", deck)
    found = {}
    for name in ("fall_delay", "rise_delay"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            fail(f"ngspice measured no {name} in {os.path.join(work, 'transient.spice')}")
        found[name] = float(match.group(1))
    return found["fall_delay"], found["rise_delay"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--process", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--models")
    parser.add_argument("--input", default="A")
    parser.add_argument("--output", default="Y")
    parser.add_argument("--transient", action="store_true", help="also run an ngspice transient at the point")
    args = parser.parse_args()

    # read the inputs; the models come from the kit under PDK_ROOT
    if not args.models:
        if not os.environ.get("PDK_ROOT"):
            fail("PDK_ROOT is not set and --models is not given")
        args.models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    cell = read_netlist(args.netlist, args.input, args.output)
    library = read_liberty(args.liberty)
    time_unit, load_unit, slew_span = liberty_units(library, args.liberty, args.vdd, args.temp)
    tables = {}
    for name in ("cell_fall", "cell_rise"):
        tables[name] = delay_table(library, args.liberty, cell["cell"], args.input, args.output, name)
    if not os.path.isfile(args.models):
        fail(f"no models at {args.models}")
    print(f"read {cell['cell']} from {args.netlist} and {args.liberty}")

    # take the sharpest input and the largest load
    slews, loads, _ = tables["cell_fall"]
    if tables["cell_rise"][:2] != (slews, loads):
        fail(f"{args.liberty}: cell_rise and cell_fall have different indices")
    slew = slews[0] * time_unit * 1e-9
    load = loads[-1] * load_unit * 1e-12
    ramp = slew / slew_span
    print(f"point: input transition {slew * 1e9:g} ns, load {load * 1e12:g} pF, "
          f"at Y {cell['fixed'] * 1e15:.3f} fF to supplies, {cell['miller'] * 1e15:.3f} fF to A")

    # run the device sweeps
    os.makedirs(args.work, exist_ok=True)
    print(f"running device sweeps in {args.work}")
    sweeps = device_sweeps(args.work, args.models, args.process, args.vdd, args.temp, cell)
    hand = {}
    for edge, device in (("fall", "nfet"), ("rise", "pfet")):
        figures = hand_delay(sweeps, edge, args.vdd, load, cell["fixed"], cell["miller"], ramp)
        hand[f"cell_{edge}"] = figures["delay"] * 1e9
        print(f"{edge}: {device} {figures['current'] * 1e6:.1f} uA mean, {figures['capacitance'] * 1e15:.2f} fF "
              f"mean, ramp term {figures['ramp'] * 1e12:.2f} ps")

    # Check that the point tells the edges apart. Swapped tables must fail even
    # when each sits at the edge of the tolerance.
    separation = max(hand.values()) / min(hand.values())
    if separation <= (1 + TOLERANCE) ** 2:
        fail(f"the hand rise and fall differ by a factor {separation:.2f}, too little for a "
             f"{TOLERANCE:.0%} tolerance to tell them apart")

    written = {name: tables[name][2][0][-1] * time_unit for name in tables}
    print(f"hand: cell_fall {hand['cell_fall']:.4f} ns, cell_rise {hand['cell_rise']:.4f} ns")
    if args.transient:
        fall, rise = transient(args.work, args.models, args.process, args.vdd, args.temp, cell, args.netlist,
                               args.input, args.output, slew, load, ramp, max(hand.values()) * 1e-9)
        print(f"transient: cell_fall {fall * 1e9:.4f} ns, cell_rise {rise * 1e9:.4f} ns, hand over transient "
              f"{hand['cell_fall'] / (fall * 1e9):.3f} and {hand['cell_rise'] / (rise * 1e9):.3f}")
    print(f"liberty: cell_fall {written['cell_fall']:.4f} ns, cell_rise {written['cell_rise']:.4f} ns")
    ratios = {name: written[name] / hand[name] for name in hand}
    print(f"ratio: cell_fall {ratios['cell_fall']:.3f}, cell_rise {ratios['cell_rise']:.3f} (Liberty over hand)")

    # compare
    wrong = [name for name in ("cell_fall", "cell_rise") if abs(ratios[name] - 1) > TOLERANCE]
    if wrong:
        fail(", ".join(f"{name} is {ratios[name]:.3f} times the hand figure" for name in wrong)
             + f", outside {TOLERANCE:.0%}")
    print("PASS")


if __name__ == "__main__":
    main()
