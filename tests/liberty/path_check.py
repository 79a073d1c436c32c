#!/usr/bin/env python3
# Path bench of a combinational model

import math
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from liberty_read import CheckError, Function, Table, read_liberty, units  # noqa: E402

SPECIFY_PATH = re.compile(r'^\s*\((\w+) => (\w+)\) = ', re.M)
CHANGE = re.compile(r'^change (\d+) (\w+) ([01xz]) (\d+\.\d+)$')
SETTLE = re.compile(r'^settle (\d+) ([01xz]*)$')
TOLERANCE = 0.5e-6  # ns, half the last digit that the bench prints


def find_cell(name, paths):
    found = []
    for path in paths:
        library = read_liberty(path)
        found += [(library, cell) for cell in library.children("cell") if cell.name() == name]
    if len(found) != 1:
        raise CheckError(f"cell {name} is given {len(found)} times in the Liberty files, not once")
    return found[0]


def arcs_of(library, cell, output):
    """(related pin, output) -> {'rise': (text, ns), 'fall': (text, ns)} from the middle of cell_rise and cell_fall."""
    scale = units(library)[0]
    arcs = {}
    for timing in output.children("timing"):
        related = timing.simple("related_pin").split()
        title = f"cell {cell.name()} arc {' '.join(related)} -> {output.name()}"
        if timing.simple("timing_type") not in ("", "combinational"):
            raise CheckError(f"{title}: timing_type {timing.simple('timing_type')} in a cell without an ff group")
        if "when" in timing.attributes or "sdf_cond" in timing.attributes:
            raise CheckError(f"{title}: a conditional arc has no single delay to time")
        delays = {}
        for direction in ("rise", "fall"):
            tables = timing.children(f"cell_{direction}")
            if len(tables) != 1:
                raise CheckError(f"{title} has {len(tables)} cell_{direction} tables, not one")
            table = Table(library, tables[0])
            text = table.entry(table.middle())
            delays[direction] = (text, float(text) * scale)
        for pin in related:
            arcs[(pin, output.name())] = delays
    return arcs


