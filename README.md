# Ebtaper

Ebtaper is a 3.3 V cell library for the IHP SG13G2 open PDK. Every transistor is a thick-oxide device (sg13_hv_nmos, sg13_hv_pmos) at the kit's thick-oxide minimum length, and every cell runs from one 3.3 V supply. The cells sit on our own site, ebtaper_hvsite (0.48 x 7.56 um), with Metal1 rails centred on the cell edges, so they abut in flipped rows and can be placed and routed like standard cells. The library grows towards a control slice at the pad pitch of the kit's sg13g2_io ring and a bank macro tiled from slices.

The cells drawn so far:

| Cell | Function |
|---|---|
| [ebtaper_inv_1](doc/datasheets/ebtaper_inv_1.md) | Y = !A |
| [ebtaper_inv_2](doc/datasheets/ebtaper_inv_2.md), [ebtaper_inv_4](doc/datasheets/ebtaper_inv_4.md), [ebtaper_inv_8](doc/datasheets/ebtaper_inv_8.md) | Y = !A at 2, 4 and 8 times the drive, the taper stages |
| [ebtaper_nand2_1](doc/datasheets/ebtaper_nand2_1.md) | Y = !(A & B) |
| [ebtaper_nor2_1](doc/datasheets/ebtaper_nor2_1.md) | Y = !(A \| B) |
| [ebtaper_nand3_1](doc/datasheets/ebtaper_nand3_1.md) | Y = !(A & B & C) |
| [ebtaper_a21oi_1](doc/datasheets/ebtaper_a21oi_1.md) | Y = !((A1 & A2) \| B1) |
| [ebtaper_buf_1](doc/datasheets/ebtaper_buf_1.md) | X = A, two inverters |
| [ebtaper_dlhrq_1](doc/datasheets/ebtaper_dlhrq_1.md) | latch: Q follows D while GATE is high, cleared while RESET_B is low |
| [ebtaper_tiehi](doc/datasheets/ebtaper_tiehi.md), [ebtaper_tielo](doc/datasheets/ebtaper_tielo.md) | Y = 1 and Y = 0 for unused inputs |
| [ebtaper_tap](doc/datasheets/ebtaper_tap.md) | NWell and substrate ties for the tapless cells |
| [ebtaper_fill_1](doc/datasheets/ebtaper_fill_1.md), [ebtaper_fill_2](doc/datasheets/ebtaper_fill_2.md) | one and two sites of rails, NWell and oxide |
| [ebtaper_endcap](doc/datasheets/ebtaper_endcap.md) | closes a row |
| [ebtaper_slice](doc/datasheets/ebtaper_slice.md) | the pad control: enable latch with clear, NAND2 and NOR2 gating and two taper chains to PGATE and NGATE, a block of 80.00 x 8.16 um at the pad pitch (doc/slice.md) |
| [ebtaper_bank2](doc/datasheets/ebtaper_bank2.md) | two slices abutted at the pad pitch between two end caps, with bused pins, a block of 160.96 x 8.16 um; macro/tiler.tcl tiles the number of a pad side the same way (doc/macro.md) |

Each cell, the slice and the bank has a one-page datasheet in doc/datasheets, linked from the table: pins, function, delay and transition at the typical and the slowest corner, power, size beside the kit's nearest 1.2 V cell and a picture of the layout. Sizes, areas and how the devices were sized are in doc/cells.md. What is not built or not met yet is listed, one row each, in signoff/pending.

## Use

After cloning:

    make          # builds the library into build/
    make check    # runs the tests and the sign-off

