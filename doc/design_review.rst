Design review
=============

Each finding of the design review of the architecture is listed with the test or run that covers it in the project today. The second part lists the cases of the second review of the plan that held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - Row
     - Finding
     - Covered by
   * - R1
     - A clean build must run in one pass, with the measured sizes committed.
     - ``.ci/run`` on a clean clone builds every view with one ``make`` and then runs ``make check``. The committed study figures (char/results/effort.tcl) are checked by the test effort-drift, which runs the fan-out study again over the cells that size the slice (ebtaper_inv_1, _nand2_1, _nor2_1, the drives, the input capacitances and the loads) and fails on a move of more than 2%; the NAND3's and the AOI21's g and p and the kit's figures are not run again in CI (row miss:study_drift_scope). The slice's committed sizes and schematic (slice/sizes.tcl, slice/ebtaper_slice.sch) are checked by sizing-committed in tests/slice.test, which sizes the committed study again and fails if either file differs, and by effort-drift-sizes, which sizes the fresh study and fails if a chain's input, stage count or cells change. The slice layout reads the committed sizes through the same procedure as the schematic, and build-slice-sizes shows that a new sizing changes it without an edit.
   * - R2
     - A 1.2 V core cannot drive the 3.3 V inputs without a level-up cell.
     - Not built yet (ebtaper_lsup_1).
   * - R3
     - The enable latch needs a clear, held low while VDD ramps.
     - ebtaper_dlhrq_1 is built with a dominant clear (doc/cells.md): signoff's logic check drives it through every input vector and state, its arcs check re-simulates the RESET_B delay, recovery, removal and low pulse width, and the routed test block clears its four latches from one RESET_B pin. The power-up bench char/powerup.sp runs under ``signoff run signoff/ebtaper.toml`` for row power_up_off on the extracted slice at both corners: 2.6e-05 V at tt and 3.2e-05 V at ss against at most 0.3 V (The slice, Figures). The test powerup-enabled runs the same deck with the latch enabled and sees the full drive, so the deck does see a driver left on.
   * - R4
     - The predriver loads are the gates of the kit's 30 mA pad devices, 0.42 pF and 0.15 pF.
     - The fan-out study measures both loads on the device lines it reads from the kit's io CDL (``make sizes``; 0.4224 pF and 0.1475 pF at tt), and the test effort-load-hand holds each within 0.5 to 1.2 times W·L·Cox of the same device, worked by hand in doc/characterisation.md.
   * - R5
     - The bank keeps NWell, pSD and ThickGateOx inside its outline, with a 2.5 um halo to 1.2 V neighbours.
     - The slice keeps every shape inside its outline of 80.00 by 8.16 um: the test build-slice-outline reads the merged layers of its GDS with KLayout and finds the bounding box equal to the outline, and build-slice-oxide and build-slice-well-psd find one ThickGateOx box and one NWell box from edge to edge and pSD over the NWell half at both edges. The bank ebtaper_bank2 is the slices and two end caps inside an outline of 160.96 by 8.16 um (the test bank-outline reads its GDS with KLayout), and drc:ebtaper_bank2 passes. The test block places the bank fixed with a 2.5 um halo to its rows (flow/check_halo.tcl, tests flow-halo and flow-halo-near), and the routed check passes on the merged GDS. ``make shuttle-drc`` runs the kit's run_drc.py with density and antenna rules on the bank and on a composition of the bank with two rows of the kit's 1.2 V sg13g2_stdcell cells above it, the lower one flipped so that its NWell faces the bank's, a short row at each side and one sg13g2_IOPadTriOut30mA below each slice, each 2.5 um from the bank's outline (macro/compose.py): NW.b1 and every other spacing, well, oxide and antenna rule give no marker. What is left are global density rules and off-grid pins inside the kit's pad, each a miss row (Shuttle DRC).
   * - R6
     - The pending list is locked; the project may only drop or narrow rows and add tool: rows.
     - The lock check of every ``signoff run signoff/ebtaper.toml``, which ``make check`` and ``.ci/run`` run.
   * - R7
     - The slice is characterised at 7 slews by 3 loads within its own budget.
     - The row cells' characteriser is built (char/liberty.tcl and, for the latch, char/latch.tcl: 7 slews by 7 loads, one ngspice run per cell and corner and per latch arc or constraint). char/slice.tcl characterises the slice on its RC netlist into a Liberty of its own at both corners: the D arcs 7 slews by 3 loads (a third, one and two times the stated loads), the OE, GATE and RESET_B arcs 3 by 3, single-valued constraints, pin capacitance, 20 leakage states and the hidden power of every input. ``signoff run signoff/ebtaper.toml`` passes liberty and logic for the slice at both corners and every arcs item but the GATE pulse width, which is pending as a tool row (its test pulse never reaches 50% below half a full ramp); the plain deck char/checks/pulse_slice.sp stands in (tests/slicechar.test). Every row cell and the slice at both corners, with the bank's Liberty written from the slice's, took 9 min 2 s on 2 cores (``time taskset -c 0,1 make lib`` with build/lib and build/char removed; Characterisation, Liberty).
   * - R8
     - A layout fault's build remakes only the patched GDS.
     - The fault latch_pins_swapped swaps the D and GATE labels in the latch's layout script, and its build, ``make build/gds/ebtaper_dlhrq_1.gds``, remakes only that cell's GDS; it must fail lvs:ebtaper_dlhrq_1. The fault taper_node_cut draws the slice's Metal3 wire of net p2 in two pieces with a gap between the X4 output and the X8 inputs, and its build, ``tclsh tools/layout.tcl ebtaper_slice slice/ebtaper_slice.tcl build``, remakes only the slice's GDS and LEF; it must fail lvs:ebtaper_slice. The fault slice_shifted moves the bank's second slice one grid step off its pitch in macro/tiler.tcl, and its build, ``tclsh tools/layout.tcl ebtaper_bank2 macro/tiler.tcl build 2``, remakes only the bank's GDS and LEF; it must fail drc:ebtaper_bank2. ``signoff run signoff/ebtaper.toml`` reports all three as caught.
   * - R9
     - PGATE and NGATE overlap on a falling D edge; the overlap is reported in a stretch row.
     - The taper bench char/taper.tcl prints taper.overlap_ps for the stretch row break_before_make, which ``signoff run signoff/ebtaper.toml`` reports on the extracted slice at both corners: 231.8 ps at tt and 274.0 ps at ss on a falling D edge, and 57.8 and 51.8 ps on a rising one, against 218.2 and 257.5 ps on the schematic (The slice, Figures). The test taper-overlap-crossings measures the same run's overlap from threshold crossings and agrees within 3 ps. ebtaper_slice_nov is not built yet.
   * - R10
     - The fan-out study drove each gate from a copy of itself that drove nothing else, so its τ and FO4 came out about 20% short of a real chain.
     - char/effort.tcl measures each gate inside a chain of equal stages whose side loads are loaded too (``make sizes``: FO4 143.6 ps at tt, from 114.1 ps before). The plain deck char/checks/fo4_chain.sp gives 143.7 ps, and the test fo4chain-run in tests/effort.test holds the study's FO4 and τ·(4 + p_inv) within 5% of it; effort-drift holds the figures of the sizing cells within 2%.
   * - R11
     - A slice or bank built from the cells' .mag files loses the oxide and pSD hints, which live only in the GDS.
     - slice/ebtaper_slice.tcl reads every row cell from build/gds after ``gds readonly true`` (hv::begin_block) and saves no .mag of the slice. drc:ebtaper_slice passes in ``signoff run signoff/ebtaper.toml`` on a clean build, and build-slice-oxide finds the slice's ThickGateOx to be one box over the whole row. macro/tiler.tcl reads the slice and the end cap from build/gds the same way, and drc:ebtaper_bank2 passes.
   * - R12
     - The slice's edge strips must carry the pSD hint of the NWell half to the edge, or an end cap next to a slice leaves a pSD gap.
     - The slice's edge strips are a cell of their own (ebtaper_slice_edge, drawn by the slice script) with the rails, NWell and both hints of a fill cell, because Magic dropped one of two hint boxes drawn in the slice itself. build-slice-well-psd finds pSD over the NWell half reaching both edges. drc:ebtaper_bank2, with an end cap at each end of the slices, passes in ``signoff run signoff/ebtaper.toml``, for banks of 4, 16 and 64 slices as well (``tclsh macro/scaling.tcl``).
   * - R13
     - The slice's characterisation must fit 10 minutes per corner on one core.
     - Each corner of the slice is 22 jobs, one per related pin, constraint and side, with 275 transients and 20 operating points. Run one after another on one core they took 244 s at each of typ_3p30V_25C and slow_3p00V_25C (Characterisation, The slice). In ``make lib`` they share the cores with the row cells' jobs, and a new job starts as soon as any ends (tests/jobs.test).
   * - R14
     - Re-simulating the bank bit by bit may take far longer than the plan allowed.
     - Sampling every input vector of the four-slice bank took 242 s of the logic check, so the bank has ``vectors`` that walk each bit through the slice's phases while the others stay cleared. With the four-slice bank the arcs check took 1242 to 2872 s on 8 cores and CI failed (R18); the signed-off bank is now ebtaper_bank2, with 16 logic items and 86 arcs items, and in ``signoff run signoff/ebtaper.toml`` on 8 cores the logic check took 46 s and the arcs check 337 s (The bank, Sign-off and views). Its constraints are not re-simulated on the bank, because of the vectors; they are the slice's, re-simulated on the slice.
   * - R15
     - The bank must be extracted with resistance like the slice whose Liberty it reuses.
     - The slice is listed with ``parasitics = "rc"`` and extracted with 366 resistors; its five binding rows run on that netlist. The bank is listed with ``parasitics = "rc"`` too, and its extraction gives every signal net of every bit exactly the slice's capacitance (the test bank-wiring). Fed through the abutted Metal1 rails alone, the far bits' falling outputs were up to 12% slower than the slice's tables; the slice now has Metal5 supply spines that abut into one pair of bars over the bank, and arcs:ebtaper_bank2 passes every delay, slew, capacitance and leakage item of its Liberty, written from the slice's, at both corners. Its D and OE energy items on bit 1 are 'tool:' rows, with the plain deck char/checks/hidden_bank.sp standing in (test hidden-bank-second).
   * - R16
     - The slice's latch enable was named LE, which ngspice's control language reads as its less-or-equal operator, so ``print v(le)`` in a .control block ends in a syntax error and the sign-off's logic deck for the slice never finished.
     - The latch enable is now GATE, the kit's name (The slice, port table). logic:ebtaper_slice runs and passes at both corners in ``signoff run signoff/ebtaper.toml`` (192 steps each, about 35 s per corner, the two corners side by side). The test portnames-cells (tests/portnames.test, tool tools/portnames.tcl) prints every port of every cell's CDL in build/cdl as ``v(NAME)`` in one ngspice run and fails on a syntax error or a missing or wrong value; its cases show a port named le, a missing CDL and a CDL with no .subckt line failing. Bus bits are printed in the quoted form (R17).
   * - R17
     - Bus bits such as ``v(gate[0])`` and ``v(d<1>)`` are read by the control language as an index and a redirection, so a bank with bused ports may stop the logic deck and a user's probes.
     - The sign-off's decks name bus bit k of a port d_k_, and its logic check of ebtaper_bank2 passes at both corners. The port-name test prints every bus bit of every CDL in the quoted form ``v("d[0]")``, which The bank, Probing the bank in ngspice, shows users; a bit in angle brackets is refused.
   * - R18
     - The four-slice bank's sign-off took past CI's hour and failed: its leakage run passed the 10-minute time-out and its arcs decks grow with the cube of N.
     - The bank that ``make`` builds and the sign-off judges is ebtaper_bank2 (The bank, Why the sign-off judges two slices). arcs:ebtaper_bank2 runs every delay, slew, capacitance and leakage item and passes them at both corners; its energy items of bit 1 are 'tool:' rows. Larger N is covered by ``tclsh macro/scaling.tcl`` (drc and lvs of 4, 16 and 64 slices), the test bank-wiring and the far-bit bench, a [[bench]] of the sign-off with the spec row bank_far_bit, which passes at both corners (2.91% at typ_3p30V_25C, 2.38% at slow_3p00V_25C, with the feed points that the extracted netlist keeps; The bank, Far bit of a long bank). ``.ci/run`` on a clean clone with an empty HOME, on 8 cores and on 2, with the times of each phase and the longest tool runs, is in The bank, Budget.
   * - R19
     - Datasheets written before any sign-off have no spec figures to show.
     - The pages print the specification's figures from char/results/spec.csv, which ``make spec`` renews with ``signoff sim`` on the taper, power-up and far-bit benches (char/spec_results.tcl). tests/results.test runs after ``signoff run signoff/ebtaper.toml`` in ``make check`` and compares every figure of the file with the run's report.json and values.csv within its printed precision; tests/spec_results.test holds its cases, among them a figure one unit of its last digit off in either direction. The pages and pictures are committed views that the sign-off's rebuilt check compares with a fresh ``make``.
   * - R20
     - With only a cell leakage, the sign-off puts every rest state of the bank into one operating point.
     - char/bank.tcl gives the bank's Liberty the leakage of each of the 19 states that its vectors reach, each ``when`` naming every input of both bits (tests bank-leakage-states, bank-leakage-bad, bank-config-vectors, bank-walk, bank-leakage-built). The sign-off's leakage check draws three states, one bank each, and passes at both corners; the deck run alone on two cores took 2.95 s (typ_3p30V_25C) and 2.88 s (slow_3p00V_25C).
   * - R21
     - The storage-node hold limit of the leakage job cannot hold at 125 C.
     - Not built yet (hot corners).
   * - R22
     - A datasheet page with every arc at every corner does not fit one sheet.
     - char/datasheet.tcl gives full tables of every delay arc of a row cell, and of D to PGATE and D to NGATE of the slice and the bank, at the typical and the slowest corner, one point of every other arc and check per input, and the Liberty files for the rest; each corner adds a column, not rows. The test datasheet-four-corners writes the slice's and the bank's pages with four corners (the slow corner's files copied as the two hot corners): 69 and 70 lines. datasheet-limit shows that a page over the limit fails with its length instead of dropping a row.
   * - R23
     - The hot corners double the characterisation and model checks, which CI on 2 cores may not hold.
     - Not built yet (hot corners). Projected from this release's two CI runs (The bank, Budget), four corners would take about 75 minutes on 2 cores and 33 minutes on 8, over both budgets, so the hot corners wait for a cheaper characterisation or bank arcs check. The NAND3, AOI21 and buffer made it worse before any corner was added: the clean-clone CI run with them took 33 min 20 s on 8 cores with other runs sharing the machine for some minutes of it, and 30 min 18 s on the idle machine after the change below (``make`` 629 s, tests 647 s, sign-off 465 s), over the 25 minutes. The fan-out study that the drift test reruns now measures two more gates on both cell sets, and its longest deck, the AOI21's chain at h = 8, took 5 min alone; its decks now use KLU (3 min, the same delays). The drift test now reruns the study over the cells that size the slice only (row miss:study_drift_scope), and `.ci/run` on clean clones of d967582 took 23 min 36 s on 8 cores and 53 min 19 s on 2 (The bank, Budget), inside both budgets.
   * - R24
     - The far-bit row names a bank fed at the very ends of its bars, but the bench fed the outermost nodes that the reduced netlist keeps, about 38 um inside the ends, and passed where the ends miss.
     - char/farbit.tcl extracts the 16-slice tile twice, with the bars' port labels at their left and at their right ends, and feeds both ends of each bar (The bank, Far bit of a long bank). The test farbit-end-feed fails a feed just past 1 um from its end, farbit-port-at-bad a missing port node, farbit-res-nodes-bad a garbled resistance file and farbit-attachment-bad a right end that does not join the network. spec:bank_far_bit in ``signoff run signoff/ebtaper.toml``.
   * - R25
     - TopMetal bars inside the bank would block or miss the kit's TopMetal grid.
     - The bars stay on Metal5 and below, 3.0 um of Metal5 over 2.2 um of Metal4 in the slice's spines (The slice, Layout), and the test block's TopMetal1 straps cross the bank and join them through TopVia1 (routed). ``make shuttle-drc`` lists M5.k on the bank alone as a global-density miss row, and its report shows no M5Fil.k marker (Shuttle DRC).
   * - R26
     - A level-up whose core supply is lost keeps its last output, so a RESET_B brought in through it can stay released.
     - Not built yet (ebtaper_lsup_1); the locked row lsup_vddl_loss is pending.
   * - R27
     - pdngen and the routers cannot reach a VDDL pin inside a row cell.
     - Not built yet (ebtaper_lsup_1 in the test block).
   * - R28
     - The fan-out study holds only the two 25 C corners, so the taper rows cannot be judged at the hot corners.
     - Not built yet (hot corners).
   * - R29
     - The level-up must be sized at ss, 125 C, VDDL 1.08 V and VDD 3.6 V, where the kit's own level-up misses lsup_delay.
     - Not built yet (ebtaper_lsup_1); the locked row lsup_delay is pending.
   * - NWell
     - The far-bit extraction joined every slice's NWell into one node beside the VDD bar, hiding a miss at typ_3p30V_25C.
     - A well per slice, each bar within 20% of its hand figure (farbit-bars-extracted); Metal4 bars; spec:bank_far_bit.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - Case
     - What held
     - Where it stands
   * - S1
     - With VDDL absent, the level-up has neither pull-down on, so the state of RESET_B at power-up follows the wiring and the latch may not be cleared.
     - ``make review`` runs ``char/review/lsup_vddl_off.sp``, the plan's level-up structure at tt and 25 C with placeholder sizes and VDD ramped in 10 us: with equal 2 fF loads the output ends at 3.3 V, with 10 fF on it at 0.36 V. The cell is not built; row miss:review_lsup_vddl_absent keeps the rule (a defined low without VDDL, and a power-up run with VDDL rising after VDD).
   * - S2
     - Only the latch cell gets setup, hold and pulse-width checks, so STA cannot see a wrongly stored enable in the slice or the bank, and RESET_B has no recovery or removal check.
     - Read from the plan's characterisation section. The latch's Liberty carries setup and hold of D, recovery and removal of RESET_B, and both pulse widths (char/latch.tcl, doc/characterisation.md), and signoff's arcs check re-simulates each. The slice's Liberty carries setup and hold of OE to GATE falling, recovery and removal of RESET_B and both pulse widths, each the larger over D high and D low, and signoff's arcs check re-simulates each; all pass but the GATE pulse width, a tool row with the plain deck char/checks/pulse_slice.sp standing in. The bank's Liberty carries the slice's constraint groups on every bit of its buses (char/bank.tcl, test bank-liberty-built); the sign-off does not re-simulate them on the bank, whose logic runs on ``vectors``, but on the slice.
   * - S3
     - The corners give VDD only, so the level-up can be signed off without its worst supply case (VDDL 1.08 V at slow).
     - Read from the locked limits, whose corners set no VDDL. ``char/review/lsup_drive_ratio.sp`` (``make review``) compares, at ss and 25 C, the current of an hv nmos with VDDL on its gate against an hv pmos with VDD on its gate, both drains at mid-rail: the ratio falls from 0.284 (VDDL 1.2 V, VDD 3.0 V) to 0.138 (VDDL 1.08 V, VDD 3.6 V), 2.05 times worse. The cell is not built; row miss:review_vddl_corners asks for a VDDL per corner and a switching bench at ss, VDDL 1.08 V and the highest allowed VDD.
