<!-- ebtaper_inv_8, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_inv_8

Inverter of eight times ebtaper_inv_1's drive in eight fingers, the largest taper stage; larger stages are repeated instances of it. It is 7.680 x 7.560 um (58.06 um², 16 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_inv_8 is 4.8 x 3.78 um (18.14 um²).

![ebtaper_inv_8 layout](ebtaper_inv_8.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 37.03 | 35.31 | Metal1 |
| Y | output | `!A` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 32 fF | 0.06 ns, 240 fF | 0.06 ns, 1200 fF | 0.35 ns, 32 fF | 0.35 ns, 240 fF | 0.35 ns, 1200 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to Y | rise | 0.04931 / 0.03777 | 0.1602 / 0.1897 | 0.6671 / 0.9136 | 0.09923 / 0.08716 | 0.2569 / 0.2233 | 0.7607 / 0.9136 |
| typ_3p30V_25C | A to Y | fall | 0.04926 / 0.03648 | 0.1695 / 0.1900 | 0.7185 / 0.9192 | 0.08134 / 0.08875 | 0.2484 / 0.2258 | 0.7929 / 0.9193 |
| slow_3p00V_25C | A to Y | rise | 0.05897 / 0.04692 | 0.2083 / 0.2560 | 0.8880 / 1.233 | 0.1171 / 0.09431 | 0.3072 / 0.2771 | 0.9841 / 1.233 |
| slow_3p00V_25C | A to Y | fall | 0.05728 / 0.04102 | 0.2040 / 0.2281 | 0.8707 / 1.103 | 0.09797 / 0.09341 | 0.2906 / 0.2536 | 0.9536 / 1.103 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 2.172 (`!A`) | 6.045 (`A`) | 224.7 |
| slow_3p00V_25C | 0.3110 (`!A`) | 0.7034 (`A`) | 179.2 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A | 0.9273 | 0.5439 | 0.9241 | 0.5504 |
