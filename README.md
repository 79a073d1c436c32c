# Folsa

Folsa is a standard-cell library for SKY130 (kit sky130A) on a 2.38 um row, together with a study that ranks three static master-slave flip-flops with asynchronous set and reset by their leakage while the clock is stopped. The study compares them with the kit's `sky130_fd_sc_hd__dfbbp_1` at the tt_025C_1v80 and ss_100C_1v60 corners. It is not built yet, and its items stand in `signoff/pending`.

Every cell is drawn by `folsa gen`, a symbolic cell compiler written in C++17. A cell source places its objects on a virtual routing grid, and every offset from the grid is arithmetic on named design rules and row values. A new rule table or row template therefore regenerates every cell. The method follows the symbolic layout and porting tool described by Taki and Kitamura in "Low Power Arithmetic Units in the Plastic Hard Macro Technology", section 4.

## Row template

The figure shows a cell two sites wide. An `o` marks a track crossing, and `:` the boundary between the two sites.

```
  y (um)
   2.62  +-----------------------+
   2.38  |  VPWR, met1           |   top edge of the cell
   2.14  +-----------------------+
   1.87  |     o     :     o     |
   1.53  |     o     :     o     |
   1.19  |     o     :     o     |
   0.85  |     o     :     o     |
   0.51  |     o     :     o     |
   0.24  +-----------------------+
   0.00  |  VGND, met1           |   bottom edge of the cell
  -0.24  +-----------------------+
         0    0.23  0.46  0.69  0.92   x (um)
```

A cell is 2.38 um tall, seven tracks of 0.34 um, and a whole number of 0.46 um sites (`folsa7t`) wide. The met1 supply rails are 0.48 um wide and centred on the bottom (VGND) and top (VPWR) edges, with li1 under them joined by mcon at every site. The five signal tracks run at y = 0.51, 0.85, 1.19, 1.53 and 1.87 um, and the vertical tracks at x = 0.23 + 0.46 k um. Every pin is drawn on li1 and contains a track crossing, never under a rail.

These values are stated only in `tech/row7t.template`. The 2.72 um row of a later release is `tech/row8t.template`, and the same cell sources must regenerate on it.

## Cells

Every cell has the supply and body ports VPWR, VGND, VPB and VNB. A drawn cell is built by `make` and judged by `make test`. Every other cell stands in `signoff/pending` until its layout exists.

| cell | inputs | outputs | function | sites | status |
|---|---|---|---|---|---|
| folsa_inv_1 | A | Y | Y = !A | 3 | drawn |
| folsa_inv_4 | A | Y | Y = !A |  | pending |
| folsa_buf_2 | A | X | X = A | 5 | drawn |
| folsa_nand2_1 | A, B | Y | Y = !(A & B) |  | pending |
| folsa_nor2_1 | A, B | Y | Y = !(A \| B) |  | pending |
| folsa_mux2_1 | A0, A1, S | X | X = S ? A1 : A0 |  | pending |
| folsa_conb_1 | | HI, LO | HI = 1, LO = 0 | 4 | drawn |
| folsa_tap_1 | | | ties VPB to VPWR and VNB to VGND | 1 | drawn |
| folsa_fill_1 | | | filler | 1 | drawn |
| folsa_dfbbp_tg_1 | D, CLK, SET_B, RESET_B | Q, Q_N | rising-edge D flip-flop with active-low asynchronous set and reset, transmission-gate latches | 33 | drawn |
| folsa_dfbbp_c2_1 | D, CLK, SET_B, RESET_B | Q, Q_N | as folsa_dfbbp_tg_1, clocked-inverter (C2MOS) feedback |  | pending |
| folsa_dfbbp_ob_1 | D, CLK, SET_B, RESET_B | Q, Q_N | as folsa_dfbbp_tg_1, small internal devices behind a larger output inverter |  | pending |

The cells are tapless. `folsa_tap_1` is placed in the rows to tie the wells, and its LEF class is CORE WELLTAP. `folsa_fill_1` has no device, and its class is CORE SPACER.

`folsa_dfbbp_tg_1` inverts D and passes it into the master through a transmission gate while CLK is low. The master and the slave each hold their state in a loop of two NAND2 gates, closed by a second transmission gate, so no device fights another at a clock edge. SET_B and RESET_B each enter one NAND2 of each latch, so they act at either clock level. Q and Q_N are driven by inverters of 0.52 um and 0.79 um, and the 30 other devices are 0.42 um wide. The cell is 33 sites (15.18 um) wide, against 26 sites of 0.46 um for the kit's `sky130_fd_sc_hd__dfbbp_1` on its 2.72 um row. Its blocks stand on grid columns of their own, and every break between them holds 20 to 190 nm more than its pads need, so that a spacing rule 10 nm wider moves no block. Packed as tightly as the rules allow, the blocks fit 32 sites, but they then sit at sums of rule names and a wider rule moves each of them by another amount. The pins RESET_B, SET_B, Q and Q_N sit on their blocks' own columns. The slave's transmission gate sits between the two NAND2 pairs, so the clocks stop short of SET_B and the outputs, and every signal pin keeps a track of its own free of other nets' met1. There a router can drop a via from li1 on a met2 track (x = 0.23 + 0.46 k um) and stack a via to met2 on it.

