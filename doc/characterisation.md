# Characterisation

## Liberty

char/liberty.tcl writes build/lib/ebtaper_typ_3p30V_25C.lib and build/lib/ebtaper_slow_3p00V_25C.lib from ngspice runs on the netlists that `signoff extract` writes, and char/verilog.tcl writes a Verilog model of each logic cell with specify delays from the typical Liberty. The committed copies are lib/ and verilog/, which the sign-off's rebuilt check compares with a fresh build.

Each (cell, corner) job holds every point of every arc in one ngspice run, in its own folder under build/char/lib, with one thread. A table point is one transient: a straight ramp from 0 to 100% that lasts slew/0.6, so that its 20-80% time equals the table's slew, rises into the input and falls again after the output has settled, with the other input at the level that lets this one through. Delays are taken at 50%, output slews as the 20-80% time, as in the kit's Liberty. The energy of each output edge is the supply's energy over that edge's window, less the leakage of the final state over the window, and on the rising output less the load's C·V². The input capacitance is the charge that the ramp source puts into the pin over the swing, rising and falling, at a slew of 0.06 ns and a load of 0.012 pF. Leakage is taken at an operating point of each input state, with abstol lowered to 1e-16 A because the currents are well under a picoampere.

| Index | Values | Why |
|---|---|---|
| input slew (ns) | 0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5 | from the fastest edge an X1 cell gives at a light load (18 ps at tt) to the slowest it gives at 0.3 pF, 3.08 ns at ss |
| load (pF) | 0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3 | from a pin with a short stub to fan-out 8 of X1 inputs (5 to 6 fF each) with a few hundred micrometres of wire, with room above; the last value is each output's max_capacitance |

The Verilog specify delays are cell_rise and cell_fall at the third slew and the third load (0.15 ns, 0.012 pF), which lie inside both corners' tables.

Characterising all row cells at both corners took 21.5 s on this machine's 8 cores, with 90 s of processor time (`time make lib` after removing build/lib). The plan's budget is 15 minutes on 2 cores.

Beyond the sign-off's arcs check, which samples inner table points, our own tests check the Liberty. tests/libcheck.test runs the completeness check of char/libcheck.tcl (every input pin's capacitance, both edges' delay and transition tables of every arc, leakage of every input state, internal power for every output, at both corners) and its table sanity check (delay and transition grow with load along every row).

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

The slice's taper chains are sized by logical effort from what our own cells do, so we measure τ, p_inv, g and p of ebtaper_inv_1, ebtaper_nand2_1 and ebtaper_nor2_1 on the netlists that `signoff extract` writes. Each gate is driven by a copy of itself and loaded with h copies of itself on the same input, h = 1, 2, 4, 6 and 8. The other input of a NAND2 or NOR2 sits at the level that lets the measured input through, in the driver, the gate under test and the loads alike. The driver's input is a straight ramp of 150 ps from 0 to 100%, and delays are taken at 50% of the swing, as in the kit's Liberty. The delay at each h is the mean of the rising and the falling output.

A least-squares line through d(h) gives a slope and an intercept. For the inverter the slope is τ and the intercept over τ is p_inv; for the other gates the slope over τ is g and the intercept over τ is p, per input. FO4 is the inverter's measured delay at h = 4. The kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 go through the same script on the kit's own netlists (libs.ref/sg13g2_stdcell/spice), at tt, 1.2 V and at ss, 1.08 V, both at 25 C. They are context only and never used for sizing.

`make sizes` runs the study (char/effort.tcl) and writes char/results/effort.tcl and the plots below. Each (gate, cell set, corner) job and each load job has its own folder under build/char and one single-threaded ngspice run that holds all its points, and the jobs run in parallel up to the core count. On this 8-core machine the 14 jobs took 10.2 s (43 s of processor time), timed with `time make sizes`.

### Results

All figures are from char/results/effort.tcl as written by `make sizes`. τ and FO4 are in ps; g and p are per input.

| Figure | Ours, tt 3.3 V | Kit, tt 1.2 V | Ours, ss 3.0 V | Kit, ss 1.08 V |
|---|---|---|---|---|
| τ (ps) | 20.53 | 7.201 | 25.03 | 10.1 |
| p_inv | 1.554 | 3.039 | 1.585 | 2.993 |
| FO4 (ps) | 114.1 | 50.71 | 140 | 70.64 |
| τ·(4 + p_inv) (ps) | 114.0 | 50.7 | 139.8 | 70.6 |
| FO4 rise / fall (ps) | 113.4 / 114.8 | 52.4 / 49.02 | 142.7 / 137.4 | 73.11 / 68.18 |
| NAND2 A: g, p | 1.181, 1.935 | 1.373, 4.213 | 1.169, 2.006 | 1.385, 4.671 |
| NAND2 B: g, p | 1.18, 2.26 | 1.343, 4.916 | 1.171, 2.331 | 1.367, 5.527 |
| NOR2 A: g, p | 1.375, 2.964 | 1.626, 5.589 | 1.386, 3.111 | 1.686, 6.435 |
| NOR2 B: g, p | 1.407, 2.142 | 1.687, 4.44 | 1.43, 2.29 | 1.712, 5.2 |
| worst fit residual (% of the point) | 0.58 | 0.43 | 0.65 | 0.66 |

