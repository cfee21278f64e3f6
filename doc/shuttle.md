# Shuttle DRC

`make shuttle-drc` runs the kit's own DRC runner, run_drc.py from libs.tech/klayout/tech/drc, with its density rules (on by default) and `--antenna`, twice: on ebtaper_bank2 alone, and on ebtaper_compose, a small composition of the bank with the kind of neighbours it has on a chip. tools/shuttle_drc.tcl drives both runs and writes build/shuttle/report.md. For each run the report gives the command line, the decks that ran (main, antenna, density and sg13g2_maximal), the time, the largest memory that the deck's KLayout runs logged, each layer's density, and the markers of every rule with its text from the deck. A run that does not finish, a report database that cannot be read, or a set of rules with markers that differs from the one run_drc.py names fails the target, but markers do not. A crash of KLayout in one of the kit's decks fails the target too, because run_drc.py then stops with a Python traceback before its closing line of total run time, and tools/shuttle_drc.tcl reports that run_drc.py did not finish and does not run the deck again. Such a crash was seen once, as signal 11 in the sg13g2_maximal deck, and 14 reruns of the same composition all finished. The test shuttle-report-pending (tests/shuttle.test) fails unless every rule with markers in the report is a row of signoff/pending with its marker count.

macro/compose.py, a KLayout Python script, writes the composition. The bank sits at the origin, and one sg13g2_IOPadTriOut30mA of the kit sits under each slice (two for ebtaper_bank2), its core edge one halo (2.5 um, from the template) below the bank. Two rows of the kit's 1.2 V sg13g2_stdcell cells (flip-flops, inverters, NAND2, buffers, decaps and fill) lie one halo above the bank, the lower row flipped so that its NWell faces the bank's. A 30.72 um row of the same cells lies one halo to the left and one to the right of the bank, level with its NWell half. Nothing connects the bank to its neighbours, so each keeps its own supply nets, as the 1.2 V core and the pad ring do on a chip. The kit's cells are placed from the kit's GDS as they are, and only the bank is ours. The test block (Test block) has neither 1.2 V rows nor pads, which is why the composition exists (design review R5).

## Results

The figures below come from one run of `time make shuttle-drc` on this 8-core machine, with build/shuttle/report.md as it wrote it. The run took 76 s of wall time, 23.6 s for the bank and 50.4 s for the composition, and the largest memory that the deck's KLayout runs logged was 519 MB.

| Run | Rule | Markers | Found | Bound of the deck |
|---|---|---|---|---|
| ebtaper_bank2 | AFil.g | 1 | Activ 15.04% | at least 35% |
| ebtaper_bank2 | M1.j | 1 | Metal1 24.13% | at least 35% |
| ebtaper_bank2 | M2.j | 1 | Metal2 2.77% | at least 35% |
| ebtaper_bank2 | M3.j | 1 | Metal3 2.70% | at least 35% |
| ebtaper_bank2 | M5.k | 1 | Metal5 73.09% | at most 60% |
| ebtaper_bank2 | TM1.c | 1 | TopMetal1 0% | at least 25% |
| ebtaper_bank2 | TM2.c | 1 | TopMetal2 0% | at least 25% |
| ebtaper_compose | AFil.g | 1 | Activ 30.13% | at least 35% |
| ebtaper_compose | GFil.g | 1 | GatPoly 2.14% | at least 15% |
| ebtaper_compose | M1.j | 1 | Metal1 29.36% | at least 35% |
| ebtaper_compose | M2.j | 1 | Metal2 4.44% | at least 35% |
| ebtaper_compose | metal1_pin_Offgrid | 12 | pins off the grid in the pad's clamps | 5 nm grid |

No spacing, width, enclosure, well, antenna or latch-up rule gives a marker, on the bank or in the composition. In particular, NW.b1 (1.8 um between NWells of different nets), pSD, ThickGateOx and the antenna rules find nothing between the bank and the kit's rows and pads at the 2.5 um halo.

Every marker is a global density or lies inside the kit's pad. The global densities are rules over the whole chip, and a bank alone never meets them. A shuttle team runs the kit's filler (the sg13g2_filler_ActGatP, sg13g2_filler_Metal and sg13g2_filler_TopMetal macros, or libs.tech/klayout/tech/scripts/filler.py) on the whole chip and then the kit's deck with density on. The bank draws no nofill shapes, so that filler may also put fill inside the bank's outline, and the bank's characterisation did not include such fill.

In the composition, the two pads make up 63% of the box. They cover 45.12% of their own 80 by 180 um with Activ and 1.38% with GatPoly, while the kit's rows have 31.76% Activ and the bank 15.04%. The box also holds the empty corners beside the pads, so Activ falls short of 35% over it, and GatPoly far short of 15%.

Metal3, Metal4 and Metal5 stay under the 60% maximum of M3.k, M4.k and M5.k in the composition (51.98%, 53.39% and 53.98%), although the pads cover 82.4 to 82.6% of their own box with each of these layers. The figure rises with the pads' share of the box. An earlier composition with four pads under a bank of four slices, in which the pads made up 74% of the box, went over 60% on all three, so these maxima, too, are for the whole chip to meet.

The 12 markers of metal1_pin_Offgrid lie inside the kit's sg13g2_Clamp_P15N15D and sg13g2_Clamp_N15N15D, subcells of the pad, as the kit's GDS draws them. The deck reports them once per cell, so their count does not grow with the number of pads. The composition places the pads on the 5 nm grid, and none of these markers is in the bank.

Each rule with markers is a miss row of signoff/pending, miss:shuttle_bank_RULE or miss:shuttle_compose_RULE, with its count and reason.

Metal5 is the bank's own. Its 3.0 um supply bars, which the far-bit row of a 16-slice bank needs (The bank, Far bit of a long bank), cover 73.09% of ebtaper_bank2, over the 60% of M5.k. The 2.2 um Metal4 bars under them bring Metal4 to 54.91%, under the 60% of M4.k and over the 35% of M4.j. M5.k is a global density like the minima above, which the rest of a chip and its fill settle: a bank of 16 slices is about 10,500 um² of a die. The rule that a dense block could break locally is the window rule M5Fil.k, at most 75% of Metal5 in any 800 by 800 um. The kit's deck runs it, but on a layout smaller than its window it gives no marker either way, since M1Fil.h (at least 25%) gives none on the bank although Metal1 covers 24.13% of it. The report therefore gives the share of one window that the layout can fill. ebtaper_bank2 covers 0.205% of a window and its Metal5 fills 0.150%. A 16-slice bank is 1,280.96 um long, so a window holds at most 800 um of it, 4,800 um² of bar, which is 0.75% of the window. The bars thus take at most 0.75 points of the rule's 75%, and the chip's own Metal5 and fill in that window may reach 74.25%. An earlier layout had narrowed the spines from 3.0 to 2.2 um to keep the bank under 60%, and the middle bit of a 16-slice bank fed at the very ends of those bars then missed the far-bit row.

## Budget

`make shuttle-drc` took 77 s on this machine, and its deck runs logged at most 562 MB, far inside the 60 minutes of a CI run. `make check`, which .ci/run calls, therefore runs it before the tests.