| SET_B | RESET_B | Q | Q_N |
|---|---|---|---|
| 1 | 1 | D taken at the rising edge of CLK | !Q |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 0 | 0 | 0 | 0 |

With both low, Q and Q_N are both low. Releasing one of them first leaves the state of the other (SET_B released first gives Q = 0), and releasing both together leaves the state undefined. The Liberty states this as `clear_preset_var1 : "L"` and `clear_preset_var2 : "L"`, the Verilog model does the same, and the later flip-flops of the library must match it.

`folsa_inv_1` and `folsa_buf_2` are 0.52 um wide in the pull-down and 0.78 um in the pull-up. Their input contact sits between the two diffusions, and 0.78 um leaves 15 nm over licon.14, the cut and licon.9 (610 nm against 595 nm), so that either spacing can grow by 10 nm. The pull-up's lower edge is drawn from both its W and the contact, so a table that leaves less room makes `folsa gen` name the pull-up that falls short. `folsa_buf_2` drives like two `folsa_inv_1` in parallel. Its first stage has `folsa_inv_1`'s widths too, because it shares their diffusion, so A loads its driver as an inverter input does. `folsa_conb_1` takes HI and LO from transistors, not resistors. A diode-tied nfet holds the gate of the pull-up that drives HI at VGND, and a diode-tied pfet holds the gate of the pull-down that drives LO at VPWR, so no gate is wired to a rail and the circuit has one DC solution.

## Benches

The tap and the fill have no logic, so signoff judges each of them by an ngspice bench in `benches/` and the `[[spec]]` rows of `signoff/folsa.toml`. A third bench holds the flip-flop's written constraints to the definition of their searches (see Flip-flops), and a fourth holds one output transition of `folsa_buf_2` to a finer time step (see Characterisation). signoff runs every bench on the extracted netlist at each corner. You can run one alone with `signoff sim signoff/folsa.toml tap_tie --corner tt_025C_1v80`.

| bench | measures | limit |
|---|---|---|
| `tap_tie` | resistance from VPB to VPWR and from VNB to VGND through `folsa_tap_1`, with each well held 10 mV off its rail | 1.3 kohm each |
| `fill_current` | current from VPWR to VGND through `folsa_fill_1`, as a share of the off current of the library's least transistor (nfet_01v8 or pfet_01v8_hvt, 0.42/0.15 um) in the same run | 1% |
| `constraint_pushout` | for each setup, hold, recovery and pulse width of `folsa_dfbbp_tg_1` at 0.15 ns edges, with 0.5 fF on Q and Q_N and the written value raised by 5 % or 2 ps, each output's delay over its delay far from the constraint; for each removal, the greatest departure of Q or Q_N from its rail; and the far delays against the Liberty's CLK, SET_B and RESET_B arcs | 1.10, 0.10 of VDD and 5 % |
| `transition_step` | `folsa_buf_2`'s rise_transition at 0.3 ns and 1 fF in the Liberty, against the trial of that point from `folsa char`'s deck (`build/char/CORNER/folsa_buf_2/deck.sp`) run again at a tenth of its time step, over 5 % of the finer value or 2 ps | 1 |

The tie limit is a tenth of the n well's own resistance over the 15 um from a tap that the kit's latch-up rule LU.3 allows. The fill limit makes a fill that grew a device or a short fail. Both limits are worked out beside their rows in `signoff/folsa.toml`. The constraint bench adds the 5 % or 2 ps to the written value because the Liberty must re-simulate within that, and the cell sits right at the limit of its definition at the written value itself.

The netlist that `signoff extract` writes for `folsa_tap_1` has no element between a well and its rail, because Magic takes the tap diffusion as a wire. `tap_tie` therefore reads an open, and its rows stand in `signoff/pending`. Until that is mended, ctest `tap_resistance` stands in for them. It checks in Magic's extraction of the GDS that each well and its rail are one net, and it bounds each tie by its licon, li1 strip and mcon at the kit's highest resistances (`libs.tech/combined/rescap`) and at the hottest corner.

## Sources

