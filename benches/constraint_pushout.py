#!/usr/bin/env python3
# Flip-flop constraint push-out

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "liberty"))

from liberty_read import CheckError, Table, read_liberty, units  # noqa: E402

CELL = "folsa_dfbbp_tg_1"
PORTS = ("CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N")
INPUTS = ("CLK", "D", "RESET_B", "SET_B")

SLEW_NS = 0.15
RAMP_NS = SLEW_NS / 0.6
LOAD_PF = 0.0005
RELEASE_NS = 0.3
FIRST_EVENT_NS = 1.5
SETTLE_NS = 2.0
FAR_NS = 2.0
LEVEL_BAND = 0.1
STEP_NS = 0.001
MAX_STEP_NS = 0.002

# Every source keeps this many PWL points, because alter must not change
# the length of a vector parameter.
PWL_POINTS = 6

# re-simulation tolerance of a written value
TOLERANCE_FLOOR_NS = 0.002
TOLERANCE_SHARE = 0.05

ERROR_LINE = re.compile(r"Error|error:|ERROR|failed")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")


class BenchFailure(Exception):
    pass


class Kind:
    def __init__(self, name, pin, timing_type, table, form, starts, expect, timed=("CLK", True)):
        self.name, self.pin, self.timing_type, self.table = name, pin, timing_type, table
        self.form, self.starts, self.expect = form, starts, expect
        self.timed = timed

    def expected_q(self, start):
        return start["D"] if self.expect == "d" else self.expect

    def related(self):
        return self.pin if self.form == "width" else "CLK"


def state(clk, d, q):
    return {"CLK": clk, "D": d, "Q": q}


def four_states(q):
    return [state(clk, d, q) for clk in (0, 1) for d in (0, 1)]


# Forms: "before" and "after" place the pin's edge by the value against
# CLK rising; "removal" is "after" judged by excursion; "width" pulses the pin.
KINDS = [
    Kind("setup_rise", "D", "setup_rising", "rise_constraint", "before", [state(0, 0, 0)], 1),
    Kind("setup_fall", "D", "setup_rising", "fall_constraint", "before", [state(0, 1, 1)], 0),
    Kind("hold_rise", "D", "hold_rising", "rise_constraint", "after", [state(0, 0, 1)], 0),
    Kind("hold_fall", "D", "hold_rising", "fall_constraint", "after", [state(0, 1, 0)], 1),
    Kind("recovery_reset", "RESET_B", "recovery_rising", "rise_constraint", "before", [state(0, 1, 0)], 1),
    Kind("recovery_set", "SET_B", "recovery_rising", "rise_constraint", "before", [state(0, 0, 1)], 0),
    Kind("removal_reset", "RESET_B", "removal_rising", "rise_constraint", "removal", [state(0, 1, 0)], 0),
    Kind("removal_set", "SET_B", "removal_rising", "rise_constraint", "removal", [state(0, 0, 1)], 1),
    Kind("width_clk_high", "CLK", "min_pulse_width", "rise_constraint", "width",
         [state(0, 0, 1), state(0, 1, 0)], "d"),
    Kind("width_clk_low", "CLK", "min_pulse_width", "fall_constraint", "width",
         [state(1, 0, 1), state(1, 1, 0)], "d"),
    Kind("width_set", "SET_B", "min_pulse_width", "fall_constraint", "width", four_states(0), 1,
         timed=("SET_B", False)),
    Kind("width_reset", "RESET_B", "min_pulse_width", "fall_constraint", "width", four_states(1), 0,
         timed=("RESET_B", False)),
]

# Liberty arcs that the far trials re-measure
CROSS_CHECKED = {
    "setup_rise": {"Q": ("CLK", "rising_edge", "cell_rise"), "Q_N": ("CLK", "rising_edge", "cell_fall")},
    "setup_fall": {"Q": ("CLK", "rising_edge", "cell_fall"), "Q_N": ("CLK", "rising_edge", "cell_rise")},
    "width_set": {"Q": ("SET_B", "preset", "cell_rise"), "Q_N": ("SET_B", "clear", "cell_fall")},
    "width_reset": {"Q": ("RESET_B", "clear", "cell_fall"), "Q_N": ("RESET_B", "preset", "cell_rise")},
}


