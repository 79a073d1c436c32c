#!/usr/bin/env python3
# Self-test of constraint_pushout.py

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))

import constraint_pushout as bench  # noqa: E402
from selftest import run_cases  # noqa: E402

VDD = 1.8
SLEWS = "0.01, 0.15, 1.2"
LOADS = "0.0005, 0.004, 0.01"

# the entry that each table should give; every other entry is 9.9
CONSTRAINTS = {
    ("D", "CLK", "setup_rising"): {"rise_constraint": "0.10897", "fall_constraint": "0.23404"},
    ("D", "CLK", "hold_rising"): {"rise_constraint": "-0.09526", "fall_constraint": "-0.20077"},
    ("RESET_B", "CLK", "recovery_rising"): {"rise_constraint": "-0.34405"},
    ("RESET_B", "CLK", "removal_rising"): {"rise_constraint": "0.34464"},
    ("SET_B", "CLK", "recovery_rising"): {"rise_constraint": "-0.10315"},
    ("SET_B", "CLK", "removal_rising"): {"rise_constraint": "0.10374"},
}
WIDTHS = {
    "CLK": {"rise_constraint": "0.19719", "fall_constraint": "0.38043"},
    "RESET_B": {"fall_constraint": "0.36492"},
    "SET_B": {"fall_constraint": "0.40309"},
}
DELAYS = {
    ("Q", "CLK", "rising_edge"): {"cell_rise": "0.383", "cell_fall": "0.46372"},
    ("Q", "SET_B", "preset"): {"cell_rise": "0.53109"},
    ("Q", "RESET_B", "clear"): {"cell_fall": "0.23176"},
    ("Q_N", "CLK", "rising_edge"): {"cell_rise": "0.61814", "cell_fall": "0.54524"},
    ("Q_N", "SET_B", "clear"): {"cell_fall": "0.28577"},
    ("Q_N", "RESET_B", "preset"): {"cell_rise": "0.42669"},
}


def grid(entry, row, column, rows=3, columns=3):
    values = [["9.9"] * columns for _ in range(rows)]
    values[row][column] = entry
    return ", \\\n".join('"' + ", ".join(line) + '"' for line in values)


def timing(related, timing_type, tables, template, position, one_index=False):
    text = f'      timing () {{\n        related_pin : "{related}";\n        timing_type : "{timing_type}";\n'
    for kind, entry in tables.items():
        if one_index:
            body = f'index_1 ("{SLEWS}");\n          values ("9.9, {entry}, 9.9");'
        else:
            body = f"values ({grid(entry, *position)});"
        text += f'        {kind} ("{template}") {{\n          {body}\n        }}\n'
    return text + "      }\n"


def small_liberty():
    pins = {pin: "" for pin in ("CLK", "D", "RESET_B", "SET_B", "Q", "Q_N")}
    for (pin, related, timing_type), tables in CONSTRAINTS.items():
        pins[pin] += timing(related, timing_type, tables, "constraint_3x3", (1, 1))
    for pin, tables in WIDTHS.items():
        pins[pin] += timing(pin, "min_pulse_width", tables, "width_3", None, one_index=True)
    for (pin, related, timing_type), tables in DELAYS.items():
        pins[pin] += timing(related, timing_type, tables, "delay_3x3", (1, 0))
    body = "".join(f'    pin ("{pin}") {{\n{text}    }}\n' for pin, text in pins.items())
    return f'''library ("small") {{
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("constraint_3x3") {{
    variable_1 : "constrained_pin_transition";
    variable_2 : "related_pin_transition";
    index_1 ("{SLEWS}");
    index_2 ("{SLEWS}");
  }}
  lu_table_template ("width_3") {{
    variable_1 : "related_pin_transition";
    index_1 ("{SLEWS}");
  }}
  lu_table_template ("delay_3x3") {{
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("{SLEWS}");
    index_2 ("{LOADS}");
  }}
  cell ("folsa_dfbbp_tg_1") {{
{body}  }}
}}
'''


def read_small(folder, edit=lambda text: text):
    path = os.path.join(folder, "small.lib")
    with open(path, "w") as out:
        out.write(edit(small_liberty()))
    return bench.read_written(path)


