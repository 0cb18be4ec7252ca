# sel_drv layout

# The cell is half a core slice wide. Driver b is this cell mirrored in x, so every shape that
# reaches a side edge is a full-width rail or band that meets its own mirror image.
set cell_width 26.8
set cell_top 44.0

# finger pitches
set lv_pitch 0.51
set nhv_pitch 0.83
set phv_pitch 0.78

# rails, bands and device rows, bottom to top
set y_vss 0.3
set y_dvdd 1.6
set y_lv_p 3.0               ;# lv pmos, 8 um fingers
set y_lv_n 5.0               ;# lv nmos, 6 um fingers, tops level with the pmos
set y_lv_top 11.0
set y_mission 12.6           ;# Metal3 bands of the row, 4 um each
set y_kill 17.1
set y_strap 7.6              ;# TopMetal1 on mission, 8 um, ending 1.5 um short of kill
set y_vss_channel 20.2
set y_outb_low 22.0          ;# outb_n, two rows of 4 um fingers
set y_outb_high 27.1
set y_out_n 32.2             ;# 3 um fingers
set y_vdda 36.1
set y_hv_p 38.0              ;# 4 um fingers

# device columns
# The hv devices start far enough in that their thick-oxide marks stay 0.43 um from the side,
# half the TGO.e space, clear of the mirrored neighbour's.
set x_kill_n 0.6
set x_gate_n 5.5
set x_gate_p 10.6
set x_in_p 13.24
set x_in_n 16.6
set x_hv_n 0.7
set x_out_p 1.05
set x_release_p 15.69

# risers, left edge of each 0.4 um track
set x_kill 1.0
set x_out 1.4
set x_enable_a 2.8
set x_mission 7.8
set x_mission_down 11.3
set x_out_b 12.6
set x_in_b 16.3
set x_in 17.3
set x_enable_b 18.2
set x_in_b_link 20.0
set x_vss_tie 24.4

# mission strap via stack
# Its Metal4 pad keeps to x = 14.5 to 19.5, clear of the pins and of the Metal4 tracks that
# cross the row over either side of the cell, and to the lower part of the band, away from kill.
set x_strap_stack 14.5
set strap_stack_width 5.0
set strap_stack_height 2.4

set kit_gds build/layout/sel_drv_devices.gds
set out_gds build/layout/sel_drv.gds

# paint helpers, coordinates in um
source layout/paint.tcl

proc strip_x {x pitch i} {
    return [expr {$x + 0.15 + $i * $pitch}]
}

proc evens {fingers} {
    set list {}
    for {set i 0} {$i <= $fingers} {incr i 2} { lappend list $i }
    return $list
}

proc odds {fingers} {
    set list {}
    for {set i 1} {$i <= $fingers} {incr i 2} { lappend list $i }
    return $list
}

# Join the gate strips of a MOS above its top edge and bring them to an M2 bar. The PCell leaves
# them apart and without contacts, and the bar runs 0.1 um past the outer gates to enclose the
# contacts of a 0.13 um gate.
proc gate_bar {x y fingers length width bar_x1 bar_x2} {
    set pitch [expr {$length + 0.38}]
    set left [expr {$x + 0.34}]
    set right [expr {$left + ($fingers - 1) * $pitch + $length}]
    set top [expr {$y + $width}]
    rect poly [expr {$left - 0.1}] [expr {$top + 0.10}] [expr {$right + 0.1}] [expr {$top + 0.70}]
    for {set g 0} {$g < $fingers} {incr g} {
        set centre [expr {$left + $g * $pitch + $length / 2.0}]
        rect metal1 [expr {$centre - 0.13}] [expr {$top + 0.22}] [expr {$centre + 0.13}] [expr {$top + 0.58}]
        rect pc [expr {$centre - 0.08}] [expr {$top + 0.32}] [expr {$centre + 0.08}] [expr {$top + 0.48}]
        rect via1 [expr {$centre - 0.1}] [expr {$top + 0.30}] [expr {$centre + 0.1}] [expr {$top + 0.50}]
    }
    rect metal2 $bar_x1 [expr {$top + 0.22}] $bar_x2 [expr {$top + 0.62}]
}

