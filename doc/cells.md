# Cells

Every cell is drawn by its own Magic Tcl script (cells/NAME/NAME.tcl) from the numbers in template/hv_template.tcl, through the drawing procedures in cells/hv_draw.tcl. A logic cell is one nmos strip near the VSS rail and one pmos strip near the VDD rail, crossed by vertical poly columns, one per input. The inputs are poly contacts under Metal1 pins in the space between the strips, and the output is a Metal1 strip from the nmos drain to the pmos drain. Leaf cells carry no ties: the nmos bulk is VSS and the pmos bulk VDD in the schematic, and ebtaper_tap ties the wells.

## Cell table

| Cell | Sites | Size (um) | Area (um²) | nmos W/L (um) | pmos W/L (um) |
|---|---|---|---|---|---|
| ebtaper_inv_1 | 4 | 1.92 x 7.56 | 14.515 | 0.70/0.45 | 1.66/0.40 |
| ebtaper_nand2_1 | 6 | 2.88 x 7.56 | 21.773 | 2 in series, 1.00/0.45 each | 2 in parallel, 1.66/0.40 each |
| ebtaper_nor2_1 | 6 | 2.88 x 7.56 | 21.773 | 2 in parallel, 0.66/0.45 each | 2 in series, 2.70/0.40 each |
| ebtaper_tap | 4 | 1.92 x 7.56 | 14.515 | substrate tie | NWell tie |
| ebtaper_fill_1 | 1 | 0.48 x 7.56 | 3.6288 | none | none |
| ebtaper_fill_2 | 2 | 0.96 x 7.56 | 7.2576 | none | none |
| ebtaper_endcap | 1 | 0.48 x 7.56 | 3.6288 | none | none |

Sizes are the SIZE lines of the committed LEFs, and areas are the figures CELL.area_um2 of `signoff run signoff/ebtaper.toml`. In the NAND2 the A input drives the nmos next to the output, and in the NOR2 the B input drives the pmos next to the output.

Each layout script ran in 0.26 to 0.32 s (`tclsh tools/layout.tcl CELL cells/CELL/CELL.tcl build`, timed with /usr/bin/time on an 8-core machine).

The fill cells and the end cap carry only the rails, the NWell, the oxide hint and the pSD hint, so that a filled row has continuous NWell, ThickGateOx and pSD from end to end. One site of end cap keeps the NWell 0.75 um past the pmos of a cell at the row end, where NW.c1 asks for 0.62 um, and ends the oxide and NWell of every row at the same x, so rows meet cleanly across a shared rail.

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

## pSD

pSD is a mask hint (MASKHINTS_PSD) over the NWell half of every logic cell, from the NWell edge at 3.78 um to the top edge, so that neighbours meet edge to edge. The tap carries no hint, and its NWell tie keeps 0.62 um from its side edges. Magic's own pSD, grown 0.18 um around P+ active and 0.40 um around an hv pmos gate, stops short of the cell edges at different distances in each cell. With it, the four cells passed drc alone and failed abutment on pSD.a (2 places) and pSD.b (74 places) where neighbours' pSD came closer than 0.31 um (`signoff run signoff/ebtaper.toml --only drc,abutment` on cells built from a copy of the template with `psd {source magic}`). With the hint the same run passes abutment.

## Other layout choices

ThickGateOx is a mask hint over exactly the cell box, and every hv active stays at least 0.27 um inside it. The nmos strip starts 0.40 um above the cell's bottom edge, so its contacts' Metal1 keeps a Metal1 space from the rail, and the pmos strip ends 0.40 um below the top edge, so the pSD around its gates stays inside the cell. Poly columns change from the nmos length (0.45 um) to the pmos length (0.40 um) at the NWell edge, with their left edges aligned. Pins are Metal1, 0.26 um wide, the inputs two Metal1 tracks tall above and below their poly contact.
