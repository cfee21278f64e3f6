# Test block

ebtaper_padctl is a small 3.3 V pad-enable register built only from our row cells. While le is high, oe[k] follows the decode of en and the two-bit pad address a (high while en is high and a equals k); while le is low it holds, and reset_b low clears every oe[k]. Two side outputs put the taper stages and the tie cells to use. It exists to prove that the cells place, fill and route in a real block and that the result passes the kit's deck. It has no bank macro yet.

| Port | Direction | Function |
|---|---|---|
| a[1:0] | input | pad address |
| en | input | enable |
| le | input | latch enable, transparent while high |
| reset_b | input | clears the enables while low |
| oe[3:0] | output | one-hot pad enables, held in latches |
| drive | output | oe[0] inverted through an X2, X4 and X8 taper |
| oe_n[2:1] | output | oe[1] and oe[2] inverted, by a NAND2 with one input tied high and a NOR2 with one input tied low |

flow/ebtaper_padctl.v instantiates three ebtaper_inv_1, four ebtaper_nand2_1 (miss[k], low for address k), four ebtaper_nor2_1 (hit[k] = !(miss[k] | !en)) and four ebtaper_dlhrq_1 (oe[k] stores hit[k] while le is high, cleared by reset_b). ebtaper_inv_2, ebtaper_inv_4 and ebtaper_inv_8 taper oe[0] out to drive, and an ebtaper_tiehi and an ebtaper_tielo hold the spare inputs of one more NAND2 and NOR2, so the block uses all twelve row cells.

## Flow

flow/padctl.tcl runs in OpenROAD and takes its site, row height and rail width from the template. It reads the kit's technology LEF, our site and cell LEFs and both corners' Liberty, and makes four rows of 75 sites of ebtaper_hvsite. `tapcell` puts an ebtaper_endcap at both ends of every row and an ebtaper_tap about every 20 um. The supply grid has Metal1 rails under the rows and Metal4 straps, 1.2 um wide at a 12 um pitch, which are the block's VDD and VSS pins. After global and detailed placement, `filler_placement` fills every empty site with ebtaper_fill_2 and ebtaper_fill_1, and the block is routed on Metal2 to Metal5. The script fails if detailed routing leaves a violation. KLayout then merges our cell GDS into build/flow/ebtaper_padctl.gds with the flow's def2stream script. `make` runs both steps.

The sign-off's routed check runs the kit's full DRC deck and LVS on the merged GDS and confirms that the block uses every row cell as it is now drawn. flow/check_rows.tcl reads the placed block and fails on any row with an empty site, because a gap is what fails the deck on ThickGateOx, NWell and the derived buried layer. tests/flow.test runs it on the block, and on copies in its own folder with one fill cell removed and with an end cap removed at a row end, both of which must fail.

## Figures

| Figure | Value |
|---|---|
| die | 45.60 x 45.36 um |
| core | 36.00 x 30.24 um (4 rows) |
| instances | 82: 3 ebtaper_inv_1, 1 each of ebtaper_inv_2, _4 and _8, 5 ebtaper_nand2_1, 5 ebtaper_nor2_1, 4 ebtaper_dlhrq_1, 1 ebtaper_tiehi, 1 ebtaper_tielo, 3 ebtaper_tap, 8 ebtaper_endcap, 44 ebtaper_fill_2, 5 ebtaper_fill_1 |
| worst path, typ_3p30V_25C | en to u_oe0/D, 0.311 ns, borrowed from the transparent latch |
| worst path, slow_3p00V_25C | en to u_oe0/D, 0.381 ns, borrowed from the transparent latch |
| recovery of reset_b at u_oe2 | 4.931 ns slack at typ, 4.930 ns at slow |
| place and route | 4.3 s (`openroad -exit -no_init flow/padctl.tcl`, while a sign-off run shared the cores), with the latches and before the taper stages and ties were added |
| GDS merge | 1.8 s (technology file and def2stream) |

The instance counts were read from the COMPONENTS of build/flow/ebtaper_padctl.def, and the times measured with /usr/bin/time on this 8-core machine. The worst paths are OpenSTA's, with a 10 ns clock on le, input and output delays of zero against it, and wire parasitics estimated from global routing with the platform's layer RC. A path into a transparent latch borrows time from it, so its slack is zero by construction and the figure of interest is the arrival time; flow/ebtaper_padctl_timing.rpt holds both reports as written by the run. The test flow-timing-report compares it line by line with the report that the flow has just written, so a changed constraint cannot leave stale figures here. The plan's budget for place and route is 10 minutes.
