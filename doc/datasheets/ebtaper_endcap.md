<!-- ebtaper_endcap, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->
# ebtaper_endcap

One site that closes a row, carrying the rails, NWell and ThickGateOx to the row's end. It is 0.480 x 7.560 um (3.629 um², 1 sites of ebtaper_hvsite).

![ebtaper_endcap layout](ebtaper_endcap.png)

## Pins

| Pin | Direction | Function | C typ_3p30V_25C (fF) | C slow_3p00V_25C (fF) | LEF layer |
|---|---|---|---|---|---|
| VDD / VSS | power / ground | 3.3 V / 0 V |  |  | Metal1 |
