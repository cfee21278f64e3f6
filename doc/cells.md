# Cells

Every cell is drawn by its own Magic Tcl script (cells/NAME/NAME.tcl) from the numbers in template/hv_template.tcl, through the drawing procedures in cells/hv_draw.tcl. A logic cell is one nmos strip near the VSS rail and one pmos strip near the VDD rail, crossed by vertical poly columns, one per input (two in ebtaper_a21oi_1). The inputs are poly contacts under Metal1 pins in the space between the strips, and the output is a Metal1 strip from the nmos drain to the pmos drain. Leaf cells carry no ties: the nmos bulk is VSS and the pmos bulk VDD in the schematic, and ebtaper_tap ties the wells.

Each cell has a datasheet of one page in doc/datasheets, with its pins, function, timing, power and a picture of its layout.

## Cell table

| Cell | Sites | Size (um) | Area (um²) | nmos W/L (um) | pmos W/L (um) |
|---|---|---|---|---|---|
| ebtaper_inv_1 | 4 | 1.92 x 7.56 | 14.515 | 0.70/0.45 | 1.66/0.40 |
| ebtaper_inv_2 | 6 | 2.88 x 7.56 | 21.773 | 2 fingers, 0.70/0.45 each | 2 fingers, 1.66/0.40 each |
| ebtaper_inv_4 | 9 | 4.32 x 7.56 | 32.659 | 4 fingers, 0.70/0.45 each | 4 fingers, 1.66/0.40 each |
| ebtaper_inv_8 | 16 | 7.68 x 7.56 | 58.061 | 8 fingers, 0.70/0.45 each | 8 fingers, 1.66/0.40 each |
| ebtaper_nand2_1 | 6 | 2.88 x 7.56 | 21.773 | 2 in series, 1.00/0.45 each | 2 in parallel, 1.66/0.40 each |
| ebtaper_nor2_1 | 6 | 2.88 x 7.56 | 21.773 | 2 in parallel, 0.66/0.45 each | 2 in series, 2.70/0.40 each |
| ebtaper_nand3_1 | 7 | 3.36 x 7.56 | 25.402 | 3 in series, 1.50/0.45 each | 3 in parallel, 2.50/0.40 each |
| ebtaper_a21oi_1 | 12 | 5.76 x 7.56 | 43.546 | 2 stacks of A1 and A2 in series, 0.90/0.45 each; B1 2 fingers, 0.50/0.45 each | A1 and A2 in parallel, in series with B1, each 2 fingers, 2.30/0.40 each |
| ebtaper_buf_1 | 6 | 2.88 x 7.56 | 21.773 | input 0.50/0.45, output 0.70/0.45 | input 1.20/0.40, output 1.66/0.40 |
| ebtaper_dlhrq_1 | 19 | 9.12 x 7.56 | 68.947 | 9 devices, see below | 9 devices, see below |
| ebtaper_tiehi | 4 | 1.92 x 7.56 | 14.515 | 0.70/0.45, holds the pmos gate low | 1.66/0.40, drives Y |
| ebtaper_tielo | 4 | 1.92 x 7.56 | 14.515 | 0.70/0.45, drives Y | 1.66/0.40, holds the nmos gate high |
| ebtaper_tap | 4 | 1.92 x 7.56 | 14.515 | substrate tie | NWell tie |
| ebtaper_fill_1 | 1 | 0.48 x 7.56 | 3.6288 | none | none |
| ebtaper_fill_2 | 2 | 0.96 x 7.56 | 7.2576 | none | none |
| ebtaper_endcap | 1 | 0.48 x 7.56 | 3.6288 | none | none |

Sizes are the SIZE lines of the committed LEFs, and areas are the figures CELL.area_um2 of `signoff run signoff/ebtaper.toml`. In the NAND2 the A input drives the nmos next to the output, and in the NOR2 the B input drives the pmos next to the output.

