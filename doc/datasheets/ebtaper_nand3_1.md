<!-- ebtaper_nand3_1, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_nand3_1

Three-input NAND with the series nmos and the pmos widened, so that each input's worst drive is close to ebtaper_inv_1's. It is 3.360 x 7.560 um (25.40 um², 7 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_nand3_1 is 2.4 x 3.78 um (9.072 um²).

![ebtaper_nand3_1 layout](ebtaper_nand3_1.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 7.604 | 7.223 | Metal1 |
| B | input |  | 7.236 | 6.85 | Metal1 |
| C | input |  | 7.059 | 6.674 | Metal1 |
| Y | output | `!(A&B&C)` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 4 fF | 0.06 ns, 30 fF | 0.06 ns, 150 fF | 0.35 ns, 4 fF | 0.35 ns, 30 fF | 0.35 ns, 150 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to Y | rise | 0.05366 / 0.03747 | 0.1301 / 0.1408 | 0.4737 / 0.6307 | 0.1020 / 0.08955 | 0.2195 / 0.1839 | 0.5677 / 0.6310 |
| typ_3p30V_25C | A to Y | fall | 0.06150 / 0.05937 | 0.1764 / 0.2157 | 0.6978 / 0.9426 | 0.1030 / 0.1042 | 0.2453 / 0.2467 | 0.7592 / 0.9426 |
| typ_3p30V_25C | B to Y | rise | 0.06235 / 0.04810 | 0.1381 / 0.1528 | 0.4810 / 0.6430 | 0.1253 / 0.1030 | 0.2315 / 0.1930 | 0.5756 / 0.6430 |
| typ_3p30V_25C | B to Y | fall | 0.06890 / 0.06053 | 0.1849 / 0.2157 | 0.7068 / 0.9426 | 0.09404 / 0.1091 | 0.2285 / 0.2424 | 0.7452 / 0.9426 |
| typ_3p30V_25C | C to Y | rise | 0.06784 / 0.05839 | 0.1450 / 0.1645 | 0.4886 / 0.6549 | 0.1422 / 0.1160 | 0.2419 / 0.2023 | 0.5836 / 0.6549 |
| typ_3p30V_25C | C to Y | fall | 0.07341 / 0.05919 | 0.1897 / 0.2157 | 0.7117 / 0.9426 | 0.07961 / 0.1047 | 0.2080 / 0.2365 | 0.7248 / 0.9426 |
| slow_3p00V_25C | A to Y | rise | 0.06462 / 0.04819 | 0.1677 / 0.1904 | 0.6283 / 0.8513 | 0.1237 / 0.09654 | 0.2636 / 0.2198 | 0.7245 / 0.8514 |
| slow_3p00V_25C | A to Y | fall | 0.07258 / 0.06795 | 0.2123 / 0.2545 | 0.8427 / 1.114 | 0.1191 / 0.1118 | 0.2856 / 0.2775 | 0.9102 / 1.114 |
| slow_3p00V_25C | B to Y | rise | 0.07649 / 0.06165 | 0.1783 / 0.2047 | 0.6382 / 0.8657 | 0.1484 / 0.1100 | 0.2768 / 0.2313 | 0.7349 / 0.8657 |
| slow_3p00V_25C | B to Y | fall | 0.08314 / 0.06895 | 0.2233 / 0.2545 | 0.8538 / 1.114 | 0.1126 / 0.1139 | 0.2732 / 0.2741 | 0.9011 / 1.114 |
| slow_3p00V_25C | C to Y | rise | 0.08441 / 0.07479 | 0.1878 / 0.2189 | 0.6485 / 0.8800 | 0.1662 / 0.1226 | 0.2882 / 0.2431 | 0.7457 / 0.8799 |
| slow_3p00V_25C | C to Y | fall | 0.08974 / 0.06848 | 0.2300 / 0.2545 | 0.8605 / 1.114 | 0.1027 / 0.1058 | 0.2561 / 0.2685 | 0.8852 / 1.114 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 0.06471 (`!A&!B&!C`) | 3.187 (`A&B&C`) | 75.03 |
| slow_3p00V_25C | 0.02267 (`!A&!B&!C`) | 0.3623 (`A&B&C`) | 61.00 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A | 1.2 | 1.188 | 1.169 | 1.205 |
| B | 1.141 | 1.539 | 1.109 | 1.556 |
| C | 1.096 | 1.778 | 1.064 | 1.808 |