| path | holds |
|---|---|
| `tech/sky130A.rules` | rule table, one rule a line with its Magic tag, in integer nanometres |
| `tech/row7t.template` | row template |
| `cells/CELL.sym` | symbolic cell source |
| `cells/CELL.cdl` | hand-written schematic |
| `cells/CELL.char` | each output's function and the cell's drive, for `folsa char` |
| `tech/corners`, `tech/char.tables` | characterisation corners and index ranges |
| `benches/` | ngspice benches of the cells with no logic |
| `lef/CELL.lef` | committed copy of the built LEF |
| `lib/CORNER/CELL.lib` | committed copy of the built Liberty |
| `verilog/CELL.v` | committed copy of the built Verilog model |
| `flow/` | the OpenROAD-flow-scripts platform of the library |
| `tests/cases/shift16_noload/` | the routed block, its constraints and the flow settings of the block |
| `tests/cases/rules/` | rule test structures |
| `tests/faults/` | planted faults, each a patch |

## Tools

You need these on the PATH:

- `signoff`, the machine's sign-off command, which judges the library
- Magic, Netgen, KLayout, ngspice, Icarus Verilog, Yosys, OpenSTA (`sta`) and OpenROAD
- CMake, g++ 12 or later and GNU patch
- gdstk from PyPI (`python3 -m pip install gdstk`)

`$PYTHON_EXE` must name a Python that imports the klayout module, `$PDK_ROOT` must hold the sky130A kit, and `$FLOW_HOME` must name the `flow` folder of OpenROAD-flow-scripts. `.ci/run` installs the Debian and PyPI packages and checks that the other tools are present before it runs `make test`.

## Building and testing

```
make
make test
```

`make` configures and builds the compiler with CMake, then runs `folsa gen` for each drawn cell.

| output | contents |
|---|---|
| `build/cmake/folsa` | the compiler |
| `build/gds/CELL.gds` | GDS |
| `build/mag/CELL.mag` | Magic view |
| `build/lef/CELL.lef` | LEF |
| `build/dump/CELL.txt` | geometry dump, read by the gdstk test |
| `build/lef/folsa7t.lef` | site LEF |
| `build/row8t/` | the same views generated from `tech/row8t.template` by `make test` |
| `build/extracted/CELL.spice` | the netlist that `signoff extract` writes, which is characterised |
| `build/lib/CORNER/CELL.lib` | Liberty, one whole library for each cell and corner |
| `build/lib/folsa_CORNER.lib` | the cells of one corner merged, for Yosys and OpenROAD |
| `build/verilog/CELL.v` | Verilog model with a `specify` block from the typical Liberty |
| `build/platform/` | the merged LEF and the kit's and the flow's files that the block's flow reads |
| `build/block/6_final.{odb,gds,def}` | the routed block, and `timing.log`, its slack at both corners and the four clock-to-output paths of `bits[7].u_reg` |

`make test` builds the same, runs `signoff extract signoff/folsa.toml`, which writes `build/extracted/CELL.spice`, and characterises the cells (`make char`). It then places and routes the block (`make block`, see Routed block) and runs ctest, then the rule tests, signoff's drc, lvs, abutment and lef checks alone on the views of the 2.72 um row, and `signoff run signoff/folsa.toml`, which writes `build/signoff/folsa/report.json`.

| ctest group | what must hold |
|---|---|
| `compiler_*` | each refusal of `folsa gen` prints its own message, among them a shape or a poly contact's NPC one grid step past any edge of the cell and a diffusion contact whose cut is not wholly over diffusion, and the sources that end exactly on each limit still compile |
| `regen_*`, `xor_CELL`, `gds_readback` | regeneration is byte-identical, each GDS matches Magic's stream-out of its .mag, and gdstk reads back the dump |
| `cell_facts` | each LEF's size and site match the template, its class matches the cell's kind (CORE for logic, CORE WELLTAP for the tap, CORE SPACER for the fill), and the extracted layout holds the transistor count of `tests/layout/cell_facts.txt` |
| `antenna_*`, `npc_*`, `tap_*` | antenna areas, the NPC derivation, the tap's body ties and the bound of its tie resistance |
| `row8t_CELL` | on the 2.72 um row every drawn layer (diffusion, poly, licon, li1, mcon, met1 and the well) keeps its edges below the well, the well's edge follows the well line, and the pull-ups, their contacts and the top rail rise by 340 nm; an empty layer fails |
| `widened_RULE` | every cell is generated on its own with one spacing rule widened by 10 nm (licon.gate_space, licon.poly_diff_space, li.space, met1.space and poly.space), must move each changed edge by exactly 10 nm along x or along y, and must be clean in Magic's DRC with a copy of the kit's tech file in which the same rule is widened by 10 nm. A wrong move is named by its layer and the extent of its piece, and a DRC error by its region. A cell that stops `folsa gen` fails, and the cells that did generate are still judged and named |
| `liberty_*`, `library_*`, `specify_check`, `committed_*` | the Liberty reader and merge, every path of every model timed in Icarus under each side state that lets it through with the output level checked after each edge, each specify delay against its Liberty entry, and the committed `lib/` and `verilog/` against the fresh build byte for byte |
| `char_*`, `sequential_units`, `hand_delay_*`, `constraint_pushout_self`, `transition_step_self`, `energy_check` | the stops of `folsa char` on damaged ngspice output and garbled `.char` forms, the flip-flop's search, its judgement of a trial and its side-state choice, the constraint and transition-step benches' reading of the Liberty, of `folsa char`'s deck and of ngspice, `folsa_inv_1`'s delay against a hand calculation, and the flip-flop's energy in OpenSTA against ngspice transients in six activities, with 28 planted Liberty copies that must fail or pass as their share of each figure predicts |
| `block_*` | every drawn cell (each `cells/*.sym`, whatever its LEF class) has a PLACED or FIXED instance in the routed block, the drawn cells match `[library] cells` of `signoff/folsa.toml`, and no instance is unplaced or of another master. The timing log holds Q and Q_N, rising and falling, of `bits[7].u_reg` at both corners, and every clock-to-output delay of the flip-flop is within 2 % of its Liberty table at the path's slew and load, on the one `rising_edge` arc from CLK |
| `*_self`, `planted_*` | each check's own cases, every failing case with the reason it must print, and deliberate test bugs in `tests/planted/` applied to a copy of `tests/`, `tech/`, `cells/` and `lib/`, each of which must make its named test fail with its own message |