Each layout script ran in 0.26 to 0.32 s (`tclsh tools/layout.tcl CELL cells/CELL/CELL.tcl build`, timed with /usr/bin/time on an 8-core machine).

The fill cells and the end cap carry only the rails, the NWell, the oxide hint and the pSD hint, so that a filled row has continuous NWell, ThickGateOx and pSD from end to end. One site of end cap keeps the NWell 0.75 um past the pmos of a cell at the row end, where NW.c1 asks for 0.62 um, and ends the oxide and NWell of every row at the same x, so rows meet cleanly across a shared rail.

For comparison, the kit's 1.2 V cells are 3.78 um tall: sg13g2_inv_2 is 1.92 um wide (7.26 um²), sg13g2_inv_4 2.88 um (10.89 um²), sg13g2_inv_8 4.80 um (18.14 um²), sg13g2_tiehi and sg13g2_tielo 1.92 um each (7.26 um²), sg13g2_nand3_1 and sg13g2_a21oi_1 2.40 um each (9.07 um²) and sg13g2_buf_1 1.92 um (7.26 um²), from the kit's LEF. Our NAND3, AOI21 and buffer take 2.8, 4.8 and 3.0 times the area of these.

## Taper stages

ebtaper_inv_2, _4 and _8 drive the slice's taper chains. Each is ebtaper_inv_1's devices folded into 2, 4 or 8 fingers of the same strip widths, with the contacts along each strip alternating source, drain, source, so that every drain is shared by two fingers and both ends are sources. The gates are joined by a poly bar on the input row, and pin A sits on the first column as in ebtaper_inv_1. Each shared drain is a 0.26 um Metal1 column from the nmos to the pmos, and a Metal1 trunk across the columns joins them into Y. The schematics hold one device line per finger group, such as w=13.28u ng=8 for the X8's pmos, and the sign-off's LVS compares that total width with the merged fingers of the layout.

The output Metal1 is sized by the average current rule of the kit's process specification (its section on current density for 11 years at 105 C), which allows 1 mA per um of Metal1 width above 0.36 um, 0.36 mA for narrower lines and 0.3 mA per contact. On the extracted X8 into 0.42 pF, the slice's PGATE load, with a 100 ps input edge, each edge moves 1.386 pC with a peak of 3.26 mA rising and 2.94 mA falling. Toggling as fast as it still settles to 1% (a 1.81 ns period) averages 0.77 mA each way, so the trunk is as tall as the cell allows, 1.30 um, good for 1.30 mA. Each drain column carries about a quarter of that, 0.19 mA. The whole Y net is in the LEF pin, so a router could land its via at the far end of one column, which would then carry the full current; that column stays within its 0.36 mA only up to about 260 MHz of continuous toggling into 0.42 pF, and the trunk alone up to about 940 MHz.

On the extracted netlists at tt and 3.3 V, with the output unloaded and a 100 ps input ramp, the input capacitances are 5.01 fF (X1), 9.44 fF (X2), 18.64 fF (X4) and 37.05 fF (X8), so 1.89, 3.72 and 7.40 times X1; the input pin and its poly are shared across the fingers. The fan-out study gives the figures with a loaded output (doc/characterisation.md).

## Tie cells

ebtaper_tiehi and ebtaper_tielo give a constant for an unused input without a gate on a rail. In the tie-high, Y is the drain of a pmos whose gate (node low) is held at VSS by an nmos whose gate is Y; the tie-low is the mirror image, with node high. The single gate column is split, with the nmos gate on the input row and the pmos gate one poly space above. At an operating point both outputs sit within 1e-12 V of their rails. When VDD ramps from 0 in 10 us, the tie-low's Y rose briefly to 0.44 V while VDD was near 0.8 V and then settled at 0 V.

## The enable latch

ebtaper_dlhrq_1 stores D while GATE is high and holds it while GATE is low. RESET_B low clears it whatever GATE does, and the latch then holds 0 until GATE is high again. The slice keeps each pad's output enable in it, and the chip holds RESET_B low while VDD ramps.

