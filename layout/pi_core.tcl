# pi_core layout

# device pitches
set npn_pitch 6.7            ;# npn13G2 cell width, the cells abut
set slice_pitch 53.6         ;# eight npn13G2 cells in p n n p p n n p
set gap_width 14.0           ;# centre gap for the load and the tail taps
set row_x0 1.0
set tail_pitch 13.6          ;# 50u/2u ng=5 segment, thick-oxide marks 0.86 um apart (TGO.e)
set tail_segments 22         ;# dummy, ten A B pairs, dummy

# MOS finger geometry
set strip_offset 0.15        ;# centre of the first source or drain strip
set gate_offset 0.34         ;# first gate edge
set switch_finger 16.0
set tail_finger 10.0
set keep_finger 2.5

# bands, bottom to top
set y_tail 3.4               ;# tail segments and test switches
set y_line_b 15.6            ;# local tail lines over the array
set y_line_a 16.8
set y_bus_b 22.0             ;# TopMetal2, see the bus resistance below
set bus_width 4.5
set y_bus_a [expr {$y_bus_b + $bus_width + 8.0}]   ;# 8 um apart keeps tail_a to tail_b coupling small
set y_strap_turn 30.5        ;# source straps turn between the buses
set strap_jog 3.8            ;# toward the slice centre, clear of the gate lines
set y_nbias 40.0
set y_vss 42.1               ;# switch-row vss line with its substrate ties
set y_switch 45.0
set track_pitch 2.0          ;# 0.4 um track, 0.65 um gaps, 0.3 um vss shield
set spare_tracks 1           ;# vss tracks below and above the sixteen phases
set y_track [expr {64.0 + $spare_tracks * $track_pitch}]   ;# centre of phase track 0
set band_top [expr {$y_track + (15.5 + $spare_tracks) * $track_pitch + 0.15}]
set out_width 4.5            ;# TopMetal2
set y_npn [expr {$band_top + 0.65 + $out_width}]
set y_out_low [expr {$y_npn - $out_width}]   ;# over the npn row, out_n along the pairs, out_p along the twins
set y_out_high [expr {$y_out_low + $out_width + 8.0}]   ;# 8 um apart keeps out_p to out_n coupling small
set y_load [expr {$y_out_high + $out_width + 3.0}]

# Bus resistance, worked from the kit's worst sheet resistance of TopMetal2 (15 mohm/sq).
# out_p, out_n: 440 um from the load to slice 0 or 15 over 4.5 um is 98 squares, 1.47 ohm,
# under 1.6 ohm (2 % of the 80 ohm load). The TopMetal1 jumper of the crossover adds 0.06 ohm
# to out_p past the centre. The M4 riser of a collector (0.4 ohm p side, 1.2 ohm n side) is in
# series with that collector alone, where it changes no current.
# tail_a, tail_b: the same 440 um over 4.5 um of TopMetal2 from the centre taps, 1.47 ohm.

set kit_gds build/layout/pi_core_devices.gds
set out_gds build/layout/pi_core.gds

# paint helpers, coordinates in um
source layout/paint.tcl