# Tap source or drain strips onto an M2 bar that crosses the device at height y_bar.
proc bar {x pitch indices y_bar bar_x1 bar_x2} {
    foreach i $indices {
        set centre [strip_x $x $pitch $i]
        rect metal1 [expr {$centre - 0.11}] [expr {$y_bar - 0.2}] [expr {$centre + 0.11}] [expr {$y_bar + 0.2}]
        rect via1 [expr {$centre - 0.1}] [expr {$y_bar - 0.1}] [expr {$centre + 0.1}] [expr {$y_bar + 0.1}]
    }
    rect metal2 $bar_x1 [expr {$y_bar - 0.2}] $bar_x2 [expr {$y_bar + 0.2}]
}

# Run source strips down in Metal1 from the device's bottom edge to y_end.
proc drop {x y pitch indices y_end} {
    foreach i $indices {
        set centre [strip_x $x $pitch $i]
        rect metal1 [expr {$centre - 0.08}] $y_end [expr {$centre + 0.08}] $y
    }
}

# Change a 0.4 um track between M2 and M3 at y.
proc hop {x y} {
    stack 2 3 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
}

proc tap {cell x y} {
    place $cell $x $y
    rect metal1 [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x + 0.92}] [expr {$y + 0.92}]
}

# read the device cells
gds readonly true
gds read $kit_gds
load sel_drv -silent
snap internal

# rails, bands and substrate lines across the full width
rect metal1 0 $y_vss $cell_width [expr {$y_vss + 1.0}]
rect metal2 0 $y_dvdd $cell_width [expr {$y_dvdd + 0.8}]
rect metal1 0 $y_vss_channel $cell_width [expr {$y_vss_channel + 1.0}]
rect metal3 0 $y_mission $cell_width [expr {$y_mission + 4.0}]
rect metal3 0 $y_kill $cell_width [expr {$y_kill + 4.0}]
rect metal1 0 $y_vdda $cell_width [expr {$y_vdda + 1.0}]

# strap the mission band in TopMetal1
# The strap covers most of the band and the lv row below it and stays off the kill band, which
# keeps the added kill to mission coupling to about 0.6 fF. Abutted cells make it one rail along
# the row that carries most of the mission current, so every cell joins it to the band.
rect metal6 0 $y_strap $cell_width [expr {$y_strap + 8.0}]
stack 3 6 $x_strap_stack $y_mission [expr {$x_strap_stack + $strap_stack_width}] [expr {$y_mission + $strap_stack_height}]

# tie the substrate along both vss lines and beside the hv nmos
foreach x {1.2 4.2 7.4 18.6 21.6 24.4} {
    tap sd_ptap $x $y_vss
}
foreach x {0.5 4.4 9.2 13.2 17.6 21.0 24.4} {
    tap sd_ptap $x $y_vss_channel
}
foreach y {23.6 27.6 31.6} {
    tap sd_ptap $x_vss_tie $y
}
rect metal1 $x_vss_tie $y_vss [expr {$x_vss_tie + 1.0}] 32.6

# tie the dvdd well under gate_p and the vdda well along its rail
rect nwell 10.2 1.2 16.2 11.4
foreach x {10.7 12.0} {
    tap sd_ntap $x 1.5
    rect via1 [expr {$x + 0.4}] 1.9 [expr {$x + 0.6}] 2.1
}
rect nwell 0 [expr {$y_vdda - 0.24}] $cell_width [expr {$y_hv_p + 4.7}]
foreach x {2.8 8.6 14.0 19.0 24.4} {
    tap sd_ntap $x $y_vdda
}

# place the input inverter, enable gate and kill device
place sd_kill_n $x_kill_n $y_lv_n
place sd_gate_n $x_gate_n $y_lv_n
place sd_gate_p $x_gate_p $y_lv_p
place sd_in_p $x_in_p $y_lv_p
place sd_in_n $x_in_n $y_lv_n

# take the lv sources down to their rails
foreach x [list $x_kill_n $x_gate_n] {
    drop $x $y_lv_n $lv_pitch [evens 8] [expr {$y_vss + 0.5}]
}
drop $x_in_n $y_lv_n $lv_pitch [evens 4] [expr {$y_vss + 0.5}]
drop $x_in_p $y_lv_p $lv_pitch [evens 4] $y_dvdd
foreach i [evens 4] {
    set centre [strip_x $x_in_p $lv_pitch $i]
    rect metal1 [expr {$centre - 0.11}] [expr {$y_dvdd + 0.2}] [expr {$centre + 0.11}] [expr {$y_dvdd + 0.6}]
    rect via1 [expr {$centre - 0.1}] [expr {$y_dvdd + 0.3}] [expr {$centre + 0.1}] [expr {$y_dvdd + 0.5}]
}