| Pin | Direction | Function |
|---|---|---|
| D | input | data, stored while GATE is high |
| GATE | input | transparent while high, holds while low |
| RESET_B | input | clears Q to 0 while low |
| Q | output | the stored value, buffered |

The storage node (store) is driven by two clocked stages that are never on together, so nothing fights. While GATE is high, a clocked inverter from D drives it; while GATE is low, a clocked inverter from the feedback node keep drives it, and keep is store inverted. Both stages share one nmos foot, switched by RESET_B, and a pmos from VDD to store is gated by RESET_B. So with RESET_B low the pull-down of both stages is cut and store is pulled high, which makes Q low in either phase and leaves the latch holding 0. GATE drives one inverter (gate_n), and a second inverter makes gate_p, so the GATE pin is one cell input. Q is an X1 inverter from store, apart from the keep inverter.

| Devices | nmos W (um) | pmos W (um) |
|---|---|---|
| GATE buffer, two inverters | 0.70 | 1.66 |
| clear: pmos to store, nmos foot | 1.00 | 1.00 |
| input stage (D, then gate_p or gate_n) | 1.00 in series | 1.66 in series |
| feedback stage (keep, then gate_n or gate_p) | 0.50 in series | 0.70 in series |
| keep inverter | 0.50 | 0.70 |
| output inverter | 0.70 | 1.66 |

All lengths are the template's (0.45 um nmos, 0.40 um pmos). The layout is one row of nine gate columns in three diffusion segments: the GATE buffer, the core (RESET_B, D, the clocked input column, the clocked feedback column and keep, with store as the shared contact in the middle), and the keep and output inverters. The clocked columns carry different nets on their nmos and pmos halves (gate_n and gate_p), so their poly is split, and gate_n jogs across in poly under a Metal1 crossing of gate_p. One Metal2 strap with a Via1 at each end joins the core's nmos store contact to the store wire; everything else is Metal1. Each strip needs at least two diffusion breaks, so nine columns take 9.07 um of drawn width, and 19 sites is the narrowest one row allows. The kit's sg13g2_dlhrq_1 is 7.2 x 3.78 um (27.2 um²) at 1.2 V.

Series thick-oxide gates on one active must be 0.25 um apart (Gat.b1), more than the 0.18 um poly space. The logic cells never met this rule, because a contact on the other strip set their pitch; the drawing procedures now take the larger of the two, and the other cells' GDS is unchanged by it.

## How the X1 devices were sized

X1 means the drive of ebtaper_inv_1, and each cell is sized so that its rising and falling output delays are equal at the typical corner (tt, 3.3 V, 25 C). We measure them at fan-out 4: the cell under test is driven by an ebtaper_inv_1 from a 100 ps ramp and loaded with four ebtaper_inv_1 inputs, and the delay is taken at 50% of the swing.

The sizes were first found on schematic netlists, by sweeping the pmos width at a fixed nmos width; that sweep is not kept in the project. With the nmos at 0.64 um it put the inverter's pmos at 1.66 um. The NOR2's series pmos is the device that limits the row: between the NWell margin of 0.62 um and the pSD that Magic grows 0.40 um around an hv pmos gate, a 7.56 um row holds a pmos strip of at most 2.76 um. We gave each series pmos 2.70 um, which pulls up about as strongly as a single pmos of half that width, and matched the NOR2's nmos to it. The NAND2 keeps the inverter's pmos and gets series nmos that pull down as strongly.

After extraction the falling edges came out 4 to 11% slower than the rising ones, so every nmos was widened by about a tenth (inverter 0.64 to 0.70 um, NAND2 0.90 to 1.00 um, NOR2 0.60 to 0.66 um). `make balance` (char/balance.tcl, on the netlists that `signoff extract` writes) now gives:

