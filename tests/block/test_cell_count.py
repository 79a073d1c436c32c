#!/usr/bin/env python3
# Self-test of cell_count.py

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from selftest import run_cases  # noqa: E402

CELLS = ["folsa_inv_1", "folsa_buf_2", "folsa_conb_1", "folsa_tap_1", "folsa_fill_1", "folsa_dfbbp_tg_1"]

# The antenna cell stands for one of class CORE ANTENNACELL, which the flow
# places only where antenna repair needs a diode.
ANTENNA = "folsa_antenna_1"


def config(cells=CELLS):
    # the included file is never written, because only [library] is read
    listed = ", ".join(f'"{cell}"' for cell in cells)
    return f'include = "folsa.limits.toml"\n\n[vars]\nsite = "folsa7t"\n\n[library]\ncells = [{listed}]\ntap = "folsa_tap_1"\n'


# instance, master and placement, as the flow writes them
BLOCK = [
    ("TAP_TAPCELL_ROW_0_1", "folsa_tap_1", " + SOURCE DIST + FIXED ( 4000 4000 ) N"),
    ("TAP_TAPCELL_ROW_1_2", "folsa_tap_1", " + SOURCE DIST + FIXED ( 4000 6380 ) FS"),
    ("FILLER_0_10", "folsa_fill_1", " + SOURCE DIST + PLACED ( 8600 4000 ) N"),
    ("FILLER_1_14", "folsa_fill_1", " + SOURCE DIST + PLACED ( 10440 6380 ) FS"),
    ("u_clk_buf0", "folsa_buf_2", " + PLACED ( 5380 4000 ) N"),
    ("u_clk_buf1", "folsa_buf_2", " + PLACED ( 5380 6380 ) FS"),
    ("u_set_inv", "folsa_inv_1", " + PLACED ( 9060 4000 ) N"),
    ("u_set_inv0", "folsa_inv_1", " + PLACED ( 9060 6380 ) FS"),
    ("u_tie", "folsa_conb_1", " + PLACED ( 11360 4000 ) N"),
    ("u_tie_lo", "folsa_conb_1", " + PLACED ( 11360 6380 ) FS"),
    ("bits\\[0\\].u_reg", "folsa_dfbbp_tg_1", "\n      + PLACED ( 14580 4000 ) N"),
    ("bits\\[1\\].u_reg", "folsa_dfbbp_tg_1", "\n      + PLACED ( 14580 6380 ) FS"),
]


def block(entries=BLOCK, count=None, components=True, end=True):
    """A small routed DEF around the given COMPONENTS entries."""
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN probe_block ;",
             "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 40000 12000 ) ;",
             "ROW ROW_0 folsa7t 4000 4000 N DO 60 BY 1 STEP 460 0 ;"]
    if components:
        lines.append(f"COMPONENTS {len(entries) if count is None else count} ;")
        lines += [f"    - {name} {master}{placement} ;" for name, master, placement in entries]
        lines.append("END COMPONENTS")
    lines += ["PINS 1 ;", "    - clk + NET clk + DIRECTION INPUT + USE SIGNAL", "      + PLACED ( 0 6000 ) E ;",
              "END PINS", "NETS 1 ;", "    - clk ( PIN clk ) ( u_clk_buf0 A ) + USE SIGNAL ;", "END NETS"]
    if end:
        lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def drawn(cells=CELLS):
    """Files of a cells/ folder, one .sym for each cell."""
    return {f"cells/{cell}.sym": f"# {cell}\ncell {cell}\nsites 1\n" for cell in cells}


def marked(name, placement, entries=BLOCK):
    """The block with the placement of one instance replaced."""
    return [(instance, master, placement if instance == name else text) for instance, master, text in entries]


def repaired(count, entries=BLOCK):
    """The block after antenna repair added count diodes."""
    return entries + [(f"ANTENNA_{index}", ANTENNA, f" + SOURCE TIMING + PLACED ( {20000 + 460 * index} 4000 ) N")
                      for index in range(count)]


def without(master, keep=0, entries=BLOCK):
    """The block with all but keep instances of master removed."""
    kept = []
    for entry in entries:
        if entry[1] == master:
            if not keep:
                continue
            keep -= 1
        kept.append(entry)
    return kept


