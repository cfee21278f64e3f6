# ebtaper_tap: NWell and substrate ties strapped to the rails
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

hv::begin ebtaper_tap 4
set width $::hv::width
set height [hv::v site height]
set inset [hv::v thickox inset]
set margin [hv::v nwell margin]
set enc [hv::v rules active_enclosure]
set m1end [hv::v rules metal1_end]

# substrate tie across the cell, inside the oxide inset
lassign [hv::v tap substrate_tie] y1 y2
hv::rect hvpsd $inset $y1 [expr {$width - $inset}] $y2
hv::rect hvpsc [expr {$inset + $enc}] [expr {$y1 + $enc}] \
    [expr {$width - $inset - $enc}] [expr {$y2 - $enc}]
hv::rect metal1 [expr {$inset + $enc - $m1end}] 0 \
    [expr {$width - $inset - $enc + $m1end}] [expr {$y2 - $enc}]

# NWell tie an NWell margin from both side edges
lassign [hv::v tap nwell_tie_below_top] below1 below2
set y1 [expr {$height - $below1}]
set y2 [expr {$height - $below2}]
hv::rect hvnsd $margin $y1 [expr {$width - $margin}] $y2
hv::rect hvnsc [expr {$margin + $enc}] [expr {$y1 + $enc}] \
    [expr {$width - $margin - $enc}] [expr {$y2 - $enc}]
hv::rect metal1 [expr {$margin + $enc - $m1end}] [expr {$y1 + $enc}] \
    [expr {$width - $margin - $enc + $m1end}] $height

hv::rail_ports
hv::finish "CORE WELLTAP" 0
