# Layout template of the Ebtaper 3.3 V cells, in microns
#
# Every layout script, LEF writer and flow script reads its numbers from the
# dict below through ebtaper::template::load, which adds the slice width read
# from the kit's sg13g2_io LEF.

namespace eval ::ebtaper::template {
    variable base {
        kit ihp-sg13g2
        grid 0.005
        site {name ebtaper_hvsite width 0.48 height 7.56}
        tracks {
            metal1 {direction horizontal pitch 0.42 offset 0}
            metal2 {direction vertical pitch 0.48 offset 0.24}
            metal3 {direction horizontal pitch 0.42 offset 0}
            metal4 {direction vertical pitch 0.48 offset 0.24}
            metal5 {direction horizontal pitch 0.42 offset 0}
        }
        rail {layer metal1 width 0.48 ground VSS power VDD}
        length {nmos 0.45 pmos 0.40}
        nwell {bottom 3.78 above_top 0.36 margin 0.62}
        thickox {source hint inset 0.27}
        psd {source hint hv_gate 0.40}
        pin {layer metal1 width 0.26}
        rules {
            contact 0.16 active_enclosure 0.07 poly_enclosure 0.07
            contact_to_gate 0.11 metal1_space 0.18 metal1_end 0.05
            poly_space 0.18 poly_endcap 0.18 poly_to_active 0.07
            gate_space 0.25 active_space 0.21 metal1_width 0.16
            metal1_wide_space 0.22
        }
        metal {width 0.20 space 0.21 wide_space 0.24 area 0.144}
        via1 {
            cut 0.19 metal1_enclosure 0.01 metal1_end 0.05
            metal2_enclosure 0.005 metal2_end 0.05
        }
        via2 {
            cut 0.19 metal2_enclosure 0.005 metal2_end 0.05
            metal3_enclosure 0.005 metal3_end 0.05
        }
        via3 {
            cut 0.19 metal3_enclosure 0.005 metal3_end 0.05
            metal4_enclosure 0.005 metal4_end 0.05
        }
        via4 {
            cut 0.19 space 0.22 metal4_enclosure 0.005 metal4_end 0.05
            metal5_enclosure 0.005 metal5_end 0.05
        }
        tap {substrate_tie {0.40 0.70} nwell_tie_below_top {0.58 0.28} reach 20.0}
        slice {
            lef libs.ref/sg13g2_io/lef/sg13g2_io.lef macro sg13g2_IOPad*
            edge 0.16 pin_layer metal2 pin_width 0.68
            strap_layer metal4 strap_width 0.72
            spine_layer metal5 spine_width 3.0 spine_margin 0.3
            lower_spine_layer metal4 lower_spine_width 2.2
        }
        bank {halo 2.5}
    }
}

# Pad pitch of the io ring: the common width of every sg13g2_IOPad* macro
proc ::ebtaper::template::pad_pitch {lef pattern} {
    if {![file readable $lef]} {
        error "template: io LEF $lef is missing or unreadable"
    }
    set fd [open $lef]
    set text [read $fd]
    close $fd

    set widths {}
    set macro ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
            }
            SIZE {
                if {$macro eq "" || ![string match $pattern $macro]} continue
                if {[llength $words] != 5 || [lindex $words 2] ne "BY"
                        || [lindex $words 4] ne ";"
                        || ![string is double -strict [lindex $words 1]]
                        || ![string is double -strict [lindex $words 3]]
                        || [lindex $words 1] <= 0} {
                    error "template: garbled SIZE of $macro in $lef: [string trim $line]"
                }
                dict set widths $macro [lindex $words 1]
            }
            END {
                if {[lindex $words 1] ne $macro || $macro eq ""} continue
                if {[string match $pattern $macro] && ![dict exists $widths $macro]} {
                    error "template: $macro in $lef has no SIZE"
                }
                set macro ""
            }
        }
    }

    if {[dict size $widths] == 0} {
        error "template: no macro $pattern in $lef"
    }
    set pitch [lindex [dict values $widths] 0]
    dict for {name width} $widths {
        if {$width != $pitch} {
            error "template: $name is $width wide, other $pattern macros $pitch"
        }
    }
    return [expr {double($pitch)}]
}

# The template with the slice width, for the kit under $PDK_ROOT
proc ::ebtaper::template::load {args} {
    variable base
    set options [dict merge [list -kit [dict get $base kit] -lef ""] $args]
    set kit [dict get $options -kit]
    set lef [dict get $options -lef]

    if {$lef eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "template: PDK_ROOT is not set"
        }
        set root [file join $::env(PDK_ROOT) $kit]
        if {![file isdirectory $root]} {
            error "template: no kit $kit under $::env(PDK_ROOT)"
        }
        set lef [file join $root [dict get $base slice lef]]
    }

    set template $base
    dict set template kit $kit
    dict set template slice width [pad_pitch $lef [dict get $base slice macro]]
    return $template
}