# gate bars: kill, in_b on gate_n and gate_p, in on the inverter
set lv_gate_y [expr {$y_lv_top + 0.22}]
gate_bar $x_kill_n $y_lv_n 8 0.13 6.0 $x_kill_n 4.98
gate_bar $x_gate_n $y_lv_n 8 0.13 6.0 $x_gate_n 12.94
gate_bar $x_gate_p $y_lv_p 4 0.13 8.0 $x_gate_n 12.94
gate_bar $x_in_p $y_lv_p 4 0.13 8.0 $x_in_p 18.94
gate_bar $x_in_n $y_lv_n 4 0.13 6.0 $x_in_p 18.94

# drains: enable on kill_n, gate_n and gate_p, in_b on the inverter, mission on the gate_p source
set enable_x2 [expr {$x_enable_b + 0.5}]
bar $x_kill_n $lv_pitch [odds 8] 7.2 $x_kill_n $enable_x2
bar $x_gate_n $lv_pitch [odds 8] 7.2 $x_kill_n $enable_x2
bar $x_gate_p $lv_pitch [odds 4] 7.2 $x_kill_n $enable_x2
bar $x_in_p $lv_pitch [odds 4] 9.6 12.3 18.94
bar $x_in_n $lv_pitch [odds 4] 9.6 12.3 18.94
bar $x_gate_p $lv_pitch [evens 4] 5.0 $x_gate_p 12.94

# join in_b's drains to its gate bar
rect metal2 12.3 9.4 12.9 [expr {$lv_gate_y + 0.4}]

# in from the bottom edge to its gate bar
rect metal3 $x_in 0 [expr {$x_in + 0.4}] [expr {$lv_gate_y + 0.4}]
hop $x_in $lv_gate_y

# kill from its band down to the kill_n gate bar
rect metal2 $x_kill $lv_gate_y [expr {$x_kill + 0.4}] [expr {$y_kill + 2.0}]
hop $x_kill [expr {$y_kill + 1.6}]

# mission down to the gate_p source
rect metal3 $x_mission_down 4.8 [expr {$x_mission_down + 0.4}] $y_mission
hop $x_mission_down 4.8

# enable, in_b and mission through the channel
# Each rises in M3 over the lv row, crosses the bands in M2 and goes on in M3 above them.
set y_low_hop [expr {$y_mission - 0.64}]
set y_high_hop [expr {$y_kill + 4.24}]
foreach {x y_from} [list $x_enable_a 7.0 $x_enable_b 7.0 $x_in_b 9.4] {
    rect metal3 $x $y_from [expr {$x + 0.4}] [expr {$y_low_hop + 0.4}]
    hop $x $y_from
    hop $x $y_low_hop
}
foreach x [list $x_enable_a $x_enable_b] {
    rect metal2 $x $y_low_hop [expr {$x + 0.4}] [expr {$y_high_hop + 0.4}]
    hop $x $y_high_hop
}
rect metal2 $x_in_b $y_low_hop [expr {$x_in_b + 0.4}] [expr {$y_outb_low + 0.8}]
hop $x_mission [expr {$y_mission + 1.8}]
rect metal2 $x_mission [expr {$y_mission + 1.8}] [expr {$x_mission + 0.4}] [expr {$y_high_hop + 0.4}]
hop $x_mission $y_high_hop

# place the output stage
# outb_n keeps the schematic's 4 um fingers, so it takes two rows. With 10 um fingers the kit's
# model gives it less drive, and the slow_cold overlap drops by about 17 ps.
place sd_outb_n_low $x_hv_n $y_outb_low
place sd_outb_n_high $x_hv_n $y_outb_high
place sd_out_n $x_hv_n $y_out_n
place sd_out_p $x_out_p $y_hv_p
place sd_release_p $x_release_p $y_hv_p

# hv nmos: sources low, drains high, gates over the top
foreach {y fingers width} [list $y_outb_low 26 4.0 $y_outb_high 24 4.0 $y_out_n 20 3.0] {
    set x2 [expr {$x_hv_n + $fingers * $nhv_pitch + 0.3}]
    bar $x_hv_n $nhv_pitch [evens $fingers] [expr {$y + 0.6}] $x_hv_n $x2
    bar $x_hv_n $nhv_pitch [odds $fingers] [expr {$y + $width - 0.6}] $x_hv_n $x2
    gate_bar $x_hv_n $y $fingers 0.45 $width $x_hv_n $x2
}
set out_n_top [expr {$y_out_n + 3.0}]