def fail(message):
    print(f"FAIL: {message}")
    sys.exit(1)


def tested_value(value_ns):
    return value_ns + max(TOLERANCE_FLOOR_NS, TOLERANCE_SHARE * abs(value_ns))


# read the Liberty

def liberty_number(text, what):
    if not NUMBER.fullmatch(text.strip()):
        raise CheckError(f"{what}: '{text.strip()}' is not a number")
    return float(text)


def entry_at(library, group, wanted, what):
    """The table's entry where each named variable has its wanted value."""
    table = Table(library, group)
    if tuple(table.variables) != tuple(wanted):
        raise CheckError(f"{what} has variables {', '.join(table.variables)}, not {', '.join(wanted)}")
    position = []
    for variable, index in zip(table.variables, table.indices):
        points = [liberty_number(text, f"{what} index") for text in index]
        hits = [k for k, point in enumerate(points) if math.isclose(point, wanted[variable], rel_tol=1e-6)]
        if not hits:
            raise CheckError(f"{what} has no {variable} of {wanted[variable]:g}")
        position.append(hits[0])
    return liberty_number(table.entry(tuple(position)), what)


def find_cell(library, name):
    cells = [c for c in library.children("cell") if c.name() == name]
    if len(cells) != 1:
        raise CheckError(f"the Liberty holds no cell {name}")
    return cells[0]


def timing_table(cell, pin, related, timing_type, table_kind):
    pins = [p for p in cell.children("pin") if p.name() == pin]
    if len(pins) != 1:
        raise CheckError(f"cell {cell.name()} has no pin {pin}")
    timings = [t for t in pins[0].children("timing")
               if t.simple("related_pin") == related and t.simple("timing_type") == timing_type]
    what = f"pin {pin} {timing_type} from {related}"
    if len(timings) != 1:
        raise CheckError(f"{what} is not given exactly once ({len(timings)} timing groups)")
    tables = timings[0].children(table_kind)
    if len(tables) != 1:
        raise CheckError(f"{what} has no {table_kind} table")
    return tables[0], f"{what} {table_kind}"


def read_written(path):
    """Each kind's written value and each cross-checked delay, in ns."""
    library = read_liberty(path)
    time_ns, load_pf = units(library)
    cell = find_cell(library, CELL)
    slew = SLEW_NS / time_ns
    written = {}
    for kind in KINDS:
        related = kind.related()
        group, what = timing_table(cell, kind.pin, related, kind.timing_type, kind.table)
        if kind.form == "width":
            wanted = {"related_pin_transition": slew}
        else:
            wanted = dict(zip(CONSTRAINT_AXES, (slew, slew)))
        written[kind.name] = entry_at(library, group, wanted, what) * time_ns
    delays = {}
    for arcs in CROSS_CHECKED.values():
        for output, (related, timing_type, table_kind) in arcs.items():
            group, what = timing_table(cell, output, related, timing_type, table_kind)
            wanted = dict(zip(DELAY_AXES, (slew, LOAD_PF / load_pf)))
            delays[(output, related, table_kind)] = entry_at(library, group, wanted, what) * time_ns
    return written, delays


# read the cell's ports

def subckt_ports(path, name):
    if not os.path.isfile(path):
        raise CheckError(f"netlist {path} is missing")
    lines = []
    with open(path) as source:
        for line in source:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [w for w in words[2:] if "=" not in w]
            missing = [p for p in PORTS if p not in ports]
            if missing or len(ports) != len(PORTS):
                raise CheckError(f"subckt {name} in {path} has ports {' '.join(ports)}, "
                                 f"not {' '.join(PORTS)}" + (f" (no {', '.join(missing)})" if missing else ""))
            return ports
    raise CheckError(f"netlist {path} has no .subckt {name}")


# place each trial's edges