Our g values lie below the textbook 4/3 and 5/3. The hv devices are strongly velocity-saturated at 3.3 V, so a series pair loses less than half its current, and our NOR2's series pmos is wider relative to the inverter than the textbook's 2:1 (doc/cells.md). The kit's 1.2 V cells have about twice our p_inv: their gates are only 0.13 um long, so the gate capacitance in which τ is counted is small beside their drains' junction capacitance, while our 0.40 and 0.45 um gates carry several times more gate capacitance per width. For the NAND2 the B input, next to VSS, is slower; for the NOR2 it is A, next to VDD, because those inputs also have to move the node between the series devices.

![fit, ours at tt](../char/results/fit_ebtaper_typ_3p30V_25C.png)
![fit, ours at ss](../char/results/fit_ebtaper_slow_3p00V_25C.png)
![fit, kit at tt](../char/results/fit_kit_typ_3p30V_25C.png)
![fit, kit at ss](../char/results/fit_kit_slow_3p00V_25C.png)

### Drift

The test effort-drift in tests/effort.test runs the whole study again in its own folder during `make check` and fails if any figure of the committed file moved by more than 2%, if a figure is missing or new, if a point is missing or not a number, or if the worst residual of any fit is larger than 3% of that point's delay. After a change to a cell, `make sizes` renews the committed figures and plots.

## Predriver loads

The loads of the slice model the gates of the kit's 30 mA pad driver devices. The study reads the device lines of sg13g2_Clamp_P15N15D and sg13g2_Clamp_N15N15D from the kit's io CDL (libs.ref/sg13g2_io/cdl/sg13g2_io.cdl): sg13_hv_pmos w=199.8u l=600.0n ng=30 and sg13_hv_nmos w=66.000u l=600.0n ng=15. With the pad at mid-rail and the source and bulk at their supply, the gate is ramped from 0 to VDD in 8 us, and the charge that flows into it over the swing, divided by the swing, is the load.

| Load | Stated (specification) | tt, 3.3 V | ss, 3.0 V |
|---|---|---|---|
| PGATE | 0.42 pF | 0.4224 pF | 0.3985 pF |
| NGATE | 0.15 pF | 0.1475 pF | 0.1387 pF |

The specification keeps the stated values. The measured ones agree with them within 2% at tt, and are 5 to 8% lower at ss, where the swing is smaller.

## Checks by hand

### τ from on-current and gate capacitance

τ is the delay of an inverter into one copy of itself, without its own parasitic. A step into the gate and a constant on-current give d = C·(VDD/2)/I, so averaged over both edges τ ≈ (C_in·VDD/4)·(1/I_n + 1/I_p).

The gate oxide of the hv devices is 7.43 nm (nmos) and 6.95 nm (pmos), from toxo in the kit's sg13g2_moshv_mod.lib, so Cox = 3.9 × 8.854e-12 / tox = 4.65 fF/um² and 4.97 fF/um². ebtaper_inv_1 has W·L = 0.70 × 0.45 = 0.315 um² of nmos and 1.66 × 0.40 = 0.664 um² of pmos, so C_in = 0.315 × 4.65 + 0.664 × 4.97 = 1.46 + 3.30 = 4.77 fF. The on-currents at tt, 3.3 V, with gate and drain at the rail, are 372 uA (nmos) and 413 uA (pmos), from a DC operating point of the kit's models.

τ ≈ 4.77 fF × 3.3 V / 4 × (1/372 uA + 1/413 uA) = 3.94 fC × (2690 + 2420) /A = 20.1 ps.

The study measures 20.53 ps. The test effort-tau-hand holds the measured τ within a factor of 1.5 of 20.1 ps, which catches a factor of 2 in either direction.

### Loads against W·L·Cox

PGATE: W·L = 199.8 × 0.6 = 119.9 um², times 4.97 fF/um² gives 0.596 pF. NGATE: 66 × 0.6 = 39.6 um², times 4.65 fF/um² gives 0.184 pF. The measured charge-over-swing figures are 0.71 and 0.80 of these, as expected, because over part of the swing the channel is not inverted and the depletion capacitance in series lowers the gate capacitance, while the overlap capacitance adds a little. The test effort-load-hand holds each measured load between 0.5 and 1.2 times W·L·Cox.

### FO4

FO4 is measured directly and compared with τ·(4 + p_inv); the test effort-fo4 requires agreement within 10% for every corner and cell set. Since FO4 is one of the fitted points, this mostly confirms that the line fits; the independent check of τ is the hand estimate above.
