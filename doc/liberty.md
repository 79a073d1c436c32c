# Liberty and Verilog views

`folsa char` writes one Liberty file for each cell and corner, `build/lib/CORNER/CELL.lib`, and each file is a whole library with its own header. Two commands work from these files. `folsa merge` joins the files of one corner into one library for Yosys and OpenROAD, and `folsa verilog` writes a functional model of each cell with its path delays.

## Tables of a flip-flop

A flip-flop's file holds the `ff` group, a leakage state for every input vector and state, with Q and Q_N in its `when`, and the tables below. The pins are written in the order CLK, D, RESET_B, SET_B, Q, Q_N. How each figure is simulated is described in the README's Characterisation section.

| pin | timing_type or group | tables | template |
|---|---|---|---|
| CLK | `min_pulse_width` | `rise_constraint` (high pulse), `fall_constraint` (low pulse) | `width_3` |
| D | `setup_rising`, `hold_rising` | `rise_constraint` (D rising), `fall_constraint` (D falling) | `constraint_3x3` |
| RESET_B, SET_B | `recovery_rising`, `removal_rising` | `rise_constraint` (the release) | `constraint_3x3` |
| RESET_B, SET_B | `min_pulse_width` | `fall_constraint` (low pulse) | `width_3` |
| Q, Q_N from CLK | `rising_edge`, `non_unate` | `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition` | `delay_x1_7x7` |
| Q from SET_B, Q_N from RESET_B | `preset`, `negative_unate` | `cell_rise`, `rise_transition` | `delay_x1_5x5` |
| Q from RESET_B, Q_N from SET_B | `clear`, `positive_unate` | `cell_fall`, `fall_transition` | `delay_x1_5x5` |
| CLK, D | `internal_power` | `rise_power`, `fall_power` (the pin's own edges) | `energy_input_7` |
| RESET_B, SET_B | `internal_power` | `rise_power`, `fall_power` (the pin's own edges) | `energy_async_5` |
| Q, Q_N from CLK, SET_B, RESET_B | `internal_power` | `rise_power`, `fall_power` for the edges of the timing arcs | `energy_x1_7x7`, `energy_x1_5x5` |

The 5 x 5, 3 x 3 and width templates and `energy_async_5` take their index values from `async_slew`, `async_load` and `constraint_slew` in `tech/char.tables`. Every file of a corner carries all of them, so that the headers stay alike for `folsa merge`.

## Energy of a flip-flop

A power tool such as OpenSTA adds the `internal_power` of every pin that switches. For an input pin it takes the pin's rise or fall energy at the pin's slew, whatever the outputs do. For an output pin it takes the energy of the arc from the input that switched it, at that input's slew and the output's load. A flip-flop's energy is therefore split so that each edge is counted once.

| edge | where its energy is written |
|---|---|
| a clock edge, data edge, clear or preset edge that leaves Q and Q_N alone | the input pin's `rise_power` or `fall_power` |
| an edge that switches Q and Q_N | its input pin's energy as above, and the rest of the edge's energy on the arcs of the outputs, an equal share on each |

The rest is the energy of the whole edge, measured in the arc's own trial, less the input pin's energy for that edge at the same slew. The clock switches the outputs on its rising edge, and clear and preset on their falling edges. A capture or a set switches both outputs, so Q and Q_N each carry half of it, and OpenSTA adds the two halves. The first lines of the library group state this rule in a comment.

An input edge's energy depends on the other inputs and the state. `folsa char` simulates the edge at the middle slew from every stored state in which it leaves the outputs alone, takes the state with the most energy, and writes the table from that state at every slew.

| pin | states tried |
|---|---|
| CLK, rise and fall | D at the level of Q, every level of SET_B and RESET_B (5 states) |
| D, rise and fall | every state with D at the starting level (10 states) |
| RESET_B, fall and release | SET_B high and Q low, all four levels of CLK and D |
| SET_B, fall and release | RESET_B high and Q high, all four levels of CLK and D |

The clock is tried only with D at the level of Q. A D that differs from Q at a rising clock edge is a capture, whose energy is on the outputs. At a falling clock edge it is a change of D made while the clock was high, which the master takes only when it opens. The master's change is part of D's energy, which is taken with the clock low (the state with the most energy for D), so the falling clock edge would count it a second time. A clock edge while SET_B or RESET_B is low and D differs from the forced state moves the master's input node, and that energy is not written.

Each trial lasts as long as a delay trial with the smallest load. Both outputs must stay within 10 % of their rails for the whole window. The leakage of the end state over the window is taken off.

### Testing the energy

ctest `energy_check` (`tests/power/energy_check.py`) runs one `folsa_dfbbp_tg_1` through six activities, in OpenSTA's `report_power` on the committed Liberty and in an ngspice transient of the extracted netlist. Every activity has a 10 ns period, 0.1 ns input transitions and 5 fF on Q and Q_N, and ngspice measures four periods after two that settle the state. Each activity is one transient at each corner, and the transients run two at a time with one thread each. The test compares six figures, each built to isolate a few energy groups, and each must agree with ngspice within 15 % at both corners.

| figure | activity | groups it isolates |
|---|---|---|
| clock | CLK running, D and Q low, SET_B and RESET_B high | CLK pin |
| capture | D toggling a quarter period after each rising edge, less the clock figure | D pin, clock capture on Q and Q_N |
| data | CLK stopped low, D toggling, Q low | D rise, D fall |
| set | CLK and D low, SET_B pulsing low, Q high | SET_B pin |
| reset | CLK low, D high, RESET_B pulsing low, Q low | RESET_B pin |
| set_reset | CLK and D low, a set and a reset in every period, less the set and reset figures | set and reset on Q and Q_N |

Each figure is the cell's own energy. OpenSTA's is its internal plus leakage power, and ngspice's is the supply energy less C V^2 for every rising edge of Q or Q_N, so the load that both tools are given does not dilute the groups.

OpenSTA takes a flip-flop output's activity from D, at most one transition a clock period, and never from SET_B or RESET_B. The clock-stopped activities therefore state the density of Q and Q_N with `set_power_activity -pins`. OpenSTA weighs an output's `internal_power` groups by the densities of their related pins and takes the mean of each group's rise and fall table. A set or reset group has one of the two, so at the outputs' true density OpenSTA reads half of every set and reset. The set_reset activity states twice the true density of Q and Q_N for this reason.

The clock figure reads high because the test runs CLK in a state that takes less energy than the state its tables come from. `folsa char` takes CLK's `rise_power` with SET_B and RESET_B both low and `fall_power` with SET_B low and D and Q high, which are the states with the most energy. In the test both are high and D and Q are low. In the characterisation's trials at the middle slew, a rising clock edge draws 10.6 % (tt_025C_1v80) and 12.0 % (ss_100C_1v60) more charge in the table's state, and a falling edge 3.5 % more. The data, set and reset activities run each pin in the state of its tables, apart from D's rise, whose table is taken with Q high. The set and reset arcs carry the energy of the slowest side state, which is CLK low with D high for a set and CLK low with D low for a reset, while the set_reset activity holds D low, and a set from D low takes more energy.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| clock | +6.6 % | +7.1 % |
| capture | -4.4 % | -4.6 % |
| data | +1.5 % | +1.6 % |
| set | +0.0 % | +0.2 % |
| reset | -0.0 % | -0.2 % |
| set_reset | -14.1 % | -14.6 % |

The set_reset figure is close to the tolerance, so a cut of 5 % in the reset or set output energy would fail it, although a rise of 5 % passes.

`tests/power/plant_energy.py` writes the planted copies of the committed Liberty as patches under `tests/faults/`, and their list, `tests/faults/energy_plants.txt`, with the outcome each must give. Every group (CLK pin, D rise, D fall, SET_B pin, RESET_B pin, and the capture, set and reset energy of Q and Q_N together) is halved, doubled and raised by 5 %, and `whole_output_energy` and `no_clock_energy` are kept. Two single damages that the earlier test let through must fail as well: Q's capture energy halved alone (`energy_q_capture_half`), and SET_B's pin energy with Q's reset energy multiplied by 10 (`energy_async_times_ten`). For each copy the test prints the move that the Liberty predicts, from the group's share of each figure, beside that figure's bias. It fails when a copy that must fail is predicted inside 15 %, when a 5 % copy is predicted outside it, when OpenSTA moves a figure more than 0.5 % of the figure away from the prediction, and when the copy's outcome differs from its list. Run the planter from the project's root after every characterisation that changes the flip-flop's Liberty, because a patch that no longer applies fails the test.

```
python3 tests/power/plant_energy.py
```

The test took 77 s under ctest on eight cores at commit 363ded2, against 42 s for the earlier two-activity test on the same cores.

## Merging one corner

```
folsa merge --out build/lib/folsa_tt_025C_1v80.lib build/lib/tt_025C_1v80/*.lib
```

The header is everything before the first `cell (` group. It is taken from the first file, and every other file must repeat it byte for byte, apart from its first line when that line is one whole comment. The cell groups follow in the order of the files on the command line, and the library is closed after the last one. The merged file begins with a comment that names `folsa merge` and every file it was made from.

The merge stops with an error in these cases:

| case | the error names |
|---|---|
| a file that the reader cannot read | the file and line |
| a header that differs from the first file's, such as another corner | both files and the first line that differs |
| a cell given twice, in one file or in two | both places, as file and line |
| anything but cell groups after the first cell | the file and line |

Every file of a corner must therefore carry the same table templates, including the 5 x 5, 3 x 3 and width templates of the flip-flops, even when its own cell uses none of them.

You can merge the files of one corner only, because the headers of two corners differ in the library name and the operating conditions.

## Verilog models

```
folsa verilog --lib build/lib/tt_025C_1v80/*.lib --out build/verilog
```

`--lib` takes every file up to the next option, and the files are usually those of the typical corner. Every cell of every file gets `DIR/CELL.v`. Its second line names `folsa verilog`, the Liberty file and the library name. The power pins come first and only under `USE_POWER_PINS`, then the inputs and then the outputs, each in the order of the Liberty. A cell without signal pins, such as `folsa_tap_1` or `folsa_fill_1`, gets a module with the power ports alone.

Each output is assigned its Liberty function, written as a Verilog expression.

| Liberty | Verilog |
|---|---|
| `!A` | `~A` |
| `A & B`, `A \| B`, `A ^ B` | the same operators |
| `1`, `0` | `1'b1`, `1'b0` |

Liberty binds `^` ahead of `&`, and Verilog binds `&` ahead of `^`, so the expression is written with parentheses wherever two different operators meet (`A ^ B & C` becomes `(A ^ B) & C`). Any other character, a name that is not an input pin, or two operands without an operator between them is an error that names the file and line of the pin.

### Path delays

Every timing arc gets one path in a `specify` block. The rise delay is the middle entry of the arc's `cell_rise` table and the fall delay that of its `cell_fall` table, entry [n/2][m/2] for n points of index_1 and m of index_2, so [3][3] of a 7 x 7 table. The number is copied as the Liberty writes it. Two comments above the path name the entries:

```
// cell_rise[3][3] of folsa_inv_1 A -> Y (negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
// cell_fall[3][3] of folsa_inv_1 A -> Y (negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
(A => Y) = (0.1086, 0.0784);
```

The path is written with `=>` whatever the timing sense, because Yosys reads `+=>` and `-=>` only with `read_verilog -specify`, and the sense is given in the comment. The time unit of the `timescale` is the Liberty's `time_unit`. The precision is a thousandth of it, or finer when a delay has more decimals, so that Icarus keeps every delay exactly (`1ns / 100fs` for four decimals).

`folsa verilog` stops with an error that names the file and line for a table whose number of points along an index is even, because it has no middle entry, for values whose rows or columns do not match the indices, and for a delay that Verilog cannot take as written (a negative number, or one without a digit before its point). It also refuses what a model would leave out: a `timing_type` it does not know, an arc with `when` or `sdf_cond`, a three-state or inout pin, and any cell group other than `pg_pin`, `pin`, `leakage_power` and `ff`.

## Flip-flops

A cell with an `ff` group gets a sequential model. The flip-flops of the library are rising-edge D flip-flops with active-low set and reset, written in Liberty as

```
ff ("IQ", "IQ_N") {
    clocked_on : "CLK";
    next_state : "D";
    clear : "!RESET_B";
    preset : "!SET_B";
    clear_preset_var1 : "L";
    clear_preset_var2 : "L";
}
```

and the outputs are `Q = IQ` and `Q_N = IQ_N`. The model follows this table:

| SET_B | RESET_B | Q | Q_N |
|---|---|---|---|
| 1 | 1 | D at the rising edge of CLK | !Q |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 0 | 0 | 0 | 0 |

While SET_B or RESET_B is low, CLK has no effect. When one of the two is released while the other stays low, the cell takes the state of the one still low, so releasing SET_B first leaves Q = 0 and Q_N = 1, and releasing RESET_B first leaves Q = 1 and Q_N = 0.

Each state variable is a register of its own, set by `clear` or `preset` alone and clocked otherwise. With both asserted, the register takes its `clear_preset_var`, which must be `L` or `H`. A clear or preset at x makes the state x, except where the other one, asserted, decides it (Q_N stays 0 while SET_B is low, whatever RESET_B is). This is pessimistic when the state already holds the value that the control would give. Clocking an x on D makes Q and Q_N x. A change of CLK to or from x counts as a rising edge. The cell's state is undefined when SET_B and RESET_B are released in the same time step. The model then keeps Q = 0 and Q_N = 0 until the next clock edge, as the `ff` group states, or takes the state of the one released last when the simulator orders the two events.

The model is written from the Liberty alone, so `clocked_on` must be one input pin with `clock : "true"`, and `clear` and `preset` are timed only when each is one pin or its inverse.

### Delays and timing checks

Each figure of the `specify` block is the middle entry of its table, entry [3][3] of a 7 x 7 table, [2][2] of a 5 x 5 table, [1][1] of a 3 x 3 table and [1] of a width table of three slews. A comment above it names the entry, the arc, its `timing_type` and the index values.

| Liberty | Verilog | figures |
|---|---|---|
| `rising_edge` from CLK | `(posedge CLK => (Q : D)) = (rise, fall);` | `cell_rise`, `cell_fall` |
| `preset` from SET_B | `(negedge SET_B => (Q : SET_B)) = delay;` | `cell_rise` |
| `clear` from RESET_B | `(negedge RESET_B => (Q : RESET_B)) = delay;` | `cell_fall` |
| `setup_rising` and `hold_rising` on D | `$setuphold(posedge CLK, posedge D, setup, hold);` | `rise_constraint` of each, and `fall_constraint` with `negedge D` |
| `recovery_rising` and `removal_rising` on RESET_B | `$recrem(posedge RESET_B, posedge CLK, recovery, removal);` | `rise_constraint` of each |
| `min_pulse_width` of CLK | `$width(posedge CLK, high);` and `$width(negedge CLK, low);` | `rise_constraint`, `fall_constraint` |
| `min_pulse_width` of RESET_B | `$width(negedge RESET_B, low);` | `fall_constraint` |

Q_N and SET_B are written alike. A `preset` arc takes the output high and a `clear` arc takes it low, so Q_N has a `clear` arc from SET_B and a `preset` arc from RESET_B. The edge of SET_B or RESET_B is the one that asserts it in the `ff` group, and `folsa verilog` stops when the arc's type does not match the state the `ff` group gives. Setup and hold, and recovery and removal, must come in pairs with the same tables. Limits may be negative, and widths may not.

The release of SET_B or RESET_B has no arc in the Liberty, so the output change it causes (Q rising when RESET_B is released under a low SET_B) is not delayed in the model.

Icarus reads the timing checks and warns that it does not perform them. Yosys reads no `$width`, so the widths stand between `` `ifndef YOSYS `` and `` `endif ``.

## Testing the models

`tests/liberty/model_check.sh` runs `folsa verilog` on the Liberty files you give it, compiles every model in Icarus with and without power pins and with the path delays, and reads it in Yosys with and without `-specify`. The Icarus warning that a timing check is skipped is let through on the lines of timing checks only.

```
tests/liberty/model_check.sh build/cmake/folsa build/lib/tt_025C_1v80/*.lib
```

A cell without an `ff` group goes through one bench in Icarus with the path delays. The bench starts with every input low and toggles one input at a time, so that every input rises and falls once from every level of the other inputs, which is n 2^n edges for n inputs. After each edge every output is compared with its Liberty `function`. The check evaluates the function on its own from the Liberty file, with `!` and `'` bound first, then `^`, then `&`, `*` or a space, then `|` or `+`, as `folsa verilog` binds them, and a function it cannot read fails the check. An edge fails in these cases:

| output after the edge | example of a fault |
|---|---|
| at a level other than the one the function gives | `assign Y = A;` in an inverter |
| changed although the function holds it | a nor written as an xnor |
| not changed although the function switches it | an output that ignores one input |
| changed more than once | a glitch from a path left out of the model |
| changed after a time other than the arc's delay | rise and fall delays swapped |

The delay of a rise is the middle entry of the arc's `cell_rise` table, and that of a fall the middle entry of its `cell_fall` table. The check reads both from the Liberty, not from the model, so a `specify` line with swapped figures fails. Because `folsa verilog` refuses conditional arcs, each arc has one rise and one fall delay, and the bench expects it in every state of the other inputs.

Every timing arc must be timed on both edges in every state of the other inputs that lets its input through. The check fails for an arc that no state lets through, an arc that is never timed, an arc without a path in the model, a path without an arc in the Liberty, and a bench that does not run to its end. An input that the function names but that has no arc to the output is checked for level alone, and a note says so. A cell with outputs and no inputs, such as `folsa_conb_1`, is checked for its constant levels.

A flip-flop model runs through a sequence of 44 steps, in zero delay and with the path delays, and Q and Q_N are compared with the table after each step. The sequence clocks in a 1 and a 0, sets and resets, clocks under set, under reset and with both low, releases SET_B first and RESET_B first, clocks in an x on D and drives RESET_B to x. With the path delays the check also makes sure that every clock, set and reset path is taken and that each output change comes exactly its specified delay after the input edge.

## Checking the delays

`tests/liberty/specify_check.py` reads each model, opens the Liberty file named in its second line and looks up every entry that a comment names. It prints one line for each figure and fails when a figure differs from its entry in any character, when the named entry is not the middle one, when an index value, unit, timing type, timing sense or library name in the comment is wrong, when the Liberty file is missing, or when a table of the Liberty has no figure. For a flip-flop it also fails when a setup stands in the place of a hold, or a recovery in that of a removal, and when the edge of a path or check does not suit its table and timing type. The edge of a `preset` or `clear` path is worked out from the timing sense, independently of the `ff` group that `folsa verilog` uses.

```
python3 tests/liberty/specify_check.py build/verilog
```

With no argument it checks `build/verilog`. A relative Liberty path in a model is taken from the folder you run the check in, so run it where `folsa verilog` was run.

## Tests

The ctest cases use the hand-made files in `tests/cases/liberty/`, so they run without `folsa char`. The cells of `logic_timed.lib` (`folsa_case_nand2`, `folsa_case_nor2`, `folsa_case_mux2` and `folsa_case_xor2`) are test cases only, with a timing arc from every input, and are not cells of the library.

| test | checks |
|---|---|
| `liberty_missing_brace`, `liberty_extra_brace`, `liberty_unclosed_library`, `liberty_bad_attribute`, `liberty_missing_semicolon` | the reader stops at the named file and line |
| `liberty_other_corner`, `liberty_duplicate_in_file`, `liberty_duplicate_across_files` | the merge refuses two corners and a cell given twice |
| `liberty_even_rows`, `liberty_missing_row`, `liberty_bad_function` | the models refuse a table without a middle entry, a missing row and an unknown character |
| `liberty_ff_missing_next_state`, `liberty_ff_unknown_attribute`, `liberty_ff_bad_clear_preset_var`, `liberty_ff_next_state_pin`, `liberty_ff_unknown_timing_type`, `liberty_ff_constraint_in_delay`, `liberty_ff_leakage_pin` | the reader, and so the merge, refuses a garbled `ff` group, timing type or leakage state at its line |
| `liberty_ff_toggle_var`, `liberty_ff_clock_not_marked`, `liberty_ff_preset_swapped`, `liberty_ff_setup_unpaired`, `liberty_ff_width_even`, `liberty_ff_width_row`, `liberty_ff_negative_width` | the models refuse a flip-flop they cannot state |
| `liberty_merge_samples`, `liberty_merge_tools` | the samples merge, and OpenSTA and Yosys read the result without a warning |
| `liberty_functions` | mixed operators get the expected parentheses |
| `liberty_models` | each model compiles in Icarus with and without power pins and reads in Yosys, every combinational model follows its function after every input edge and switches after exactly the delay of its arc, and the flip-flop goes through the behaviour table |
| `model_check_self` | the model check, against planted faults in the models of the flip-flop, the inverter, the cells of `logic_timed.lib` and `folsa_logic_1` |
| `liberty_regen_models` | the sample models are written twice byte for byte alike |
| `specify_check_self`, `specify_check` | the figure check, against planted faults and on the sample models |

`liberty_merge_tools_refuse_warning` passes only when the check fails on a timing sense that OpenSTA does not know.

Three more tests run on the library that `make char` builds: `library_merge_CORNER` merges each corner and reads it in OpenSTA and Yosys, `library_models` compiles and times the models of the typical corner, and `library_specify` checks every delay of `build/verilog` against its entry.
