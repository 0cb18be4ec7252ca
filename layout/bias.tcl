# bias layout

# filter plates, a 4 by 3 block at the bottom
# The plate size comes from the device list, so that the pitch and the joins follow the plate cells.
proc device_size {name key} {
    set list [open layout/bias.devices]
    set rows [split [read $list] "\n"]
    close $list
    foreach row $rows {
        if {[lindex $row 0] ne $name} continue
        foreach word [lrange $row 2 end] {
            lassign [split $word =] found value
            if {$found eq $key} { return [string map {u ""} $value] }
        }
    }
    error "layout/bias.devices gives no $key for $name"
}
set plate_size [device_size bias_hold w]
set plate_pitch [expr {$plate_size + 2.0}]   ;# bottom plates 0.6 um past each MIM (Mim.c)
set plate_columns 4
set plate_rows 3
set x_plates 12.0
set y_plates 1.0

# bands, bottom to top
set y_vss 210.0              ;# vss rail over the substrate ties
set rail_height 1.2
set y_array 214.0            ;# bottom edge of the npn array
set y_master 214.0           ;# bottom edge of the master
set y_filter 219.28          ;# bottom of the filter segments, heads level with the master's drain bar
set y_ptat 228.0
set y_wake 214.0
set y_p 275.0                ;# bottom edge of the PMOS row
set y_vdda [expr {$y_p + 11.2}]   ;# vdda rail, 0.58 um above the thick-oxide marks (TGO.b)

# tracks over the PMOS row, Metal3
set track_pgate [expr {$y_p + 1.6}]
set track_base [expr {$y_p + 3.6}]
set track_ref [expr {$y_p + 5.6}]
set track_wake [expr {$y_p + 7.6}]
set y_switch_drain [expr {$y_p + 9.0}]

# PMOS row, left to right: test and mission switches, 27 mirror units, kick
set unit_pitch 10.6          ;# 9.82 um of active, thick-oxide marks overlap so they merge
set x_test 1.0
set x_mission 4.2
set x_units 7.4
set unit_count 27
set x_kick [expr {$x_units + $unit_count * $unit_pitch}]

# unit order, end dummies outside: d diode, c core, o output, s sense
# Every kind is mirror-symmetric about the sense unit, so all four share one centroid.
set unit_order {x d c d c d c o d c o d c s c d o c d o c d c d c d x}

# npn array: columns of 13.4 um, two npn13G2 or one of Nx=4
set column_pitch 13.4
set row_pitch 7.11           ;# npn13G2 cell height, the rows abut
set x_array 120.0            ;# left edge of the first active column
set eight_offset 3.925       ;# Nx=4 cell origin from its column edge, centred on two unit cells
set eight_centre 2.775       ;# middle of the Nx=4 cell's emitters from its origin
set stub_base -2.0           ;# Metal3 lines of each row, from the row's centre
set stub_collector 2.4

# the array's verticals, Metal4
set x_base_line [expr {$x_array + 13.4}]
set x_pgate_line [expr {$x_array + 26.8}]
set x_emitter_line [expr {$x_array + 40.2}]

# other devices
set x_master 8.0
set x_filter 24.0
set filter_pitch 3.0
set filter_length [device_size bias_filter l]
set x_ptat 192.0
set x_wake 250.0
set x_right [expr {$x_kick + 3.6}]
set y_top [expr {$y_vdda + $rail_height + 0.6}]

set kit_gds build/layout/bias_devices.gds
set out_gds build/layout/bias.gds

# paint helpers, coordinates in um
source layout/paint.tcl

proc strip_x {x length index} {
    return [expr {$x + 0.15 + $index * ($length + 0.38)}]
}