| Cell | Input | Corner | Fall (ps) | Rise (ps) | Rise/fall |
|---|---|---|---|---|---|
| ebtaper_inv_1 | A | typ_3p30V_25C | 114.5 | 112.5 | 0.98 |
| ebtaper_nand2_1 | A | typ_3p30V_25C | 125.4 | 120.7 | 0.96 |
| ebtaper_nand2_1 | B | typ_3p30V_25C | 127.9 | 128.2 | 1.00 |
| ebtaper_nor2_1 | A | typ_3p30V_25C | 151.9 | 147.3 | 0.97 |
| ebtaper_nor2_1 | B | typ_3p30V_25C | 133.9 | 137.7 | 1.03 |
| ebtaper_inv_1 | A | slow_3p00V_25C | 138.1 | 142.8 | 1.03 |
| ebtaper_nand2_1 | A | slow_3p00V_25C | 150.2 | 152.8 | 1.02 |
| ebtaper_nand2_1 | B | slow_3p00V_25C | 152.5 | 163.0 | 1.07 |
| ebtaper_nor2_1 | A | slow_3p00V_25C | 182.6 | 190.6 | 1.04 |
| ebtaper_nor2_1 | B | slow_3p00V_25C | 161.7 | 178.3 | 1.10 |

Rise and fall agree within 4% at the typical corner. At the slow corner the pmos loses more than the nmos, and rise trails fall by up to 10%. The NOR2's A input is the slower one, because a falling output through A also discharges the node between the series pmos. These delays are a sizing record, not timing views; the Liberty tables will come from the characteriser.

## NAND3, AOI21 and buffer

ebtaper_nand3_1 and ebtaper_a21oi_1 are sized so that the worst rise and the worst fall of each input stay within 15% of ebtaper_inv_1's into the same load. The pins and the order of the stacks are those of the kit's sg13g2_nand3_1 and sg13g2_a21oi_1: in the NAND3, A drives the nmos next to the output and C the one next to VSS, and in the AOI21, A1 is next to the output and A2 next to VSS.

Widening the NAND3's nmos alone was not enough. When C falls with A and B high, the pmos of C must charge the two nodes of the stack as well as Y, so that rising edge was the slowest of the cell, and the pmos were widened from the inverter's 1.66 um to 2.50 um. The nmos are 1.50 um each.

The AOI21 pulls up through B1's pmos in series with A1's or A2's, and a pmos strip holds at most 2.76 um, so two single series pmos of 2.70 um, as in the NOR2, rose far too slowly. Every device is therefore two fingers. The columns run B1 A1 A2 A2 A1 B1, which lets the pmos strip run Y, B1, mid_p, A1, VDD, A2, mid_p and back without a break, with every pmos finger at 2.30 um. The nmos strip holds two A1-A2 stacks of 0.90 um, which share a VSS contact in the middle, and B1's two fingers of 0.50 um at the ends. Y leaves the pmos at both cell edges and joins the nmos drains in a bar above the nmos. The A2 columns meet in poly, and the A1 and B1 columns are joined by Metal1 links between that bar and the pins.

The sizes were found on schematic netlists first and trimmed after extraction, where the stacks came out faster against the inverter than on the schematic (NAND3 nmos from 1.70 to 1.50 um, AOI21 stack nmos from 1.00 to 0.90 um). `make drive` (char/drive.tcl) measures the figures below on the netlists that `signoff extract` writes. Each input is driven by a ramp of 0.15 ns (20 to 80%), the middle slew of the Liberty tables, and each cell drives four ebtaper_inv_1 inputs. An input's delay is the slowest over the side states that let it through; for B1 that is A1 high and A2 low, when the node between A1 and A2 hangs on Y. The ratios are to ebtaper_inv_1 at the same corner.

