#!/usr/bin/env python3
# Self-test of widened_rule.py

import os
import stat
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "rules"))

from selftest import run_cases  # noqa: E402
from widened_rule import compare, read_dump  # noqa: E402
from rule_drc import RuleTestError, magic_drc, merge_boxes, write_rcfile, write_tech  # noqa: E402

# a contact and a diffusion, then the same moved in several ways
BASE = ["rect 66 44 390 410 560 580", "rect 65 20 350 235 1030 755"]


def dump(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as out:
        out.write("# probe\nunits 1e-06 1e-09\n" + "\n".join(lines) + "\nlabel 67 5 230 1190 A\n")
    return path


def moved(folder, wide_lines, names_rule=True, widening=10):
    base = read_dump(dump(folder, "base.txt", BASE))
    wide = read_dump(dump(folder, "wide.txt", wide_lines))
    return not compare("probe", base, wide, widening, names_rule)


def named(folder, wide_lines, expected):
    """The wrong moves of a probe, as compare names them."""
    base = read_dump(dump(folder, "base.txt", BASE))
    wide = read_dump(dump(folder, "wide.txt", wide_lines))
    found = compare("probe", base, wide, 10, True)
    print("\n".join(f"  {line}" for line in found))
    return found == expected


# a drc section in the kit's form, with a statement split over two lines
DECK = """tech
 format 35
 sky130A
end

drc
 width *li 170 "Local interconnect width < %d (li.1)"
 spacing *locali,rli *locali,rli,*obsli 170 touching_ok \\
\t"Local interconnect spacing < %d (li.3)"
 spacing alldifflv,var,varhvt \\
\t alldifflv,var,fomfill 270 touching_ok \\
\t"Diffusion spacing < %d (diff/tap.3)"
end
"""


def widens(folder, name, statement, tag, value, deck, expected):
    """write_tech on a small deck: the lines that change, or the refusal."""
    kit = os.path.join(folder, "kit.tech")
    with open(kit, "w") as out:
        out.write(deck)
    rule = {"statement": statement, "tag": tag, "value": value}
    try:
        write_tech(rule, value + 10, os.path.join(folder, "widened.tech"), kit)
    except RuleTestError as error:
        print(f"  {error}")
        return False, str(error)
    with open(os.path.join(folder, "widened.tech")) as out:
        changed = [line for old, line in zip(deck.splitlines(), out.read().splitlines()) if old != line]
    print("\n".join(f"  {line}" for line in changed))
    return changed == expected


def loads(folder, text):
    kit = os.path.join(folder, "kit.magicrc")
    with open(kit, "w") as out:
        out.write(text)
    try:
        write_rcfile(os.path.join(folder, "sky130A.tech"), os.path.join(folder, "widened.magicrc"), kit)
    except RuleTestError as error:
        print(f"  {error}")
        return False, str(error)
    with open(os.path.join(folder, "widened.magicrc")) as out:
        return f"tech load {{{os.path.join(folder, 'sky130A.tech')}}}" in out.read()


def merges(folder, boxes, expected):
    found = merge_boxes(boxes)
    print(f"  {found}")
    return found == expected


def fake_magic(folder, lines):
    """Magic's DRC of one probe cell, with magic replaced by a script that
    prints lines; TECH stands for the widened tech file."""
    mag = os.path.join(folder, "mag")
    os.makedirs(mag)
    for cell in ("folsa_tap_1", "probe"):
        with open(os.path.join(mag, cell + ".mag"), "w") as out:
            out.write("magic\ntech sky130A\nstring FIXED_BBOX 0 0 100 476\n<< end >>\n")
    tech = os.path.join(folder, "sky130A.tech")
    with open(tech, "w") as out:
        out.write("tech\nend\n")
    tool = os.path.join(folder, "bin", "magic")
    os.makedirs(os.path.dirname(tool))
    text = "\n".join(line.replace("TECH_FILE", tech) for line in lines)
    with open(tool, "w") as out:
        out.write("#!/bin/sh\ncat <<'END'\n" + text + "\nEND\n")
    os.chmod(tool, stat.S_IRWXU)
    path = os.environ["PATH"]
    os.environ["PATH"] = os.path.dirname(tool) + os.pathsep + path
    try:
        found = magic_drc(folder, ["probe"], tech)
    except RuleTestError as error:
        print(f"  {error}")
        return False, str(error)
    finally:
        os.environ["PATH"] = path
    print(f"  {found}")
    return found == {"probe": {"Local interconnect spacing < 0.18um (li.3)": [(50, 100, 150, 200)]}}


GOOD_MAGIC = ["TECH TECH_FILE", "STYLE drc(full)", "SCALE 0.005",
              "ERROR probe 10 20 30 40 Local interconnect spacing < 0.18um (li.3)",
              "ERROR probe 10 20 30 40 Local interconnect spacing < 0.18um (li.3)", "DONE probe", "TECH TECH_FILE"]


def reads(folder, lines):
    try:
        read_dump(dump(folder, "probe.txt", lines))
        return True
    except RuleTestError:
        return False


def script(folder, rule, sources, by=10):
    root = os.path.join(HERE, "..", "..")
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "widened_rule.py"), "--folsa", FOLSA,
         "--rules", os.path.join(root, "tech", "sky130A.rules"), "--template", os.path.join(root, "tech", "row7t.template"),
         "--rule", rule, "--by", str(by), "--work", folder, "--no-drc",
         *[os.path.join(root, source) for source in sources]],
        capture_output=True, text=True)
    return result.returncode == 0, result.stdout + result.stderr


