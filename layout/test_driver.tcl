# test_driver layout

# Four cells stand side by side under one 53.6 um core slice, so the cell is a quarter slice wide.
# The rails run the full width and meet their neighbours', and the signal ports sit on the top and
# bottom edges only.
set cell_width 13.4

# bands, bottom to top
set y_vss 0.0                ;# vss rail, substrate ties under it
set y_lv_n 1.6               ;# enable and input inverters, NMOS with 3 um fingers
set y_lv_gap 4.6             ;# gate bars and drain links between the inverter halves
set y_lv_p 6.2               ;# inverter PMOS with 6 um fingers, in the dvdd n-well
set y_hv_n 2.0               ;# hv NMOS with 10 um fingers
set y_dvdd 13.6              ;# dvdd rail, n-well ties under it
set y_vdda_well 16.1         ;# 1.8 um above the dvdd n-well (NW.b1)
set y_hv_p 17.0              ;# hv PMOS, gate bars below
set y_vdda 28.5              ;# vdda rail, n-well ties under it
set rail_width 1.0
set cell_height [expr {$y_vdda + $rail_width}]

# columns
set x_inv_in 1.0             ;# input inverter, gate pad to its left
set x_inv_enable 3.0         ;# enable inverter
set x_shift 5.35             ;# 0.65 um from the dvdd n-well (NW.d1)
set x_block 9.32             ;# 0.35 um gaps keep the thick-oxide marks merged
set x_out_n 11.63
set x_release 1.1
set x_out_p 8.4

# finger geometry
set strip_offset 0.15        ;# centre of the first source or drain strip
set gate_offset 0.34         ;# first gate edge

# horizontal Metal2 tracks across the NMOS band
set y_shift_source 3.0
set y_in_b 5.4
set y_enable 6.05
set y_out_b_n 9.0
set y_out_b_p 21.0           ;# release_p drains
set y_out_p 22.0             ;# out_p drains

# vertical Metal3 tracks
set x_in 0.55
set x_enable 4.0
set x_out_b 7.2
set x_vdda 10.2
set x_out 12.61              ;# over the out_n drain strip

set kit_gds build/layout/test_driver_devices.gds
set out_gds build/layout/test_driver.gds

# paint helpers, coordinates in um
source layout/paint.tcl

proc strip_x {x pitch index} {
    global strip_offset
    return [expr {$x + $strip_offset + $index * $pitch}]
}

