# The bank

ebtaper_bank2 is the block that a shuttle team places beside its pad ring: two slices side by side at the pad pitch of the kit's sg13g2_io ring, between two end caps, so that slice k lies under pad k and drives that pad's output driver. Every input and output of slice k is bit k of a bus of the bank, and the slices share VDD and VSS.

| Port | Direction | Function |
|---|---|---|
| D[k] | input | data for pad k |
| OE[k] | input | output enable of pad k, stored by slice k's latch |
| GATE[k] | input | latch enable of slice k, transparent while high |
| RESET_B[k] | input | clears slice k's latch while low, so its driver is off |
| PGATE[k] | output | gate of pad k's PMOS driver, low turns it on |
| NGATE[k] | output | gate of pad k's NMOS driver, high turns it on |
| VDD, VSS | supply | 3.3 V and ground, on two Metal5 bars over the whole bank |

Bit 0 is the leftmost slice, next to the left end cap, and bit k lies k pitches (80.00 um) to its right, so bit k lines up with the k-th pad of a ring whose first pad sits over bit 0. A team whose pads are numbered the other way round connects bit N−1−k to pad k. The function of every bit is the slice's (The slice, Function): D, OE, GATE and RESET_B of bit k act on PGATE[k] and NGATE[k] alone.

## Layout

The bank is 2 × 0.48 um of end cap plus N × 80.00 um of slices wide and 8.16 um high, the slice's height: 160.96 by 8.16 um for ebtaper_bank2. The slices abut edge to edge, and their edge strips carry the rails, NWell, ThickGateOx and the pSD hint to each edge, so that neighbours and the end caps meet without a gap. The end caps sit on the slices' row, the right one mirrored. The inputs are 0.68 um Metal2 pins on the top edge, the side that faces the core, and the outputs are Metal2 pins on the bottom edge, facing the pads. VDD and VSS are two 3.0 um Metal5 bars, VSS 0.3 um above the bottom edge and VDD 0.3 um below the top, into which the slices' spines abut, each with a 2.2 um Metal4 bar under it (The slice, Layout). A block's power grid reaches them on Metal5 or above, because both supplies cross the bank on Metal4. The LEF (CLASS BLOCK) shows these pins and one obstruction per layer.

## Building a bank of N slices

macro/tiler.tcl runs in Magic through tools/layout.tcl, with the bank's name and the number of slices on the command line:

    tclsh tools/layout.tcl ebtaper_bank16 macro/tiler.tcl build 16

It reads the slice and the end cap from build/gds, after `gds readonly true`, so that their mask hints survive, and takes the pad pitch from the kit's io LEF. It writes build/gds/NAME.gds and build/lef/NAME.lef. macro/schematic.tcl writes the matching xschem schematic, from which tools/cdl.tcl derives the CDL for LVS:

    tclsh macro/schematic.tcl ebtaper_bank16 16 build/sch/ebtaper_bank16.sch
    tclsh tools/cdl.tcl ebtaper_bank16 build/sch/ebtaper_bank16.sch build/cdl/ebtaper_bank16.cdl

and char/verilog.tcl the Verilog model from the slice's typical Liberty:

    tclsh char/verilog.tcl build/lib/ebtaper_slice_typ_3p30V_25C.lib build/verilog ebtaper_bank16 16

and char/bank.tcl its Liberty at each corner from the slice's (Sign-off and views):

    tclsh char/bank.tcl build/lib/ebtaper_slice_typ_3p30V_25C.lib ebtaper_bank16 16 build/lef/ebtaper_bank16.lef build/lib/ebtaper_bank16_typ_3p30V_25C.lib

A team tiles the N of its pad side this way, one bank per side, and feeds the bank's Metal5 bars from its grid as the far-bit bench below requires. `make` builds ebtaper_bank2 the same way.

## Why the sign-off judges two slices