After li.space, the flip-flop's places depend most on poly.space (every gate's ends and the gaps between pads) and met1.space (its met1 steps and jogs). diff.space reaches as many of its lines, but only as the half spacing that sets block A from the cell's side.

A listed miss is a test that fails today for a reason written in `signoff/pending`. It runs through `tests/listed_miss.py`, which passes only while the test exits 1 with exactly the FAIL lines of its list and writes nothing else to stderr, so any other failure fails ctest. Two widened-rule tests are listed misses, each with its list in `tests/cases/layout/`. With poly.space widened, every transistor keeps half a poly spacing to the row's edge, so the transistor cells move by 5 nm, and the list names each moved piece (`release1:rules:widened_poly.space`). With li.space widened, some li1 edges that meet li.space only at the table's value keep 170 nm, and the list names each region that Magic flags (`release1:rules:widened_li.space`). A planted case that a check must refuse runs through `tests/refuses.sh`, which needs a failing exit and the check's own message.

## Characterisation

`make char` characterises every cell with ngspice and writes its Liberty and Verilog. It runs `folsa char`, which reads the extracted netlist of each cell, never another extraction, and simulates it with the kit's combined models (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`). One ngspice process characterises one cell at one corner, looping over the table points with `alterparam` and `reset`. Each process runs one thread (`set num_threads=1`) in its own folder under `build/char/CORNER/CELL/`, and a pool runs as many at once as `--jobs` allows (the core count by default). A change to one cell's netlist or `.char` file recharacterises that cell alone.

The corners are listed in `tech/corners` and must match the locked `signoff/folsa.limits.toml`.

| corner | models | VDD | temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

Each cell has a file `cells/CELL.char` that gives the function of each output in Liberty syntax and the drive, which selects the load index in `tech/char.tables`. A cell with no output, such as the tap and the fill, gets a Liberty entry with its area and supply pins only.

| figure | method |
|---|---|
| delay | 50 % of the input to 50 % of the output |
| slew | 20 to 80 %, written without derating |
| input driver | a straight ramp whose 20 to 80 % time is the index value |
| time step | the shorter of a twentieth of the input ramp and a fifteenth of the output edge, within 1 to 20 ps, where the output edge is 20 ps plus a ninth of the load's settling time from `tech/char.tables` (a 1.78 ps step at 0.5 fF on x1 or 1 fF on x2) |
| tables | 7 x 7, input slew 0.01 to 1.2 ns by load (0.5 to 150 fF for drive x1, 1 to 300 fF for x2) |
| pin capacitance | charge from the input source over the swing, rising and falling, at the middle table point |
| internal energy | energy from VPWR over each edge's window, less leakage and, where VPWR charges it, the load's C V^2 |
| leakage | a DC operating point for every input vector, at gmin 1e-15 S, with each output checked against its function |

Every transient window ends with the output checked to lie within 2 % of its rail, so a window too short for its load stops the run. A leakage whose magnitude is below gmin V^2 (3.2 fW at 1.8 V) is below what the operating point resolves and is written as 0. folsa_conb_1 is the only cell where this happens, because no device of it has a voltage across it.

### Flip-flops

