# Test block

ebtaper_padctl is a small 3.3 V pad-enable decoder built only from our row cells: oe[k] is high while en is high and the two-bit pad address a equals k. It exists to prove that the cells place, fill and route in a real block and that the result passes the kit's deck. This first version has no bank macro and no latches; both come with their cells.

| Port | Direction | Function |
|---|---|---|
| a[1:0] | input | pad address |
| en | input | enable |
| oe[3:0] | output | one-hot pad enables |

flow/ebtaper_padctl.v instantiates three ebtaper_inv_1, four ebtaper_nand2_1 (miss[k], low for address k) and four ebtaper_nor2_1 (oe[k] = !(miss[k] | !en)).

## Flow

flow/padctl.tcl runs in OpenROAD and takes its site, row height and rail width from the template. It reads the kit's technology LEF, our site and cell LEFs and both corners' Liberty, and makes four rows of 75 sites of ebtaper_hvsite. `tapcell` puts an ebtaper_endcap at both ends of every row and an ebtaper_tap about every 20 um. The supply grid has Metal1 rails under the rows and Metal4 straps, 1.2 um wide at a 12 um pitch, which are the block's VDD and VSS pins. After global and detailed placement, `filler_placement` fills every empty site with ebtaper_fill_2 and ebtaper_fill_1, and the block is routed on Metal2 to Metal5. The script fails if detailed routing leaves a violation. KLayout then merges our cell GDS into build/flow/ebtaper_padctl.gds with the flow's def2stream script. `make` runs both steps.

The sign-off's routed check runs the kit's full DRC deck and LVS on the merged GDS and confirms that the block uses every row cell as it is now drawn. flow/check_rows.tcl reads the placed block and fails on any row with an empty site, because a gap is what fails the deck on ThickGateOx, NWell and the derived buried layer. tests/flow.test runs it on the block, and on copies in its own folder with one fill cell removed and with an end cap removed at a row end, both of which must fail.

## Figures

| Figure | Value |
|---|---|
| die | 45.60 x 45.36 um |
| core | 36.00 x 30.24 um (4 rows) |
| instances | 137: 3 ebtaper_inv_1, 4 ebtaper_nand2_1, 4 ebtaper_nor2_1, 3 ebtaper_tap, 8 ebtaper_endcap, 105 ebtaper_fill_2, 10 ebtaper_fill_1 |
| worst path, typ_3p30V_25C | a[0] to oe[0], 0.297 ns |
| worst path, slow_3p00V_25C | a[0] to oe[0], 0.365 ns |
| place and route | 0.97 s (`openroad -exit -no_init flow/padctl.tcl`) |
| GDS merge | 1.8 s (technology file and def2stream) |

The instance counts and areas were read from build/flow/ebtaper_padctl.odb, and the times measured with /usr/bin/time on this 8-core machine. The worst paths are OpenSTA's, with input and output delays of zero against a virtual clock and wire parasitics estimated from global routing with the platform's layer RC; flow/ebtaper_padctl_timing.rpt holds both reports as written by the run. The plan's budget for place and route is 10 minutes.
