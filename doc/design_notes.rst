Design notes
============

Each note records a failure met while the first cut was built: what was seen, its cause, the fix, and
the figure after the fix. Block figures come from the block decks run while each cell was sized. Whole
circuit figures come from ``signoff sim signoff/privane.toml BENCH --corner CORNER`` on the schematic.

Steering switch drop
--------------------
A 16 um steering switch dropped 0.29 V at 1 mA (pi_core deck, tt), against a 0.12 V budget. The
sg13_hv_nmos has about 100 uA/V^2 and only 0.4 V of overdrive with its source at the emitter node, so it
must be wide. The switch is 128 um in 8 fingers, which drops 0.117 V at fast_hot with about 140 fF of
gate.

Midpoint codes early
--------------------
Midpoint codes came out about 1.7 degrees early against native codes (pi_core deck, tt). Each emitter
node carries about 250 fF, mostly switch channel and junction, so each pair's current dips at its own
crossing and overshoots just after. Two half-weight edges then sum early. More output capacitance made it
worse, and a smaller switch could not meet the drop budget. In the whole circuit the split was -1.8
degrees and the worst code 0.98 degrees (rotate, tt). Half-size dummy switches on the complementary
gates, added against the code-change glitch below, also even out the emitter nodes of native and
midpoint branches. The split is now -0.6 degrees and the worst code 0.40 degrees (rotate, tt, CI run).

Code-change glitch
------------------
The channel charge of a newly selected switch (about 100 fC) kicks the idle emitter node and the tail
node, and the load current dips about 21 % for a fraction of a period (pi_core deck, tt). A cap_cmim of
2 to 6 pF on each tail halved the dip but left native codes unsettled 0.8 ns later, so it was dropped.
The keep-alive holds every idle node at its long-idle level. In the whole circuit the dip was 18.5 % at
tt and 19.4 % at slow_cold (steps). Half-size dummy switches on each emitter node, gated by the
driver's complementary output, take back most of the charge, and the dip is now 11.5 % at tt and
13.1 % at slow_cold (steps, in the CI run). The steps bench counts no missing or extra edge either
way.

Buffer saturation at fast_hot
-----------------------------
The first buffer load (60 ohm common, 130 ohm a side) gave a forward Vbc of 0.375 V at fast_hot (buffer
deck), because every drop grows with the PTAT tail current and the switch capacitance on the emitter node
made the output undershoot. The load and the mission switch were reduced.

Buffer test-bus error
---------------------
With a 60 um test switch the buffer tail's Vds fell to 0.36 V in test mode, where its output conductance
is 27 %/V, and the reading was 2.2 % off at fast_hot (buffer deck, 16 seeds). A 240 um test switch and a
100 um mission switch hold the Vds at 0.49 to 0.62 V in both modes, and the worst reading is 0.77 % off.

Reference spread
----------------
With 4 and 8 npn13G2 instances in the delta-Vbe core the reference current spread by 4 % (sigma, 40
seeds), because the kit draws 10 % of IS per instance. Eight Nx=1 and sixteen Nx=4 instances bring it to
2.1 %.

Slow select driver
------------------
The first driver (18 MOS) took about 1 ns to hand the tail from one branch to the next, because its
output fell with a 150 to 250 ps contention tail right where the steering switch stops conducting. In the
whole circuit the rotate bench found codes not settled at the end of their 1.2 ns window (tt, last two
periods 2.3 degrees apart), and the 36 drivers took about 60 % of the CPU time. The second driver (12
MOS) passes out_b as the gate of the output PMOS and switches its pull-down at the source, so the output
falls from 1.5 V to 1.1 V in under 25 ps and the rotate run at tt takes 2.5 minutes instead of 3.7.

Input sources held the simulator at 1 ps
----------------------------------------
With pulse sources on the sixteen inputs every rotate run at tt took about 18 CPU minutes, at a steady
1.25 ps step whatever the tolerances. Each pulse corner is a breakpoint, and sixteen waveforms put one
every 3 ps. Smooth sources with the same 10 to 90 % edge took the step count down by four.

Reference probe
---------------
The start-up bench first read the reference at the master and found it 6.8 % low 2 us after vdda reached
1.71 V (slow_cold, 1 us ramp). The master also charges the nbias filter, whose time constant is about
2 us. The reference current is the reference output, so the bench reads the mission switch that carries
it, and meets the row with 0.0007 %.

Operating point in test mode at fast_hot
----------------------------------------
The tail noise bench at first put tail A on the bus in test mode, with every steering switch killed. At
fast_hot the operating point did not converge (gmin and source stepping both failed). The bench now
leaves the steering switches live with tail A's select lines low, which puts the same current through the
same devices, and it converges at every corner.

Operating points in mismatch samples
------------------------------------
In the first whole sign-off run with the dummy switches, three of the 24 rotate mismatch runs at
slow_cold found no operating point (gmin and source stepping failed after the HBT temperature function
received NaN), and one test-bus run at fast_hot stopped with a timestep too small as the buffer tail
came back on. A gmin of 1e-11 S let the test-bus run through, and adds only 10 pA a volt across each
junction. A nodeset on nbias and the master was not enough: two other slow_cold samples still failed
in the next run. Nodesets on nbias, the master, the tails, the emitter nodes and the interpolator
outputs, in every whole-circuit bench, let both converge.

