#!/usr/bin/env python3
# Self-test of cell_facts.py

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CELL = "probe_cell"

TEMPLATE = """# probe row
height 2380
site.width 460   # nm
site.name folsa7t
"""

FACTS = f"""# cell sites transistors
{CELL} 3 2
other_cell 1 0
"""

LEF = f"""VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO {CELL}
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN {CELL} ;
  SIZE 1.38 BY 2.38 ;
  SYMMETRY Y ;
  SITE folsa7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 0.595 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0.5 0.5 0.8 1.0 ;
  END
END {CELL}
END LIBRARY
"""

CDL = f"""* probe netlist
.subckt other_cell A Y VPWR VGND VPB VNB
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt {CELL} A Y
+ VPWR VGND VPB VNB
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def run_case(base, name, expect, lef=LEF, template=TEMPLATE, facts=FACTS, cdl=CDL, cells=(CELL,)):
    """Run cell_facts on made-up inputs; expect is None for a pass, else a phrase of the failure."""
    folder = os.path.join(base, name)
    paths = {
        "lef": os.path.join(folder, "lef", f"{CELL}.lef"),
        "template": os.path.join(folder, "row.template"),
        "facts": os.path.join(folder, "facts.txt"),
        "cdl": os.path.join(folder, "cells", f"{CELL}.cdl"),
    }
    for key, text in (("lef", lef), ("template", template), ("facts", facts), ("cdl", cdl)):
        os.makedirs(os.path.dirname(paths[key]), exist_ok=True)
        if text is not None:
            with open(paths[key], "w") as output:
                output.write(text)

    command = [sys.executable, os.path.join(HERE, "cell_facts.py"), *cells,
               "--facts", paths["facts"], "--template", paths["template"],
               "--lef-dir", os.path.dirname(paths["lef"]), "--cells-dir", os.path.dirname(paths["cdl"])]
    result = subprocess.run(command, capture_output=True, text=True)
    if expect is None:
        good = result.returncode == 0
        detail = result.stdout.splitlines()[0] if result.stdout else "(no output)"
    else:
        found = [line for line in result.stdout.splitlines() if expect in line]
        good = result.returncode != 0 and bool(found)
        detail = found[0].strip() if found else f"no line with '{expect}'"
    print(f"case {name}: rc {result.returncode}, {'ok' if good else 'WRONG'}: {detail}")
    return good


def main():
    size = "SIZE 1.38 BY 2.38 ;"
    extra_device = "MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    with tempfile.TemporaryDirectory(prefix="test_cell_facts_") as base:
        cases = [
            run_case(base, "match", None),
            run_case(base, "height_2.385", "height 2.385 um", lef=LEF.replace(size, "SIZE 1.38 BY 2.385 ;")),
            run_case(base, "height_2.375", "height 2.375 um", lef=LEF.replace(size, "SIZE 1.38 BY 2.375 ;")),
            run_case(base, "height_off_grid", "off the 5 nm grid", lef=LEF.replace(size, "SIZE 1.38 BY 2.3801 ;")),
            run_case(base, "height_not_number", "is not a number", lef=LEF.replace(size, "SIZE 1.38 BY tall ;")),
            run_case(base, "width_one_site_more", "width 1.84 um", lef=LEF.replace(size, "SIZE 1.84 BY 2.38 ;")),
            run_case(base, "width_one_site_less", "width 0.92 um", lef=LEF.replace(size, "SIZE 0.92 BY 2.38 ;")),
            run_case(base, "width_5nm_more", "width 1.385 um", lef=LEF.replace(size, "SIZE 1.385 BY 2.38 ;")),
            run_case(base, "wrong_site", "SITE unithd", lef=LEF.replace("SITE folsa7t ;", "SITE unithd ;")),
            run_case(base, "class_block", "CLASS BLOCK", lef=LEF.replace("CLASS CORE ;", "CLASS BLOCK ;")),
            run_case(base, "class_core_welltap", None, lef=LEF.replace("CLASS CORE ;", "CLASS CORE WELLTAP ;")),
            run_case(base, "no_size", "has no SIZE", lef=LEF.replace(f"  {size}\n", "")),
            run_case(base, "garbled_lef_no_semicolon", "unexpected line", lef=LEF.replace(size, "SIZE 1.38 BY 2.38")),
            run_case(base, "garbled_lef_end", "does not close", lef=LEF.replace("  END A\n", "  END B\n")),
            run_case(base, "garbled_lef_unclosed", "is not closed", lef=LEF.replace(f"END {CELL}\nEND LIBRARY\n", "")),
            run_case(base, "lef_other_macro", "no macro", lef=LEF.replace(CELL, "other_cell")),
            run_case(base, "table_count_high", "table says 3", facts=FACTS.replace(f"{CELL} 3 2", f"{CELL} 3 3")),
            run_case(base, "table_count_low", "table says 1", facts=FACTS.replace(f"{CELL} 3 2", f"{CELL} 3 1")),
            run_case(base, "cdl_extra_device", "3 transistors in",
                     cdl=CDL.replace("MN1 Y A VGND", f"{extra_device}\nMN1 Y A VGND")),
            run_case(base, "cdl_instance", "subcircuit instance",
                     cdl=CDL.replace("MN1 Y A VGND VNB", "XN1 Y A VGND VNB")),
            run_case(base, "cdl_no_subckt", f"no .subckt {CELL}",
                     cdl=CDL.replace(f".subckt {CELL}", ".subckt renamed")),
            run_case(base, "cdl_no_ends", "has no .ends", cdl=CDL.rsplit(".ends", 1)[0]),
            run_case(base, "cell_not_in_table", "is not in", facts=FACTS.replace(f"{CELL} 3 2\n", "")),
            run_case(base, "garbled_table", "bad or repeated line", facts=FACTS + "broken_cell 2\n"),
            run_case(base, "garbled_template", "bad or repeated line", template=TEMPLATE + "height 2380 nm\n"),
            run_case(base, "template_no_height", "no height entry", template=TEMPLATE.replace("height 2380\n", "")),
            run_case(base, "missing_lef", "missing", lef=None),
            run_case(base, "missing_cdl", "missing", cdl=None),
            run_case(base, "missing_facts", "No such file", facts=None),
            run_case(base, "missing_template", "No such file", template=None),
        ]
    failed = cases.count(False)
    print(f"test_cell_facts: {len(cases) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