# Land an M4 line on a TopMetal2 track through pads of M5 and TopMetal1.
proc landing {x y} {
    stack 4 7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc tag {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# Join the gate strips of a MOS at its top and bring them to an M2 bar. The PCell leaves
# them apart and without contacts.
proc gate_bar {x y fingers length width bar_x1 bar_x2} {
    global gate_offset
    set pitch [expr {$length + 0.38}]
    set left [expr {$x + $gate_offset}]
    set right [expr {$left + ($fingers - 1) * $pitch + $length}]
    rect poly $left [expr {$y + $width + 0.10}] $right [expr {$y + $width + 0.70}]
    for {set g 0} {$g < $fingers} {incr g} {
        set centre [expr {$left + $g * $pitch + $length / 2.0}]
        rect metal1 [expr {$centre - 0.13}] [expr {$y + $width + 0.22}] [expr {$centre + 0.13}] [expr {$y + $width + 0.58}]
        rect pc [expr {$centre - 0.08}] [expr {$y + $width + 0.32}] [expr {$centre + 0.08}] [expr {$y + $width + 0.48}]
        rect via1 [expr {$centre - 0.1}] [expr {$y + $width + 0.30}] [expr {$centre + 0.1}] [expr {$y + $width + 0.50}]
    }
    rect metal2 $bar_x1 [expr {$y + $width + 0.22}] $bar_x2 [expr {$y + $width + 0.62}]
}

# Take source or drain strips up to an M2 bar above the gate bar, or down to one below.
proc strips {x y length width indices side bar_x1 bar_x2} {
    global strip_offset
    set pitch [expr {$length + 0.38}]
    foreach i $indices {
        set centre [expr {$x + $strip_offset + $i * $pitch}]
        if {$side eq "up"} {
            rect metal1 [expr {$centre - 0.08}] [expr {$y + $width}] [expr {$centre + 0.08}] [expr {$y + $width + 0.97}]
            rect metal1 [expr {$centre - 0.105}] [expr {$y + $width + 0.97}] [expr {$centre + 0.105}] [expr {$y + $width + 1.37}]
            rect via1 [expr {$centre - 0.1}] [expr {$y + $width + 1.07}] [expr {$centre + 0.1}] [expr {$y + $width + 1.27}]
        } else {
            rect metal1 [expr {$centre - 0.08}] [expr {$y - 0.97}] [expr {$centre + 0.08}] $y
            rect metal1 [expr {$centre - 0.105}] [expr {$y - 1.37}] [expr {$centre + 0.105}] [expr {$y - 0.97}]
            rect via1 [expr {$centre - 0.1}] [expr {$y - 1.27}] [expr {$centre + 0.1}] [expr {$y - 1.07}]
        }
    }
    if {$side eq "up"} {
        rect metal2 $bar_x1 [expr {$y + $width + 0.87}] $bar_x2 [expr {$y + $width + 1.47}]
    } else {
        rect metal2 $bar_x1 [expr {$y - 1.47}] $bar_x2 [expr {$y - 0.87}]
    }
}

proc tap {x y} {
    place pi_tap $x $y
    rect via1 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc slice_x {k} {
    global row_x0 slice_pitch gap_width
    return [expr {$row_x0 + $k * $slice_pitch + ($k >= 8 ? $gap_width : 0)}]
}

# read the device cells
gds readonly true
gds read $kit_gds
load pi_core -silent
snap internal

set x_centre [expr {[slice_x 8] - $gap_width / 2.0}]
set x_right [expr {[slice_x 15] + $slice_pitch + $row_x0}]
set y_top [expr {$y_load + 7.5}]
set sides {p n n p p n n p}

# place the branch slices
for {set k 0} {$k < 16} {incr k} {
    set sx [slice_x $k]
    set phase [expr {$k % 8}]

    # place the pair devices, p n n p p n n p
    for {set i 0} {$i < 8} {incr i} {
        set side [lindex $sides $i]
        set cx [expr {$sx + 3.35 + $i * $npn_pitch}]
        place npn13G2 $cx $y_npn

        # take the base down to its phase track, through the whole band so all phases match
        set track [expr {$side eq "p" ? $phase : $phase + 8}]
        set ty [expr {$y_track + $track * $track_pitch}]
        rect metal1 [expr {$cx - 0.3}] [expr {$y_track - $track_pitch / 2.0}] [expr {$cx + 0.3}] [expr {$y_npn - 1.02}]
        rect metal2 [expr {$cx - 0.4}] [expr {$ty - 0.2}] [expr {$cx + 0.4}] [expr {$ty + 0.2}]
        rect via1 [expr {$cx - 0.2}] [expr {$ty - 0.1}] [expr {$cx + 0.2}] [expr {$ty + 0.1}]
        rect via2 [expr {$cx - 0.2}] [expr {$ty - 0.1}] [expr {$cx + 0.2}] [expr {$ty + 0.1}]

        # take the collector up to M4 on its own strip, p side to the lower track, n side to the upper
        set track_y [expr {$side eq "p" ? $y_out_low : $y_out_high}]
        set cy [expr {$y_npn + 1.03}]
        rect metal2 [expr {$cx - 0.55}] $cy [expr {$cx + 0.55}] [expr {$cy + 0.2}]
        rect metal3 [expr {$cx - 0.55}] $cy [expr {$cx + 0.55}] [expr {$cy + 0.4}]
        rect metal4 [expr {$cx - 0.55}] $cy [expr {$cx + 0.55}] [expr {$cy + 0.4}]
        foreach cut {via1 via2 via3} {
            rect $cut [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] [expr {$cy + 0.2}]
        }
        set land_y [expr {$track_y + $out_width / 2.0}]
        rect metal4 [expr {$cx - 0.4}] [expr {min($cy, $land_y)}] [expr {$cx + 0.4}] [expr {max($cy + 0.4, $land_y)}]
        landing $cx $land_y
    }

    # join the eight emitters and bring them down to the switch row
    set first [expr {$sx + 3.35 - 0.925}]
    set last [expr {$sx + 3.35 + 7 * $npn_pitch + 0.925}]
    set mid [expr {$sx + 4 * $npn_pitch}]
    set y_emitter_bar [expr {$y_switch + $switch_finger + 0.87}]
    rect metal2 $first [expr {$y_npn - 0.6}] $last [expr {$y_npn + 0.6}]
    rect metal2 [expr {$mid - 0.5}] $y_emitter_bar [expr {$mid + 0.5}] $y_npn

    # screen the base risers
    # Run a vss line of Metal1 up each edge where two devices of the same side meet, the slice
    # edges included, but not the centre edge under the emitter strap. This stops the p risers at
    # the slice edges from coupling to the next slice's, and the screens beside the n risers
    # offset the p risers' coupling to the emitter strap and to the collector landings.
    foreach local [list 0.0 [expr {2 * $npn_pitch}] [expr {6 * $npn_pitch}] $slice_pitch] {
        set lx [expr {$sx + $local}]
        rect metal1 [expr {$lx - 0.2}] [expr {$y_track - $track_pitch / 2.0 - 0.2}] [expr {$lx + 0.2}] [expr {$y_npn + 1.3}]

        # tie it to every shield line
        for {set t 0} {$t <= 16} {incr t} {
            set sy [expr {$y_track + ($t - 0.5) * $track_pitch}]
            rect metal2 [expr {$lx - 0.25}] [expr {$sy - 0.25}] [expr {$lx + 0.25}] [expr {$sy + 0.25}]
            rect via1 [expr {$lx - 0.1}] [expr {$sy - 0.1}] [expr {$lx + 0.1}] [expr {$sy + 0.1}]
            rect via2 [expr {$lx - 0.1}] [expr {$sy - 0.1}] [expr {$lx + 0.1}] [expr {$sy + 0.1}]
        }
    }

    # place the switches, dummies and keep-alive
    set xa [expr {$sx + 3.0}]
    set xda [expr {$sx + 14.0}]
    set xk [expr {$sx + 25.46}]
    set xdb [expr {$sx + 35.98}]
    set xb [expr {$sx + 43.66}]
    set yk [expr {$y_switch + $switch_finger - $keep_finger}]
    place pi_switch $xa $y_switch
    place pi_dummy $xda $y_switch
    place pi_keep $xk $yk
    place pi_dummy $xdb $y_switch
    place pi_switch $xb $y_switch
    strips $xa $y_switch 0.45 $switch_finger {1 3 5 7} up $xa $xb
    strips $xb $y_switch 0.45 $switch_finger {1 3 5 7} up $xa [expr {$xb + 6.94}]
    strips $xda $y_switch 0.45 $switch_finger {0 1 2 3 4} up $xa $xb
    strips $xdb $y_switch 0.45 $switch_finger {0 1 2 3 4} up $xa $xb
    strips $xk $yk 2.0 $keep_finger {0} up $xa $xb
    strips $xa $y_switch 0.45 $switch_finger {0 2 4 6 8} down $xa [expr {$xa + 6.94}]
    strips $xb $y_switch 0.45 $switch_finger {0 2 4 6 8} down $xb [expr {$xb + 6.94}]
    strips $xk $yk 2.0 $keep_finger {1} down [expr {$xk + 1.6}] [expr {$xk + 2.8}]

    # bring the gate bars out to their lines
    set gy1 [expr {$y_switch + $switch_finger + 0.22}]
    set gy2 [expr {$gy1 + 0.4}]
    gate_bar $xa $y_switch 8 0.45 $switch_finger [expr {$sx + 1.2}] [expr {$xa + 6.6}]
    gate_bar $xda $y_switch 4 0.45 $switch_finger [expr {$sx + 12.4}] [expr {$xda + 3.3}]
    gate_bar $xk $yk 1 2.0 $keep_finger [expr {$sx + 23.4}] [expr {$xk + 2.4}]
    gate_bar $xdb $y_switch 4 0.45 $switch_finger [expr {$xdb + 0.3}] [expr {$sx + 41.2}]
    gate_bar $xb $y_switch 8 0.45 $switch_finger [expr {$xb + 0.3}] [expr {$sx + 52.4}]

    # run the gate lines to the bottom edge in branch order
    foreach {name local} [list ga$k 1.2 ga_off$k 12.4 gb_off$k 40.4 gb$k 51.6] {
        set lx [expr {$sx + $local}]
        stack 2 4 $lx $gy1 [expr {$lx + 0.8}] $gy2
        rect metal4 $lx 0 [expr {$lx + 0.8}] $gy2
        set gate_pin($name) $lx
    }

    # take the keep-alive gate down to the nbias line
    set lx [expr {$sx + 23.4}]
    stack 2 4 $lx $gy1 [expr {$lx + 0.8}] $gy2
    rect metal4 $lx $y_nbias [expr {$lx + 0.8}] $gy2
    stack 4 5 $lx $y_nbias [expr {$lx + 0.8}] [expr {$y_nbias + 1.0}]

    # tie the keep-alive source to the vss line
    rect metal2 [expr {$xk + 2.0}] [expr {$y_vss + 1.0}] [expr {$xk + 2.8}] [expr {$yk - 0.87}]

    # drop the switch sources to their tail buses
    # Run both straps down to the same turn and jog them toward the slice centre, and let the
    # strap to the nearer bus A double back up to it. A and B then have the same 23.4 um of
    # 3.5 um Metal3 with two corners.
    foreach {xs bus_y jog} [list $xa [expr {$y_bus_a + 0.25}] $strap_jog $xb [expr {$y_bus_b + 0.25}] [expr {-$strap_jog}]] {
        set s1 [expr {$xs + 1.7}]
        set s2 [expr {$xs + 5.2}]
        set j1 [expr {$s1 + $jog}]
        set j2 [expr {$s2 + $jog}]
        rect metal3 $s1 [expr {$y_strap_turn - 1.75}] $s2 [expr {$y_switch - 0.87}]
        rect via2 [expr {$s1 + 0.1}] [expr {$y_switch - 1.37}] [expr {$s2 - 0.1}] [expr {$y_switch - 0.97}]
        rect metal3 [expr {min($s1, $j1)}] [expr {$y_strap_turn - 1.75}] [expr {max($s2, $j2)}] [expr {$y_strap_turn + 1.75}]
        rect metal3 $j1 [expr {min($bus_y, $y_strap_turn - 1.75)}] $j2 [expr {max($bus_y + 4.0, $y_strap_turn + 1.75)}]
        stack 3 7 $j1 $bus_y $j2 [expr {$bus_y + 4.0}]
    }

    # tie the substrate under the switch row
    foreach local {1.2 6.0 15.3 21.0 26.3 32.0 37.8 47.1 51.6} {
        tap [expr {$sx + $local}] $y_vss
    }

    # draw the phase track from the pair's slice to its twin's, with a pin line in both
    if {$k < 8} {
        foreach {name track local} [list ph_p$k $k 20.1 ph_n$k [expr {$k + 8}] 33.5] {
            set ty [expr {$y_track + $track * $track_pitch}]
            set x1 [expr {$sx + 3.35 - 0.4}]
            set x2 [expr {[slice_x [expr {$k + 8}]] + 3.35 + 7 * $npn_pitch + 0.4}]
            rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
            rect metal3 0 [expr {$ty - 0.2}] [expr {$x1 - 0.5}] [expr {$ty + 0.2}]
            rect metal3 [expr {$x2 + 0.5}] [expr {$ty - 0.2}] $x_right [expr {$ty + 0.2}]
            foreach lx [list [expr {$sx + $local - 0.4}] [expr {[slice_x [expr {$k + 8}]] + $local - 0.4}]] {
                rect via3 [expr {$lx + 0.2}] [expr {$ty - 0.1}] [expr {$lx + 0.6}] [expr {$ty + 0.1}]
                rect metal4 $lx [expr {$y_track - $track_pitch / 2.0}] [expr {$lx + 0.8}] $y_top
            }
            set phase_pin($name) [expr {$sx + $local - 0.4}]
        }
    }
}

# shield the phase tracks with vss lines tied at both ends
for {set t -$spare_tracks} {$t <= 16 + $spare_tracks} {incr t} {
    set sy [expr {$y_track + ($t - 0.5) * $track_pitch}]
    rect metal3 0 [expr {$sy - 0.15}] $x_right [expr {$sy + 0.15}]
}
foreach edge [list 0.2 [expr {$x_right - 0.8}]] {
    rect metal3 $edge $y_vss [expr {$edge + 0.6}] $band_top
    rect via2 [expr {$edge + 0.1}] [expr {$y_vss + 0.2}] [expr {$edge + 0.5}] [expr {$y_vss + 0.8}]
}

# fill the spare tracks with vss
# The outermost phase tracks would otherwise see more of the switch row and the output tracks
# than the inner ones.
for {set i 1} {$i <= $spare_tracks} {incr i} {
    foreach t [list [expr {-$i}] [expr {15 + $i}]] {
        set ty [expr {$y_track + $t * $track_pitch}]
        rect metal3 0 [expr {$ty - 0.2}] $x_right [expr {$ty + 0.2}]
    }
}

# cross the output tracks once in the centre gap, which crosses the twins' collectors
set gx [expr {$x_centre - $gap_width / 2.0}]
set low_top [expr {$y_out_low + $out_width}]
set high_top [expr {$y_out_high + $out_width}]
rect metal7 0 $y_out_low [expr {$gx + 10.0}] $low_top
rect metal7 [expr {$gx + 8.0}] $y_out_low [expr {$gx + 10.0}] $high_top
rect metal7 [expr {$gx + 8.0}] $y_out_high $x_right $high_top
rect metal7 0 $y_out_high [expr {$gx + 6.0}] $high_top
rect metal6 [expr {$gx + 2.0}] $y_out_low [expr {$gx + 6.0}] $high_top
rect metal6 [expr {$gx + 2.0}] $y_out_low [expr {$gx + 14.0}] $low_top
rect via6 [expr {$gx + 2.0}] $y_out_high [expr {$gx + 6.0}] $high_top
rect via6 [expr {$gx + 12.0}] $y_out_low [expr {$gx + 14.0}] $low_top
rect metal7 [expr {$gx + 12.0}] $y_out_low $x_right $low_top

# draw the tail buses
rect metal7 0 $y_bus_b $x_right [expr {$y_bus_b + $bus_width}]
rect metal7 0 $y_bus_a $x_right [expr {$y_bus_a + $bus_width}]

# run the nbias and vss lines along the row
rect metal5 0 $y_nbias $x_right [expr {$y_nbias + 1.0}]
rect metal2 0 $y_vss $x_right [expr {$y_vss + 1.0}]

# place the tail array, A and B interdigitated between two dummies
set array_x0 [expr {$x_centre - $tail_segments * $tail_pitch / 2.0}]
set array_x1 [expr {$x_centre + $tail_segments * $tail_pitch / 2.0}]
set gate_y1 [expr {$y_tail + $tail_finger + 0.22}]
set drain_y2 [expr {$y_tail + $tail_finger + 1.47}]
for {set j 0} {$j < $tail_segments} {incr j} {
    set ox [expr {$array_x0 + 0.7 + $j * $tail_pitch}]
    place pi_tail $ox $y_tail
    strips $ox $y_tail 2.0 $tail_finger {0 2 4} down $array_x0 $array_x1
    tap [expr {$ox + 5.6}] [expr {$y_tail - 1.80}]
    set dummy [expr {$j == 0 || $j == $tail_segments - 1}]
    if {$dummy} {
        set joint [expr {$j == 0 ? $ox - 0.8 : $ox + 12.3}]
        set bar_x1 [expr {min($ox, $joint)}]
        set bar_x2 [expr {max($ox + 12.2, $joint + 0.7)}]
        strips $ox $y_tail 2.0 $tail_finger {1 3 5} up $bar_x1 $bar_x2
        gate_bar $ox $y_tail 5 2.0 $tail_finger $bar_x1 $bar_x2
        rect metal2 $joint 0.4 [expr {$joint + 0.7}] [expr {$y_vss + 1.0}]
        continue
    }
    strips $ox $y_tail 2.0 $tail_finger {1 3 5} up $ox [expr {$ox + 12.2}]
    set line_y [expr {$j % 2 ? $y_line_a : $y_line_b}]
    rect metal2 [expr {$ox + 5.6}] [expr {$drain_y2 - 0.6}] [expr {$ox + 6.6}] [expr {$line_y + 0.6}]
    rect via2 [expr {$ox + 5.7}] [expr {$line_y + 0.1}] [expr {$ox + 6.5}] [expr {$line_y + 0.5}]
}

# join the array's gates into one nbias bar
set first_gate [expr {$array_x0 + 0.7 + $tail_pitch + 0.34}]
set last_gate [expr {$array_x0 + 0.7 + ($tail_segments - 2) * $tail_pitch + 11.86}]
for {set j 1} {$j < $tail_segments - 1} {incr j} {
    set ox [expr {$array_x0 + 0.7 + $j * $tail_pitch}]
    gate_bar $ox $y_tail 5 2.0 $tail_finger $first_gate $last_gate
}

# join each tail's segments and tap its bus at the centre
set line_a_x1 [expr {$array_x0 + 0.7 + 1 * $tail_pitch + 5.6}]
set line_a_x2 [expr {$array_x0 + 0.7 + 19 * $tail_pitch + 6.6}]
set line_b_x1 [expr {$array_x0 + 0.7 + 2 * $tail_pitch + 5.6}]
set line_b_x2 [expr {$array_x0 + 0.7 + 20 * $tail_pitch + 6.6}]
rect metal3 $line_a_x1 $y_line_a $line_a_x2 [expr {$y_line_a + 0.6}]
rect metal3 $line_b_x1 $y_line_b $line_b_x2 [expr {$y_line_b + 0.6}]
rect metal3 [expr {$x_centre - 2.5}] $y_line_a [expr {$x_centre - 1.5}] [expr {$y_bus_a + 2.0}]
stack 3 7 [expr {$x_centre - 3.0}] [expr {$y_bus_a + 0.25}] [expr {$x_centre - 1.0}] [expr {$y_bus_a + 4.25}]
stack 3 4 [expr {$x_centre + 1.5}] $y_line_b [expr {$x_centre + 2.5}] [expr {$y_line_b + 0.6}]
rect metal4 [expr {$x_centre + 1.5}] $y_line_b [expr {$x_centre + 2.5}] [expr {$y_bus_b + 2.0}]
stack 4 7 [expr {$x_centre + 1.0}] [expr {$y_bus_b + 0.25}] [expr {$x_centre + 3.0}] [expr {$y_bus_b + 4.25}]

# tap nbias between the two centre segments and take it down to its pin
set gate_y2 [expr {$gate_y1 + 0.4}]
stack 2 4 [expr {$x_centre - 0.4}] $gate_y1 [expr {$x_centre + 0.4}] $gate_y2
rect metal4 [expr {$x_centre - 0.4}] 0 [expr {$x_centre + 0.4}] [expr {$y_nbias + 1.0}]
stack 4 5 [expr {$x_centre - 0.4}] $y_nbias [expr {$x_centre + 0.4}] [expr {$y_nbias + 1.0}]

# place the test switches in slice 11, beside the array
set xta [expr {[slice_x 11] + 14.4}]
set xtb [expr {[slice_x 11] + 23.8}]
foreach {xt bus_y gate_local} [list $xta [expr {$y_bus_a + 0.25}] 22.0 $xtb [expr {$y_bus_b + 0.25}] 31.4] {
    place pi_switch $xt $y_tail
    strips $xt $y_tail 0.45 $switch_finger {1 3 5 7} up $xt [expr {$xt + 6.94}]
    strips $xt $y_tail 0.45 $switch_finger {0 2 4 6 8} down $xta [expr {[slice_x 11] + 33.8}]
    set gate_x [expr {[slice_x 11] + $gate_local}]
    gate_bar $xt $y_tail 8 0.45 $switch_finger [expr {$xt + 0.3}] [expr {$gate_x + 0.8}]
    stack 2 4 $gate_x [expr {$y_tail + $switch_finger + 0.22}] [expr {$gate_x + 0.8}] [expr {$y_tail + $switch_finger + 0.62}]
    rect metal4 $gate_x 0 [expr {$gate_x + 0.8}] [expr {$y_tail + $switch_finger + 0.62}]
    set s1 [expr {$xt + 1.7}]
    set s2 [expr {$xt + 5.2}]
    set top [expr {$y_tail + $switch_finger + 0.87}]
    rect metal3 $s1 $top $s2 $bus_y
    rect via2 [expr {$s1 + 0.1}] [expr {$top + 0.1}] [expr {$s2 - 0.1}] [expr {$top + 0.5}]
    stack 3 7 $s1 $bus_y $s2 [expr {$bus_y + 4.0}]
}
set tbus_x [expr {[slice_x 11] + 33.0}]
stack 2 4 $tbus_x [expr {$y_tail - 1.47}] [expr {$tbus_x + 0.8}] [expr {$y_tail - 0.87}]
rect metal4 $tbus_x 0 [expr {$tbus_x + 0.8}] [expr {$y_tail - 0.87}]

# tie the substrate under the test switches on their own vss line
rect metal2 [expr {$array_x1 - 0.5}] 0.4 [expr {$xtb + 8.0}] 1.4
foreach local {15.0 18.5 22.0 26.0 29.5 31.0} {
    tap [expr {[slice_x 11] + $local}] 0.4
}

# place the load at the centre, above the output tracks
set y_common [expr {$y_load + 3.0}]
place pi_load_side [expr {$gx + 1.0}] $y_load
place pi_load_side [expr {$gx + 8.6}] $y_load
place pi_load_common [expr {$gx + 3.0}] $y_common

# take the side resistors down to the upper track, xload_p onto the crossover, xload_n past it
foreach rx [list [expr {$gx + 1.0}] [expr {$gx + 8.6}]] {
    set cx [expr {$rx + 2.0}]
    set drop_y [expr {$high_top + 1.0}]
    rect via1 [expr {$cx - 0.5}] [expr {$y_load - 0.38}] [expr {$cx + 0.5}] [expr {$y_load - 0.18}]
    rect metal2 [expr {$cx - 0.5}] $drop_y [expr {$cx + 0.5}] [expr {$y_load - 0.13}]
    stack 2 4 [expr {$cx - 0.5}] $drop_y [expr {$cx + 0.5}] [expr {$drop_y + 1.0}]
    rect metal4 [expr {$cx - 0.4}] $y_out_high [expr {$cx + 0.4}] [expr {$drop_y + 1.0}]
    landing $cx [expr {$y_out_high + $out_width / 2.0}]
}

# join load_top between the side resistors and the common one
rect metal1 [expr {$gx + 3.2}] [expr {$y_load + 1.13}] [expr {$gx + 4.8}] [expr {$y_common - 0.13}]
rect metal1 [expr {$gx + 9.2}] [expr {$y_load + 1.13}] [expr {$gx + 10.8}] [expr {$y_common - 0.13}]
rect metal1 [expr {$gx + 3.2}] [expr {$y_common - 0.43}] [expr {$gx + 10.8}] [expr {$y_common - 0.13}]

# take vddpi up to the top edge
set vdd_y1 [expr {$y_common + 2.16}]
rect via1 [expr {$gx + 3.5}] [expr {$vdd_y1 + 0.05}] [expr {$gx + 10.5}] [expr {$vdd_y1 + 0.25}]
rect metal2 [expr {$gx + 3.1}] $vdd_y1 [expr {$gx + 10.9}] $y_top

# label the ports in the schematic's order
for {set k 0} {$k < 8} {incr k} {
    pin ph_p$k metal4 $phase_pin(ph_p$k) [expr {$y_top - 0.8}] [expr {$phase_pin(ph_p$k) + 0.8}] $y_top
}
for {set k 0} {$k < 8} {incr k} {
    pin ph_n$k metal4 $phase_pin(ph_n$k) [expr {$y_top - 0.8}] [expr {$phase_pin(ph_n$k) + 0.8}] $y_top
}
foreach group {ga gb ga_off gb_off} {
    for {set k 0} {$k < 16} {incr k} {
        set lx $gate_pin($group$k)
        pin $group$k metal4 $lx 0 [expr {$lx + 0.8}] 0.8
    }
}
pin gta metal4 [expr {[slice_x 11] + 22.0}] 0 [expr {[slice_x 11] + 22.8}] 0.8
pin gtb metal4 [expr {[slice_x 11] + 31.4}] 0 [expr {[slice_x 11] + 32.2}] 0.8
pin out_p metal7 [expr {$x_right - 2.0}] $y_out_low $x_right $low_top
pin out_n metal7 [expr {$x_right - 2.0}] $y_out_high $x_right $high_top
pin nbias metal4 [expr {$x_centre - 0.4}] 0 [expr {$x_centre + 0.4}] 0.8
pin tbus metal4 $tbus_x 0 [expr {$tbus_x + 0.8}] 0.8
pin vddpi metal2 [expr {$gx + 3.1}] [expr {$y_top - 0.8}] [expr {$gx + 10.9}] $y_top
pin vss metal2 0 $y_vss 1.0 [expr {$y_vss + 1.0}]

# name the inner nets that benches probe
for {set k 0} {$k < 16} {incr k} {
    set mid [expr {[slice_x $k] + 4 * $npn_pitch}]
    tag emitter$k metal2 [expr {$mid - 0.5}] [expr {$y_npn - 0.6}] [expr {$mid + 0.5}] [expr {$y_npn + 0.6}]
}
tag tail_a metal7 0 $y_bus_a 2.0 [expr {$y_bus_a + $bus_width}]
tag tail_b metal7 0 $y_bus_b 2.0 [expr {$y_bus_b + $bus_width}]
tag load_top metal1 [expr {$gx + 3.2}] [expr {$y_common - 0.43}] [expr {$gx + 10.8}] [expr {$y_common - 0.13}]

# write the GDS
gds write $out_gds
puts "wrote $out_gds"
quit -noprompt
