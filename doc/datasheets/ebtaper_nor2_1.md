<!-- ebtaper_nor2_1, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_nor2_1

Two-input NOR with the series pmos widened, so that each input's worst drive is close to ebtaper_inv_1's. It is 2.880 x 7.560 um (21.77 um², 6 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_nor2_1 is 1.92 x 3.78 um (7.258 um²).

![ebtaper_nor2_1 layout](ebtaper_nor2_1.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 5.961 | 5.674 | Metal1 |
| B | input |  | 6.146 | 5.86 | Metal1 |
| Y | output | `!(A|B)` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 4 fF | 0.06 ns, 30 fF | 0.06 ns, 150 fF | 0.35 ns, 4 fF | 0.35 ns, 30 fF | 0.35 ns, 150 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to Y | rise | 0.06919 / 0.05834 | 0.2055 / 0.2444 | 0.8221 / 1.111 | 0.09271 / 0.1092 | 0.2516 / 0.2672 | 0.8639 / 1.111 |
| typ_3p30V_25C | A to Y | fall | 0.08250 / 0.06317 | 0.2117 / 0.2315 | 0.7948 / 1.005 | 0.1481 / 0.1160 | 0.2947 / 0.2552 | 0.8695 / 1.005 |
| typ_3p30V_25C | B to Y | rise | 0.06220 / 0.05867 | 0.1976 / 0.2444 | 0.8138 / 1.111 | 0.1138 / 0.1070 | 0.2828 / 0.2707 | 0.8921 / 1.111 |
| typ_3p30V_25C | B to Y | fall | 0.06400 / 0.04390 | 0.1941 / 0.2106 | 0.7778 / 0.9841 | 0.1093 / 0.09653 | 0.2737 / 0.2381 | 0.8515 / 0.9841 |
| slow_3p00V_25C | A to Y | rise | 0.08926 / 0.07677 | 0.2746 / 0.3312 | 1.114 / 1.506 | 0.1178 / 0.1181 | 0.3208 / 0.3441 | 1.158 / 1.506 |
| slow_3p00V_25C | A to Y | fall | 0.09748 / 0.07457 | 0.2551 / 0.2763 | 0.9638 / 1.205 | 0.1701 / 0.1226 | 0.3417 / 0.2910 | 1.046 / 1.205 |
| slow_3p00V_25C | B to Y | rise | 0.07844 / 0.07628 | 0.2636 / 0.3312 | 1.103 / 1.506 | 0.1399 / 0.1223 | 0.3507 / 0.3453 | 1.186 / 1.506 |
| slow_3p00V_25C | B to Y | fall | 0.07564 / 0.05207 | 0.2342 / 0.2533 | 0.9432 / 1.182 | 0.1290 / 0.1032 | 0.3184 / 0.2712 | 1.025 / 1.182 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 0.5136 (`!A&!B`) | 1.136 (`!A&B`) | 79.90 |
| slow_3p00V_25C | 0.05261 (`A&B`) | 0.1291 (`!A&B`) | 63.95 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A | 1.262 | 1.67 | 1.268 | 1.71 |
| B | 1.316 | 1.118 | 1.334 | 1.165 |
