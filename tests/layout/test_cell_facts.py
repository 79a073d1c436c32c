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

FACTS = f"""# cell sites transistors kind
{CELL} 3 2 logic
other_cell 1 0 fill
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

NETLIST = f"""* probe netlist, as Magic extracts it
.subckt other_cell A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt {CELL} A VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2028 pd=2.08 as=0.2028 ps=2.08 w=0.78 l=0.15
X1 Y A VGND VNB
+ sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.1352 ps=1.56 w=0.52 l=0.15
Cw0 A VGND 3.78e-17
Cw1 A Y 5.058e-17
.ends {CELL}
"""


def run_case(base, name, expect, lef=LEF, template=TEMPLATE, facts=FACTS, netlist=NETLIST, cells=(CELL,)):
    """Run cell_facts on made-up inputs; expect is None for a pass, else a phrase of the failure."""
    folder = os.path.join(base, name)
    paths = {
        "lef": os.path.join(folder, "lef", f"{CELL}.lef"),
        "template": os.path.join(folder, "row.template"),
        "facts": os.path.join(folder, "facts.txt"),
        "netlist": os.path.join(folder, "extracted", f"{CELL}.spice"),
    }
    for key, text in (("lef", lef), ("template", template), ("facts", facts), ("netlist", netlist)):
        os.makedirs(os.path.dirname(paths[key]), exist_ok=True)
        if text is not None:
            with open(paths[key], "w") as output:
                output.write(text)

    command = [sys.executable, os.path.join(HERE, "cell_facts.py"), *cells,
               "--facts", paths["facts"], "--template", paths["template"],
               "--lef-dir", os.path.dirname(paths["lef"]), "--netlist-dir", os.path.dirname(paths["netlist"])]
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
    extra_device = "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15"
    as_tap = FACTS.replace(f"{CELL} 3 2 logic", f"{CELL} 3 2 tap")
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
            run_case(base, "logic_class_core_welltap", "a logic cell is CORE",
                     lef=LEF.replace("CLASS CORE ;", "CLASS CORE WELLTAP ;")),
            run_case(base, "logic_class_core_spacer", "CLASS CORE SPACER, a logic cell is CORE",
                     lef=LEF.replace("CLASS CORE ;", "CLASS CORE SPACER ;")),
            run_case(base, "tap_class_core_welltap", None, facts=as_tap,
                     lef=LEF.replace("CLASS CORE ;", "CLASS CORE WELLTAP ;")),
            run_case(base, "tap_class_core", "CLASS CORE, a tap cell is CORE WELLTAP", facts=as_tap),
            run_case(base, "tap_class_core_spacer", "a tap cell is CORE WELLTAP", facts=as_tap,
                     lef=LEF.replace("CLASS CORE ;", "CLASS CORE SPACER ;")),
            run_case(base, "unknown_kind", "kind 'gate' is not one of",
                     facts=FACTS.replace(f"{CELL} 3 2 logic", f"{CELL} 3 2 gate")),
            run_case(base, "no_size", "has no SIZE", lef=LEF.replace(f"  {size}\n", "")),
            run_case(base, "garbled_lef_no_semicolon", "unexpected line", lef=LEF.replace(size, "SIZE 1.38 BY 2.38")),
            run_case(base, "garbled_lef_end", "does not close", lef=LEF.replace("  END A\n", "  END B\n")),
            run_case(base, "garbled_lef_unclosed", "is not closed", lef=LEF.replace(f"END {CELL}\nEND LIBRARY\n", "")),
            run_case(base, "lef_other_macro", "no macro", lef=LEF.replace(CELL, "other_cell")),
            run_case(base, "table_count_high", "table says 3",
                     facts=FACTS.replace(f"{CELL} 3 2", f"{CELL} 3 3")),
            run_case(base, "table_count_low", "table says 1", facts=FACTS.replace(f"{CELL} 3 2", f"{CELL} 3 1")),
            run_case(base, "layout_extra_device", "3 transistors in",
                     netlist=NETLIST.replace("Cw0", f"{extra_device}\nCw0")),
            run_case(base, "layout_device_lost", "1 transistors in",
                     netlist=NETLIST.replace("X0 Y A VPWR", "* X0 Y A VPWR")),
            run_case(base, "layout_m_line", None,
                     netlist=NETLIST.replace("X0 Y A VPWR VPB sky130", "M0 Y A VPWR VPB sky130")),
            run_case(base, "layout_instance", "subcircuit instance",
                     netlist=NETLIST.replace("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt",
                                             "X0 Y A VPWR VPB folsa_inv_1")),
            run_case(base, "layout_diode", "D0 is no transistor",
                     netlist=NETLIST.replace("Cw0", "D0 VNB VGND sky130_fd_pr__diode_pw2nd_05v5 area=0.1\nCw0")),
            run_case(base, "layout_no_subckt", f"no .subckt {CELL}",
                     netlist=NETLIST.replace(f".subckt {CELL}", ".subckt renamed")),
            run_case(base, "layout_no_ends", "has no .ends", netlist=NETLIST.rsplit(".ends", 1)[0]),
            run_case(base, "cell_not_in_table", "is not in", facts=FACTS.replace(f"{CELL} 3 2 logic\n", "")),
            run_case(base, "garbled_table", "bad or repeated line", facts=FACTS + "broken_cell 2 0\n"),
            run_case(base, "garbled_template", "bad or repeated line", template=TEMPLATE + "height 2380 nm\n"),
            run_case(base, "template_no_height", "no height entry", template=TEMPLATE.replace("height 2380\n", "")),
            run_case(base, "missing_lef", "missing", lef=None),
            run_case(base, "missing_netlist", "missing", netlist=None),
            run_case(base, "missing_facts", "No such file", facts=None),
            run_case(base, "missing_template", "No such file", template=None),
        ]
    failed = cases.count(False)
    print(f"test_cell_facts: {len(cases) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
