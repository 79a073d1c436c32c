#!/usr/bin/env python3
# listed_miss self-test

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "layout"))

from selftest import run_cases  # noqa: E402

LIST = "# two listed failures\nfolsa_inv_1: layer 65/20 moved by 5 nm\nfolsa_buf_2: layer 65/20 moved by 5 nm\n"
LISTED = "echo 'FAIL: folsa_inv_1: layer 65/20 moved by 5 nm'; echo 'FAIL: folsa_buf_2: layer 65/20 moved by 5 nm'"


def run(folder, script, listing=LIST):
    path = os.path.join(folder, "test.miss")
    if listing is not None:
        with open(path, "w") as text:
            text.write(listing)
    result = subprocess.run([sys.executable, os.path.join(HERE, "listed_miss.py"), path, "sh", "-c", script],
                            capture_output=True, text=True)
    return result.returncode == 0, result.stdout + result.stderr


CASES = [
    ("exactly the listed failures", True, (f"echo probe; {LISTED}; exit 1",)),
    ("the listed failures in the other order", True,
     ("echo 'FAIL: folsa_buf_2: layer 65/20 moved by 5 nm'; echo 'FAIL: folsa_inv_1: layer 65/20 moved by 5 nm'; "
      "exit 1",)),
    ("one more failure beside the listed ones", False,
     (f"{LISTED}; echo 'FAIL: folsa_inv_1 widened: Poly spacing < 0.21um (poly.2)'; exit 1",),
     "unlisted failure: folsa_inv_1 widened: Poly spacing"),
    ("one listed failure cured", False,
     ("echo 'FAIL: folsa_inv_1: layer 65/20 moved by 5 nm'; exit 1",),
     "the listed miss 'folsa_buf_2: layer 65/20 moved by 5 nm' no longer fails"),
    ("the listed failures with exit 0", False, (f"{LISTED}; exit 0",), "exit 0, where the listed miss exits 1"),
    ("the listed failures with exit 2", False, (f"{LISTED}; exit 2",), "exit 2, where the listed miss exits 1"),
    ("a crash after the listed failures", False,
     (f"{LISTED}; echo 'Traceback (most recent call last):' >&2; exit 1",), "the command wrote to stderr"),
    ("a listed line that fails only in part", False,
     ("echo 'FAIL: folsa_inv_1: layer 65/20 moved by 5 nm'; echo 'FAIL: folsa_buf_2: layer 65/20 moved by 5, 10 nm'; "
      "exit 1",), "unlisted failure: folsa_buf_2: layer 65/20 moved by 5, 10 nm"),
    ("a missing list", False, (f"{LISTED}; exit 1", None), "No such file"),
    ("a list without lines", False, (f"{LISTED}; exit 1", "# nothing\n"), "lists no failure"),
    ("a command that does not run", False, ("exec /nonexistent/probe",), "exit 127"),
]


if __name__ == "__main__":
    run_cases("test_listed_miss", CASES, run)
