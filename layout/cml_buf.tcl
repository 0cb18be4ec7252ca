# cml_buf layout

# columns
set x_vss 0.4                ;# vss spine on Metal2, the tail sources and tap lines end on it
set x_in_p 2.0               ;# input risers on Metal4 between the two base bands
set x_in_n 3.2
set row_x0 4.6               ;# left edge of both npn rows
set npn_pitch 6.7            ;# npn13G2 cell width, the cells abut
set x_right 59.0             ;# outputs leave here, toward the sampler

# MOS finger geometry
set strip_offset 0.15        ;# centre of the first source or drain strip
set gate_offset 0.34         ;# first gate edge
set finger 10.0

# bands, bottom to top
set y_tail0 3.0              ;# five rows of 22 tail fingers
set tail_pitch 13.4          ;# source bar below, gate and drain bars above, marks 2.36 um apart
set tail_rows 5
set y_switch 70.0            ;# test and mission switches
set y_tap_low 82.2           ;# substrate ties between the switches and the lower npn row
set y_row_low 89.6           ;# lower npn row, collectors up
set y_row_high 97.6          ;# upper npn row, mirrored, collectors down
set band_near 3.8            ;# base tracks, from the row centre outward
set band_far 5.0
set y_tap_high 104.0
set y_side 106.5             ;# the two load resistors
set y_common 110.55          ;# level-shift resistor, poly 1.14 um above the side resistors'
set y_top 115.0

# output tracks between the rows, Metal3, out_n nearer the lower row
# Track resistance, worked from the kit's worst sheet resistance of Metal3 (0.103 ohm/sq): 43.6 um
# from out_p's load drop to the farthest collector over 1.2 um is 36 squares, 3.7 ohm, in series
# with that collector alone, where it changes no current.
set out_n_y1 [expr {$y_row_low + 2.0}]
set out_n_y2 [expr {$y_row_low + 3.2}]
set out_p_y1 [expr {$y_row_high - 3.2}]
set out_p_y2 [expr {$y_row_high - 2.0}]

# lines through the tail array
set x_tail_line 20.0         ;# tail, Metal3
set x_nbias 30.0             ;# nbias, Metal3
set x_tbus 8.0               ;# Metal4 to the bottom edge
set x_test 10.0
set x_mission 34.0

# switch placement, the mission switch under the emitter drop
set x_test_switch 3.8
set x_mission_switch 26.8    ;# the thick-oxide marks are 1.04 um apart

set kit_gds build/layout/cml_buf_devices.gds
set out_gds build/layout/cml_buf.gds

# paint helpers, coordinates in um
source layout/paint.tcl

