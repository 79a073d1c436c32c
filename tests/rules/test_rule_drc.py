#!/usr/bin/env python3
# Self-test of rule_drc.py

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from rule_drc import tags_of  # noqa: E402
from selftest import run_cases  # noqa: E402

FOLSA = os.path.join(ROOT, "build", "cmake", "folsa")
DIFF_SPACE = open(os.path.join(ROOT, "tests", "cases", "rules", "rule_diff_space.sym")).read()


def setup(folder, table_edit=None, pending="", cases=None, tighter=""):
    """A copy of the inputs, with one edit of the table and the given
    pending rows, structures and tighter values."""
    table = os.path.join(folder, "rules")
    with open(os.path.join(ROOT, "tech", "sky130A.rules")) as source, open(table, "w") as out:
        for line in source:
            out.write(table_edit(line) if table_edit else line)
    case_folder = os.path.join(folder, "cases")
    os.makedirs(case_folder)
    for name, text in (cases or {}).items():
        with open(os.path.join(case_folder, name), "w") as out:
            out.write(text)
    with open(os.path.join(case_folder, "tighter.txt"), "w") as out:
        out.write(tighter)
    with open(os.path.join(folder, "pending"), "w") as out:
        out.write(pending)
    return table, case_folder


def drive(folder, table, case_folder, rules, env=None):
    command = [sys.executable, os.path.join(HERE, "rule_drc.py"), "--folsa", FOLSA, "--rules", table,
               "--template", os.path.join(ROOT, "tech", "row7t.template"), "--cases", case_folder,
               "--tap", os.path.join(ROOT, "cells", "folsa_tap_1.sym"), "--pending", os.path.join(folder, "pending"),
               "--work", os.path.join(folder, "work")] + rules
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    output = result.stdout + result.stderr
    print("   " + output.strip().replace("\n", "\n   "))
    return result.returncode, output


def diff_space_case(spacing="diff.space"):
    return {"rule_diff_space.sym": DIFF_SPACE.replace("(2 + diff.space,", f"(2 + {spacing},"),
            "rule_diff_space.cdl": ".subckt rule_diff_space VGND VNB VPB VPWR\n.ends\n"}


def expect(code, output, want_code, text):
    return code == want_code and text in output


def clean_and_flagged(folder):
    table, cases = setup(folder, cases=diff_space_case())
    return expect(*drive(folder, table, cases, ["diff.space"]), 0, "ok    diff.space")


def no_structure(folder):
    table, cases = setup(folder)
    return expect(*drive(folder, table, cases, ["li.space"]), 1, "no test structure")


def not_clean_at_value(folder):
    table, cases = setup(folder, cases=diff_space_case("diff.space - diff.width"))
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "not clean at 270")


def not_flagged_when_tighter(folder):
    # one step over Magic's 270 nm still passes Magic when tightened
    edit = lambda line: line.replace("diff.space            270", "diff.space            275")
    table, cases = setup(folder, edit, cases=diff_space_case())
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "not flagged at 270")


def listed_but_flagged(folder):
    table, cases = setup(folder, pending="release1:rule:diff.space  thought blind\n", cases=diff_space_case())
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "listed as a miss")


def listed_miss_passes(folder):
    edit = lambda line: line.replace("diff.space            270", "diff.space            275")
    table, cases = setup(folder, edit, pending="release1:rule:diff.space  probe\n", cases=diff_space_case())
    return expect(*drive(folder, table, cases, ["diff.space"]), 0, "miss  diff.space")


def pending_row_without_reason(folder):
    table, cases = setup(folder, pending="release1:rule:diff.space\n", cases=diff_space_case())
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "gives no reason")


def pending_row_of_unknown_rule(folder):
    table, cases = setup(folder, pending="release1:rule:diff.gap  probe\n", cases=diff_space_case())
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "not in the rule table")


def grid_case():
    folder = os.path.join(ROOT, "tests", "cases", "rules")
    return {name: open(os.path.join(folder, name)).read() for name in ("rule_mfg_grid.sym", "rule_mfg_grid.cdl")}


def refused_when_tighter(folder, pending=""):
    # a 1 nm grid puts an edge off the .mag view's 5 nm unit
    table, cases = setup(folder, pending=pending, cases=grid_case(), tighter="mfg.grid 1\n")
    return drive(folder, table, cases, ["mfg.grid"])


def refused_and_listed(folder):
    return expect(*refused_when_tighter(folder, "release1:rule:mfg.grid  probe\n"), 0, "miss  mfg.grid: refused at 1")


def refused_and_not_listed(folder):
    return expect(*refused_when_tighter(folder), 1, "does not compile at 1")


def garbled_table(folder):
    table, cases = setup(folder, lambda line: line.replace("diff.space            270", "diff.space  wide"),
                         cases=diff_space_case())
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "cannot read the rule line")


def tighter_not_tighter(folder):
    table, cases = setup(folder, cases=diff_space_case(), tighter="diff.space 270\n")
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "is not tighter")


def garbled_tighter(folder):
    table, cases = setup(folder, cases=diff_space_case(), tighter="diff.space\n")
    return expect(*drive(folder, table, cases, ["diff.space"]), 1, "expected 'rule value'")


def magic_missing(folder):
    table, cases = setup(folder, cases=diff_space_case())
    bare = os.path.join(folder, "bin")
    os.makedirs(bare)
    env = dict(os.environ, PATH=bare)
    return expect(*drive(folder, table, cases, ["diff.space"], env), 1, "magic is not on PATH")


def tags(folder):
    return (tags_of("poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)") == ["licon.9", "psdm.5a"]
            and "licon.1" not in tags_of("Diffusion contact to gate < 0.055um (licon.11)")
            and tags_of("no tag here") == [])


CASES = [
    ("a structure clean at the value and flagged one step tighter passes", True, clean_and_flagged),
    ("a rule with no structure fails", True, no_structure),
    ("a structure not clean at the value fails", True, not_clean_at_value),
    ("a tighter structure that Magic does not flag fails", True, not_flagged_when_tighter),
    ("a listed miss that Magic flags fails", True, listed_but_flagged),
    ("a listed miss that Magic does not flag passes as a miss", True, listed_miss_passes),
    ("a listed tighter structure that the compiler refuses passes as a miss", True, refused_and_listed),
    ("an unlisted tighter structure that the compiler refuses fails", True, refused_and_not_listed),
    ("a pending row with no reason fails", True, pending_row_without_reason),
    ("a pending row for a rule not in the table fails", True, pending_row_of_unknown_rule),
    ("a garbled table line fails", True, garbled_table),
    ("a tighter value that is not tighter fails", True, tighter_not_tighter),
    ("a garbled tighter line fails", True, garbled_tighter),
    ("a missing Magic fails", True, magic_missing),
    ("tags are read whole, and composite tags apart", True, tags),
]


def main():
    if not os.access(FOLSA, os.X_OK):
        print(f"FAIL: no compiler at {FOLSA}")
        return 1
    run_cases("rule_drc self-test", [(name, want, (case,)) for name, want, case in CASES],
              lambda folder, case: case(folder))


if __name__ == "__main__":
    sys.exit(main())