Interpolator Vbc at fast_hot
----------------------------
The plan holds the forward Vbc of every npn13G2 to 0.30 V. The interpolator pairs meet it when settled
(0.27 V at fast_hot), but their collectors dip during a code change, about 250 ps after the old select
drops, and the rotate bench read 384 mV at fast_hot and 292 mV at tt. Three attempts were recorded, each
a plain rotate run at every corner:

1. Load at 75 ohm common and 80 ohm a side instead of 65 and 100: 365 mV at fast_hot.
2. Half-size dummy switches on the complementary gates: 378 mV at fast_hot.
3. Both together: 360 mV at fast_hot, 278 mV at tt.

The third is kept. The input common mode is fixed at vdd - 250 mV, so a lower collector drop would raise
the buffer's base and move the excess into the buffer pair. The budget stays open on the pending list.
No specification row depends on it.

Tail output conductance
-----------------------
The mirror unit (sg13_hv_nmos, L = 2 um) gives the unit tails about 5 %/V and the buffer tail about
7 %/V near the Vds they work at (pi_core and buffer decks, every corner), against the plan's 4 %/V. This
device reaches 4 %/V only above about 0.8 V of Vds, which the emitter nodes cannot give. The test-bus
reading still holds, because the wide test switches keep each tail's Vds within about 0.1 V of its
mission value: the worst reading is 1.32 % off at fast_hot (testbus, 16 samples, CI run). A longer
unit would change the master in the bias block too, so it is left for the layout pass.

Filter capacitor at cap_bcs
---------------------------
The nbias filter has four cap_cmim plates, 72.6 pF at typical and 65 pF at cap_bcs (bias deck), against
the plan's 70 pF. Worked by hand from the corner values, with the rppd 10 % lower there too, the pole
rises by about a quarter. The unit-tail noise at 1 MHz is 20.6 pA/rtHz at fast_hot (tailnoise, CI run)
against the 60 pA/rtHz row.

Core layout
-----------
The notes below come from drawing ``pi_core``. Each figure comes from ``make layout`` followed by
``signoff run signoff/pi_core.toml --only drc,lvs,pex`` (DRC and LVS) or ``signoff extract
signoff/pi_core.toml pi_core`` (capacitance, summed by net from ``build/extracted/pi_core.spice``), on
the version of ``layout/pi_core.tcl`` that each note names. The extraction is of capacitance only, and
a wire figure is the total of a net's capacitors, to vss and to other nets.

Thick oxide in the tail array
-----------------------------
The first drawing failed DRC with 42 TGO.e and 22 TGO.b errors, all in the tail array. The 50u/2u
segments sat at a 13.0 um pitch, which left their thick-oxide marks 0.26 um apart (TGO.e asks 0.86 um),
and the substrate ties under the array came within 0.15 um of the marks (TGO.b asks 0.27 um). The
segment pitch is now 13.6 um and the ties sit 0.13 um lower. The same run then gave zero DRC errors and
an LVS match.

Output wiring
-------------
In the first floorplan out_p and out_n were 7 um TopMetal1 tracks 2 um apart above the npn row, and
each collector reached them through an 11 um M1 riser and an M4 jog. The extraction gave 289 fF on
out_p and 283 fF on out_n, 82 fF of it between the two, so a differential edge saw about 360 fF of
wire on top of the 64 collectors. The 874 um row makes every track long, and the narrow gap doubled the
differential load. The outputs are now 4.5 um TopMetal2 tracks (1.47 ohm to the far slice at the worst
sheet resistance). The lower track lies over the npn row, the upper one 8 um above it, every p-side
collector goes to the lower track and every n-side collector to the upper one, and the tracks cross
once in the centre gap, so the twins come out crossed. That layout gave 179.8 fF on out_p and
178.3 fF on out_n, 3.8 fF of it between them. That is still far more than the 40 fF a side that the
schematic carried, so the whole circuit was run once at each corner on the extracted core, without
mismatch samples. Each run was ``signoff sim CONFIG rotate --corner CORNER --samples 0`` with a copy of
``signoff/privane.toml`` whose ``[[cell]]`` entry gives pi_core its layout (the copy is not kept). The
schematic figures are those of the README.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, extracted (schematic)
     - slow_cold, extracted (schematic)
     - fast_hot, extracted (schematic)
   * - worst phase error, no mismatch (deg)
     - 0.38 (0.40)
     - 0.20
     - 0.60
   * - native-to-midpoint split (deg)
     - -0.41 (-0.61)
     - 0.04 (-0.42)
     - -0.95 (-0.88)
   * - smallest swing at the sampler (mVpp)
     - 403 (404)
     - 342 (346)
     - 513
   * - worst forward Vbc of the pairs (mV)
     - 234 (278)
     - 173 (212)
     - 317 (360)
   * - largest change between the last two periods of a code (deg)
     - 0.12
     - 0.26
     - 0.09

