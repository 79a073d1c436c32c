#!/usr/bin/env python3
# Self-test of timing_check.py

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from selftest import run_cases  # noqa: E402

CELL = "folsa_dfbbp_tg_1"
SLEWS = [0.05, 0.1, 0.2]
LOADS = [0.005, 0.01, 0.02]
RISE = [[0.30, 0.34, 0.42], [0.35, 0.40, 0.48], [0.44, 0.50, 0.60]]
FALL = [[0.36, 0.41, 0.51], [0.44, 0.50, 0.61], [0.55, 0.62, 0.74]]

# The ss Liberty is the tt one scaled, and its Q_N takes the other edge's
# table, so a path read from the wrong pin lands far from the right value.
SS_SCALE = 1.5


# Liberty

def values(rows, scale):
    lines = ['"' + ", ".join(f"{value * scale:.6g}" for value in row) + '"' for row in rows]
    return "values (" + ", \\\n                            ".join(lines) + ");"


def arc(related, timing_type, rise, fall, scale, rise_factor=1.0, fall_factor=1.0):
    kind = f'                timing_type : "{timing_type}";\n' if timing_type else ""
    return f"""            timing () {{
                related_pin : "{related}";
{kind}                cell_rise ("delay_3x3") {{
                    {values(rise, scale * rise_factor)}
                }}
                cell_fall ("delay_3x3") {{
                    {values(fall, scale * fall_factor)}
                }}
            }}
"""


def liberty(scale=1.0, time_unit="1ns", load_unit='(1, "pf")', time_factor=1.0, load_factor=1.0,
            transpose=False, factors=None, timing_types=None):
    """A Liberty of the flip-flop alone. The unit factors write the indices
    and values in other units, and transpose swaps variable_1 and
    variable_2. factors scales one table of a CLK arc, as {(pin, "cell_rise"):
    2.0}, and timing_types replaces rising_edge on a pin's CLK arc."""
    factors = factors or {}
    timing_types = timing_types or {}
    slews = [slew * time_factor for slew in SLEWS]
    loads = [load * load_factor for load in LOADS]
    tables = {"Q": (RISE, FALL), "Q_N": (FALL, RISE)}
    variables = ["input_net_transition", "total_output_net_capacitance"]
    indices = [slews, loads]
    if transpose:
        tables = {pin: tuple([list(column) for column in zip(*table)] for table in pair)
                  for pin, pair in tables.items()}
        variables.reverse()
        indices.reverse()
    # a preset arc and a power group from CLK beside each clock arc
    pins = ""
    for pin, (rise, fall) in tables.items():
        arcs = arc("CLK", timing_types.get(pin, "rising_edge"), rise, fall, scale * time_factor,
                   factors.get((pin, "cell_rise"), 1.0), factors.get((pin, "cell_fall"), 1.0))
        arcs += arc("SET_B", "preset", fall, fall, 2 * scale * time_factor)
        pins += f"""        pin ("{pin}") {{
            direction : "output";
{arcs}            internal_power () {{
                related_pin : "CLK";
            }}
        }}
"""
    return f"""library ("folsa_probe") {{
    delay_model : "table_lookup";
    time_unit : "{time_unit}";
    capacitive_load_unit {load_unit};
    lu_table_template ("delay_3x3") {{
        variable_1 : "{variables[0]}";
        variable_2 : "{variables[1]}";
        index_1 ("{", ".join(f"{value:g}" for value in indices[0])}");
        index_2 ("{", ".join(f"{value:g}" for value in indices[1])}");
    }}
    cell ("{CELL}") {{
        pin ("CLK") {{
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }}
        pin ("SET_B") {{
            direction : "input";
            capacitance : 0.002;
        }}
{pins}    }}
}}
"""


TT = liberty()
SS = liberty(SS_SCALE)


# timing log

def row(cap="", slew="", delay="", time="", edge=" ", description=""):
    return f"{cap:>9}{slew:>10}{delay:>10}{time:>10} {edge} {description}"


HEADER = row("Cap", "Slew", "Delay", "Time", " ", "Description")


def path(corner, pin="Q", edge="v", slew="0.1000", load="0.0100", delay="0.5000", kind="max", group="clk",
         start="bits[3].u_reg", port=False, cell=CELL, output=None, clock_edge="^"):
    """One report_checks path, launched at start, an instance of cell or a
    port. Group unconstrained ends the path at the output pin."""
    unconstrained = group == "unconstrained"
    endpoint = f"{start}/{pin} (internal pin)" if unconstrained else "q[3] (output port clocked by clk)"
    lines = [f"Startpoint: {start} (" + ("input port clocked by clk)" if port else
                                         "rising edge-triggered flip-flop clocked by clk)"),
             f"Endpoint: {endpoint}", f"Path Group: {group}", f"Path Type: {kind}",
             f"Corner: {corner}", "", HEADER, "-" * 79]
    if not unconstrained:
        lines += [row(delay="0.0000", time="0.0000", description="clock clk (rise edge)"),
                  row(delay="0.0000", time="0.0000", description="clock source latency")]
    lines += [row("0.0042", "0.0000", "0.0000", "0.0000", "^", "clk (in)"),
              row("0.0123", slew, "0.1319", "0.1319", "^", "clkbuf_0_clk/X (folsa_buf_2)")]
    if port:
        lines.append(row("0.0028", "0.0308", "2.0152", "2.1471", "^", f"{start} (in)"))
    else:
        lines.append(row("", slew, "0.0002", "0.1321", clock_edge, f"{start}/CLK ({cell})"))
        lines.append(output or row(load, "0.1158", delay, "0.6321", edge, f"{start}/{pin} ({cell})"))
    if unconstrained:
        lines += [row(time="0.6321", description="data arrival time"), "-" * 79, "(Path is unconstrained)", "", ""]
        return "\n".join(lines) + "\n"
    lines += [row("0.0059", "0.0323", "0.1494", "0.7815", edge, "output11/X (folsa_buf_2)"),
              row("", "0.0323", "0.0001", "0.7816", edge, "q[3] (out)"),
              row(time="0.7816", description="data arrival time"), "",
              row(delay="10.0000", time="10.0000", description="clock clk (rise edge)"),
              row(delay="-2.0000", time="8.0000", description="output external delay"),
              row(time="8.0000", description="data required time"), "-" * 79,
              row(time="8.0000", description="data required time"),
              row(time="-0.7816", description="data arrival time"), "-" * 79,
              row(time="7.2184", description="slack (MET)"), "", ""]
    return "\n".join(lines) + "\n"


# The clock-to-output arcs of bits[3].u_reg, each on a grid point of its
# table. Q_N's paths end at the pin, as they do in the block.
GRID = {
    ("tt", "Q", "rise"): ("0.0500", "0.0050", "0.3000"),
    ("tt", "Q_N", "rise"): ("0.2000", "0.0200", "0.7400"),
    ("tt", "Q_N", "fall"): ("0.1000", "0.0050", "0.3500"),
    ("ss", "Q", "rise"): ("0.1000", "0.0100", "0.6000"),
    ("ss", "Q", "fall"): ("0.2000", "0.0100", "0.9300"),
    ("ss", "Q_N", "fall"): ("0.0500", "0.0200", "0.6300"),
}
EDGE_MARKS = {"rise": "^", "fall": "v"}


def arc_path(corner, pin, edge, delay=None):
    slew, load, value = GRID[(corner, pin, edge)]
    return path(corner, pin=pin, edge=EDGE_MARKS[edge], slew=slew, load=load, delay=delay or value,
                group="unconstrained" if pin == "Q_N" else "clk")


# The min paths and the asynchronous paths carry delays far from the tables,
# so a check that takes the wrong path fails. tt and ss replace the first
# arc of their corner, arcs replaces the others (None drops one).
def log(tt=None, ss=None, arcs=None):
    arcs = {key: arc_path(*key) for key in GRID} | (arcs or {})
    paths = [path("tt", start="set_n", port=True, group="asynchronous", delay="0.0500"),
             tt or path("tt"),
             path("tt", kind="min", delay="0.9000"),
             *[arcs[key] or "" for key in GRID if key[0] == "tt"],
             path("ss", start="set_n", port=True, group="asynchronous", delay="0.0500"),
             ss or path("ss", pin="Q_N", edge="^", slew="0.2000", load="0.0050", delay="0.8250"),
             path("ss", kind="min", delay="0.1000"),
             *[arcs[key] or "" for key in GRID if key[0] == "ss"]]
    return "clock clk: period 10.000 ns\n" + "".join(paths)


