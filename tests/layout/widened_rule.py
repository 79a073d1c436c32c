#!/usr/bin/env python3
# Widened rule: every cell regenerates and moves by exactly the widening

import argparse
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "rules"))

from rule_drc import RuleTestError, generate, magic_drc, read_rules, write_table, write_tech  # noqa: E402


def read_dump(path):
    """Rectangles by GDS layer, and labels, from a geometry dump."""
    if not os.path.isfile(path):
        raise RuleTestError(f"no dump at {path}")
    layers, labels = {}, []
    with open(path) as dump:
        for number, line in enumerate(dump, 1):
            words = line.split()
            if not words or words[0].startswith("#") or words[0] == "units":
                continue
            if words[0] == "rect" and len(words) == 7 and all(re.fullmatch(r"-?\d+", w) for w in words[1:]):
                layer = (int(words[1]), int(words[2]))
                layers.setdefault(layer, []).append(tuple(int(w) for w in words[3:]))
            elif words[0] == "label" and len(words) == 6:
                labels.append(tuple(words[1:]))
            else:
                raise RuleTestError(f"{path}:{number}: cannot read '{line.rstrip()}'")
    if not layers:
        raise RuleTestError(f"{path} has no shapes")
    return layers, sorted(labels)


def xor_moves(first, second):
    """The pieces of the XOR of two sets of rectangles, each as its extent
    (x0, y0, x1, y1) and, for every point of it, the length of its run along
    x and along y. A shape moved by d along either axis leaves slivers d
    wide."""
    xs = sorted({r[0] for r in first + second} | {r[2] for r in first + second})
    ys = sorted({r[1] for r in first + second} | {r[3] for r in first + second})

    def covered(rects, x, y):
        return any(r[0] <= x < r[2] and r[1] <= y < r[3] for r in rects)

    differs = [[covered(first, x, y) != covered(second, x, y) for x in xs[:-1]] for y in ys[:-1]]

    def run(i, j, along_x):
        cells, step = ([(i, k) for k in range(len(xs) - 1)], xs) if along_x else ([(k, j) for k in range(len(ys) - 1)], ys)
        at = j if along_x else i
        low = high = at
        while low > 0 and differs[cells[low - 1][0]][cells[low - 1][1]]:
            low -= 1
        while high < len(cells) - 1 and differs[cells[high + 1][0]][cells[high + 1][1]]:
            high += 1
        return step[high + 1] - step[low]

    # join touching grid cells into pieces
    pieces, seen = [], set()
    for i in range(len(ys) - 1):
        for j in range(len(xs) - 1):
            if not differs[i][j] or (i, j) in seen:
                continue
            seen.add((i, j))
            stack, members = [(i, j)], []
            while stack:
                a, b = stack.pop()
                members.append((a, b))
                for c, d in ((a - 1, b), (a + 1, b), (a, b - 1), (a, b + 1)):
                    if 0 <= c < len(ys) - 1 and 0 <= d < len(xs) - 1 and differs[c][d] and (c, d) not in seen:
                        seen.add((c, d))
                        stack.append((c, d))
            extent = (min(xs[b] for _, b in members), min(ys[a] for a, _ in members),
                      max(xs[b + 1] for _, b in members), max(ys[a + 1] for a, _ in members))
            pieces.append((extent, [(run(a, b, True), run(a, b, False)) for a, b in members]))
    return sorted(pieces)


def compare(cell, base, wide, widening, names_rule):
    """Problems with the move of one cell; none when every changed edge
    moved by exactly the widening, and only in a cell that names the
    rule. A wrong move is named by its layer and the extent of its piece."""
    base_layers, base_labels = base
    wide_layers, wide_labels = wide
    problems = []
    if base_labels != wide_labels:
        problems.append("labels moved")
    moved = False
    for layer in sorted(set(base_layers) | set(wide_layers)):
        pieces = xor_moves(base_layers.get(layer, []), wide_layers.get(layer, []))
        for extent, runs in pieces:
            wrong = sorted({min(along_x, along_y) for along_x, along_y in runs if widening not in (along_x, along_y)})
            if wrong:
                problems.append(f"layer {layer[0]}/{layer[1]} moved by {', '.join(map(str, wrong))} nm "
                                f"at x {extent[0]} to {extent[2]}, y {extent[1]} to {extent[3]}")
        moved = moved or bool(pieces)
    if names_rule and not moved:
        problems.append("names the rule but nothing moved")
    if not names_rule and moved:
        problems.append("does not name the rule but moved")
    return [f"{cell}: {problem}" for problem in problems]


