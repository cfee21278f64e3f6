<!-- ebtaper_inv_1, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_inv_1

Inverter of unit drive, the reference of the library's logical effort: its input capacitance is one unit and its slope at the typical corner is the delay unit tau. It is 1.920 x 7.560 um (14.52 um², 4 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_inv_1 is 1.44 x 3.78 um (5.443 um²).

![ebtaper_inv_1 layout](ebtaper_inv_1.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 5.004 | 4.791 | Metal1 |
| Y | output | `!A` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 4 fF | 0.06 ns, 30 fF | 0.06 ns, 150 fF | 0.35 ns, 4 fF | 0.35 ns, 30 fF | 0.35 ns, 150 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to Y | rise | 0.05274 / 0.04131 | 0.1637 / 0.1941 | 0.6703 / 0.9179 | 0.1061 / 0.09235 | 0.2606 / 0.2268 | 0.7639 / 0.9180 |
| typ_3p30V_25C | A to Y | fall | 0.05312 / 0.04001 | 0.1734 / 0.1944 | 0.7225 / 0.9236 | 0.08867 / 0.09399 | 0.2525 / 0.2293 | 0.7969 / 0.9237 |
| slow_3p00V_25C | A to Y | rise | 0.06374 / 0.05223 | 0.2132 / 0.2621 | 0.8924 / 1.239 | 0.1255 / 0.1011 | 0.3119 / 0.2824 | 0.9886 / 1.239 |
| slow_3p00V_25C | A to Y | fall | 0.06219 / 0.04570 | 0.2090 / 0.2336 | 0.8758 / 1.109 | 0.1069 / 0.09965 | 0.2953 / 0.2581 | 0.9586 / 1.109 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to Y energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 0.2770 (`!A`) | 0.7563 (`A`) | 36.53 |
| slow_3p00V_25C | 0.04429 (`!A`) | 0.08853 (`A`) | 29.60 |

## Logical effort
From the fan-out study (char/results/effort.tcl), in units of ebtaper_inv_1's input capacitance and the corner's tau.

| Input | g typ_3p30V_25C | p typ_3p30V_25C | g slow_3p00V_25C | p slow_3p00V_25C |
|---|---|---|---|---|
| A | 1 | 0.7204 | 1 | 0.7412 |