A flip-flop's `.char` file gives its `ff` group in Liberty's words, one statement a line, and each output as one of the two state variables:

```
cell folsa_dfbbp_tg_1
ff IQ IQ_N
clocked_on CLK
next_state D
clear !RESET_B
preset !SET_B
clear_preset_var1 L
clear_preset_var2 L
function Q IQ
function Q_N IQ_N
drive x1
```

The clock must be one input pin, taken on its rising edge, and clear and preset must each be one active-low pin. `folsa char` refuses any other form, a statement outside an `ff` group, a missing statement, a pin with two roles and an output that is not exactly one state variable.

A flip-flop takes two ngspice processes at each corner. The first writes every state that the cell can hold, each by a transient from all nets at 0 in which clear or preset is held low and then released. It then takes the leakage, the input capacitance and the side states of the asynchronous arcs from these states. The second process holds the delay tables and the searches. Every trial of either process is a short transient that starts from one of the stored states, set with `.ic` on every net of the extracted netlist, and its window is sized to its slews and load. Its time step is the output edge's alone, as in the table above. The searches start from the state's operating point instead, the one that its leakage is taken at, because the writing transient leaves stack nodes of the master still settling (0.84 V against 1.20 V at ss_100C_1v60 with SET_B low), and near a limit the output delay follows them.

| figure | method |
|---|---|
| CLK to Q and Q_N | 7 x 7, input slew by load, one trial for each output edge |
| SET_B and RESET_B to Q and Q_N | 5 x 5 on `async_slew` and `async_load` of `tech/char.tables`, at the slowest side state |
| side state | of the four levels of CLK and D, the one with the largest delay at the middle point of the 5 x 5 table, for each input and output |
| setup and hold of D, recovery and removal of SET_B and RESET_B | 3 x 3 on `constraint_slew`, constrained slew by related slew, by search |
| minimum pulse width | CLK high and low, SET_B and RESET_B low, on the three `constraint_slew` values, by search from each start state, the greatest written |
| pin capacitance | charge over swing at the middle slew, the pin going out and back while the outputs hold |
| input pin energy | CLK, D, SET_B and RESET_B, rise and fall, for edges that leave Q and Q_N alone, by input slew, from the state with the most energy at the middle slew |
| output energy | each output change's energy as for the combinational cells, less its input pin's energy for that edge, half on Q and half on Q_N |
| leakage | a DC operating point at gmin 1e-15 S for each state, with Q and Q_N in its `when` |

Each search looks for the least constraint or width at which the flip-flop still behaves as its delay tables say, with 0.5 fF on Q and on Q_N, the smallest load of the x1 table. A setup, hold, recovery or width trial works when Q and Q_N end within 10 % of their expected rails and the delay of each output is no more than 10 % over its delay far from the constraint. The delay runs from the 50 % point of the rising CLK edge, or of the falling SET_B or RESET_B edge for their own widths, to the output's last 50 % crossing. The far delay comes from one more trial at each table point, with the same slews and load, in which the two edges lie 2 ns apart between their ramps, or the top of the pulse lasts 2 ns. A removal trial works when neither output leaves the band of 10 % of its rail between the first edge and the end of the window. Every window ends 2 ns after the later ramp ends, plus the load's settling time (0.06 ns at 0.5 fF), and the levels are read 10 ps before that.

At tt_025C_1v80 with 0.15 ns edges, for example, the setup of D rising is written as 0.204 ns. There clock-to-Q is 0.421 ns against 0.383 ns far from the clock, 1.10 times, while at 0.167 ns the cell stores the 1 at 0.447 ns, 1.17 times, and at 0.097 ns it loses it. The removal of RESET_B is written as 0.347 ns, where Q rises to 0.12 V, against 0.19 V half a picosecond earlier. These trials are from `make char` at commit 3e3ec74.

The bracket is centred on the result of the neighbouring table point (the first point starts from -0.3 to 0.3 ns, or 5 ps to 0.5 ns for a width), both ends are simulated, and the bracket is moved at most 4 times while one end lies on the wrong side. It then halves the bracket until it is 1 ps wide or 12 steps are made. The value written is the least one at which the cell worked. The search fails, and no Liberty is written, when no trial worked or none failed, when a trial failed above one that worked, when the far trial does not store the expected level, or when a delay is not positive. A pulse narrower than its ramp is a triangle with the same 50 % width.

A pulse width is searched from every start state that the pulse can meet, with Q at the level that the pulse changes. These are both levels of D for CLK high and low, and all four levels of CLK and D for SET_B and RESET_B low. The table takes the greatest width of these searches at each slew, because the slowest start state differs by pin, slew and corner, and a start state without a result stops the run.

