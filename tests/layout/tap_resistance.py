#!/usr/bin/env python3
# Tap tie resistance bound

import argparse
import glob
import os
import re
import subprocess
import sys
import tempfile
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "rules"))

from rule_drc import RuleTestError  # noqa: E402
from widened_rule import read_dump  # noqa: E402

NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = ("68", "5")

# well port, rail port, tap type, contact resistance, spec row
TIES = [("VPB", "VPWR", "n", "rcn", "tap_vpb_vpwr"), ("VNB", "VGND", "p", "rcp", "tap_vnb_vgnd")]
KIT_NAMES = ("rcn", "rcp", "rcl1", "rl1")
KIT_TREF = 30.0


class CheckError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as source:
            return tomllib.load(source)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")


def read_limits(config, root):
    """Corner temperatures and the spec rows' max, from the sign-off
    configuration and the files that it includes."""
    files = [read_toml(config)]
    included = files[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        files.append(read_toml(os.path.join(root, name)))

    temps = sorted({float(corner["temp"]) for data in files for corner in data.get("corner", []) if "temp" in corner})
    rows = {row.get("name"): row for data in files for row in data.get("spec", [])}
    if not temps:
        raise CheckError(f"{config}: no corner gives a temperature")
    limits = {}
    for *_, row_name in TIES:
        if "max" not in rows.get(row_name, {}):
            raise CheckError(f"{config}: no [[spec]] row {row_name} with a max")
        limits[row_name] = float(rows[row_name]["max"])
    return temps, limits


def read_kit(kit):
    """The highest value of each resistance over the kit's rescap corners,
    with its temperature coefficients."""
    highest = {}
    files = [path for path in glob.glob(os.path.join(kit, "rescap", "res_*__cap_*.spice")) if "__lin" not in path]
    for path in files:
        with open(path) as source:
            for name, value in re.findall(r"^\+?\s*(\w+)\s*=\s*([-\d.eE+]+)\s*$", source.read(), re.M):
                if name in KIT_NAMES:
                    highest[name] = max(highest.get(name, 0.0), float(value))

    coefficients = {}
    models = os.path.join(kit, "continuous", "models_resistors.spice")
    if os.path.isfile(models):
        with open(models) as source:
            for name, value in re.findall(r"^\.param\s+(tc[12]\w+)\s*=\s*([-\d.eE+]+)", source.read(), re.M):
                coefficients[name] = float(value)

    kit_values = {}
    for name in KIT_NAMES:
        if name not in highest or f"tc1{name}" not in coefficients or f"tc2{name}" not in coefficients:
            raise CheckError(f"{kit}: no {name} with tc1{name} and tc2{name} in rescap/ and continuous/models_resistors.spice")
        kit_values[name] = (highest[name], coefficients[f"tc1{name}"], coefficients[f"tc2{name}"])
    return kit_values


def at_temp(value, temp):
    resistance, tc1, tc2 = value
    step = temp - KIT_TREF
    return resistance * (1 + tc1 * step + tc2 * step * step)


def read_ext(path):
    """Magic's nets: each name mapped to the first name of its net."""
    if not os.path.isfile(path):
        raise CheckError(f"no extraction at {path}")
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            name = parent[name]
        return name

    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = re.findall(r'"[^"]*"|\S+', line)
            if not words:
                continue
            names = [word.strip('"') for word in words[1:3]]
            if words[0] in ("node", "substrate", "port") and len(words) > 2:
                find(names[0])
            elif words[0] == "equiv" and len(words) == 3:
                parent[find(names[0])] = find(names[1])
            elif words[0] in ("node", "substrate", "port", "equiv"):
                raise CheckError(f"{path}:{number}: cannot read '{line.rstrip()}'")
    return {name: find(name) for name in list(parent)}


def extract(gds, folder):
    """Run Magic's extraction on the GDS and return its .ext."""
    cell = os.path.splitext(os.path.basename(gds))[0]
    if not os.path.isfile(gds):
        raise CheckError(f"no GDS at {gds}")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as out:
        out.write(f"gds read {os.path.abspath(gds)}\nload {cell}\nextract all\nquit -noprompt\n")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"Magic did not run: {error}")
    ext = os.path.join(folder, f"{cell}.ext")
    if not os.path.isfile(ext):
        raise CheckError(f"Magic wrote no {cell}.ext: {' '.join(result.stdout.split()[-30:])}")
    return ext


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


def short_side(rect):
    return min(rect[2] - rect[0], rect[3] - rect[1])


