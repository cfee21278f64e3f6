# The slice

ebtaper_slice is the control for one output pad. It stores the pad's output enable in a latch with a clear, gates the pad data with it, and drives the gates of an external output driver through two taper chains. The slice's schematic is generated from the measured figures of our cells (slice/sizing.tcl), and its layout is one row of our cells at exactly the pad pitch of the kit's sg13g2_io ring, drawn by slice/ebtaper_slice.tcl from the same sizes.

| Port | Direction | Function |
|---|---|---|
| D | input | data for the pad |
| OE | input | output enable, stored by the latch |
| GATE | input | latch enable, transparent while high |
| RESET_B | input | clears the latch while low, so the driver is off |
| PGATE | output | gate of the external PMOS driver, low turns it on; load 0.42 pF |
| NGATE | output | gate of the external NMOS driver, high turns it on; load 0.15 pF |
| VDD, VSS | supply | 3.3 V and ground |

The latch enable is called GATE, the kit's name for it, and not LE, because ngspice's control language reads `le` as its less-or-equal operator. A `print v(le)` or `plot v(le)` in a .control block stops with a syntax error, in the sign-off's logic deck and in a user's testbench alike. The test portnames-cells in tests/portnames.test prints every port of every cell as `v(NAME)` in one ngspice run, so no later cell brings such a name back.

## Function

The latch ebtaper_dlhrq_1 takes OE on D and the slice's GATE on its own GATE, and its output is EN. An ebtaper_inv_1 makes EN_N. The PGATE chain starts with a NAND2 of D and EN, the NGATE chain with a NOR2 of D and EN_N, and each goes on through an even number of inverters, so

| EN | D | PGATE | NGATE | Driver |
|---|---|---|---|---|
| 0 | either | 1 | 0 | both off, pad released |
| 1 | 1 | 0 | 0 | PMOS on, pad driven high |
| 1 | 0 | 1 | 1 | NMOS on, pad driven low |

While RESET_B is low the latch is cleared and EN is low, whatever GATE and OE do, so the chip holds RESET_B low while VDD ramps and the pad stays released. Once RESET_B is high, EN follows OE while GATE is high and holds while GATE is low. The test slice-function in tests/slice.test runs the schematic netlist through a clear, a transparent phase with D high and low, a held phase after OE has fallen, and a disabled phase, and checks both outputs at the end of each.

The loads stand for the gates of the driver devices in the kit's 30 mA pad (sg13g2_IOPadOut30mA): 0.42 pF for the PMOS and 0.15 pF for the NMOS, as the specification states them. The fan-out study measures them again on the kit's devices (doc/characterisation.md).

## Sizing

Each chain is sized by logical effort from the fan-out study's figures at the typical corner (char/results/effort.tcl). Loads and sizes are counted in input capacitances of ebtaper_inv_1, which is 5.01 fF at tt, so PGATE's 0.42 pF is 83.8 and NGATE's 0.15 pF is 29.9. The first stage is the X1 gate itself, so the path's electrical effort is the load over that gate's input capacitance, which the study measures per input.

For each input of the gate, slice/sizing.tcl works out the path effort F = g·H and the best delay D(N) = N·F^(1/N) + P for every stage count N that keeps the sense right, which means the gate plus an even number of inverters (N = 1, 3, 5 and on). P is the gate's p plus p_inv for every inverter. The least D(N) over both inputs wins; equal delays go to the fewer stages. The sizes are then worked back from the load at the stage effort f = F^(1/N), with inverters of g = 1.

| Chain | Gate, input on D | F | N | f | D(N) | D(N + 2) | Ideal inverter sizes |
|---|---|---|---|---|---|---|---|
| PGATE | NAND2, A | 84.57 | 3 | 4.389 | 15.58τ | 16.00τ | 4.351, 19.10 |
| NGATE | NOR2, B | 32.11 | 3 | 3.178 | 12.09τ | 14.01τ | 2.964, 9.42 |

D goes to the input with the smaller parasitic delay: A of the NAND2, whose nmos is next to the output, and B of the NOR2, whose pmos is next to the output. The other input takes EN or EN_N, which only moves when the latch does. With this load a five-stage PGATE chain would be 2.7% slower; the two cross near 0.51 pF.

### Rounding

Each ideal inverter size is rounded to the drive we have that is nearest in ratio: X1, X2, X4, X8, or a count of X8 instances in parallel for anything larger. The boundaries are therefore the geometric means √2, √8, √32, √128 (between one and two X8) and √384 (between two and three), and a size that lies exactly on one goes up. A stage of several X8 is drawn as that many instances with shared input and output, never as one instance with m=. The PGATE chain's 19.10 rounds to two X8 (√384 = 19.60), and its 4.351 to X4; the NGATE chain's 2.964 rounds to X4 (√8 = 2.83) and 9.42 to X8.

