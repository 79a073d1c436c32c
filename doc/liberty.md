# Liberty and Verilog views

`folsa char` writes one Liberty file for each cell and corner, `build/lib/CORNER/CELL.lib`, and each file is a whole library with its own header. Two commands work from these files. `folsa merge` joins the files of one corner into one library for Yosys and OpenROAD, and `folsa verilog` writes a functional model of each cell with its path delays.

## Tables of a flip-flop

A flip-flop's file holds the `ff` group, a leakage state for every input vector and state, with Q and Q_N in its `when`, and the tables below. The pins are written in the order CLK, D, RESET_B, SET_B, Q, Q_N. How each figure is simulated is described in the README's Characterisation section.

| pin | timing_type | tables | template |
|---|---|---|---|
| CLK | `min_pulse_width` | `rise_constraint` (high pulse), `fall_constraint` (low pulse) | `width_3` |
| D | `setup_rising`, `hold_rising` | `rise_constraint` (D rising), `fall_constraint` (D falling) | `constraint_3x3` |
| RESET_B, SET_B | `recovery_rising`, `removal_rising` | `rise_constraint` (the release) | `constraint_3x3` |
| RESET_B, SET_B | `min_pulse_width` | `fall_constraint` (low pulse) | `width_3` |
| Q, Q_N from CLK | `rising_edge`, `non_unate` | `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition` | `delay_x1_7x7` |
| Q from SET_B, Q_N from RESET_B | `preset`, `negative_unate` | `cell_rise`, `rise_transition` | `delay_x1_5x5` |
| Q from RESET_B, Q_N from SET_B | `clear`, `positive_unate` | `cell_fall`, `fall_transition` | `delay_x1_5x5` |

Each output has an `internal_power` group for CLK, SET_B and RESET_B with the edges of its timing arcs, on the `energy_` template of the same size. The 5 x 5, 3 x 3 and width templates take their index values from `async_slew`, `async_load` and `constraint_slew` in `tech/char.tables`, and every file of a corner carries them, so that the headers stay alike for `folsa merge`.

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

`folsa verilog` stops with an error that names the file and line for a table whose number of points along an index is even, because it has no middle entry, for values whose rows or columns do not match the indices, and for a delay that Verilog cannot take as written (a negative number, or one without a digit before its point). It also refuses what a model would leave out: a `timing_type` other than `combinational`, an arc with `when` or `sdf_cond`, a three-state or inout pin, and any cell group other than `pg_pin`, `pin` and `leakage_power` (a flip-flop's `ff` group, for example).

## Checking the delays

`tests/liberty/specify_check.py` reads each model, opens the Liberty file named in its second line and looks up every entry that a comment names. It prints one line for each delay and fails when a delay differs from its entry in any character, when the named entry is not the middle one, when an index value, unit, timing sense or library name in the comment is wrong, when the Liberty file is missing, or when an arc of the Liberty has no path.

```
python3 tests/liberty/specify_check.py build/verilog
```

With no argument it checks `build/verilog`. A relative Liberty path in a model is taken from the folder you run the check in, so run it where `folsa verilog` was run.

## Tests

The ctest cases use the hand-made files in `tests/cases/liberty/`, so they run without `folsa char`.

| test | checks |
|---|---|
| `liberty_missing_brace`, `liberty_extra_brace`, `liberty_unclosed_library`, `liberty_bad_attribute`, `liberty_missing_semicolon` | the reader stops at the named file and line |
| `liberty_other_corner`, `liberty_duplicate_in_file`, `liberty_duplicate_across_files` | the merge refuses two corners and a cell given twice |
| `liberty_even_rows`, `liberty_missing_row`, `liberty_bad_function` | the models refuse a table without a middle entry, a missing row and an unknown character |
| `liberty_merge_samples`, `liberty_merge_tools` | the samples merge, and OpenSTA and Yosys read the result without a warning |
| `liberty_functions` | mixed operators get the expected parentheses |
| `liberty_models` | each model compiles in Icarus with and without power pins, reads in Yosys, and switches after exactly the specified delay in Icarus |
| `specify_check_self`, `specify_check` | the delay check, against planted faults and on the sample models |

`liberty_merge_tools_refuse_warning` passes only when the check fails on a timing sense that OpenSTA does not know.

Three more tests run on the library that `make char` builds: `library_merge_CORNER` merges each corner and reads it in OpenSTA and Yosys, `library_models` compiles and times the models of the typical corner, and `library_specify` checks every delay of `build/verilog` against its entry.