def run(folder, phrase, changes, arguments=None, register="bits[3].u_reg"):
    """Run the check on the probe files with some of them changed (None
    removes a file). A failure counts only when every FAIL line holds the
    phrase, or one of a list of phrases each of which is said, so it must
    name the right corner and no other. A pass counts only when the PASS
    line holds the phrase."""
    files = {"timing.log": log(), "tt.lib": TT, "ss.lib": SS, **changes}
    for name, text in files.items():
        if text is not None:
            with open(os.path.join(folder, name), "w") as out:
                out.write(text)

    # place the Liberty files of the --lib arguments in the folder
    command = [sys.executable, os.path.join(HERE, "timing_check.py"), "--timing", os.path.join(folder, "timing.log"),
               "--register", register]
    for corner in arguments or ["tt=tt.lib", "ss=ss.lib"]:
        name, equals, liberty = corner.rpartition("=")
        command += ["--lib", f"{name}{equals}{os.path.join(folder, liberty) if liberty else ''}"]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout.rstrip())
    if result.stderr:
        print(result.stderr.rstrip())

    # A crash or a failure for another reason matches neither outcome, so
    # it returns None rather than True or False.
    # A list of phrases must match the FAIL lines one to one.
    phrases = [phrase] if isinstance(phrase, str) else phrase
    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL:")]
    unexpected = [line for line in failures if not any(each in line for each in phrases)]
    unsaid = [each for each in phrases if not any(each in line for line in failures)]
    if result.returncode and (unexpected or unsaid):
        print(f"the failure does not say {' and '.join(repr(each) for each in unsaid) or 'only the expected'}"
              + (f", and also says {unexpected}" if unexpected else ""))
        return None
    if not result.returncode and not any(line.startswith("PASS:") and phrase in line
                                         for line in result.stdout.splitlines()):
        print(f"no PASS line says '{phrase}'")
        return None
    return result.returncode == 0


# Between grid points, slew 0.075 ns is half way from 0.05 to 0.1 and load
# 0.0125 pF a quarter of the way from 0.01 to 0.02. Along the slew, cell_fall
# gives (0.41 + 0.50) / 2 = 0.455 at 0.01 pF and (0.51 + 0.61) / 2 = 0.56 at
# 0.02 pF, and along the load 0.455 + 0.25 * (0.56 - 0.455) = 0.48125 ns.
BETWEEN = {"slew": "0.0750", "load": "0.0125"}

# Beyond the table, load 0.03 pF at slew 0.1 ns extends the last segment of
# cell_fall row 0.1 ns: 0.61 + (0.61 - 0.50) = 0.72 ns.
BEYOND = {"load": "0.0300"}

# The tt path sits on the grid point where cell_fall is 0.5 ns and cell_rise
# 0.4 ns, and the ss path on Q_N where the ss cell_rise is 0.825 ns.
TT_WRONG = log(tt=path("tt", delay="0.4000"))
SS_WRONG = log(ss=path("ss", pin="Q_N", edge="^", slew="0.2000", load="0.0050", delay="0.6600"))
SWAPPED = TT.replace("cell_rise", "cell_swap").replace("cell_fall", "cell_rise").replace("cell_swap", "cell_fall")
SHIFTED = " " + row("0.0100", "0.1158", "0.5000", "0.6321", "v", "bits[3].u_reg/Q (folsa_dfbbp_tg_1)")
FOREIGN = row("0.0100", "0.1158", "0.5000", "0.6321", "v", "u_buf/X (folsa_buf_2)")
CLOCK_ARC = 'related_pin : "CLK";\n                timing_type'

