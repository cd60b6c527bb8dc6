# pharam control block placement and routing

set work $::env(PHARAM_CTRL_WORK)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set_thread_count 2

# Outline in um, block frame
set die_width 66.83
set rows 7
set row_height 3.78
set site_width 0.48
set margin_y 1.12
set core_left 0.565
set sites 137
set die_height [expr {$rows * $row_height + 2 * $margin_y}]

# OpenROAD snaps the core to the site and row grid counted from (0, 0) and takes no negative
# die corner, so its frame puts the core's lower left corner at (4.80, 3.78), and the merge
# moves the die's corner back to the origin.
set origin_x [expr {$core_left - 10 * $site_width}]
set origin_y [expr {$margin_y - $row_height}]
proc frame_x {x} { return [expr {$x - $::origin_x}] }
proc frame_y {y} { return [expr {$y - $::origin_y}] }

# Pins on Metal3, centred at x on the top and bottom edges
# A pin must end 0.21 um (M3.b) short of the 0.2 um Metal3 via pads on the outer rails, which
# the router does not check, so the margin is at least the pin length plus 0.31 um.
set pin_length 0.8
if {$margin_y < $pin_length + 0.31} {
    error "pins of $pin_length um reach the outer rails' via pads"
}
set top_pins {
    AQ0 1.045 AQ1 2.005 AQ2 4.885 AQ3 5.845
    WCLK 11.125 RCLK 11.605
    LAT 59.63 PRE_B 60.11 WEN_DRV 60.59
    PD 66.43
}
set bottom_pins {
    A0 1.045 A1 2.005 A2 4.885 A3 5.845
    CE 7.765 WE 8.725 CLK 9.685
}
for {set bit 0} {$bit < 16} {incr bit} {
    set x [format %.3f [expr {13.305 + 2.9 * $bit}]]
    lappend top_pins DQ$bit $x
    lappend bottom_pins D$bit $x
}

# Supply straps on Metal4, centre x
set strap_width 1.0
set vdd_straps {0.83 64.33}
set vss_straps {4.17 61.05}

# Read the kit's views and the netlist
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $work/pharam_ctrl.v
link_design pharam_ctrl

# Floorplan on the site and row grid
initialize_floorplan -site CoreSite \
    -die_area [list [frame_x 0] [frame_y 0] [frame_x $die_width] [frame_y $die_height]] \
    -core_area [list [frame_x $core_left] [frame_y $margin_y] \
        [frame_x [expr {$core_left + $sites * $site_width}]] [frame_y [expr {$margin_y + $rows * $row_height}]]]
set block [ord::get_db_block]
set core [$block getCoreArea]
puts [format "die %.3f x %.3f um, core x %.3f to %.3f, y %.3f to %.3f um in the block frame" \
    $die_width $die_height \
    [expr {[ord::dbu_to_microns [$core xMin]] + $origin_x}] [expr {[ord::dbu_to_microns [$core xMax]] + $origin_x}] \
    [expr {[ord::dbu_to_microns [$core yMin]] + $origin_y}] [expr {[ord::dbu_to_microns [$core yMax]] + $origin_y}]]
if {[llength [$block getRows]] != $rows
    || [$core xMin] != [ord::microns_to_dbu [frame_x $core_left]]
    || [$core yMin] != [ord::microns_to_dbu [frame_y $margin_y]]} {
    error "the floorplan moved the core or lost a row"
}

# Tracks on the cells' pin grid, starting at the core's left edge
set track_x [expr {fmod($core_left, $site_width)}]
make_tracks Metal1 -x_offset $track_x -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset $track_x -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset $track_x -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset $track_x -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# Place the pins
foreach {name x} $top_pins {
    place_pin -pin_name $name -layer Metal3 -pin_size [list 0.2 $pin_length] \
        -location [list [frame_x $x] [frame_y [expr {$die_height - $pin_length / 2}]]] -placed_status
}
foreach {name x} $bottom_pins {
    place_pin -pin_name $name -layer Metal3 -pin_size [list 0.2 $pin_length] \
        -location [list [frame_x $x] [frame_y [expr {$pin_length / 2}]]] -placed_status
}