| Chain | Stages as built |
|---|---|
| PGATE | ebtaper_nand2_1, ebtaper_inv_4, 2 × ebtaper_inv_8 |
| NGATE | ebtaper_nor2_1, ebtaper_inv_4, ebtaper_inv_8 |

The prediction for a chain as built uses each stage's own figures: the gate's g, p and input capacitance on the driven input, and for each inverter stage its drive's input capacitance, g and p (the X2, X4 and X8 rows of the study), with n parallel X8 counted as n times the X8's input capacitance and the X8's g and p. Each stage's delay is g·(C_out / C_in) + p.

slice/sizing.tcl writes slice/sizes.tcl, a Tcl dict of both chains, and slice/ebtaper_slice.sch, the xschem schematic built from our cells' symbols. Both say in their first line that they are generated. The test sizing-committed runs the sizing on the committed study and fails if either file differs from the committed one, and effort-drift-sizes sizes the chains again from a fresh study. `make sizes` renews both after the study.

## Worked prediction of the PGATE delay

From char/results/effort.tcl at tt (τ = 30.42 ps, X1 input 5.01 fF):

| Stage | g | p | C_in (X1) | C_out (X1) | g·h + p |
|---|---|---|---|---|---|
| ebtaper_nand2_1, input A | 1.152 | 0.9724 | 1.142 | 3.724 (X4) | 1.152 × 3.261 + 0.972 = 4.729 |
| ebtaper_inv_4 | 0.9342 | 0.5463 | 3.724 | 14.80 (2 × X8) | 0.9342 × 3.974 + 0.546 = 4.259 |
| 2 × ebtaper_inv_8 | 0.9273 | 0.5439 | 14.80 | 83.83 (0.42 pF) | 0.9273 × 5.664 + 0.544 = 5.796 |

The sum is 14.78τ, or 449.7 ps, which is what slice/sizing.tcl prints and the test sizing-predict-hand recomputes. The taper bench on the schematic at tt measured 0.4363 ns for PGATE rising and 0.4607 ns falling, a mean of 448.5 ps, 0.27% from the prediction. Half or twice the prediction, or the stages taken in the wrong order, would be far outside that.

## Layout

The slice is 80.00 um wide, the width of every sg13g2_IOPad* macro in the kit's io LEF, and 8.16 um tall, which is one row of 7.56 um with half a rail below it and the NWell's 0.36 um above the VDD rail, so every shape lies inside the outline. The area is 652.8 um². The row starts 0.24 um above the bottom edge, so the VSS rail runs along the bottom edge and the VDD rail 0.12 um below the top. Inside a 0.16 um strip at each side, the 166 sites of the row hold our row cells, placed from their GDS, so the oxide and pSD hints of every cell survive (Magic's .mag files of the cells carry only the hints' names). The strips carry the rails, NWell, ThickGateOx and the pSD of the NWell half out to the edge, like a fill cell, so two slices, or a slice and an end cap, meet without a gap.

| x (um) | Cells | Note |
|---|---|---|
| 0.00 to 0.16 | edge strip | rails, NWell, oxide, pSD |
| 0.16 to 11.68 | 12 × ebtaper_fill_2 | |
| 11.68 to 13.60 | ebtaper_tap | VSS and VDD straps |
| 13.60 to 28.96 | 2 × ebtaper_inv_8 (xp3_2, xp3_1), mirrored | PGATE output stage, PGATE pin at 24.86 to 25.54 |
| 28.96 to 33.28 | ebtaper_inv_4 (xp2), mirrored | |
| 33.28 to 36.16 | ebtaper_nand2_1 (xp1), mirrored | D pin above its A input |
| 36.16 to 38.08 | ebtaper_tap | VSS and VDD straps |
| 38.08 to 47.20 | ebtaper_dlhrq_1 (xlatch) | GATE, RESET_B and OE pins above its inputs |
| 47.20 to 49.12 | ebtaper_inv_1 (xen_n) | |
| 49.12 to 51.04 | ebtaper_tap | VSS and VDD straps |
| 51.04 to 53.92 | ebtaper_nor2_1 (xn1) | |
| 53.92 to 58.24 | ebtaper_inv_4 (xn2) | |
| 58.24 to 65.92 | ebtaper_inv_8 (xn3) | NGATE output stage, NGATE pin at 61.67 to 62.35 |
| 65.92 to 67.84 | ebtaper_tap | VSS and VDD straps |
| 67.84 to 79.84 | 12 × ebtaper_fill_2, ebtaper_fill_1 | |
| 79.84 to 80.00 | edge strip | |