| Cell | Input | Corner | Fall (ps) | Rise (ps) | Fall ratio | Rise ratio |
|---|---|---|---|---|---|---|
| ebtaper_inv_1 | A | typ_3p30V_25C | 138.3 | 144.7 | 1.000 | 1.000 |
| ebtaper_nand3_1 | A | typ_3p30V_25C | 140.8 | 125.5 | 1.018 | 0.867 |
| ebtaper_nand3_1 | B | typ_3p30V_25C | 140.6 | 134.5 | 1.017 | 0.929 |
| ebtaper_nand3_1 | C | typ_3p30V_25C | 137.1 | 142.1 | 0.992 | 0.982 |
| ebtaper_a21oi_1 | A1 | typ_3p30V_25C | 140.5 | 130.3 | 1.016 | 0.900 |
| ebtaper_a21oi_1 | A2 | typ_3p30V_25C | 132.1 | 140.6 | 0.955 | 0.972 |
| ebtaper_a21oi_1 | B1 | typ_3p30V_25C | 137.1 | 139.3 | 0.991 | 0.963 |
| ebtaper_inv_1 | A | slow_3p00V_25C | 157.4 | 172.3 | 1.000 | 1.000 |
| ebtaper_nand3_1 | A | slow_3p00V_25C | 160.1 | 147.5 | 1.018 | 0.856 |
| ebtaper_nand3_1 | B | slow_3p00V_25C | 163.5 | 159.6 | 1.039 | 0.927 |
| ebtaper_nand3_1 | C | slow_3p00V_25C | 163.4 | 170.0 | 1.038 | 0.987 |
| ebtaper_a21oi_1 | A1 | slow_3p00V_25C | 160.7 | 162.3 | 1.022 | 0.942 |
| ebtaper_a21oi_1 | A2 | slow_3p00V_25C | 155.1 | 176.3 | 0.985 | 1.023 |
| ebtaper_a21oi_1 | B1 | slow_3p00V_25C | 154.9 | 171.0 | 0.984 | 0.993 |

The slowest input is at most 4% slower than the inverter, and `make drive` fails if any ratio exceeds 1.15. The price is input capacitance: at the typical corner a NAND3 input loads 7.06 to 7.60 fF and an AOI21 input 11.32 to 13.41 fF, against ebtaper_inv_1's 5.00 fF (lib/ebtaper_typ_3p30V_25C.lib).

ebtaper_buf_1 is two inverters on one pair of strips that share the rail contacts between them. Its output stage has ebtaper_inv_1's devices, and its input stage about 0.7 times their widths (0.50 and 1.20 um), as the kit's sg13g2_buf_1 has a first stage about 0.75 times its second, so pin A loads 4.30 fF. The drain of the input stage is a Metal1 wall at the left edge, and a wire two tracks above pin A takes it to the second column.

## pSD

pSD is a mask hint (MASKHINTS_PSD) over the NWell half of every logic cell, from the NWell edge at 3.78 um to the top edge, so that neighbours meet edge to edge. The tap carries no hint, and its NWell tie keeps 0.62 um from its side edges. Magic's own pSD, grown 0.18 um around P+ active and 0.40 um around an hv pmos gate, stops short of the cell edges at different distances in each cell. With it, the four cells passed drc alone and failed abutment on pSD.a (2 places) and pSD.b (74 places) where neighbours' pSD came closer than 0.31 um (`signoff run signoff/ebtaper.toml --only drc,abutment` on cells built from a copy of the template with `psd {source magic}`). With the hint the same run passes abutment.

## Other layout choices

ThickGateOx is a mask hint over exactly the cell box, and every hv active stays at least 0.27 um inside it. The nmos strip starts 0.40 um above the cell's bottom edge, so its contacts' Metal1 keeps a Metal1 space from the rail, and the pmos strip ends 0.40 um below the top edge, so the pSD around its gates stays inside the cell. Poly columns change from the nmos length (0.45 um) to the pmos length (0.40 um) at the NWell edge, with their left edges aligned. Pins are Metal1, 0.26 um wide, the inputs two Metal1 tracks tall above and below their poly contact.
