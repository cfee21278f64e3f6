<!-- ebtaper_tiehi, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_tiehi

Constant high for an unused input, the output driven through a pmos whose gate is held low. It is 1.920 x 7.560 um (14.52 um², 4 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_tiehi is 1.92 x 3.78 um (7.258 um²).

![ebtaper_tiehi layout](ebtaper_tiehi.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| Y | output | `1` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| Y |
|---|
| 1 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) |
|---|---|---|
| typ_3p30V_25C | 0.0003300 | 0.0003300 |
| slow_3p00V_25C | 0.0003000 | 0.0003000 |