The PGATE chain is mirrored, so that it runs from the NAND2 at the middle towards its output stage at the left, and each inverter's input faces the stage that drives it. The NGATE chain runs the other way. A tap sits at both ends of the cells and between the three groups, so that no chain is split by a tap. A run between two taps may be up to 38.76 um, twice the LU.a distance of 20 um less the 0.62 um by which a tap's NWell tie sits inside the tap, so every pmos diffusion is within 20 um of a tie. The 117 sites of cells and taps are centred, with fill out to both edges.

| Layer | Carries |
|---|---|
| Metal1 | the cells' own wiring and pins, and the rails |
| Metal2 | a drop from each pin to its net's Metal3 track; the input pins at the top edge; PGATE and NGATE from the output stages to the bottom edge |
| Metal3 | one horizontal track per net over the cells (D, EN, EN_N, p1, p2, n1, n2), and a bar that joins the two PGATE stages |
| Metal4 | the VDD and VSS straps, and a VSS and a VDD spine from edge to edge under the Metal5 ones |
| Metal5 | a VSS and a VDD spine from edge to edge that join the straps, supply pins |

The inputs D, OE, GATE and RESET_B leave at the top edge, the side that faces the core, as 0.68 um squares of Metal2, each above the cell input it drives. PGATE and NGATE leave at the bottom edge, the side that faces the pad and its driver, as 0.68 um wide Metal2 drops from the middle of an output stage. Every such pin holds a whole 0.48 um Metal2 track wherever the slice sits on the routing grid. The Metal3 tracks lie on the 0.42 um pitch from the row's origin, taken nearest the input row first, longest net first. The output stage's bar blocks the tracks near it, and no track comes within a wide-metal space of the pins at either edge. Each tap carries a 0.72 um VSS strap and a 0.72 um VDD strap of Metal4, joined to its rail by a stack of two cuts each of Via1, Via2 and Via3. The VSS strap runs from the bottom edge across the VSS spines and the VDD strap from the VDD spines to the top edge, so that neither crosses the other net's Metal4 spine. Two spines of Metal5, 3.0 um wide, run from edge to edge, VSS 0.3 um above the bottom edge and VDD 0.3 um below the top. Under each lies a Metal4 spine, 2.2 um wide, along the same outer edge. An array of Via4 joins the two spines of a net wherever they cross one of its straps and at both edges of the slice, so the spines of a bank are joined at its very ends too. Their widths are set by the middle bit of a 16-slice bank fed at the ends of its bars (The bank, Far bit of a long bank). Metal5 covers 73.5% of the slice's area, over the kit's global maximum M5.k of 60%, which is for a whole chip to meet, and under the 75% that its window rule MFil.k allows in any 800 by 800 um (Shuttle DRC). The Metal4 spines are narrower so that Metal4 stays under the 60% of M4.k. Only the Metal5 spines are pins. Both supplies cross the slice on Metal4, so a grid can only reach it on Metal5 or above, and Magic's LEF writer would cut a Metal4 pin short where straps and vias touch it. Without the spines the straps were joined only by the Metal1 rails: the extracted slice is fed at one node of each supply, so its outputs depended on how far the drivers sat from that strap, and in a bank the slices far from the bank's supply nodes switched up to 12% slower than the near one. With the spines, abutted slices' spines join into one pair of bars over the whole bank, and every delay and slew item of the bank ebtaper_bank2 in the sign-off's arcs check, read bit by bit against the slice's tables, passes at both corners (The bank, Sign-off and views). The LEF (Magic's `lef write -hide`, CLASS BLOCK) shows these pins and one obstruction a layer, so a router reaches the slice at its pins alone.

Because the layout script reads slice/sizes.tcl through the same procedure that writes the schematic (sizing::instances), a new sizing changes the layout without an edit. The test build-slice-sizes builds the slice from a sizes file with three X8 in the PGATE output stage and finds the extra instance.

### Output wires

The PGATE and NGATE wires carry the charge of their loads on every edge, 1.386 pC for PGATE (0.42 pF at 3.3 V) and 0.495 pC for NGATE. The taper bench measures the peak current into each load through a 0 V source: on the extracted slice at tt, 4.79 mA rising and 4.55 mA falling into PGATE, and 2.49 and 2.36 mA into NGATE. The wires are sized by the average current rule of the kit's process specification (its section on maximum current densities, 11 years at 105 C), which allows 2 mA per um of Metal2 or Metal3 wider than 0.3 um and 0.4 mA per Via1 or Via2. We assume the pad toggles at up to 500 MHz, a period of four D to PGATE delays at tt. Then each direction averages 0.69 mA in PGATE and 0.25 mA in NGATE.

| Part | Size | Allowed (mA) | At 500 MHz (mA) |
|---|---|---|---|
| PGATE drop, Metal2 | 0.68 um | 1.36 | 0.69 |
| PGATE bar between the stages, Metal3 | 0.68 um | 1.36 | 0.35 |
| Via1 on each X8 trunk | 6 cuts | 2.4 | 0.35 |
| Via2 on each X8 trunk | 4 cuts | 1.6 | 0.35 |
| NGATE drop, Metal2 | 0.68 um | 1.36 | 0.25 |
| Via1 on the NGATE X8 trunk | 6 cuts | 2.4 | 0.25 |

The narrowest part, the PGATE drop, would reach its limit at about 980 MHz. Each X8's own trunk of Metal1 is good for 1.30 mA (doc/cells.md), and carries half of PGATE's charge.

### Wiring on the chain nodes

The slice is extracted with resistance and capacitance (`parasitics = "rc"`), 324 capacitors and 332 resistors, 79.95 fF in all, which is signoff's figure ebtaper_slice.wiring_fF. `tclsh char/wiring.tcl build/extracted/ebtaper_slice.spice build/cdl/ebtaper_slice.cdl build/extracted D EN EN_N p1 p2 PGATE n1 n2 NGATE` sums the capacitors on each net over its pieces and sets beside it what the cells' own extracted netlists put on the same pins, so the difference is the slice's own wiring:

| Net | In the slice (fF) | The cells' own (fF) | The slice's wiring (fF) |
|---|---|---|---|
| p1 | 5.69 | 4.95 | 0.74 |
| p2 | 17.31 | 16.14 | 1.17 |
| PGATE | 10.08 | 8.70 | 1.38 |
| n1 | 5.44 | 4.86 | 0.57 |
| n2 | 9.65 | 9.18 | 0.46 |
| NGATE | 4.95 | 4.35 | 0.60 |
| D | 8.03 | 2.33 | 5.70 |
| EN | 6.86 | 3.18 | 3.68 |
| EN_N | 3.31 | 2.07 | 1.24 |

On the chain nodes the slice adds 0.5 to 1.4 fF, against an input load of 18.6 fF (X4) to 74 fF (two X8) on those nodes. D and EN run the width of the latch and add more, but D's wiring lies ahead of the measured delay, and EN moves only with the latch.

## Liberty and Verilog

The slice has a Liberty of its own at each corner (lib/ebtaper_slice_typ_3p30V_25C.lib and lib/ebtaper_slice_slow_3p00V_25C.lib), characterised by char/slice.tcl on the extracted RC netlist, and a Verilog model with path delays and timing checks from the typical Liberty (verilog/ebtaper_slice.v). Both are written by `make` and described in Characterisation, The slice. A block that uses the slice reads its library beside the row cells' one.

## Benches

char/taper.tcl runs under signoff as a command bench, once per corner. An ebtaper_inv_1 driven by a 100 ps ramp drives D while GATE, OE and RESET_B are held high, and PGATE and NGATE carry their loads. D falls at 3 ns and rises at 8 ns. The bench prints each output's delay as the slower of its two edges at 50%, and its error as the distance of the mean of both edges from the logical-effort prediction for the chain as built at the same corner, because τ, g and p were fitted to the mean of rise and fall. The prediction is computed from the committed study and slice/sizes.tcl by the same procedure as the sizing. Each load hangs from its output through a 0 V source, whose largest and smallest current the bench prints as the peak current on the rising and the falling edge. The test taper-current-slope takes the load times the steepest slope of its node in the same run as a second measure, and finds all four within 2%.

The overlap is the time during which PGATE is below vdd − 0.7 V, so the PMOS conducts, while NGATE is above 0.7 V, so the NMOS conducts. The bench integrates that condition over a window around each D edge, with a time step of at most 2 ps, and prints the larger of the two as taper.overlap_ps. The test taper-overlap-crossings takes the same run's threshold crossings as a second measure and finds both edges within 3 ps of the integral.

On a falling D edge both outputs rise. The NMOS turns on as soon as NGATE passes 0.7 V, early in its rise, while the PMOS only turns off when PGATE passes 2.6 V, late in its rise, and the PGATE chain drives almost three times the load. So both devices conduct for about 220 ps at tt, and the kit's pad driver would see a crowbar current for that long. On a rising D edge the order is reversed, but the PMOS now turns on early in PGATE's fall while NGATE has to fall all the way to 0.7 V, and they overlap for about 50 ps. The specification keeps plain chains in this slice, so that each can be held to logical effort, and reports the overlap in a stretch row that gates nothing. The variant with non-overlap feedback, ebtaper_slice_nov, is not designed yet.

char/powerup.sp is a plain deck for signoff. It ramps VDD from 0 to the corner's supply in 10 us with RESET_B, GATE and OE low, with one slice whose D is low and one whose D follows VDD, and prints the larger of NGATE and vdd − PGATE over both at the end of the ramp. The test powerup-enabled runs the same deck with the latch enabled and checks that it then reports the full drive.

## Figures

The figures after extraction come from `signoff run signoff/ebtaper.toml`, on the netlist that `signoff extract` writes for the slice with its spines (3.0 um of Metal5 over 2.2 um of Metal4) and with resistance; `signoff sim signoff/ebtaper.toml taper` and `signoff sim signoff/ebtaper.toml powerup` print the same. The schematic figures come from the same commands with `--schematic`. The prediction is that of the chain as built, from the study's τ, g and p of each corner.

| Figure | Limit | typ_3p30V_25C schematic | typ_3p30V_25C extracted | slow_3p00V_25C schematic | slow_3p00V_25C extracted |
|---|---|---|---|---|---|
| PGATE rise / fall (ns) | | 0.4363 / 0.4607 | 0.4663 / 0.4840 | 0.5467 / 0.5657 | 0.5868 / 0.6003 |
| PGATE predicted (ns) | | 0.4497 | 0.4497 | 0.5651 | 0.5651 |
| taper.pgate_delay_ns | at most 1.0 | 0.4607 | 0.4840 | 0.5657 | 0.6003 |
| taper.pgate_error_pct | at most 15 | 0.27 | 5.66 | 1.58 | 5.03 |
| NGATE rise / fall (ns) | | 0.3673 / 0.3669 | 0.3882 / 0.3902 | 0.4671 / 0.4495 | 0.4970 / 0.4845 |
| NGATE predicted (ns) | | 0.3593 | 0.3593 | 0.4557 | 0.4557 |
| taper.ngate_delay_ns | at most 1.0 | 0.3673 | 0.3902 | 0.4671 | 0.4970 |
| taper.ngate_error_pct | at most 15 | 2.17 | 8.34 | 0.58 | 7.70 |
| PGATE peak current rise / fall (mA) | | 5.328 / 5.020 | 5.100 / 4.792 | 3.739 / 3.735 | 3.593 / 3.567 |
| NGATE peak current rise / fall (mA) | | 2.705 / 2.547 | 2.593 / 2.439 | 1.884 / 1.896 | 1.812 / 1.819 |
| overlap on D falling / rising (ps) | | 218.2 / 51.8 | 231.8 / 57.8 | 257.5 / 45.8 | 274.0 / 51.8 |
| taper.overlap_ps | 0, stretch | 218.2 | 231.8 | 257.5 | 274.0 |
| powerup.driver_on_v (V) | at most 0.3 | 2.44e-05 | 2.57e-05 | 3.13e-05 | 3.25e-05 |

The limits are the specification's. Every binding row holds after extraction at both corners, and the stretch row break_before_make does not. After extraction the chains are 5.0 to 8.3% slower than their prediction, against 0.3 to 2% on the schematic. The slice with its earlier 2.2 um spines, extracted with capacitance only (parasitics = "c" in a copy of the configuration, `signoff sim` at both corners) gives errors of 3.75% (PGATE) and 6.57% (NGATE) at tt and 3.41% and 6.18% at ss, while τ, g and p were fitted on the cells extracted with capacitance only, so the resistance adds 1.3 to 1.6 points and the rest is the slice's own wiring of the table above. Before the slice had its Metal5 spines (Layout), its drivers reached the supply strap nearest them through the Metal1 rails alone, and the extracted errors were 7.13% and 8.57% at tt. The overlap grows by 14 ps at tt and 17 ps at ss, because the PGATE chain slows more than the NGATE chain.

For context, the kit's own predrive (sg13g2_GateLevelUpInv, schematic, tt, 3.3 V, with its level shift) takes about 1.42 ns for PGATE falling and 1.45 ns rising into the same loads, and 0.96 and 0.88 ns for NGATE, so the extracted slice is about 2.9 times faster on PGATE and 2.5 times on NGATE. That figure was not run here.
