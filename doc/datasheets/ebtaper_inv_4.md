<!-- ebtaper_inv_4, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_inv_4

Inverter of four times ebtaper_inv_1's drive in four fingers; a taper stage of the slice. It is 4.320 x 7.560 um (32.66 um², 9 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_inv_4 is 2.88 x 3.78 um (10.89 um²).

![ebtaper_inv_4 layout](ebtaper_inv_4.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 18.63 | 17.78 | Metal1 |
| Y | output | `!A` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 16 fF | 0.06 ns, 120 fF | 0.06 ns, 600 fF | 0.35 ns, 16 fF | 0.35 ns, 120 fF | 0.35 ns, 600 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to Y | rise | 0.04935 / 0.03783 | 0.1602 / 0.1898 | 0.6671 / 0.9136 | 0.09934 / 0.08725 | 0.2569 / 0.2234 | 0.7606 / 0.9136 |
| typ_3p30V_25C | A to Y | fall | 0.04931 / 0.03654 | 0.1695 / 0.1901 | 0.7186 / 0.9194 | 0.08145 / 0.08885 | 0.2484 / 0.2259 | 0.7930 / 0.9194 |
| slow_3p00V_25C | A to Y | rise | 0.05903 / 0.04701 | 0.2083 / 0.2561 | 0.8879 / 1.233 | 0.1172 / 0.09442 | 0.3072 / 0.2772 | 0.9840 / 1.233 |
| slow_3p00V_25C | A to Y | fall | 0.05733 / 0.04109 | 0.2041 / 0.2282 | 0.8708 / 1.103 | 0.09810 / 0.09351 | 0.2906 / 0.2537 | 0.9537 / 1.103 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 1.086 (`!A`) | 3.022 (`A`) | 112.7 |
| slow_3p00V_25C | 0.1555 (`!A`) | 0.3517 (`A`) | 89.58 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A | 0.9342 | 0.5463 | 0.9312 | 0.5534 |
