<!-- ebtaper_dlhrq_1, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_dlhrq_1

Latch with an active-low clear: Q follows D while GATE is high and holds when GATE falls, and RESET_B low clears Q whatever GATE does. It is 9.120 x 7.560 um (68.95 um², 19 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_dlhrq_1 is 7.2 x 3.78 um (27.22 um²).

![ebtaper_dlhrq_1 layout](ebtaper_dlhrq_1.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| D | input |  | 5.271 | 5.011 | Metal1 |
| GATE | input |  | 5.303 | 5.088 | Metal1 |
| RESET_B | input |  | 4.556 | 4.343 | Metal1 |
| Q | output | `IQ` |  |  | Metal1 |
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |

## Function
IQ is the stored bit: it follows `D` while `GATE` is high and is cleared while `!RESET_B` holds.

| IQ | Q |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing
Delay / transition in ns at two input slews and three output loads, points of the tables, at the typical and the slowest corner; every table is in ebtaper_typ_3p30V_25C.lib, ebtaper_slow_3p00V_25C.lib.

| Corner | Arc | Edge | 0.06 ns, 4 fF | 0.06 ns, 30 fF | 0.06 ns, 150 fF | 0.35 ns, 4 fF | 0.35 ns, 30 fF | 0.35 ns, 150 fF |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | D to Q | rise | 0.1911 / 0.05906 | 0.3245 / 0.2114 | 0.8374 / 0.9202 | 0.2315 / 0.06271 | 0.3662 / 0.2137 | 0.8780 / 0.9203 |
| typ_3p30V_25C | D to Q | fall | 0.2184 / 0.06478 | 0.3628 / 0.2122 | 0.9156 / 0.9252 | 0.2716 / 0.06817 | 0.4162 / 0.2137 | 0.9678 / 0.9252 |
| typ_3p30V_25C | GATE to Q | rise | 0.2934 / 0.05902 | 0.4272 / 0.2118 | 0.9408 / 0.9201 | 0.3558 / 0.05895 | 0.4896 / 0.2118 | 1.001 / 0.9200 |
| typ_3p30V_25C | GATE to Q | fall | 0.2616 / 0.06425 | 0.4064 / 0.2120 | 0.9593 / 0.9251 | 0.3236 / 0.06457 | 0.4683 / 0.2121 | 1.020 / 0.9253 |
| typ_3p30V_25C | RESET_B to Q | rise | 0.2005 / 0.05905 | 0.3343 / 0.2115 | 0.8476 / 0.9202 | 0.2137 / 0.06222 | 0.3486 / 0.2134 | 0.8613 / 0.9202 |
| typ_3p30V_25C | RESET_B to Q | fall | 0.2289 / 0.07342 | 0.3779 / 0.2165 | 0.9299 / 0.9255 | 0.3333 / 0.07451 | 0.4810 / 0.2171 | 1.032 / 0.9256 |
| slow_3p00V_25C | D to Q | rise | 0.2313 / 0.07237 | 0.4040 / 0.2777 | 1.089 / 1.240 | 0.2772 / 0.07504 | 0.4505 / 0.2787 | 1.135 / 1.240 |
| slow_3p00V_25C | D to Q | fall | 0.2832 / 0.08037 | 0.4647 / 0.2593 | 1.138 / 1.112 | 0.3322 / 0.08199 | 0.5133 / 0.2599 | 1.187 / 1.112 |
| slow_3p00V_25C | GATE to Q | rise | 0.3596 / 0.07239 | 0.5325 / 0.2779 | 1.219 / 1.240 | 0.4300 / 0.07238 | 0.6029 / 0.2779 | 1.287 / 1.240 |
| slow_3p00V_25C | GATE to Q | fall | 0.3310 / 0.07964 | 0.5127 / 0.2590 | 1.187 / 1.112 | 0.4015 / 0.07970 | 0.5831 / 0.2590 | 1.257 / 1.112 |
| slow_3p00V_25C | RESET_B to Q | rise | 0.2426 / 0.07238 | 0.4156 / 0.2776 | 1.101 / 1.240 | 0.2668 / 0.07448 | 0.4402 / 0.2784 | 1.126 / 1.240 |
| slow_3p00V_25C | RESET_B to Q | fall | 0.2906 / 0.09013 | 0.4784 / 0.2641 | 1.152 / 1.112 | 0.3928 / 0.09015 | 0.5800 / 0.2644 | 1.254 / 1.112 |

| Other arcs and checks, rise / fall in ns at 0.06 ns and the middle load, or at the only point of a one-point table | typ_3p30V_25C | slow_3p00V_25C |
|---|---|---|
| D | setup to GATE falling 0.03984/0.1169; hold to GATE falling -0.01758/-0.1049 | setup to GATE falling 0.03955/0.1576; hold to GATE falling -0.01465/-0.1415 |
| GATE | width 0.1528 | width 0.1805 |
| RESET_B | recovery to GATE falling 0.05508; removal to GATE falling -0.03135; width 0.1789 | recovery to GATE falling 0.05742; removal to GATE falling -0.03076; width 0.2194 |

## Power

| Corner | Leakage, least state (pW) | Greatest state (pW) | D to Q energy, rise + fall (fJ) |
|---|---|---|---|
| typ_3p30V_25C | 2.275 (`!D&!GATE&!RESET_B`) | 3.038 (`!D&!GATE&RESET_B&Q`) | 274.5 |
| slow_3p00V_25C | 0.2965 (`!D&!GATE&!RESET_B`) | 0.4036 (`!D&!GATE&RESET_B&Q`) | 214.6 |