def walk(count):
    """Input vectors in which every input toggles once each way from every state of the others."""
    unused = {vector: list(range(count)) for vector in range(2 ** count)}
    stack, circuit = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(stack[-1] ^ (1 << unused[stack[-1]].pop()))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def check(model, liberty_paths):
    cell_name = os.path.splitext(os.path.basename(model))[0]
    library, cell = find_cell(cell_name, liberty_paths)
    if cell.children("ff"):
        raise CheckError(f"cell {cell_name} has an ff group, and the path bench times combinational cells only")
    pins = cell.children("pin")
    inputs = [pin.name() for pin in pins if pin.simple("direction") == "input"]
    outputs = [pin for pin in pins if pin.simple("direction") == "output"]
    if len(inputs) + len(outputs) != len(pins):
        raise CheckError(f"cell {cell_name} has a pin that is neither input nor output")
    if not outputs:
        print(f"ok: {cell_name} has no output, so there is no path to time")
        return True

    # read the functions and arcs
    functions, arcs = {}, {}
    for output in outputs:
        text = output.simple("function")
        if not text:
            raise CheckError(f"cell {cell_name} pin {output.name()} has no function")
        functions[output.name()] = Function(text)
        for variable in functions[output.name()].variables:
            if variable not in inputs:
                raise CheckError(f"cell {cell_name} pin {output.name()}: function '{text}' names {variable}, "
                                 "which is not an input pin")
        arcs.update(arcs_of(library, cell, output))
    names = [output.name() for output in outputs]
    good = True

    def fail(message):
        nonlocal good
        print(f"FAIL: {cell_name} {message}")
        good = False

    # compare the arcs with the paths of the model
    with open(model) as source:
        paths = set(SPECIFY_PATH.findall(source.read()))
    for related, output in sorted(set(arcs) - paths):
        fail(f"arc {related} -> {output} of the Liberty has no path in the model")
    for related, output in sorted(paths - set(arcs)):
        fail(f"path {related} -> {output} of the model has no arc in the Liberty")
    for related, output in arcs:
        if related not in inputs:
            fail(f"arc {related} -> {output}: {related} is not an input pin")

    # name the levels of a vector
    def levels(vector):
        return {pin: bool(vector >> bit & 1) for bit, pin in enumerate(inputs)}

    def want(vector):
        return "".join("1" if functions[name].evaluate(levels(vector)) else "0" for name in names)

    def side(vector, pin):
        others = [f"{other} = {int(levels(vector)[other])}" for other in inputs if other != pin]
        return " with " + ", ".join(others) if others else ""

    # find the side states that let each arc through
    passes = {}
    for related, output in arcs:
        if related not in inputs:
            continue
        bit, index = 1 << inputs.index(related), names.index(output)
        passes[(related, output)] = [vector for vector in range(2 ** len(inputs))
                                     if not vector & bit and want(vector)[index] != want(vector | bit)[index]]
        if not passes[(related, output)]:
            fail(f"arc {related} -> {output}: no level of the other inputs lets {related} through")
    for output in names:
        untimed = [related for related in functions[output].variables if (related, output) not in arcs]
        if untimed:
            print(f"  note: {cell_name} {output} depends on {', '.join(untimed)} without an arc, "
                  "so those changes are checked for level alone")

    # write one bench that walks every edge of every input
    vectors = walk(len(inputs))
    longest = max([delay[1] for delays in arcs.values() for delay in delays.values()] + [0])
    window = 10 * max(1, math.ceil(longest))
    declarations = ", ".join(f"{pin} = 1'b0" for pin in inputs)
    connections = ", ".join(f".{pin}({pin})" for pin in inputs + names)
    lines = ["`timescale 1ns / 1fs", "module bench;"]
    if inputs:
        lines.append(f"    reg {declarations};")
    lines += [f"    wire {', '.join(names)};", "    realtime start = 0;", "    integer step = 0;",
              f"    {cell_name} dut ({connections});", ""]
    for name in names:
        lines.append(f'    always @({name}) $display("change %0d {name} %b %0.6f", step, {name}, $realtime - start);')
    settle = f'$display("settle %0d {"%b" * len(names)}", step, {", ".join(names)});'
    lines += ["", "    initial begin", f"        #{window};", f"        {settle}"]
    for number, (before, after) in enumerate(zip(vectors, vectors[1:]), 1):
        pin = inputs[(before ^ after).bit_length() - 1]
        lines.append(f"        step = {number}; start = $realtime; {pin} = 1'b{levels(after)[pin]:d}; "
                     f"#{window}; {settle}")
    lines += ['        $display("done");', "        $finish(0);", "    end", "endmodule", ""]

    # run it with the path delays
    with tempfile.TemporaryDirectory() as work:
        bench = os.path.join(work, "bench.v")
        with open(bench, "w") as target:
            target.write("\n".join(lines))
        compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", os.path.join(work, "bench"), bench,
                                   model], capture_output=True, text=True)
        run = compiled.returncode == 0 and subprocess.run(["vvp", "-n", os.path.join(work, "bench")],
                                                          capture_output=True, text=True)
    if not run or run.returncode != 0:
        sys.stdout.write(compiled.stderr + (run.stderr if run else ""))
        fail("cannot be run in the path bench")
        return False
    changes, settled = {}, {}
    for line in run.stdout.splitlines():
        change, level = CHANGE.match(line), SETTLE.match(line)
        if change:
            changes.setdefault((int(change[1]), change[2]), []).append((change[3], float(change[4])))
        elif level and len(level[2]) == len(names):
            settled[int(level[1])] = level[2]
        elif line != "done":
            fail(f"leaves a line of the path bench unread: {line}")
    if "done" not in run.stdout.splitlines() or sorted(settled) != list(range(len(vectors))):
        fail("did not reach the last step of the path bench")
        return False

    # check the levels before the first edge
    for name, got, expected in zip(names, settled[0], want(vectors[0])):
        if got != expected:
            fail(f"starts at {name} = {got}{side(vectors[0], None)}, the function {name} = "
                 f"{functions[name].text} gives {expected}")

    # check every output after every edge
    timed = {}
    for number, (before, after) in enumerate(zip(vectors, vectors[1:]), 1):
        pin = inputs[(before ^ after).bit_length() - 1]
        edge = f"{pin} {'rise' if after > before else 'fall'}{side(before, pin)}"
        for index, name in enumerate(names):
            held, expected, got = want(before)[index], want(after)[index], settled[number][index]
            seen = changes.get((number, name), [])
            function = f"the function {name} = {functions[name].text}"
            if len(seen) > 1:
                fail(f"{edge} -> {name} changes {len(seen)} times, to {' then '.join(s[0] for s in seen)}, "
                     f"{function} gives {expected}")
            elif held == expected and seen:
                fail(f"{edge} -> {name} changes to {seen[0][0]}, {function} holds it at {expected}")
            elif held != expected and not seen:
                fail(f"{edge} -> {name} does not change, {function} takes it from {held} to {expected}")
            elif got != expected:
                fail(f"{edge} -> {name} goes to {got}, {function} gives {expected}")
            if len(seen) != 1 or held == expected:
                continue
            timed[(pin, name)] = timed.get((pin, name), 0) + 1
            if (pin, name) not in arcs or got != expected:
                continue
            direction = "rise" if expected == "1" else "fall"
            text, delay = arcs[(pin, name)][direction]
            if abs(seen[0][1] - delay) < TOLERANCE:
                print(f"ok: {cell_name} {edge} -> {name} {direction} after {seen[0][1]:.6f} ns, as specified ({text})")
            else:
                fail(f"{edge} -> {name} {direction} after {seen[0][1]:.6f} ns, the Liberty cell_{direction} "
                     f"gives {text}")

    # count the timed edges of each arc
    for (related, output), states in sorted(passes.items()):
        count = timed.get((related, output), 0)
        if not states:
            continue
        if count == 0:
            fail(f"{related} -> {output} is never timed")
        elif count < 2 * len(states):
            fail(f"{related} -> {output} is timed on {count} of its {2 * len(states)} edges")
        else:
            print(f"ok: {cell_name} {related} -> {output} timed on {count} edges, in {len(states)} side "
                  f"state{'s' if len(states) > 1 else ''}")
    if good and inputs:
        print(f"ok: {cell_name} follows its functions on all {len(vectors) - 1} input edges")
    elif good:
        print(f"ok: {cell_name} holds {', '.join(f'{n} = {v}' for n, v in zip(names, settled[0]))}, "
              "as its functions give")
    return good


def main():
    if len(sys.argv) < 3:
        print("usage: path_check.py MODEL CELL.lib...")
        return 2
    cell_name = os.path.splitext(os.path.basename(sys.argv[1]))[0]
    try:
        return 0 if check(sys.argv[1], sys.argv[2:]) else 1
    except CheckError as error:
        print(f"FAIL: {cell_name}: {error}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
