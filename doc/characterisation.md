# Characterisation

## Liberty

char/liberty.tcl writes build/lib/ebtaper_typ_3p30V_25C.lib and build/lib/ebtaper_slow_3p00V_25C.lib for the row cells, and build/lib/ebtaper_slice_typ_3p30V_25C.lib and build/lib/ebtaper_slice_slow_3p00V_25C.lib for the slice, from ngspice runs on the netlists that `signoff extract` writes, and char/verilog.tcl writes a Verilog model of each logic cell and of the slice with specify delays from the typical Liberty. The committed copies are lib/ and verilog/, which the sign-off's rebuilt check compares with a fresh build.

Each (cell, corner) job holds every point of every arc in one ngspice run, in its own folder under build/char/lib, with one thread. A table point is one transient: a straight ramp from 0 to 100% that lasts slew/0.6, so that its 20-80% time equals the table's slew, rises into the input and falls again after the output has settled, with the other inputs at the levels that let this one through. Where several states do, the characteriser takes the slowest: for B1 of ebtaper_a21oi_1 that is A1 high and A2 low, when the node between A1 and A2 hangs on Y (doc/cells.md). ebtaper_buf_1 is the one positive-unate cell, whose output rises with the input's first edge and falls with its second. Delays are taken at 50%, output slews as the 20-80% time, as in the kit's Liberty. The energy of each output edge is the supply's energy over that edge's window, less the leakage of the final state over the window, and on the rising output less the load's C·V². The input capacitance is the charge that the ramp source puts into the pin over the swing, rising and falling, at a slew of 0.06 ns and a load of 0.012 pF. Leakage is taken at an operating point of each input state, with abstol lowered to 1e-16 A because the currents are well under a picoampere.

| Index | Values | Why |
|---|---|---|
| input slew (ns) | 0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5 | from the fastest edge an X1 cell gives at a light load (18 ps at tt) to the slowest it gives at 0.3 pF, 3.08 ns at ss |
| load (pF) | 0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3 | from a pin with a short stub to fan-out 8 of X1 inputs (5 to 6 fF each) with a few hundred micrometres of wire, with room above; the last value is each output's max_capacitance |

The load index of each inverter scales with its drive: ebtaper_inv_2, _4 and _8 use the loads above times 2, 4 and 8, so that X8's table runs from 0.008 to 2.4 pF. That covers fan-out 8 of its own input (8 × 37 fF = 0.30 pF) and the slice's heaviest load, 0.42 pF on PGATE, with room above, and every drive sees the same range of electrical effort. The settling time and the time step of each point follow load over drive, because X8 into 8C switches like X1 into C. The tie cells get their area, a function ("1" or "0"), their leakage at an operating point, and no timing arc; the characteriser fails if a tie's output is more than 1% of VDD off its rail. A tie has no path from VDD to VSS, and at the operating point its supply power came out between −1.3e-18 and 4.3e-18 W, a current far below the abstol of 1e-16 A, so its sign is noise; the Liberty gives abstol times VDD (3.3e-4 pW at typ, 3e-4 pW at slow) as an upper bound.

The Verilog specify delays are cell_rise and cell_fall at the third slew and the third load (0.15 ns, 0.012 pF for X1), which lie inside both corners' tables. Each logic cell is one Verilog primitive (not, buf, nand, nor), except ebtaper_a21oi_1, which has none and is modelled as an and gate into a nor gate. The tie cells' models are a constant assignment.

The jobs run on all cores, and a new job starts as soon as any running one ends (char/jobs.tcl); the slice's and the latch's constraint jobs, the longest, are queued first. `time taskset -c 0,1 make lib`, after removing build/lib and build/char/lib, characterises every row cell and the slice at both corners, 86 jobs. With the runner that waited for the oldest job before starting the next, it took 10 min 6 s (17.8 min of processor time); with the present runner, 9 min 53 s (17.6 min), both measured in the same hour on separate pairs of cores of this 8-core machine. The gain is small because the longest jobs already go first, so few short jobs wait behind a long one. On the slice with its 2.2 um Metal5 spines, and with the bank's Liberty written from the slice's at the end, the same command took 9 min 2 s (15.7 min of processor time). The plan's budget is 15 minutes on 2 cores. ebtaper_nand3_1, ebtaper_a21oi_1 and ebtaper_buf_1 add six jobs, 92 in all. In one run of the same command, with other builds sharing the machine, they took 3.6 of the 31.7 min of processor time (the AOI21 67 s a corner, the NAND3 33 s, the buffer 8 s), and the run took 17 min 57 s. The other 86 jobs took 28.1 min of processor time in that run, against 15.7 min in the run above, so the load on the machine, not the new jobs, set most of that time.

### The latch

char/latch.tcl characterises ebtaper_dlhrq_1 for char/liberty.tcl. Each of its three delay arcs to Q has the same 7 by 7 tables as a logic cell, and each table point is one transient in which the other pins are sequenced so that the measured edge moves Q:

