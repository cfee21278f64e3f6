<!-- ebtaper_nand2_1, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_nand2_1

Two-input NAND with the series nmos widened, so that each input's worst drive is close to ebtaper_inv_1's. It is 2.880 x 7.560 um (21.77 um², 6 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_nand2_1 is 1.92 x 3.78 um (7.258 um²).

![ebtaper_nand2_1 layout](ebtaper_nand2_1.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 5.715 | 5.463 | Metal1 |
| B | input |  | 5.587 | 5.33 | Metal1 |
| Y | output | `!(A&B)` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 4 fF | 0.06 ns, 30 fF | 0.06 ns, 150 fF | 0.35 ns, 4 fF | 0.35 ns, 30 fF | 0.35 ns, 150 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to Y | rise | 0.05786 / 0.04315 | 0.1702 / 0.1976 | 0.6775 / 0.9214 | 0.1162 / 0.09501 | 0.2669 / 0.2278 | 0.7707 / 0.9215 |
| typ_3p30V_25C | A to Y | fall | 0.05876 / 0.04997 | 0.1883 / 0.2220 | 0.7782 / 1.028 | 0.09269 / 0.1017 | 0.2593 / 0.2534 | 0.8431 / 1.028 |
| typ_3p30V_25C | B to Y | rise | 0.06627 / 0.05384 | 0.1773 / 0.2094 | 0.6838 / 0.9333 | 0.1382 / 0.1064 | 0.2770 / 0.2375 | 0.7780 / 0.9332 |
| typ_3p30V_25C | B to Y | fall | 0.06107 / 0.04951 | 0.1915 / 0.2220 | 0.7819 / 1.028 | 0.07653 / 0.1005 | 0.2320 / 0.2467 | 0.8182 / 1.028 |
| slow_3p00V_25C | A to Y | rise | 0.07037 / 0.05575 | 0.2215 / 0.2669 | 0.9016 / 1.244 | 0.1369 / 0.1041 | 0.3191 / 0.2850 | 0.9972 / 1.244 |
| slow_3p00V_25C | A to Y | fall | 0.06913 / 0.05696 | 0.2267 / 0.2638 | 0.9410 / 1.223 | 0.1108 / 0.1080 | 0.3034 / 0.2858 | 1.014 / 1.223 |
| slow_3p00V_25C | B to Y | rise | 0.08180 / 0.06918 | 0.2311 / 0.2809 | 0.9103 / 1.258 | 0.1599 / 0.1165 | 0.3309 / 0.2973 | 1.007 / 1.258 |
| slow_3p00V_25C | B to Y | fall | 0.07390 / 0.05668 | 0.2320 / 0.2638 | 0.9468 / 1.222 | 0.09778 / 0.1034 | 0.2814 / 0.2810 | 0.9941 / 1.223 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 0.06971 (`!A&!B`) | 1.511 (`A&B`) | 48.32 |
| slow_3p00V_25C | 0.02011 (`!A&!B`) | 0.1758 (`A&B`) | 39.11 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A | 1.152 | 0.9724 | 1.14 | 0.9865 |
| B | 1.101 | 1.238 | 1.088 | 1.26 |