# read Liberty tables

def picks_middle_entries(folder):
    written, delays = read_small(folder)
    expected = {"setup_rise": 0.10897, "setup_fall": 0.23404, "hold_rise": -0.09526, "hold_fall": -0.20077,
                "recovery_reset": -0.34405, "removal_set": 0.10374, "width_clk_high": 0.19719,
                "width_clk_low": 0.38043, "width_set": 0.40309, "width_reset": 0.36492}
    wrong = [name for name, value in expected.items() if not math.isclose(written[name], value)]
    if not math.isclose(delays[("Q", "CLK", "cell_rise")], 0.383):
        wrong.append("Q cell_rise")
    if not math.isclose(delays[("Q_N", "SET_B", "cell_fall")], 0.28577):
        wrong.append("Q_N cell_fall from SET_B")
    return not wrong, f"wrong entries: {', '.join(wrong)}" if wrong else "each entry at 0.15 ns and 0.0005 pF"


def without_hold_fall(folder):
    def drop(text):
        at = text.index('timing_type : "hold_rising"')
        start = text.index("fall_constraint", at)
        end = text.index("}", start) + 1
        return text[:start] + text[end:]
    read_small(folder, drop)
    return True


def without_index_point(folder):
    read_small(folder, lambda text: text.replace(f'index_2 ("{SLEWS}")', 'index_2 ("0.01, 0.2, 1.2")', 1))
    return True


def garbled_entry(folder):
    read_small(folder, lambda text: text.replace("0.10897", "0.1o897"))
    return True


def missing_liberty(folder):
    bench.read_written(os.path.join(folder, "absent.lib"))
    return True


# add the tolerance

def tolerance_floor(folder):
    return math.isclose(bench.tested_value(0.0399), 0.0419), f"0.0399 ns tested at {bench.tested_value(0.0399)}"


def tolerance_share(folder):
    return math.isclose(bench.tested_value(0.0401), 0.0401 * 1.05), f"0.0401 ns tested at {bench.tested_value(0.0401)}"


def tolerance_negative(folder):
    return (math.isclose(bench.tested_value(-0.0401), -0.0401 * 0.95),
            f"-0.0401 ns tested at {bench.tested_value(-0.0401)}")


# place the edges

def kind(name):
    return next(k for k in bench.KINDS if k.name == name)


