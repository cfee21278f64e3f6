<!-- ebtaper_a21oi_1, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_a21oi_1

AND-OR-invert, Y = !((A1 & A2) | B1), with every device in two fingers and the series stacks widened, so that each input's worst drive is close to ebtaper_inv_1's. It is 5.760 x 7.560 um (43.55 um², 12 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_a21oi_1 is 2.4 x 3.78 um (9.072 um²).

![ebtaper_a21oi_1 layout](ebtaper_a21oi_1.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A1 | input |  | 13.41 | 12.82 | Metal1 |
| A2 | input |  | 11.32 | 10.73 | Metal1 |
| B1 | input |  | 11.64 | 11.17 | Metal1 |
| Y | output | `!((A1&A2)|B1)` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 4 fF | 0.06 ns, 30 fF | 0.06 ns, 150 fF | 0.35 ns, 4 fF | 0.35 ns, 30 fF | 0.35 ns, 150 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A1 to Y | rise | 0.07028 / 0.04999 | 0.1531 / 0.1584 | 0.5147 / 0.6633 | 0.09510 / 0.1009 | 0.1957 / 0.1921 | 0.5585 / 0.6643 |
| typ_3p30V_25C | A1 to Y | fall | 0.07980 / 0.06324 | 0.1551 / 0.1616 | 0.4861 / 0.6116 | 0.1344 / 0.1146 | 0.2262 / 0.2006 | 0.5536 / 0.6123 |
| typ_3p30V_25C | A2 to Y | rise | 0.08102 / 0.06418 | 0.1609 / 0.1731 | 0.5205 / 0.6780 | 0.1174 / 0.1128 | 0.2091 / 0.2034 | 0.5665 / 0.6789 |
| typ_3p30V_25C | A2 to Y | fall | 0.08061 / 0.06373 | 0.1560 / 0.1615 | 0.4871 / 0.6115 | 0.1121 / 0.1127 | 0.1983 / 0.1940 | 0.5267 / 0.6135 |
| typ_3p30V_25C | B1 to Y | rise | 0.06932 / 0.06414 | 0.1489 / 0.1731 | 0.5084 / 0.6779 | 0.1230 / 0.1130 | 0.2285 / 0.2117 | 0.5876 / 0.6778 |
| typ_3p30V_25C | B1 to Y | fall | 0.06698 / 0.05838 | 0.1557 / 0.1678 | 0.5404 / 0.6760 | 0.1226 / 0.1173 | 0.2343 / 0.2061 | 0.6156 / 0.6760 |
| slow_3p00V_25C | A1 to Y | rise | 0.09013 / 0.06649 | 0.2028 / 0.2148 | 0.6948 / 0.8992 | 0.1193 / 0.1066 | 0.2465 / 0.2359 | 0.7395 / 0.8992 |
| slow_3p00V_25C | A1 to Y | fall | 0.09414 / 0.07339 | 0.1859 / 0.1899 | 0.5872 / 0.7253 | 0.1547 / 0.1191 | 0.2628 / 0.2192 | 0.6608 / 0.7253 |
| slow_3p00V_25C | A2 to Y | rise | 0.1044 / 0.08407 | 0.2130 / 0.2325 | 0.7027 / 0.9170 | 0.1422 / 0.1198 | 0.2617 / 0.2508 | 0.7498 / 0.9170 |
| slow_3p00V_25C | A2 to Y | fall | 0.09681 / 0.07341 | 0.1884 / 0.1900 | 0.5898 / 0.7253 | 0.1351 / 0.1139 | 0.2380 / 0.2128 | 0.6383 / 0.7253 |
| slow_3p00V_25C | B1 to Y | rise | 0.08794 / 0.08328 | 0.1967 / 0.2325 | 0.6865 / 0.9169 | 0.1527 / 0.1279 | 0.2839 / 0.2580 | 0.7701 / 0.9170 |
| slow_3p00V_25C | B1 to Y | fall | 0.07785 / 0.06836 | 0.1866 / 0.2014 | 0.6565 / 0.8144 | 0.1378 / 0.1252 | 0.2715 / 0.2298 | 0.7390 / 0.8145 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A1 to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 0.5181 (`!A1&!A2&!B1`) | 2.138 (`A1&A2&!B1`) | 170.9 |
| slow_3p00V_25C | 0.08908 (`!A1&!A2&!B1`) | 0.3921 (`A1&A2&!B1`) | 137.6 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A1 | 1.571 | 2.01 | 1.574 | 2.054 |
| A2 | 1.309 | 2.223 | 1.307 | 2.272 |
| B1 | 1.38 | 1.168 | 1.392 | 1.217 |
