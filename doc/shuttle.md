# Shuttle DRC

`make shuttle-drc` runs the kit's own DRC runner, run_drc.py from libs.tech/klayout/tech/drc, with its density rules (on by default) and `--antenna`, twice: on ebtaper_bank4 alone, and on ebtaper_compose, a small composition of the bank with the kind of neighbours it has on a chip. tools/shuttle_drc.tcl drives both runs and writes build/shuttle/report.md: for each run the command line, the decks that ran (main, antenna, density and sg13g2_maximal), the time, the largest memory that the deck's KLayout runs logged, each layer's density, and the markers of every rule with its text from the deck. A run that does not finish, a report database that cannot be read, or a set of rules with markers that differs from the one run_drc.py names fails the target; markers do not. The test shuttle-report-pending (tests/shuttle.test) fails unless every rule with markers in the report is a row of signoff/pending with its marker count.

macro/compose.py, a KLayout Python script, writes the composition. The bank sits at the origin; one sg13g2_IOPadTriOut30mA of the kit sits under each slice, its core edge one halo (2.5 um, from the template) below the bank; two rows of the kit's 1.2 V sg13g2_stdcell cells (flip-flops, inverters, NAND2, buffers, decaps and fill) lie one halo above the bank, the lower row flipped so that its NWell faces the bank's; and a 30.72 um row of the same cells lies one halo to the left and one to the right of the bank, level with its NWell half. Nothing connects the bank to its neighbours, so each keeps its own supply nets, as the 1.2 V core and the pad ring do on a chip. The kit's cells are placed from the kit's GDS as they are; only the bank is ours. The test block (Test block) has neither 1.2 V rows nor pads, which is why the composition exists (design review R5).

## Results

From `make shuttle-drc` on this 8-core machine, while a sign-off run shared the cores; `/usr/bin/time -v make shuttle-drc` gave 85 s of wall time and 0.60 GB of largest resident memory, the bank's run 23.0 s and the composition's 60.2 s of it.

| Run | Rules with markers | Markers |
|---|---|---|
| ebtaper_bank4 | AFil.g, M1.j, M2.j, M3.j, M4.j, TM1.c, TM2.c | 7 |
| ebtaper_compose | GFil.g, M1.j, M2.j, M3.k, M4.k, M5.k, metal1_pin_Offgrid | 18 |

No spacing, width, enclosure, well, antenna or latch-up rule gives a marker, on the bank or in the composition: in particular none of NW.b1 (1.8 um between NWells of different nets), pSD, ThickGateOx or the antenna rules between the bank and the kit's rows and pads at the 2.5 um halo.

Every marker is a global density rule or lies inside the kit's pad:

- Minimum global densities of the bank (AFil.g Activ 15.08% against 35%, M1.j to M4.j Metal1 to Metal4 at 24.16%, 2.78%, 2.71% and 7.18% against 35%, TM1.c and TM2.c no TopMetal against 25%), and of the composition (GFil.g GatPoly 2.45% against 15%, M1.j, M2.j). These rules are over the whole chip, and a bank alone never meets them. A shuttle team runs the kit's filler (the sg13g2_filler_ActGatP, sg13g2_filler_Metal and sg13g2_filler_TopMetal macros, or libs.tech/klayout/tech/scripts/filler.py) on the whole chip and then the kit's deck with density on. The bank draws no nofill shapes, so that filler may also put fill inside the bank's outline; the bank's characterisation did not include such fill.
- Maximum global densities in the composition (M3.k, M4.k, M5.k: 61.08%, 61.12% and 62.77% against 60%). They come from the kit's pads, which cover 82.5 to 82.6% of their own 80 by 180 um with each of Metal3, Metal4 and Metal5 and make up 74% of the composition's box. On a chip the core brings the global figure down; the team checks it on the whole chip.
- metal1_pin_Offgrid (12 markers) lies inside the kit's sg13g2_Clamp_P15N15D and sg13g2_Clamp_N15N15D, subcells of the pad, as the kit's GDS draws them. The composition places the pads on the 5 nm grid, and none of these markers is in the bank.

Each of these is a miss row of signoff/pending, miss:shuttle_bank_RULE or miss:shuttle_compose_RULE, with its count and reason.

One rule was the bank's to fix, and was fixed. With 3.0 um Metal5 supply spines the bank's Metal5 covered 73.31% of its outline, over the 60% of M5.k, a maximum that chip-level fill cannot bring down. The spines are now 2.2 um wide (The slice, Layout), and the bank's Metal5 is at 53.76%; every arcs item of the bank still passes in `signoff run signoff/ebtaper.toml` (The bank, Sign-off and views).

## Budget

`make shuttle-drc` took 85 s and 0.60 GB on this machine, far inside the 60 minutes of a CI run, so `make check`, which .ci/run calls, runs it before the tests.