| Arc | Sequence | Timing type |
|---|---|---|
| D to Q | GATE and RESET_B high; D rises, then falls | combinational, positive unate |
| GATE to Q | RESET_B and D high, the latch cleared; GATE rises (Q rises), falls, D falls, GATE rises again (Q falls) | rising_edge, non-unate |
| RESET_B to Q | GATE and D high; RESET_B falls (Q clears), then rises (Q follows D again) | combinational, positive unate |

The RESET_B arc is taken with GATE high because that is its slowest side state: the D stage pulls store low against the clear pmos until the RESET_B foot is off. Leakage is taken at an operating point of each of ten states. In the six states where the inputs decide Q, the when names only the inputs; in the four where the latch holds (GATE low, RESET_B high), it also names the level of Q, and a nodeset on the storage node selects that level.

The constraints are found by bisection inside one ngspice run per constraint, on 12 steps over a range of (slew_D + slew_GATE)/(2 · 0.6) + 0.5 ns either side of zero (a pulse starts from zero width), after the two ends of the range have been simulated to pass and to fail. The separation is between the 50% points of the two edges. The cell passes when Q ends within 10% of the expected rail and is still there 1 ns earlier; for hold and removal, where Q must keep its level, it must also never move by half its swing on the way. A pulse must also move Q past 50% no more than 5% later, counted from its opening edge, than the wide pulse at the end of the range does, because a pulse just wide enough to be stored resolves late and would make the GATE arc's delay untrue. The figure is the least passing separation. Q carries 0.001 pF, the lightest load of the tables, because a Q that should hold moves most when it is lightest loaded. The tables are 3 by 3 over 0.06, 0.35 and 1.5 ns of constrained and related slew (1-D for the pulse widths):

| Constraint | Liberty timing type | Moving edge |
|---|---|---|
| setup, hold of D | setup_falling, hold_falling to GATE | D rising and falling |
| recovery, removal of RESET_B | recovery_falling, removal_falling to GATE | RESET_B rising, with D high |
| GATE high pulse | min_pulse_width (rise_constraint) | GATE pulse into a latch holding 0, D high |
| RESET_B low pulse | min_pulse_width (fall_constraint) | RESET_B pulse into a latch holding 1 |

A pulse narrower than its full ramp is a triangle that crosses 50% at the same two times. Under this definition setup plus hold is close to zero at every point: the D stage is switched off at one instant, and an edge either makes it or does not. The Verilog timing checks are the constraint tables' entry at 0.35 ns of both slews.

Every input also has an internal power group for the toggles that move no output (hidden power), over the three constraint slews. One more job toggles each input in turn while Q stays low: D and RESET_B with GATE low, then GATE with D low. Each edge's energy is the supply's energy over its window, less leakage, and the group's when names the states in which that input's toggles move nothing (D: `!GATE|!RESET_B`, GATE: `!RESET_B|(D&Q)|(!D&!Q)`, RESET_B: `!Q&(!GATE|!D)`). D and RESET_B come out with a rising figure of about −0.026 and −0.018 pJ and a falling one of the same size and opposite sign at tt, because the charge that the gate-to-rail overlap pushes into VDD on one edge is drawn back on the other; their sum is what the toggle costs. GATE drives the latch's two clock inverters and costs 0.11 pJ rising and 0.15 pJ falling at 0.35 ns.

### The slice

char/slice.tcl characterises ebtaper_slice for char/liberty.tcl on the RC netlist that `signoff extract` writes for it, into a library of its own with the row cells' header, units and thresholds. The cell carries a latch group (enable GATE, data_in OE, clear !RESET_B), and PGATE = !(D&IQ) and NGATE = !D&IQ. Both outputs are loaded in every transient, at a third, one and two times their stated loads (0.14, 0.42 and 0.84 pF on PGATE, 0.05, 0.15 and 0.30 pF on NGATE, from slice/sizes.tcl). The D arcs have 7 slews by 3 loads, the other arcs 3 slews (0.06, 0.35 and 1.5 ns) by 3 loads. Each arc job drives one input through a sequence in which every measured edge moves an output:

| Arc | Sequence | Timing type |
|---|---|---|
| D to PGATE, NGATE | OE, GATE and RESET_B high; D rises (both fall), then falls (both rise) | combinational, negative unate |
| OE to PGATE, NGATE | GATE and RESET_B high; with D high OE rises and falls (PGATE falls and rises), D falls, OE rises and falls again (NGATE rises and falls) | combinational, negative unate to PGATE, positive to NGATE |
| GATE to PGATE, NGATE | RESET_B high; GATE falls, OE changes, GATE rises and moves the output, with D high for PGATE and low for NGATE | rising_edge, non-unate |
| RESET_B to PGATE, NGATE | GATE and OE high; RESET_B falls (the output turns the driver off) and rises again (the output follows D), with D high and then low | combinational, negative unate to PGATE, positive to NGATE |

