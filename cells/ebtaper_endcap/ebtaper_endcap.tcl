# ebtaper_endcap: closes a row, carrying NWell and oxide past the last cell
#
# One site keeps the NWell 0.75 um around the pmos of a cell at the row end,
# which NW.c1 needs at 0.62 um.
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

hv::begin ebtaper_endcap 1
hv::rail_ports
hv::finish "ENDCAP PRE"
