#!/usr/bin/env python3
# Self-test of tap_resistance.py

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from selftest import run_cases  # noqa: E402

# the tap as folsa gen draws it on the 2.38 um row
DUMP = """# probe tap
units 1e-06 1e-09
rect 64 20 -190 1140 650 2570
rect 65 44 145 315 315 1010
rect 65 44 145 1645 315 2065
rect 66 44 145 435 315 605
rect 66 44 145 1775 315 1945
rect 67 20 0 -85 460 85
rect 67 20 145 85 315 685
rect 67 20 145 1695 315 2295
rect 67 20 0 2295 460 2465
rect 67 44 145 -85 315 85
rect 67 44 145 2295 315 2465
rect 68 20 0 -240 460 240
rect 68 20 0 2140 460 2620
label 68 5 230 0 VGND
label 64 59 230 0 VNB
label 64 5 230 2380 VPB
label 68 5 230 2380 VPWR
"""

EXT = """tech sky130A
port "VPWR" 5 0 428 92 524 m1
port "VPB" 4 29 459 63 493 nw
port "VNB" 3 29 -17 63 17 pw
port "VGND" 2 0 -48 92 48 m1
node "VPWR" 1994 301.288 0 428 m1 0 0
equiv "VPWR" "VPB"
substrate "VNB" 0 0 29 -17 pw 0 0
equiv "VNB" "VGND"
"""

CONFIG = """include = "limits.toml"
[[spec]]
name = "tap_vpb_vpwr"
figure = "tap_tie.vpb_vpwr_ohm"
max = 500
[[spec]]
name = "tap_vnb_vgnd"
figure = "tap_tie.vnb_vgnd_ohm"
max = 881
"""

LIMITS = """[[corner]]
name = "typical"
temp = 30
"""

# round kit values, so that the p tie is 800 + 3.56 sq x 15 + 20 = 873.4 ohm at 30 C
RESCAP_HIGH = "* high\n.param\n+ rcn=300\n+ rcp=800\n+ rl1=15\n+ rcl1=20\n"
RESCAP_LOW = "* low\n.param\n+ rcn=100\n+ rcp=400\n+ rl1=10\n+ rcl1=2\n"
MODELS = "".join(f".param   tc{order}{name}= {value}\n" for name in ("rcn", "rcp", "rl1", "rcl1")
                 for order, value in ((1, "1.0e-3"), (2, "0.0")))

# probe files; the __lin copy must be left out of the kit's highest values
FILES = {"dump.txt": DUMP, "tap.ext": EXT, "folsa.toml": CONFIG, "limits.toml": LIMITS,
         "kit/rescap/res_high__cap_low.spice": RESCAP_HIGH, "kit/rescap/res_low__cap_high.spice": RESCAP_LOW,
         "kit/rescap/res_high__cap_low__lin.spice": RESCAP_HIGH.replace("rcp=800", "rcp=9000"),
         "kit/continuous/models_resistors.spice": MODELS}


def run(folder, phrase, changes):
    """Run the check on the probe files with some of them changed (None
    removes a file). A failure counts only with its phrase."""
    for name, text in {**FILES, **changes}.items():
        if text is not None:
            os.makedirs(os.path.dirname(os.path.join(folder, name)), exist_ok=True)
            with open(os.path.join(folder, name), "w") as out:
                out.write(text)
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "tap_resistance.py"), "--config", os.path.join(folder, "folsa.toml"),
         "--root", folder, "--kit", os.path.join(folder, "kit"), "--dump", os.path.join(folder, "dump.txt"),
         "--ext", os.path.join(folder, "tap.ext")], capture_output=True, text=True)
    print(result.stdout.rstrip())
    if result.returncode and phrase and phrase not in result.stdout:
        print(f"the failure does not say '{phrase}'")
        return True
    return result.returncode == 0


# a second p contact up the tap, its li1 strip run up to it: 800 / 2 + 5.56 sq x 15 + 20 = 503.4 ohm
SECOND_P_CONTACT = DUMP.replace("rect 66 44 145 435 315 605\n", "rect 66 44 145 435 315 605\nrect 66 44 145 775 315 945\n").replace(
    "rect 67 20 145 85 315 685\n", "rect 67 20 145 85 315 985\n")

CASES = [
    ("the tap as drawn", True, ("", {})),
    ("p tie 1 ohm over its limit", False, ("873 ohm", {"folsa.toml": CONFIG.replace("max = 881", "max = 872")})),
    ("a hotter corner raises the bound past the limit", False,
     ("at 40 C", {"limits.toml": LIMITS + '[[corner]]\nname = "hot"\ntemp = 40\n'})),
    ("a second p contact halves its share", True,
     ("", {"dump.txt": SECOND_P_CONTACT, "folsa.toml": CONFIG.replace("max = 881", "max = 504")})),
    ("VPB not joined to VPWR", False, ("VPB and VPWR are not joined", {"tap.ext": EXT.replace('equiv "VPWR" "VPB"\n', "")})),
    ("rails shorted", False, ("VPWR and VGND are one net", {"tap.ext": EXT + 'equiv "VGND" "VPWR"\n'})),
    ("no licon on the n tap", False,
     ("no licon on any n tap", {"dump.txt": DUMP.replace("rect 66 44 145 1775 315 1945\n", "")})),
    ("n contact with no li1 to the rail", False,
     ("has no li1 strip", {"dump.txt": DUMP.replace("rect 67 20 145 1695 315 2295\n", "rect 67 20 145 1695 315 2000\n")})),
    ("no met1 labelled VGND", False, ("no met1 rail labelled VGND", {"dump.txt": DUMP.replace("label 68 5 230 0 VGND\n", "")})),
    ("garbled dump line", False, ("cannot read", {"dump.txt": DUMP + "rect 66 44 145 435 315\n"})),
    ("garbled extraction line", False, ("cannot read", {"tap.ext": EXT + "equiv \"VPB\"\n"})),
    ("missing dump", False, ("no dump at", {"dump.txt": None})),
    ("missing extraction", False, ("no extraction at", {"tap.ext": None})),
    ("extraction without VNB", False, ("has no net VNB", {"tap.ext": EXT.replace('"VNB"', '"a_29_n17#"')})),
    ("configuration without the p row", False,
     ("no [[spec]] row tap_vnb_vgnd", {"folsa.toml": CONFIG.replace("tap_vnb_vgnd", "other_row")})),
    ("configuration that does not parse", False, ("cannot read", {"folsa.toml": CONFIG + "max = \n"})),
    ("no corner temperature", False, ("no corner gives a temperature", {"limits.toml": ""})),
    ("kit without rcp", False, ("no rcp", {"kit/rescap/res_high__cap_low.spice": RESCAP_HIGH.replace("+ rcp=800\n", ""),
                                           "kit/rescap/res_low__cap_high.spice": RESCAP_LOW.replace("+ rcp=400\n", "")})),
]


if __name__ == "__main__":
    run_cases("tap_resistance", CASES, run)
