#!/usr/bin/env python3
# Self-test of cell_count.py

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from selftest import run_cases  # noqa: E402

CELLS = ["folsa_inv_1", "folsa_buf_2", "folsa_conb_1", "folsa_tap_1", "folsa_fill_1", "folsa_dfbbp_tg_1"]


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


def without(master, keep=0):
    """The block with all but keep instances of master removed."""
    entries = []
    for entry in BLOCK:
        if entry[1] == master:
            if not keep:
                continue
            keep -= 1
        entries.append(entry)
    return entries


def run(folder, phrase, changes):
    """Run the check on the probe files with some of them changed (None
    removes a file). A failure counts only with its phrase."""
    files = {"folsa.toml": config(), "6_final.def": block(), **changes}
    for name, text in files.items():
        if text is not None:
            with open(os.path.join(folder, name), "w") as out:
                out.write(text)

    result = subprocess.run([sys.executable, os.path.join(HERE, "cell_count.py"), "--config",
                             os.path.join(folder, "folsa.toml"), "--def", os.path.join(folder, "6_final.def")],
                            capture_output=True, text=True)
    print(result.stdout.rstrip())
    if result.stderr:
        print(result.stderr.rstrip())

    # A crash or a failure for another reason matches neither outcome, so
    # it returns None rather than True or False.
    if result.returncode and not any(line.startswith("FAIL:") and phrase in line
                                     for line in result.stdout.splitlines()):
        print(f"the failure does not say '{phrase}'")
        return None
    return result.returncode == 0


CASES = [
    ("the complete block", True, ("", {})),
    ("folsa_conb_1 with exactly one instance", True, ("", {"6_final.def": block(without("folsa_conb_1", keep=1))})),
    ("semicolons touching the orientation", True, ("", {"6_final.def": block().replace(" N ;\n", " N;\n").replace(" FS ;\n", " FS;\n")})),
    ("no folsa_inv_1, first in the list", False,
     ("folsa_inv_1 has no instance", {"6_final.def": block(without("folsa_inv_1"))})),
    ("no folsa_dfbbp_tg_1, last in the list", False,
     ("folsa_dfbbp_tg_1 has no instance", {"6_final.def": block(without("folsa_dfbbp_tg_1"))})),
    ("no folsa_inv_1, with the list reversed", False,
     ("folsa_inv_1 has no instance", {"folsa.toml": config(CELLS[::-1]), "6_final.def": block(without("folsa_inv_1"))})),
    ("a foreign master", False,
     ("master nokit_inv_1 is not a library cell",
      {"6_final.def": block(BLOCK + [("u_extra", "nokit_inv_1", " + PLACED ( 20000 4000 ) N")])})),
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