Like the latch's, the RESET_B arc is taken with GATE high, its slowest side state. The energy of an edge is the supply's energy over its window, less the leakage of the state after it and the C·V² of a rising output's load. A D edge always moves both outputs, and their chains share one supply, so each output's group carries half of it; a power tool that adds the two outputs' groups gets the whole edge. Every other arc's edge moves one output, whose group carries all of it.

Leakage is taken at an operating point of each of 20 states: the eight with RESET_B low, the four with GATE and RESET_B high, and the eight in which the latch holds, where the when also names PGATE and NGATE. The operating point of the extracted slice is found by gmin stepping, which drops a nodeset, so a source holds the latch's storage node at the state's level in every state. The leakage deck exposes that node as one more port of a copy of the subcircuit, and it makes one node of any two that a resistor under 10 mohm joins. Magic joins the pieces of the slice's well, which the kit's deck gives no resistance, by 2 mohm, and beside a leakage of picoamperes that conductance left the supply current to rounding: at ss, in the state with GATE high and the rest low, the deck gave −0.62 pW with ngspice's default solver and 3.13 pW with KLU, and 2.34 pW with the join taken out, where the sign-off's re-simulation gives 2.285 pW. The source's current must stay below 100 pA, which shows that the circuit holds the level by itself; holding the wrong level draws 0.2 mA. Without a shunt of 1e-18 S on every node, the operating point failed to converge in two states at ss, and ngspice fell back to a transient whose result kept the stepping's shunts, 2.75 nW against 2.2 pW; the shunt draws at most 3.3 fA from about a thousand nodes, 0.01 pW, and any operating point that falls back to a transient is now an error in every leakage job.

The constraints use the latch's bisection decks with OE as the stored pin, taken once with D high and judged at PGATE, once with D low and judged at NGATE, and the larger of the two is tabled. Each is a single value at 0.35 ns of both pins' slews, which keeps the slice within its budget: one job of a 3 by 3 setup table on one side took 132 s on one core, so tables on both sides would take about half an hour a corner. The pulse widths follow the same definition as the latch's, including the 5% limit on how late the output may move.

Pin capacitance and hidden power come from one job that toggles every input in turn while no output moves, at the three short slews: D with the latch holding EN low, OE and RESET_B with GATE low, and GATE with OE equal to the stored value. The capacitance is taken at 0.06 ns.

Each corner of the slice is 22 jobs: 275 transients (21 for the D arcs, 27 for the other arcs, 3 for hidden power, and 8 constraints on 2 sides of 14 transients each, the two ends of the range and 12 bisection steps) and 20 operating points. One transient of the D arc at 0.06 ns and 0.42 pF takes 1.5 s on one core at tt. All 22 jobs of a corner, run one after another on one core (`taskset -c 4` and `taskset -c 5`, the two corners side by side), took 244 s at typ_3p30V_25C and 244 s at slow_3p00V_25C on the slice with its 2.2 um Metal5 spines, against the plan's budget of 10 minutes a corner on one core.

The slice's figures at 0.06 ns, the grid point nearest 0.1 ns, and the stated load, from lib/:

| Figure | typ_3p30V_25C | slow_3p00V_25C |
|---|---|---|
| D to PGATE rise, fall | 436.4, 456.0 ps | 549.6, 555.9 ps |
| D to NGATE rise, fall | 361.9, 358.6 ps | 462.7, 434.9 ps |
| GATE to PGATE rise, fall | 799.0, 824.9 ps | 1006.6, 1016.1 ps |
| OE setup to GATE falling, OE rising, falling (0.35 ns) | 4.2, 130.7 ps | 4.8, 160.3 ps |
| OE hold, rising, falling (0.35 ns) | −3.7, −130.1 ps | −4.2, −159.7 ps |
| RESET_B recovery, removal (0.35 ns) | −7.4, 7.9 ps | 0.0, 0.5 ps |
| GATE high, RESET_B low pulse width (0.35 ns) | 222.4, 403.6 ps | 259.7, 470.0 ps |
| hidden energy of GATE, rise and fall | 0.0824, 0.1322 pJ | 0.0657, 0.1055 pJ |
| hidden energy of D, rise and fall | −0.0634, 0.0665 pJ | −0.0515, 0.0539 pJ |

The Verilog model build/verilog/ebtaper_slice.v has a path delay from every input to both outputs, cell_rise and cell_fall at the stated loads and at 0.15 ns of slew from D (0.06 ns from the other inputs, the nearest in their tables), and $setuphold, $recrem and $width from the single constraint values. tests/slice.test runs it through the function phases and checks its path delays against the time of every output edge.

### Second simulation of a minimum pulse width

