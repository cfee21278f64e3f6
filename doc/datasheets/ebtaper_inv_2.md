<!-- ebtaper_inv_2, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_inv_2

Inverter of twice ebtaper_inv_1's drive, ebtaper_inv_1's devices folded into two fingers; a taper stage of the slice. It is 2.880 x 7.560 um (21.77 um², 6 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_inv_2 is 1.92 x 3.78 um (7.258 um²).

![ebtaper_inv_2 layout](ebtaper_inv_2.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 9.435 | 9.008 | Metal1 |
| Y | output | `!A` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 8 fF | 0.06 ns, 60 fF | 0.06 ns, 300 fF | 0.35 ns, 8 fF | 0.35 ns, 60 fF | 0.35 ns, 300 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to Y | rise | 0.04945 / 0.03795 | 0.1602 / 0.1899 | 0.6670 / 0.9138 | 0.09955 / 0.08743 | 0.2570 / 0.2235 | 0.7606 / 0.9139 |
| typ_3p30V_25C | A to Y | fall | 0.04941 / 0.03666 | 0.1696 / 0.1903 | 0.7186 / 0.9195 | 0.08167 / 0.08904 | 0.2485 / 0.2260 | 0.7930 / 0.9195 |
| slow_3p00V_25C | A to Y | rise | 0.05915 / 0.04718 | 0.2084 / 0.2563 | 0.8878 / 1.233 | 0.1174 / 0.09463 | 0.3073 / 0.2773 | 0.9839 / 1.233 |
| slow_3p00V_25C | A to Y | fall | 0.05745 / 0.04126 | 0.2042 / 0.2284 | 0.8709 / 1.103 | 0.09836 / 0.09373 | 0.2907 / 0.2538 | 0.9538 / 1.103 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 0.5430 (`!A`) | 1.511 (`A`) | 56.80 |
| slow_3p00V_25C | 0.07773 (`!A`) | 0.1758 (`A`) | 45.20 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A | 0.9478 | 0.5519 | 0.9455 | 0.5589 |
