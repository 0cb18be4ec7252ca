# tm_buf layout

# rows, bottom to top
set y_vss 0.2                ;# vss rail over the substrate ties
set rail_height 1.2
set y_n 12.0                 ;# top edge of every NMOS, gates up
set track_a 13.25            ;# centres of the Metal2 tracks between the rows
set track_b 14.25
set track_c 15.25
set y_p 16.4                 ;# bottom edge of every PMOS, gates down
set y_dvdd 26.9              ;# dvdd rail over the well ties
set y_well 15.4
set y_top 28.4

# columns, left to right
set column_gap 0.8
set x_sense 1.0
set x_in 4.0                 ;# the sense NMOS's thick-oxide mark ends 2.23 um right of x_sense

# output lines, 4 um of Metal3 as along the driver row
set line_width 4.0
set y_kill 0.0
set y_mission 12.2
set top_width 8.0            ;# the mission rail's TopMetal1 strap along the row

set kit_gds build/layout/tm_buf_devices.gds
set out_gds build/layout/tm_buf.gds

# paint helpers, coordinates in um
source layout/paint.tcl

proc active_width {length fingers} {
    return [expr {$fingers * ($length + 0.38) + 0.3}]
}

proc strip_x {x length i} {
    return [expr {$x + 0.15 + $i * ($length + 0.38)}]
}

# Join the gates of a MOS on its inner edge (direction 1 above an NMOS, -1 below a PMOS) and
# cover their contacts with a Metal1 bar. The PCell leaves them apart and without contacts.
proc gates {x edge length fingers direction} {
    set pitch [expr {$length + 0.38}]
    set first [expr {$x + 0.34 + $length / 2.0}]
    set last [expr {$first + ($fingers - 1) * $pitch}]
    set left [expr {min($x + 0.34, $first - 0.15)}]
    set right [expr {max($last + $length / 2.0, $last + 0.15)}]
    rect poly $left [expr {$edge + $direction * 0.10}] $right [expr {$edge + $direction * 0.60}]
    for {set g 0} {$g < $fingers} {incr g} {
        set centre [expr {$first + $g * $pitch}]
        rect pc [expr {$centre - 0.08}] [expr {$edge + $direction * 0.27}] [expr {$centre + 0.08}] [expr {$edge + $direction * 0.43}]
    }
    rect metal1 [expr {$first - 0.2}] [expr {$edge + $direction * 0.22}] [expr {$last + 0.2}] [expr {$edge + $direction * 0.48}]
}

# Drop Via1 pads on the listed source or drain strips at height y.
proc pads {x length indices y} {
    foreach i $indices {
        set centre [strip_x $x $length $i]
        rect metal1 [expr {$centre - 0.105}] [expr {$y - 0.2}] [expr {$centre + 0.105}] [expr {$y + 0.2}]
        rect via1 [expr {$centre - 0.1}] [expr {$y - 0.1}] [expr {$centre + 0.1}] [expr {$y + 0.1}]
    }
}