# Keep Metal4 away from the Metal5 drop onto PD
set metal4 [[ord::get_db_tech] findLayer Metal4]
odb::dbObstruction_create $block $metal4 \
    [ord::microns_to_dbu [frame_x 65.6]] [ord::microns_to_dbu [frame_y [expr {$die_height - 0.5}]]] \
    [ord::microns_to_dbu [frame_x $die_width]] [ord::microns_to_dbu [frame_y $die_height]]

# Join the supply pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Build the grid: Metal1 rails and four Metal4 straps
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
foreach {net straps} [list VDD $vdd_straps VSS $vss_straps] {
    set first [lindex $straps 0]
    set pitch [expr {[lindex $straps 1] - $first}]
    add_pdn_stripe -grid grid -layer Metal4 -width $strap_width -nets $net \
        -offset [expr {$first - $core_left}] -pitch $pitch -number_of_straps 2
}
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# Keep every instance as drawn in the schematic
# This comes after global_connect, which skips dont_touch instances (ODB-0383).
set_dont_touch [get_cells *]

# Fix one kit cell at a site and row of the core
proc place_fixed {name site row} {
    set x [expr {$::core_left + $site * $::site_width}]
    set y [expr {$::margin_y + $row * $::row_height}]
    place_inst -name $name -location [list [frame_x $x] [frame_y $y]] \
        -orientation [expr {$row % 2 ? "MX" : "R0"}] -status FIRM
}

# Fix a run of abutted cells from a site, and return the site after it
proc place_run {row site names} {
    foreach name $names {
        place_fixed $name $site $row
        set width [[[[ord::get_db_block] findInst $name] getMaster] getWidth]
        incr site [expr {$width / [ord::microns_to_dbu $::site_width]}]
    }
    return $site
}

# Stack the address flops under their pins in rows 2 to 5, and the data flops beside them
# in four columns of four, each column under its group's pins
set flop_sites 27
for {set bit 0} {$bit < 4} {incr bit} {
    place_fixed XAQ$bit 0 [expr {2 + $bit}]
}
for {set bit 0} {$bit < 16} {incr bit} {
    place_fixed XDQ$bit [expr {(1 + $bit / 4) * $flop_sites}] [expr {2 + $bit % 4}]
}

# Row 1: each data group's clock gate under its four flops
for {set group 0} {$group < 4} {incr group} {
    place_fixed XDCG$group [expr {(1 + $group) * $flop_sites}] 1
}

# Row 0: command flops, clock buffer and decode, each group's tie under its column
place_run 0 0 {XTIEA XWEQ XTIED0 XCLKBUF XRDEN XWRGO XTIED1 XCEQ XTIED2}
place_fixed XTIED3 [expr {4 * $flop_sites + 10}] 0

# Row 6: the delay chain in order from the left, the wordline clocks beside clk_late under
# their pins, and the column drivers at the right under theirs
# The chain's cells abut to keep its wire short. Spread by the global placer, the chain
# raised RCLK 0.26 ns later at ss.
place_run 6 0 {XDLY1 XDLY2 XDLY3 XDLY4 XDLY5 XDLY6 XDLY7 XDLY8 XWENWIN XWIN XRCLK XWCLK
    XDLY9 XDLY10 XDLY11 XDLY12 XDLY13 XDLY14 XWENB}
set drivers {XLATEN XLAT XPRE XWEN XPDB}
set width 0
foreach name $drivers {
    incr width [[[[ord::get_db_block] findInst $name] getMaster] getWidth]
}
place_run 6 [expr {$sites - $width / [ord::microns_to_dbu $site_width]}] $drivers

# Check that the floorplan placed every cell legally
# Detailed placement then moves nothing, and no step here removes a buffer.
detailed_placement
check_placement -verbose

# Fill the gaps with cells that hold no devices
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
global_connect
check_placement -verbose

# Route on Metal2 to Metal4
set_routing_layers -signal Metal2-Metal4
set_global_routing_layer_adjustment Metal2-Metal4 0.2
global_route -congestion_iterations 50
detailed_route -droute_end_iter 30 -output_drc $work/route_drc.rpt -verbose 1

# Fail on any violation the router leaves
set violations [detailed_route_num_drvs]
puts "route violations = $violations"
if {$violations > 0} {
    error "$violations routing violations, see $work/route_drc.rpt"
}

write_def $work/pharam_ctrl.def
write_db $work/pharam_ctrl.odb
