#!/usr/bin/env python3
# Self-test of energy_check.py and plant_energy.py

import contextlib
import io
import os
import stat
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import energy_check  # noqa: E402
import plant_energy  # noqa: E402
from selftest import run_cases  # noqa: E402

HEADER = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
"""
REPORT = HEADER + " 2.000000e-06 1.000000e-06 1.000000e-10 3.000100e-06 ff\n"
ACTIVITIES = list(energy_check.ACTIVITIES)


def captured(step):
    """Run step, echo what it printed, and return (step's result or False
    on a check failure, the printed text)."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        try:
            result = step()
        except energy_check.CheckFailure as error:
            print(f"  {error}")
            result = False
        except SystemExit as exit:
            result = exit.code == 0
    text = out.getvalue()
    sys.stdout.write(text)
    return result, text


def reads(text, want_total):
    def run(folder):
        return captured(lambda: abs(energy_check.read_power_report(text, "report")["total"] - want_total) < 1e-15)
    return run


def report_of(activities, total=3.0001e-6):
    return "".join(f"folsa activity {a}\n" + HEADER + f" 2.0e-06 1.0e-06 1.0e-10 {total} ff\n" for a in activities)


def activities_read(text):
    def run(folder):
        return captured(lambda: energy_check.read_activities(text, "log")["held"] > 0)
    return run


def within(figure, reference):
    def run(folder):
        return captured(lambda: energy_check.compare(figure, reference, "clock")[1])
    return run


def tool(folder, name, output, status=0):
    """A stand-in for a tool on the PATH that prints output."""
    path = os.path.join(folder, name)
    with open(path, "w") as script:
        script.write("#!/bin/sh\ncat <<'END'\n" + output + "END\nexit " + str(status) + "\n")
    os.chmod(path, stat.S_IRWXU)


@contextlib.contextmanager
def on_path(folder):
    path = os.environ["PATH"]
    os.environ["PATH"] = folder + os.pathsep + path
    try:
        yield
    finally:
        os.environ["PATH"] = path


def fake_sta(output, status=0):
    def run(folder):
        tool(folder, "sta", output, status)
        liberty = os.path.join(folder, "cell.lib")
        with open(liberty, "w") as out:
            out.write("library (probe) { }\n")
        with on_path(folder):
            return captured(lambda: energy_check.sta_power(liberty, os.path.join(folder, "work"))["held"] > 0)
    return run


def missing_liberty(folder):
    return captured(lambda: energy_check.sta_power(os.path.join(folder, "none.lib"), folder) and True)


NETLIST = f".subckt {energy_check.CELL} CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N\n.ends\n"
CORNER = {"process": "tt", "vdd": 1.8, "temp": 25.0}


def fake_ngspice(activity, q_values, charge="-1.0e-13", done=True):
    """ngspice replaced by a script that prints the charge and Q's samples."""
    def run(folder):
        lines = [f"folsa value charge {charge}"]
        lines += [f"folsa value q_{k} {value}" for k, value in enumerate(q_values)]
        tool(folder, "ngspice", "\n".join(lines) + ("\nfolsa done\n" if done else "\n"))
        netlist = os.path.join(folder, "cell.spice")
        with open(netlist, "w") as out:
            out.write(NETLIST)
        with on_path(folder):
            return captured(lambda: energy_check.spice_power(netlist, "models.lib", CORNER, activity,
                                                             os.path.join(folder, "work")) > 0)
    return run


# figures of the activities

POWERS = {"held": 4.0, "toggling": 10.0, "data": 2.6, "set": 2.9, "reset": 1.2, "set_reset": 9.0}


def figures_are(powers, want):
    def run(folder):
        def step():
            found = energy_check.figures(powers)
            return all(abs(found[name] - value) < 1e-9 for name, value in want.items())
        return captured(step)
    return run


def judged(sta, spice):
    def run(folder):
        return captured(lambda: energy_check.judge("tt", "lib", sta, spice)[1])
    return run


FLAT = {name: 1.0 for name in energy_check.FIGURES}


def off(figure, share):
    return dict(FLAT, **{figure: 1.0 + share})


def biased(figure, bias):
    return dict({name: 0.0 for name in energy_check.FIGURES}, **{figure: bias})


def worst_is(biases, figure, want):
    def run(folder):
        def step():
            corner, bias = energy_check.worst(biases)[figure]
            print(f"  worst {figure}: {corner} {bias:+.3f}")
            return corner == want
        return captured(step)
    return run