# Join the pads of one net with a Metal2 bar across the device.
proc bar {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Run the listed strips out to a rail.
proc to_rail {x length indices y1 y2} {
    foreach i $indices {
        set centre [strip_x $x $length $i]
        rect metal1 [expr {$centre - 0.08}] $y1 [expr {$centre + 0.08}] $y2
    }
}

# Tie the gate bars of a column together across the gap and land them on a track.
proc jumper {x track} {
    global y_n y_p
    rect metal1 [expr {$x - 0.2}] [expr {$y_n + 0.22}] [expr {$x + 0.2}] [expr {$y_p - 0.22}]
    rect metal2 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
}

proc link {track x1 x2} {
    rect metal2 $x1 [expr {$track - 0.25}] $x2 [expr {$track + 0.25}]
}

# Join a column's drain bars with a Metal3 strap, Via2 at each listed height.
proc strap {x width y1 y2 vias} {
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach y $vias {
        rect via2 [expr {$x - $half + 0.1}] [expr {$y - 0.1}] [expr {$x + $half - 0.1}] [expr {$y + 0.1}]
    }
}

# read the device cells
gds readonly true
gds read $kit_gds
load tm_buf -silent
snap internal

set rail_top [expr {$y_vss + $rail_height}]

# column positions
set x_hold [expr {$x_in + [active_width 0.13 2] + $column_gap}]
set x_taper1 [expr {$x_hold + [active_width 0.13 2] + $column_gap}]
set x_taper2 [expr {$x_taper1 + [active_width 0.13 2] + $column_gap}]
set x_kill [expr {$x_taper2 + [active_width 0.13 8] + $column_gap}]
set x_mission [expr {$x_kill + [active_width 0.13 24] + $column_gap}]
set x_right [expr {$x_mission + [active_width 0.13 32] + 1.0}]

# vdda sense and its diode, thick oxide, in one PCell of two fingers
# Strip 0 is sense, strip 1 the shared sense_source and strip 2 vss. The gates stay apart: the
# left one goes up to vdda, the right one is tied below the device to strip 1 as the diode.
place tm_sense_n $x_sense [expr {$y_n - 1.0}]
place tm_sense_p $x_sense $y_p
gates $x_sense $y_n 0.45 1 1
gates $x_sense $y_p 0.4 1 -1
to_rail $x_sense 0.45 {2} $rail_top [expr {$y_n - 1.0}]
to_rail $x_sense 0.4 {0} [expr {$y_p + 2.0}] $y_dvdd

# diode gate to sense_source
set diode_bottom [expr {$y_n - 1.0}]
set diode_gate [expr {$x_sense + 1.395}]
set source_strip [strip_x $x_sense 0.45 1]
rect poly [expr {$x_sense + 1.17}] [expr {$diode_bottom - 0.6}] [expr {$x_sense + 1.62}] [expr {$diode_bottom - 0.1}]
rect pc [expr {$diode_gate - 0.08}] [expr {$diode_bottom - 0.43}] [expr {$diode_gate + 0.08}] [expr {$diode_bottom - 0.27}]
rect metal1 [expr {$source_strip - 0.08}] [expr {$diode_bottom - 0.5}] [expr {$diode_gate + 0.13}] [expr {$diode_bottom - 0.2}]
rect metal1 [expr {$source_strip - 0.08}] [expr {$diode_bottom - 0.5}] [expr {$source_strip + 0.08}] $diode_bottom

# sense from strip 0 of the NMOS and strip 1 of the PMOS to one strap
pads $x_sense 0.45 {0} [expr {$y_n - 0.5}]
pads $x_sense 0.4 {1} [expr {$y_p + 1.0}]
set sense_x [expr {$x_sense + 0.955}]
bar [expr {[strip_x $x_sense 0.45 0] - 0.35}] [expr {$sense_x + 0.35}] [expr {$y_n - 0.5}]
bar [expr {$sense_x - 0.35}] [expr {$sense_x + 0.35}] [expr {$y_p + 1.0}]
set gate_sense [expr {$x_sense + 0.565}]
jumper $gate_sense $track_c
strap $sense_x 0.6 [expr {$y_n - 0.8}] [expr {$y_p + 1.3}] [list [expr {$y_n - 0.5}] [expr {$y_p + 1.0}] $track_a]

# NOR input stage, tm_b = not (tm or sense)
# in_p sits in series under hold_p, so their shared node runs on one bar at y_p + 1.
foreach x [list $x_in $x_hold] {
    place tm_nor_n $x [expr {$y_n - 2.0}]
    place tm_nor_p $x $y_p
    gates $x $y_n 0.13 1 1
    gates $x $y_p 0.13 2 -1
}
to_rail $x_in 0.13 {0} $rail_top [expr {$y_n - 2.0}]
to_rail $x_hold 0.13 {1} $rail_top [expr {$y_n - 2.0}]
to_rail $x_hold 0.13 {0 2} [expr {$y_p + 4.0}] $y_dvdd
pads $x_in 0.13 {1} [expr {$y_n - 1.0}]
pads $x_hold 0.13 {0} [expr {$y_n - 1.0}]
bar [expr {[strip_x $x_in 0.13 1] - 0.35}] [expr {[strip_x $x_hold 0.13 0] + 0.35}] [expr {$y_n - 1.0}]
pads $x_in 0.13 {0 2} [expr {$y_p + 1.0}]
pads $x_hold 0.13 {1} [expr {$y_p + 1.0}]
bar [expr {[strip_x $x_in 0.13 0] - 0.35}] [expr {[strip_x $x_hold 0.13 1] + 0.35}] [expr {$y_p + 1.0}]
pads $x_in 0.13 {1} [expr {$y_p + 3.0}]
set nor_x [strip_x $x_in 0.13 1]
bar [expr {$nor_x - 0.35}] [expr {$nor_x + 0.35}] [expr {$y_p + 3.0}]
set gate_in [expr {$x_in + 0.405}]
set gate_hold [expr {$x_hold + 0.405}]
jumper $gate_in $track_b
jumper $gate_hold $track_a
strap $nor_x 0.6 [expr {$y_n - 1.3}] [expr {$y_p + 3.3}] [list [expr {$y_n - 1.0}] [expr {$y_p + 3.0}] $track_c]

# taper, three inverters of fanout about 5
# name x NMOS finger, PMOS finger, fingers, strap strip, strap width
set stages [list \
    taper1 $x_taper1 4.0 8.0 2 1 0.6 \
    taper2 $x_taper2 5.0 10.0 8 3 0.6 \
    kill $x_kill 10.0 10.0 12 5 2.0 \
    mission $x_mission 10.0 10.0 8 3 2.0]
set p_fingers {taper1 2 taper2 8 kill 24 mission 32}
foreach {name x n_width p_width fingers strap_strip strap_width} $stages {
    set p_count [dict get $p_fingers $name]
    place tm_${name}_n $x [expr {$y_n - $n_width}]
    place tm_${name}_p $x $y_p
    gates $x $y_n 0.13 $fingers 1
    gates $x $y_p 0.13 $p_count -1

    # sources to the rails, drains to a bar at mid height
    set n_sources {}
    set n_drains {}
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2} { lappend n_drains $i } else { lappend n_sources $i }
    }
    set p_sources {}
    set p_drains {}
    for {set i 0} {$i <= $p_count} {incr i} {
        if {$i % 2} { lappend p_drains $i } else { lappend p_sources $i }
    }
    to_rail $x 0.13 $n_sources $rail_top [expr {$y_n - $n_width}]
    to_rail $x 0.13 $p_sources [expr {$y_p + $p_width}] $y_dvdd
    set n_bar [expr {$y_n - $n_width / 2.0}]
    set p_bar [expr {$y_p + $p_width / 2.0}]
    pads $x 0.13 $n_drains $n_bar
    pads $x 0.13 $p_drains $p_bar
    bar [expr {[strip_x $x 0.13 1] - 0.35}] [expr {[strip_x $x 0.13 [expr {$fingers - 1}]] + 0.35}] $n_bar
    bar [expr {[strip_x $x 0.13 1] - 0.35}] [expr {[strip_x $x 0.13 [expr {$p_count - 1}]] + 0.35}] $p_bar

    set gate($name) [expr {$x + 0.405}]
    set out($name) [strip_x $x 0.13 $strap_strip]
    set bars($name) [list $n_bar $p_bar]
    set width($name) $strap_width
}