CASES = [
    ("delays equal to the tables", True, ("PASS: 8 clock-to-output delays within 2% of the Liberty at tt, ss", {})),
    ("tt delay 1.9 % above the table", True, ("PASS: 8", {"timing.log": log(tt=path("tt", delay="0.5095"))})),
    ("tt delay 2.1 % above the table", False,
     ("corner tt: bits[3].u_reg/Q fall is 0.5105 ns", {"timing.log": log(tt=path("tt", delay="0.5105"))})),
    ("tt delay 1.9 % below the table", True, ("PASS: 8", {"timing.log": log(tt=path("tt", delay="0.4905"))})),
    ("tt delay 2.1 % below the table", False,
     ("corner tt: bits[3].u_reg/Q fall is 0.4895 ns", {"timing.log": log(tt=path("tt", delay="0.4895"))})),
    ("falling Q against cell_rise and cell_fall swapped", False,
     (["corner tt: bits[3].u_reg/Q fall is 0.5000 ns in the log but 0.4000 ns",
       "corner tt: bits[3].u_reg/Q rise is 0.3000 ns in the log but 0.3600 ns",
       "corner tt: bits[3].u_reg/Q_N rise is 0.7400 ns in the log but 0.6000 ns",
       "corner tt: bits[3].u_reg/Q_N fall is 0.3500 ns in the log but 0.4400 ns"],
      {"tt.lib": SWAPPED})),
    ("tt tables doubled", False,
     (["corner tt: bits[3].u_reg/Q fall is 0.5000 ns in the log but 1.0000 ns",
       "corner tt: bits[3].u_reg/Q rise is 0.3000 ns in the log but 0.6000 ns",
       "corner tt: bits[3].u_reg/Q_N rise is 0.7400 ns in the log but 1.4800 ns",
       "corner tt: bits[3].u_reg/Q_N fall is 0.3500 ns in the log but 0.7000 ns"],
      {"tt.lib": liberty(2.0)})),
    ("between grid points", True, ("PASS: 8", {"timing.log": log(tt=path("tt", delay="0.4813", **BETWEEN))})),
    ("between grid points, with the nearest grid value", False,
     ("corner tt: bits[3].u_reg/Q fall is 0.5000 ns in the log but 0.481",
      {"timing.log": log(tt=path("tt", delay="0.5000", **BETWEEN))})),
    ("beyond the largest load, extrapolated", True,
     ("PASS: 8", {"timing.log": log(tt=path("tt", delay="0.7200", **BEYOND))})),
    ("beyond the largest load, held at the edge", False,
     ("corner tt: bits[3].u_reg/Q fall is 0.6100 ns in the log but 0.7200 ns",
      {"timing.log": log(tt=path("tt", delay="0.6100", **BEYOND))})),
    ("Liberty in ps and fF", True,
     ("PASS: 8", {"tt.lib": liberty(time_unit="1ps", load_unit='(1, "ff")', time_factor=1000, load_factor=1000)})),
    ("Liberty with the load as variable_1", True, ("PASS: 8", {"tt.lib": liberty(transpose=True)})),
    ("only the second corner wrong", False,
     ("corner ss: bits[3].u_reg/Q_N rise is 0.6600 ns", {"timing.log": SS_WRONG})),
    ("only the first corner wrong", False,
     ("corner tt: bits[3].u_reg/Q fall is 0.4000 ns", {"timing.log": TT_WRONG})),
    ("only the first corner wrong, corners given in reverse", False,
     ("corner tt: bits[3].u_reg/Q fall is 0.4000 ns", {"timing.log": TT_WRONG}, ["ss=ss.lib", "tt=tt.lib"])),
    ("only the second corner wrong, corners given in reverse", False,
     ("corner ss: bits[3].u_reg/Q_N rise is 0.6600 ns", {"timing.log": SS_WRONG}, ["ss=ss.lib", "tt=tt.lib"])),
    ("ss path read from Q instead of Q_N", False,
     (["corner ss: bits[3].u_reg/Q rise is 0.8250 ns",
       "corner ss: no max path from bits[3].u_reg/CLK to bits[3].u_reg/Q_N rise"],
      {"timing.log": log(ss=path("ss", pin="Q", edge="^", slew="0.2000", load="0.0050", delay="0.8250"))})),
    ("a flip-flop of another cell ahead", True,
     ("PASS: 8", {"timing.log": log(tt=path("tt", start="bits[9].u_other", cell="nokit_dff_1", delay="0.9000")
                                + path("tt"))})),
    ("a min path ahead of the max path", True,
     ("PASS: 8", {"timing.log": log(tt=path("tt", kind="min", delay="0.9000") + path("tt"))})),
    ("a path of another group ahead", True,
     ("PASS: 8", {"timing.log": log(tt=path("tt", group="clk_b", delay="0.9000") + path("tt"))})),
    ("tt alone", True,
     ("PASS: 4 clock-to-output delays within 2% of the Liberty at tt, with", {"ss.lib": None}, ["tt=tt.lib"])),

    # every arc of the register
    ("Q_N cell_rise doubled at tt", False,
     ("corner tt: bits[3].u_reg/Q_N rise is 0.7400 ns in the log but 1.4800 ns",
      {"tt.lib": liberty(factors={("Q_N", "cell_rise"): 2.0})})),
    ("Q_N cell_rise doubled at ss", False,
     ("corner ss: bits[3].u_reg/Q_N rise is 0.8250 ns in the log but 1.6500 ns",
      {"ss.lib": liberty(SS_SCALE, factors={("Q_N", "cell_rise"): 2.0})})),
    ("Q cell_rise doubled at tt", False,
     ("corner tt: bits[3].u_reg/Q rise is 0.3000 ns in the log but 0.6000 ns",
      {"tt.lib": liberty(factors={("Q", "cell_rise"): 2.0})})),
    ("Q cell_rise doubled at ss", False,
     ("corner ss: bits[3].u_reg/Q rise is 0.6000 ns in the log but 1.2000 ns",
      {"ss.lib": liberty(SS_SCALE, factors={("Q", "cell_rise"): 2.0})})),
    ("Q_N cell_fall 1.9 % above the log at ss", True,
     ("PASS: 8", {"ss.lib": liberty(SS_SCALE, factors={("Q_N", "cell_fall"): 1.019})})),
    ("Q_N cell_fall 2.1 % above the log at ss", False,
     ("corner ss: bits[3].u_reg/Q_N fall is 0.6300 ns in the log but 0.6432 ns",
      {"ss.lib": liberty(SS_SCALE, factors={("Q_N", "cell_fall"): 1.021})})),
    ("Q timing_type falling_edge at tt", False,
     ("tt.lib: folsa_dfbbp_tg_1 CLK to Q has timing_type falling_edge, not rising_edge",
      {"tt.lib": liberty(timing_types={"Q": "falling_edge"})})),
    ("Q_N timing_type falling_edge at ss", False,
     ("ss.lib: folsa_dfbbp_tg_1 CLK to Q_N has timing_type falling_edge, not rising_edge",
      {"ss.lib": liberty(SS_SCALE, timing_types={"Q_N": "falling_edge"})})),
    ("Q without timing_type at tt", False,
     ("tt.lib: folsa_dfbbp_tg_1 CLK to Q has timing_type missing",
      {"tt.lib": liberty(timing_types={"Q": ""})})),
    ("a second timing group from CLK on Q", False,
     ("tt.lib: folsa_dfbbp_tg_1 pin Q has 2 timing groups from CLK",
      {"tt.lib": TT.replace('related_pin : "SET_B"', 'related_pin : "CLK"', 1)})),
    ("no tt Q_N fall", False,
     ("corner tt: no max path from bits[3].u_reg/CLK to bits[3].u_reg/Q_N fall",
      {"timing.log": log(arcs={("tt", "Q_N", "fall"): None})})),
    ("no tt Q rise", False,
     ("corner tt: no max path from bits[3].u_reg/CLK to bits[3].u_reg/Q rise",
      {"timing.log": log(arcs={("tt", "Q", "rise"): None})})),
    ("no ss Q rise", False,
     ("corner ss: no max path from bits[3].u_reg/CLK to bits[3].u_reg/Q rise",
      {"timing.log": log(arcs={("ss", "Q", "rise"): None})})),
    ("another register in place of bits[3].u_reg", False,
     ("no max path from bits[12].u_reg/CLK to bits[12].u_reg/", {}, None, "bits[12].u_reg")),
    ("the tt Q rise twice, equal", True,
     ("PASS: 9", {"timing.log": log(arcs={("tt", "Q", "rise"): arc_path("tt", "Q", "rise") * 2})})),
    ("the tt Q rise twice, the second 10 % high", False,
     ("corner tt: bits[3].u_reg/Q rise is 0.3300 ns",
      {"timing.log": log(arcs={("tt", "Q", "rise"): arc_path("tt", "Q", "rise")
                                                     + arc_path("tt", "Q", "rise", "0.3300")})})),
    ("the tt Q rise twice, the first 10 % high", False,
     ("corner tt: bits[3].u_reg/Q rise is 0.3300 ns",
      {"timing.log": log(arcs={("tt", "Q", "rise"): arc_path("tt", "Q", "rise", "0.3300")
                                                     + arc_path("tt", "Q", "rise")})})),
    ("another flip-flop's line on its table", True,
     ("PASS: 9", {"timing.log": log(tt=path("tt") + path("tt", start="bits[9].u_reg"))})),
    ("another flip-flop's line 10 % high", False,
     ("corner tt: bits[9].u_reg/Q fall is 0.5500 ns",
      {"timing.log": log(tt=path("tt") + path("tt", start="bits[9].u_reg", delay="0.5500"))})),
    ("CLK reached on a falling edge", False,
     ("bits[3].u_reg/CLK is reached on a fall edge, not a rising one",
      {"timing.log": log(tt=path("tt", clock_edge="v"))})),

    ("missing log", False, ("cannot read", {"timing.log": None})),
    ("missing Liberty", False, ("ss.lib is missing", {"ss.lib": None})),
    ("Liberty that does not parse", False, ("tt.lib:", {"tt.lib": TT.replace("cell (", "cell ((", 1)})),
    ("no max path of group clk at tt", False,
     ("corner tt: no max path from bits[3].u_reg/CLK to bits[3].u_reg/Q fall",
      {"timing.log": log(tt=path("tt", start="d_in", port=True))})),
    ("no path at corner ff", False,
     ("corner ff: no max path from bits[3].u_reg/CLK to bits[3].u_reg/Q", {}, ["tt=tt.lib", "ff=ss.lib"])),
    ("garbled delay on the Q line", False,
     ("cannot read the path line", {"timing.log": log(tt=path("tt", delay="0.5O00"))})),
    ("Q line shifted by a column", False,
     ("cannot read the path line", {"timing.log": log(tt=path("tt", output=SHIFTED))})),
    ("Q line without its edge", False, ("gives no edge", {"timing.log": log(tt=path("tt", edge=" "))})),
    ("Q line without its load", False, ("gives no Cap", {"timing.log": log(tt=path("tt", load=""))})),
    ("no Q line after CLK", False,
     ("is not bits[3].u_reg/Q or bits[3].u_reg/Q_N", {"timing.log": log(tt=path("tt", output=FOREIGN))})),
    ("log without the Cap and Slew columns", False,
     ("no Cap column", {"timing.log": log().replace(HEADER, row("", "", "Delay", "Time", " ", "Description"))})),
    ("Liberty without the CLK arc", False,
     ("has no timing group from CLK", {"tt.lib": TT.replace(CLOCK_ARC, CLOCK_ARC.replace("CLK", "D"))})),
    ("Liberty without cell_fall", False,
     ("has no cell_fall table", {"tt.lib": TT.replace("cell_fall", "fall_transition")})),
    ("Liberty without Q_N", False, ("has no pin Q_N", {"ss.lib": SS.replace('pin ("Q_N")', 'pin ("QN")')})),
    ("Liberty without time_unit", False,
     ("time_unit '' is not", {"tt.lib": TT.replace('    time_unit : "1ns";\n', "")})),
    ("corner named twice", False, ("named twice", {}, ["tt=tt.lib", "tt=ss.lib"])),
    ("corner with no Liberty", False, ("corner ss has no Liberty", {}, ["tt=tt.lib", "ss="])),
    ("--lib without a corner", False, ("is not CORNER=LIBERTY", {}, ["tt=tt.lib", "ss.lib"])),
]


if __name__ == "__main__":
    run_cases("test_timing_check", CASES, run)
