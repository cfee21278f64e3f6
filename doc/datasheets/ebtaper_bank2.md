<!-- ebtaper_bank2, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_bank2

Two slices abutted at the pad pitch between two end caps, each slice's pins a bit of a bus; macro/tiler.tcl tiles the N of a pad side the same way. It is 160.960 x 8.160 um (1313 um²). Bit k of every bus is slice k, from 0.48 + 80 k um of the bank's left edge, under pad k of the side (k from 0 to 1); pads numbered the other way take bit 1 - k.

![ebtaper_bank2 layout](ebtaper_bank2.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| D[k] | input |  | 13.38 | 13.19 | Metal2 |
| OE[k] | input |  | 5.946 | 5.691 | Metal2 |
| GATE[k] | input |  | 6.045 | 5.829 | Metal2 |
| RESET_B[k] | input |  | 5.148 | 4.944 | Metal2 |
| PGATE[k] | output | `!(D&IQ)` |  |  | Metal2 |
| NGATE[k] | output | `!D&IQ` |  |  | Metal2 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal5 |

## Function
IQ is the stored bit: it follows `OE` while `GATE` is high and is cleared while `!RESET_B` holds.

| D | IQ | PGATE | NGATE |
|---|---|---|---|
| 0 | 0 | 1 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_bank2_typ_3p30V_25C.lib, ebtaper_bank2_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, load 1 | 0.06 ns, load 2 | 0.06 ns, load 3 | 0.35 ns, load 1 | 0.35 ns, load 2 | 0.35 ns, load 3 |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | D to PGATE (140/420/840 fF) | rise | 0.3551 / 0.08655 | 0.4377 / 0.1867 | 0.5532 / 0.3458 | 0.4487 / 0.08762 | 0.5313 / 0.1871 | 0.6467 / 0.3459 |
| typ_3p30V_25C | D to PGATE (140/420/840 fF) | fall | 0.3682 / 0.08853 | 0.4575 / 0.1879 | 0.5815 / 0.3460 | 0.4392 / 0.08943 | 0.5284 / 0.1883 | 0.6524 / 0.3462 |
| typ_3p30V_25C | D to NGATE (50/150/300 fF) | rise | 0.3058 / 0.06139 | 0.3633 / 0.1329 | 0.4451 / 0.2467 | 0.3902 / 0.06267 | 0.4477 / 0.1334 | 0.5294 / 0.2468 |
| typ_3p30V_25C | D to NGATE (50/150/300 fF) | fall | 0.2980 / 0.06024 | 0.3601 / 0.1323 | 0.4483 / 0.2462 | 0.3778 / 0.06160 | 0.4399 / 0.1328 | 0.5280 / 0.2464 |
| slow_3p00V_25C | D to PGATE (140/420/840 fF) | rise | 0.4437 / 0.1086 | 0.5515 / 0.2441 | 0.7047 / 0.4588 | 0.5392 / 0.1094 | 0.6469 / 0.2443 | 0.8000 / 0.4589 |
| slow_3p00V_25C | D to PGATE (140/420/840 fF) | fall | 0.4475 / 0.1074 | 0.5578 / 0.2269 | 0.7093 / 0.4158 | 0.5246 / 0.1082 | 0.6350 / 0.2272 | 0.7864 / 0.4159 |
| slow_3p00V_25C | D to NGATE (50/150/300 fF) | rise | 0.3890 / 0.07803 | 0.4646 / 0.1751 | 0.5736 / 0.3285 | 0.4774 / 0.07917 | 0.5530 / 0.1754 | 0.6618 / 0.3286 |
| slow_3p00V_25C | D to NGATE (50/150/300 fF) | fall | 0.3602 / 0.07258 | 0.4367 / 0.1592 | 0.5442 / 0.2954 | 0.4447 / 0.07367 | 0.5212 / 0.1596 | 0.6286 / 0.2955 |

| Other arcs and checks, rise / fall in ns at 0.06 ns and the middle load, or at the only point of a one-point table | typ_3p30V_25C | slow_3p00V_25C |
|---|---|---|
| OE | setup to GATE falling 0.005290/0.1312; hold to GATE falling -0.004761/-0.1307; to PGATE 0.7586/0.7237; to NGATE 0.7054/0.7603 | setup to GATE falling 0.004761/0.1613; hold to GATE falling -0.004232/-0.1608; to PGATE 0.9631/0.8898; to NGATE 0.8849/0.9507 |
| GATE | width 0.2232; to PGATE 0.8036/0.8292; to NGATE 0.8116/0.8053 | width 0.2605; to PGATE 1.013/1.022; to NGATE 1.018/1.000 |
| RESET_B | recovery to GATE falling -0.007406; removal to GATE falling 0.007935; width 0.4052; to PGATE 0.7721/0.7328; to NGATE 0.7145/0.7733 | recovery to GATE falling 0.0005290; removal to GATE falling 0; width 0.4716; to PGATE 0.9741/0.9002; to NGATE 0.8959/0.9607 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | D to PGATE energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 34.65 (`!D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]`) | 44.55 (`!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&!GATE[1]&RESET_B[1]&!PGATE[1]&!NGATE[1]`) | 1410 |
| slow_3p00V_25C | 4.482 (`!D[0]&OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]`) | 5.543 (`!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&!GATE[1]&RESET_B[1]&!PGATE[1]&!NGATE[1]`) | 1086 |

## Specification
After extraction, from `make spec` (char/results/spec.csv).

| Row | Limit | typ_3p30V_25C | slow_3p00V_25C |
|---|---|---|---|
| taper_pgate_error | at most 15% | 5.66 | 5.03 |
| taper_ngate_error | at most 15% | 8.34 | 7.7 |
| pgate_delay | at most 1.0 ns | 0.484 | 0.6003 |
| ngate_delay | at most 1.0 ns | 0.3902 | 0.497 |
| break_before_make | at most 0 ps (stretch) | 231.8 | 274.0 |
| power_up_off | at most 0.3 V | 2.57069e-05 | 3.24937e-05 |
| bank_far_bit | at most 3% | 1.71 | 1.29 |
