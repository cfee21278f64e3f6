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
| VDD, VSS | supply | 3.3 V and ground, on every slice's Metal4 straps |

Bit 0 is the leftmost slice, next to the left end cap, and bit k lies k pitches (80.00 um) to its right, so bit k lines up with the k-th pad of a ring whose first pad sits over bit 0. A team whose pads are numbered the other way round connects bit N−1−k to pad k. The function of every bit is the slice's (The slice, Function): D, OE, GATE and RESET_B of bit k act on PGATE[k] and NGATE[k] alone.

## Layout

The bank is 2 × 0.48 um of end cap plus N × 80.00 um of slices wide and 8.16 um high, the slice's height: 320.96 by 8.16 um for ebtaper_bank4. The slices abut edge to edge, and their edge strips carry the rails, NWell, ThickGateOx and the pSD hint to each edge, so that neighbours and the end caps meet without a gap. The end caps sit on the slices' row, the right one mirrored. The inputs are 0.68 um Metal2 pins on the top edge, the side that faces the core, and the outputs are Metal2 pins on the bottom edge, facing the pads. VDD and VSS are the slices' 0.72 um Metal4 straps over the full height, four of each per slice; a block's power grid reaches them on Metal4 or above. The LEF (CLASS BLOCK) shows these pins and one obstruction per layer.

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

The bank has no Liberty yet. Every signal net of every bit carries exactly the slice's extracted capacitance (the test bank-wiring), but the supply does not: the abutted slices share their Metal1 rails, and the extracted bank is fed from one VDD and one VSS port node, so the slices farther from it see the rails' resistance. A trial bank Liberty written from the slice's, bit by bit (not kept), failed the sign-off's arcs check: PGATE's falling transition came out up to 12% slower in the bank than in the table (102 ps against 92 ps at 0.06 ns and 0.14 pF for bit 0 at tt), and the same ngspice run with every supply node of the extracted bank joined gave 85.6 ps on every bit, as for the slice with its own supply nodes joined. So the bank's output arcs depend on where it is fed, and its Liberty needs either a supply spine that ties the slices' straps together or arcs characterised on the bank's own netlist. A prototype of the first (not kept) gave the slice two 3.0 um Metal5 spines, VSS along the bottom and VDD along the top, joined to every strap of their net through Via4 and abutting into one pair of bars in the bank. PGATE's falling transition then came out 88.1 ps in the slice and 88.2 to 88.6 ps in the four bits, and the trial Liberty passed every delay and slew item of the arcs check at both corners. It still failed on the hidden energy of D and OE in bits 1 to 3, where the sign-off's run found 73 fJ for a rise and fall of D against the table's 3.2 fJ while bit 0 agreed; that difference is not understood yet.

## Scaling

`tclsh macro/scaling.tcl` tiles banks of 4, 16 and 64 slices into build/scaling, writes their schematics and CDL, and runs the sign-off's drc and lvs on each bank alone, timing every step once. On this 8-core machine it gave:

| Slices | Size (um) | Tiler (s) | DRC (s) | LVS (s) |
|---|---|---|---|---|
| 4 | 320.96 × 8.16 | 0.2 | 4.5 | 0.8 |
| 16 | 1280.96 × 8.16 | 0.5 | 5.3 | 2.1 |
| 64 | 5120.96 × 8.16 | 2.1 | 11.3 | 15.5 |

The times include the start of Magic and of the sign-off. The tiler and DRC grow about linearly with N over this range; LVS, which extracts the flattened bank with Magic and matches it with netgen, grows faster, 7.4 times from 16 to 64 slices.