# gate tracks and straps
jumper $gate(taper1) $track_c
jumper $gate(taper2) $track_a
jumper $gate(kill) $track_b
jumper $gate(mission) $track_a
strap $out(taper1) 0.6 [expr {[lindex $bars(taper1) 0] - 0.3}] [expr {[lindex $bars(taper1) 1] + 0.3}] [concat $bars(taper1) $track_a]
strap $out(taper2) 0.6 [expr {[lindex $bars(taper2) 0] - 0.3}] [expr {[lindex $bars(taper2) 1] + 0.3}] [concat $bars(taper2) $track_b]
strap $out(kill) 2.0 $y_kill [expr {[lindex $bars(kill) 1] + 0.3}] [concat $bars(kill) $track_a]
strap $out(mission) 2.0 [expr {[lindex $bars(mission) 0] - 0.3}] [expr {[lindex $bars(mission) 1] + 0.3}] $bars(mission)

# links from each output to the next gates
link $track_a [expr {$sense_x - 0.3}] [expr {$gate_hold + 0.25}]
link $track_c [expr {$nor_x - 0.3}] [expr {$gate(taper1) + 0.25}]
link $track_a [expr {$out(taper1) - 0.3}] [expr {$gate(taper2) + 0.25}]
link $track_b [expr {$out(taper2) - 0.3}] [expr {$gate(kill) + 0.25}]
link $track_a [expr {$out(kill) - 1.0}] [expr {$gate(mission) + 0.25}]

