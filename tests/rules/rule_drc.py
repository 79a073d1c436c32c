#!/usr/bin/env python3
# Magic DRC test of each rule table entry

import argparse
import os
import re
import shutil
import subprocess
import sys

MAGIC_TIMEOUT = 600


class RuleTestError(Exception):
    pass


def read_rules(path):
    rules = {}
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) < 4 or not re.fullmatch(r"\d+", words[1]):
                raise RuleTestError(f"{path}:{number}: cannot read the rule line '{line.rstrip()}'")
            if words[0] in rules:
                raise RuleTestError(f"{path}:{number}: rule {words[0]} is given twice")
            rules[words[0]] = {"value": int(words[1]), "tag": words[2], "line": number,
                               "statement": " ".join(words[3:])}
    if not rules:
        raise RuleTestError(f"{path}: no rules")
    return rules


def read_tighter(path, rules):
    """Tighter values that are not one grid step under the rule's."""
    tighter = {}
    if not os.path.exists(path):
        raise RuleTestError(f"{path}: missing")
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2 or not re.fullmatch(r"\d+", words[1]):
                raise RuleTestError(f"{path}:{number}: expected 'rule value', got '{line.rstrip()}'")
            if words[0] not in rules:
                raise RuleTestError(f"{path}:{number}: {words[0]} is not in the rule table")
            if int(words[1]) >= rules[words[0]]["value"]:
                raise RuleTestError(f"{path}:{number}: {words[0]} {words[1]} is not tighter than the table's value")
            tighter[words[0]] = int(words[1])
    return tighter


def read_misses(path, rules):
    """Rules whose tighter structure Magic is known not to flag, from the
    pending list, with their reasons."""
    misses = {}
    if not os.path.exists(path):
        raise RuleTestError(f"{path}: missing")
    with open(path) as pending:
        for number, line in enumerate(pending, 1):
            text = line.split("#", 1)[0].strip()
            if not text.startswith("release1:rule:"):
                continue
            parts = text.split(None, 1)
            rule = parts[0][len("release1:rule:"):]
            if rule not in rules:
                raise RuleTestError(f"{path}:{number}: pending row for {rule}, which is not in the rule table")
            if len(parts) < 2:
                raise RuleTestError(f"{path}:{number}: pending row for {rule} gives no reason")
            misses[rule] = parts[1]
    return misses


def case_name(rule):
    return "rule_" + re.sub(r"[^A-Za-z0-9]", "_", rule)


def write_table(source, rule, value, path):
    """A copy of the rule table with one value changed."""
    done = False
    with open(source) as table, open(path, "w") as out:
        for line in table:
            words = line.split("#", 1)[0].split()
            if words and words[0] == rule:
                line = re.sub(r"^(\s*\S+\s+)\d+", lambda m: m.group(1) + str(value), line, count=1)
                done = True
            out.write(line)
    if not done:
        raise RuleTestError(f"{rule} was not found in {source}")


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleTestError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "magic", *parts)
    if not os.path.isfile(path):
        raise RuleTestError(f"no {parts[-1]} in the kit at {path}")
    return path


def drc_statements(lines):
    """The statements of the tech file's drc section, continuation lines
    joined, each with the indices of its first and last lines."""
    starts = [index for index, line in enumerate(lines) if line.rstrip() == "drc"]
    if len(starts) != 1:
        raise RuleTestError(f"the kit's tech file has {len(starts)} drc sections, not one")
    statements, start, text = [], None, ""
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index]
        if line.rstrip() == "end":
            return statements
        if start is None:
            start, text = index, ""
        text += line.rstrip("\n")
        if text.endswith("\\"):
            text = text[:-1] + " "
            continue
        statements.append((start, index, text))
        start = None
    raise RuleTestError("the drc section of the kit's tech file is not closed")


def statement_pattern(statement):
    """A table statement as a pattern of the tech file's words: '...' in a
    type list stands for the types that the table leaves out."""
    words = statement.split()
    if not words:
        raise RuleTestError("the rule has no Magic statement in the table")
    return [re.compile(".*".join(re.escape(part) for part in word.split("...")) + "$") for word in words]