proc tag {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

proc strip_x {x length i} {
    global strip_offset
    return [expr {$x + $strip_offset + $i * ($length + 0.38)}]
}

# Join the gate strips of a MOS at its top and bring them to an M2 bar. The PCell leaves
# them apart and without contacts.
proc gate_bar {x y fingers length bar_x1 bar_x2} {
    global gate_offset finger
    set pitch [expr {$length + 0.38}]
    set left [expr {$x + $gate_offset}]
    set right [expr {$left + ($fingers - 1) * $pitch + $length}]
    set top [expr {$y + $finger}]
    rect poly $left [expr {$top + 0.10}] $right [expr {$top + 0.70}]
    for {set g 0} {$g < $fingers} {incr g} {
        set centre [expr {$left + $g * $pitch + $length / 2.0}]
        rect metal1 [expr {$centre - 0.13}] [expr {$top + 0.22}] [expr {$centre + 0.13}] [expr {$top + 0.58}]
        rect pc [expr {$centre - 0.08}] [expr {$top + 0.32}] [expr {$centre + 0.08}] [expr {$top + 0.48}]
        rect via1 [expr {$centre - 0.1}] [expr {$top + 0.30}] [expr {$centre + 0.1}] [expr {$top + 0.50}]
    }
    rect metal2 $bar_x1 [expr {$top + 0.22}] $bar_x2 [expr {$top + 0.62}]
}

# Take source or drain strips up to an M2 bar above the gate bar, or down to one below.
proc strips {x y length indices side bar_x1 bar_x2} {
    global finger
    foreach i $indices {
        set centre [strip_x $x $length $i]
        if {$side eq "up"} {
            set base [expr {$y + $finger}]
            rect metal1 [expr {$centre - 0.08}] $base [expr {$centre + 0.08}] [expr {$base + 0.97}]
            rect metal1 [expr {$centre - 0.105}] [expr {$base + 0.97}] [expr {$centre + 0.105}] [expr {$base + 1.37}]
            rect via1 [expr {$centre - 0.1}] [expr {$base + 1.07}] [expr {$centre + 0.1}] [expr {$base + 1.27}]
        } else {
            rect metal1 [expr {$centre - 0.08}] [expr {$y - 0.97}] [expr {$centre + 0.08}] $y
            rect metal1 [expr {$centre - 0.105}] [expr {$y - 1.37}] [expr {$centre + 0.105}] [expr {$y - 0.97}]
            rect via1 [expr {$centre - 0.1}] [expr {$y - 1.27}] [expr {$centre + 0.1}] [expr {$y - 1.07}]
        }
    }
    if {$side eq "up"} {
        rect metal2 $bar_x1 [expr {$y + $finger + 0.87}] $bar_x2 [expr {$y + $finger + 1.47}]
    } else {
        rect metal2 $bar_x1 [expr {$y - 1.47}] $bar_x2 [expr {$y - 0.87}]
    }
}

proc tap {x y} {
    place cb_tap $x $y
    rect via1 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc indices {first last} {
    set list {}
    for {set i $first} {$i <= $last} {incr i 2} {
        lappend list $i
    }
    return $list
}

# read the device cells
gds readonly true
gds read $kit_gds
load cml_buf -silent
snap internal

set sides {p n n p p n n p}
set x_mid [expr {$row_x0 + 4 * $npn_pitch}]
set row_x1 [expr {$row_x0 + 8 * $npn_pitch}]

# place the tail rows
# Each row is one 22-finger PCell with its sources on a bar below, which runs on to the vss
# spine, and its gates and drains on bars above.
for {set k 0} {$k < $tail_rows} {incr k} {
    set y [expr {$y_tail0 + $k * $tail_pitch}]
    set x $row_x0
    set x2 [expr {$x + 52.7}]
    place cb_tail $x $y
    strips $x $y 2.0 [indices 0 22] down $x_vss $x2
    strips $x $y 2.0 [indices 1 21] up $x $x2
    gate_bar $x $y 22 2.0 $x $x2
    for {set j 0} {$j < 5} {incr j} {
        tap [expr {$x + 5.6 + $j * 9.52}] [expr {$y - 1.80}]
    }

    # drop the drains onto the tail line and the gates onto the nbias line
    set drain_y [expr {$y + $finger + 0.87}]
    set gate_y [expr {$y + $finger + 0.22}]
    rect via2 [expr {$x_tail_line + 0.2}] [expr {$drain_y + 0.2}] [expr {$x_tail_line + 0.8}] [expr {$drain_y + 0.4}]
    rect via2 [expr {$x_nbias + 0.2}] [expr {$gate_y + 0.1}] [expr {$x_nbias + 0.8}] [expr {$gate_y + 0.3}]
}
set y_tail_top [expr {$y_tail0 + ($tail_rows - 1) * $tail_pitch}]
rect metal3 $x_nbias 0 [expr {$x_nbias + 1.0}] [expr {$y_tail_top + $finger + 0.62}]

# place the test and mission switches
set sx1 $x_test_switch
set sx2 [expr {$x_mission_switch + 9.37}]
place cb_test $x_test_switch $y_switch
place cb_mission $x_mission_switch $y_switch
strips $x_test_switch $y_switch 0.5 [indices 0 24] down $sx1 $sx2
strips $x_mission_switch $y_switch 0.5 [indices 0 10] down $sx1 $sx2
strips $x_test_switch $y_switch 0.5 [indices 1 23] up $x_test_switch [expr {$x_test_switch + 21.7}]
strips $x_mission_switch $y_switch 0.5 [indices 1 9] up $x_mission_switch [expr {$x_mission_switch + 9.37}]
gate_bar $x_test_switch $y_switch 24 0.5 [expr {$x_test_switch + 0.3}] [expr {$x_test_switch + 21.5}]
gate_bar $x_mission_switch $y_switch 10 0.5 [expr {$x_mission_switch + 0.3}] [expr {$x_mission_switch + 9.1}]

# join the switch sources to the tail drains
set source_y [expr {$y_switch - 1.47}]
rect via2 [expr {$x_tail_line + 0.2}] [expr {$source_y + 0.2}] [expr {$x_tail_line + 0.8}] [expr {$source_y + 0.4}]
rect metal3 $x_tail_line [expr {$y_tail0 + $finger + 0.87}] [expr {$x_tail_line + 1.0}] [expr {$source_y + 0.6}]

# run tbus and the two switch gates down to the bottom edge
set gate_y [expr {$y_switch + $finger + 0.22}]
set drain_y [expr {$y_switch + $finger + 0.87}]
stack 2 4 $x_tbus $drain_y [expr {$x_tbus + 0.8}] [expr {$drain_y + 0.6}]
rect metal4 $x_tbus 0 [expr {$x_tbus + 0.8}] [expr {$drain_y + 0.6}]
foreach x [list $x_test $x_mission] {
    stack 2 4 $x $gate_y [expr {$x + 0.8}] [expr {$gate_y + 0.4}]
    rect metal4 $x 0 [expr {$x + 0.8}] [expr {$gate_y + 0.4}]
}

# tie the substrate under each npn row
foreach y [list $y_tap_low $y_tap_high] {
    rect metal1 $x_vss [expr {$y + 0.08}] $row_x1 [expr {$y + 0.92}]
    rect via1 [expr {$x_vss + 0.4}] [expr {$y + 0.4}] [expr {$x_vss + 0.6}] [expr {$y + 0.6}]
    for {set x [expr {$row_x0 + 2.0}]} {$x < $row_x1 - 1.0} {set x [expr {$x + 6.7}]} {
        place cb_tap $x $y
    }
}

# draw the vss spine
rect metal2 $x_vss 0 [expr {$x_vss + 1.0}] [expr {$y_tap_high + 1.0}]

# place the npn rows, p n n p p n n p in each
foreach {y_row direction} [list $y_row_low -1 $y_row_high 1] {
    set track_p [expr {$y_row + $direction * $band_near}]
    set track_n [expr {$y_row + $direction * $band_far}]
    for {set i 0} {$i < 8} {incr i} {
        set side [lindex $sides $i]
        set cx [expr {$row_x0 + 3.35 + $i * $npn_pitch}]
        if {$direction < 0} {
            place npn13G2 $cx $y_row
        } else {
            box values 0 0 0 0
            getcell npn13G2 v child 0 0 parent [format %.3fum $cx] [format %.3fum $y_row]
        }

        # take the base out to its track across the whole band
        set ty [expr {$side eq "p" ? $track_p : $track_n}]
        set riser_end [expr {$y_row + $direction * ($band_far + 0.4)}]
        rect metal1 [expr {$cx - 0.3}] [expr {$y_row + $direction * 1.02}] [expr {$cx + 0.3}] $riser_end
        rect metal2 [expr {$cx - 0.4}] [expr {$ty - 0.2}] [expr {$cx + 0.4}] [expr {$ty + 0.2}]
        rect via1 [expr {$cx - 0.2}] [expr {$ty - 0.1}] [expr {$cx + 0.2}] [expr {$ty + 0.1}]
        rect via2 [expr {$cx - 0.2}] [expr {$ty - 0.1}] [expr {$cx + 0.2}] [expr {$ty + 0.1}]

        # take the collector into the channel, to the near track on Metal3 or under it on Metal2
        # Each output then has four near and four far collectors.
        set c1 [expr {$y_row - $direction * 1.23}]
        set c2 [expr {$y_row - $direction * 1.03}]
        set cy1 [expr {min($c1, $c2)}]
        set cy2 [expr {max($c1, $c2)}]
        rect metal2 [expr {$cx - 0.55}] $cy1 [expr {$cx + 0.55}] $cy2
        rect via1 [expr {$cx - 0.5}] $cy1 [expr {$cx + 0.5}] $cy2
        set near [expr {($direction < 0) == ($side eq "p")}]
        set out_y1 [expr {$side eq "p" ? $out_n_y1 : $out_p_y1}]
        set out_y2 [expr {$side eq "p" ? $out_n_y2 : $out_p_y2}]
        if {$near} {
            rect via2 [expr {$cx - 0.5}] $cy1 [expr {$cx + 0.5}] $cy2
            rect metal3 [expr {$cx - 0.55}] [expr {min($cy1, $out_y1)}] [expr {$cx + 0.55}] [expr {max($cy2, $out_y2)}]
        } else {
            set centre [expr {($out_y1 + $out_y2) / 2.0}]
            rect metal2 [expr {$cx - 0.3}] [expr {min($cy1, $out_y1)}] [expr {$cx + 0.3}] [expr {max($cy2, $out_y2)}]
            rect via2 [expr {$cx - 0.2}] [expr {$centre - 0.2}] [expr {$cx + 0.2}] [expr {$centre + 0.2}]
        }
    }

    # strap the eight emitters
    rect metal2 [expr {$row_x0 + 3.35 - 0.925}] [expr {$y_row - 0.6}] [expr {$row_x1 - 3.35 + 0.925}] [expr {$y_row + 0.6}]

    # draw the base tracks
    rect metal3 $x_in_p [expr {$track_p - 0.2}] [expr {$row_x1 - 2.95}] [expr {$track_p + 0.2}]
    rect metal3 $x_in_n [expr {$track_n - 0.2}] [expr {$row_x1 - 2.95}] [expr {$track_n + 0.2}]
    rect via3 [expr {$x_in_p + 0.2}] [expr {$track_p - 0.1}] [expr {$x_in_p + 0.4}] [expr {$track_p + 0.1}]
    rect via3 [expr {$x_in_n + 0.2}] [expr {$track_n - 0.1}] [expr {$x_in_n + 0.4}] [expr {$track_n + 0.1}]
}

# join the input tracks of the two rows
rect metal4 $x_in_p [expr {$y_row_low - $band_near - 0.2}] [expr {$x_in_p + 0.6}] [expr {$y_row_high + $band_near + 0.2}]
rect metal4 $x_in_n [expr {$y_row_low - $band_far - 0.2}] [expr {$x_in_n + 0.6}] [expr {$y_row_high + $band_far + 0.2}]

# draw the output tracks to the right edge
rect metal3 $row_x0 $out_n_y1 $x_right $out_n_y2
rect metal3 $row_x0 $out_p_y1 $x_right $out_p_y2

# drop the emitters to the mission switch's drains
rect metal2 [expr {$x_mid - 0.5}] $drain_y [expr {$x_mid + 0.5}] [expr {$y_row_high + 0.6}]

# place the loads, side by side under the level-shift resistor
# out_n's resistor lands at the boundary of devices 5 and 6, out_p's at that of 6 and 7, so
# each Metal4 drop crosses the upper base band once and runs between two devices.
set x_drop_n [expr {$row_x0 + 6 * $npn_pitch}]
set x_drop_p [expr {$row_x0 + 7 * $npn_pitch}]
set x_side_n [expr {$x_drop_n - 3.0}]
set x_side_p [expr {$x_side_n + 7.6}]
set x_common [expr {($x_side_n + $x_side_p + 6.0) / 2.0 - 6.0}]
place cb_load_side $x_side_n $y_side
place cb_load_side $x_side_p $y_side
place cb_load_common $x_common $y_common

# drop each side resistor onto its output track
foreach {x_drop track_y1 track_y2} [list $x_drop_n $out_n_y1 $out_n_y2 $x_drop_p $out_p_y1 $out_p_y2] {
    rect via1 [expr {$x_drop - 0.5}] [expr {$y_side - 0.38}] [expr {$x_drop + 0.5}] [expr {$y_side - 0.18}]
    stack 2 4 [expr {$x_drop - 0.5}] [expr {$y_side - 0.43}] [expr {$x_drop + 0.5}] [expr {$y_side + 0.17}]
    rect metal4 [expr {$x_drop - 0.4}] $track_y1 [expr {$x_drop + 0.4}] [expr {$y_side + 0.17}]
    set centre [expr {($track_y1 + $track_y2) / 2.0}]
    rect via3 [expr {$x_drop - 0.3}] [expr {$centre - 0.3}] [expr {$x_drop + 0.3}] [expr {$centre + 0.3}]
}

# join load_top between the side resistors and the common one
set side_top [expr {$y_side + 2.18}]
set common_bottom [expr {$y_common - 0.43}]
foreach x [list $x_side_n $x_side_p] {
    rect metal1 [expr {$x + 2.2}] $side_top [expr {$x + 3.8}] [expr {$common_bottom + 0.3}]
}
rect metal1 [expr {$x_side_n + 2.2}] $common_bottom [expr {$x_side_p + 3.8}] [expr {$common_bottom + 0.3}]

# take vddbuf up to the top edge
set vdd_y [expr {$y_common + 2.8}]
rect via1 [expr {$x_common + 0.5}] [expr {$vdd_y + 0.05}] [expr {$x_common + 11.5}] [expr {$vdd_y + 0.25}]
rect metal2 [expr {$x_common + 0.1}] $vdd_y [expr {$x_common + 11.9}] $y_top

# label the ports in the schematic's order
set y_pin_p [expr {($y_row_low + $y_row_high) / 2.0 + 0.6}]
set y_pin_n [expr {($y_row_low + $y_row_high) / 2.0 - 1.0}]
pin in_p metal3 0 $y_pin_p [expr {$x_in_p + 0.6}] [expr {$y_pin_p + 0.4}]
rect via3 [expr {$x_in_p + 0.2}] [expr {$y_pin_p + 0.1}] [expr {$x_in_p + 0.4}] [expr {$y_pin_p + 0.3}]
pin in_n metal3 0 $y_pin_n [expr {$x_in_n + 0.6}] [expr {$y_pin_n + 0.4}]
rect via3 [expr {$x_in_n + 0.2}] [expr {$y_pin_n + 0.1}] [expr {$x_in_n + 0.4}] [expr {$y_pin_n + 0.3}]
pin mission metal4 $x_mission 0 [expr {$x_mission + 0.8}] 0.8
pin test metal4 $x_test 0 [expr {$x_test + 0.8}] 0.8
pin out_p metal3 [expr {$x_right - 1.0}] $out_p_y1 $x_right $out_p_y2
pin out_n metal3 [expr {$x_right - 1.0}] $out_n_y1 $x_right $out_n_y2
pin nbias metal3 $x_nbias 0 [expr {$x_nbias + 1.0}] 0.8
pin tbus metal4 $x_tbus 0 [expr {$x_tbus + 0.8}] 0.8
pin vddbuf metal2 [expr {$x_common + 0.1}] [expr {$y_top - 0.8}] [expr {$x_common + 11.9}] $y_top
pin vss metal2 $x_vss 0 [expr {$x_vss + 1.0}] 0.8

# name the inner nets that benches probe
tag emitter metal2 [expr {$x_mid - 0.5}] [expr {$y_row_low - 0.6}] [expr {$x_mid + 0.5}] [expr {$y_row_low + 0.6}]
tag tail metal3 $x_tail_line [expr {$source_y + 0.8}] [expr {$x_tail_line + 1.0}] [expr {$source_y + 1.6}]
tag load_top metal1 [expr {$x_side_n + 2.2}] $common_bottom [expr {$x_side_p + 3.8}] [expr {$common_bottom + 0.3}]

# write the GDS
gds write $out_gds
puts "wrote $out_gds"
quit -noprompt
