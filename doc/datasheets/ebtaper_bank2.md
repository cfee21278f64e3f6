<!-- ebtaper_bank2, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_bank2

Two slices abutted at the pad pitch between two end caps, each slice's pins a bit of a bus; macro/tiler.tcl tiles the N of a pad side the same way. It is 160.960 x 8.160 um (1313 um²). Bit k of every bus is slice k, from 0.48 + 80 k um of the bank's left edge, under pad k of the side (k from 0 to 1); pads numbered the other way take bit 1 - k.

![ebtaper_bank2 layout](ebtaper_bank2.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| D[k] | input |  | 13.41 | 13.21 | Metal2 |
| OE[k] | input |  | 5.911 | 5.656 | Metal2 |
| GATE[k] | input |  | 6.025 | 5.809 | Metal2 |
| RESET_B[k] | input |  | 5.115 | 4.911 | Metal2 |
| PGATE[k] | output | `!(D&IQ)` |  |  | Metal2 |
| NGATE[k] | output | `!D&IQ` |  |  | Metal2 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal4, Metal5 |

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
| typ_3p30V_25C | D to PGATE (140/420/840 fF) | rise | 0.3542 / 0.08634 | 0.4369 / 0.1866 | 0.5525 / 0.3458 | 0.4478 / 0.08734 | 0.5304 / 0.1870 | 0.6459 / 0.3459 |
| typ_3p30V_25C | D to PGATE (140/420/840 fF) | fall | 0.3674 / 0.08832 | 0.4566 / 0.1877 | 0.5807 / 0.3459 | 0.4383 / 0.08925 | 0.5275 / 0.1881 | 0.6515 / 0.3461 |
| typ_3p30V_25C | D to NGATE (50/150/300 fF) | rise | 0.3049 / 0.06125 | 0.3624 / 0.1328 | 0.4443 / 0.2467 | 0.3893 / 0.06250 | 0.4468 / 0.1333 | 0.5285 / 0.2468 |
| typ_3p30V_25C | D to NGATE (50/150/300 fF) | fall | 0.2971 / 0.06013 | 0.3592 / 0.1322 | 0.4475 / 0.2462 | 0.3769 / 0.06148 | 0.4390 / 0.1327 | 0.5272 / 0.2464 |
| slow_3p00V_25C | D to PGATE (140/420/840 fF) | rise | 0.4426 / 0.1083 | 0.5504 / 0.2439 | 0.7036 / 0.4587 | 0.5380 / 0.1091 | 0.6458 / 0.2441 | 0.7989 / 0.4587 |
| slow_3p00V_25C | D to PGATE (140/420/840 fF) | fall | 0.4463 / 0.1072 | 0.5567 / 0.2267 | 0.7082 / 0.4156 | 0.5235 / 0.1078 | 0.6338 / 0.2270 | 0.7853 / 0.4157 |
| slow_3p00V_25C | D to NGATE (50/150/300 fF) | rise | 0.3878 / 0.07784 | 0.4634 / 0.1750 | 0.5724 / 0.3285 | 0.4763 / 0.07901 | 0.5518 / 0.1752 | 0.6607 / 0.3285 |
| slow_3p00V_25C | D to NGATE (50/150/300 fF) | fall | 0.3591 / 0.07242 | 0.4356 / 0.1591 | 0.5431 / 0.2953 | 0.4436 / 0.07341 | 0.5201 / 0.1595 | 0.6275 / 0.2954 |

| Other arcs and checks, rise / fall in ns at 0.06 ns and the middle load, or at the only point of a one-point table | typ_3p30V_25C | slow_3p00V_25C |
|---|---|---|
| OE | setup to GATE falling 0.004761/0.1307; hold to GATE falling -0.004232/-0.1301; to PGATE 0.7559/0.7214; to NGATE 0.7034/0.7581 | setup to GATE falling 0.004761/0.1608; hold to GATE falling -0.004232/-0.1603; to PGATE 0.9597/0.8868; to NGATE 0.8822/0.9479 |
| GATE | width 0.2227; to PGATE 0.8008/0.8266; to NGATE 0.8093/0.8030 | width 0.2600; to PGATE 1.009/1.018; to NGATE 1.015/0.9971 |
| RESET_B | recovery to GATE falling -0.007406; removal to GATE falling 0.007935; width 0.4039; to PGATE 0.7695/0.7304; to NGATE 0.7125/0.7711 | recovery to GATE falling 0; removal to GATE falling 0.0005290; width 0.4703; to PGATE 0.9707/0.8971; to NGATE 0.8933/0.9579 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | D to PGATE energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 34.67 (`!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&GATE[1]&RESET_B[1]`) | 44.50 (`D[0]&!OE[0]&!GATE[0]&RESET_B[0]&!PGATE[0]&!NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]`) | 1403 |
| slow_3p00V_25C | 4.346 (`!D[0]&!OE[0]&!GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]`) | 5.486 (`!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&!GATE[1]&RESET_B[1]&!PGATE[1]&!NGATE[1]`) | 1081 |

## Specification
After extraction, from `make spec` (char/results/spec.csv).

| Row | Limit | typ_3p30V_25C | slow_3p00V_25C |
|---|---|---|---|
| taper_pgate_error | at most 15% | 5.48 | 4.85 |
| taper_ngate_error | at most 15% | 8.11 | 7.46 |
| pgate_delay | at most 1.0 ns | 0.4832 | 0.5992 |
| ngate_delay | at most 1.0 ns | 0.3894 | 0.4959 |
| break_before_make | at most 0 ps (stretch) | 231.8 | 274.0 |
| power_up_off | at most 0.3 V | 2.57163e-05 | 3.24984e-05 |
| bank_far_bit | at most 3% | 3.42 | 2.62 |
