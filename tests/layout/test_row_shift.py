#!/usr/bin/env python3
# row_shift self-test

import os
import subprocess
import sys

from selftest import run_cases

HERE = os.path.dirname(os.path.abspath(__file__))
SHORT = ["units 1e-06 1e-09", "rect 65 20 350 235 1030 755", "rect 65 20 350 1355 1030 2145",
         "rect 66 44 145 945 315 1115", "label 67 5 230 1190 A"]


def run(folder, tall, rise):
    short = SHORT
    paths = []
    for name, lines in (("short.txt", short), ("tall.txt", tall)):
        path = os.path.join(folder, name)
        if lines is not None:
            with open(path, "w") as dump:
                dump.write("\n".join(lines) + "\n")
        paths.append(path)
    result = subprocess.run([sys.executable, os.path.join(HERE, "row_shift.py"), *paths, "--rise", str(rise),
                             "--well", "1140"], capture_output=True, text=True)
    return result.returncode == 0


def shifted(by_upper, by_lower=0):
    tall = []
    for line in SHORT:
        words = line.split()
        if words[0] == "rect":
            y0, y1 = int(words[4]), int(words[6])
            move = by_upper if y1 >= 1140 else by_lower
            words[4], words[6] = str(y0 + move), str(y1 + move)
        tall.append(" ".join(words))
    return tall


def main():
    cases = [
        ("pull-ups rise by the row's growth", True, (shifted(340), 340)),
        ("pull-ups rise 5 nm short", False, (shifted(335), 340)),
        ("pull-ups rise 5 nm too far", False, (shifted(345), 340)),
        ("pull-downs move too", False, (shifted(340, 5), 340)),
        ("a shape is missing", False, (shifted(340)[:-2], 340)),
        ("a garbled line", False, (shifted(340) + ["rect 65 20 x"], 340)),
        ("the tall dump is missing", False, (None, 340)),
    ]
    run_cases("test_row_shift", cases, run)


if __name__ == "__main__":
    main()