class Trial:
    def __init__(self, kind, start, far, value_ns, vdd):
        self.kind, self.start, self.far, self.value_ns = kind, start, far, value_ns
        self.expect_q = kind.expected_q(kind.starts[start])
        self.name = f"{kind.name}.{start}.{'far' if far else 'at'}"
        self.waves = self.place(kind.starts[start], vdd)
        self.events = FIRST_EVENT_NS
        self.stop = max(points[-1][0] for points in self.waves.values()) + SETTLE_NS

    def place(self, start, vdd):
        kind = self.kind
        held = "RESET_B" if start["Q"] == 0 else "SET_B"
        levels = {"CLK": start["CLK"], "D": start["D"], "RESET_B": 1, "SET_B": 1}
        levels[held] = 0
        waves = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
        if held != kind.pin:
            waves[held] += ramp(0, vdd, RELEASE_NS)

        # place edges against CLK rising, the earlier ramp starting the events
        if kind.form != "width":
            clock_lead = self.value_ns if kind.form == "before" else -self.value_ns
            pin_half = FIRST_EVENT_NS + RAMP_NS / 2 + max(0.0, -clock_lead)
            clock_half = pin_half + clock_lead
            for pin, half in ((kind.pin, pin_half), ("CLK", clock_half)):
                waves[pin] += ramp(levels[pin] * vdd, (1 - levels[pin]) * vdd, half - RAMP_NS / 2)
            return waves

        # pulse the pin for the value, 50 % to 50 %
        level = levels[kind.pin] * vdd
        waves[kind.pin] += pulse(level, vdd - level, FIRST_EVENT_NS, self.value_ns)
        return waves


def ramp(level, to, start):
    return [(start, level), (start + RAMP_NS, to)]


def pulse(level, to, start, width):
    """A pulse narrower than its ramp is a triangle with the same 50 % width."""
    if width > RAMP_NS:
        return [(start, level), (start + RAMP_NS, to), (start + width, to), (start + width + RAMP_NS, level)]
    half = (RAMP_NS + width) / 2
    return [(start, level), (start + half, level + (to - level) * half / RAMP_NS), (start + 2 * half, level)]


def trial_plan(written, vdd):
    trials = []
    for kind in KINDS:
        far = FAR_NS + RAMP_NS
        for start in range(len(kind.starts)):
            trials.append(Trial(kind, start, False, tested_value(written[kind.name]), vdd))
            if kind.form != "removal":
                trials.append(Trial(kind, start, True, far, vdd))
    return trials


# write the deck

def pwl_text(points, stop):
    if len(points) > PWL_POINTS:
        raise CheckError(f"a waveform of {len(points)} points exceeds {PWL_POINTS}")
    padded = points + [(stop + k, points[-1][1]) for k in range(1, PWL_POINTS - len(points) + 1)]
    for (before, _), (after, _) in zip(padded, padded[1:]):
        if after <= before:
            raise CheckError(f"waveform times {before} and {after} ns are out of order")
    return " ".join(f"{t * 1e-9:.9e} {v:.6g}" for t, v in padded)