# Take one source or drain strip up to Metal2. The strip is 0.16 um wide, so widen its Metal1
# under the cut.
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Drop a Metal3 track onto a Metal2 track.
proc drop {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc m2_track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc m3_track {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# The interval from near to far beyond a channel end, in either direction.
proc span {base sign near far} {
    set a [expr {$base + $sign * $near}]
    set b [expr {$base + $sign * $far}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Join the gate strips of an hv MOS beyond one end of its channel and bring them to a Metal2
# bar. The PCell leaves them apart and without contacts.
proc gate_bar {x y fingers length width side bar_x1 bar_x2} {
    global gate_offset
    set pitch [expr {$length + 0.38}]
    set left [expr {$x + $gate_offset}]
    set right [expr {$left + ($fingers - 1) * $pitch + $length}]
    if {$side eq "top"} {
        set base [expr {$y + $width}]
        set sign 1
    } else {
        set base $y
        set sign -1
    }
    lassign [span $base $sign 0.10 0.70] p1 p2
    lassign [span $base $sign 0.22 0.58] m1 m2
    lassign [span $base $sign 0.32 0.48] c1 c2
    lassign [span $base $sign 0.30 0.50] v1 v2
    lassign [span $base $sign 0.22 0.62] b1 b2
    rect poly $left $p1 $right $p2
    for {set g 0} {$g < $fingers} {incr g} {
        set centre [expr {$left + $g * $pitch + $length / 2.0}]
        rect metal1 [expr {$centre - 0.13}] $m1 [expr {$centre + 0.13}] $m2
        rect pc [expr {$centre - 0.08}] $c1 [expr {$centre + 0.08}] $c2
        rect via1 [expr {$centre - 0.1}] $v1 [expr {$centre + 0.1}] $v2
    }
    rect metal2 $bar_x1 $b1 $bar_x2 $b2
}

# Draw one inverter: NMOS below, PMOS above, both gates joined by a poly bar across the gap with
# its contact to the left of the NMOS, and the middle drain strips joined by Metal1. The outer
# source strips run down to vss and up to dvdd.
proc inverter {x} {
    global y_lv_n y_lv_gap y_lv_p y_vss y_dvdd rail_width
    place td_lv_n $x $y_lv_n
    place td_lv_p $x $y_lv_p
    set mid [expr {($y_lv_gap + $y_lv_p) / 2.0}]

    # join the gates
    foreach gate_x [list [expr {$x + 0.34}] [expr {$x + 0.85}]] {
        rect poly $gate_x [expr {$y_lv_gap + 0.18}] [expr {$gate_x + 0.13}] [expr {$y_lv_p - 0.18}]
    }
    rect poly [expr {$x - 0.6}] [expr {$mid - 0.15}] [expr {$x + 0.98}] [expr {$mid + 0.15}]
    rect pc [expr {$x - 0.53}] [expr {$mid - 0.08}] [expr {$x - 0.37}] [expr {$mid + 0.08}]
    rect metal1 [expr {$x - 0.58}] [expr {$mid - 0.18}] [expr {$x - 0.32}] [expr {$mid + 0.18}]

    # join the drains
    rect metal1 [expr {$x + 0.58}] $y_lv_gap [expr {$x + 0.74}] $y_lv_p

    # run the sources to the rails
    foreach source_x [list [expr {$x + 0.07}] [expr {$x + 1.09}]] {
        rect metal1 $source_x [expr {$y_vss + $rail_width}] [expr {$source_x + 0.16}] $y_lv_n
        rect metal1 $source_x [expr {$y_lv_p + 6.0}] [expr {$source_x + 0.16}] $y_dvdd
    }
}

# Draw a rail on Metal1 and Metal2 across the cell, stitched every 1.2 um.
proc rail {y} {
    global cell_width rail_width
    set y2 [expr {$y + $rail_width}]
    rect metal1 0 $y $cell_width $y2
    rect metal2 0 $y $cell_width $y2
    for {set x 0.5} {$x < $cell_width - 0.3} {set x [expr {$x + 1.2}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y + 0.4}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    }
}

# read the device cells
gds readonly true
gds read $kit_gds
load test_driver -silent
snap internal

# draw the rails with their ties
rail $y_vss
rail $y_dvdd
rail $y_vdda
foreach x {0.3 2.6 5.0 7.4 9.8 12.1} {
    place td_ptap $x $y_vss
}
place td_ntap 1.5 [expr {$y_dvdd - 0.7}]
foreach x {1.0 3.6 6.6 9.6 12.0} {
    place td_ntap $x [expr {$y_vdda - 0.5}]
}

# draw the n-wells
rect nwell 0.6 [expr {$y_lv_p - 0.4}] 4.7 [expr {$y_dvdd + 0.7}]
rect nwell 0 $y_vdda_well $cell_width [expr {$y_vdda + 0.8}]

# place the inverters and join in_b to the enable gate
inverter $x_inv_in
inverter $x_inv_enable
set y_gap_mid [expr {($y_lv_gap + $y_lv_p) / 2.0}]
rect metal1 [expr {$x_inv_in + 0.58}] [expr {$y_gap_mid - 0.18}] [expr {$x_inv_enable - 0.32}] [expr {$y_gap_mid + 0.18}]

# place the hv NMOS
place td_shift_n $x_shift $y_hv_n
place td_block_n $x_block $y_hv_n
place td_out_n $x_out_n $y_hv_n
set n_pitch 0.83
set n_top [expr {$y_hv_n + 10.0}]

# join shift_source: shift_n sources and the block_n drain
foreach i {0 2 4} {
    strip_via [strip_x $x_shift $n_pitch $i] $y_shift_source
}
strip_via [strip_x $x_block $n_pitch 1] $y_shift_source
m2_track [expr {[strip_x $x_shift $n_pitch 0] - 0.15}] [expr {[strip_x $x_block $n_pitch 1] + 0.15}] $y_shift_source

# run in_b from the input inverter to the block_n sources
strip_via [expr {$x_inv_enable - 0.9}] $y_in_b
foreach i {0 2} {
    strip_via [strip_x $x_block $n_pitch $i] $y_in_b
}
m2_track [expr {$x_inv_enable - 1.05}] [expr {[strip_x $x_block $n_pitch 2] + 0.15}] $y_in_b

# run enable from the enable inverter to the out_n source and up to the release_p gates
strip_via [expr {$x_inv_enable + 0.66}] $y_enable
strip_via [strip_x $x_out_n $n_pitch 0] $y_enable
m2_track [expr {$x_inv_enable + 0.51}] [expr {[strip_x $x_out_n $n_pitch 0] + 0.15}] $y_enable
drop $x_enable $y_enable
m3_track $x_enable [expr {$y_enable - 0.2}] [expr {$y_hv_p - 0.22}]

# take the shift_n drains up to the out_b track
foreach i {1 3} {
    strip_via [strip_x $x_shift $n_pitch $i] $y_out_b_n
}
m2_track [expr {[strip_x $x_shift $n_pitch 1] - 0.15}] [expr {[strip_x $x_shift $n_pitch 3] + 0.15}] $y_out_b_n
drop $x_out_b $y_out_b_n
m3_track $x_out_b [expr {$y_out_b_n - 0.2}] $cell_height

# take the out_n drain up to the out track
strip_via $x_out $y_out_b_n
drop $x_out $y_out_b_n
m3_track $x_out [expr {$y_out_b_n - 0.2}] $cell_height

# gate shift_n from the dvdd rail, block_n and out_n from vdda
gate_bar $x_shift $y_hv_n 4 0.45 10.0 top [expr {$x_shift + 0.3}] [expr {$x_shift + 3.3}]
rect metal2 [expr {$x_shift + 1.0}] [expr {$n_top + 0.22}] [expr {$x_shift + 2.6}] $y_dvdd
gate_bar $x_block $y_hv_n 2 0.45 10.0 top [expr {$x_block + 0.3}] [expr {$x_out_n + 0.8}]
gate_bar $x_out_n $y_hv_n 1 0.45 10.0 top [expr {$x_block + 0.3}] [expr {$x_out_n + 0.8}]
drop $x_vdda [expr {$n_top + 0.42}]
m3_track $x_vdda [expr {$n_top + 0.22}] $cell_height
drop $x_vdda [expr {$y_vdda + 0.5}]

# place the hv PMOS
place td_release_p $x_release $y_hv_p
place td_out_p $x_out_p $y_hv_p
set p_pitch 0.78

# run the PMOS sources up to the vdda rail
foreach i {0 2 4 6} {
    set sx [expr {[strip_x $x_release $p_pitch $i] - 0.08}]
    rect metal1 $sx [expr {$y_hv_p + 8.0}] [expr {$sx + 0.16}] $y_vdda
}
foreach i {0 2 4} {
    set sx [expr {[strip_x $x_out_p $p_pitch $i] - 0.08}]
    rect metal1 $sx [expr {$y_hv_p + 10.0}] [expr {$sx + 0.16}] $y_vdda
}

# gate release_p from enable and out_p from out_b
gate_bar $x_release $y_hv_p 6 0.4 8.0 bottom [expr {$x_release + 0.3}] [expr {$x_release + 4.7}]
drop $x_enable [expr {$y_hv_p - 0.42}]
gate_bar $x_out_p $y_hv_p 4 0.4 10.0 bottom [expr {$x_out_b - 0.2}] [expr {$x_out_p + 3.1}]
drop $x_out_b [expr {$y_hv_p - 0.42}]

# take the release_p drains to out_b and the out_p drains to out
foreach i {1 3 5} {
    strip_via [strip_x $x_release $p_pitch $i] $y_out_b_p
}
m2_track [expr {[strip_x $x_release $p_pitch 1] - 0.15}] [expr {$x_out_b + 0.2}] $y_out_b_p
drop $x_out_b $y_out_b_p
foreach i {1 3} {
    strip_via [strip_x $x_out_p $p_pitch $i] $y_out_p
}
m2_track [expr {[strip_x $x_out_p $p_pitch 1] - 0.15}] [expr {$x_out + 0.2}] $y_out_p
drop $x_out $y_out_p

# bring the input up to its inverter
set pad_x [expr {$x_inv_in - 0.45}]
rect via1 [expr {$pad_x - 0.1}] [expr {$y_gap_mid - 0.1}] [expr {$pad_x + 0.1}] [expr {$y_gap_mid + 0.1}]
drop $x_in $y_gap_mid
m3_track $x_in 0 [expr {$y_gap_mid + 0.2}]

# label the ports in the schematic's order
pin in metal3 [expr {$x_in - 0.2}] 0 [expr {$x_in + 0.2}] 0.8
pin out metal3 [expr {$x_out - 0.2}] [expr {$cell_height - 0.8}] [expr {$x_out + 0.2}] $cell_height
pin out_b metal3 [expr {$x_out_b - 0.2}] [expr {$cell_height - 0.8}] [expr {$x_out_b + 0.2}] $cell_height
pin dvdd metal2 0 $y_dvdd 1.0 [expr {$y_dvdd + $rail_width}]
pin vdda metal2 0 $y_vdda 1.0 $cell_height
pin vss metal2 0 $y_vss 1.0 [expr {$y_vss + $rail_width}]

# write the GDS
gds write $out_gds
puts "wrote $out_gds"
quit -noprompt