Two slices are the smallest bank that has every junction of a larger one: end cap to slice, slice to slice and slice to end cap. The sign-off's cost grows with the cube of N, because it simulates every bit's arcs on the netlist of the whole extracted bank and starts each bit's transients at time zero behind the sequences of the bits before it. The four-slice bank that came first cost 2,872 s of arcs check on 8 cores in a clean-clone CI run, whose longest ngspice run took 1,478 s (bit 3 at the slow corner), and its leakage run, 16 states of the whole bank in one operating point, did not finish within the sign-off's 10-minute time-out at either corner, so CI failed and ran past its hour. What a larger bank adds is checked by our own runs instead, each cheap: the scaling bench (drc and lvs of 4, 16 and 64 slices), the wiring test (every signal net of every bit carries the slice's capacitance) and the far-bit bench (the middle bit of 16 slices fed only at the ends of the bars).

## Verilog

The model has one latch and one pair of output gates per bit, the slice's path delays between equal bits of the buses, and the slice's timing checks on every bit. Icarus Verilog applies the path delays and ignores the timing checks.

## Probing the bank in ngspice

The bank's subcircuit keeps the bus names of its ports, D[0] to NGATE[1]. In a .control block ngspice reads `v(d[0])` as element 0 of a vector d and stops with "vector d is not available", so a bus bit must be quoted: `print v("d[0]")` and `plot v("pgate[1]")` work. The sign-off's own decks name the nodes of bit k d_k_, pgate_k_ and so on, and its logic check of the bank passes at both corners. The port-name test (tests/portnames.test) prints every bus bit of every CDL in the quoted form, so a bank of any size is covered.

## Sign-off and views

The sign-off lists ebtaper_bank2 as a block with `parasitics = "rc"`, like the slice. Its DRC, LVS, LEF, original, logic and liberty checks pass at both corners. The logic check walks each bit in turn through the slice's clear, transparent, held and disabled phases (`vectors` in signoff/ebtaper.toml) while the other bit stays cleared, because sampling every input vector of a bank is slow (242 s of the run on the four-slice bank). The planted fault slice_shifted moves the second slice one grid step (5 nm) off its pitch and must fail drc:ebtaper_bank2.

The bank's Liberty at both corners (lib/ebtaper_bank2_typ_3p30V_25C.lib and lib/ebtaper_bank2_slow_3p00V_25C.lib) is written by char/bank.tcl from the slice's Liberty of the same corner: every pin becomes a bus of N bits whose body is the slice's pin group, so each bit has the slice's arcs, OE setup and hold to GATE falling, RESET_B recovery and removal, both pulse widths, capacitance and energies, and the latch becomes a latch_bank of N bits. The area is the LEF's outline. Nothing is characterised again on the bank. Every signal net of every bit carries exactly the slice's extracted capacitance (the test bank-wiring), and the slices' Metal5 supply spines abut into one pair of bars, so each bit's drivers see the supply as the slice's own do. Before the slice had its spines, the abutted slices were joined only by their Metal1 rails, and a trial Liberty of the four-slice bank failed the arcs check with far bits up to 12% slower than the table.

The leakage is given for each state that the bank's sign-off vectors reach, 19 states for two bits, each with a `when` that names every input of both bits and, where a bit holds its latch, that bit's PGATE and NGATE, as the slice's own states do. char/bank.tcl walks the vectors through the slice's latch and output functions (read from its Liberty) and gives each state the sum of its bits' slice leakage. The sign-off's leakage check then draws three of these states and simulates one bank for each, where a single cell leakage made it put every rest state of the bank into one operating point (16 copies of the whole four-slice bank). Run alone on two cores (`taskset -c 0,1 ngspice -b leakage.sp`, on a copy of the deck from the models folder of a sign-off run), the bank's leakage deck took 2.95 s at typ_3p30V_25C and 2.88 s at slow_3p00V_25C, against the first try's time-out of 3 minutes. Without a configuration, char/bank.tcl takes the same walk for any N, which the test bank-walk ties to the configured vectors.

The sign-off's energy items of D[1] and OE[1] fail (73.36 fJ of rise plus fall for D[1] against the table's 3.173 fJ at typ_3p30V_25C). Its decks take the rising edge of these inputs from the first edge of bit 1's sequence, in which D[1], OE[1] and GATE[1] rise together, so the window holds the energy of three inputs: a variant of the plain deck below with those three edges together gave +0.4 fJ on the four-slice bank, against −63.3 fJ for D[1] alone. The report has no energy item of bit 0, whose first edges it does not show alone. Both are 'tool:' rows of signoff/pending. The stand-in is char/checks/hidden_bank.sp, a plain deck on the extracted bank that clears every bit but one, holds that bit's latch at OE low and raises and lowers D and then OE, each edge in a window of its own; char/checks/hidden_bank.tcl runs it for every bit and compares each edge's energy with the Liberty within 10%. The test hidden-bank-second runs it at both corners, and both bits agree with the table: at typ_3p30V_25C D −0.0632 pJ rising and 0.0668 pJ falling against the table's −0.0634 and 0.0665 pJ, OE −0.0301 and 0.0309 pJ against −0.0300 and 0.0306 pJ, and at slow_3p00V_25C D −0.0514 and 0.0542 pJ against −0.0515 and 0.0539 pJ, OE −0.0237 and 0.0241 pJ against −0.0237 and 0.0241 pJ (the test's runs in build/tests).

In `signoff run signoff/ebtaper.toml` on this 8-core machine, the bank has 16 logic items, 11 liberty items and 86 arcs items (the arcs items cover both bits' delays, slews and capacitances, the energy items above and three leakage states a corner). In this release's run it took 6 min 7 s in all, with an arcs check of 349 s; the times of CI runs are under Budget below.

## Far bit of a long bank

The far-bit bench, char/farbit.tcl, is a command bench of the sign-off (row bank_far_bit, at most 3%). At each corner it tiles a bank of 16 slices with the tiler above, writes its schematic and CDL, extracts it with `signoff extract` like every other cell (with resistance), and feeds VDD and VSS only at the very ends of the two Metal5 bars, which run from 0.48 to 1,280.48 um over the Metal4 bars that Via4 joins to them there. Bit 7, in the middle, is made transparent with OE high and its D alone is driven by a straight ramp of 0.06 ns (20 to 80%), while every other bit's inputs stay low, which clears them. PGATE[7] and NGATE[7] carry the stated loads (0.42 pF and 0.15 pF). The bench compares both outputs' delays and transitions on both D edges with the slice's Liberty at the same point and prints the largest deviation, farbit.deviation_pct. Beside it, unjudged, it prints the same with the bars fed at their left ends only (deviation_left_pct) and with them fed every 75.6 um from the left end, the TopMetal1 stripe pitch of the kit's grid in OpenROAD-flow-scripts (deviation_grid_pct).

The extracted netlist keeps a node for each port and reduces the rest of the network, so a net labelled at two places still gets one port node, and nodes near the bar ends are reduced away. The bench therefore tiles the bank twice, once with the bars' port labels at their left ends and once at their right ends (a label one grid step long, `tools/layout.tcl ebtaper_bank16 macro/tiler.tcl DIR 16 left`), and extracts both. Its decks take the left tile's netlist, with each supply's reduced network replaced by Magic's own network of the same extraction, in which every junction on the bars is a node. Magic puts a port's node on the bar beside its label and splits the bar segment there, so the bench adds the right tile's port and the pieces of that segment from the right tile's network, matching nodes by their places in Magic's resistance files, and takes out the segment that they split. Each feed lies within one grid step of its bar's end (`vdd_end_feeds_um` and `vss_end_feeds_um` in the bench's output), and the bench fails if one lies more than 1 um from it. Every node of the reduced netlist must be one of Magic's, and a split that does not match a segment fails too. Where Via4 joins a Metal5 and a Metal4 bar, Magic puts a node of each at the same place, and the segment that the port splits decides between them. The grid feeds take the junction nearest each stripe, at most 10.64 um from it.

The kit's Magic extraction deck gives the NWell no resistance, so the well under all 16 slices comes out as one conductor joined to every tap contact, and the bench gives each slice a well of its own, with that slice's pmos bulks, coupling and tap contacts, because a real NWell of kilo-ohms per square carries no supply current from slice to slice. The bench then solves each bar's resistance from end to end in ngspice, on the network that its decks feed, and fails unless it lies within 20% of the hand figure: the sheet resistance times the squares of the Metal5 bar, the Metal4 bar and the Metal1 rail in parallel, 20.17 ohms for 1,280 um at 0.088, 0.088 and 0.110 ohms per square. With the well left as Magic extracts it, the VDD bar measures 6.42 ohms, and the test farbit-bars-extracted requires the check to fail on such a netlist.

The deviation follows the bars' resistance between the bit and its feeds, and the rising transitions move most, because the output stage's current drops VDD along its bar. Fed by the bench, 3.0 um Metal5 bars alone missed the row at the typical corner, so a 2.2 um Metal4 bar now runs under each, as wide as the 60% of M4.k leaves room for (The slice, Layout). The figures come from `signoff sim signoff/ebtaper.toml farbit` on each layout:

| Bars | VDD / VSS end to end (ohms) | typ_3p30V_25C, both ends | slow_3p00V_25C, both ends | left ends only (typ, slow) | every 75.6 um (typ, slow) | Metal4, Metal5 of the bank |
|---|---|---|---|---|---|---|
| Metal5 3.0 um | 32.72 / 33.46 | 3.42% | 2.62% | 7.48%, 5.82% | 1.03%, 0.77% | 7%, 73% |
| Metal5 3.0 um over Metal4 2.2 um | 19.90 / 20.17 | 1.71% | 1.29% | 4.39%, 3.37% | 1.03%, 0.78% | 55%, 73% |

The largest deviation fed at both ends is NGATE's rise transition on both layouts, and so is that fed at the left ends with the Metal4 bars. Fed every 75.6 um the outputs run up to 1.03% faster than the tables. In `signoff run signoff/ebtaper.toml` the row gave 1.70% at typ_3p30V_25C and 1.30% at slow_3p00V_25C, and the bars measured 19.90 ohms (VDD) and 20.17 ohms (VSS) from end to end. The feeds lay 0 and 0.005 um from the bars' ends. The spec check, both corners of the three benches side by side with the other checks on 8 cores, took 86 s.

The bars hold the row with 1.3 points to spare at the typical corner. Metal5 stays under the 75% that the kit's window rule MFil.k allows in any 800 by 800 um, even on the bank alone, and Metal4 covers 54.91% of the bank, under the global 60% of M4.k. The kit's global maximum M5.k of 60% is a rule over the whole chip, of which a bank is a small part (Shuttle DRC).

The rule for a chip's grid comes from these simulated feeds. Connect each bar to the chip's supply at both ends and never more than 1,280 um apart: the middle of 16 slices fed at both ends, about 600 um from the nearer feed, meets the 3% with 1.3 points to spare at typ_3p30V_25C. Never feed a bank from one end only: the same bit 600 um from a single feed is 4.4% slow in its NGATE rise transition. The kit's grid, whose TopMetal1 stripes cross the bars every 75.6 um, brings the middle bit within 1.1%. The test block's TopMetal1 straps meet the bars every 24 um, far inside this rule. The test farbit-slice-second runs the bench's deck on the extracted slice, the netlist that the slice's Liberty was characterised on, and finds every figure within 1% of the Liberty, so the bench measures what the tables hold.

## Budget

Two runs of `.ci/run` on a fresh clone of commit 3d656dd with an empty HOME, on this 8-core machine, one on every core and one under `taskset -c 0,1`, both ended "462 passed, 0 failed" with SIGNOFF OPEN. Each phase's time is read from the modification times of the last file that the phase writes in the clone, and each sign-off check's from its own report line.

| Phase | 8 cores (s) | 2 cores (s) |
|---|---|---|
| `make` (of which characterisation, `make lib`) | 459 (446) | 975 (961) |
| `make shuttle-drc` | 78 | 81 |
| tcltest suite | 268 | 635 |
| `signoff run signoff/ebtaper.toml`, whole | 335 | 798 |
| arcs check | 320 | 775 |
| logic check | 36 | 170 |
| spec check (taper, power-up and far-bit benches) | 58 | 129 |
| abutment, pex, lvs, routed, drc, faults | 27, 2, 2, 8, 7, 15 | 47, 41, 34, 30, 24, 23 |
| `.ci/run`, whole | 1140 (19 min 0 s) | 2489 (41 min 29 s) |

Both are inside the plan's budgets of 25 minutes on 8 cores and 60 minutes on 2. After the far-bit repair, whose bench extracts two 16-slice tiles and runs three decks a corner on Magic's unreduced supply networks, `.ci/run` on a fresh clone of commit e9bed2f with an empty HOME, on all 8 cores, ended "504 passed, 0 failed" with SIGNOFF OPEN in 21 min 4 s: `make` 492 s, `make shuttle-drc` 66 s, the tcltest suite 331 s and the sign-off 375 s, of which arcs 352 s and spec 70 s. It was not rerun on 2 cores. The sign-off's checks run side by side, so their times add up to more than the whole run. The longest single tool runs of the 2-core run were the bank's arcs decks at slow_3p00V_25C, 444 s and 362 s (bit 0 and bit 1), and at typ_3p30V_25C, 223 s and 181 s; then the far-bit bench, 87 s (typ) and 75 s (slow). The bank's leakage run waited 144 s for a free core behind those two slow decks and then ran for about 4 s (the deck alone on two cores takes 3 s). The sign-off does not print its time-outs; a 1,478 s arcs deck of the four-slice bank finished without one, and the leakage run's is 10 minutes, so every run was inside half of its time-out.

Projected to four corners, with the characterisation and the sign-off's model checks (logic, arcs) and the spec benches doubled and the fan-out study in the tests unchanged, the 2-core run would take about 2,489 + 961 + 170 + 775 + 129 ≈ 4,520 s (75 minutes) and the 8-core run about 1,140 + 446 + 36 + 320 + 58 ≈ 2,000 s (33 minutes). This is an upper estimate, since the checks overlap, but neither fits its budget, so the hot corners need the characterisation or the bank's arcs to become cheaper before they join.

With ebtaper_nand3_1, ebtaper_a21oi_1 and ebtaper_buf_1 in the library, and the fan-out study's drift test run over the cells that size the slice (the characterisation notes, CI and the study), `.ci/run` on fresh clones of commit d967582 with an empty HOME ended "605 passed, 0 failed" with SIGNOFF OPEN, once on all 8 cores and then once under `taskset -c 0,1`, each alone on the machine. Phase times are read as above.

| Phase | 8 cores (s) | 2 cores (s) |
|---|---|---|
| `make` (of which characterisation, `make lib`) | 585 (532) | 1462 (1399) |
| `make shuttle-drc` | 76 | 85 |
| tcltest suite | 304 | 662 |
| `signoff run signoff/ebtaper.toml`, whole | 445 | 987 |
| arcs check | 428 | 955 |
| logic check | 50 | 281 |
| spec check | 85 | 223 |
| `.ci/run`, whole | 1416 (23 min 36 s) | 3199 (53 min 19 s) |

Both are inside the plan's 25 minutes on 8 cores and 60 on 2. Before the drift test was narrowed, the 2-core run of commit 4c2e4df took 4,385 s (73 min 5 s), 30 min of it in the tcltest suite, part of the run while other jobs shared the machine. The characterisation alone took 23 min 19 s on 2 cores in the run above, against 16 min in the run of commit 3d656dd; its budget in the plan is 15 minutes for the row cells on 2 cores and 10 minutes a corner for the slice on one core, and the two were not timed apart here.

## Scaling

`tclsh macro/scaling.tcl` tiles banks of 4, 16 and 64 slices into build/scaling, writes their schematics and CDL, and runs the sign-off's drc and lvs on each bank alone, timing every step once. On this 8-core machine it gave:

| Slices | Size (um) | Tiler (s) | DRC (s) | LVS (s) |
|---|---|---|---|---|
| 4 | 320.96 × 8.16 | 0.2 | 2.9 | 0.6 |
| 16 | 1280.96 × 8.16 | 0.4 | 3.6 | 1.6 |
| 64 | 5120.96 × 8.16 | 1.7 | 8.4 | 13.8 |

The times include the start of Magic and of the sign-off. The tiler and DRC grow about linearly with N over this range; LVS, which extracts the flattened bank with Magic and matches it with netgen, grows faster, 8.6 times from 16 to 64 slices.
