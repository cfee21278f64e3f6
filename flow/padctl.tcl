# Place and route of the test block ebtaper_padctl on the Ebtaper rows, with
# the bank ebtaper_bank2 as a hard block
#
# Run from the project root as `openroad -exit -no_init flow/padctl.tcl`.
# Every row is filled from end cap to end cap, because the kit's deck fails
# ThickGateOx, NWell and buried-layer rules wherever rows have gaps.  The bank
# sits below the rows with the halo of the template around it, its inputs
# facing the rows and its outputs the bottom edge, where the block's pgate
# and ngate ports are.

source template/hv_template.tcl
set template [::ebtaper::template::load]
set site [dict get $template site name]
set height [dict get $template site height]
set site_width [dict get $template site width]
set rail [dict get $template rail width]
set halo [dict get $template bank halo]

set design ebtaper_padctl
set out build/flow
set kit $::env(PDK_ROOT)/ihp-sg13g2
set cells {ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8 ebtaper_nand2_1
           ebtaper_nor2_1 ebtaper_nand3_1 ebtaper_a21oi_1 ebtaper_buf_1 ebtaper_dlhrq_1
           ebtaper_tiehi ebtaper_tielo ebtaper_tap ebtaper_fill_1 ebtaper_fill_2 ebtaper_endcap}
set bank ebtaper_bank2
file mkdir $out

# libraries and netlist
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/$site.lef
foreach cell [list {*}$cells $bank] {read_lef build/lef/$cell.lef}
define_corners typ slow
foreach {corner name} {typ typ_3p30V_25C slow slow_3p00V_25C} {
    read_liberty -corner $corner build/lib/ebtaper_$name.lib
    read_liberty -corner $corner build/lib/${bank}_$name.lib
}
read_verilog flow/$design.v
link_design $design

# floorplan: rows as wide as the bank and its halo on both sides; the
# lowest rows, which the bank and its halo overlap, are cut away, and four
# rows remain above it.  The floorplan puts rows on multiples of the row
# height from the die's edge, so the core starts on one.
set master [[ord::get_db] findMaster $bank]
set bank_width [ord::dbu_to_microns [$master getWidth]]
set bank_height [ord::dbu_to_microns [$master getHeight]]
set sites [expr {int(ceil(($bank_width + 2 * $halo) / $site_width))}]
set cut [expr {int(ceil(($bank_height + 2 * $halo) / $height))}]
set rows [expr {$cut + 4}]
set x0 [expr {10 * $site_width}]
set y0 $height
set x1 [expr {$x0 + $sites * $site_width}]
set y1 [expr {$y0 + $rows * $height}]
initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] \
    -core_area [list $x0 $y0 $x1 $y1]

# routing tracks from the template.  Each layer gets its pitch and offset
# in both directions, as OpenROAD does with a LEF pitch, counted from the
# die's origin.
set tracks [dict get $template tracks]
foreach layer [[ord::get_db_tech] getLayers] {
    set name [string tolower [$layer getName]]
    if {![dict exists $tracks $name]} continue
    set direction [string tolower [$layer getDirection]]
    if {$direction ne [dict get $tracks $name direction]} {
        error "padctl: [$layer getName] runs $direction in the technology LEF, [dict get $tracks $name direction] in the template"
    }
    set pitch [dict get $tracks $name pitch]
    set offset [dict get $tracks $name offset]
    make_tracks [$layer getName] -x_pitch $pitch -x_offset $offset -y_pitch $pitch -y_offset $offset
    dict unset tracks $name
}
if {[dict size $tracks] > 0} {
    error "padctl: no layer [dict keys $tracks] in the technology LEF"
}

# the bank, centred across the core, its halo reaching the first row kept
set grid [dict get $template grid]
proc snap {value grid} {expr {round($value / $grid) * $grid}}
set bank_x [snap [expr {$x0 + ($sites * $site_width - $bank_width) / 2}] $grid]
set bank_y [snap [expr {$y0 + $cut * $height - $halo - $bank_height}] $grid]
place_inst -name u_bank -origin [list $bank_x $bank_y] -orientation R0 -status FIRM

# end caps and taps; a tap every 20 um keeps every pmos within the 20 um of
# LU.a of an NWell tie in its own row.  Rows under the bank and its halo go.
tapcell -distance 20 -tapcell_master ebtaper_tap -endcap_master ebtaper_endcap \
    -halo_width_x $halo -halo_width_y $halo

# supply grid: Metal1 rails under the rows and Metal4 straps that are the
# block's pins, Metal5 across them and TopMetal1 over rows and bank alike,
# which meets the bank's Metal5 bars
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 12.0 -offset 3.0
add_pdn_stripe -grid core -layer Metal5 -width 1.2 -pitch [expr {2 * $height}] -offset [expr {$cut * $height + 3.0}]
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 24.0 -offset 6.0
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
add_pdn_connect -grid core -layers {Metal5 TopMetal1}
define_pdn_grid -name bank -macro -instances u_bank -grid_over_boundary
add_pdn_connect -grid bank -layers {Metal5 TopMetal1}
pdngen

# the outputs on the bottom edge below the bank, the inputs on the others
set_io_pin_constraint -pin_names {pgate[*] ngate[*]} -region bottom:*
set_io_pin_constraint -pin_names {a en gate reset_b d[*] oe[*] drive oe_n[*] both_n idle} -region top:*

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

# worst path at both corners: gate is the latches' enable, propagated
# through the bank's enable buffers, and the other inputs and the outputs
# are timed against it
create_clock -name gate -period 10 [get_ports gate]
set_propagated_clock [get_clocks gate]
set_input_delay 0 -clock gate [delete_from_list [all_inputs] [get_ports gate]]
set_output_delay 0 -clock gate [all_outputs]
# the bank's outputs carry the pad driver's gates, the slice's stated loads
source slice/sizing.tcl
set sizes [::sizing::read_sizes slice/sizes.tcl]
set_load [dict get $sizes pgate load_pf] [get_ports {pgate[*]}]
set_load [dict get $sizes ngate load_pf] [get_ports {ngate[*]}]
estimate_parasitics -global_routing
set report $out/timing.rpt
set fd [open $report w]
puts $fd "# Worst path of $design at each corner, written by flow/padctl.tcl"
close $fd
foreach corner {typ slow} {
    report_checks -corner $corner -path_delay max -digits 3 -fields {slew cap} >> $report
}

# through the bank: its worst path from an input port and from any start
# to a pgate or ngate port, and the setup and hold of its stored enables
# to GATE falling
set report $out/bank_timing.rpt
set fd [open $report w]
puts $fd "# Paths through the bank of $design at each corner, written by flow/padctl.tcl"
close $fd
foreach corner {typ slow} {
    report_checks -corner $corner -path_delay max -digits 3 -fields {slew cap} \
        -from [all_inputs] -to [get_ports {pgate[*] ngate[*]}] >> $report
    report_checks -corner $corner -path_delay max -digits 3 -fields {slew cap} \
        -to [get_ports {pgate[*] ngate[*]}] >> $report
    foreach delay {max min} {
        report_checks -corner $corner -path_delay $delay -digits 3 -fields {slew cap} \
            -to [get_pins {u_bank/OE[*]}] >> $report
    }
}
puts "EBTAPER FLOW DONE $design"
