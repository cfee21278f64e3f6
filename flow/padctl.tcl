# Place and route of the test block ebtaper_padctl on the Ebtaper rows
#
# Run from the project root as `openroad -exit -no_init flow/padctl.tcl`.
# Every row is filled from end cap to end cap, because the kit's deck fails
# ThickGateOx, NWell and buried-layer rules wherever rows have gaps.

source template/hv_template.tcl
set template [::ebtaper::template::load]
set site [dict get $template site name]
set height [dict get $template site height]
set site_width [dict get $template site width]
set rail [dict get $template rail width]

set design ebtaper_padctl
set out build/flow
set kit $::env(PDK_ROOT)/ihp-sg13g2
set cells {ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8 ebtaper_nand2_1
           ebtaper_nor2_1 ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tielo ebtaper_tap
           ebtaper_fill_1 ebtaper_fill_2 ebtaper_endcap}
file mkdir $out

# libraries and netlist
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/$site.lef
foreach cell $cells {read_lef build/lef/$cell.lef}
define_corners typ slow
read_liberty -corner typ build/lib/ebtaper_typ_3p30V_25C.lib
read_liberty -corner slow build/lib/ebtaper_slow_3p00V_25C.lib
read_verilog flow/$design.v
link_design $design

# floorplan: four rows of 75 sites; the floorplan puts rows on multiples of
# the row height from the die's edge, so the core starts on one
set rows 4
set sites 75
set x0 [expr {10 * $site_width}]
set y0 $height
set x1 [expr {$x0 + $sites * $site_width}]
set y1 [expr {$y0 + $rows * $height}]
initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] \
    -core_area [list $x0 $y0 $x1 $y1]
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# end caps and taps; a tap every 20 um keeps every pmos within the 20 um of
# LU.a of an NWell tie in its own row
tapcell -distance 20 -tapcell_master ebtaper_tap -endcap_master ebtaper_endcap

# supply grid: Metal1 rails under the rows, Metal4 straps that are the pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 12.0 -offset 3.0
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# placement, then every empty site filled
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
filler_placement {ebtaper_fill_2 ebtaper_fill_1}
check_placement -verbose

# routing
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt
if {[detailed_route_num_drvs] != 0} {
    error "padctl: [detailed_route_num_drvs] routing violations left"
}

write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v

# worst path at both corners: le is the latches' enable, and the other
# inputs and the outputs are timed against it
create_clock -name le -period 10 [get_ports le]
set_input_delay 0 -clock le [delete_from_list [all_inputs] [get_ports le]]
set_output_delay 0 -clock le [all_outputs]
estimate_parasitics -global_routing
set report $out/timing.rpt
set fd [open $report w]
puts $fd "# Worst path of $design at each corner, written by flow/padctl.tcl"
close $fd
foreach corner {typ slow} {
    report_checks -corner $corner -path_delay max -digits 3 -fields {slew cap} >> $report
}
puts "EBTAPER FLOW DONE $design"