The leakage state's stored voltages are set as `.nodeset` for its operating point. Q and Q_N are checked against the state before the figure is taken, so a wrong level stops the run. The same check applies to every stored state after its writing transient.

A flip-flop may take 200 s of CPU at each corner, so that the whole library characterises in 15 minutes on two cores. `folsa_dfbbp_tg_1` took about 150 s at tt_025C_1v80 and 170 s at ss_100C_1v60, each corner on a core of its own, on the machine of its first characterisation. In the two-core CI runs of the 32-site layout (commits 9de0b09 and a73c868) it took 191 to 218 s at tt_025C_1v80 and 230 to 246 s at ss_100C_1v60, 19 to 22 times `folsa_inv_1`'s CPU in the same run, on a slower machine, where the 31-site layout had taken 185 s and 229 s. The ss figure is over the 200 s in both runs, and the ratio is far from the five times that the second release needs (`release2:char:budget_80s` in `signoff/pending`). The input-edge energy trials added 46 trials to the first run and 48 to the second. In the two-core CI run of commit 26e61fe, with another characterisation on two other cores of the same machine, the flip-flop took 267 s at tt_025C_1v80 and 293 s at ss_100C_1v60, 24 times `folsa_inv_1`'s CPU at both corners. The searches' far trials and finer start states came with commit 3e3ec74, whose `make char` on eight cores took 346 s at tt_025C_1v80 and 386 s at ss_100C_1v60 for the flip-flop, 20 and 26 times `folsa_inv_1`'s CPU in the same run. A table shrunk to meet the budget is named in the first line of the Liberty file.

An ngspice error or warning line, a measurement line that does not parse, a missing measurement and a run that ends early each stop `folsa char`. The message names the cell, the corner and the arc and table point, and no Liberty is written for that cell and corner. The one warning that is let through is BSIM4's "Eta0 is negative", which the kit's ss models print for some bins.

`folsa merge` joins the per-cell files of one corner into `build/lib/folsa_CORNER.lib`. `folsa verilog` writes each cell's model from the typical Liberty, and each delay of its `specify` block is the middle entry of a named table, which a comment beside it names.

### Flip-flop energy

A power tool adds the `internal_power` of every pin that switches, so the flip-flop's Liberty carries each edge's energy once. CLK, D, SET_B and RESET_B carry the energy of their own edges that leave Q and Q_N alone, and the arcs of Q and Q_N carry the rest of an edge that switches them, half on each. doc/liberty.md gives the rule and the states that each pin's edges are taken from.

ctest `energy_check` (`tests/power/energy_check.py`) runs one `folsa_dfbbp_tg_1` through six activities in OpenSTA's `report_power` on the committed Liberty and in ngspice transients of the extracted netlist, at a 10 ns period with 0.1 ns input transitions and 5 fF on Q and Q_N. Each activity isolates a few energy groups, and its figure is the cell's own energy, which must agree with ngspice within 15 % at both corners. doc/liberty.md gives the activities, the states that they run in and the states that the tables come from.

| figure | tt_025C_1v80, OpenSTA | ngspice | ss_100C_1v60, OpenSTA | ngspice |
|---|---|---|---|---|
| clock (CLK running, D held) | 4.0783 uW | 3.8263 uW (+6.6 %) | 3.2646 uW | 3.0472 uW (+7.1 %) |
| capture (what a toggling D adds) | 5.8191 uW | 6.0894 uW (-4.4 %) | 4.6535 uW | 4.8802 uW (-4.6 %) |
| data (D moving while CLK is low) | 2.6725 uW | 2.6329 uW (+1.5 %) | 2.1587 uW | 2.1239 uW (+1.6 %) |
| set (SET_B pulsing, Q high) | 2.9129 uW | 2.9125 uW (+0.0 %) | 2.3724 uW | 2.3668 uW (+0.2 %) |
| reset (RESET_B pulsing, Q low) | 1.1505 uW | 1.1510 uW (-0.0 %) | 0.9485 uW | 0.9502 uW (-0.2 %) |
| set_reset (sets and resets in turn) | 4.8980 uW | 5.7010 uW (-14.1 %) | 3.8360 uW | 4.4918 uW (-14.6 %) |