The sign-off's pulse-width test of the slice's GATE fails at both corners, and is pending as a tool row: its pulse rises at the slew's slope for the tested width and then stays flat, so below half a full ramp (292 ps at 0.35 ns) it never reaches 50%. char/checks/pulse_slice.sp is a plain deck, written apart from the characteriser, with three extracted slices holding the enable cleared, OE and D high. One sees a wide GATE pulse, one the typical Liberty's width and one 70% of it, each with its 50% points that far apart. The tabled pulse must store OE and move PGATE no more than 5% later after its opening edge than the wide one; the short one must not store OE. tests/slicechar.test runs it, and runs it again at half and at twice the width, each of which must fail.

### Second simulation of hidden power

char/checks/hidden_latch.sp toggles GATE of an extracted ebtaper_dlhrq_1 with D and Q low, and compare.tcl compares each edge's energy at 0.35 ns with the Liberty's hidden power of GATE within 10%: 0.1102 pJ against 0.1116 pJ rising and 0.1526 pJ against 0.1534 pJ falling. Exchanged edges differ by 27% and 39%, and a doubled figure by 100%, so either fails.

### Second simulation of a setup time

char/checks/setup_latch.sp is a plain deck, written apart from char/latch.tcl, with two extracted latches at typ_3p30V_25C. char/checks/setup_latch.tcl takes the setup of a rising D to the falling GATE at 0.06 ns of both slews from the typical Liberty (39.8 ps) and lets D rise, with the table's ramps, 5% or at least 3 ps before it in one latch and as much after it in the other. The first must store 1 and the second must not. tests/latch.test runs it, and runs it again with the setup doubled, halved and moved by 1 ns (as a setup taken from the rising GATE edge of a 1 ns pulse would be), each of which must fail.

The sign-off's liberty and arcs checks judge that every arc, constraint and input capacitance is there and re-simulate inner table points. Our own tests check what the sign-off does not judge. char/libcheck.tcl, run by tests/libcheck.test on both corners, requires a leakage figure for every input state, an internal power group with both edges for every arc, and delay and transition tables that grow with load along every row. The Verilog writer, these checks and the second simulation all read the Liberty through one reader, char/liberty_reader.tcl.

### Second simulation

char/checks holds plain decks, written apart from the characteriser's deck templates, that simulate one figure of each kind again at the typical corner; char/checks/compare.tcl takes each point from the Liberty, runs the decks and compares. The delay and slew points are edge entries of their tables, which the sign-off's sampling leaves out. `tclsh char/checks/compare.tcl build/lib/ebtaper_typ_3p30V_25C.lib build/checks`, also run by tests/checks.test, gave:

| Figure | Point (slew ns, load pF) | Liberty | Second simulation | Difference | Limit |
|---|---|---|---|---|---|
| ebtaper_nand2_1 A to Y cell_fall | 0.02, 0.3 | 1.5072 ns | 1.50724 ns | 0.00% | 5% |
| ebtaper_nand2_1 A to Y cell_rise | 0.02, 0.3 | 1.29807 ns | 1.29817 ns | -0.01% | 5% |
| ebtaper_inv_1 A to Y rise_transition | 3.5, 0.001 | 0.315007 ns | 0.314982 ns | +0.01% | 5% |
| ebtaper_inv_1 A to Y fall_transition | 3.5, 0.001 | 0.334192 ns | 0.334175 ns | +0.00% | 5% |
| ebtaper_inv_1 A capacitance | both edges, 0.1 ns ramp | 0.00500408 pF | 0.00500708 pF | -0.06% | 10% |
| ebtaper_nand2_1 leakage, A&!B | operating point | 0.297276 pW | 0.297266 pW | +0.00% | 10% |
| ebtaper_nor2_1 A to Y rise_power + fall_power | 0.35, 0.03 | 0.106374 pJ | 0.106366 pJ | +0.01% | 10% |

Both simulations use the same extracted netlists, models and ramp definition, so the close agreement shows that the figures went into the right table entries with the right edges and units; it does not test the method against another. The tests show that rise and fall exchanged, or a factor of 2, fail the comparison. At the inverter's slow-input point only the slews are compared, because its delay there is about 0.05 ns and a relative limit on it means little.

## Fan-out study

The slice's taper chains are sized by logical effort from what our own cells do, so we measure τ, p_inv, g and p of ebtaper_inv_1, ebtaper_nand2_1 and ebtaper_nor2_1, and of ebtaper_nand3_1 and ebtaper_a21oi_1 for the calculator, on the netlists that `signoff extract` writes. Each gate is measured inside a chain of equal stages, at h = 1, 2, 4, 6 and 8. A straight ramp of 150 ps from 0 to 100% drives two shaping stages and then the gate under test, all copies of the gate on the measured input. Every one of these stages drives h inputs of the same kind (the next stage and h − 1 side loads), the gate under test drives h, and every side load in turn drives h inputs of its own. The other input of a NAND2 or NOR2 sits at the level that lets the measured input through, in every stage and load. Delays are taken at 50% of the swing, as in the kit's Liberty, and the delay at each h is the mean of the rising and the falling output.

