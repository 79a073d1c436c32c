#!/usr/bin/env python3
# row_shift self-test

import os
import subprocess
import sys

from selftest import run_cases

HERE = os.path.dirname(os.path.abspath(__file__))
SHORT_ROW = "# short row\nheight 2380\nwell.edge 1140\n"
TALL_ROW = "# tall row\nheight 2720\nwell.edge 1305\n"

# an inverter on the short row and as it must come out on the tall one
SHORT = """units 1e-06 1e-09
rect 64 20 -190 1140 1570 2570
rect 65 20 355 235 1025 755
rect 65 20 355 1365 1025 2145
rect 66 20 615 105 765 865
rect 66 20 155 865 855 1195
rect 66 20 615 1195 765 2275
rect 66 44 395 410 565 580
rect 66 44 235 945 405 1115
rect 66 44 395 1575 565 1745
rect 67 20 0 -85 1380 85
rect 67 20 815 410 1235 1575
rect 67 20 0 2295 1380 2465
rect 67 44 605 -85 775 85
rect 67 44 605 2295 775 2465
rect 68 20 0 -240 1380 240
rect 68 20 0 2140 1380 2620
rect 95 20 135 845 505 1215
label 67 5 230 1190 A
label 68 5 690 2380 VPWR
"""
TALL = """units 1e-06 1e-09
rect 64 20 -190 1305 1570 2910
rect 65 20 355 235 1025 755
rect 65 20 355 1705 1025 2485
rect 66 20 615 105 765 865
rect 66 20 155 865 855 1195
rect 66 20 615 1195 765 2615
rect 66 44 395 410 565 580
rect 66 44 235 945 405 1115
rect 66 44 395 1915 565 2085
rect 67 20 0 -85 1380 85
rect 67 20 815 410 1235 1915
rect 67 20 0 2635 1380 2805
rect 67 44 605 -85 775 85
rect 67 44 605 2635 775 2805
rect 68 20 0 -240 1380 240
rect 68 20 0 2480 1380 2960
rect 95 20 135 845 505 1215
label 67 5 230 1190 A
label 68 5 690 2720 VPWR
"""


def run(folder, short, tall, short_row=SHORT_ROW):
    paths = []
    for name, text in (("short.txt", short), ("tall.txt", tall), ("short.template", short_row),
                       ("tall.template", TALL_ROW)):
        path = os.path.join(folder, name)
        if text is not None:
            with open(path, "w") as output:
                output.write(text)
        paths.append(path)
    result = subprocess.run([sys.executable, os.path.join(HERE, "row_shift.py"), paths[0], paths[1],
                             "--short-row", paths[2], "--tall-row", paths[3]], capture_output=True, text=True)
    return result.returncode == 0, result.stdout + result.stderr


def tall_with(old, new):
    assert old in TALL
    return TALL.replace(old, new)


def without(text, prefix):
    return "".join(line for line in text.splitlines(True) if not line.startswith(prefix))


CASES = [
    ("pull-ups rise by the row's growth", True, (SHORT, TALL)),
    ("the output strap stays on its middle anchor", True,
     (SHORT, tall_with("67 20 815 410 1235 1915", "67 20 815 410 1235 1575"))),
    ("pull-ups rise 5 nm short", False,
     (SHORT, tall_with("65 20 355 1705 1025 2485", "65 20 355 1700 1025 2480")), "layer 65/20 (diff)"),
    ("pull-ups rise 5 nm too far", False,
     (SHORT, tall_with("65 20 355 1705 1025 2485", "65 20 355 1710 1025 2490")), "layer 65/20 (diff)"),
    ("a pull-up stretches instead of rising", False,
     (SHORT, tall_with("65 20 355 1705 1025 2485", "65 20 355 1365 1025 2485")), "layer 65/20 (diff)"),
    ("pull-downs move too", False,
     (SHORT, tall_with("65 20 355 235 1025 755", "65 20 355 240 1025 760")),
     "layer 65/20 (diff): (355, 235, 1025, 755) of the short row has no image"),
    ("the gate does not stretch", False,
     (SHORT, tall_with("66 20 615 1195 765 2615", "66 20 615 1195 765 2275")), "layer 66/20 (poly)"),
    ("a pull-up contact stays", False,
     (SHORT, tall_with("66 44 395 1915 565 2085", "66 44 395 1575 565 1745")), "layer 66/44 (licon)"),
    ("the li1 rail stays", False,
     (SHORT, tall_with("67 20 0 2635 1380 2805", "67 20 0 2295 1380 2465")), "layer 67/20 (li1)"),
    ("a rail mcon stays", False,
     (SHORT, tall_with("67 44 605 2635 775 2805", "67 44 605 2295 775 2465")), "layer 67/44 (mcon)"),
    ("the met1 rail stays", False,
     (SHORT, tall_with("68 20 0 2480 1380 2960", "68 20 0 2140 1380 2620")), "layer 68/20 (met1)"),
    ("the well edge stays", False,
     (SHORT, tall_with("64 20 -190 1305 1570 2910", "64 20 -190 1140 1570 2910")), "layer 64/20 (nwell)"),
    ("the well edge rises by the row's growth", False,
     (SHORT, tall_with("64 20 -190 1305 1570 2910", "64 20 -190 1480 1570 2910")), "layer 64/20 (nwell)"),
    ("no diffusion in either row", False,
     (without(SHORT, "rect 65 20"), without(TALL, "rect 65 20")), "layer 65/20 (diff) is empty in the short row"),
    ("no poly in the tall row", False,
     (SHORT, without(TALL, "rect 66 20")), "layer 66/20 (poly) is empty in the tall row"),
    ("a shape is missing", False,
     (SHORT, without(TALL, "rect 67 44 605 -85")), "layer 67/44 (mcon): (605, -85, 775, 85) of the short row"),
    ("a shape is added", False,
     (SHORT, TALL + "rect 67 20 1065 1105 1235 1275\n"), "of the tall row is no short shape moved"),
    ("a pin label moves", False,
     (SHORT, tall_with("label 67 5 230 1190 A", "label 67 5 230 1195 A")), "label A at (230, 1195)"),
    ("a garbled line", False, (SHORT, TALL + "rect 65 20 x\n"), "cannot read 'rect 65 20 x'"),
    ("a garbled label", False, (SHORT, TALL + "label 67 5 x 1190 B\n"), "a label cannot be read"),
    ("the tall dump is missing", False, (SHORT, None), "no dump at"),
    ("a row without a well edge", False, (SHORT, TALL, "height 2380\n"), "no well.edge entry"),
    ("a row that gives its height twice", False, (SHORT, TALL, SHORT_ROW + "height 2720\n"), "bad or repeated line"),
]


if __name__ == "__main__":
    run_cases("test_row_shift", CASES, lambda folder, *arguments: run(folder, *arguments))