# the Liberty reader

LIBERTY = """library ("folsa_probe") {
    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.15");
        index_2 ("0.001, 0.009");
    }
    cell ("folsa_dfbbp_tg_1") {
        pin ("CLK") {
            internal_power () {
                rise_power ("energy_input_2") {
                    index_1 ("0.05, 0.15");
                    values ("0.02, 0.04");
                }
            }
        }
        pin ("Q") {
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_2x2") {
                    values ("0.1, 0.2", \\
                            "0.3, 0.4");
                }
            }
        }
    }
}
"""


def liberty_energy(text, key, want):
    def run(folder):
        path = os.path.join(folder, "probe.lib")
        with open(path, "w") as out:
            out.write(text)

        def step():
            found = energy_check.read_energies(path)
            print(f"  {key}: {found.get(key)}")
            return abs(found[key] - want) < 1e-12
        return captured(step)
    return run


# planted copies

def energies(scale=1.0, group=None):
    found = {}
    for pin in energy_check.INPUTS:
        for edge in ("rise", "fall"):
            found[(pin, None, edge)] = 0.02
            if pin != "D":
                for out in energy_check.OUTPUTS:
                    found[(out, pin, edge)] = 0.01
    for key in energy_check.GROUPS.get(group, ()):
        found[key] *= scale
    return found


def plant_case(expect, scale, group, moved_by=None, bias=0.0):
    """judge_plant on a group scaled by scale. Each ngspice figure is the
    group's own power in it (1 W where it has none), OpenSTA reads it off by
    bias, and the plant moves each figure as predicted, or by moved_by of
    the figure where given."""
    def run(folder):
        base, planted = energies(), energies(scale, group)
        spice = {f: energy_check.group_power(base, f, group) or 1.0 for f in FLAT}
        sta = {f: spice[f] * (1 + bias) for f in FLAT}
        moved = {}
        for figure in FLAT:
            move = energy_check.predicted_move(base, planted, figure)
            moved[figure] = sta[figure] + (move if moved_by is None or not move else moved_by * spice[figure])
        biases = {f: bias for f in FLAT}
        return captured(lambda: energy_check.judge_plant("tt", ("probe", "probe.patch", expect), base, planted,
                                                         sta, spice, biases, moved))
    return run


def plant_list(text):
    def run(folder):
        path = os.path.join(folder, "plants.txt")
        with open(path, "w") as out:
            out.write(text)
        return captured(lambda: len(energy_check.read_plants(path)) > 0)
    return run


# main, with stand-ins for the transients and OpenSTA

def fake_main(corner_lines, libs, spice_by_corner, sta_by_corner, extra=(), shows=None):
    """main on stand-ins; with shows, it must also print that text."""
    def run(folder):
        corners = os.path.join(folder, "corners")
        with open(corners, "w") as out:
            out.write(corner_lines)
        models = os.path.join(folder, "models.lib")
        with open(models, "w") as out:
            out.write("* models\n")
        saved = energy_check.spice_runs, energy_check.sta_power, energy_check.read_energies
        energy_check.spice_runs = lambda netlist, models, corners, libs, work: {
            c: spice_by_corner[c] for c in libs}
        energy_check.sta_power = lambda liberty, work, name="power": sta_by_corner[liberty]
        energy_check.read_energies = lambda path: energies()
        argv = ["--netlist", "cell.spice", "--corners", corners, "--models", models, "--work", folder]
        for item in libs:
            argv += ["--lib", item]
        try:
            passed, text = captured(lambda: energy_check.main(argv + list(extra)) == 0)
            return passed and (shows is None or shows in text), text
        finally:
            energy_check.spice_runs, energy_check.sta_power, energy_check.read_energies = saved
    return run


CORNERS = "fast tt 1.8 25\nslow ss 1.6 100\n"
SPICE = dict(POWERS)


def sta_off(share):
    """OpenSTA's activity powers with the clock figure off by share."""
    return dict(POWERS, held=POWERS["held"] * (1 + share), toggling=POWERS["toggling"] + POWERS["held"] * share)


TWO = {"fast": SPICE, "slow": SPICE}
UNEQUAL = {"fast.lib": sta_off(0.10), "slow.lib": sta_off(0.12)}
SPLIT = {"fast.lib": sta_off(0.10), "slow.lib": sta_off(0.151)}