The driver of the gate under test carries the same fan-out because the delay of a stage depends on its input edge, and inside a path a stage of effort h is driven by a stage of about the same effort, which is how logical effort is calibrated (Sutherland, Sproull and Harris, "Logical Effort: Designing Fast CMOS Circuits", the chapter on calibrating the model). The side loads are loaded too, so that their Miller charge is that of a real fan-out. An earlier set-up drove the gate under test from a copy of itself that drove nothing else, so at every h it saw the sharp edge of a fan-out-1 stage. It gave τ = 20.53 ps, p_inv = 1.554 and FO4 = 114.1 ps at tt, and 25.03 ps, 1.585 and 140 ps at ss, about 20% short of a real chain (design review R10).

A least-squares line through d(h) gives a slope and an intercept. For the inverter the slope is τ and the intercept over τ is p_inv; for the other gates the slope over τ is g and the intercept over τ is p, per input. FO4 is the inverter's measured delay at h = 4. The kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 go through the same script on the kit's own netlists (libs.ref/sg13g2_stdcell/spice), at tt, 1.2 V and at ss, 1.08 V, both at 25 C. They are context only and never used for sizing.

`make sizes` runs the study (char/effort.tcl) and writes char/results/effort.tcl and the plots below. Each (gate, cell set, corner, h) job, each load job and each input capacitance job has its own folder under build/char and one single-threaded ngspice run, and the jobs run in parallel up to the core count, the decks with the most devices first. The NAND2 and NOR2 decks at h = 8 hold about 400 cells each. On this 8-core machine the 94 jobs and the slice sizing after them took 2 min 51 s (16.6 min of processor time), timed with `time make -o all sizes` once the gate inputs had joined the input capacitance job.

### Results

All figures are from char/results/effort.tcl as written by `make sizes`. τ and FO4 are in ps; g and p are per input.

| Figure | Ours, tt 3.3 V | Kit, tt 1.2 V | Ours, ss 3.0 V | Kit, ss 1.08 V |
|---|---|---|---|---|
| τ (ps) | 30.42 | 14.38 | 37.69 | 22.7 |
| p_inv | 0.7204 | 0.8602 | 0.7412 | 0.8659 |
| FO4 (ps) | 143.6 | 69.96 | 178.7 | 110.7 |
| τ·(4 + p_inv) (ps) | 143.6 | 69.9 | 178.7 | 110.5 |
| FO4 rise / fall (ps) | 144.8 / 142.5 | 69.98 / 69.94 | 181.2 / 176.2 | 110.9 / 110.6 |
| NAND2 A: g, p | 1.152, 0.9724 | 1.285, 1.49 | 1.14, 0.9865 | 1.282, 1.544 |
| NAND2 B: g, p | 1.101, 1.238 | 1.294, 1.88 | 1.088, 1.26 | 1.297, 1.911 |
| NOR2 A: g, p | 1.262, 1.67 | 1.5, 2.085 | 1.268, 1.71 | 1.512, 2.115 |
| NOR2 B: g, p | 1.316, 1.118 | 1.488, 1.638 | 1.334, 1.165 | 1.51, 1.722 |
| NAND3 A: g, p | 1.2, 1.188 | 1.572, 2.27 | 1.169, 1.205 | 1.575, 2.391 |
| NAND3 B: g, p | 1.141, 1.539 | 1.586, 2.853 | 1.109, 1.556 | 1.594, 2.943 |
| NAND3 C: g, p | 1.096, 1.778 | 1.573, 3.214 | 1.064, 1.808 | 1.587, 3.297 |
| AOI21 A1: g, p | 1.571, 2.01 | 1.73, 2.83 | 1.574, 2.054 | 1.733, 2.842 |
| AOI21 A2: g, p | 1.309, 2.223 | 1.739, 3.434 | 1.307, 2.272 | 1.765, 3.425 |
| AOI21 B1: g, p | 1.38, 1.168 | 1.244, 1.355 | 1.392, 1.217 | 1.253, 1.411 |
| worst fit residual (% of the point) | 0.17 | 0.30 | 0.11 | 0.57 |

Our g values lie below the textbook 4/3 and 5/3. The hv devices are strongly velocity-saturated at 3.3 V, so a series pair loses less than half its current, and our NOR2's series pmos is wider relative to the inverter than the textbook's 2:1 (doc/cells.md). Our p_inv of about 0.7 is below the kit's 0.86 because our 0.40 and 0.45 um gates carry more gate capacitance per width of drain than the kit's 0.13 um gates. For the NAND2 the B input, next to VSS, is slower; for the NOR2 it is A, next to VDD, because those inputs also have to move the node between the series devices.