def paths(layers, labels, rail, kind):
    """For each contact on a tap of this kind, the li1 squares from the
    contact to the nearest mcon of the rail. Only a straight li1 strip that
    meets the rail's li1 is taken, and its length runs from the contact's
    far side to the mcon's centre, which bounds the spreading at both ends."""
    met1 = [rect for rect in layers.get(MET1, [])
            if any(label[4] == rail and label[:2] == MET1_LABEL
                   and inside((int(label[2]), int(label[3])) * 2, rect) for label in labels)]
    if not met1:
        raise CheckError(f"no met1 rail labelled {rail}")
    mcons = [rect for rect in layers.get(MCON, []) if any(inside(rect, shape) for shape in met1)]
    wells = layers.get(NWELL, [])
    contacts = [contact for contact in layers.get(LICON, [])
                if any(inside(contact, tap) and any(inside(tap, well) for well in wells) == (kind == "n")
                       for tap in layers.get(TAP, []))]
    if not contacts:
        raise CheckError(f"no licon on any {kind} tap")

    found = []
    for contact in contacts:
        strips = [rect for rect in layers.get(LI1, []) if inside(contact, rect)]
        routes = []
        for mcon in mcons:
            for strip in strips:
                for landing in (rect for rect in layers.get(LI1, []) if inside(mcon, rect) and touches(rect, strip)):
                    (cx, cy), (mx, my) = centre(contact), centre(mcon)
                    length = abs(cx - mx) + abs(cy - my) + max(contact[2] - contact[0], contact[3] - contact[1]) / 2
                    routes.append(length / min(short_side(strip), short_side(landing)))
        if not routes:
            raise CheckError(f"the {kind} tap contact at {contact[:2]} has no li1 strip to an mcon of {rail}")
        found.append(min(routes))
    return found


def main():
    parser = argparse.ArgumentParser(description="Bound the tie resistance of a tap cell.")
    parser.add_argument("--config", required=True, help="sign-off configuration with the tap's [[spec]] rows")
    parser.add_argument("--root", help="project root for the configuration's include (default: above its folder)")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined"))
    parser.add_argument("--dump", required=True, help="geometry dump of the tap")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--gds", help="GDS of the tap, extracted here by Magic")
    source.add_argument("--ext", help="Magic's .ext of the tap")
    args = parser.parse_args()
    root = args.root or os.path.dirname(os.path.dirname(os.path.abspath(args.config)))

    failed = False
    try:
        temps, limits = read_limits(args.config, root)
        kit = read_kit(args.kit)
        layers, labels = read_dump(args.dump)
        print(f"tap_resistance: {args.dump}, corners at {', '.join(f'{temp:g}' for temp in temps)} C")
        with tempfile.TemporaryDirectory(prefix="tap_resistance_") as folder:
            nets = read_ext(args.ext or extract(args.gds, folder))

        # ties and rails as nets
        for name in ("VPWR", "VGND", "VPB", "VNB"):
            if name not in nets:
                raise CheckError(f"the extraction has no net {name}")
        if nets["VPWR"] == nets["VGND"]:
            print("FAIL: VPWR and VGND are one net")
            failed = True
        for well, rail, *_ in TIES:
            joined = nets[well] == nets[rail]
            print(f"{'ok' if joined else 'FAIL'}: {well} and {rail} are {'one net' if joined else 'not joined'}")
            failed |= not joined

        # bound of each tie at its worst corner temperature
        # The tie is taken from the tap diffusion under its licon to the met1
        # rail. Spreading in the tap and the well belongs to the well, which
        # the limit already sets against.
        for well, rail, kind, contact_name, row in TIES:
            routes = paths(layers, labels, rail, kind)
            squares, count = max(routes), len(routes)
            terms = {temp: (at_temp(kit[contact_name], temp) / count, squares * at_temp(kit["rl1"], temp),
                            at_temp(kit["rcl1"], temp)) for temp in temps}
            temp = max(temps, key=lambda each: sum(terms[each]))
            bound = sum(terms[temp])
            within = bound <= limits[row]
            licon, li1, mcon = terms[temp]
            print(f"{'ok' if within else 'FAIL'}: {well} to {rail} at most {bound:.0f} ohm at {temp:g} C"
                  f" ({count} licon {licon:.0f}, li1 {squares:.2f} sq {li1:.0f}, mcon {mcon:.0f}),"
                  f" limit {limits[row]:g} ohm ({row})")
            failed |= not within
    except (CheckError, RuleTestError) as error:
        print(f"FAIL: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
