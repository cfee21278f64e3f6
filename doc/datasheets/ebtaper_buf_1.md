<!-- ebtaper_buf_1, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_buf_1

Buffer of two inverters, the second ebtaper_inv_1's devices and the first smaller, so that synthesis can map onto the library. It is 2.880 x 7.560 um (21.77 um², 6 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_buf_1 is 1.92 x 3.78 um (7.258 um²).

![ebtaper_buf_1 layout](ebtaper_buf_1.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| A | input |  | 4.295 | 4.141 | Metal1 |
| X | output | `A` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 4 fF | 0.06 ns, 30 fF | 0.06 ns, 150 fF | 0.35 ns, 4 fF | 0.35 ns, 30 fF | 0.35 ns, 150 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | A to X | rise | 0.1159 / 0.04370 | 0.2298 / 0.1956 | 0.7368 / 0.9192 | 0.1719 / 0.05104 | 0.2869 / 0.1974 | 0.7930 / 0.9192 |
| typ_3p30V_25C | A to X | fall | 0.1173 / 0.04314 | 0.2410 / 0.1959 | 0.7910 / 0.9247 | 0.1869 / 0.05053 | 0.3117 / 0.1980 | 0.8593 / 0.9246 |
| slow_3p00V_25C | A to X | rise | 0.1410 / 0.05641 | 0.2926 / 0.2631 | 0.9723 / 1.240 | 0.2057 / 0.06274 | 0.3582 / 0.2642 | 1.037 / 1.240 |
| slow_3p00V_25C | A to X | fall | 0.1457 / 0.05331 | 0.2973 / 0.2362 | 0.9655 / 1.110 | 0.2221 / 0.05953 | 0.3755 / 0.2379 | 1.042 / 1.110 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | A to X energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 0.8641 (`A`) | 0.9614 (`!A`) | 115.2 |
| slow_3p00V_25C | 0.1142 (`A`) | 0.1229 (`!A`) | 91.77 |