def half_point(points, level):
    """The time at which a PWL first crosses level."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise AssertionError("no crossing")


def setup_edges_apart(folder):
    trial = bench.Trial(kind("setup_rise"), 0, False, 0.1144, VDD)
    gap = half_point(trial.waves["CLK"], VDD / 2) - half_point(trial.waves["D"], VDD / 2)
    first = min(trial.waves["CLK"][1][0], trial.waves["D"][1][0])
    return math.isclose(gap, 0.1144) and math.isclose(first, 1.5), f"gap {gap} ns, first ramp at {first} ns"


def negative_hold_leads(folder):
    trial = bench.Trial(kind("hold_rise"), 0, False, -0.0905, VDD)
    gap = half_point(trial.waves["D"], VDD / 2) - half_point(trial.waves["CLK"], VDD / 2)
    return math.isclose(gap, -0.0905), f"D {gap} ns after CLK"


def far_recovery_apart(folder):
    trial = bench.Trial(kind("recovery_reset"), 0, True, bench.FAR_NS + bench.RAMP_NS, VDD)
    gap = half_point(trial.waves["CLK"], VDD / 2) - half_point(trial.waves["RESET_B"], VDD / 2)
    return math.isclose(gap, 2.25) and trial.waves["RESET_B"][0][1] == 0, f"gap {gap} ns"


def narrow_pulse_width(folder):
    trial = bench.Trial(kind("width_clk_high"), 0, False, 0.2, VDD)
    points = trial.waves["CLK"]
    rise = half_point(points, VDD / 2)
    fall = half_point(points[2:], VDD / 2)
    return math.isclose(fall - rise, 0.2), f"pulse {fall - rise} ns wide"


def waves_fit(folder):
    written = {k.name: 0.1 for k in bench.KINDS}
    trials = bench.trial_plan(written, VDD)
    for trial in trials:
        for line in bench.trial_lines(trial, VDD):
            if line.startswith("alter") and len(line.split("[ ")[1].split()) != 2 * bench.PWL_POINTS + 1:
                return False, f"{trial.name}: {line}"
    return len(trials) == 38, f"{len(trials)} trials"


# read ngspice output

def trials_of(name):
    return [t for t in bench.trial_plan({k.name: 0.1 for k in bench.KINDS}, VDD) if t.kind.name == name]


def echoed(trials, values):
    lines = ["Circuit: * folsa_dfbbp_tg_1 constraint push-out"]
    for trial in trials:
        lines.append(f"cp trial {trial.name}")
        for measure, value in values(trial).items():
            lines.append(f"cpv {trial.name} {measure} {value}")
    return "\n".join(lines) + "\n"


def settled(trial, q_delay=3e-10, qn_delay=5e-10, right=True):
    q = trial.expect_q if right else 1 - trial.expect_q
    start = trial.kind.starts[trial.start]["Q"]
    return {"supply": VDD, "q_start": start * VDD, "qn_start": (1 - start) * VDD, "q_end": q * VDD,
            "qn_end": (1 - q) * VDD, "q_delay": q_delay, "qn_delay": qn_delay}


def reads_clean_output(folder):
    trials = trials_of("setup_rise")
    measures = bench.read_measures(echoed(trials, settled), trials)
    return math.isclose(measures[trials[0].name]["qn_delay"], 5e-10), str(measures)


def output_without_value(folder):
    trials = trials_of("setup_rise")
    text = echoed(trials, settled).replace("q_end 1.8", "q_end")
    bench.read_measures(text, trials)
    return True


def output_without_line(folder):
    trials = trials_of("setup_rise")
    text = "\n".join(line for line in echoed(trials, settled).splitlines() if " qn_end " not in line)
    bench.read_measures(text, trials)
    return True


def output_with_error(folder):
    trials = trials_of("setup_rise")
    text = echoed(trials, settled) + "Error: measure  q_delay  trig(TARG) : out of interval\n"
    bench.read_measures(text, trials)
    return True


def delay_missing(folder):
    trials = trials_of("setup_rise")

    def values(trial):
        found = settled(trial)
        del found["qn_delay"]
        return found
    measures = bench.read_measures(echoed(trials, values), trials)
    bench.judge_pushout(trials[0].kind, trials, measures, VDD)
    return True


# judge the delays

def judged(name, values):
    trials = trials_of(name)
    measures = bench.read_measures(echoed(trials, values), trials)
    return bench.judge_pushout(trials[0].kind, trials, measures, VDD)


def ratio_case(name, tested_delays, want_start, want_output):
    """tested_delays[start] = (Q, Q_N) in units of the far delay of 1 ns."""
    def values(trial):
        q, qn = (1.0, 1.0) if trial.far else tested_delays[trial.start]
        return settled(trial, q * 1e-9, qn * 1e-9)

    def check(folder):
        (ratio, start, output), lost = judged(name, values)
        best = max(max(pair) for pair in tested_delays)
        return (math.isclose(ratio, best) and start == want_start and output == want_output,
                f"ratio {ratio} from start {start} {output}")
    return check


def far_lost(folder):
    judged("setup_rise", lambda trial: settled(trial, right=not trial.far))
    return True


def tested_lost(folder):
    worst, lost = judged("width_set", lambda trial: settled(trial, right=trial.far or trial.start != 2))
    return worst is None and "lost its value" in lost and "start 2" in lost, lost


def wrong_start(folder):
    trials = trials_of("setup_rise")

    def values(trial):
        found = settled(trial)
        found["q_start"] = VDD
        return found
    measures = bench.read_measures(echoed(trials, values), trials)
    for trial in trials:
        bench.check_start(trial, measures[trial.name], VDD)
    return True


def slowest_start_against_liberty(folder):
    trials = [t for t in bench.trial_plan({k.name: 0.1 for k in bench.KINDS}, VDD) if t.kind.name in
              bench.CROSS_CHECKED]
    _, delays = read_small(folder)
    written = {"setup_rise": (0.383, 0.54524), "setup_fall": (0.46372, 0.61814), "width_set": (0.53109, 0.28577),
               "width_reset": (0.23176, 0.42669)}

    # make start 1 2 % slower than the Liberty and the others faster
    def values(trial):
        q, qn = written[trial.kind.name]
        scale = 1.02 if trial.start == 1 or len(trial.kind.starts) == 1 else 0.8
        return settled(trial, q * scale * 1e-9, qn * scale * 1e-9)
    measures = bench.read_measures(echoed(trials, values), trials)
    error, name, output, measured, expected = bench.far_delay_error(trials, measures, delays)
    return math.isclose(error, 2.0), f"{error} % on {name} {output}"


# read the ports

def netlist_ports(folder):
    path = os.path.join(folder, "cell.spice")
    with open(path, "w") as out:
        out.write("* cell\n.subckt folsa_dfbbp_tg_1 D CLK RESET_B SET_B VGND VNB\n+ VPB VPWR Q_N Q\n.ends\n")
    ports = bench.subckt_ports(path, "folsa_dfbbp_tg_1")
    return ports[:2] == ["D", "CLK"] and ports[-1] == "Q", " ".join(ports)


def netlist_without_port(folder):
    path = os.path.join(folder, "cell.spice")
    with open(path, "w") as out:
        out.write(".subckt folsa_dfbbp_tg_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q\n.ends\n")
    bench.subckt_ports(path, "folsa_dfbbp_tg_1")
    return True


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
        ("entries at 0.15 ns and 0.0005 pF", True, (picks_middle_entries,)),
        ("a missing table", False, (without_hold_fall,), "hold_rising from CLK has no fall_constraint"),
        ("a missing index value", False, (without_index_point,), "has no related_pin_transition of 0.15"),
        ("a garbled entry", False, (garbled_entry,), "'0.1o897' is not a number"),
        ("a missing Liberty", False, (missing_liberty,), "is missing"),
        ("tolerance under 40 ps is 2 ps", True, (tolerance_floor,)),
        ("tolerance over 40 ps is 5 %", True, (tolerance_share,)),
        ("tolerance of a negative value", True, (tolerance_negative,)),
        ("setup edges the value apart from 1.5 ns", True, (setup_edges_apart,)),
        ("a negative hold puts D before CLK", True, (negative_hold_leads,)),
        ("far recovery edges 2.25 ns apart", True, (far_recovery_apart,)),
        ("a pulse narrower than its ramp", True, (narrow_pulse_width,)),
        ("every waveform has six points", True, (waves_fit,)),
        ("clean ngspice output", True, (reads_clean_output,)),
        ("a measurement without a value", False, (output_without_value,), "measurement q_end is missing"),
        ("a measurement without a line", False, (output_without_line,), "measurement qn_end is missing"),
        ("an ngspice error line", False, (output_with_error,), "ngspice reported"),
        ("a delay missing where the level is right", False, (delay_missing,), "measurement qn_delay is missing"),
        ("Q worse", True, (ratio_case("setup_rise", [(2.0, 1.5)], 0, "Q"),)),
        ("Q_N worse", True, (ratio_case("setup_rise", [(1.5, 2.0)], 0, "Q_N"),)),
        ("first start worse", True, (ratio_case("width_set", [(1.9, 1.2), (1.1, 1.0), (1.0, 1.0), (1.3, 1.0)], 0,
                                                "Q"),)),
        ("last start worse", True, (ratio_case("width_set", [(1.2, 1.0), (1.0, 1.0), (1.0, 1.1), (1.0, 1.8)], 3,
                                               "Q_N"),)),
        ("a far trial at the wrong level", False, (far_lost,), "far trial setup_rise.0.far ends with"),
        ("a tested trial at the wrong level", True, (tested_lost,)),
        ("a trial from the wrong start", False, (wrong_start,), "not the start state"),
        ("the slowest far start against the Liberty", True, (slowest_start_against_liberty,)),
        ("ports from the .subckt line", True, (netlist_ports,)),
        ("a netlist without Q_N", False, (netlist_without_port,), "no Q_N"),
    ]
    run_cases("test_constraint_pushout", cases, run)


if __name__ == "__main__":
    main()