def trial_lines(trial, vdd):
    kind = trial.kind
    half = f"{vdd / 2:.6g}"
    band = LEVEL_BAND * vdd
    q_rail, qn_rail = (vdd, 0) if trial.expect_q else (0, vdd)
    name = trial.name
    lines = [f"echo cp trial {name}"]
    for pin in INPUTS:
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl_text(trial.waves[pin], trial.stop)} ]")
    lines.append(f"tran {STEP_NS * 1e-9:.3e} {trial.stop * 1e-9:.9e} 0 {MAX_STEP_NS * 1e-9:.3e}")

    # read levels before the events and at the end
    before = (trial.events - 0.1) * 1e-9
    end = (trial.stop - STEP_NS) * 1e-9
    lines += [f"meas tran supply find v(vpwr) at={before:.9e}",
              f"meas tran q_start find v(q) at={before:.9e}",
              f"meas tran qn_start find v(q_n) at={before:.9e}",
              f"meas tran q_end find v(q) at={end:.9e}",
              f"meas tran qn_end find v(q_n) at={end:.9e}"]
    for measure in ("supply", "q_start", "qn_start", "q_end", "qn_end"):
        lines.append(f"echo cpv {name} {measure} $&{measure}")

    # find each output's range over the removal events
    if kind.form == "removal":
        span = f"from={trial.events * 1e-9:.9e} to={end:.9e}"
        for output, tag in (("q", "q"), ("q_n", "qn")):
            lines += [f"meas tran {tag}_top max v({output}) {span}",
                      f"meas tran {tag}_bottom min v({output}) {span}",
                      f"echo cpv {name} {tag}_top $&{tag}_top",
                      f"echo cpv {name} {tag}_bottom $&{tag}_bottom"]
        lines.append("destroy all")
        return lines

    # Measure delays only where both outputs ended on their rails, because a
    # measure that finds no crossing is an ngspice error.
    timed_pin, timed_rise = kind.timed
    trigger = f"trig v({timed_pin.lower()}) val={half} td={before:.9e} {'rise' if timed_rise else 'fall'}=1"
    q_edge, qn_edge = ("rise", "fall") if trial.expect_q else ("fall", "rise")
    lines += [f"let level = (abs(q_end - {q_rail:.6g}) lt {band:.6g}) * (abs(qn_end - {qn_rail:.6g}) lt {band:.6g})",
              "if level = 1",
              f"meas tran q_delay {trigger} targ v(q) val={half} {q_edge}=last",
              f"meas tran qn_delay {trigger} targ v(q_n) val={half} {qn_edge}=last",
              f"echo cpv {name} q_delay $&q_delay",
              f"echo cpv {name} qn_delay $&qn_delay",
              "end",
              "destroy all"]
    return lines


def write_deck(path, trials, header, netlist, ports, corner, vdd):
    lines = [f"* {CELL} constraint push-out at {corner}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "* supplies and wells",
             "Vvpwr VPWR 0 {vdd}",
             "Vvpb VPB 0 {vdd}",
             "Vvgnd VGND 0 0",
             "Vvnb VNB 0 0",
             "",
             "* inputs, rewritten by each trial"]
    idle = " ".join(f"{k} 0" for k in range(PWL_POINTS))
    lines += [f"V{pin.lower()} {pin} 0 pwl({idle})" for pin in INPUTS]
    lines += ["",
              "* the cell and the search load on each output",
              f"Xcell {' '.join(ports)} {CELL}",
              f"Cq Q 0 {LOAD_PF * 1e-12:.6g}",
              f"Cqn Q_N 0 {LOAD_PF * 1e-12:.6g}",
              "",
              ".control",
              "set num_threads=1"]
    for trial in trials:
        lines += trial_lines(trial, vdd)
    lines += [".endc", ".end", ""]
    with open(path, "w") as deck:
        deck.write("\n".join(lines))


def run_ngspice(deck, log, count):
    """ngspice's output in the log, with a progress line for each trial."""
    done = 0
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=os.path.dirname(deck))
        for line in process.stdout:
            out.write(line)
            if line.startswith("cp trial "):
                done += 1
                print(f"trial {done}/{count} {line.split()[2]}", flush=True)
        process.wait()
    with open(log) as source:
        text = source.read()
    if process.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
        raise BenchFailure(f"ngspice stopped with code {process.returncode} (see {log})"
                           + "".join(f"; {line}" for line in errors[:3]))
    return text


# judge the results

def read_measures(text, trials):
    """Each trial's echoed measures; any ngspice error or missing value fails."""
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line) and not line.startswith("cp")]
    if errors:
        raise BenchFailure("ngspice reported: " + "; ".join(errors[:3]))
    measures = {trial.name: {} for trial in trials}
    for line in text.splitlines():
        if not line.startswith("cpv "):
            continue
        words = line.split()
        if len(words) != 4:
            raise BenchFailure(f"trial {' '.join(words[1:2])}: measurement {' '.join(words[2:3])} is missing "
                               f"(ngspice printed '{line.strip()}')")
        name, measure, value = words[1:]
        if name not in measures or not NUMBER.fullmatch(value):
            raise BenchFailure(f"cannot read ngspice line '{line.strip()}'")
        measures[name][measure] = float(value)
    for trial in trials:
        for measure in ("supply", "q_start", "qn_start", "q_end", "qn_end"):
            if measure not in measures[trial.name]:
                raise BenchFailure(f"trial {trial.name}: measurement {measure} is missing")
    return measures


