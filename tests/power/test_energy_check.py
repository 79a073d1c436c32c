#!/usr/bin/env python3
# Self-test of energy_check.py and plant_energy.py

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


def reads(text, want_total):
    def run(folder):
        try:
            found = energy_check.read_power_report(text, "report")
        except energy_check.CheckFailure as error:
            print(f"  {error}")
            return False
        return abs(found["total"] - want_total) < 1e-15
    return run


def within(figure, reference):
    def run(folder):
        try:
            return energy_check.compare(figure, reference, "held")[1]
        except energy_check.CheckFailure as error:
            print(f"  {error}")
            return False
    return run


def fake_sta(output, status=0):
    """OpenSTA replaced by a script that prints output."""
    def run(folder):
        tool = os.path.join(folder, "sta")
        with open(tool, "w") as script:
            script.write("#!/bin/sh\ncat <<'END'\n" + output + "END\nexit " + str(status) + "\n")
        os.chmod(tool, stat.S_IRWXU)
        liberty = os.path.join(folder, "cell.lib")
        with open(liberty, "w") as out:
            out.write("library (probe) { }\n")
        path = os.environ["PATH"]
        os.environ["PATH"] = folder + os.pathsep + path
        try:
            return energy_check.sta_power(liberty, "held", os.path.join(folder, "work"))["total"] > 0
        except energy_check.CheckFailure as error:
            print(f"  {error}")
            return False
        finally:
            os.environ["PATH"] = path
    return run


def missing_liberty(folder):
    try:
        energy_check.sta_power(os.path.join(folder, "none.lib"), "held", folder)
        return True
    except energy_check.CheckFailure as error:
        print(f"  {error}")
        return False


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
    }
}
"""


def planted(edit, want):
    """The planter's edit of SAMPLE holds the lines of want, and keeps the delays."""
    def run(folder):
        lines = SAMPLE.splitlines(keepends=True)
        changed = "".join(edit(lines, "sample.lib"))
        kept = '"0.3, 0.4"' in changed and '"0.5, 0.6"' in changed
        return kept and all(line in changed for line in want)
    return run


CASES = [
    # the report's row of the instance
    ("a whole report reads", True, (reads(REPORT, 3.0001e-6),)),
    ("no header", False, (reads(REPORT.split("-\n", 1)[1], 3.0001e-6),)),
    ("a garbled row", False, (reads(HEADER + " 2.0e-06 1.0e-06 ff\n", 3.0001e-6),)),
    ("a number that is not one", False, (reads(HEADER + " 2.0e-06 1.0e-06 1e-10 3.0e-0x6 ff\n", 3e-6),)),
    ("no row for the instance", False, (reads(HEADER + " 2.0e-06 1.0e-06 1.0e-10 3.0001e-06 other\n", 3e-6),)),
    ("a row that does not add up", False, (reads(HEADER + " 2.0e-06 1.0e-06 1.0e-10 4.0e-06 ff\n", 4e-6),)),

    # the tolerance, over and under
    ("14.9 % over", True, (within(1.149e-6, 1e-6),)),
    ("15.1 % over", False, (within(1.151e-6, 1e-6),)),
    ("14.9 % under", True, (within(0.851e-6, 1e-6),)),
    ("15.1 % under", False, (within(0.849e-6, 1e-6),)),
    ("a transient of no power", False, (within(1e-6, 0.0),)),

    # OpenSTA's run
    ("OpenSTA's report", True, (fake_sta(REPORT),)),
    ("OpenSTA prints nothing", False, (fake_sta(""),)),
    ("OpenSTA garbles its row", False, (fake_sta(HEADER + " 2.000000e-06 ## ff\n"),)),
    ("OpenSTA warns", False, (fake_sta("Warning: cell.lib line 1, library probe not found.\n" + REPORT),)),
    ("OpenSTA exits 1", False, (fake_sta(REPORT, 1),)),
    ("a missing Liberty", False, (missing_liberty,)),

    # the planter: whole output energy is 2 x the share plus the input edge's own
    ("whole output energy from CLK", True,
     (planted(plant_energy.whole_output_energy, ['values ("0.22, 0.42", \\\n', '"0.63, 0.83");\n']),)),
    ("whole output energy from SET_B takes its fall", True,
     (planted(plant_energy.whole_output_energy, ['values ("1.006, 1.006", \\\n', '"1.007, 1.007");\n']),)),
    ("CLK energy removed", True,
     (planted(plant_energy.no_clock_energy, ['        pin ("CLK") {\n            direction : "input";\n        }\n']),)),
]


def main():
    run_cases("energy_check self-test", CASES, lambda folder, run: run(folder))


if __name__ == "__main__":
    main()