The NAND3's and the AOI21's g are far below the textbook's 5/3 and 2 for the same reason, and because their stacks were widened to give each input about the inverter's drive (Cells, NAND3, AOI21 and buffer), which moves their cost into input capacitance (1.41 to 2.68 inverter inputs below). The kit's cells, whose devices are not widened that way, show g of 1.57 to 1.77 at 1.2 V.

![fit, ours at tt](../char/results/fit_ebtaper_typ_3p30V_25C.png)
![fit, ours at ss](../char/results/fit_ebtaper_slow_3p00V_25C.png)
![fit, kit at tt](../char/results/fit_kit_typ_3p30V_25C.png)
![fit, kit at ss](../char/results/fit_kit_slow_3p00V_25C.png)

### Taper stages

The taper stages ebtaper_inv_2, _4 and _8 go through the same chains of equal stages, every stage and side load being that drive, at h = 1 to 8. Their slope over ebtaper_inv_1's τ is g and their intercept over that τ is p. A further job per corner measures the input capacitance of X1 to X8 as the charge over the swing of a 150 ps ramp, both edges averaged, with each output loaded by four copies of its own input, each loaded in turn. From char/results/effort.tcl:

| Drive | cin (fF), tt | cin / X1, tt | g, tt | p, tt | cin (fF), ss | cin / X1, ss | g, ss | p, ss |
|---|---|---|---|---|---|---|---|---|
| ebtaper_inv_1 | 5.01 | 1 | 1 | 0.7204 | 4.792 | 1 | 1 | 0.7412 |
| ebtaper_inv_2 | 9.446 | 1.885 | 0.9478 | 0.5519 | 9.011 | 1.88 | 0.9455 | 0.5589 |
| ebtaper_inv_4 | 18.65 | 3.724 | 0.9342 | 0.5463 | 17.78 | 3.711 | 0.9312 | 0.5534 |
| ebtaper_inv_8 | 37.07 | 7.4 | 0.9273 | 0.5439 | 35.33 | 7.373 | 0.9241 | 0.5504 |

Each drive's g equals its input capacitance per finger over X1's, within 0.5%: the drive current scales with the fingers and the input capacitance a little less. The slice sizing reads these figures, so that a chain as built is predicted with each stage's real input capacitance and p.

### Gate input capacitance

The same job measures each input of ebtaper_nand2_1, ebtaper_nor2_1, ebtaper_nand3_1 and ebtaper_a21oi_1, driven alone with the other input at the level that lets it through and the output loaded by four copies of the cell, each loaded in turn. The slice sizing needs these figures for the first stage of each chain, whose input is the slice's D. From char/results/effort.tcl, in units of ebtaper_inv_1's input:

| Input | cin / X1, tt | cin / X1, ss |
|---|---|---|
| NAND2 A | 1.142 | 1.14 |
| NAND2 B | 1.116 | 1.112 |
| NOR2 A | 1.191 | 1.184 |
| NOR2 B | 1.227 | 1.223 |
| NAND3 A | 1.519 | 1.508 |
| NAND3 B | 1.446 | 1.429 |
| NAND3 C | 1.41 | 1.392 |
| AOI21 A1 | 2.68 | 2.677 |
| AOI21 A2 | 2.263 | 2.24 |
| AOI21 B1 | 2.325 | 2.332 |

The characteriser measures pin capacitance with another deck, the cell unloaded under a ramp, and the test effort-cin-liberty holds each figure within 2% of the typical Liberty's pin capacitance over ebtaper_inv_1's. The two agree within 0.1%. Because each gate's g comes from a chain of its own copies, g·h with h taken against this input capacitance is the gate's delay into any load, so a NAND2 or NOR2 of X1 size need not have X1 drive.

### Drift

The test effort-drift in tests/effort.test runs the study again in its own folder during `make check`, over the cells that size the slice and predict its tapers: ebtaper_inv_1, ebtaper_nand2_1 and ebtaper_nor2_1 at every h, the drives X2 to X8, the input capacitance job (every gate input, the NAND3's and the AOI21's among them) and the load job, at both corners. It fails if any of those figures moved by more than 2% from the committed file, if a figure is missing or new, if a point is missing or not a number, or if the worst residual of any fit is larger than 3% of that point's delay. The test effort-drift-sizes then sizes the slice from the fresh figures and fails if a chain's input, stage count or cells differ from the committed slice/sizes.tcl. After a change to a cell, `make sizes` renews the committed figures and plots, the sizes and the slice schematic.

### CI and the study

CI does not run the g and p of the NAND3 and the AOI21 again, nor the kit's cells at 1.2 V. `make sizes` measures them with the rest and commits them; the datasheets, the calculator's worked NAND3 path and these notes read them. In `make check` the NAND3's committed figures meet one second simulation, the chain of tests/effort.test's gatechain-run; the AOI21's and the kit's meet none, so a change to those cells, to the kit's netlists or models, would leave their figures stale until the next `make sizes`. The row miss:study_drift_scope in signoff/pending names this gap.