`tests/power/plant_energy.py` writes planted copies of the committed Liberty as patches under `tests/faults/`, with the outcome that each must give in `tests/faults/energy_plants.txt`. Each energy group (CLK pin, D rise, D fall, SET_B pin, RESET_B pin, and the clock capture, set and reset energy of Q and Q_N together) is halved, doubled and raised by 5 %. Two earlier damages are kept (each output event's energy whole on both Q and Q_N, and CLK's energy removed), and two more come from a read of the earlier test (Q's capture energy halved alone, and SET_B's pin energy with Q's reset energy multiplied by 10). For each copy the test prints the move that the Liberty predicts beside the figure's bias, and it fails when a copy's outcome differs from its list or from the prediction. Run the planter from the project's root after every characterisation that changes the flip-flop's Liberty, because a patch that no longer applies fails the test.

The figures are from `energy_check` at commit 0800d29. The set_reset figure lies 0.9 % inside the tolerance at tt_025C_1v80, so a cut of 5 % in the set or reset output energy would fail it, though a rise of 5 % passes. Halving Q's capture energy alone moves the capture figure by -12.9 %, to -17.4 %, which fails by 2.4 %.

## Routed block

`make block` places and routes a block built from the library with OpenROAD-flow-scripts, whose flow folder `$FLOW_HOME` names, and signoff's `routed` check reads the result. The flow runs with the project's platform in `flow/`, which holds only the project's own files.

| file | holds |
|---|---|
| `flow/config.mk` | the platform's variables: the merged LEF and site `folsa7t`, the merged typical and slow Liberty, tie, buffer and fill cells, routing layers |
| `flow/make_tracks.tcl` | routing tracks, read from the `route.` lines of `tech/row7t.template` |
| `flow/pdn.tcl`, `flow/global_connect.tcl` | met1 rails on the cells' rails, met4 and met5 straps, VPB to VPWR and VNB to VGND |
| `flow/tapcell.tcl` | `folsa_tap_1` every 14 um, in tapcell's checkerboard |
| `flow/setRC.tcl`, `flow/fastroute.tcl` | wire RC from the technology LEF, and the layers of global routing |
| `flow/report_corners.tcl` | setup and hold slack of the routed block at both corners, with its extracted parasitics |

Make writes the files that the flow needs at run time into `build/platform/`: the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef` from `$PDK_ROOT`), the sky130hd platform's KLayout technology and layer properties and its OpenRCX rules from `$FLOW_HOME`, and one LEF merged from the site and cell LEFs by `scripts/merge_lef`. None of them is committed.

The block is `tests/cases/shift16_noload/`, a 16-bit shift register written as structural Verilog, because its registers need no gate in front of them.

| port | direction | meaning |
|---|---|---|
| clk | in | rising-edge clock |
| sin | in | serial input, taken by q[0] |
| set_n | in | low: every register is set, asynchronously |
| clear_n | in | low: every register is cleared, asynchronously |
| q[15:0] | out | register, q[i] taken by q[i+1] |
| hi, lo | out | constant 1 and 0 from `folsa_conb_1` |

Every bit is a `folsa_dfbbp_tg_1` with SET_B from set_n and RESET_B from clear_n, so the flip-flop's own behaviour decides when both are low. Two `folsa_buf_2` drive the clock of eight registers each, three `folsa_inv_1` and two `folsa_buf_2` build the fan-out of set_n and clear_n, and a `folsa_conb_1` drives hi and lo. These cells are marked dont_touch before floorplanning, so that no step of the flow removes or resizes them. OpenROAD's `global_connect` skips a dont_touch instance, so their supplies are connected first, and the clock buffers are released before clock tree synthesis, which builds the tree in front of and behind them. The flow adds port buffers, the clock tree, taps and fill.

The clock period is 10 ns, with 2 ns of input and output delay on every port. The figures below are from `make block` (OpenROAD 26Q2) on the Liberty of commit 138693e, whose `build/block/timing.log` and final DEF give them. The flow is deterministic, and the two-core CI run prints the same slack.

| figure | value |
|---|---|
| instances | 1123: 16 `folsa_dfbbp_tg_1`, 30 `folsa_buf_2` (4 written, 9 in the clock tree, 17 added at ports), 3 `folsa_inv_1`, 1 `folsa_conb_1`, 30 `folsa_tap_1`, 1043 `folsa_fill_1` |
| core | 45.08 x 42.84 um (1931 um2), die 53.25 x 53.25 um |
| utilisation | 41 % (789 um2 of cells and taps) |
| detailed routing | 0 violations |
| slack at tt_025C_1v80 | setup 6.863 ns, hold 0.498 ns |
| slack at ss_100C_1v60 | setup 6.161 ns, hold 0.856 ns |

signoff's `routed` check finds every drawn cell in the block as now drawn, and passes Magic's and KLayout's DRC and LVS, with 734 devices matched.

`make block` prints the slack of the routed block at both corners. The block's timing is reported, not signed off. ctest `block_cell_count` counts the instances of the final DEF and fails if a cell of `[library].cells` is missing from the block or a cell of another library is in it. ctest `block_timing_check` takes the flip-flop's clock-to-output delay on the first setup path of each corner in `timing.log` and compares it with a bilinear lookup in the flip-flop's Liberty at the same input slew and load, within 2 % (0.5143 against 0.5144 ns at tt_025C_1v80, 0.8846 against 0.8846 ns at ss_100C_1v60, both on Q falling). The lookup uses the total load that the log prints, not the effective capacitance that OpenSTA may use with parasitics.

## Rule tests

Every entry of `tech/sky130A.rules` has a test structure, `tests/cases/rules/rule_NAME.sym` with the dots of the name written as underscores. `make rules-test` compiles each structure twice, once with the table and once with that one entry a grid step (5 nm) tighter, places it beside `folsa_tap_1` and runs Magic's full DRC (sky130A tech, `drc(full)`). The structure must be clean at the table's value, and the tighter one must be flagged with the entry's tag. It prints one line a rule.

| word | meaning |
|---|---|
| ok | clean at the value, flagged one step tighter |
| miss | clean at the value, not flagged one step tighter, and listed in `signoff/pending` as `release1:rule:NAME` with the reason |
| FAIL | no structure, a structure that does not compile or is not clean, a tighter one that Magic does not flag and that is not listed, or a listed one that Magic does flag |

An area rule is tightened by the value in `tests/cases/rules/tighter.txt`, which shortens its structure by one grid step. A structure whose rule bounds a transistor width has a second schematic, `rule_NAME.tight.cdl`, for the tighter run.

The last line of `signoff run signoff/folsa.toml` is the verdict. Only SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and it is the best verdict while that list holds rows. The run on the 2.72 um row ends with SIGNOFF PARTIAL, because `--only` leaves the other checks out. SIGNOFF FAIL or SIGNOFF ERROR makes `make test` fail.

`signoff/pending` is the one list of what is not met or not built yet, and `.ci/run` prints it at the end.

The review findings and the tests that cover them are listed in `doc/design_review.rst`.

## Faults

Each `[[fault]]` of `signoff/folsa.toml` is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, runs its build, which regenerates only the patched cell, and expects the named check to fail. A fault whose layout still matches its schematic is extracted again by its build, so that the logic check simulates the patched cell. A fault that patches the committed Liberty, a test list or a cell source that the compiler must refuse needs no build, and its own test must pass on a clean copy and fail on the patched one with the text that the entry names. The two block faults with a build damage `build/block/6_final.def` in the copy, one with `sed` and one with `tests/faults/drop_master.py`.

| fault | patch | must fail |
|---|---|---|
| lone_rail_contact | the only contact from `folsa_inv_1`'s nfet source diffusion to VGND removed | lvs |
| swap_set_reset | SET_B and RESET_B swapped in `folsa_dfbbp_tg_1`'s symbolic source and schematic alike | logic |
| cut_master_slave | the master-to-slave transmission gate of `folsa_dfbbp_tg_1` cut from the master's output in the symbolic source | lvs |
| cut_master_slave_both | the same cut in the symbolic source and the schematic | logic |
| whole_output_energy | each output event's energy of `folsa_dfbbp_tg_1` written whole on both Q and Q_N, at both corners | `energy_check.py` |
| no_clock_energy | the `internal_power` of `folsa_dfbbp_tg_1`'s CLK removed, at both corners | `energy_check.py` |
| energy_q_capture_half | Q's clock capture energy halved, Q_N's kept | `energy_check.py`, typical corner |
| energy_data_rise_double | D's rise energy doubled | `energy_check.py`, typical corner |
| energy_async_times_ten | SET_B's pin energy and Q's reset energy multiplied by 10 | `energy_check.py`, typical corner |
| li_strips_by_width | two li1 strips of `folsa_buf_2` placed by li.w instead of li.space (`tests/planted/`) | `widened_rule.py` for li.space through its listed miss |
| met1_half_poly_space | a met1 run of `folsa_dfbbp_tg_1` offset by poly.space/2 - licon.poly_enc - poly.space_tap (`tests/planted/`) | `widened_rule.py` for poly.space through its listed miss |
| block_q_n_rise_doubled, block_q_rise_doubled | Q_N's or Q's `cell_rise` from CLK doubled (`tests/planted/`) | `timing_check.py` on the block's timing log |
| block_falling_edge | the CLK arc's `timing_type` made `falling_edge` (`tests/planted/`) | `timing_check.py` on the block's timing log |
| unplaced_tie | `u_tie` made `+ UNPLACED` in the routed DEF (build only) | `cell_count.py` |
| drop_inv_from_library | `folsa_inv_1` left out of `[library] cells`, and its instances taken out of the DEF | `cell_count.py` |
| contact_past_width, contact_across_edge, contact_over_well | a diffusion contact of `folsa_inv_1` at column 13, one of `folsa_conb_1` across the left edge, and one of `folsa_dfbbp_tg_1` over the well alone | `folsa gen` |

## Symbolic cell language

See doc/symbolic.md.