# a flip-flop Liberty in the writer's form, cut to what the planter reads
SAMPLE = """library ("folsa_probe") {
    cell ("folsa_dfbbp_tg_1") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                rise_power ("energy_input_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.02, 0.03");
                }
                fall_power ("energy_input_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.01, 0.01");
                }
            }
        }
        pin ("D") {
            internal_power () {
                rise_power ("energy_input_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.04, 0.05");
                }
                fall_power ("energy_input_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.08, 0.08");
                }
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_2") {
                    values ("0.5, 0.7");
                }
            }
        }
        pin ("RESET_B") {
            internal_power () {
                rise_power ("energy_async_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.001");
                }
                fall_power ("energy_async_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.004, 0.005");
                }
            }
        }
        pin ("SET_B") {
            internal_power () {
                rise_power ("energy_async_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.002, 0.002");
                }
                fall_power ("energy_async_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.006, 0.007");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_2x2") {
                    values ("0.3, 0.4", \\
                            "0.5, 0.6");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_2x2") {
                    values ("0.1, 0.2", \\
                            "0.3, 0.4");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_2x2") {
                    values ("0.5, 0.5", \\
                            "0.5, 0.5");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_2x2") {
                    values ("0.25, 0.25", \\
                            "0.25, 0.25");
                }
            }
        }
    }
}
"""


def planted(edit, want, absent=()):
    """The planter's edit of SAMPLE holds the lines of want and none of
    absent, and keeps the delays and constraints."""
    def run(folder):
        def step():
            lines = SAMPLE.splitlines(keepends=True)
            changed = "".join(edit(lines, "sample.lib"))
            kept = all(text in changed for text in ('"0.3, 0.4"', '"0.5, 0.6"', '"0.5, 0.7"'))
            missing = [line for line in want if line not in changed]
            found = [line for line in absent if line in changed]
            if missing or found:
                print(f"  missing {missing}, found {found}")
            return kept and not missing and not found
        return captured(step)
    return run


def planter_refuses(group):
    def run(folder):
        cut = SAMPLE.replace('pin ("D")', 'pin ("E")').splitlines(keepends=True)
        return captured(lambda: plant_energy.scaled(plant_energy.GROUPS[group][0], 0.5)(cut, "sample.lib") and True)
    return run