# kill line and mission rail out to the right edge
rect metal3 [expr {$out(kill) - 1.0}] $y_kill $x_right [expr {$y_kill + $line_width}]
rect metal3 [expr {$out(mission) - 1.0}] $y_mission $x_right [expr {$y_mission + $line_width}]

# mission rail up to TopMetal1 where the drains' strap meets it
# The row's TopMetal1 strap starts at this cell's edge, so the rail leaves on both metals.
set stack_left [expr {$out(mission) - 0.75}]
set stack_right [expr {$stack_left + 4.0}]
set stack_bottom [expr {$y_mission + 0.25}]
set stack_top [expr {$y_mission + $line_width - 0.25}]
rect metal4 $stack_left $stack_bottom $stack_right $stack_top
rect metal5 $stack_left $stack_bottom $stack_right $stack_top
rect via3 [expr {$stack_left + 0.1}] [expr {$stack_bottom + 0.1}] [expr {$stack_right - 0.1}] [expr {$stack_top - 0.1}]
rect via4 [expr {$stack_left + 0.1}] [expr {$stack_bottom + 0.1}] [expr {$stack_right - 0.1}] [expr {$stack_top - 0.1}]
rect via5 [expr {$stack_left + 0.1}] [expr {$stack_bottom + 0.1}] [expr {$stack_right - 0.1}] [expr {$stack_top - 0.1}]
set strap_bottom [expr {$y_mission + ($line_width - $top_width) / 2.0}]
rect metal6 [expr {$out(mission) - 1.0}] $strap_bottom $x_right [expr {$strap_bottom + $top_width}]

# rails and ties
rect metal1 0 $y_vss $x_right $rail_top
rect metal1 0 $y_dvdd $x_right [expr {$y_dvdd + $rail_height}]
rect nwell 0.2 $y_well [expr {$x_right - 0.2}] $y_top
for {set x 0.5} {$x < $x_right - 1.4} {set x [expr {$x + 2.0}]} {
    place tm_ptap $x [expr {$y_vss + 0.1}]
    place tm_ntap $x [expr {$y_dvdd + 0.1}]
}

# input links from the left edge
link $track_b 0 [expr {$gate_in + 0.25}]
link $track_c 0 [expr {$gate_sense + 0.25}]

# label the ports in the schematic's order
pin tm metal2 0 [expr {$track_b - 0.25}] 0.8 [expr {$track_b + 0.25}]
pin kill metal3 [expr {$x_right - 2.0}] $y_kill $x_right [expr {$y_kill + $line_width}]
pin mission metal3 [expr {$x_right - 2.0}] $y_mission $x_right [expr {$y_mission + $line_width}]
pin dvdd metal1 0 $y_dvdd 1.0 [expr {$y_dvdd + $rail_height}]
pin vdda metal2 0 [expr {$track_c - 0.25}] 0.8 [expr {$track_c + 0.25}]
pin vss metal1 0 $y_vss 1.0 $rail_top

# label the mission rail's TopMetal1 as a second pin of its port
rect metal6 [expr {$x_right - 2.0}] $strap_bottom $x_right [expr {$strap_bottom + $top_width}]
label mission FreeSans 0.2um 0 0 0 c metal6
port make 3

# write the GDS
puts [format "tm_buf: %.2f x %.2f um" $x_right $y_top]
gds write $out_gds
puts "wrote $out_gds"
quit -noprompt