# Drop a cut with 0.1 um pads of both metals around it.
proc cut {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Take a source or drain strip up to a Metal3 track at height y.
proc strip_to_track {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    cut via1 metal1 metal2 $x $y
    cut via2 metal2 metal3 $x $y
}

# Join the gate strips of a MOS beyond one end of its channel, with a contact on each gate.
# The PCell leaves them apart and without contacts. Side "bottom" is below the channel.
proc gate_contacts {x y length fingers width side} {
    set pitch [expr {$length + 0.38}]
    set left [expr {$x + 0.34}]
    set right [expr {$left + ($fingers - 1) * $pitch + $length}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set edge [expr {$side eq "top" ? $y + $width : $y}]
    set poly_near [expr {$edge + $sign * 0.10}]
    set poly_far [expr {$edge + $sign * 0.70}]
    rect poly $left $poly_near $right $poly_far
    set centres {}
    for {set g 0} {$g < $fingers} {incr g} {
        set centre [expr {$left + $g * $pitch + $length / 2.0}]
        lappend centres $centre
        rect pc [expr {$centre - 0.08}] [expr {$edge + $sign * 0.32}] [expr {$centre + 0.08}] [expr {$edge + $sign * 0.48}]
    }
    return $centres
}

# Gates of a MOS to a Metal2 bar from bar_x1 to bar_x2, one via on each gate.
proc gate_bar {x y length fingers width side bar_x1 bar_x2} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set edge [expr {$side eq "top" ? $y + $width : $y}]
    set bar_y [expr {$edge + $sign * 0.42}]
    foreach centre [gate_contacts $x $y $length $fingers $width $side] {
        rect metal1 [expr {$centre - 0.13}] [expr {$bar_y - 0.18}] [expr {$centre + 0.13}] [expr {$bar_y + 0.18}]
        rect via1 [expr {$centre - 0.1}] [expr {$bar_y - 0.1}] [expr {$centre + 0.1}] [expr {$bar_y + 0.1}]
    }
    rect metal2 $bar_x1 [expr {$bar_y - 0.2}] $bar_x2 [expr {$bar_y + 0.2}]
    return $bar_y
}

# A Metal3 line at height y with a 0.5 um width.
proc line {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Run a vdda rail or a vss rail on Metal1 and Metal2, stitched every 2 um.
proc rail {x1 x2 y height} {
    rect metal1 $x1 $y $x2 [expr {$y + $height}]
    rect metal2 $x1 $y $x2 [expr {$y + $height}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 2.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y + $height / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {$y + $height / 2.0 + 0.1}]
    }
}

# read the device cells
gds readonly true
gds read $kit_gds
load bias -silent
snap internal

# place the filter plates as one block
for {set i 0} {$i < $plate_columns} {incr i} {
    for {set j 0} {$j < $plate_rows} {incr j} {
        place bias_hold [expr {$x_plates + $i * $plate_pitch}] [expr {$y_plates + $j * $plate_pitch}]
    }
}
set plates_right [expr {$x_plates + ($plate_columns - 1) * $plate_pitch + $plate_size}]
set plates_top [expr {$y_plates + ($plate_rows - 1) * $plate_pitch + $plate_size}]

# join the top plates on TopMetal1 and the bottom plates on Metal5
rect metal6 $x_plates $y_plates $plates_right $plates_top
rect metal5 [expr {$x_plates - 0.6}] [expr {$y_plates - 0.6}] [expr {$plates_right + 0.6}] [expr {$plates_top + 0.6}]

# tie the bottom plates up to the vss rail at both ends and the middle of the block
set tie_span [expr {$plates_right - $x_plates - 6.0}]
foreach x [list $x_plates [expr {$x_plates + $tie_span / 2.0}] [expr {$x_plates + $tie_span}]] {
    rect metal5 $x $plates_top [expr {$x + 6.0}] [expr {$y_vss + $rail_height}]
    stack 1 5 $x $y_vss [expr {$x + 6.0}] [expr {$y_vss + $rail_height}]
}

# draw the rails with their ties
rail 0 $x_right $y_vss $rail_height
rail 0 $x_right $y_vdda $rail_height
for {set x 1.0} {$x < $x_right - 1.5} {set x [expr {$x + 4.0}]} {
    place bias_ptap $x [expr {$y_vss + 0.1}]
    place bias_ntap $x [expr {$y_vdda + 0.1}]
}
rect nwell 0.3 [expr {$y_p - 0.62}] [expr {$x_right - 0.3}] [expr {$y_vdda + $rail_height + 0.4}]

# place the mirror units
set units {}
for {set j 0} {$j < $unit_count} {incr j} {
    set x [expr {$x_units + $j * $unit_pitch}]
    set kind [lindex $unit_order $j]
    place bias_mirror $x $y_p
    lappend units $x

    # sources up to vdda, every strip for a dummy
    set up [expr {$kind eq "x" ? {0 1 2 3 4} : {0 2 4}}]
    foreach i $up {
        set sx [strip_x $x 2.0 $i]
        rect metal1 [expr {$sx - 0.08}] [expr {$y_p + 10.0}] [expr {$sx + 0.08}] $y_vdda
    }

    # dummy gates to its sources, through strip 0
    if {$kind eq "x"} {
        set centres [gate_contacts $x $y_p 2.0 4 10.0 bottom]
        set sx [strip_x $x 2.0 0]
        rect metal1 [expr {$sx - 0.08}] [expr {$y_p - 0.48}] [expr {$sx + 0.08}] $y_p
        rect metal1 [expr {$sx - 0.08}] [expr {$y_p - 0.48}] [expr {[lindex $centres end] + 0.13}] [expr {$y_p - 0.22}]
        continue
    }

    # drains to the track of their net
    set track [dict get [list d $track_pgate c $track_base o $track_ref s $track_wake] $kind]
    foreach i {1 3} {
        strip_to_track [strip_x $x 2.0 $i] $track
    }
}

# join the active units' gates into one pgate bar, out to the gaps beside the end dummies
set first [lindex $units 1]
set last [lindex $units end-1]
set gap_left [expr {[lindex $units 0] + 10.21}]
set gap_right [expr {$last + 10.21}]
for {set j 1} {$j < $unit_count - 1} {incr j} {
    set bar_y [gate_bar [lindex $units $j] $y_p 2.0 4 10.0 bottom [expr {$gap_left - 0.2}] [expr {$gap_right + 0.2}]]
}

# draw the tracks over the row
line [expr {$gap_left - 0.3}] [expr {$gap_right + 0.3}] $track_pgate
line [expr {$first + 2.0}] [expr {$x_kick + 1.83}] $track_base
line [expr {$x_test + 0.73}] [expr {[lindex $units 19] + 7.6}] $track_ref
line [expr {[lindex $units 13] + 2.2}] [expr {$x_kick + 2.7}] $track_wake

# tie the pgate bar to its track in the gaps beside the end dummies
foreach gx [list $gap_left $gap_right] {
    rect metal2 [expr {$gx - 0.2}] [expr {$bar_y - 0.2}] [expr {$gx + 0.2}] [expr {$track_pgate + 0.2}]
    cut via2 metal2 metal3 $gx $track_pgate
}

# place the output switches
# The middle strip of each is ref_out, the outer two its drain.
foreach {name x side} [list test $x_test bottom mission $x_mission top] {
    place bias_switch $x $y_p
    strip_to_track [strip_x $x 0.5 1] $track_ref
    foreach i {0 2} {
        set sx [strip_x $x 0.5 $i]
        rect metal1 [expr {$sx - 0.13}] [expr {$y_switch_drain - 0.18}] [expr {$sx + 0.13}] [expr {$y_switch_drain + 0.18}]
        cut via1 metal1 metal2 $sx $y_switch_drain
    }
    rect metal2 [expr {[strip_x $x 0.5 0] - 0.2}] [expr {$y_switch_drain - 0.2}] [expr {[strip_x $x 0.5 2] + 0.2}] [expr {$y_switch_drain + 0.2}]
    set gate_y($name) [gate_bar $x $y_p 0.5 2 10.0 $side [expr {$x + 0.3}] [expr {$x + 1.8}]]
}

# run the test gate, the mission gate and tbus to the left edge
rect metal2 0 [expr {$gate_y(test) - 0.2}] [expr {$x_test + 1.8}] [expr {$gate_y(test) + 0.2}]
rect metal2 0 [expr {$gate_y(mission) - 0.2}] [expr {$x_mission + 1.8}] [expr {$gate_y(mission) + 0.2}]
rect metal2 0 [expr {$y_switch_drain - 0.2}] [expr {$x_test + 0.5}] [expr {$y_switch_drain + 0.2}]

# place the kick at the right end, source up to vdda, drain to the base track
place bias_kick $x_kick $y_p
set sx [strip_x $x_kick 1.0 0]
rect metal1 [expr {$sx - 0.08}] [expr {$y_p + 2.0}] [expr {$sx + 0.08}] $y_vdda
set kick_drain [strip_x $x_kick 1.0 1]
rect metal1 [expr {$kick_drain - 0.08}] [expr {$y_p + 2.0}] [expr {$kick_drain + 0.08}] [expr {$track_base + 0.2}]
strip_to_track $kick_drain $track_base

# kick gate to the wake track
set kick_gate [gate_bar $x_kick $y_p 1.0 1 2.0 bottom [expr {$x_kick + 0.3}] [expr {$x_kick + 2.7}]]
rect metal2 [expr {$x_kick + 2.3}] [expr {$kick_gate - 0.2}] [expr {$x_kick + 2.7}] [expr {$track_wake + 0.2}]
cut via2 metal2 metal3 [expr {$x_kick + 2.5}] $track_wake

# place the npn array
# Rows from the bottom: dummies, two Nx=4 rows, the eight unit devices, two Nx=4 rows, dummies.
# Each Nx=4 row has a dummy at both ends, the unit row two unit-size dummies.
set rows {dummy eight eight unit eight eight dummy}
set x_left_ring [expr {$x_array - 6.7}]
set x_right_ring [expr {$x_array + 4 * $column_pitch + 6.7}]
for {set r 0} {$r < 7} {incr r} {
    set kind [lindex $rows $r]
    set cy [expr {$y_array + 3.33 + $r * $row_pitch}]
    set row_y($r) $cy

    # centres of the active and dummy cells
    set active {}
    set dummies {}
    if {$kind eq "unit"} {
        for {set j -2} {$j < 10} {incr j} {
            set cx [expr {$x_array + 3.35 + $j * 6.7}]
            place npn13G2 $cx $cy
            if {$j < 0 || $j > 7} { lappend dummies $cx } else { lappend active $cx }
        }
    } else {
        set first_column [expr {$kind eq "dummy" ? 0 : -1}]
        set last_column [expr {$kind eq "dummy" ? 3 : 4}]
        for {set k $first_column} {$k <= $last_column} {incr k} {
            set origin [expr {$x_array + $k * $column_pitch + $eight_offset}]
            place bias_eight $origin $cy
            set cx [expr {$origin + $eight_centre}]
            if {$kind eq "dummy" || $k < 0 || $k > 3} { lappend dummies $cx } else { lappend active $cx }
        }
    }

    # take base, emitter and collector of every cell to its Metal3 lines
    foreach cx [concat $active $dummies] {
        rect metal1 [expr {$cx - 0.2}] [expr {$cy + $stub_base - 0.2}] [expr {$cx + 0.2}] [expr {$cy - 1.1}]
        cut via1 metal1 metal2 $cx [expr {$cy + $stub_base}]
        cut via2 metal2 metal3 $cx [expr {$cy + $stub_base}]
        rect metal1 [expr {$cx - 0.2}] [expr {$cy + 1.1}] [expr {$cx + 0.2}] [expr {$cy + $stub_collector + 0.2}]
        cut via1 metal1 metal2 $cx [expr {$cy + $stub_collector}]
        cut via2 metal2 metal3 $cx [expr {$cy + $stub_collector}]
        cut via2 metal2 metal3 $cx $cy
    }

    # draw the row's lines over its active cells, and over its dummies to the vss ring
    if {$kind eq "dummy"} {
        foreach dy [list $stub_base 0 $stub_collector] {
            line $x_left_ring $x_right_ring [expr {$cy + $dy}]
        }
        continue
    }
    set x1 [expr {[lindex $active 0] - 0.25}]
    set x2 [expr {[lindex $active end] + 0.25}]
    foreach dy [list $stub_base 0 $stub_collector] {
        line $x1 $x2 [expr {$cy + $dy}]
    }
    if {$kind eq "unit"} {
        # join the unit-size dummies to the ring and the unit emitters to the dummies' vss
        foreach dy [list $stub_base $stub_collector] {
            line [expr {[lindex $dummies 0] - 0.25}] [expr {[lindex $dummies 1] + 0.25}] [expr {$cy + $dy}]
            line [expr {[lindex $dummies 2] - 0.25}] [expr {[lindex $dummies 3] + 0.25}] [expr {$cy + $dy}]
        }
        line [expr {[lindex $dummies 0] - 0.25}] [expr {[lindex $dummies 3] + 0.25}] $cy
    }
}

# draw the vss ring down the dummy columns and tie it to the rail
foreach x [list $x_left_ring $x_right_ring] {
    rect metal3 [expr {$x - 0.3}] [expr {$y_vss + 0.2}] [expr {$x + 0.3}] [expr {$row_y(6) + $stub_collector + 0.25}]
    stack 1 3 [expr {$x - 0.5}] [expr {$y_vss + 0.2}] [expr {$x + 0.5}] [expr {$y_vss + 2.2}]
}

# join the rows on Metal4: base, pgate and emitter_8
proc tap_line {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
rect metal4 [expr {$x_base_line - 0.3}] [expr {$row_y(1) + $stub_base - 0.3}] [expr {$x_base_line + 0.3}] [expr {$track_base + 0.3}]
rect metal4 [expr {$x_pgate_line - 0.3}] [expr {$row_y(1) + $stub_collector - 0.3}] [expr {$x_pgate_line + 0.3}] [expr {$track_pgate + 0.3}]
rect metal4 [expr {$x_emitter_line - 0.3}] [expr {$row_y(1) - 0.3}] [expr {$x_emitter_line + 0.3}] [expr {$row_y(5) + 0.3}]
foreach r {1 2 4 5} {
    tap_line $x_base_line [expr {$row_y($r) + $stub_base}]
    tap_line $x_pgate_line [expr {$row_y($r) + $stub_collector}]
    tap_line $x_emitter_line $row_y($r)
}
tap_line $x_base_line [expr {$row_y(3) + $stub_base}]
tap_line $x_base_line [expr {$row_y(3) + $stub_collector}]
tap_line $x_base_line $track_base
tap_line $x_pgate_line $track_pgate

# place the delta-Vbe resistor, emitter_8 at the top, vss at the bottom
place bias_ptat $x_ptat $y_ptat
rect metal1 [expr {$x_ptat + 0.02}] [expr {$y_vss + $rail_height}] [expr {$x_ptat + 3.98}] [expr {$y_ptat - 0.13}]
set head_top [expr {$y_ptat + 3.16 + 0.13}]
rect metal1 [expr {$x_ptat + 1.0}] $head_top [expr {$x_ptat + 3.0}] [expr {$y_ptat + 7.0}]
stack 1 4 [expr {$x_ptat + 1.0}] [expr {$y_ptat + 5.0}] [expr {$x_ptat + 3.0}] [expr {$y_ptat + 7.0}]
rect metal4 [expr {$x_emitter_line - 0.3}] [expr {$y_ptat + 5.5}] [expr {$x_ptat + 3.0}] [expr {$y_ptat + 6.5}]

# place the master, drains and gates joined as a diode, sources down to vss
place bias_master $x_master $y_master
set drain_y [expr {$y_filter - 0.28}]
foreach i {0 2 4} {
    set sx [strip_x $x_master 2.0 $i]
    rect metal1 [expr {$sx - 0.08}] [expr {$y_vss + $rail_height}] [expr {$sx + 0.08}] $y_master
}
foreach i {1 3 5} {
    set sx [strip_x $x_master 2.0 $i]
    rect metal1 [expr {$sx - 0.13}] [expr {$drain_y - 0.18}] [expr {$sx + 0.13}] [expr {$drain_y + 0.18}]
    cut via1 metal1 metal2 $sx $drain_y
}
set master_gate [gate_bar $x_master $y_master 2.0 5 10.0 top [expr {$x_master + 1.0}] [expr {$x_master + 13.0}]]
rect metal2 [expr {$x_master + 12.6}] [expr {$drain_y - 0.2}] [expr {$x_master + 13.0}] [expr {$master_gate + 0.2}]
rect metal2 4.8 [expr {$drain_y - 0.2}] [expr {$x_filter + 0.7}] [expr {$drain_y + 0.2}]

# take master up to the mission switch's drain on Metal4
set x_master_line [expr {$x_mission + 1.03}]
stack 2 4 [expr {$x_master_line - 0.3}] [expr {$drain_y - 0.2}] [expr {$x_master_line + 0.3}] [expr {$drain_y + 0.4}]
stack 2 4 [expr {$x_master_line - 0.3}] [expr {$y_switch_drain - 0.2}] [expr {$x_master_line + 0.3}] [expr {$y_switch_drain + 0.4}]
rect metal4 [expr {$x_master_line - 0.3}] [expr {$drain_y - 0.2}] [expr {$x_master_line + 0.3}] [expr {$y_switch_drain + 0.4}]

# place the filter resistor as four straight segments in series
set head_low [expr {$y_filter - 0.28}]
set head_high [expr {$y_filter + $filter_length + 0.28}]
for {set s 0} {$s < 4} {incr s} {
    place bias_filter [expr {$x_filter + $s * $filter_pitch}] $y_filter
}
cut via1 metal1 metal2 [expr {$x_filter + 0.5}] $head_low
foreach {s y} [list 0 $head_high 1 $head_low 2 $head_high] {
    set x1 [expr {$x_filter + $s * $filter_pitch + 0.02}]
    rect metal1 $x1 [expr {$y - 0.15}] [expr {$x1 + $filter_pitch + 0.96}] [expr {$y + 0.15}]
}

# take the last segment down to the top plates on TopMetal1
set x_end [expr {$x_filter + 3 * $filter_pitch}]
rect metal1 [expr {$x_end + 0.02}] [expr {$y_master + 0.5}] [expr {$x_end + 0.98}] $head_low
stack 1 6 [expr {$x_end - 0.5}] [expr {$y_master + 0.5}] [expr {$x_end + 1.5}] [expr {$y_master + 2.5}]
rect metal6 [expr {$x_end - 0.5}] [expr {$plates_top - 1.0}] [expr {$x_end + 1.5}] [expr {$y_master + 2.5}]

# place the wake pull-down, its gate on vdda and its drain on the wake track
place bias_wake $x_wake $y_wake
set sx [strip_x $x_wake 20.0 0]
rect metal1 [expr {$sx - 0.08}] [expr {$y_vss + $rail_height}] [expr {$sx + 0.08}] $y_wake
set wake_gate [lindex [gate_contacts $x_wake $y_wake 20.0 1 1.0 top] 0]
set gy [expr {$y_wake + 1.42}]
rect metal1 [expr {$wake_gate - 0.13}] [expr {$gy - 0.18}] [expr {$wake_gate + 0.13}] [expr {$gy + 0.18}]
stack 1 4 [expr {$wake_gate - 0.3}] [expr {$gy - 0.3}] [expr {$wake_gate + 0.3}] [expr {$gy + 0.3}]
rect metal4 [expr {$wake_gate - 0.3}] [expr {$gy - 0.3}] [expr {$wake_gate + 0.3}] [expr {$y_vdda + $rail_height}]
stack 2 4 [expr {$wake_gate - 0.3}] $y_vdda [expr {$wake_gate + 0.3}] [expr {$y_vdda + $rail_height}]
set wake_drain [strip_x $x_wake 20.0 1]
set x_wake_line [expr {$wake_drain + 1.0}]
rect metal1 [expr {$wake_drain - 0.13}] [expr {$y_wake + 0.32}] [expr {$wake_drain + 0.13}] [expr {$y_wake + 0.68}]
cut via1 metal1 metal2 $wake_drain [expr {$y_wake + 0.5}]
rect metal2 [expr {$wake_drain - 0.2}] [expr {$y_wake + 0.3}] [expr {$x_wake_line + 0.3}] [expr {$y_wake + 0.7}]
stack 2 4 [expr {$x_wake_line - 0.3}] [expr {$y_wake + 0.1}] [expr {$x_wake_line + 0.3}] [expr {$y_wake + 0.7}]
rect metal4 [expr {$x_wake_line - 0.3}] [expr {$y_wake + 0.1}] [expr {$x_wake_line + 0.3}] [expr {$track_wake + 0.3}]
tap_line $x_wake_line $track_wake

# take nbias out to the left edge on TopMetal1
rect metal6 0 [expr {$plates_top - 20.0}] $x_plates [expr {$plates_top - 10.0}]

# label the ports in the schematic's order
pin ref_mission metal2 0 [expr {$gate_y(mission) - 0.2}] 0.8 [expr {$gate_y(mission) + 0.2}]
pin ref_test metal2 0 [expr {$gate_y(test) - 0.2}] 0.8 [expr {$gate_y(test) + 0.2}]
pin nbias metal6 0 [expr {$plates_top - 20.0}] 4.0 [expr {$plates_top - 10.0}]
pin tbus metal2 0 [expr {$y_switch_drain - 0.2}] 0.8 [expr {$y_switch_drain + 0.2}]
pin vdda metal2 0 $y_vdda 1.0 [expr {$y_vdda + $rail_height}]
pin vss metal2 0 $y_vss 1.0 [expr {$y_vss + $rail_height}]

# write the GDS
puts [format "bias: %.2f x %.2f um" $x_right $y_top]
gds write $out_gds
puts "wrote $out_gds"
quit -noprompt