def write_tech(rule, widened, path, kit=None):
    """A copy of the kit's Magic tech file with the rule's drc statement at
    the widened value. The statement is found by the table's words and tag
    and must be found exactly once."""
    with open(kit or kit_file("sky130A.tech")) as source:
        lines = source.readlines()
    pattern = statement_pattern(rule["statement"])
    found = []
    for start, end, text in drc_statements(lines):
        message = re.search(r'"([^"]*)"', text)
        words = text.split('"', 1)[0].split()
        if (message and rule["tag"] in tags_of(message.group(1)) and len(words) == len(pattern)
                and all(p.match(w) for p, w in zip(pattern, words))):
            found.append((start, end))
    if len(found) != 1:
        raise RuleTestError(f"the statement '{rule['statement']}' ({rule['tag']}) is found {len(found)} times "
                            "in the drc section of the kit's tech file, not once")
    # the value as a word before the message, once in the statement
    value = re.compile(rf"(?<![\w.]){rule['value']}(?![\w.])")
    start, end = found[0]
    places = [index for index in range(start, end + 1) for _ in value.finditer(lines[index].split('"', 1)[0])]
    if len(places) != 1:
        raise RuleTestError(f"the value {rule['value']} is in '{rule['statement']}' {len(places)} times, not once")
    head, quote, message = lines[places[0]].partition('"')
    lines[places[0]] = value.sub(str(widened), head) + quote + message
    with open(path, "w") as out:
        out.writelines(lines)


def write_rcfile(tech, path, kit=None):
    """The kit's Magic start-up file, loading tech in place of the kit's."""
    with open(kit or kit_file("sky130A.magicrc")) as source:
        text = source.read()
    changed, count = re.subn(r"(?m)^tech load .*$", lambda m: f"tech load {{{os.path.abspath(tech)}}}", text)
    if count != 1:
        raise RuleTestError(f"the kit's Magic start-up file has {count} 'tech load' lines, not one")
    with open(path, "w") as out:
        out.write(changed)


def generate(folsa, table, template, out, sources):
    result = subprocess.run([folsa, "gen", "--rules", table, "--template", template, "--out", out] + sources,
                            capture_output=True, text=True)
    return result.returncode == 0, (result.stdout + result.stderr).strip()


def top_mag(cell, tap_width, cell_width, height):
    # the tap on the left ties the wells, as it does in a row
    return (
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
        f"use folsa_tap_1 tap_0\ntimestamp 0\ntransform 1 0 {-tap_width} 0 1 0\nbox 0 0 {tap_width} {height}\n"
        f"use {cell} dut_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 {cell_width} {height}\n"
        "<< end >>\n"
    )


def mag_box(path):
    with open(path) as mag:
        for line in mag:
            if line.startswith("string FIXED_BBOX "):
                x0, y0, x1, y1 = (int(v) for v in line.split()[2:6])
                return x1 - x0, y1 - y0
    raise RuleTestError(f"{path} has no FIXED_BBOX")


MAGIC_SCRIPT = """\
if {[catch {
    drc style drc(full)
    drc off
    puts "TECH [tech filename]"
    puts "STYLE [drc list style]"
    puts "SCALE [cif scale out]"
    foreach cell {%s} {
        load top_$cell
        flatten flat_$cell
        load flat_$cell
        select top cell
        drc check
        drc catchup
        foreach {message boxes} [drc listall why] {
            foreach box $boxes {
                puts "ERROR $cell [join $box { }] $message"
            }
        }
        puts "DONE $cell"
    }
    puts "TECH [tech filename]"
} message]} {
    puts "MAGIC FAILED: $message"
}
quit -noprompt
"""


def merge_boxes(boxes):
    """Touching or overlapping boxes joined, each group as its extent."""
    groups = []
    for box in sorted(set(boxes)):
        while True:
            joined = [g for g in groups if box[0] <= g[2] and g[0] <= box[2] and box[1] <= g[3] and g[1] <= box[3]]
            if not joined:
                break
            for g in joined:
                groups.remove(g)
                box = (min(box[0], g[0]), min(box[1], g[1]), max(box[2], g[2]), max(box[3], g[3]))
        groups.append(box)
    return sorted(groups)


