# The bank

ebtaper_bank4 is the block that a shuttle team places beside its pad ring: four slices side by side at the pad pitch of the kit's sg13g2_io ring, between two end caps, so that slice k lies under pad k and drives that pad's output driver. Every input and output of slice k is bit k of a bus of the bank, and the slices share VDD and VSS.

| Port | Direction | Function |
|---|---|---|
| D[k] | input | data for pad k |
| OE[k] | input | output enable of pad k, stored by slice k's latch |
| GATE[k] | input | latch enable of slice k, transparent while high |
| RESET_B[k] | input | clears slice k's latch while low, so its driver is off |
| PGATE[k] | output | gate of pad k's PMOS driver, low turns it on |
| NGATE[k] | output | gate of pad k's NMOS driver, high turns it on |
| VDD, VSS | supply | 3.3 V and ground, on every slice's Metal4 straps and on two Metal5 bars over the whole bank |

Bit 0 is the leftmost slice, next to the left end cap, and bit k lies k pitches (80.00 um) to its right, so bit k lines up with the k-th pad of a ring whose first pad sits over bit 0. A team whose pads are numbered the other way round connects bit N−1−k to pad k. The function of every bit is the slice's (The slice, Function): D, OE, GATE and RESET_B of bit k act on PGATE[k] and NGATE[k] alone.

## Layout

The bank is 2 × 0.48 um of end cap plus N × 80.00 um of slices wide and 8.16 um high, the slice's height: 320.96 by 8.16 um for ebtaper_bank4. The slices abut edge to edge, and their edge strips carry the rails, NWell, ThickGateOx and the pSD hint to each edge, so that neighbours and the end caps meet without a gap. The end caps sit on the slices' row, the right one mirrored. The inputs are 0.68 um Metal2 pins on the top edge, the side that faces the core, and the outputs are Metal2 pins on the bottom edge, facing the pads. VDD and VSS are the slices' 0.72 um Metal4 straps over the full height, four of each per slice, and two 2.2 um Metal5 bars, VSS 0.3 um above the bottom edge and VDD 0.3 um below the top, into which the slices' spines abut (The slice, Layout); a block's power grid reaches them on Metal4, Metal5 or above. The LEF (CLASS BLOCK) shows these pins and one obstruction per layer.

## Building a bank of N slices

macro/tiler.tcl runs in Magic through tools/layout.tcl, with the bank's name and the number of slices on the command line:

    tclsh tools/layout.tcl ebtaper_bank16 macro/tiler.tcl build 16

It reads the slice and the end cap from build/gds, after `gds readonly true`, so that their mask hints survive, and takes the pad pitch from the kit's io LEF. It writes build/gds/NAME.gds and build/lef/NAME.lef. macro/schematic.tcl writes the matching xschem schematic, from which tools/cdl.tcl derives the CDL for LVS:

    tclsh macro/schematic.tcl ebtaper_bank16 16 build/sch/ebtaper_bank16.sch
    tclsh tools/cdl.tcl ebtaper_bank16 build/sch/ebtaper_bank16.sch build/cdl/ebtaper_bank16.cdl

and char/verilog.tcl the Verilog model from the slice's typical Liberty:

    tclsh char/verilog.tcl build/lib/ebtaper_slice_typ_3p30V_25C.lib build/verilog ebtaper_bank16 16

`make` builds ebtaper_bank4 this way.

## Verilog

The model has one latch and one pair of output gates per bit, the slice's path delays between equal bits of the buses, and the slice's timing checks on every bit. Icarus Verilog applies the path delays and ignores the timing checks.

## Probing the bank in ngspice

The bank's subcircuit keeps the bus names of its ports, D[0] to NGATE[3]. In a .control block ngspice reads `v(d[0])` as element 0 of a vector d and stops with "vector d is not available", so a bus bit must be quoted: `print v("d[0]")` and `plot v("pgate[3]")` work. The sign-off's own decks name the nodes of bit k d_k_, pgate_k_ and so on, and its logic check of the bank passes at both corners. The port-name test (tests/portnames.test) prints every bus bit of every CDL in the quoted form, so a bank of any size is covered.

## Sign-off and views

The sign-off lists ebtaper_bank4 as a block with `parasitics = "rc"`, like the slice. Its DRC, LVS, LEF and logic pass at both corners. The logic check walks each bit in turn through the slice's clear, transparent, held and disabled phases (`vectors` in signoff/ebtaper.toml) while the other bits stay cleared, because sampling every input vector of the 16-input bank took 242 s of the run, against 34 s for the whole logic check with the vectors. The planted fault slice_shifted moves the second slice one grid step (5 nm) off its pitch and must fail drc:ebtaper_bank4.