`make` writes CDL from the xschem schematics (build/cdl), runs each Magic layout script (build/gds, build/mag, build/lef), draws the slice from the row cells' GDS (slice/ebtaper_slice.tcl), tiles two slices into the bank ebtaper_bank2 (macro/tiler.tcl), writes the site LEF, extracts the cells with `signoff extract`, characterises them into Liberty (build/lib) and Verilog (build/verilog), writes the bank's Liberty from the slice's, writes the datasheets with a picture of each layout (doc/datasheets), and places and routes the test block ebtaper_padctl with the bank as a hard block (build/flow, doc/test_block.md). `make check` runs `make shuttle-drc`, the tcltest suite (tests/all.tcl) and then `signoff run signoff/ebtaper.toml`, and after it tests/results.test, which compares the committed figures of the specification in char/results/spec.csv with the run's report.json. `make shuttle-drc` runs the kit's run_drc.py, density and antenna rules on, on the bank and on the bank beside the kit's 1.2 V cells and pads, and writes build/shuttle/report.md (doc/shuttle.md). The logical-effort calculator, `tclsh le/size.tcl` (doc/logical_effort.md), sizes a path of gates for a load. `make sizes` runs the fan-out study (doc/characterisation.md) and renews the committed figures in char/results, and then `tclsh slice/sizing.tcl` sizes the slice's taper chains from them and writes slice/sizes.tcl and the slice schematic slice/ebtaper_slice.sch (doc/slice.md). `make spec` runs `signoff sim` on the taper, power-up and far-bit benches and writes each row's figure at each corner to char/results/spec.csv (char/spec_results.tcl), which the datasheets print. The file is committed because `make` runs before any sign-off and every `signoff run` empties its folder when it starts, so it must be renewed with `make spec` after any change that moves a figure. Three more targets run studies: `make balance` measures the rise and fall delay of each X1 cell after extraction, `make drive` compares the worst drive of each input of the NAND3 and the AOI21 with the inverter's (doc/cells.md), and `make review` runs the schematic-level decks behind the design review cases.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC and LVS in the kit's decks, abutment, extraction, LEF, Liberty and the specification rows |
| xschem | schematics and their netlists, with the project's xschemrc, which reads the kit's and adds our cells' symbols |
| Magic 8.3 | layout scripts, GDS and LEF |
| ngspice 45 | benches, with the kit's .spiceinit and models |
| tclsh 8.6 with tcltest and Tcllib's json | build steps and tests |
| GNU make | the build |
| OpenROAD, KLayout | the test block, from OpenROAD-flow-scripts' flow folder in $FLOW_HOME |
| gnuplot | the fit plots of `make sizes` |
| Icarus Verilog | the tests of the Verilog models of the slice and the bank, and the simulation of the synthesised netlist |
| Yosys 0.69 | the synthesis test (tests/synth.test), which maps a small design onto the typical Liberty with `dfflibmap` and `abc -liberty` |

The kit must be installed under $PDK_ROOT (ihp-sg13g2), and $FLOW_HOME must name OpenROAD-flow-scripts' flow folder. The Makefile sets PDK=ihp-sg13g2 for every tool it starts, because the kit's .spiceinit and xschemrc build their paths from $PDK.

Only a last line of SIGNOFF PASS from `signoff run signoff/ebtaper.toml` means the library is signed off. Until then the run ends in SIGNOFF OPEN, with every open item on the pending list.

## Views

| Folder | Contents |
|---|---|
| cells/NAME/ | NAME.sch and NAME.sym (xschem), NAME.tcl (Magic layout script) |
| template/ | hv_template.tcl, the layout template that every script reads |
| tools/ | the CDL, layout and site LEF steps, the port-name check (tools/portnames.tcl), the track checks (tools/tracks.tcl) and the shuttle DRC driver (tools/shuttle_drc.tcl) |
| le/ | the logical-effort package ebtaper::le and its command size.tcl |
| slice/ | the slice sizing script, the sizes and schematic it writes, the slice's layout script and symbol |
| macro/ | the bank's tiler (Magic), its schematic writer, the steps of a tiled bank that the scaling and far-bit benches share (tile.tcl), the bench of its scaling with N and the composition of the bank with the kit's cells and pads for the shuttle DRC (KLayout Python) |
| char/ | characteriser, benches and studies; char/results holds the committed study figures and the specification's figures (spec.csv) |
| flow/ | the test block: structural Verilog, OpenROAD script, row and halo checks and its timing reports |
| cdl/ | committed CDL netlists, written by tools/cdl.tcl |
| lef/ | committed cell LEFs (Magic's `lef write`) and the site LEF (tools/site_lef.tcl) |
| lib/ | Liberty at typ_3p30V_25C and slow_3p00V_25C, the row cells' (ebtaper_CORNER.lib) and the slice's (ebtaper_slice_CORNER.lib), written by char/liberty.tcl, and the bank's (ebtaper_bank2_CORNER.lib), written from the slice's by char/bank.tcl |
| verilog/ | Verilog models of the logic cells and the slice with specify delays and timing checks, written by char/verilog.tcl |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| doc/ | cell table, characterisation, logical-effort notes, the slice, the bank, the test block, the shuttle DRC and the design review table |
| doc/datasheets/ | one page per cell, the slice and the bank, each with a picture of its layout, written by char/datasheet.tcl and char/datasheet_png.py |

The committed views must equal the ones a build writes; the sign-off's rebuilt check compares them. After a change to a cell, `make views` copies the new views in. GDS, extraction output and waveforms stay in build/.
