# The slice

ebtaper_slice is the control for one output pad. It stores the pad's output enable in a latch with a clear, gates the pad data with it, and drives the gates of an external output driver through two taper chains. The slice's schematic is generated from the measured figures of our cells (slice/sizing.tcl), and its layout follows in a later step.

| Port | Direction | Function |
|---|---|---|
| D | input | data for the pad |
| OE | input | output enable, stored by the latch |
| LE | input | latch enable, transparent while high |
| RESET_B | input | clears the latch while low, so the driver is off |
| PGATE | output | gate of the external PMOS driver, low turns it on; load 0.42 pF |
| NGATE | output | gate of the external NMOS driver, high turns it on; load 0.15 pF |
| VDD, VSS | supply | 3.3 V and ground |

## Function

The latch ebtaper_dlhrq_1 takes OE on D and LE on GATE, and its output is EN. An ebtaper_inv_1 makes EN_N. The PGATE chain starts with a NAND2 of D and EN, the NGATE chain with a NOR2 of D and EN_N, and each goes on through an even number of inverters, so

| EN | D | PGATE | NGATE | Driver |
|---|---|---|---|---|
| 0 | either | 1 | 0 | both off, pad released |
| 1 | 1 | 0 | 0 | PMOS on, pad driven high |
| 1 | 0 | 1 | 1 | NMOS on, pad driven low |

While RESET_B is low the latch is cleared and EN is low, whatever LE and OE do, so the chip holds RESET_B low while VDD ramps and the pad stays released. Once RESET_B is high, EN follows OE while LE is high and holds while LE is low. The test slice-function in tests/slice.test runs the schematic netlist through a clear, a transparent phase with D high and low, a held phase after OE has fallen, and a disabled phase, and checks both outputs at the end of each.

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

## Benches

char/taper.tcl runs under signoff as a command bench, once per corner. An ebtaper_inv_1 driven by a 100 ps ramp drives D, LE, OE and RESET_B are high, and PGATE and NGATE carry their loads. D falls at 3 ns and rises at 8 ns. The bench prints each output's delay as the slower of its two edges at 50%, and its error as the distance of the mean of both edges from the logical-effort prediction for the chain as built at the same corner, because τ, g and p were fitted to the mean of rise and fall. The prediction is computed from the committed study and slice/sizes.tcl by the same procedure as the sizing.

The overlap is the time during which PGATE is below vdd − 0.7 V, so the PMOS conducts, while NGATE is above 0.7 V, so the NMOS conducts. The bench integrates that condition over a window around each D edge, with a time step of at most 2 ps, and prints the larger of the two as taper.overlap_ps. The test taper-overlap-crossings takes the same run's threshold crossings as a second measure and finds both edges within 3 ps of the integral.

On a falling D edge both outputs rise. The NMOS turns on as soon as NGATE passes 0.7 V, early in its rise, while the PMOS only turns off when PGATE passes 2.6 V, late in its rise, and the PGATE chain drives almost three times the load. So both devices conduct for about 220 ps at tt, and the kit's pad driver would see a crowbar current for that long. On a rising D edge the order is reversed, but the PMOS now turns on early in PGATE's fall while NGATE has to fall all the way to 0.7 V, and they overlap for about 50 ps. The specification keeps plain chains in this slice, so that each can be held to logical effort, and reports the overlap in a stretch row that gates nothing. The variant with non-overlap feedback, ebtaper_slice_nov, is not designed yet.

char/powerup.sp is a plain deck for signoff. It ramps VDD from 0 to the corner's supply in 10 us with RESET_B, LE and OE low, with one slice whose D is low and one whose D follows VDD, and prints the larger of NGATE and vdd − PGATE over both at the end of the ramp. The test powerup-enabled runs the same deck with the latch enabled and checks that it then reports the full drive.

## Figures

All figures are on the schematic netlist, because the slice has no layout yet; signoff holds the schematic to each row as ROW/schematic. They come from `signoff sim signoff/ebtaper.toml taper --schematic` and `signoff sim signoff/ebtaper.toml powerup --schematic`, and the same values appear in `signoff run signoff/ebtaper.toml`.

| Figure | typ_3p30V_25C | slow_3p00V_25C | Limit |
|---|---|---|---|
| PGATE rise / fall (ns) | 0.4363 / 0.4607 | 0.5467 / 0.5657 | |
| taper.pgate_delay_ns | 0.4607 | 0.5657 | at most 1.0 |
| PGATE predicted (ns) | 0.4497 | 0.5651 | |
| taper.pgate_error_pct | 0.27 | 1.58 | at most 15 |
| NGATE rise / fall (ns) | 0.3673 / 0.3669 | 0.4671 / 0.4495 | |
| taper.ngate_delay_ns | 0.3673 | 0.4671 | at most 1.0 |
| NGATE predicted (ns) | 0.3593 | 0.4557 | |
| taper.ngate_error_pct | 2.17 | 0.58 | at most 15 |
| overlap on D falling / rising (ps) | 218.2 / 51.8 | 257.5 / 45.8 | |
| taper.overlap_ps | 218.2 | 257.5 | 0, stretch |
| powerup.driver_on_v (V) | 2.44e-05 | 3.13e-05 | at most 0.3 |

The limits are the specification's. Every binding row holds on the schematic at both corners, and the stretch row break_before_make does not. The schematic netlist has no wiring, while τ, g and p come from the extracted cells, so the close agreement here says more about the method than about the layout, which will add the slice's own wiring to every stage.