The reason is time. With the NAND3 and the AOI21 on both cell sets, the whole study took 52 min of processor time (`/usr/bin/time tclsh char/effort.tcl run`, 3,120 s user time, 8 min 50 s on this 8-core machine). By the sum of their ngspice runs' elapsed times, the kit's 50 jobs took 15.8 min, our NAND3's and AOI21's 20 jobs 19.9 min (the AOI21 alone 14.0 min: its extracted cell has twelve devices) and the rest 16.7 min. A clean-clone `.ci/run` of commit 4c2e4df under `taskset -c 0,1`, which ran the whole study, spent 4,385 s (73 min 5 s) in `make check`, 30 min of it in the tcltest suite, most of that the study, over the plan's 60 minutes, part of it while other runs shared the machine. With the drift test over the sizing cells, the same run of commit d967582 took 53 min 19 s, and this test 134 s on 8 cores (726 s of processor time) against 9 min 23 s before (the bank notes, Budget). The study's time step was not made coarser to save time: at a largest step of 10 ps instead of 5 ps, the AOI21's chain at h = 8 (typ_3p30V_25C) took 119 s instead of 230 s, but in a whole study at that step p_inv moved 1.8% for our cells and 6.6% for the kit's at tt. Putting each input's chain in a deck of its own saved 10% and was not taken.

## Predriver loads

The loads of the slice model the gates of the kit's 30 mA pad driver devices. The study reads the device lines of sg13g2_Clamp_P15N15D and sg13g2_Clamp_N15N15D from the kit's io CDL (libs.ref/sg13g2_io/cdl/sg13g2_io.cdl): sg13_hv_pmos w=199.8u l=600.0n ng=30 and sg13_hv_nmos w=66.000u l=600.0n ng=15. With the pad at mid-rail and the source and bulk at their supply, the gate is ramped from 0 to VDD in 8 us, and the charge that flows into it over the swing, divided by the swing, is the load.

| Load | Stated (specification) | tt, 3.3 V | ss, 3.0 V |
|---|---|---|---|
| PGATE | 0.42 pF | 0.4224 pF | 0.3985 pF |
| NGATE | 0.15 pF | 0.1475 pF | 0.1387 pF |

The specification keeps the stated values. The measured ones agree with them within 2% at tt, and are 5 to 8% lower at ss, where the swing is smaller.

## Checks by hand

### τ from effective current and gate capacitance

τ is the delay of an inverter into one copy of itself, without its own parasitic. A constant current I gives d = C·(VDD/2)/I, so averaged over both edges τ ≈ (C_in·VDD/4)·(1/I_n + 1/I_p). Inside a chain the input is not a step, so the current is the effective current of Na et al. ("The effective drive current in CMOS inverters", IEDM 2002), I_eff = (I_H + I_L)/2, with I_H at the gate at the rail and the drain at half the rail, and I_L at the gate at half the rail and the drain at the rail.

The gate oxide of the hv devices is 7.43 nm (nmos) and 6.95 nm (pmos), from toxo in the kit's sg13g2_moshv_mod.lib, so Cox = 3.9 × 8.854e-12 / tox = 4.65 fF/um² and 4.97 fF/um². ebtaper_inv_1 has W·L = 0.70 × 0.45 = 0.315 um² of nmos and 1.66 × 0.40 = 0.664 um² of pmos, so C_in = 0.315 × 4.65 + 0.664 × 4.97 = 1.46 + 3.30 = 4.77 fF. A DC operating point of the kit's models at tt, 3.3 V, gives I_H = 341.9 uA and I_L = 105.2 uA for the nmos, so I_eff = 223.6 uA, and 353.7 uA and 84.8 uA for the pmos, so I_eff = 219.2 uA.

τ ≈ 4.77 fF × 3.3 V / 4 × (1/223.6 uA + 1/219.2 uA) = 3.94 fC × (4473 + 4562) /A = 35.6 ps.

The study measures 30.42 ps, 0.86 of the estimate; the estimate leaves out that the input is already partly through its swing when the output reaches half the rail. The test effort-tau-hand holds the measured τ within a factor of 1.5 of 35.6 ps, which catches a factor of 2 in either direction. With the full on-currents (372 uA and 413 uA, gate and drain at the rail), the same formula gives 20.1 ps, which is what a step input would give.

### Loads against W·L·Cox

PGATE: W·L = 199.8 × 0.6 = 119.9 um², times 4.97 fF/um² gives 0.596 pF. NGATE: 66 × 0.6 = 39.6 um², times 4.65 fF/um² gives 0.184 pF. The measured charge-over-swing figures are 0.71 and 0.80 of these, as expected, because over part of the swing the channel is not inverted and the depletion capacitance in series lowers the gate capacitance, while the overlap capacitance adds a little. The test effort-load-hand holds each measured load between 0.5 and 1.2 times W·L·Cox.