# tie the out_n gate to vdda
rect metal2 4.8 [expr {$out_n_top + 0.22}] 5.6 [expr {$y_vdda + 0.9}]
stack 1 2 4.8 [expr {$y_vdda + 0.1}] 5.6 [expr {$y_vdda + 0.9}]

# join the outb_n rows: mission on the gates, in_b on the sources
rect metal3 $x_mission $y_high_hop [expr {$x_mission + 0.4}] [expr {$y_outb_high + 4.62}]
hop $x_mission [expr {$y_outb_low + 4.22}]
hop $x_mission [expr {$y_outb_high + 4.22}]
rect metal3 $x_in_b_link [expr {$y_outb_low + 0.4}] [expr {$x_in_b_link + 0.4}] [expr {$y_outb_high + 0.8}]
hop $x_in_b_link [expr {$y_outb_low + 0.4}]
hop $x_in_b_link [expr {$y_outb_high + 0.4}]

# enable up to the out_n source
rect metal3 $x_enable_a $y_high_hop [expr {$x_enable_a + 0.4}] [expr {$y_out_n + 0.8}]
hop $x_enable_a [expr {$y_out_n + 0.4}]

# hv pmos: sources down to the vdda rail, drains across, gates over the top
# The release_p drain bar runs on over out_p to meet out_b's riser.
set hv_p_top [expr {$y_hv_p + 4.0}]
set out_p_x2 [expr {$x_out_p + 18 * $phv_pitch + 0.3}]
set release_p_x2 [expr {$x_release_p + 12 * $phv_pitch + 0.3}]
drop $x_out_p $y_hv_p $phv_pitch [evens 18] [expr {$y_vdda + 0.5}]
drop $x_release_p $y_hv_p $phv_pitch [evens 12] [expr {$y_vdda + 0.5}]
bar $x_out_p $phv_pitch [odds 18] [expr {$y_hv_p + 1.0}] $x_out_p $out_p_x2
bar $x_release_p $phv_pitch [odds 12] [expr {$y_hv_p + 3.0}] [expr {$x_out_b - 0.2}] $release_p_x2
gate_bar $x_out_p $y_hv_p 18 0.4 4.0 $x_out_p $out_p_x2
gate_bar $x_release_p $y_hv_p 12 0.4 4.0 $x_release_p $release_p_x2
set p_gate_y [expr {$hv_p_top + 0.22}]

# out: out_n drain, out_p drain, pin
rect metal3 $x_out [expr {$y_out_n + 2.2}] [expr {$x_out + 0.4}] [expr {$cell_top - 0.3}]
hop $x_out [expr {$y_out_n + 2.2}]
hop $x_out [expr {$y_hv_p + 0.8}]
stack 3 4 $x_out [expr {$cell_top - 0.7}] [expr {$x_out + 0.4}] [expr {$cell_top - 0.3}]

# out_b: outb_n drains, release_p drain, out_p gate, pin
rect metal3 $x_out_b [expr {$y_outb_low + 3.2}] [expr {$x_out_b + 0.4}] [expr {$cell_top - 0.3}]
hop $x_out_b [expr {$y_outb_low + 3.2}]
hop $x_out_b [expr {$y_outb_high + 3.2}]
hop $x_out_b [expr {$y_hv_p + 2.8}]
hop $x_out_b $p_gate_y
stack 3 4 $x_out_b [expr {$cell_top - 0.7}] [expr {$x_out_b + 0.4}] [expr {$cell_top - 0.3}]

# enable up to the release_p gate bar
rect metal3 $x_enable_b $y_high_hop [expr {$x_enable_b + 0.4}] [expr {$p_gate_y + 0.4}]
hop $x_enable_b $p_gate_y

# label the ports in the schematic's order
pin in metal3 [expr {$x_in - 0.2}] 0 [expr {$x_in + 0.6}] 0.8
pin kill metal3 0 $y_kill 1.0 [expr {$y_kill + 4.0}]
pin mission metal3 0 $y_mission 1.0 [expr {$y_mission + 4.0}]
pin out metal4 1.2 [expr {$cell_top - 0.8}] 2.0 $cell_top
pin out_b metal4 12.4 [expr {$cell_top - 0.8}] 13.2 $cell_top
pin dvdd metal2 0 $y_dvdd 1.0 [expr {$y_dvdd + 0.8}]
pin vdda metal1 0 $y_vdda 1.0 [expr {$y_vdda + 1.0}]
pin vss metal1 0 $y_vss 1.0 [expr {$y_vss + 1.0}]

# write the GDS
gds write $out_gds
puts "wrote $out_gds"
quit -noprompt
