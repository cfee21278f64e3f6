# Logical effort calculator

The package ebtaper::le (le/logical_effort.tcl) holds the method of the reference page "Gate sizing and logical effort": the stage delay d = g·h + p, the path effort F = G·B·H, the stage effort f = F^(1/N), input sizes worked back from the load, D(N) = N·F^(1/N) + P, the best number of stages, and the Elmore delay of a segmented RC line. Delays are in τ and capacitances in the units of the input, as on the page. The slice sizing and the taper acceptance bench will both call it.

le/size.tcl puts the package behind a command:

    tclsh le/size.tcl -gates "inv nand2 nor2" -cin 1 -cout 64 ?-branch B? ?-stages N? ?-data FILE -corner NAME?

It prints one `name = value` line each for F, f, D, size_1 to size_N, best_stages, best_delay, best_stages_same_sense and best_delay_same_sense. Bad input ends with a message on stderr and exit status 1.

## Gate data

By default the gates are the reference's: INV g 1 p 1, NAND2 g 4/3 p 2, NOR2 g 5/3 p 2. With -data and -corner the figures come from the fan-out study's file (char/results/effort.tcl, doc/characterisation.md), a dict corner → cell set → figures, where the calculator reads `gates` of our cells (`ebtaper`): gate → input → {g G p P}. Lines starting with # are comments. Besides `gates`, the calculator reads the corner's τ and prints tau_ps and each delay again in ps (D_ps, best_delay_ps, best_delay_same_sense_ps); it fails if τ is missing or not positive. A gate in -gates is named by its short name (inv, nand2, nor2), which means its input A, or with its input, as in nand2:B. Stages beyond the given gates are inverters with the inverter's g and p.

## Choices the reference leaves open

| Question | What the calculator does |
|---|---|
| where the branching effort acts | at the output of the first stage, so size_1 stays -cin and the later stages see no branch |
| which N is best | the least D(N) over every N from the number of gates up, either parity; on a tie the smaller N |
| keeping the output's sense | best_stages_same_sense adds only an even number of inverters |
| time to half swing | 0.69 times the RC product, the reference's rounding of ln 2 |

D(N) is convex in N, so the search stops at the first N that is no faster, and after at most 1000 stages.

## Hand check

Each kind of figure is worked once by hand from the reference's own inputs (unit inverter, path INV → NAND2 → NOR2, C_in = 1, C_out = 64; the line of three 1 kΩ, 2 fF segments behind a 10 kΩ driver with 1 fF of drain and a 1 fF load).

| Figure | By hand | Printed |
|---|---|---|
| F | G = 1 × 4/3 × 5/3 = 20/9; F = 20/9 × 1 × 64 = 1280/9 = 142.22 | F = 142.2222222 |
| size_3 (NOR2 input) | f = 142.22^(1/3) = 5.2198 (5.22³ = 142.24); 5/3 × 64 / 5.2198 = 106.667 / 5.2198 = 20.435 | size_3 = 20.4349182 |
| D | 3 × 5.2198 + (1 + 2 + 2) = 15.659 + 5 = 20.659 | D = 20.65947056 |
| best N | D(3) = 20.659; D(4) = 4 × 142.22^(1/4) + 6 = 4 × 3.4534 + 6 = 19.813; D(5) = 5 × 142.22^(1/5) + 7 = 5 × 2.6952 + 7 = 20.476; D(4) is least | best_stages = 4, best_delay = 19.81344034 |
| Elmore delay | 10 × 1 + 11 × 2 + 12 × 2 + 13 × 2 + 13 × 1 = 10 + 22 + 24 + 26 + 13 = 95 ps; 0.69 × 95 = 65.55 ps | rc = 95, delay = 65.55 |

The first four were printed by `tclsh le/size.tcl -gates "inv nand2 nor2" -cin 1 -cout 64`, the last by

    echo 'lappend auto_path le; package require ebtaper::le
    set rc [ebtaper::le::elmore 10 1 {{1 2} {1 2} {1 2}} 1]
    puts "rc = $rc"; puts "delay = [ebtaper::le::half_swing_delay $rc]"' | tclsh

## A path through a NAND3

The fan-out study measures ebtaper_nand3_1 and ebtaper_a21oi_1 as well (nand3 with inputs A, B, C and a21oi with A1, A2, B1), so with -data the calculator takes them like the other gates. At typ_3p30V_25C the study gives INV g 1 p 0.7204, NAND3 input A g 1.2 p 1.188 and NOR2 input A g 1.262 p 1.67, with τ = 30.42 ps. The NAND3's g is well under the reference's 5/3 for a NAND3 of equal stacks, because its series nmos are widened to give each input about the inverter's drive (Cells, NAND3, AOI21 and buffer), which also raises its input capacitance to 1.52 inverter inputs. For the path INV → NAND3 → NOR2 with C_in = 1 and C_out = 64:

| Figure | By hand | Printed |
|---|---|---|
| F | G = 1 × 1.2 × 1.262 = 1.5144; F = 1.5144 × 64 = 96.92 | F = 96.9216 |
| f | 96.92^(1/3) = e^(4.5739/3) = e^1.52464 = 4.5935 | f = 4.593462674 |
| size_3 (NOR2 input) | 1.262 × 64 / 4.5935 = 80.768 / 4.5935 = 17.583 | size_3 = 17.58324944 |
| D | 3 × 4.5935 + (0.7204 + 1.188 + 1.67) = 13.780 + 3.578 = 17.358 τ, 528.0 ps | D = 17.35878802, D_ps = 528.0543316 |

The printed column is `tclsh le/size.tcl -gates "inv nand3 nor2" -cin 1 -cout 64 -data char/results/effort.tcl -corner typ_3p30V_25C`, and the test le-nand3-path holds it to these figures. A fourth stage would be faster (best_delay 16.85 τ), but it inverts the output.

## Tests

tests/le.test reproduces every worked number of the page to the digits it prints, checks the choice of N below, at and above the number of gates, the command's output against the package, the limits (a load just above and just below the input, one stage) and each kind of bad input. The planted fault tests/faults/le_fewer_stages.patch makes the calculator count one stage fewer; the [[fault]] entry le_fewer_stages in signoff/ebtaper.toml runs the calculator tests on it, and `signoff run signoff/ebtaper.toml` reports it caught.