def names(source, rule):
    with open(source) as text:
        return any(re.search(rf"(?<![\w.]){re.escape(rule)}(?![\w.])", line.split("#", 1)[0]) for line in text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folsa", required=True)
    parser.add_argument("--rules", required=True)
    parser.add_argument("--template", required=True)
    parser.add_argument("--rule", required=True)
    parser.add_argument("--by", type=int, required=True, help="nm")
    parser.add_argument("--work", required=True)
    parser.add_argument("--no-drc", action="store_true", help="compare the geometry only")
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args()
    try:
        problems = run(args)
    except RuleTestError as error:
        problems = [str(error)]
    for problem in problems:
        print(f"FAIL: {problem}")
    if not problems:
        print(f"{args.rule} widened by {args.by} nm: every cell moved by exactly that and is clean")
    return 1 if problems else 0


def run(args):
    rules = read_rules(args.rules)
    if args.rule not in rules:
        raise RuleTestError(f"{args.rule} is not in {args.rules}")
    if args.by <= 0:
        raise RuleTestError("the widening must be positive")
    value = rules[args.rule]["value"] + args.by
    os.makedirs(args.work, exist_ok=True)
    table = os.path.join(args.work, "widened.rules")
    write_table(args.rules, args.rule, value, table)
    tech = None
    if not args.no_drc:
        tech = os.path.join(args.work, "sky130A.tech")
        write_tech(rules[args.rule], value, tech)
    print(f"{args.rule}: {rules[args.rule]['value']} nm widened to {value} nm"
          + ("" if args.no_drc else ", in the rule table and in a copy of the kit's Magic deck"))

    # every cell on its own, at the table's value and widened, so that a cell
    # which stops folsa gen leaves the others to be judged
    base_folder = os.path.join(args.work, "base")
    wide_folder = os.path.join(args.work, "wide")
    problems, cells, judged = [], [], []
    for folder in (base_folder, wide_folder):
        shutil.rmtree(folder, ignore_errors=True)
    for source in args.sources:
        cell = os.path.splitext(os.path.basename(source))[0]
        cells.append(cell)
        stopped = False
        for folder, rule_table, which in ((base_folder, args.rules, "the table"), (wide_folder, table, "widened")):
            ok, text = generate(args.folsa, rule_table, args.template, folder, [source])
            if not ok:
                print(f"{cell}: folsa gen stops with {which}")
                problems.append(f"{cell}: does not regenerate with {which}: {text}")
                stopped = True
                break
        if stopped:
            continue
        base = read_dump(os.path.join(base_folder, "dump", cell + ".txt"))
        wide = read_dump(os.path.join(wide_folder, "dump", cell + ".txt"))
        found = compare(cell, base, wide, args.by, names(source, args.rule))
        print(f"{cell}: {'moved as expected' if not found else 'WRONG'}")
        problems += found
        judged.append(cell)

    # the widened cells stay clean beside the tap, under the widened deck
    if not args.no_drc:
        if "folsa_tap_1" not in cells:
            raise RuleTestError("the tap cell must be among the sources")
        if "folsa_tap_1" not in judged:
            raise RuleTestError("the tap cell does not regenerate, so no cell can be checked beside it")
        for cell, messages in magic_drc(wide_folder, [cell for cell in judged if cell != "folsa_tap_1"], tech).items():
            print(f"{cell}: Magic DRC with {args.rule} at {value} nm {'clean' if not messages else 'NOT clean'}")
            problems += [f"{cell} widened: {message} at x {box[0]} to {box[2]}, y {box[1]} to {box[3]}"
                         for message, boxes in sorted(messages.items()) for box in boxes]
    left = [cell for cell in cells if cell not in judged]
    print(f"judged {len(judged)} of {len(cells)} cells: {', '.join(judged) or 'none'}"
          + (f"; not judged: {', '.join(left)}" if left else ""))
    if not judged:
        problems.append("no cell was judged")
    return problems


if __name__ == "__main__":
    sys.exit(main())
