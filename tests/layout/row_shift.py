#!/usr/bin/env python3
# Pull-ups follow the top rail

import argparse
import sys

from cell_facts import CheckError, read_table
from widened_rule import RuleTestError, read_dump

NAMES = {(64, 20): "nwell", (65, 20): "diff", (66, 20): "poly", (66, 44): "licon", (67, 20): "li1",
         (67, 44): "mcon", (68, 20): "met1"}
DIFF, LICON, NWELL = (65, 20), (66, 44), (64, 20)


class ShiftError(Exception):
    pass


def name(layer):
    return f"{layer[0]}/{layer[1]} ({NAMES[layer]})"


def read_template(path):
    values = {key: value for key, (value,) in read_table(path, 2).items()}
    try:
        return int(values["height"]), int(values["well.edge"])
    except KeyError as error:
        raise ShiftError(f"{path}: no {error.args[0]} entry")
    except ValueError as error:
        raise ShiftError(f"{path}: {error}")


def read_shapes(path):
    """Rectangles by layer, and labels as (layer, text, x, y)."""
    layers, labels = read_dump(path)
    try:
        return layers, [((int(layer), int(purpose)), text, int(x), int(y)) for layer, purpose, x, y, text in labels]
    except ValueError as error:
        raise ShiftError(f"{path}: a label cannot be read: {error}")


def match(short, tall, images):
    """Pair every short shape with a distinct tall one among its images;
    return the short shapes and the tall shapes left unpaired."""
    owner = {}

    def place(index, seen):
        for image in images(short[index]):
            for slot in [i for i, shape in enumerate(tall) if shape == image]:
                if slot in seen:
                    continue
                seen.add(slot)
                if slot not in owner or place(owner[slot], seen):
                    owner[slot] = index
                    return True
        return False

    lost = [short[index] for index in range(len(short)) if not place(index, set())]
    spare = [tall[slot] for slot in range(len(tall)) if slot not in owner]
    return lost, spare


def compare(short_dump, tall_dump, short_row, tall_row):
    """Problems, and one progress line a layer. Below the well every edge
    stays, and the well's lower edge follows the well line. A pull-up
    diffusion and each contact in it rise whole by the row's growth, as
    does every edge from the top of the lowest pull-up up. Between, an
    edge stays or rises with the object it is anchored to."""
    (short_height, well), (tall_height, tall_well) = short_row, tall_row
    rise, well_rise = tall_height - short_height, tall_well - well
    short_layers, short_labels = short_dump
    tall_layers, tall_labels = tall_dump
    problems, report = [], []

    # layers that must be drawn in both rows
    for layer in NAMES:
        for which, layers in (("short", short_layers), ("tall", tall_layers)):
            if not layers.get(layer):
                problems.append(f"layer {name(layer)} is empty in the {which} row")
    pull_ups = [r for r in short_layers.get(DIFF, []) if r[1] >= well]
    if not pull_ups:
        problems.append("no diffusion above the well in the short row")
    if problems:
        return problems, report
    line = min(r[3] for r in pull_ups)

    def moves(layer, y):
        if layer == NWELL and y == well:
            return (well_rise,)
        if y < well:
            return (0,)
        if y >= line:
            return (rise,)
        return (0, rise)

    def inside_pull_up(shape):
        return any(r[0] <= shape[0] and shape[2] <= r[2] and r[1] <= shape[1] and shape[3] <= r[3] for r in pull_ups)

    def images(layer):
        def of(shape):
            x0, y0, x1, y1 = shape
            if (layer == DIFF and y0 >= well) or (layer == LICON and inside_pull_up(shape)):
                return [(x0, y0 + rise, x1, y1 + rise)]
            return [(x0, y0 + low, x1, y1 + high) for low in moves(layer, y0) for high in moves(layer, y1)
                    if y0 + low < y1 + high]
        return of

    # the drawn layers; implants, NPC and markers are drawn from these
    for layer in NAMES:
        short, tall = sorted(short_layers.get(layer, [])), sorted(tall_layers.get(layer, []))
        lost, spare = match(short, tall, images(layer))
        report.append(f"layer {name(layer)}: {len(short) - len(lost)} of {len(short)} shapes follow their anchors")
        problems += [f"layer {name(layer)}: {shape} of the short row has no image in the tall row" for shape in lost]
        problems += [f"layer {name(layer)}: {shape} of the tall row is no short shape moved" for shape in spare]

    # labels, by layer, text and x
    def label_images(label):
        layer, text, x, y = label
        return [(layer, text, x, y + move) for move in moves(None, y)]

    lost, spare = match(sorted(short_labels), sorted(tall_labels), label_images)
    report.append(f"labels: {len(short_labels) - len(lost)} of {len(short_labels)} follow their anchors")
    problems += [f"label {label[1]} at ({label[2]}, {label[3]}) of the short row has no image" for label in lost]
    problems += [f"label {label[1]} at ({label[2]}, {label[3]}) of the tall row is no short label moved"
                 for label in spare]
    return problems, report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("short_dump")
    parser.add_argument("tall_dump")
    parser.add_argument("--short-row", required=True, help="row template of the short dump")
    parser.add_argument("--tall-row", required=True, help="row template of the tall dump")
    args = parser.parse_args()

    try:
        short_row, tall_row = read_template(args.short_row), read_template(args.tall_row)
        if tall_row[0] <= short_row[0]:
            raise ShiftError(f"the tall row is {tall_row[0]} nm high, the short one {short_row[0]} nm")
        short, tall = read_shapes(args.short_dump), read_shapes(args.tall_dump)
        print(f"compare {args.short_dump} against {args.tall_dump}")
        problems, report = compare(short, tall, short_row, tall_row)
    except (ShiftError, CheckError, RuleTestError, OSError, UnicodeDecodeError) as error:
        problems, report = [str(error)], []
    for line in report:
        print(f"  {line}")
    for problem in problems:
        print(f"FAIL: {problem}")
    if problems:
        return 1
    print(f"PASS: pull-downs stayed, pull-ups rose by {tall_row[0] - short_row[0]} nm and the well edge by "
          f"{tall_row[1] - short_row[1]} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
