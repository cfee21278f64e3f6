# Characterisation

## Liberty

char/liberty.tcl writes build/lib/ebtaper_typ_3p30V_25C.lib and build/lib/ebtaper_slow_3p00V_25C.lib from ngspice runs on the netlists that `signoff extract` writes, and char/verilog.tcl writes a Verilog model of each logic cell with specify delays from the typical Liberty. The committed copies are lib/ and verilog/, which the sign-off's rebuilt check compares with a fresh build.

Each (cell, corner) job holds every point of every arc in one ngspice run, in its own folder under build/char/lib, with one thread. A table point is one transient: a straight ramp from 0 to 100% that lasts slew/0.6, so that its 20-80% time equals the table's slew, rises into the input and falls again after the output has settled, with the other input at the level that lets this one through. Delays are taken at 50%, output slews as the 20-80% time, as in the kit's Liberty. The energy of each output edge is the supply's energy over that edge's window, less the leakage of the final state over the window, and on the rising output less the load's C·V². The input capacitance is the charge that the ramp source puts into the pin over the swing, rising and falling, at a slew of 0.06 ns and a load of 0.012 pF. Leakage is taken at an operating point of each input state, with abstol lowered to 1e-16 A because the currents are well under a picoampere.

| Index | Values | Why |
|---|---|---|
| input slew (ns) | 0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5 | from the fastest edge an X1 cell gives at a light load (18 ps at tt) to the slowest it gives at 0.3 pF, 3.08 ns at ss |
| load (pF) | 0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3 | from a pin with a short stub to fan-out 8 of X1 inputs (5 to 6 fF each) with a few hundred micrometres of wire, with room above; the last value is each output's max_capacitance |

The load index of each inverter scales with its drive: ebtaper_inv_2, _4 and _8 use the loads above times 2, 4 and 8, so that X8's table runs from 0.008 to 2.4 pF. That covers fan-out 8 of its own input (8 × 37 fF = 0.30 pF) and the slice's heaviest load, 0.42 pF on PGATE, with room above, and every drive sees the same range of electrical effort. The settling time and the time step of each point follow load over drive, because X8 into 8C switches like X1 into C. The tie cells get their area, a function ("1" or "0"), their leakage at an operating point, and no timing arc; the characteriser fails if a tie's output is more than 1% of VDD off its rail. A tie has no path from VDD to VSS, and at the operating point its supply power came out between −1.3e-18 and 4.3e-18 W, a current far below the abstol of 1e-16 A, so its sign is noise; the Liberty gives abstol times VDD (3.3e-4 pW at typ, 3e-4 pW at slow) as an upper bound.

The Verilog specify delays are cell_rise and cell_fall at the third slew and the third load (0.15 ns, 0.012 pF for X1), which lie inside both corners' tables. The tie cells' models are a constant assignment.

Characterising every row cell at both corners, the latch with its 24 jobs and the X2 to X8 inverters and tie cells included, took 7 min 19 s on two cores (13.1 min of processor time; `time taskset -c 0,1 make lib` after removing build/lib and build/char/lib). The plan's budget is 15 minutes on 2 cores.

### The latch

char/latch.tcl characterises ebtaper_dlhrq_1 for char/liberty.tcl. Each of its three delay arcs to Q has the same 7 by 7 tables as a logic cell, and each table point is one transient in which the other pins are sequenced so that the measured edge moves Q:

| Arc | Sequence | Timing type |
|---|---|---|
| D to Q | GATE and RESET_B high; D rises, then falls | combinational, positive unate |
| GATE to Q | RESET_B and D high, the latch cleared; GATE rises (Q rises), falls, D falls, GATE rises again (Q falls) | rising_edge, non-unate |
| RESET_B to Q | GATE and D high; RESET_B falls (Q clears), then rises (Q follows D again) | combinational, positive unate |

The RESET_B arc is taken with GATE high because that is its slowest side state: the D stage pulls store low against the clear pmos until the RESET_B foot is off. Leakage is taken at an operating point of each of ten states. In the six states where the inputs decide Q, the when names only the inputs; in the four where the latch holds (GATE low, RESET_B high), it also names the level of Q, and a nodeset on the storage node selects that level.

