# Test block

ebtaper_padctl is a small 3.3 V pad-enable register built from our row cells, with the bank ebtaper_bank2 of two slices as a hard block. While gate is high, oe[k] follows the decode of en and the one-bit pad address a (high while en is high and a equals k); while gate is low it holds, and reset_b low clears both. The bank's slice k stores oe[k] while gate is high and drives pgate[k] and ngate[k] from d[k] while its stored enable is high; while it is low, both of its pad's drivers are off. Two side outputs put the taper stages and the tie cells to use. The block exists to prove that the cells and the bank place, fill and route in a real block and that the result passes the kit's deck.

| Port | Direction | Function |
|---|---|---|
| a | input | pad address |
| en | input | enable |
| gate | input | latch enable of the decoder's latches and, through two inverters, of the bank's; transparent while high |
| reset_b | input | clears the enables while low, the bank's through two inverters |
| d[1:0] | input | data of the two pads, the bank's D[k] |
| oe[1:0] | output | one-hot pad enables, held in latches, and the bank's OE[k] |
| pgate[1:0], ngate[1:0] | output | the bank's PGATE[k] and NGATE[k], for the gates of pad k's driver |
| drive | output | oe[0] inverted through an X2, X4 and X8 taper |
| oe_n[1:0] | output | oe[0] and oe[1] inverted, by a NAND2 with one input tied high and a NOR2 with one input tied low |
| both_n | output | low while en is high and both oe[0] and oe[1] are set, !(oe[0] & oe[1] & en) |
| idle | output | high while neither oe[1] nor, with en high, oe[0] is set, !((oe[0] & en) \| oe[1]) |

flow/ebtaper_padctl.v instantiates four ebtaper_inv_1 (the address and enable inverters and the first inverter of each bank buffer), two ebtaper_inv_2 that drive the bank's GATE and RESET_B buses, two ebtaper_nor2_1 (hit[0] = !(a | !en) and hit[1] = !(!a | !en)) and two ebtaper_dlhrq_1 (oe[k] stores hit[k] while gate is high, cleared by reset_b), and the bank u_bank. ebtaper_inv_2, ebtaper_inv_4 and ebtaper_inv_8 taper oe[0] out to drive, and an ebtaper_tiehi and an ebtaper_tielo hold the spare inputs of a NAND2 and a third NOR2. An ebtaper_buf_1 buffers en for the status gates, an ebtaper_nand3_1 (both_n) and an ebtaper_a21oi_1 (idle), so with the taps, fill cells and end caps that the flow adds the block uses all sixteen row cells. The port that was named le is gate, because ngspice's control language reads a bare le as its less-or-equal operator (The slice, port table).

## Flow

flow/padctl.tcl runs in OpenROAD and takes its site, row height, rail width, the bank's halo (2.5 um, from the architecture's section on the supply) and its routing tracks from the template. It reads the kit's technology LEF, our site and cell LEFs and the bank's, and both corners' Liberty of the row cells and of the bank. The rows are as wide as the bank and its halo on both sides, 346 sites of ebtaper_hvsite. The bank is placed fixed (FIRM) at the bottom of the core, centred across it, with its inputs facing the rows and exactly one halo between its top edge and the first row; `tapcell` with the halo as its halo cuts the two rows that the bank and its halo overlap, and puts an ebtaper_endcap at both ends of each of the four rows left and an ebtaper_tap about every 20 um. The block's pgate and ngate ports are on the bottom edge, below the bank's outputs, and the other ports on the top edge.

The routing tracks of Metal1 to Metal5 are the template's. `make_tracks` lays each layer's tracks from the die's origin at the layer's pitch and offset, in both directions, as OpenROAD itself does from a LEF pitch. The pitches are those of the kit's technology LEF (sg13g2_tech.lef), and the script stops if a layer's preferred direction there differs from the template's. The vertical tracks are offset by half a site, so they run through the middle of every site, also in a mirrored cell. The core starts a whole number of sites and rows from the die's origin, so every cell sees the same tracks. tests/tracks.test compares the template with the technology LEF and checks that every signal pin of every row cell holds a point where a Metal1 and a Metal2 track cross, in both row orientations. Three pins do not yet. A of ebtaper_nor2_1 (0.73 to 0.99 um) ends 10 nm short of the track at 0.72 um, and D and Q of ebtaper_dlhrq_1 lie between two tracks, about 0.1 um from each. No offset serves every pin of the present cells, and the router reaches these three off the track grid.

The supply grid has Metal1 rails under the rows, Metal4 straps 1.2 um wide at a 12 um pitch, which are the block's VDD and VSS pins, Metal5 straps across the rows and TopMetal1 straps, 2.2 um wide at a 24 um pitch, over the rows and the bank alike. A grid of the bank's own joins its Metal5 bars (The bank, Layout) to the TopMetal1 straps that cross them with TopVia1 arrays, so each VDD and VSS strap of every slice reaches the block's supply through its slice's spine. After global and detailed placement, `filler_placement` fills every empty site with ebtaper_fill_2 and ebtaper_fill_1, and the block is routed on Metal2 to Metal5. The script fails if detailed routing leaves a violation. KLayout then merges our cell GDS and the bank's into build/flow/ebtaper_padctl.gds with the flow's def2stream script. `make` runs both steps.

