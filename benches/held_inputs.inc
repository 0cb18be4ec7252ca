* Clock phases held still

* held phases
* Each phase rests at one level a side, CM vdd - 250 mV and 200 mV apart, through 100 ohm.
.param vcm={vdd-0.25} vlow={vcm-0.1} vhigh={vcm+0.1}
.subckt held_phase pin_p pin_n vss level_p=0 level_n=0
vsource_p src_p vss {level_p}
vsource_n src_n vss {level_n}
rsource_p src_p pin_p 100
rsource_n src_n pin_n 100
cwire_p pin_p vss 30f
cwire_n pin_n vss 30f
.ends held_phase

xphase0 ph_p0 ph_n0 0 held_phase level_p={vhigh} level_n={vlow}
xphase1 ph_p1 ph_n1 0 held_phase level_p={vhigh} level_n={vlow}
xphase2 ph_p2 ph_n2 0 held_phase level_p={vhigh} level_n={vlow}
xphase3 ph_p3 ph_n3 0 held_phase level_p={vhigh} level_n={vlow}
xphase4 ph_p4 ph_n4 0 held_phase level_p={vlow} level_n={vhigh}
xphase5 ph_p5 ph_n5 0 held_phase level_p={vlow} level_n={vhigh}
xphase6 ph_p6 ph_n6 0 held_phase level_p={vlow} level_n={vhigh}
xphase7 ph_p7 ph_n7 0 held_phase level_p={vlow} level_n={vhigh}
