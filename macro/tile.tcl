# Steps of a bank of N slices in a folder of its own, shared by the scaling
# and far-bit benches: the slice and the end cap copied in from build/, and
# the bank's schematic and CDL once the tiler has run

namespace eval ::tile {}

# The slice's and the end cap's GDS and LEF, copied into out/gds and out/lef
proc ::tile::parts {root out} {
    foreach folder {gds lef} {
        file mkdir [file join $out $folder]
        foreach cell {ebtaper_slice ebtaper_endcap} {
            set file [file join $root build $folder $cell.$folder]
            if {![file readable $file]} {error "tile: $file is missing; run make first"}
            file copy -force $file [file join $out $folder]
        }
    }
}

# The tiler's run for the bank name of count slices in out
proc ::tile::layout {root out name count} {
    exec tclsh [file join $root tools layout.tcl] $name [file join $root macro tiler.tcl] $out $count 2>@1
}

# The bank's schematic in out/sch and its CDL in out/cdl; returns the CDL
proc ::tile::netlist {root out name count} {
    set schematic [file join $out sch $name.sch]
    set cdl [file join $out cdl $name.cdl]
    exec tclsh [file join $root macro schematic.tcl] $name $count $schematic 2>@1
    exec tclsh [file join $root tools cdl.tcl] $name $schematic $cdl 2>@1
    return $cdl
}