The sign-off's routed check runs the kit's full DRC deck and LVS on the merged GDS, the bank inside, and confirms that the block uses every row cell and the bank as they are now drawn. flow/check_rows.tcl reads the placed block and fails on any row with an empty site, because a gap is what fails the deck on ThickGateOx, NWell and the derived buried layer. flow/check_halo.tcl fails when a row or a cell comes within the halo of a hard block, or a hard block is not fixed. tests/flow.test runs both on the block, and on copies in its own folder: with one fill cell removed, with an end cap removed at a row end, with the bank moved one grid step (5 nm) up into its halo and with the bank no longer fixed, each of which must fail, and with the bank moved one grid step down, which must pass.

## Figures

| Figure | Value |
|---|---|
| die | 175.68 x 60.48 um |
| core | 166.08 x 45.36 um (6 rows, the lower 2 cut for the bank and its halo) |
| bank | at (7.36, 12.02) um, 2.56 um from either end of the rows and 2.50 um below the first row |
| instances | 624: the bank, 4 ebtaper_inv_1, 3 ebtaper_inv_2, 1 each of ebtaper_inv_4 and _8, 1 ebtaper_nand2_1, 3 ebtaper_nor2_1, 1 each of ebtaper_nand3_1, ebtaper_a21oi_1 and ebtaper_buf_1, 2 ebtaper_dlhrq_1, 1 ebtaper_tiehi, 1 ebtaper_tielo, 24 ebtaper_tap, 8 ebtaper_endcap, 555 ebtaper_fill_2, 16 ebtaper_fill_1 |
| detailed routing | 846 um of wire and 110 vias, no violation |
| worst path, typ_3p30V_25C | en to u_oe1/D, 0.219 ns, borrowed from the transparent latch |
| worst path, slow_3p00V_25C | en to u_oe1/D, 0.271 ns, borrowed from the transparent latch |
| recovery of reset_b at u_oe1 | 4.932 ns slack at typ, 4.931 ns at slow |
| worst input port to a bank output, typ / slow | reset_b to pgate[1], 0.964 ns at typ (0.777 ns of it in the bank, RESET_B[1] to PGATE[1]); reset_b to pgate[1], 1.219 ns at slow (0.985 ns of it in the bank) |
| worst path to a bank output, typ / slow | u_oe0 through OE[0] to ngate[0], 1.555 ns at typ; u_oe0 to pgate[0], 1.950 ns at slow |
| setup of OE[k] to the bank's GATE falling, typ / slow | from u_oe0 through OE[0]: 4.319 / 4.153 ns slack, against the table's 0.131 / 0.161 ns |
| hold of OE[k] to the bank's GATE falling, typ / slow | from u_oe1 through OE[1]: 5.347 / 5.429 ns slack |
| place and route | 3.1 to 3.6 s and 0.59 GB over three runs of `/usr/bin/time openroad -exit -no_init flow/padctl.tcl` on an otherwise idle machine |
| GDS merge | 2.0 s (technology file and def2stream, `/usr/bin/time make build/flow/ebtaper_padctl.gds` after the database) |

The figures come from the `make` that built the block with the template's tracks, the bank's bars (3.0 um of Metal5 over 2.2 um of Metal4) and the status gates, on this 8-core machine, apart from the two run times, which were measured earlier on the block with ebtaper_bank2 and the tracks of OpenROAD-flow-scripts' platform file. The instance counts were read from the COMPONENTS of build/flow/ebtaper_padctl.def, and the floorplan and the routing from the flow's log. The timing figures are OpenSTA's, in the same OpenROAD run, with the row cells' and the bank's Liberty of each corner: a 10 ns clock on gate, propagated through the bank's enable buffers, input and output delays of zero against it, the slice's stated loads (0.42 pF on each pgate port, 0.15 pF on each ngate port) and wire parasitics estimated from global routing with the platform's layer RC. A path into a transparent latch borrows time from it, so its slack is zero by construction and the figure of interest is the arrival time. flow/ebtaper_padctl_timing.rpt holds the worst path of each group at both corners, and flow/ebtaper_padctl_bank_timing.rpt the paths through the bank: the worst from an input port and from any start to a pgate or ngate port, and the worst setup and hold of the bank's OE[k] to its GATE falling, at both corners, as written by the run. The tests flow-timing-report and flow-bank-timing-report compare them line by line with the reports that the flow has just written, so a changed constraint cannot leave stale figures here. The plan's budget for place and route is 10 minutes.