def magic_drc(folder, cells, tech=None):
    """Magic's full DRC of each cell placed beside the tap, with the kit's
    tech file or the given copy of it; returns each cell's messages, each
    with the extents (nm) of its error regions."""
    mag = os.path.join(folder, "mag")
    tap_width, height = mag_box(os.path.join(mag, "folsa_tap_1.mag"))
    for cell in cells:
        width, _ = mag_box(os.path.join(mag, cell + ".mag"))
        with open(os.path.join(mag, f"top_{cell}.mag"), "w") as out:
            out.write(top_mag(cell, tap_width, width, height))
    with open(os.path.join(mag, "drc.tcl"), "w") as out:
        out.write(MAGIC_SCRIPT % " ".join(cells))

    # Magic starts without a word on a start-up file that it cannot find, so
    # the file is named by its whole path and the tech file it loaded is
    # checked below
    rcfile = kit_file("sky130A.magicrc")
    expected = os.path.realpath(tech or kit_file("sky130A.tech"))
    if tech:
        rcfile = os.path.abspath(os.path.join(mag, "widened.magicrc"))
        write_rcfile(tech, rcfile)
    if not shutil.which("magic"):
        raise RuleTestError("magic is not on PATH")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "drc.tcl"], cwd=mag,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuleTestError(f"Magic did not finish within {MAGIC_TIMEOUT} s in {mag}")
    with open(os.path.join(mag, "drc.log"), "w") as log:
        log.write(result.stdout + result.stderr)

    found = {cell: {} for cell in cells}
    done, scale, loaded = set(), None, 0
    for line in result.stdout.splitlines():
        if line.startswith("MAGIC FAILED"):
            raise RuleTestError(f"{line} (log: {mag}/drc.log)")
        match = re.match(r"TECH (.*)$", line)
        if match and os.path.realpath(match.group(1).strip()) != expected:
            raise RuleTestError(f"Magic ran with the tech file {match.group(1).strip()}, not {expected} "
                                f"(log: {mag}/drc.log)")
        loaded = loaded + 1 if match else loaded
        match = re.match(r"STYLE (.*)$", line)
        if match and match.group(1).strip() != "drc(full)":
            raise RuleTestError(f"Magic's DRC style is {match.group(1).strip()}, not drc(full) (log: {mag}/drc.log)")
        match = re.match(r"SCALE (\S+)$", line)
        if match:
            scale = float(match.group(1)) * 1000
        match = re.match(r"ERROR (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$", line)
        if match and match.group(1) in found:
            if scale is None:
                raise RuleTestError(f"Magic gave no scale before its errors (log: {mag}/drc.log)")
            box = tuple(round(int(match.group(i)) * scale) for i in range(2, 6))
            found[match.group(1)].setdefault(match.group(6).strip(), []).append(box)
        match = re.match(r"DONE (\S+)$", line)
        if match:
            done.add(match.group(1))
    if loaded != 2:
        raise RuleTestError(f"Magic did not report its tech file before and after the cells (log: {mag}/drc.log)")
    missing = [cell for cell in cells if cell not in done]
    if missing:
        raise RuleTestError(f"Magic gave no result for {', '.join(missing)} (log: {mag}/drc.log)")
    return {cell: {message: merge_boxes(boxes) for message, boxes in messages.items()}
            for cell, messages in found.items()}