def run(folder, phrase, changes):
    """Run the check on the probe files with some of them changed (None
    removes a file). A pass or a failure counts only with its phrase."""
    files = {"folsa.toml": config(), "6_final.def": block(), **drawn(), **changes}
    for name, text in files.items():
        if text is not None:
            os.makedirs(os.path.dirname(os.path.join(folder, name)), exist_ok=True)
            with open(os.path.join(folder, name), "w") as out:
                out.write(text)

    result = subprocess.run([sys.executable, os.path.join(HERE, "cell_count.py"),
                             "--cells", os.path.join(folder, "cells"), "--config", os.path.join(folder, "folsa.toml"),
                             "--def", os.path.join(folder, "6_final.def")],
                            capture_output=True, text=True)
    print(result.stdout.rstrip())
    if result.stderr:
        print(result.stderr.rstrip())

    # A crash, or an outcome that does not say the phrase, matches neither
    # outcome, so it returns None rather than True or False.
    verdict = "FAIL:" if result.returncode else "PASS:"
    if not any(line.startswith(verdict) and phrase in line for line in result.stdout.splitlines()):
        print(f"no {verdict} line says '{phrase}'")
        return None
    return result.returncode == 0


CASES = [
    ("the complete block", True, ("all 6 drawn cells are placed, 12 instances", {})),
    ("folsa_conb_1 with exactly one instance", True,
     ("11 instances", {"6_final.def": block(without("folsa_conb_1", keep=1))})),
    ("semicolons touching the orientation", True,
     ("12 instances", {"6_final.def": block().replace(" N ;\n", " N;\n").replace(" FS ;\n", " FS;\n")})),
    ("no folsa_inv_1, first in the list", False,
     ("folsa_inv_1 has no instance", {"6_final.def": block(without("folsa_inv_1"))})),
    ("no folsa_dfbbp_tg_1, last in the list", False,
     ("folsa_dfbbp_tg_1 has no instance", {"6_final.def": block(without("folsa_dfbbp_tg_1"))})),
    ("no folsa_inv_1, with the list reversed", False,
     ("folsa_inv_1 has no instance", {"folsa.toml": config(CELLS[::-1]), "6_final.def": block(without("folsa_inv_1"))})),
    ("a foreign master", False,
     ("master nokit_inv_1 is not a drawn cell",
      {"6_final.def": block(BLOCK + [("u_extra", "nokit_inv_1", " + PLACED ( 20000 4000 ) N")])})),

    # drawn cells against the sign-off list
    ("folsa_inv_1 dropped from the list and the block", False,
     ("folsa_inv_1 has no instance", {"folsa.toml": config(CELLS[1:]), "6_final.def": block(without("folsa_inv_1"))})),
    ("folsa_dfbbp_tg_1 dropped from the list and the block", False,
     ("folsa_dfbbp_tg_1 has no instance",
      {"folsa.toml": config(CELLS[:-1]), "6_final.def": block(without("folsa_dfbbp_tg_1"))})),
    ("folsa_inv_1 dropped from the list alone", False,
     ("folsa_inv_1 is drawn in", {"folsa.toml": config(CELLS[1:])})),
    ("a listed cell that is not drawn", False,
     ("nokit_nand2_1 is in [library] cells", {"folsa.toml": config(CELLS + ["nokit_nand2_1"])})),
    ("the fill cell not drawn", False,
     ("folsa_fill_1 is in [library] cells", {"cells/folsa_fill_1.sym": None})),

    # antenna repair
    ("antenna repair adds diodes of a drawn cell", True,
     ("all 7 drawn cells are placed, 16 instances",
      {**drawn(CELLS + [ANTENNA]), "folsa.toml": config(CELLS + [ANTENNA]), "6_final.def": block(repaired(4))})),
    ("antenna repair adds diodes, folsa_buf_2 dropped", False,
     ("folsa_buf_2 has no instance", {**drawn(CELLS + [ANTENNA]), "folsa.toml": config(CELLS + [ANTENNA]),
                                      "6_final.def": block(without("folsa_buf_2", entries=repaired(4)))})),
    ("an antenna cell that repair never placed", False,
     (f"{ANTENNA} has no instance", {**drawn(CELLS + [ANTENNA]), "folsa.toml": config(CELLS + [ANTENNA])})),

    # placement status
    ("u_tie UNPLACED, another folsa_conb_1 placed", False,
     ("instance u_tie (folsa_conb_1) is UNPLACED", {"6_final.def": block(marked("u_tie", " + UNPLACED"))})),
    ("u_tie_lo UNPLACED, the first folsa_conb_1 placed", False,
     ("instance u_tie_lo (folsa_conb_1) is UNPLACED", {"6_final.def": block(marked("u_tie_lo", " + UNPLACED"))})),
    ("the only folsa_conb_1 UNPLACED", False,
     ("folsa_conb_1 has no PLACED or FIXED instance",
      {"6_final.def": block(marked("u_tie", " + UNPLACED", without("folsa_conb_1", keep=1)))})),
    ("u_tie with no placement status", False,
     ("instance u_tie (folsa_conb_1) has no placement status", {"6_final.def": block(marked("u_tie", ""))})),
    ("u_tie with a source and no placement status", False,
     ("instance u_tie (folsa_conb_1) has no placement status",
      {"6_final.def": block(marked("u_tie", " + SOURCE NETLIST"))})),
    ("u_tie COVER", False,
     ("instance u_tie (folsa_conb_1) is COVER", {"6_final.def": block(marked("u_tie", " + COVER ( 11360 4000 ) N"))})),
    ("every instance FIXED", True,
     ("all 6 drawn cells are placed, 12 instances", {"6_final.def": block().replace("+ PLACED", "+ FIXED")})),
    ("PLACED without its orientation", False,
     ("cannot read the placement '+ PLACED ( 11360 4000 )' of u_tie",
      {"6_final.def": block(marked("u_tie", " + PLACED ( 11360 4000 )"))})),
    ("PLACED with a garbled point", False,
     ("cannot read the placement '+ PLACED ( 11360 4OOO ) N' of u_tie",
      {"6_final.def": block(marked("u_tie", " + PLACED ( 11360 4OOO ) N"))})),
    ("UNPLACED with a point", False,
     ("cannot read the placement '+ UNPLACED ( 11360 4000 ) N' of u_tie",
      {"6_final.def": block(marked("u_tie", " + UNPLACED ( 11360 4000 ) N"))})),
    ("both PLACED and UNPLACED", False,
     ("instance u_tie has 2 placement statuses",
      {"6_final.def": block(marked("u_tie", " + PLACED ( 11360 4000 ) N + UNPLACED"))})),

    # inputs
    ("missing cells folder", False, ("cannot read", {name: None for name in drawn()})),
    ("cells folder without a .sym file", False,
     ("holds no .sym file", {**{name: None for name in drawn()}, "cells/folsa_inv_1.cdl": ""})),
    ("missing DEF", False, ("cannot read", {"6_final.def": None})),
    ("missing configuration", False, ("cannot read", {"folsa.toml": None})),
    ("configuration that does not parse", False, ("cannot read", {"folsa.toml": config() + "cells = \n"})),
    ("configuration with no [library]", False,
     ("has no [library] cells list", {"folsa.toml": config().split("[library]")[0]})),
    ("configuration with no cells", False, ("[library] cells is empty", {"folsa.toml": config([])})),
    ("DEF without COMPONENTS", False, ("has no COMPONENTS section", {"6_final.def": block(components=False)})),
    ("COMPONENTS count one high", False,
     ("COMPONENTS says 13 but 12 entries were read", {"6_final.def": block(count=len(BLOCK) + 1)})),
    ("COMPONENTS count one low", False,
     ("COMPONENTS says 11 but 12 entries were read", {"6_final.def": block(count=len(BLOCK) - 1)})),
    ("garbled entry", False, ("cannot read the entry '- u1 ;'", {"6_final.def": block().replace(
        "    - u_tie folsa_conb_1 + PLACED ( 11360 4000 ) N ;", "    - u_tie folsa_conb_1 + PLACED ( 11360 4000 ) N ;\n    - u1 ;")})),
    ("entry without its semicolon", False, ("the entry does not end with ';'", {"6_final.def": block().replace(
        "( 11360 4000 ) N ;", "( 11360 4000 ) N")})),
    ("instance placed twice", False, ("instance u_tie is placed twice", {"6_final.def": block(BLOCK + [BLOCK[8]])})),
    ("DEF cut inside COMPONENTS", False, ("is not closed", {"6_final.def": block().split("    - u_tie")[0]})),
    ("DEF cut before END DESIGN", False, ("has no END DESIGN", {"6_final.def": block(end=False)})),
]


if __name__ == "__main__":
    run_cases("test_cell_count", CASES, run)