CASES = [
    # the report's row of the instance
    ("a whole report reads", True, (reads(REPORT, 3.0001e-6),)),
    ("no header", False, (reads(REPORT.split("-\n", 1)[1], 3.0001e-6),), "no report_power -instances header"),
    ("a garbled row", False, (reads(HEADER + " 2.0e-06 1.0e-06 ff\n", 3.0001e-6),), "cannot read the report line"),
    ("a number that is not one", False, (reads(HEADER + " 2.0e-06 1.0e-06 1e-10 3.0e-0x6 ff\n", 3e-6),),
     "cannot read the report line"),
    ("no row for the instance", False,
     (reads(HEADER + " 2.0e-06 1.0e-06 1.0e-10 3.0001e-06 other\n", 3.0001e-6),), "no row for instance ff"),
    ("a row that does not add up", False, (reads(HEADER + " 2.0e-06 1.0e-06 1.0e-10 4.0e-06 ff\n", 4e-6),),
     "does not add up"),

    # one report for each activity
    ("every activity reported", True, (activities_read(report_of(ACTIVITIES)),)),
    ("an activity not reported", False, (activities_read(report_of(ACTIVITIES[:-1])),),
     f"no report of activity {ACTIVITIES[-1]}"),
    ("an activity reported twice", False, (activities_read(report_of(ACTIVITIES + ["held"])),),
     "an unexpected report of activity 'held'"),

    # the tolerance, over and under
    ("14.9 % over", True, (within(1.149e-6, 1e-6),)),
    ("15.1 % over", False, (within(1.151e-6, 1e-6),)),
    ("14.9 % under", True, (within(0.851e-6, 1e-6),)),
    ("15.1 % under", False, (within(0.849e-6, 1e-6),)),
    ("a transient of no power", False, (within(1e-6, 0.0),), "not a power to compare with"),

    # figures from activities
    ("figures are sums of activities", True,
     (figures_are(POWERS, {"clock": 4.0, "capture": 6.0, "data": 2.6, "set_reset": 4.9}),)),
    ("an activity without power", False,
     (figures_are({k: v for k, v in POWERS.items() if k != "reset"}, {}),), "no power for activity reset"),

    # judging every figure
    ("every figure inside", True, (judged(off("set_reset", -0.149), FLAT),)),
    ("one figure 15.1 % under", False, (judged(off("set_reset", -0.151), FLAT),), "set_reset (sets and resets"),
    ("one figure 15.1 % over", False, (judged(off("data", 0.151), FLAT),), "(+15.1 %), outside 15 %"),
    ("a figure missing", False, (judged({k: v for k, v in FLAT.items() if k != "reset"}, FLAT),),
     "no reset figure"),

    # the worse corner of an unequal pair, in both orders
    ("worse corner second", True, (worst_is({"a": biased("clock", 0.05), "b": biased("clock", -0.07)}, "clock", "b"),)),
    ("worse corner first", True, (worst_is({"b": biased("clock", -0.07), "a": biased("clock", 0.05)}, "clock", "b"),)),
    ("no corner", False, (worst_is({}, "clock", "a"),), "no corner to compare"),

    # OpenSTA's run
    ("OpenSTA's reports", True, (fake_sta(report_of(ACTIVITIES)),)),
    ("OpenSTA prints nothing", False, (fake_sta(""),), "no report of activity"),
    ("OpenSTA garbles a row", False, (fake_sta(report_of(ACTIVITIES[:1]) + "folsa activity toggling\n" + HEADER +
                                               " 2.000000e-06 ## ff\n"),), "cannot read the report line"),
    ("OpenSTA warns", False,
     (fake_sta("Warning: cell.lib line 1, library probe not found.\n" + report_of(ACTIVITIES)),), "OpenSTA: Warning"),
    ("OpenSTA exits 1", False, (fake_sta(report_of(ACTIVITIES), 1),), "(exit 1)"),
    ("a missing Liberty", False, (missing_liberty,), "no Liberty at"),

    # the transients
    ("a held transient", True, (fake_ngspice("held", [0.0, 0.0]),)),
    ("Q moves while D is held", False, (fake_ngspice("held", [0.0, 1.8]),), "Q is 1 1.5 periods into"),
    ("Q does not follow D", False, (fake_ngspice("toggling", [1.8, 1.8]),), "Q did not follow D"),
    ("Q not set", False, (fake_ngspice("set", [0.0, 0.0]),), "Q is 0 0.5 periods into the window, not 1"),
    ("Q between the rails", False, (fake_ngspice("set_reset", [1.8, 0.9]),), "Q is between the rails"),
    ("a measurement missing", False, (fake_ngspice("set_reset", [1.8]),), "no measurement q_1"),
    ("ngspice stops early", False, (fake_ngspice("held", [0.0, 0.0], done=False),), "ngspice failed on"),

    # the Liberty reader
    ("an input table at 0.1 ns", True, (liberty_energy(LIBERTY, ("CLK", None, "rise"), 0.03),)),
    ("an output table from its template", True,
     (liberty_energy(LIBERTY, ("Q", "CLK", "rise"), 0.25),)),
    ("a table below its index", True,
     (liberty_energy(LIBERTY.replace('index_1 ("0.05, 0.15");\n                    values ("0.02, 0.04")',
                                     'index_1 ("0.15, 0.25");\n                    values ("0.02, 0.04")'),
                     ("CLK", None, "rise"), 0.01),)),
    ("a group not closed", False, (liberty_energy(LIBERTY.rsplit("}", 1)[0], ("CLK", None, "rise"), 0.0),),
     "a group is not closed"),
    ("values that do not match", False,
     (liberty_energy(LIBERTY.replace('values ("0.02, 0.04")', 'values ("0.02, 0.04, 0.06")'),
                     ("CLK", None, "rise"), 0.0),), "do not match its indices"),
    ("a table given twice", False,
     (liberty_energy(LIBERTY.replace('related_pin : "CLK";\n                rise_power',
                                     'related_pin : "CLK";\n                rise_power ("energy_2x2") { values '
                                     '("1, 1", "1, 1"); }\n                rise_power'),
                     ("Q", "CLK", "rise"), 0.0),), "two rise_power tables of Q from CLK"),

    # planted copies judged against the Liberty's prediction
    ("a halved group that fails", True, (plant_case("fail", 0.5, "clock_pin"),)),
    ("a 5 % group that passes", True, (plant_case("pass", 1.05, "clock_pin"),)),
    ("a plant that cannot fail", False, (plant_case("fail", 0.9, "clock_pin"),), "cannot fail"),
    ("a 5 % plant on a bias near the limit", False, (plant_case("pass", 1.05, "clock_pin", bias=0.12),),
     "must pass, but the Liberty predicts clock outside 15 %"),
    ("OpenSTA off the prediction", False, (plant_case("fail", 0.5, "data_rise", moved_by=-0.3),),
     "moves data by -30.00 % in OpenSTA, the Liberty predicts -50.00 %"),
    ("a plant list", True, (plant_list("a a.patch fail\nb b.patch pass\n"),)),
    ("a plant list with another outcome", False, (plant_list("a a.patch fails\n"),),
     "a plant is NAME PATCH fail|pass"),
    ("an empty plant list", False, (plant_list("# none\n"),), "no plant"),

    # main, with stand-ins for the tools
    ("two corners that agree", True, (fake_main(CORNERS, ["fast=fast.lib", "slow=slow.lib"], TWO,
                                                {"fast.lib": POWERS, "slow.lib": POWERS}),)),
    ("the worse corner named, slow second", True,
     (fake_main(CORNERS, ["fast=fast.lib", "slow=slow.lib"], TWO, UNEQUAL, shows="worst clock: slow at +12.0 %"),)),
    ("the worse corner named, slow first", True,
     (fake_main(CORNERS, ["slow=slow.lib", "fast=fast.lib"], TWO, UNEQUAL, shows="worst clock: slow at +12.0 %"),)),
    ("one corner outside, slow second", False,
     (fake_main(CORNERS, ["fast=fast.lib", "slow=slow.lib"], TWO, SPLIT),),
     "FAIL: slow: OpenSTA's power of slow.lib differs from ngspice by more than 15 %"),
    ("one corner outside, slow first", False,
     (fake_main(CORNERS, ["slow=slow.lib", "fast=fast.lib"], TWO, SPLIT),),
     "FAIL: slow: OpenSTA's power of slow.lib differs from ngspice by more than 15 %"),
    ("a corner missing from the corner file", False,
     (fake_main(CORNERS, ["fast=fast.lib", "nokit=nokit.lib"], TWO, UNEQUAL),),
     "--lib nokit=nokit.lib: expected CORNER=LIBERTY with a corner of"),
    ("a corner given twice", False, (fake_main(CORNERS, ["fast=fast.lib", "fast=slow.lib"], TWO, UNEQUAL),),
     "corner fast given twice"),
    ("a garbled corner file", False, (fake_main("fast tt 1.8\n", ["fast=fast.lib"], TWO, UNEQUAL),),
     "a corner is NAME PROCESS VDD TEMPERATURE"),
    ("a plant list that is missing", False,
     (fake_main(CORNERS, ["fast=fast.lib"], TWO, UNEQUAL, ["--plants", "none.txt"]),), "no plant list at none.txt"),

    # the planter: whole output energy is 2 x the share plus the input edge's own
    ("whole output energy from CLK", True,
     (planted(plant_energy.whole_output_energy, ['values ("0.22, 0.42", \\\n', '"0.63, 0.83");\n']),)),
    ("whole output energy from SET_B takes its fall", True,
     (planted(plant_energy.whole_output_energy, ['values ("1.006, 1.006", \\\n', '"1.007, 1.007");\n']),)),
    ("CLK energy removed", True,
     (planted(plant_energy.no_clock_energy, ['        pin ("CLK") {\n            direction : "input";\n        }\n']),)),
    ("D rise halved alone", True,
     (planted(plant_energy.scaled(plant_energy.GROUPS["data_rise"][0], 0.5), ['values ("0.02, 0.025");\n', 'values ("0.08, 0.08");\n'],
              ['values ("0.04, 0.05");\n']),)),
    ("set outputs doubled", True,
     (planted(plant_energy.scaled(plant_energy.GROUPS["set_outputs"][0], 2.0),
              ['values ("1, 1", \\\n', 'values ("0.5, 0.5", \\\n', 'values ("0.1, 0.2", \\\n'],
              ['values ("0.25, 0.25", \\\n']),)),
    ("CLK pin raised by 5 %", True,
     (planted(plant_energy.scaled(plant_energy.GROUPS["clock_pin"][0], 1.05), ['values ("0.021, 0.0315");\n', 'values ("0.0105, 0.0105");\n',
                                                        'values ("0.1, 0.2", \\\n']),)),
    ("a group the Liberty lacks", False, (planter_refuses("data_fall"),), "pin D has no fall_power"),
]


def main():
    run_cases("energy_check self-test", CASES, lambda folder, run: run(folder))


if __name__ == "__main__":
    main()
