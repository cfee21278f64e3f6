#!/usr/bin/env tclsh
# Site LEF of the hv rows, from the template
#
# usage: tclsh tools/site_lef.tcl OUT.lef

set file [file join [file dirname [info script]] .. template hv_template.tcl]
if {[info exists env(EBTAPER_TEMPLATE)] && $env(EBTAPER_TEMPLATE) ne ""} {
    set file $env(EBTAPER_TEMPLATE)
}
source $file
set template [::ebtaper::template::load]
set site [dict get $template site]
set name [dict get $site name]

set fd [open [lindex $argv 0] w]
puts $fd "# $name, written by tools/site_lef.tcl from template/hv_template.tcl; do not edit"
puts $fd "VERSION 5.7 ;"
puts $fd "SITE $name"
puts $fd "  CLASS CORE ;"
puts $fd "  SYMMETRY X Y ;"
puts $fd [format "  SIZE %.3f BY %.3f ;" [dict get $site width] [dict get $site height]]
puts $fd "END $name"
puts $fd "END LIBRARY"
close $fd