def near(value, rail, vdd):
    return abs(value - rail) < LEVEL_BAND * vdd


def check_start(trial, found, vdd):
    q_start = trial.kind.starts[trial.start]["Q"]
    if abs(found["supply"] - vdd) > 0.001:
        raise BenchFailure(f"trial {trial.name}: VPWR is {found['supply']:.4g} V, not {vdd:g} V")
    if not (near(found["q_start"], q_start * vdd, vdd) and near(found["qn_start"], (1 - q_start) * vdd, vdd)):
        raise BenchFailure(f"trial {trial.name}: Q {found['q_start']:.3g} V and Q_N {found['qn_start']:.3g} V "
                           f"before the events, not the start state with Q at {q_start}")


def stored(trial, found, vdd):
    return (near(found["q_end"], trial.expect_q * vdd, vdd)
            and near(found["qn_end"], (1 - trial.expect_q) * vdd, vdd))


def delays(trial, found):
    for measure in ("q_delay", "qn_delay"):
        if measure not in found:
            raise BenchFailure(f"trial {trial.name}: measurement {measure} is missing")
    return {"Q": found["q_delay"], "Q_N": found["qn_delay"]}


def worst_ratio(pairs):
    """The greatest tested/far delay ratio of (start, output, tested, far)
    entries, with the entry that gave it."""
    worst = None
    for start, output, tested, far in pairs:
        if far <= 0:
            raise BenchFailure(f"start {start} {output}: far delay {far:.4g} ns is not positive")
        ratio = tested / far
        if worst is None or ratio > worst[0]:
            worst = (ratio, start, output)
    if worst is None:
        raise BenchFailure("no delays to compare")
    return worst


def judge_pushout(kind, trials, measures, vdd):
    """The kind's worst ratio and where, or None where the tested trial
    lost its value; a far trial that lost it fails the bench."""
    pairs, lost = [], None
    for start in range(len(kind.starts)):
        tested, far = [next(t for t in trials if t.kind is kind and t.start == start and t.far == is_far)
                       for is_far in (False, True)]
        if not stored(far, measures[far.name], vdd):
            found = measures[far.name]
            raise BenchFailure(f"far trial {far.name} ends with Q {found['q_end']:.3g} V and Q_N "
                               f"{found['qn_end']:.3g} V, not Q at {far.expect_q}")
        if not stored(tested, measures[tested.name], vdd):
            found = measures[tested.name]
            lost = lost or (f"{kind.name}: the cell lost its value at {tested.value_ns:.5g} ns, start {start} "
                            f"(Q {found['q_end']:.3g} V and Q_N {found['qn_end']:.3g} V at the end, "
                            f"Q should be {tested.expect_q})")
            continue
        near_delays, far_delays = delays(tested, measures[tested.name]), delays(far, measures[far.name])
        pairs += [(start, output, near_delays[output], far_delays[output]) for output in ("Q", "Q_N")]
    if lost:
        return None, lost
    return worst_ratio(pairs), None


def excursion(trial, found, vdd):
    """The greatest departure of Q or Q_N from its rail, as a share of vdd."""
    for measure in ("q_top", "q_bottom", "qn_top", "qn_bottom"):
        if measure not in found:
            raise BenchFailure(f"trial {trial.name}: measurement {measure} is missing")
    q_rail, qn_rail = (vdd, 0) if trial.expect_q else (0, vdd)
    away = [abs(found[m] - rail) for m, rail in
            (("q_top", q_rail), ("q_bottom", q_rail), ("qn_top", qn_rail), ("qn_bottom", qn_rail))]
    return max(away) / vdd