The phase-error row with its eight mismatch samples was not run on the extracted core.

Phase input spread
------------------
In the first floorplan the sixteen phase tracks were packed at a 1 um pitch. Their wire ran from
84.7 fF (ph_n7) to 108.9 fF (ph_p1), because the two tracks at each edge of the bundle had one
neighbour instead of two and each inner track carried 36 fF to its neighbours. The same tracks made the
emitter nodes differ, from 47.8 fF (emitter15) to 50.2 fF (emitter7), since each emitter strap crossed
only the tracks that pass its slice. A vss shield now runs between every two tracks, a vss line fills
each track position outside its own span, every base riser and pin line crosses the whole band, and
the phase pins sit at the top edge at the same place in the pair's and the twin's slice. With a 2 um
track pitch that layout gave 118.1 to 121.0 fF on the sixteen phase nets and 55.98 to 56.04 fF
on the sixteen emitter nodes. Note that each phase input now drives about 120 fF of wire behind the
bench's 100 ohm source, where the benches had assumed 30 fF.

Tail bus coupling
-----------------
With tail_a and tail_b as 7 um TopMetal1 buses 2 um apart, the extraction gave 532 fF on tail_a, 94 fF
of it to tail_b, so a kick on one tail during a code change reached the other. The buses are now
4.5 um TopMetal2 tracks 8 um apart (1.47 ohm from the centre taps to the far slice), and that
layout gave 437 fF on tail_a and 448 fF on tail_b with 25 fF between them.

Load drawn in the wrong slice
-----------------------------
After the output tracks were crossed, LVS reported ph_n3 shorted to out_n and DRC found M4 and
TopMetal1 spacing errors in slice 11. The test-switch loop had reused the variable that places the load,
so the load resistors were drawn over slice 11 instead of the centre gap. The loop now has its own
variable, and the next run gave zero DRC errors and an LVS match.

Source straps
-------------
Along the TopMetal2 buses the two tails were equal, but the Metal3 strap from each switch_b source ran
21.9 um down to tail_b against 9.4 um from switch_a to tail_a, both 3.5 um wide (0.64 and 0.28 ohm). The
B strap is longer because tail_b is the lower bus. Both straps now run down to the same turn between the
buses and jog 3.8 um toward the slice centre. The B strap then continues down to tail_b, and the A strap
doubles back up to tail_a. Each is 23.4 um from the source via to the centre of its via stack (19.9 um
for B and 7.4 um for A before), 3.5 um wide, with two corners, the same in every slice. The extraction
gives 470.6 fF on tail_a and 469.2 fF on tail_b (437.2 and 448.5 fF before), 27.0 fF of it between them
(25.1 fF before), and the emitter nodes are unchanged.

Phase track balance
-------------------
The sixteen phase nets ran from 118.1 fF (ph_n0 to ph_n3) to 121.0 fF (ph_p0). Three causes were found
in the extraction. The p risers at the slice edges coupled to the next slice's p risers, which gave each
ph_p net 0.7 fF more to the other phases than each ph_n net. The p risers beside the emitter strap and
below the p collector landings gave each ph_p net a further 0.4 fF to the emitter nodes and 0.4 fF to
the outputs. The tracks at the edges of the band saw more of what lies beyond it. On the bottom track,
ph_p0 had 1.2 fF more to the emitter nodes, and ph_n4 to ph_n7 near the top had up to 0.7 fF more to the
outputs. A Metal1 vss screen now runs up every edge where two devices of the same side meet, the slice
edges included, and is tied to each shield line. The centre edge, under the emitter strap, has none. The
n risers therefore get two more screened sides a slice than the p risers, which makes up for the p
risers' extra coupling to the emitter strap and the outputs. A spare vss track below track 0 and another
above track 15 keep the outer phase tracks away from the switch row and the output tracks. The sixteen
phase nets now carry 121.96 to 122.63 fF and the sixteen emitter nodes 56.84 to 56.88 fF. Two spare
tracks at each edge gave 124.37 to 124.87 fF and 57.57 to 57.62 fF, so one is kept. Without the spare
tracks the screens alone gave 119.67 to 121.25 fF.

Each wire figure in these two notes is the sum by net from ``build/extracted/pi_core.spice`` after
``make extract`` at the nominal extraction, and ``signoff run signoff/pi_core.toml --only drc,lvs,pex``
gave zero DRC errors and an LVS match on the final script. Together the repairs add 0.2 fF to each
output, 1.6 to 3.8 fF to each phase net and 0.9 fF to each emitter node, and the core grows from 1.077e5
to 1.112e5 um2. On the core alone, ``signoff sim signoff/pi_core.toml core --corner tt --samples 0``
gives a worst phase error of 0.47 deg over the 32 codes and a native-to-midpoint split of -0.63 deg,
against 0.53 and -0.62 deg on the layout before. The whole-circuit runs in the table under Output wiring
were made on the layout before these two repairs and have not been repeated.
