<!-- ebtaper_fill_2, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_fill_2

Two sites of rails, NWell, ThickGateOx and the pSD hint, so that a filled row has no gap. It is 0.960 x 7.560 um (7.258 um², 2 sites of ebtaper_hvsite); the kit's 1.2 V sg13g2_fill_2 is 0.96 x 3.78 um (3.629 um²).

![ebtaper_fill_2 layout](ebtaper_fill_2.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |
