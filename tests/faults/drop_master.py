#!/usr/bin/env python3
# Deliberate test bug: every instance of one master taken out of a DEF
#   drop_master.py MASTER DEF
# The COMPONENTS count is lowered to match, so only the missing master is
# wrong. Used as the build step of a [[fault]] of signoff/folsa.toml.

import re
import sys


def main():
    if len(sys.argv) != 3:
        print("usage: drop_master.py MASTER DEF")
        return 1
    master, path = sys.argv[1:]
    with open(path) as source:
        lines = source.readlines()

    # drop the master's components
    kept = [line for line in lines if not re.match(rf"^\s*- \S+ {re.escape(master)}(\s|$)", line)]
    dropped = len(lines) - len(kept)
    if not dropped:
        print(f"drop_master: {path} has no instance of {master}")
        return 1

    # lower the count
    for index, line in enumerate(kept):
        match = re.match(r"^COMPONENTS (\d+) ;", line)
        if match:
            kept[index] = f"COMPONENTS {int(match.group(1)) - dropped} ;\n"
            break
    else:
        print(f"drop_master: {path} has no COMPONENTS section")
        return 1
    with open(path, "w") as out:
        out.writelines(kept)
    print(f"drop_master: {dropped} instances of {master} taken out of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
