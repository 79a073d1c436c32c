Design review
=============

The requirements and the first plan were read three times, each time for one kind of failure: ordinary operation, limits and errors, and budgets. Findings 1 to 12 come from those readings, findings 13 and 14 from a second review, finding 15 from a probe of the first cells, findings 16 to 18 from the rule tests, which prove each rule table entry against Magic's DRC, findings 19 and 20 from the first characterisation, findings 21 and 22 from the first characterisation of ``folsa_dfbbp_tg_1``, findings 23 to 25 from the first routed block, findings 26 to 29 from a reading of the flip-flop's energy tables as a power tool adds them, findings 30 to 32 from the widened-rule tests and a probe of the cell sources with 300 single-line edits, finding 33 from a read of ``tests/`` for places where a broken product still passes, and finding 34 from a copy of the project damaged one edit at a time, with each named test run on it. Finding 29 is finding 13 of the review of the plan changes after three landings, and findings 35 and 36 are findings 20 and 21 of the design review of the architecture. Each row gives the case that would have failed, the change made to the design and the test or run that must show the case is gone. Where that test is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Characterisation did not fit CI. By the first plan's own rules one flip-flop at one corner needed 800 to 1,000 transients (about 860 s of CPU), and CI would have taken 84 to 122 minutes on 2 cores.
     - blocker
     - One ngspice process per cell and corner. 7 x 7 tables only for combinational and CLK-to-Q arcs, 5 x 5 for the asynchronous arcs at their slowest side state. Constraint searches start from the neighbouring point and stop after a fixed count of steps. Trials are short windows from a stored state. Budget about 200 s of CPU per flip-flop and corner.
     - A timed characterisation of ``folsa_dfbbp_tg_1``, both corners at once on two cores (``taskset -c 4,5``, ``folsa char --jobs 2``): 152 s of CPU at tt_025C_1v80 and 171 s at ss_100C_1v60, with no table shrunk. ``.ci/run`` prints the duration of the characterisation stage.
   * - 2
     - The byte-identity test built every view twice, Liberty included, which doubled the longest stage. Leaving Liberty out instead would never test the view most exposed to formatting and pool-size differences.
     - major
     - GDS, .mag, LEF and Verilog are built twice and compared. The fresh Liberty is compared with the committed copy in ``lib/``.
     - ctests ``committed_lib_tt_025C_1v80``, ``committed_lib_ss_100C_1v60`` and ``committed_verilog``, which compare the fresh Liberty and Verilog with ``lib/`` and ``verilog/`` byte for byte. ctests ``regen_row7t`` (GDS, .mag and LEF) and ``regen_verilog`` build the other views twice and compare them.
   * - 3
     - One Liberty file per corner depended on every cell's netlist, so each fault and each edit of one cell re-characterised the whole library.
     - major
     - One Liberty file per cell and corner, read by a glob. A merged file is made only for Yosys and OpenROAD. A fault's build runs ``folsa gen`` and ``signoff extract`` for the patched cell alone.
     - signoff's ``faults`` check, whose one fault rebuilds one cell, and ``make lib``, which recharacterises only the cells whose netlist or ``.char`` file changed (a touched ``cells/folsa_inv_1.char`` gave two ngspice runs, not six). The Liberty is read by the glob ``build/lib/CORNER/*.lib``.
   * - 4
     - Two row heights, three corners and scan flip-flops multiply the characterisation about six to eleven times, which misses one 60-minute CI run on 2 cores at 200 s per flip-flop and corner.
     - major (second release)
     - The characteriser must reach about 80 s per flip-flop and corner before the second release, or the conflict is written in ``signoff/pending`` for the specification's owner.
     - The characterisation time recorded at each release. Not built yet.
   * - 5
     - The first routed block could not be synthesised. Clear over preset needs a 2-input gate in every bit, and ABC aborted (status 6) on inv_1, buf_2, conb_1 and dfbbp_1 alone.
     - major
     - ``tests/cases/shift16_noload`` instantiates the central cells structurally, with SET_B from set_n and RESET_B from clear_n on every register.
     - signoff's ``routed`` check on that block, placed and routed by ``make block``. Every drawn cell is in the block as now drawn, Magic's and KLayout's DRC find nothing, and LVS matches 734 devices.
   * - 6
     - ``dfflibmap`` maps every register to one cell, and ABC picked no inv_4, so the full block would hold one kind of flip-flop and no inv_4, and fail ``routed`` with "has no instance of it".
     - major
     - Three ``dfflibmap`` passes on three register groups, each with the other two flip-flops marked dont_use. Cells that synthesis would not pick are instantiated with keep.
     - ctest ``block_cell_count``, which reads the drawn cells from ``cells/``, compares them with ``[library] cells``, counts only the PLACED and FIXED instances of the block's final DEF and fails on a drawn cell with none, an unplaced instance or a foreign cell, with its self-test ``block_cell_count_self``, and signoff's ``routed`` check. Both pass on ``shift16_noload``, which instantiates every drawn cell. The three ``dfflibmap`` passes wait for the full ``shift16`` block and its three flip-flops.
   * - 7
     - Magic's stream-out of the .mag could not match the GDS. The sky130A ``gdsii`` style drops a hinted NWELL, writes areaid.sc only in cells with transistors (so tap_1 and fill_1 lose it), writes FIXED_BBOX as prBoundary (235/4) and derives NPC itself, merging gaps under 0.27 um.
     - major
     - Paint nwell. Hint NSDM, PSDM, HVTP and STDCELL, with STDCELL equal to the boundary. Write 235/4 in the GDS. Derive NPC from the poly contacts and hint it. Magic's own derivation closes gaps only under 0.26 um, because its ``bridge`` step mends corners, while the kit's npc.2 wants every gap under 0.27 um merged, so the compiler merges under 0.27 um and the hint carries that into Magic's output.
     - ctest ``xor_folsa_inv_1`` and ``xor_folsa_tap_1`` (``tests/layout/xor_check.py``), ``npc_derivation`` (Magic's NPC without the hint, at gaps of 0.255 and 0.275 um) and ``npc_count_265`` (merged at 0.265 um).
   * - 8
     - With the clock stopped high the master latch is bistable, so an unseeded ``.op`` lands in one state whatever ``when`` says, and one of two Liberty leakage states misses the factor of 1.35 in signoff's seeded recheck.
     - major
     - Write each state by a transient, seed it with ``.nodeset``, solve a DC operating point at gmin 1e-15 S, and check Q and Q_N before writing the figure.
     - signoff's ``arcs`` leakage items of ``folsa_dfbbp_tg_1`` at both corners, and ctest ``char_ff_stop_seed``, which plants a seed that leaves Q at the other level and expects the state check to stop the run.
   * - 9
     - The plan put row-height rows in the locked limits file, whose lock copy holds only kind, kit and corners, so ``lock`` would fail on every run. signoff's CELL.height_um and area_um2 are the GDS bounding box (3.2 um for the kit's 2.72 um inv_1) and could not hold 2.38 um anyway.
     - major
     - The locked file holds kind, kit and corners only. The row height is held by signoff's ``lef`` check against the site and by an own test of each LEF's SIZE. The study takes area from the LEF.
     - signoff's ``lock`` and ``lef`` checks, and ctest ``cell_facts`` (LEF SIZE against the template).
   * - 10
     - ``sky130_fd_pr__special_nfet_01v8``, which Magic extracts for an nfet under 0.42 um, has bins only for L from 0.15 to under 0.18 um. A keeper of W 0.36 um and L 0.25 um, or even L 0.18 um, stops ngspice with "could not find a valid modelname", which DRC and LVS never show.
     - major
     - An nfet under 0.42 um wide must have L of 0.175 um or less. A longer one is at least 0.42 um wide or a stack. The compiler refuses any other size and names the device.
     - ctest ``compiler_narrow_nfet_long`` (W 0.415 um, L 0.18 um refused) and ``compiler_narrow_nfet_short`` (L 0.175 um accepted). Every device of ``folsa_dfbbp_tg_1`` is at least 0.42 um wide at L 0.15 um, so none needs the narrow model, and signoff's ``logic`` and ``arcs`` checks simulate its extracted netlist at both corners.
   * - 11
     - A planted topology with states of 1, 1, 1 and 100 pA against rivals at 10 and 20 pA is worst by its mean too, so the ``rank_by_mean`` patch would pass the ranking test and the ``faults`` check would fail.
     - minor
     - The planted topology's mean is lower than a rival's, and the test asserts that premise before the verdict.
     - The ranking unit test and the ``rank_by_mean`` fault. Not built yet.
   * - 12
     - Taking the kit's flip-flop figures from its Liberty is wrong, because that Liberty fails 86 of 115 ``arcs`` items on its own netlist, and characterising the kit's dfbbp_1 fully costs about 14 minutes on 2 cores.
     - minor
     - One study bench measures clock-to-Q, setup, hold and CLK capacitance at a stated point on all four flip-flops. Our flip-flops' figures are compared with our Liberty at that point.
     - The study's own tests and its comparison with the Liberty. Not built yet.
   * - 13
     - The study measured only D = Q. With the clock stopped at CLK = 0, Q = 0 and D = 1, as in a shift register whose D is the neighbouring bit, the off transmission gate between master and slave has the full supply across it. A topology could be lowest in all four D = Q states, leak most with D different from Q and still be ranked best, and the recheck over the same four states would agree.
     - major
     - Measure all eight D, Q and CLK states with SET_B = RESET_B = 1, and take the worst and the mean over the eight. The leakage recheck and the ranking test change to match.
     - The study's leakage recheck and ranking test over the eight states. Not built yet, and listed in ``signoff/pending``.
   * - 14
     - Cell sources indexed from the bottom rail could not regenerate on the 2.72 um row. A pull-up or supply wire drawn at index 14 stays at 2.38 um while the rail moves to 2.72 um, and the fault would show only after every cell had been drawn.
     - major
     - Y coordinates count from the named template anchors ``bot``, ``well`` and ``top``.
     - ctest ``row8t_folsa_inv_1``, which checks ``folsa_inv_1`` as generated from ``tech/row8t.template``, and the ``signoff run signoff/folsa.toml --only drc,lvs,abutment,lef`` on those views in ``make test``.
   * - 15
     - Implant corners met across rows. The first taps reversed the implants up to the row's edges, and the logic cells' bands ended there too, so two taps one tap width apart diagonally in neighbouring rows, and the logic cells beside them, met at single NSDM and PSDM corner points. The kit's KLayout deck found 8 nsdm.1, nsdm.2, psdm.1 and psdm.2 errors in a probe of that arrangement, and signoff's abutment sample did not place it. HVTP had the same hazard at the top edge.
     - major
     - Logic cells' implants and HVTP reach ``overhang`` past the row's edges, and taps stop their implants that far short of them, with their implant edge one implant spacing above the well edge. The same probe then gave no error.
     - signoff's ``abutment`` check for the cells side by side. The routed block passes signoff's KLayout and Magic DRC, but tapcell's checkerboard never puts two taps one tap width apart diagonally, so that arrangement is still judged only by the probe.
   * - 16
     - Cuts of an odd number of grid steps landed off the grid. The compiler halved a contact's cut size, a rail mcon's and a pin mark's by integer division, so a rule table with a 165 nm cut placed 164 nm cuts off the 5 nm grid without a word, and the .mag writer truncated such coordinates to its 5 nm unit, so the GDS and the .mag disagreed. A new rule table would not have regenerated every cell as the design claims.
     - major
     - Cuts and pin marks put the odd step on their right and top, as gates do. The .mag writer refuses a coordinate off its 5 nm unit, and the compiler refuses a grid step that is not positive.
     - The rule tests of ``licon.w`` and ``mcon.w``, whose tighter structures have 165 nm cuts on the grid and are flagged licon.1 and mcon.1, and that of ``mfg.grid``, refused at a 1 nm grid.
   * - 17
     - Two entries were transcribed from the wrong statement. ``licon.gate_space`` held 55 nm from the periphery statement, while every transistor of a cell is a standard-cell device (scnfet, scpfethvt), which the 50 nm statement binds, so Magic passed the tighter structure. ``hvtp.enc_pfet`` carried hvtp.4, which is the spacing of a pfet gate to HVTP. The enclosure is hvtp.3 in the kit's ``sky130A.lydrc``.
     - minor
     - ``licon.gate_space`` is 50 nm from the standard-cell statement, and ``folsa_inv_1`` was regenerated, its Y antenna diffusion area then 0.3406 um^2 (0.338 um^2 with the 0.78 um pull-up of finding 30). ``hvtp.enc_pfet`` carries hvtp.3.
     - The rule test of ``licon.gate_space`` (clean at 50 nm, flagged at 45 nm) and ctest ``antenna_areas``.
   * - 18
     - Ten entries can't be proved by Magic's DRC. NPC, the implants and HVTP are derived in Magic's cifoutput and never checked by its drc section (npc.enc_licon, npc.space, sdm.enc_diff, sdm.space, hvtp.enc_pfet). A finer grid never reaches the .mag view (mfg.grid). Under areaid.sc Magic's least transistor width is 360 nm, while 420 nm is the bound of the nfet_01v8 and pfet_01v8_hvt models (diff.fet_width). No cell source can draw a well or bring an n tap near the well edge (nwell.width, nwell.space, nwell.enc_ntap).
     - minor
     - Each stays a structure, run in every ``make rules-test``, and a ``release1:rule`` row in ``signoff/pending`` with its reason, so that a row whose rule Magic starts to flag fails the run.
     - Not proved. signoff's ``drc`` check runs the kit's ``sky130A_mr.drc`` on every cell, which holds the NPC and implant spacing (npc.2, nsdm.1, psdm.1) and off-grid vertices (x.1b), but no NPC, implant or HVTP enclosure. The rows stay listed.
   * - 19
     - Leakage ran at the default gmin. The first leakage deck set ``option gmin=1e-15`` once and then ran ``reset`` before each operating point, and ``reset`` restores the options of the netlist, so every state was solved at 1e-12 S. folsa_inv_1 at tt read 3.36 pW with A low, where 1e-15 S gives 0.122 pW. signoff's ``arcs`` check passed that Liberty, whose figure matched its ngspice run at the configured gmin.
     - major
     - The deck sets gmin 1e-15 S and abstol 1e-18 A after each ``reset``, just before its ``op``.
     - signoff's ``arcs`` leakage items, whose ngspice figure at 1e-15 S now equals the Liberty's to four digits (0.1216 against 0.1217 pW).
   * - 20
     - The tap's ties can't be simulated. ``signoff extract`` writes folsa_tap_1 with VPB and VPWR, and VNB and VGND, as separate ports with nothing between them, because Magic takes the tap diffusion as a wire and the flat extraction holds each pair as one net. The ``tap_tie`` bench therefore reads an open at both corners.
     - major
     - The bench and its two rows stay, listed in ``signoff/pending`` with a reason that starts with 'tool:'.
     - ctest ``tap_resistance``, which checks that each pair is one net in Magic's extraction and bounds each tie from its contact count and the kit's contact and li1 resistances at 100 C (427 ohm n tie, 996 ohm p tie, limit 1300 ohm).
   * - 21
     - Flip-flop windows were too short at ss. Each trial ended 1 ns after the last input ramp, while Q_N of ``folsa_dfbbp_tg_1`` crosses 50 % 1.05 ns after the clock at ss_100C_1v60 and the least load, so the slew measurement of Q_N found no crossing. A stand-in netlist made from the schematic had been fast enough to hide it.
     - major
     - Delay, constraint and width trials end 2 ns after the last ramp, plus the load's settling time.
     - The check at the end of every window that each output lies within 2 % of its rail, which stops the run, and the characterisation of both corners in every ``make test``.
   * - 22
     - Pulse widths were searched from one start state. CLK low started from D = 1 with Q = 0, and SET_B and RESET_B low from the side state that was slowest for their delay. signoff's ``arcs`` check found the cell still failing at 330.3 ps against a table value of 312.4 ps for CLK low, and at 270.4 ps against 252.5 ps for RESET_B low, both from CLK = 1, D = 0 and Q = 1 at tt_025C_1v80.
     - major
     - Each width is searched from every start state that its pulse can meet (both levels of D for CLK, the four levels of CLK and D for SET_B and RESET_B, with Q at the level that the pulse changes), and the greatest is written.
     - signoff's ``arcs`` pulse items of ``folsa_dfbbp_tg_1`` at both corners, and ctest ``sequential_units``, whose widest-start cases give unequal widths in every order.
   * - 23
     - ``folsa_dfbbp_tg_1`` could not be routed. Its internal met1 ran on all five tracks over every signal pin, so no via from li1 fitted on any pin, and OpenROAD's router stopped with DRT-0073 "No access point" for CLK, then D, then RESET_B as each was mended. With the pins reachable, the router still left about 20 met1 spacing markers at CLK, because it stacks the via to met2 on a met2 track (x = 0.23 + 0.46 k um) and CLK's only clean spot lay between two. DRC, LVS, abutment and LEF never place a via on a pin.
     - blocker
     - The flip-flop was redrawn at 32 sites. The slave's transmission gate now sits between the two NAND2 pairs (blocks A, XM, B, R, XS, S, OUT), so the clocks end before S and the outputs, and only s2 and s3 cross S and OUT. Every pin keeps a track of its own free of other nets' met1 around a point on a met2 track, where a via from li1 and a via to met2 stacked on it both clear all other met1 by met1.space: D, CLK and the outputs on track 7, RESET_B on top - 5 and SET_B on 5 and 7. m3 contacts XM's L column on top - 5, and clkn's first contact moved past the CLK pin, which clears CLK's site at x = 1.15 um.
     - signoff's ``routed`` check on ``shift16_noload``, whose 16 flip-flops route with no violation left by the detailed router, and ``make block``, which stops on a pin without an access point. No own check of a cell's via sites runs in CI.
   * - 24
     - The flip-flop is wider than the tap distance. ``tapcell`` puts ``folsa_tap_1`` every 14 um in a checkerboard, so each row holds a tap every 27.6 um and the segment between the core's edge and the first tap can be 13.8 um, narrower than the flip-flop. At 44 % utilisation detailed placement left 3 of 16 flip-flops unplaced (DPL-0036).
     - minor
     - ``shift16_noload`` is floorplanned at 30 % utilisation. A flip-flop of at most 14 um would need no such margin.
     - ``make block``, whose detailed placement stops the run on any cell it cannot place.
   * - 25
     - Cells kept with dont_touch lost their supplies or stopped the clock tree. OpenROAD's ``global_connect`` skips a dont_touch instance (ODB-0383), and clock tree synthesis stops (ODB-0370) when it must move the input of a dont_touch clock buffer.
     - minor
     - The block's ``keep.tcl`` connects the supplies before it marks the fan-out and tie cells dont_touch, and its ``cts.tcl`` releases the two clock buffers before clock tree synthesis, which keeps them as leaf buffers.
     - signoff's ``routed`` check, whose LVS compares every transistor's supply and body, and ctest ``block_cell_count``.
   * - 26
     - Clock energy was missing. ``folsa_dfbbp_tg_1`` had no ``internal_power`` on CLK or D, so a clock edge that left Q and Q_N alone read zero in OpenSTA, though the clock inverters and the gates of four transmission gates switch on every edge. With D held, OpenSTA gave the flip-flop 31 pW of leakage and nothing else, where an ngspice transient of the extracted netlist at 100 MHz draws 3.79 uW at tt_025C_1v80.
     - major
     - ``folsa char`` writes ``internal_power`` on CLK, D, SET_B and RESET_B, rise and fall by input slew, for the edges that leave the outputs alone, each from the state with the most energy at the middle slew.
     - ctest ``energy_check``, which compares OpenSTA's power with D held against the transient at both corners within 15 %, and its planted copy ``no_clock_energy``, which must fail it. The same patch is a ``[[fault]]`` of ``signoff/folsa.toml``. signoff's ``arcs`` energy items of CLK, D, SET_B and RESET_B pass at both corners.
   * - 27
     - Output events were counted twice. A capturing clock edge carried its whole energy on Q's CLK arc (53.4 fJ at the first point at tt_025C_1v80) and again on Q_N's (50.8 fJ), and OpenSTA adds every arc that fires. The same held for the SET_B and RESET_B arcs.
     - major
     - An edge that switches the outputs writes its energy, less its input pin's energy for that edge, half on Q's arc and half on Q_N's. The rule is stated in doc/liberty.md and in a comment of every Liberty header.
     - ctest ``energy_check``, which compares the power that a toggling D adds in OpenSTA with the difference of the two transients at both corners within 15 %, and its planted copy ``whole_output_energy``, which must fail it. The same patch is a ``[[fault]]`` of ``signoff/folsa.toml``. signoff's ``arcs`` energy items of Q and Q_N pass at both corners. Their text prints Q's own rise plus fall from CLK (31.19 fJ at 10 ps and 0.5 fF at tt_025C_1v80) beside ngspice's 97.64 fJ for two captures, and the shares of Q and Q_N with CLK's two rising edges add to 97.68 fJ.
   * - 28
     - An arrow ran back up the source tree. ``src/characterise/char_command.cpp`` called the Liberty writer, while ``src/liberty/`` reads the characteriser's results.
     - minor
     - Every command (``folsa gen``, ``char``, ``verilog`` and ``merge``) sits in ``src/commands/``, which calls the parts below it, and nothing in ``src/characterise/`` includes ``src/liberty/``.
     - The build of ``folsa``. No test checks the include graph.
   * - 29
     - One mixed activity could not tell a doubled output energy. At a 100 MHz clock with D toggling on one edge in four, clock energy is 82 % of a flip-flop's power in OpenSTA, so writing each output event's energy whole on both Q and Q_N raised the total by only 10 %, inside a 20 % window.
     - major
     - Two activities, D held and D toggling on every rising edge. The power with D held and the difference between the two activities are each compared with the matching transients within 15 %.
     - ctest ``energy_check``, which asserts that each planted copy fails and moves its own figure (``no_clock_energy`` the held power, ``whole_output_energy`` the difference) by at least twice the tolerance at both corners.
   * - 30
     - ``folsa_inv_1`` and ``folsa_buf_2`` broke licon.9 with licon.poly_diff_space 10 nm wider. Each put its input poly contact (and ``folsa_buf_2`` also n1's) between a 0.52 um nfet and a 0.79 um pfet, which left 600 nm against licon.14 + licon.w + licon.9 = 595 nm. The contacts sit over full-width gates, and poly.7 needs 250 nm of full-width diffusion beside each gate, so no contact could move aside.
     - major
     - The pull-ups of both cells are 0.78 um wide, which leaves 15 nm. The pull-up's lower edge is drawn from both its W and the contact, so a table that leaves less room makes ``folsa gen`` refuse the gate by name ("gate MP1 falls short ...") instead of drawing a DRC error. Both cells keep their widths.
     - ctest ``widened_licon.poly_diff_space``, which passes for every cell, ``widened_poly.space``, which must find every cell clean in Magic's DRC under the widened deck of finding 34, and ``compiler_short_pfet``, whose pull-up gives way and falls 5 nm short.
   * - 31
     - ``folsa_dfbbp_tg_1`` placed its blocks from XM on by sums of rule names, off the half-site grid, and reached its pins over stubs of li1. With li.space 10 nm wider the SET_B block moved past its pin and ``folsa gen`` stopped ("pin SET_B is not on li1"). Redrawn at 32 sites it regenerated, but its blocks moved by 20 to 120 nm, and 20 nm wider it stopped at Q. ``folsa_buf_2`` placed li1 by halves and sums of li.space and moved by 5, 15 and 120 nm.
     - major
     - B, R, XS, S and OUT stand on grid columns of their own and XM four half sites after A, each with 20 to 190 nm to spare, and a shift grows from zero only when a table needs more room. RESET_B, SET_B, Q and Q_N sit on their blocks' columns. Pads in the breaks are placed from one neighbour, and no contact moves along both axes. The flip-flop is 33 sites, because the rounding of six places to the grid needs 0.43 um more than 32 sites hold. ``folsa_buf_2`` runs li1 by grid columns and names li.space once in each coordinate.
     - ctest ``widened_met1.space``, which passes for every cell, ``widened_li.space``, in which every cell moves by exactly the widening (its DRC under the widened deck is a listed miss since finding 34), and ``make block``, whose 16 flip-flops route with no violation left.
   * - 32
     - A second ``sites`` statement was taken silently and the later one won (``sites 3`` then ``sites 7`` built ``folsa_inv_1`` 7 sites wide). The same held for ``schematic`` and ``cell``.
     - minor
     - ``folsa gen`` refuses a second ``cell``, ``schematic`` or ``sites`` statement, naming the line.
     - ctests ``compiler_second_sites``, ``compiler_second_schematic`` and ``compiler_second_cell``.
   * - 33
     - Six tests passed a broken product. The model check's one-input bench waited for any output change, so ``assign Y = A;`` in the inverter's model still delayed "as specified", and it skipped every path of a cell with more than one input. A listed miss passed on its regular expression whatever the exit code and whatever else failed. One ``folsa gen`` run over all cells stopped ``widened_li.space`` before any cell was judged. The self-test's missing-rule case passed on a crash. ``row_shift`` compared nothing when a dump held no diffusion, and only diffusion and contacts otherwise. ``cell_facts`` counted transistors in the schematic it was meant to check against, and took any CORE subclass for any cell.
     - major
     - ``model_check`` times every path of every cell under each side state that lets it through and checks the output level after each edge. A listed miss runs through ``tests/listed_miss.py``, which passes only on exactly the listed failures. The five refusals that matched a regular expression in the same way run through ``tests/refuses.sh``, which also needs a failing exit. ``widened_rule.py`` generates each cell on its own and reports the cells it judged. The missing-rule case must print the rule's name. ``row_shift`` compares diffusion, poly, licon, li1, mcon, met1 and the well, and fails on an empty layer. ``cell_facts`` counts transistors in the extracted layout and holds the LEF class to the cell's kind.
     - ctests ``model_check_self``, ``listed_miss_self``, ``refuses_self``, ``widened_rule_self`` and its planted copy ``planted_widened_rule_no_rule_check``, ``row_shift_self`` and ``cell_facts_self``, each with the case of this row, and ``widened_poly.space``, ``row8t_CELL`` and ``cell_facts`` on the drawn cells.
   * - 34
     - Seven tests stayed green on a damaged copy. ``widened_li.space`` judged only the edges that moved, and Magic ran the kit's deck at the real value, so two li1 strips of ``folsa_buf_2`` placed by li.w kept 170 nm unseen. The listed miss of ``widened_poly.space`` took any 5 nm move of a listed layer. ``energy_check`` passed Q's capture energy halved (-13.7 %) and D's rise energy doubled (+12.1 %), and never used SET_B's or RESET_B's energy. A self-test case failed for another reason than its name. ``block_cell_count`` counted an unplaced instance and read the drawn cells from signoff's list alone. ``block_timing_check`` read only the worst path and never the arc's ``timing_type``. ``folsa gen`` accepted a contact past the cell's right edge, one across its left edge and one over the well alone.
     - major
     - A widened-rule run writes a copy of the kit's Magic tech file with the rule's drc statement widened, found by the rule table's statement and tag, and checks the tech file and DRC style that Magic reports. A wrong move is named by its layer and piece, and a DRC error by its region, so ``widened_poly.space`` accepts exactly the 242 pieces that the half spacing moves and ``widened_li.space`` becomes a listed miss of 93 regions (``release1:rules:widened_li.space``). Most of them are the flip-flop's contacts under the pin tracks, which have no room for a wider li.space to both the pin and the rail. The widened deck also showed that ``folsa_dfbbp_tg_1``'s CLK pad kept poly.space from D's pad only at the table's value, and the pad now follows poly.space. ``energy_check`` runs six activities and judges each energy group. ``block_cell_count`` reads ``cells/`` and counts only PLACED and FIXED instances. ``block_timing_check`` times Q and Q_N, rising and falling, of ``bits[7].u_reg`` at both corners. ``folsa gen`` refuses a drawn shape or a poly contact's NPC past the cell's box and a diffusion contact whose cut is not wholly over diffusion. A poly contact draws its own pad, so it is never over nothing, and no check yet asks that its pad reach a gate.
     - ctests ``widened_rule_self``, ``planted_li_strips_by_width``, ``planted_met1_half_poly_space``, ``energy_check`` and ``energy_check_self``, ``block_cell_count_self``, ``block_timing_check_self``, ``planted_block_*`` and ``compiler_contact_*``, ``compiler_edge_*`` and ``compiler_npc_*``. Each damage of the read to the product is a ``[[fault]]`` of ``signoff/folsa.toml``, and the self-test case that failed for another reason now checks its own message.
   * - 35
     - Halving one output's share can never move an energy figure by 30 %. Every event flips both outputs, so Q's share is at most half of a figure, and the test's bar of twice the 15 % tolerance for a planted copy would have failed a correct test.
     - major
     - Each output-energy plant halves, doubles and raises by 5 % the tables of Q and Q_N together, for one event kind at a time (clock capture, set and reset), and the split between Q and Q_N is left to signoff's per-pin energy items. Each plant's move is predicted from its share of each figure and printed beside the figure's bias. Q's capture energy halved alone is kept as a plant, and it fails by 2.4 %.
     - ctest ``energy_check``, with the plants ``energy_capture_outputs_*``, ``energy_set_outputs_*``, ``energy_reset_outputs_*`` and ``energy_q_capture_half`` at both corners, and the ``[[fault]]`` ``energy_q_capture_half``.
   * - 36
     - A cell count by LEF class misses the antenna cell. An antenna cell is of class CORE ANTENNACELL, so a count of the classes CORE, CORE WELLTAP and CORE SPACER passes a block without it, and a foreign-master check on the same list fails the diodes that antenna repair inserts.
     - major
     - ``block_cell_count`` reads every drawn cell in ``cells/``, whatever its class, compares them with ``[library] cells`` and counts only PLACED and FIXED instances. Instances that antenna repair adds to a library cell pass.
     - ctest ``block_cell_count`` and its self-test ``block_cell_count_self``, with a block to which antenna repair added four diodes (passes), the same block with ``folsa_buf_2`` dropped (fails) and an antenna cell that repair never placed (fails). The antenna cell is not drawn yet.
   * - 37
     - Constraints sat where the cell just stores, with clock-to-Q up to 2.4 times its table.
     - major
     - Trials need each output's delay within 10 % of its far value, and removal keeps both outputs near their rails.
     - Bench ``constraint_pushout``, ctest ``sequential_units``.
   * - 38
     - Output transitions of ``folsa_buf_2`` and ``folsa_inv_1`` behind slow inputs were up to 24 % high, from a 20 ps time step.
     - major
     - Combinational trials also step by the output edge.
     - Bench ``transition_step``, ctest ``sequential_units``.
