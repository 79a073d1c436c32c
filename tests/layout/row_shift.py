#!/usr/bin/env python3
# Pull-ups follow the top rail

import argparse
import os
import sys


def read_dump(path):
    rects = []
    if not os.path.isfile(path):
        sys.exit(f"FAIL: no dump at {path}")
    with open(path) as dump:
        for number, line in enumerate(dump, 1):
            words = line.split()
            if not words or words[0].startswith("#") or words[0] in ("units", "label"):
                continue
            if words[0] != "rect" or len(words) != 7:
                sys.exit(f"FAIL: {path}:{number}: cannot read '{line.strip()}'")
            rects.append(tuple(int(w) for w in words[1:]))
    if not rects:
        sys.exit(f"FAIL: {path} has no shapes")
    return rects


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("short_dump")
    parser.add_argument("tall_dump")
    parser.add_argument("--rise", type=int, required=True, help="height difference of the rows, nm")
    parser.add_argument("--well", type=int, required=True, help="well edge of the short row, nm")
    args = parser.parse_args()

    # diffusion and contacts: below the well they stay, above they rise
    layers = {(65, 20), (66, 44)}
    short = sorted(r for r in read_dump(args.short_dump) if r[:2] in layers)
    tall = sorted(r for r in read_dump(args.tall_dump) if r[:2] in layers)
    expected = sorted(r if r[3] < args.well else (r[0], r[1], r[2], r[3] + args.rise, r[4], r[5] + args.rise)
                      for r in short)
    print(f"compare {len(short)} diffusion and contact shapes, {args.short_dump} against {args.tall_dump}")
    if expected != tall:
        for r in sorted(set(expected) ^ set(tall)):
            print(f"  differs: {r}")
        sys.exit("FAIL: the shapes did not follow their anchors")
    print("PASS: pull-downs stayed, pull-ups rose by", args.rise, "nm")


if __name__ == "__main__":
    main()