def far_delay_error(trials, measures, liberty_delays):
    """The greatest |far / Liberty - 1| in %, with its kind and output.

    The characteriser writes an asynchronous arc from its slowest start
    state, so each output's slowest far delay over the starts is the one
    held against the Liberty."""
    slowest = {}
    for trial in trials:
        if trial.far and trial.kind.name in CROSS_CHECKED:
            for output, delay in delays(trial, measures[trial.name]).items():
                key = (trial.kind.name, output)
                if key not in slowest or delay > slowest[key][0]:
                    slowest[key] = (delay, trial.name)
    worst = None
    for kind_name, arcs in CROSS_CHECKED.items():
        for output, (related, _, table_kind) in arcs.items():
            if (kind_name, output) not in slowest:
                raise BenchFailure(f"no far trial of {kind_name} to hold against the Liberty")
            delay, name = slowest[(kind_name, output)]
            written = liberty_delays[(output, related, table_kind)]
            error = abs(delay * 1e9 / written - 1) * 100
            if worst is None or error > worst[0]:
                worst = (error, name, output, delay * 1e9, written)
    return worst


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run this bench through signoff sim")
    return value


def main():
    parser = argparse.ArgumentParser(description=f"{CELL} constraints and widths against output push-out")
    parser.add_argument("--lib", help="Liberty to judge (default lib/$SIGNOFF_CORNER/{CELL}.lib)")
    args = parser.parse_args()

    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    work, corner = environment("SIGNOFF_DIR"), environment("SIGNOFF_CORNER")
    vdd_text = environment("SIGNOFF_VDD")
    if not NUMBER.fullmatch(vdd_text):
        fail(f"SIGNOFF_VDD '{vdd_text}' is not a number")
    vdd = float(vdd_text)
    liberty = args.lib or os.path.join("lib", corner, f"{CELL}.lib")
    if not shutil.which("ngspice"):
        fail("ngspice is not on PATH")
    if not os.path.isfile(header):
        fail(f"header {header} is missing")

    # read written values and plan the trials
    print(f"reading {liberty}", flush=True)
    try:
        written, liberty_delays = read_written(liberty)
        ports = subckt_ports(netlist, CELL)
        trials = trial_plan(written, vdd)
    except CheckError as error:
        fail(str(error))
    for kind in KINDS:
        print(f"{kind.name}: written {written[kind.name]:.5g} ns, tested at {tested_value(written[kind.name]):.5g} ns")

    # run all trials in one ngspice process
    deck = os.path.join(os.path.abspath(work), "constraint_pushout.sp")
    log = os.path.join(os.path.abspath(work), "constraint_pushout.log")
    try:
        write_deck(deck, trials, os.path.abspath(header), os.path.abspath(netlist), ports, corner, vdd)
    except CheckError as error:
        fail(str(error))
    print(f"{len(trials)} trials at {corner} in one ngspice run, output in {log}", flush=True)
    began = time.monotonic()
    try:
        text = run_ngspice(deck, log, len(trials))
        measures = read_measures(text, trials)
        for trial in trials:
            check_start(trial, measures[trial.name], vdd)
        print(f"ngspice took {time.monotonic() - began:.1f} s", flush=True)

        # judge each kind
        figures, lost = [], []
        for kind in KINDS:
            if kind.form == "removal":
                share = max(excursion(t, measures[t.name], vdd) for t in trials if t.kind is kind)
                figures.append((f"{kind.name}_excursion", share))
                continue
            worst, message = judge_pushout(kind, trials, measures, vdd)
            if message:
                lost.append(message)
                continue
            ratio, start, output = worst
            print(f"{kind.name}: worst push-out on {output} from start {start}")
            figures.append((f"{kind.name}_pushout", ratio))
        error, name, output, measured, expected = far_delay_error(trials, measures, liberty_delays)
        print(f"far delays against the Liberty: worst {name} {output}, {measured:.5g} ns simulated "
              f"against {expected:.5g} ns written")
        figures.append(("far_delay_error_pct", error))
    except BenchFailure as failure:
        fail(str(failure))

    for message in lost:
        print(message)
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