CASES = [
    ("contact and diffusion edge moved by the widening", True,
     (moved, ["rect 66 44 380 410 550 580", "rect 65 20 340 235 1030 755"])),
    ("diffusion grown by the widening on both sides", True,
     (moved, ["rect 66 44 390 410 560 580", "rect 65 20 340 235 1040 755"])),
    ("moved by one grid step less", False,
     (moved, ["rect 66 44 385 410 555 580", "rect 65 20 350 235 1030 755"])),
    ("moved by twice the widening", False,
     (moved, ["rect 66 44 370 410 540 580", "rect 65 20 350 235 1030 755"])),
    ("moved along y by the widening", True,
     (moved, ["rect 66 44 390 420 560 590", "rect 65 20 350 235 1030 755"])),
    ("moved along y by one grid step less", False,
     (moved, ["rect 66 44 390 415 560 585", "rect 65 20 350 235 1030 755"])),
    ("moved along x and y by the widening at once", False,
     (moved, ["rect 66 44 400 420 570 590", "rect 65 20 350 235 1030 755"])),
    ("nothing moved in a cell that names the rule", False, (moved, BASE)),
    ("moved in a cell that does not name the rule", False,
     (moved, ["rect 66 44 380 410 550 580", "rect 65 20 350 235 1030 755"], False)),
    ("nothing moved in a cell that does not name the rule", True, (moved, BASE, False)),
    ("a wrong move is named by its layer and piece", True,
     (named, ["rect 66 44 395 410 565 580", "rect 65 20 350 235 1030 755"],
      ["probe: layer 66/44 moved by 5 nm at x 390 to 395, y 410 to 580",
       "probe: layer 66/44 moved by 5 nm at x 560 to 565, y 410 to 580"])),
    ("a wrong move along y is named by its piece", True,
     (named, ["rect 66 44 390 410 560 580", "rect 65 20 350 240 1030 760"],
      ["probe: layer 65/20 moved by 5 nm at x 350 to 1030, y 235 to 240",
       "probe: layer 65/20 moved by 5 nm at x 350 to 1030, y 755 to 760"])),
    ("the deck's statement is widened on its own line", True,
     (widens, "li.space", "spacing *locali,rli *locali,rli,*obsli 170 touching_ok", "li.3", 170, DECK,
      [" spacing *locali,rli *locali,rli,*obsli 180 touching_ok \\"])),
    ("a value on a continuation line is widened there", True,
     (widens, "diff.space", "spacing alldifflv,... alldifflv,... 270 touching_ok", "diff/tap.3", 270, DECK,
      ["\t alldifflv,var,fomfill 280 touching_ok \\"])),
    ("a width of the same value is left alone", True,
     (widens, "li.w", "width *li 170", "li.1", 170, DECK,
      [' width *li 180 "Local interconnect width < %d (li.1)"'])),
    ("a statement missing from the deck fails", False,
     (widens, "li.space", "spacing *locali *locali 170 touching_ok", "li.3", 170, DECK, []),
     "is found 0 times"),
    ("a statement with another tag is not taken", False,
     (widens, "li.space", "spacing *locali,rli *locali,rli,*obsli 170 touching_ok", "li.2", 170, DECK, []),
     "is found 0 times"),
    ("a statement found twice fails", False,
     (widens, "li.w", "width *li 170", "li.1", 170, DECK.replace(" width *li 170", " width *li 170 \"Other width < %d (li.1)\"\n width *li 170", 1),
      []),
     "is found 2 times"),
    ("a value written twice in its statement fails", False,
     (widens, "diff.space", "spacing alldifflv,... alldifflv,... 270 touching_ok", "diff/tap.3", 270,
      DECK.replace("alldifflv,var,varhvt", "alldifflv,270"), []), "2 times, not once"),
    ("a deck without a drc section fails", False,
     (widens, "li.w", "width *li 170", "li.1", 170, DECK.replace("\ndrc\n", "\nextract\n"), []),
     "0 drc sections"),
    ("a drc section that is not closed fails", False,
     (widens, "li.w", "width *li 170", "li.1", 170, DECK[:DECK.rindex("end")], []), "is not closed"),
    ("the start-up file loads the widened deck", True,
     (loads, "set a 1\ntech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech\nsnap lambda\n")),
    ("a start-up file without a tech load fails", False, (loads, "set a 1\n"), "0 'tech load' lines"),
    ("touching error boxes are joined", True, (merges, [(0, 0, 2, 2), (2, 0, 4, 2), (9, 9, 10, 10)],
                                               [(0, 0, 4, 2), (9, 9, 10, 10)])),
    ("boxes joined through a third are one", True, (merges, [(0, 0, 1, 1), (5, 0, 6, 1), (1, 0, 5, 1)],
                                                    [(0, 0, 6, 1)])),
    ("Magic's errors are read in nm, once each", True, (fake_magic, GOOD_MAGIC)),
    ("Magic that ran with another tech file fails", False,
     (fake_magic, [line.replace("TECH TECH_FILE", "TECH /magic/sys/minimum.tech") for line in GOOD_MAGIC]),
     "Magic ran with the tech file /magic/sys/minimum.tech"),
    ("Magic in another DRC style fails", False,
     (fake_magic, [line.replace("drc(full)", "default") for line in GOOD_MAGIC]), "not drc(full)"),
    ("Magic that does not name its tech file after the cells fails", False,
     (fake_magic, GOOD_MAGIC[:-1]), "did not report its tech file"),
    ("Magic errors before a scale fail", False,
     (fake_magic, [line for line in GOOD_MAGIC if not line.startswith("SCALE")]), "no scale"),
    ("Magic with no result for a cell fails", False,
     (fake_magic, [line for line in GOOD_MAGIC if not line.startswith("DONE")]), "no result for probe"),
    ("a garbled dump line is refused", False, (reads, ["rect 66 44 390 410 560"])),
    ("a dump with no shapes is refused", False, (reads, [])),
    ("a rule missing from the table fails", False,
     (script, "licon.gate_gap", ["tests/cases/layout/tap_ptap_only.sym"]), "licon.gate_gap is not in"),
    ("a cell that stops folsa gen leaves the other to be judged", False,
     (script, "licon.poly_pdiff_space", ["tests/cases/layout/tight_pfet.sym", "tests/cases/layout/tap_ptap_only.sym"]),
     "judged 1 of 2 cells: tap_ptap_only; not judged: tight_pfet"),
    ("the cell that stops folsa gen fails", False,
     (script, "licon.poly_pdiff_space", ["tests/cases/layout/tight_pfet.sym", "tests/cases/layout/tap_ptap_only.sym"]),
     "FAIL: tight_pfet: does not regenerate with widened: "),
    ("a widening that is not positive fails", False,
     (script, "licon.poly_pdiff_space", ["tests/cases/layout/tap_ptap_only.sym"], 0), "the widening must be positive"),
]


def run(folder, check, *arguments):
    return check(folder, *arguments)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: test_widened_rule.py FOLSA")
    FOLSA = os.path.abspath(sys.argv[1])
    run_cases("widened_rule", CASES, run)