The constraints are found by bisection inside one ngspice run per constraint, on 12 steps over a range of (slew_D + slew_GATE)/(2 · 0.6) + 0.5 ns either side of zero (a pulse starts from zero width), after the two ends of the range have been simulated to pass and to fail. The separation is between the 50% points of the two edges. The cell passes when Q ends within 10% of the expected rail and is still there 1 ns earlier; for hold and removal, where Q must keep its level, it must also never move by half its swing on the way. The figure is the least passing separation. Q carries 0.001 pF, the lightest load of the tables, because a Q that should hold moves most when it is lightest loaded. The tables are 3 by 3 over 0.06, 0.35 and 1.5 ns of constrained and related slew (1-D for the pulse widths):

| Constraint | Liberty timing type | Moving edge |
|---|---|---|
| setup, hold of D | setup_falling, hold_falling to GATE | D rising and falling |
| recovery, removal of RESET_B | recovery_falling, removal_falling to GATE | RESET_B rising, with D high |
| GATE high pulse | min_pulse_width (rise_constraint) | GATE pulse into a latch holding 0, D high |
| RESET_B low pulse | min_pulse_width (fall_constraint) | RESET_B pulse into a latch holding 1 |

A pulse narrower than its full ramp is a triangle that crosses 50% at the same two times. Under this definition setup plus hold is close to zero at every point: the D stage is switched off at one instant, and an edge either makes it or does not. The Verilog timing checks are the constraint tables' entry at 0.35 ns of both slews.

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

The slice's taper chains are sized by logical effort from what our own cells do, so we measure τ, p_inv, g and p of ebtaper_inv_1, ebtaper_nand2_1 and ebtaper_nor2_1 on the netlists that `signoff extract` writes. Each gate is measured inside a chain of equal stages, at h = 1, 2, 4, 6 and 8. A straight ramp of 150 ps from 0 to 100% drives two shaping stages and then the gate under test, all copies of the gate on the measured input. Every one of these stages drives h inputs of the same kind (the next stage and h − 1 side loads), the gate under test drives h, and every side load in turn drives h inputs of its own. The other input of a NAND2 or NOR2 sits at the level that lets the measured input through, in every stage and load. Delays are taken at 50% of the swing, as in the kit's Liberty, and the delay at each h is the mean of the rising and the falling output.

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
| worst fit residual (% of the point) | 0.11 | 0.29 | 0.10 | 0.57 |

Our g values lie below the textbook 4/3 and 5/3. The hv devices are strongly velocity-saturated at 3.3 V, so a series pair loses less than half its current, and our NOR2's series pmos is wider relative to the inverter than the textbook's 2:1 (doc/cells.md). Our p_inv of about 0.7 is below the kit's 0.86 because our 0.40 and 0.45 um gates carry more gate capacitance per width of drain than the kit's 0.13 um gates. For the NAND2 the B input, next to VSS, is slower; for the NOR2 it is A, next to VDD, because those inputs also have to move the node between the series devices.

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

The same job measures each input of ebtaper_nand2_1 and ebtaper_nor2_1, driven alone with the other input at the level that lets it through and the output loaded by four copies of the cell, each loaded in turn. The slice sizing needs these figures for the first stage of each chain, whose input is the slice's D. From char/results/effort.tcl, in units of ebtaper_inv_1's input:

| Input | cin / X1, tt | cin / X1, ss |
|---|---|---|
| NAND2 A | 1.142 | 1.14 |
| NAND2 B | 1.116 | 1.112 |
| NOR2 A | 1.191 | 1.184 |
| NOR2 B | 1.227 | 1.223 |

The characteriser measures pin capacitance with another deck, the cell unloaded under a ramp, and the test effort-cin-liberty holds each figure within 2% of the typical Liberty's pin capacitance over ebtaper_inv_1's. The two agree within 0.1%. Because each gate's g comes from a chain of its own copies, g·h with h taken against this input capacitance is the gate's delay into any load, so a NAND2 or NOR2 of X1 size need not have X1 drive.

### Drift

The test effort-drift in tests/effort.test runs the whole study again in its own folder during `make check` and fails if any figure of the committed file moved by more than 2%, if a figure is missing or new, if a point is missing or not a number, or if the worst residual of any fit is larger than 3% of that point's delay. The test effort-drift-sizes then sizes the slice from the fresh figures and fails if a chain's input, stage count or cells differ from the committed slice/sizes.tcl. After a change to a cell, `make sizes` renews the committed figures and plots, the sizes and the slice schematic.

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
