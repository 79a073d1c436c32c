#!/usr/bin/env python3
# Listed miss: a test that must fail with exactly its listed failures
#   listed_miss.py LIST COMMAND ARGS...

import subprocess
import sys


def read_list(path):
    listed = []
    with open(path) as text:
        for line in text:
            line = line.rstrip("\n")
            if line.strip() and not line.startswith("#"):
                listed.append(line)
    return listed


def judge(listed, status, stdout, stderr):
    """Problems with one run; none when it failed with exactly the listed
    lines and nothing else."""
    failures = [line[len("FAIL: "):] for line in stdout.splitlines() if line.startswith("FAIL: ")]
    problems = [f"unlisted failure: {line}" for line in failures if line not in listed]
    problems += [f"the listed miss '{line}' no longer fails; take it off the list and out of signoff/pending"
                 for line in listed if line not in failures]
    if status != 1:
        problems.append(f"exit {status}, where the listed miss exits 1")
    if stderr.strip():
        problems.append("the command wrote to stderr")
    return problems


def main():
    if len(sys.argv) < 3:
        print("FAIL: usage: listed_miss.py LIST COMMAND ARGS...")
        return 1
    try:
        listed = read_list(sys.argv[1])
    except (OSError, UnicodeDecodeError) as error:
        print(f"FAIL: {error}")
        return 1
    if not listed:
        print(f"FAIL: {sys.argv[1]} lists no failure")
        return 1

    # run the test and hold its failures against the list
    print(" ".join(sys.argv[2:]))
    try:
        result = subprocess.run(sys.argv[2:], capture_output=True, text=True)
    except OSError as error:
        print(f"FAIL: the command does not run: {error}")
        return 1
    sys.stdout.write(result.stdout)
    sys.stdout.write(result.stderr)
    problems = judge(listed, result.returncode, result.stdout, result.stderr)
    for problem in problems:
        print(f"listed_miss: FAIL: {problem}")
    if problems:
        return 1
    print(f"PASS: the listed miss, {len(listed)} listed failures and no other, from {sys.argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