### X8 input capacitance against eight X1

X8's input capacitance at tt is 37.07 fF against 8 × 5.01 = 40.08 fF, 3.01 fF or 7.5% short. Taking the extracted wiring capacitance on A out of both leaves 3.523 fF of device per finger in every drive (28.18 fF = 8 × 3.523 fF in X8), with the A to Y capacitance counted twice because Y swings the other way. The shortfall is all in the input wiring, 8.886 fF in X8 against 8 × 1.487 = 11.90 fF: the fingers share one input pin and poly bar, so each carries about 1.08 fF of wiring against 1.49 fF in X1. Of the 3.01 fF, 1.69 fF is wiring to VSS, 1.17 fF to Y and 0.15 fF to VDD. Loaded and unloaded outputs give the same figure within 0.05%, because the charge over a whole edge depends only on the node voltages at its two ends.

### FO4

FO4 is measured directly and compared with τ·(4 + p_inv); the test effort-fo4 requires agreement within 10% for every corner and cell set. Since FO4 is one of the fitted points, this mostly confirms that the line fits.

The second simulation of τ and FO4 is char/checks/fo4_chain.sp, a plain deck written apart from the study's deck templates. It chains six extracted ebtaper_inv_1 at typ_3p30V_25C, each driving the next stage and three side loads, and each side load drives four inverters of its own. Stages 3 to 5 give 144.9 ps rising and 142.5 ps falling, a mean of 143.7 ps (`tclsh char/checks/fo4_chain.tcl char/results/effort.tcl build/fo4`). char/checks/fo4_chain.tcl holds both the study's FO4 (143.6 ps) and τ·(4 + p_inv) (143.6 ps) within 5% of that mean; tests/effort.test runs it, and shows that the figures of the fan-out-1 drive (114.1 ps, 20.6% short) and a τ twice or half as large fail.

The NAND3's figures get a second simulation of the same kind: char/checks/nand3_chain.sp chains extracted ebtaper_nand3_1 at typ_3p30V_25C, each stage driving input A of four copies, B and C held high, and fo4_chain.tcl's judge_gate holds its mean stage delay to τ (4 g + p) of input A within 5%. The chain gave 182.2 ps and the study 30.42 × (4 × 1.2 + 1.188) = 182.2 ps (tests gatechain-run and gatechain-agree, in tests/effort.test). Twice or half the study's g is caught (gatechain-twice). Since the study's delays are the mean of both edges, this check does not see an edge swapped between rise and fall; the per-edge Liberty tables are held by the sign-off's arcs check.

## Datasheets

Each cell, the slice and the bank has a page in doc/datasheets, which `make` writes with char/datasheet.tcl from the Liberty files and LEFs it has just built, the fan-out study (char/results/effort.tcl), the specification's figures (char/results/spec.csv) and the locked limits. A page gives a short description and the size beside the kit's nearest 1.2 V cell, a picture of the layout, the pins with their capacitance at each corner and their LEF layers, the truth table of the Liberty functions, delay and transition at two input slews and three loads of the tables at the typical and the slowest corner, one point of every other arc and check, the least and greatest leakage state and the switching energy at each corner, g and p of the logic cells and, for the slice and the bank, the specification's rows. Nothing is measured anew. The slowest corner is the one with the greatest delay of the page's first arc. A page may hold 70 lines, so that it prints on one A4 sheet, and the generator fails with the page's length rather than drop a row. In this release the pages have 12 (tap, fill and end cap) to 68 lines (the bank), and the generator writes all 18 in 0.39 s.

char/datasheet_png.py draws each picture in KLayout (`klayout -b -r char/datasheet_png.py -rd gds=... -rd lyp=... -rd out=...`) with the kit's layer properties, cropped to the cell's outline, at 64 pixels per um for row cells and 24 for the slice and the bank, with only the top cell's pin labels drawn again in black. It writes a 256-colour palette PNG and fails over 100 kB; the largest is the bank's, 64 kB at 3863 by 196 pixels. Two renderings of every picture were byte for byte the same.

`make spec` renews char/results/spec.csv from `signoff sim` on the taper, power-up and far-bit benches. The file is committed because `make` runs before any sign-off and every `signoff run` empties its folder, and tests/results.test compares it with the sign-off's report after each `make check`. The far-bit bench extracts its own tile at each run, and the extraction differs a little each time: two runs of the 16-slice tile with the Metal4 bars gave the same total resistance and capacitance, but spread a few coupling capacitors over differently numbered supply nodes (5,896 and 5,902 capacitors), and NGATE's rise transition moved by 0.006 ps in 135 ps. The bench prints its deviations with two decimals, and three runs gave 1.70, 1.71 and 1.70% at the typical corner and 1.30, 1.29 and 1.30% at the slow one. tests/results.test therefore lets the committed bank_far_bit differ from the sign-off's by 0.01 points and holds every other figure to its last digit.