The bank's Liberty at both corners (lib/ebtaper_bank4_typ_3p30V_25C.lib and lib/ebtaper_bank4_slow_3p00V_25C.lib) is written by char/bank.tcl from the slice's Liberty of the same corner: every pin becomes a bus of N bits whose body is the slice's pin group, so each bit has the slice's arcs, OE setup and hold to GATE falling, RESET_B recovery and removal, both pulse widths, capacitance and energies, and the latch becomes a latch_bank of N bits. The cell's leakage is N times the slice's; the slice's leakage per state is left out, because a state of the bank is a state of each of its slices. The area is the LEF's outline. Nothing is characterised again on the bank, because nothing of the abutment changes a figure. Every signal net of every bit carries exactly the slice's extracted capacitance (the test bank-wiring), and the slices' Metal5 supply spines abut into one pair of bars, so each bit's drivers see the supply as the slice's own do. Before the slice had its spines, the abutted slices were joined only by their Metal1 rails, the extracted bank was fed at one node of each supply, and a trial Liberty written this way failed the sign-off's arcs check: PGATE's falling transition came out up to 12% slower in the far bits than in the table (102 ps against 92 ps at 0.06 ns and 0.14 pF for bit 0 at tt), while the same run with every supply node of the bank joined gave 85.6 ps on every bit. With the spines, `signoff run signoff/ebtaper.toml` passes liberty for the bank and every delay, slew, capacitance and leakage item of its arcs check at both corners, read bit by bit; for example PGATE[0]'s falling transition from D[0] at 0.06 ns and 0.14 pF is 88.22 ps in the table and 89.3 ps in ngspice on the extracted bank at typ_3p30V_25C. The constraints are not simulated again on the bank, because it has `vectors`; they are the slice's, which the sign-off simulates on the slice.

The sign-off's energy items of D[k] and OE[k] fail for bits 1 to 3 (73.44 fJ of rise plus fall for D[1] against the table's 3.172 fJ at typ_3p30V_25C). Its decks take the rising edge of these inputs from the first edge of bit k's sequence, in which D[k], OE[k] and GATE[k] rise together, so the window holds the energy of three inputs: a variant of the plain deck below with those three edges together gives +0.4 fJ, against −63.3 fJ for D[1] alone. Both are 'tool:' rows of signoff/pending. The stand-in is char/checks/hidden_bank.sp, a plain deck on the extracted bank that clears every bit but one, holds that bit's latch at OE low and raises and lowers D and then OE, each edge in a window of its own; char/checks/hidden_bank.tcl runs it for every bit and compares each edge's energy with the Liberty within 10%. The test hidden-bank-second runs it at both corners, and every bit agrees with the table: at typ_3p30V_25C D −0.0633 pJ rising and 0.0668 pJ falling against the table's −0.0634 and 0.0665 pJ, OE −0.0302 and 0.0309 pJ against −0.0300 and 0.0306 pJ, on every bit (`tclsh char/checks/hidden_bank.tcl lib/ebtaper_bank4_typ_3p30V_25C.lib build/hb`), and at slow_3p00V_25C within 0.6% likewise.

Counts and times of the bank's items in `signoff run signoff/ebtaper.toml` on this 8-core machine: logic, 32 items of the bank on its vectors, within a logic check of 42 s; liberty, 11 items; arcs, 164 items. The whole arcs check took 1242 to 1891 s over the six full runs with the bank's Liberty (three by hand, three in CI), against about 40 s without the bank. That is over the 5 minutes that the plan allowed for the bank, and it stays in this configuration (design review R14): the sign-off runs every bit's arcs on the netlist of the whole bank, each of its transients from time zero. The last two CI runs on a clean clone with an empty HOME took 27 min 4 s and 38 min 58 s in all (.ci/run on this machine, at the commits that added the test block with the bank and after it), of which `make check` 1624 s and 2338 s and the arcs check 1242 s and 1891 s; the spread is the arcs check's alone, on the same sources.

## Scaling

`tclsh macro/scaling.tcl` tiles banks of 4, 16 and 64 slices into build/scaling, writes their schematics and CDL, and runs the sign-off's drc and lvs on each bank alone, timing every step once. On this 8-core machine it gave:

| Slices | Size (um) | Tiler (s) | DRC (s) | LVS (s) |
|---|---|---|---|---|
| 4 | 320.96 × 8.16 | 0.2 | 2.9 | 0.6 |
| 16 | 1280.96 × 8.16 | 0.4 | 3.6 | 1.6 |
| 64 | 5120.96 × 8.16 | 1.7 | 8.4 | 13.8 |

The times include the start of Magic and of the sign-off. The tiler and DRC grow about linearly with N over this range; LVS, which extracts the flattened bank with Magic and matches it with netgen, grows faster, 8.6 times from 16 to 64 slices.