def tags_of(message):
    """The rule tags that a Magic message ends with: '(licon.9 + psdm.5a)'
    gives licon.9 and psdm.5a."""
    match = re.search(r"\(([^()]*)\)\s*$", message)
    if not match:
        return []
    return [part.strip() for part in match.group(1).split("+")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folsa", required=True)
    parser.add_argument("--rules", required=True)
    parser.add_argument("--template", required=True)
    parser.add_argument("--cases", required=True, help="folder of the rule structures")
    parser.add_argument("--tap", required=True, help="the tap cell's source")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("only", nargs="*", help="test only these rules")
    args = parser.parse_args()

    try:
        return run(args)
    except RuleTestError as error:
        print(f"FAIL: {error}")
        return 1


def run(args):
    rules = read_rules(args.rules)
    tighter = read_tighter(os.path.join(args.cases, "tighter.txt"), rules)
    misses = read_misses(args.pending, rules)
    step = rules.get("mfg.grid", {}).get("value")
    if not step:
        raise RuleTestError(f"{args.rules} has no mfg.grid")
    names = args.only or list(rules)
    for name in names:
        if name not in rules:
            raise RuleTestError(f"{name} is not in {args.rules}")

    if os.path.exists(args.work):
        shutil.rmtree(args.work)
    at_folder = os.path.join(args.work, "at")
    tight_folder = os.path.join(args.work, "tight")
    failures = []
    results = {}

    # the tap beside every structure keeps the table's values
    for folder in (at_folder, tight_folder):
        ok, text = generate(args.folsa, args.rules, args.template, folder, [args.tap])
        if not ok:
            raise RuleTestError(f"the tap does not compile: {text}")

    # each structure at the table's value, and one step tighter
    compiled = []
    refused = []
    for name in names:
        cell = case_name(name)
        source = os.path.join(args.cases, cell + ".sym")
        if not os.path.exists(source):
            failures.append(name)
            results[name] = f"FAIL  {name}: no test structure {source}"
            continue
        ok, text = generate(args.folsa, args.rules, args.template, at_folder, [source])
        if not ok:
            failures.append(name)
            results[name] = f"FAIL  {name}: the structure does not compile at the table's value: {text}"
            continue

        value = tighter.get(name, rules[name]["value"] - step)
        case_copy = os.path.join(args.work, "cases", cell)
        os.makedirs(case_copy)
        for entry in os.listdir(args.cases):
            if entry.startswith(cell + "."):
                shutil.copy(os.path.join(args.cases, entry), case_copy)
        tight_schematic = os.path.join(case_copy, cell + ".tight.cdl")
        if os.path.exists(tight_schematic):
            os.replace(tight_schematic, os.path.join(case_copy, cell + ".cdl"))
        table = os.path.join(args.work, "cases", cell + ".rules")
        write_table(args.rules, name, value, table)
        ok, text = generate(args.folsa, table, args.template, tight_folder, [os.path.join(case_copy, cell + ".sym")])
        if not ok and name in misses:
            # refused before Magic could see it
            results[name] = f"miss  {name}: refused at {value} ({text}): {misses[name]}"
            refused.append(name)
            continue
        if not ok:
            failures.append(name)
            results[name] = f"FAIL  {name}: the structure does not compile at {value}: {text}"
            continue
        compiled.append((name, cell, value))

    at_errors = magic_drc(at_folder, [cell for _, cell, _ in compiled]) if compiled else {}
    tight_errors = magic_drc(tight_folder, [cell for _, cell, _ in compiled]) if compiled else {}

    flagged, listed = 0, len(refused)
    for name, cell, value in compiled:
        rule = rules[name]
        head = f"{name:<24} {rule['value']:>6} {rule['tag']:<12}"
        if at_errors[cell]:
            failures.append(name)
            results[name] = f"FAIL  {head} not clean at {rule['value']}: " + "; ".join(at_errors[cell])
            continue
        caught = any(rule["tag"] in tags_of(message) for message in tight_errors[cell])
        if caught and name in misses:
            failures.append(name)
            results[name] = f"FAIL  {head} flagged at {value}, but listed as a miss in the pending list"
        elif caught:
            flagged += 1
            results[name] = f"ok    {head} clean at {rule['value']}, flagged at {value}"
        elif name in misses:
            listed += 1
            results[name] = f"miss  {head} clean at {rule['value']}, not flagged at {value}: {misses[name]}"
        else:
            failures.append(name)
            seen = "; ".join(tight_errors[cell]) or "nothing"
            results[name] = f"FAIL  {head} not flagged at {value} (Magic found {seen})"

    for name in names:
        print(results[name])
    print(f"rule tests: {len(names)} rules, {flagged} flagged, {listed} listed misses, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
