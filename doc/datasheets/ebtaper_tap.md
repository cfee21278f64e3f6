<!-- ebtaper_tap, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_tap

NWell and substrate ties, strapped to the rails; a row needs one at least every 36 um, since the leaf cells carry no ties. It is 1.920 x 7.560 um (14.52 um², 4 sites of ebtaper_hvsite).

![ebtaper_tap layout](ebtaper_tap.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |
