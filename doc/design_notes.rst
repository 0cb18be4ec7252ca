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

Rotate run time
---------------
A plain rotate run took 357 s of CPU at tt, 365 s at slow_cold and 342 s at fast_hot (``signoff sim
signoff/privane.toml rotate --corner CORNER --samples 0``, old deck), and the 27 runs of a sign-off take
most of the CI budget. The step sat at the 5 ps limit nearly everywhere, 85 % of the time went into
loading the devices, and each step took about 3.8 Newton iterations (38251 over 9976 steps at tt). Each
change below was made in a copy of the deck that ``signoff sim`` wrote at tt, run alone in ngspice, and
compared code by code with the old deck. The iteration counts come from ngspice's own accounting, and
the CPU times vary by about 10 % with the load on the machine.

.. list-table::
   :header-rows: 1

   * - change at tt
     - Newton iterations
     - CPU (s)
     - largest change of a code's phase (deg)
   * - none (old deck)
     - 38251
     - 357 to 367
     - 0
   * - step limit 10 ps
     - 36339
     - 341
     - 0.56
   * - step limit 6 ps and reltol 1e-3
     - 29210
     - 280
     - 0.42
   * - trapezoidal integration and reltol 1e-3
     - 33880
     - 325
     - 0.81
   * - reltol 1e-3
     - 33973
     - 296
     - 0.035
   * - reltol 3e-3
     - 33224
     - 298
     - 0.035
   * - reltol 1e-3, abstol 1e-9, vntol 1e-5
     - 33354
     - 311
     - 0.036

The deck now sets reltol 1e-3 for itself, while every other bench keeps the 1e-4 of the ``[spice]``
options, and code 0 gets a 1.4 ns window instead of 2 ns. The table compares the old deck with the new
one, both run with ``signoff sim`` at each corner. The phases are read with the cubic crossings of the
next note on both runs. The mismatch sample is sample 1 of ``--samples 2`` at tt, and both decks were
run on it in ngspice from copies of the deck that ``signoff sim`` wrote for it.

.. list-table::
   :header-rows: 1

   * - run
     - CPU old / new (s)
     - largest change of a code's phase (deg)
     - max_error_deg old / new
     - split_deg old / new
     - swing_min_mvpp old / new
   * - tt
     - 357 / 324
     - 0.035
     - 0.419 / 0.430
     - -0.579 / -0.583
     - 403.5 / 403.6
   * - slow_cold
     - 365 / 326
     - 0.051
     - 0.426 / 0.404
     - -0.365 / -0.352
     - 345.8 / 346.1
   * - fast_hot
     - 342 / 298
     - 0.022
     - 0.497 / 0.497
     - -0.874 / -0.885
     - 513.4 / 513.4
   * - tt, sample 1
     - 349 / 313
     - 0.034
     - 0.560 / 0.564
     - -0.585 / -0.588
     - 404.9 / 405.0

Run side by side in ngspice under the same load, the old deck took 367 s and the new one 324 s at tt
(38251 and 33561 iterations), and 349 s and 313 s on sample 1 (38250 and 33572 iterations).
A copy of the old deck at slow_cold moves by up to 0.057 deg when only its step limit goes from 5 ps to
4.99 ps,
at the same code 23 where the new deck differs most. The differences repeat every 16 codes, which
points to where the steps fall on the edges. About 0.05 deg is therefore as close as two runs with
different step placement agree.

The window stays at 1.4 ns. Measuring the periods that end earlier in the old runs, the settle check
alone would pass with 1.2 ns at tt and fast_hot and with 1.3 ns at slow_cold. Phases within 0.05 deg
of the 1.4 ns window need 1.3 ns at tt and fast_hot, and 1.4 ns at slow_cold, where 1.3 ns moves
code 9 by 0.065 deg. Code 0 starts from the operating point and moves by at most 0.013 deg with 1.4 ns.

The saving is 9 to 13 % of the CPU time over the corners and 12 % of the iterations, far short of what
rotate needs once the core is extracted.
The step limit and the window hold the rest. Each 0.1 ns taken off the window saves about 7 %, so the
next saving waits for the faster select driver of review finding T7.

Step limit with cubic crossings
-------------------------------
The step-limit figures in the first table above were read with straight-line crossings. With the cubic
crossings of the next note, a longer step limit mostly delays every code by the same amount, which the
phase error removes as the common offset. Copies of the deck that ``signoff sim`` wrote at tt on the
extracted core were run alone in ngspice with only the step limit changed, and compared code by code
with the 5 ps run. The spread is the largest change of a code's phase once the mean change is taken out.

.. list-table::
   :header-rows: 1

   * - step limit
     - mean change (deg)
     - spread (deg)
   * - 6 ps
     - +0.364
     - 0.036
   * - 8 ps
     - +1.137
     - 0.097
   * - 10 ps
     - +1.972
     - 0.192
   * - 10 ps, trtol 3
     - +1.993
     - 0.233

The deck now runs at 6 ps. ``signoff sim signoff/privane.toml rotate --corner CORNER --samples 0``
before and after gives a spread of 0.036 deg at slow_cold and 0.038 deg at fast_hot, and ``--corner tt
--samples 2`` gives 0.036, 0.035 and 0.040 deg for the plain run and samples 1 and 2. Their
max_error_deg moves by 0.015 to 0.026 deg (0.309 to 0.324 at tt, 0.102 to 0.109 at slow_cold, 0.504 to
0.515 at fast_hot), swing by under 1 mV and duty error by under 0.02 %. Run side by side, the 6 ps run
took 11 to 13 % less time than the 5 ps run at slow_cold and fast_hot.

``steps`` takes the same step limit and reltol 1e-3. Run both ways at each corner (``signoff sim
signoff/privane.toml steps --corner tt,slow_cold,fast_hot``), edge_errors stays 0, load_dip_pct and
overlap_ps move by under 0.01 % and 0.2 ps, and the three runs finished in 9.2 to 10 minutes against
12.3 to 12.7. direction_gap_deg reads 0.25, 1.01 and 0.10 deg against 0.35, 1.04 and 0.11. It is the
largest difference of two phases in one run, so step placement alone moves it by up to about 0.1 deg.

Edge crossings between samples
------------------------------
The crossings of the rotate record were found on a straight line between the two samples either side.
On 5 ps steps this places a 30 ps edge up to 0.1 ps off, and when the same deck was rerun with its
steps placed differently, the per-code phases moved by up to 0.15 deg with nothing changed in the
circuit. The rotate measurement now fits a cubic through the two samples on each side of a crossing,
which finds the crossings of a sampled tanh clock within 5 fs (tests/test_waves.py). The old runs,
measured both ways, give these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - largest change of a code's phase (deg)
     - max_error_deg line / cubic
     - split_deg line / cubic
     - settle_deg line / cubic
   * - tt
     - 0.13
     - 0.402 / 0.419
     - -0.609 / -0.579
     - 0.080 / 0.077
   * - slow_cold
     - 0.15
     - 0.463 / 0.426
     - -0.419 / -0.365
     - 0.112 / 0.113
   * - fast_hot
     - 0.10
     - 0.488 / 0.497
     - -0.878 / -0.874
     - 0.081 / 0.082

Duty cycle
----------
rotate prints ``duty_error_pct``, the worst departure from 50 % of the sampler's differential input
over the 32 codes. It read 0.83 % at tt without mismatch while the benches started from an operating
point with one side of every pair on, because the npn13G2 heats itself. With a balanced start it is
0.03 %. With mismatch it read 1.77, 1.91 and 1.81 % at the three corners (pinned CI of 6c8e115). Run
block by block, sample 4 at tt splits into a constant -1.16 % from the buffer pair's offset and a part
that changes from code to code (0.50 % standard deviation) from the offsets of the core's pairs, both
from the npn13G2's 10 % spread per instance. Doubling the buffer pair, then the core's pairs, then the
buffer pair again left the worst sample at tt at 2.10, 1.50 and 1.64 %, so the 1 % goal is out of
reach without a core drawn again with four times its pair instances. The buffer keeps 8 instances a
side. The runs are in ``doc/duty_cycle.rst``.

Start-up over the whole interval
--------------------------------
The start-up bench read the reference once, 2 us after vdda reached 1.71 V, so a reference that rang
through its final value at that moment passed. It now takes the worst departure from that moment to
the end of the record, which runs 5.5 us past the crossing. The test case
tests/cases/startup_ringing.dat rings 4 % about its final value and crosses it exactly at the 2 us
mark, and reads 3.7 %.

The new reading at each corner, from ``signoff sim signoff/privane.toml startup --corner CORNER
--samples 0``, which runs both ramps:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_err_pct, 1 us ramp
     - settle_err_pct, 100 us ramp
     - worst moment after vdda reaches 1.71 V
   * - tt
     - 0.0006
     - 0.080
     - 2 us, both ramps
   * - slow_cold
     - 0.0008
     - 0.00004
     - 2 us (1 us ramp), the end of the record (100 us ramp)
   * - fast_hot
     - 0.0011
     - 0.236
     - 2 us, both ramps

The worst moment is the 2 us mark in five of the six runs. In the sixth (slow_cold, 100 us ramp) the
reference stays within 0.0001 % of its final value over the whole interval.

Late dummy gate
---------------
The phase of a midpoint code kept moving after ``rotate`` had measured it. A development run that
stepped codes 4, 5, 6, 5, 4 with 7 ns a code (a deck kept out of the tree, tt) found code 5 moving by
-0.41 degrees between 1.4 and 6.4 ns after its change when it was reached from below, and by +0.53
degrees when it was reached from above. At slow_cold it moved by -0.42 and +0.63 degrees. ``steps``
read a direction gap of 1.45 degrees at tt, 1.72 at slow_cold and 1.00 at fast_hot. The driver's out_b,
which turns on the half-size dummy on the old branch, was the level shifter's own node. Only the small
outb_p pulled it up, so it rose over about 0.9 ns after the old switch was off, into an emitter node that
still carried the other tail.

out_b is now an inverter on out. In the development run at tt the dummy gate reaches 1.5 V about 150 ps
after the old switch's gate passes 0.85 vdda, and code 5 moves by -0.10 and +0.11 degrees, while the
native codes move by 0.03 degrees at most. At slow_cold code 5 still moves by -0.24 and +0.43 degrees.
The figures of ``signoff sim signoff/privane.toml BENCH --corner CORNER --samples 0`` before and after
the change are below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow_cold before
     - slow_cold after
     - fast_hot before
     - fast_hot after
   * - ``steps`` direction_gap_deg
     - 1.45
     - 0.61
     - 1.72
     - 1.33
     - 1.00
     - 0.21
   * - ``steps`` load_dip_pct
     - 11.5
     - 9.9
     - 13.1
     - 11.7
     - 7.9
     - 7.7
   * - ``steps`` overlap_ps
     - 273
     - 252
     - 188
     - 181
     - 293
     - 269
   * - ``rotate`` max_error_deg
     - 0.40
     - 0.46
     - 0.46
     - 0.30
     - 0.49
     - 0.56
   * - ``rotate`` settle_deg
     - 0.08
     - 0.20
     - 0.11
     - 0.49
     - 0.08
     - 0.10

The goal of 0.2 degrees on the direction gap is not met, and stands on the pending list. Two things
remain. First, the dummy's own switching still moves a midpoint code after the window. In the development
run a larger inverter, one skewed towards its PMOS, and a precharge of out_b from in_b all left code 5
moving by 0.09 to 0.15 degrees at tt, and a larger inverter left it at 0.25 and 0.44 degrees at
slow_cold. With every dummy held on, code 5 settled within 0.03 degrees at both corners, while the native
codes moved by up to 0.29 degrees at tt and 0.46 at slow_cold. So the remainder comes from a dummy turning
on at an emitter node that keeps its other tail, and none of the driver edges tried removed it. Second, in
``steps``, where each code lasts only 1.41 ns, the native codes still differ by 0.23 degrees on average
between the two directions at tt, although they settle within 0.03 degrees in the development run. Its
cause is not traced yet. Two slow effects could carry one change into the next: the kit's npn13G2 heats
itself with a time constant of about 5 ns (rth times cth), and an idle emitter node drains through its
keep-alive over several ns.

Note that ``rotate`` now reads a larger settle_deg, because the last two periods of each window see the
end of the settling instead of a flat stretch before the drift. On the schematic it read 0.49 degrees at
slow_cold, and of two mismatch samples (``--samples 2``) the second stopped the measurement, with window
25 at 0.55 degrees, over the 0.5 degrees at which ``meas/rotate.py`` refuses a window. On the extracted
core, whose emitter nodes carry about 57 fF of wire, the same corner reads 0.14 degrees plain and 0.14 to
0.24 degrees over eight samples (``signoff sim signoff/privane.toml rotate --corner slow_cold --samples
8`` and ``--samples 3``, with the operating-point hints below). The inverter is therefore kept, and
every locked row is judged with it on the extracted core.

Operating points on the extracted core
--------------------------------------
The first rotate run on the extracted core at slow_cold with eight samples lost samples 2 and 3: the
operating point failed (gmin and source stepping, then "timestep too small"), with singular-matrix
warnings at the buffer's loads and pair collectors and at the sampler's base (``signoff sim
signoff/privane.toml rotate --corner slow_cold --samples 8``). The earlier hints set only the core's
nodes and nbias. ``benches/op_hint.inc`` then also set the outputs, the buffer's emitter, tail and load
node, the sampler's tail and three bias nodes, at values read from a converged operating point at
slow_cold, and those two samples ran. The next whole CI run lost rotate's tt sample 2 instead, after the
HBT temperature function received NaN at the first iteration. An operating point alone, on copies of the
72 sample decks of that run, showed the failures moving from sample to sample with every change of the
hints: without the bias hints slow_cold sample 2 failed, with the base hint alone slow_cold sample 8,
with the old hints alone six samples. A gmin factor of 2 in place of ngspice's 10, with every hint kept,
found all 72 and the 15 plain runs. Set in the hint file, it then lost both tt start-up runs in the
next whole CI run: the operating point for the final value converged, and the transient's own one did
not. The rotate deck alone now sets the factor of 2, and every other bench keeps the default, as in the
run before, where only rotate lost a sample. Note that the fix rests on these seeds, so a new sample or
corner may need the same treatment.

Extracted MOS fingers
---------------------
Magic's extraction writes every finger of a MOS as a device of its own, 526 in the core against 85 on
the schematic. The first rotate run at tt on that netlist took 8.7 minutes against 5.6 on the schematic
(``signoff sim signoff/privane.toml rotate --corner tt --samples 0``, both with other runs on the
machine), because device evaluation takes most of the time. ``layout/merge_fingers.py`` joins the fingers
that share gate, bulk, length and their pair of drain and source nets into one device of ng fingers, with
the widths, junction areas and perimeters summed, and ``make extract`` writes the result to
``build/extracted/pi_core.merged.spice``, which both configurations name as the core's extracted netlist.
signoff checks that it matches the schematic and holds Magic's wire capacitance. The same rotate run then
took 6.5 minutes. Its worst error was 0.42 degrees and its split -0.52 degrees, against 0.38 and -0.41
with every finger apart, so the merge moves the offset-removed errors by about 0.1 degree. Every locked
row is judged on the merged netlist.

Test-bus mission currents
-------------------------
The test-bus bench first read each tail's mission current through the tail device and then, once the
core was drawn, through the npn13G2 instances of the branch that carries it alone. Neither name survives
extraction: the MOS devices are renumbered, and signoff keeps an npn13G2's name only where it is alone
on its nets, while every side of a pair here is four instances in parallel (``signoff extract`` wrote
X529 and onward). The bench now takes an operating point in mission mode (code 1, tail A alone on branch
0, tail B on branch 1) and writes ngspice's table of every bipolar's collector and base current.
``meas/testbus.py`` sums them by emitter net, which it reads from the simulated netlist, and subtracts the
idle branch 5 as the keep-alive. On the extracted core at tt that gives 992.73 uA for each tail and a
worst reading of 0.91 % (``signoff sim signoff/privane.toml testbus --corner tt --samples 0``), the same
as the direct device probe on the schematic gave (992.74 uA, 0.91 %). The bench's maximum step went
from 200 ns to 1 us at the same time, which took a tt run from 98 to 59 s of CPU with every reading
unchanged to six digits (ngspice on a copy of the deck, run alone), and then to 5 us, which took tt
sample 1 from 48 to 43 s with every reading within 0.0003 % of its value (copies of the deck of the
first whole CI run on the extracted core).

Direction gap traced
--------------------
``steps`` read a direction gap of 1.04 degrees at slow_cold and 0.35 at tt (``signoff sim
signoff/privane.toml steps --corner slow_cold --samples 0`` read 1.035, ``--corner tt`` 0.348, both on
the extracted core). Split by code, the midpoint codes make most of it. At slow_cold they differ by 0.75
degrees on average between the two directions and the native codes by 0.16. At tt the figures are 0.23
and 0.07.

The development deck, kept out of the tree, is a copy of the deck that ``signoff sim signoff/privane.toml
rotate --corner tt --samples 0`` writes, with the selects stepping codes 4, 5, 6, 5, 4, 3, 4 at 7 ns a
code and changing at the same clock phase as in ``rotate``. A slow_cold copy takes that corner's model
sections, temperature and supplies. The deck saves the gate, dummy gate, emitter and tail nodes of
branches 1 to 4, and 0 V sources in its copy of the core read each branch's emitter current and the
switch currents of branches 2 and 3. Each code's phase is measured as ``rotate`` measures a window, over
the 1.4 ns after its change and again 5 ns later. The drift is the second less the first.

The phase that moves is that of a midpoint code, and it moves during the first 0.6 ns after the window.
The cause is the two tail nodes. An emitter that carries one tail sits about 16 mV higher than one that
carries both, so each change moves both tails by about 16 mV. A tail node carries about 3 pF, judged by
the charge that the new branch passes, from the sources of 16 switches and 0.47 pF of extracted wire, and
settles through its switch with a time constant of about 0.25 ns at slow_cold. In a change to a midpoint
code the two tails settle apart. The old switch's dummy turns on at an emitter that still carries the
other tail, and its channel charge passes through that tail's switch and lifts it to its new level at
once. The tail that moves takes the old switch's turn-off charge instead and recovers through the new
branch, which meanwhile carries more than its share. In the change from 4 to 5 at slow_cold both tails
sit at 0.581 V at 0.8 ns. tail_b reaches its final 0.594 V by 1.0 ns, and tail_a reaches 0.592 V only at
1.4 ns. The new branch carries 847, 800 and 790 uA at 1.0, 1.4 and 1.6 ns against 785 uA settled, so the
phase overshoots its final value in the direction of the change and drifts back after the window. The
switching itself ends about 0.85 ns after the change at slow_cold, close to the first edge that the
window measures, which is why that corner reads the largest gap.

The native codes settle within 0.07 degrees in the deck. In ``steps``, where each code lasts 1.41 ns, a
branch released one or two changes before still carries about 2 uA less than its twin, because its
emitter is left above its idle level and only the keep-alive drains it, over about 5 ns. Such branches
lie below the code in the upward sweep and above it in the downward one, which gives the native codes
their gap.

Each candidate was tried alone in the deck. The table gives the drift in degrees of code 5 reached from
below and from above, of code 3 from above, the largest drift of the native codes 4 and 6, and the
difference of code 5 between the directions at the window.

.. list-table::
   :header-rows: 1

   * - deck
     - code 5 from below
     - code 5 from above
     - code 3 from above
     - native codes
     - code 5 gap
   * - tt
     - -0.07
     - +0.07
     - +0.07
     - 0.04
     - +0.15
   * - tt, npn13G2 with selft=0
     - -0.07
     - +0.07
     - +0.07
     - 0.04
     - +0.14
   * - slow_cold
     - -0.22
     - +0.93
     - +0.36
     - 0.07
     - +1.15
   * - slow_cold, npn13G2 with selft=0
     - -0.23
     - +0.92
     - +0.36
     - 0.07
     - +1.15
   * - slow_cold, every dummy held on
     - +0.16
     - -0.04
     - -0.02
     - 0.71
     - -0.19
   * - slow_cold, keep-alive width doubled
     - -0.24
     - +0.93
     - +0.36
     - 0.12
     - +1.17
   * - slow_cold, keep-alive width halved
     - -0.20
     - +0.92
     - +0.35
     - 0.08
     - +1.13

Self-heating is not the cause, at either corner. The kit's model gives each npn13G2 its own thermal node,
so coupling between devices is not simulated. nbias moved by less than 0.1 mV at tt, the supplies are
ideal sources, and at tt the core's own output pi_p, pi_n drifts as the buffer's does, so neither the
supplies nor the sampler load take part. The keep-alive sets only the slow drift of the native codes.

Two changes aimed at the tails were tried in the deck. In the first, a NOR of the two gate lines of each
branch drives dummy a, so that it turns on only as its emitter goes idle, and dummy b is held on. It took
the code 5 gap from 1.15 to 0.50 degrees at slow_cold and from 0.15 to 0.08 at tt, but the NOR's input
load delays the switch gate edges by about 0.1 ns. In the second, a capacitor from each dummy gate line
to the tail of its switch inside the core lifts the moving tail as its old switch turns off. At slow_cold
20, 30 and 40 fF gave a code 5 gap of +0.45, +0.10 and -0.23 degrees, and 30 fF took the drift of codes 5
and 3 below 0.12 degrees while the native codes rose to 0.13. A copy of the ``steps`` deck at slow_cold
with 30 fF read a gap of 0.29 degrees against 1.04, with the midpoint codes at 0.11 on average and the
native codes at 0.22, and its load dip fell from 9.1 to 6.5 %. With the keep-alive width also halved, the
native codes fell to 0.09 on average, while the midpoint codes changed sign and reached -0.32 degrees,
and the gap read 0.32. At tt the same 30 fF over-corrects, with a code 5 gap of -0.37 degrees and drifts
near 0.2, against +0.15 and 0.07 without it. The value that balances the tails is near 8 fF at tt and
near 33 fF at slow_cold, so a fixed coupling is no fix.

The gap stays on the pending list. What remains is to make the two tails settle alike after a change to a
midpoint code at every corner, in ``cells/pi_core.sp`` and the core's layout or in the dummy drive in
``cells/privane.sp``. The native codes' carry-over would shrink with a smaller keep-alive, whose effect
on the glitch and on the idle emitters' level was not checked. Neither ``steps`` at fast_hot, nor
``steps`` with the NOR, nor ``rotate`` with either change was run.

Driver device count
-------------------
The 36 select drivers held 504 PSP instances, and device loading takes most of the CPU
time of every whole-circuit run. Two changes take the count to 448.

In ``sel_drv`` the small outb_p, gated by out, and the hold device, gated by dvdd, are now one PMOS,
release_p, gated by enable. It pulls shift_b up whenever enable is low, which is so in the off state,
under kill and at power-up with dvdd down. In that last case nothing in the enable gate conducts, and
the drain junctions of gate_p and kill_p clamp enable to about 0.7 V at most, so release_p keeps at
least 1 V of gate drive. With enable high it sees only vdda less dvdd and passes 12 uA at
fast_hot, which outb_n holds at a few millivolts. The driver has 13 MOS instead of 14. Because release_p
turns on as enable falls, rather than after out has fallen, shift_b rises sooner and out_p fights out_n
for less time.

The four test lines now use ``test_driver``, with 8 MOS. Their kill was tied to vss and they change only
at test-mode steps, so the cell has no kill gate and no output inverter. out_b is the shifter's own node,
pulled down by shift_n and up by release_p as above, and no hold device is needed either.

A driver deck kept out of the tree shows the power-up margin. It holds dvdd at 0 V and starts one driver,
loaded by a steering switch and a half-size dummy, in the wrong state, with out at vdda and shift_b at
0 V. Without hold the old driver stays there (tt). With hold it brings shift_b back to 0.9 vdda in 15 to
27 ns over the three corners, and the new sel_drv does so in 2.5 to 7.6 ns. test_driver also ends with
out low and out_b at vdda at every corner. Copies of the start-up deck held dvdd and the selects at 0 V
until 3 us after vdda was up (1 us ramp, slow_cold and fast_hot). While dvdd was down and vdda up, the
saved steering gates stayed under 0.48 V and every saved out_b within 0.2 mV of vdda, as under the old
drivers. ref_mission stayed under 0.39 V at slow_cold and 0.11 V at fast_hot (0.48 and 0.10 V before),
and the reference ended at the same current.

The figures below come from ``signoff sim signoff/privane.toml BENCH --corner CORNER --samples 0``, before
and after the change, both on the extracted core. The steps figures before at tt are those of the last
CI run, the rest were run for this note.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow_cold before
     - slow_cold after
     - fast_hot before
     - fast_hot after
   * - ``steps`` overlap_ps
     - 253
     - 258
     - 180.5
     - 188.0
     - 269.1
     - 274.3
   * - ``steps`` load_dip_pct
     - 7.5
     - 7.49
     - 9.12
     - 9.08
     - 5.87
     - 5.93
   * - ``steps`` direction_gap_deg
     - 0.35
     - 0.305
     - 1.035
     - 0.974
     - 0.108
     - 0.136
   * - ``steps`` edge_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``rotate`` max_error_deg
     - 0.309
     - 0.308
     - 0.102
     - 0.094
     - 0.504
     - 0.508
   * - ``rotate`` settle_deg
     - 0.108
     - 0.102
     - 0.142
     - 0.126
     - 0.034
     - 0.033
   * - ``rotate`` duty_error_pct
     - 1.247
     - 1.247
     - 1.261
     - 1.261
     - 1.197
     - 1.197
   * - ``rotate`` swing_min_mvpp
     - 403.0
     - 401.9
     - 342.8
     - 342.0
     - 513.6
     - 511.9
   * - ``rotate`` vbc_max_mv
     - 234.0
     - 237.1
     - 169.1
     - 173.3
     - 323.0
     - 324.9
   * - ``rotate`` idd_ma
     - 6.66
     - 6.55
     - 5.56
     - 5.44
     - 8.78
     - 8.68
   * - ``startup`` settle_err_pct, 1 us / 100 us ramp
     - 0.00062 / 0.080
     - 0.00062 / 0.080
     - 0.00078 / 0.00004
     - 0.00078 / 0.00004
     - 0.00109 / 0.236
     - 0.00109 / 0.236
   * - ``testbus`` max_error_pct
     - 0.914
     - 0.914
     - 0.424
     - 0.424
     - 1.357
     - 1.357

The largest direction gap at fast_hot rose from 0.108 to 0.136 degrees, at code 14, while the mean over
the codes fell from 0.051 to 0.035 degrees. At slow_cold the gap fell at every one of the eight worst
codes. The fast_hot figure lies within the 0.05 degrees by which two runs with different step placement
agree. The worst Vbc rose by 2 to 4 mV at every corner, and comes from the new ``sel_drv``.

The after columns were run with a 16 um release_p in ``test_driver``, and the smallest swing fell by 1 to
2 mVpp at every corner. Copies of the tt rotate deck traced it to the test lines. With the old driver
kept on them the swing was 403.0 mVpp and the spread 0.035 dB, as before. A stiffer release_p restores
both, which points to buf_mission, the buffer's mission switch gate, that the old driver held through a
64 um inverter PMOS. With release_p at 48 um, as committed, the copy gives 402.7 mVpp, a spread of
0.035 dB, a max_error_deg of 0.307 and a settle_deg of 0.101. The steps and rotate runs of the table were
not repeated with it. The testbus and startup benches, which switch the test lines, were run again on
the committed cells and gave the table's figures to the digits shown.

The saving was measured on a copy of the tt rotate deck that stops after five codes (7 ns), with
``rusage all``, the old and the new deck run side by side ten times on a shared machine. The transient
took 5080 and 5097 iterations. Its analysis time varied from 37.2 to 51.9 s for the old deck and from
33.4 to 45.0 s for the new one, with medians of 40.6 and 39.3 s, so the other load on the machine hid most
of the expected saving of about a tenth.

CI run time
-----------
The whole CI has to fit 180 CPU minutes. A copy of the tt rotate deck cut to its first five codes
(7 ns), run alone in ngspice with ``rusage all``, shows where the time goes. Every one of its 1458 steps
sat at the step limit, Newton took 3.5 iterations a step, and loading the devices took 31.9 of the 38.3 s
of analysis, against 2.6 s to factor the matrix and 0.8 s to solve it. With the 36 drivers replaced by
ideal sources the load fell from 6.3 to 1.8 ms an iteration, so the drivers' 504 PSP instances took about
70 % of it. The extracted core costs nothing that can be measured. Without the operating-point hints and
under the same machine load, the same deck took 53.6 s of analysis with the extracted core and 61.0 s
with the schematic core, because the extraction adds capacitors, which load cheaply, and no device.

The CPU time that CI counts also depends on how many runs share the machine. Copies of the same deck run
1, 4, 6 and 8 at a time on the 8 cores took 34.7, 35.9, 44.6 and 43.4 s of CPU each (mean of the copies),
so a CI run on every core counts about a quarter more CPU than the same runs made one at a time.

Three measures were taken, each recorded in its own note:

.. list-table::
   :header-rows: 1

   * - measure
     - saving
     - note
   * - rotate at reltol 1e-3 and a 1.4 ns first window, test-bus maximum step from 200 ns to 5 us
     - 9 to 13 % of rotate, a tt test-bus run from 98 to 43 s
     - Rotate run time, Test-bus mission currents
   * - 6 ps step limit in rotate and steps, steps at reltol 1e-3
     - 11 to 13 % of rotate, about 23 % of steps
     - Step limit with cubic crossings
   * - 448 driver MOS in place of 504
     - 5 % of rotate (three tt runs side by side, 756 against 716 s)
     - Driver device count

Others were tried and dropped. A longer step limit under truncation control (10 ps, trtol 3) took 41 %
of the steps out but moved the phases by 0.23 degrees with the common offset removed. The test-bus bench
at reltol 1e-3 stopped on a time step too small as the buffer tail came back, and tester edges of 1 ns
in place of 50 ps gave 1335 steps against 1303. Most of its steps fall in the first nanosecond after each
test-line edge and in the 15 ns ramp of tm through 1 kohm into the kill inputs, which tm_buf shortens. Trapezoidal
integration took a copy of the fast_hot sample 6 test-bus deck from 1088 to 818 steps, but moved its
readings (tail_b from 1.37 to 1.52 %, ref from 0.008 to 0.034 %), and a truncation tolerance of 20 lost
the run, so the test-bus deck keeps the gear method at the default tolerance.

The rest cannot come from the benches without easing them. A rotate window 0.1 ns shorter saves about
7 %, but the codes are not final at 1.4 ns while the direction gap stands (Direction gap traced). The
drivers are one per select line, and the mismatch samples and corners are locked.

The CI run on the three measures took 203 CPU minutes in 28 minutes of wall time (``.ci/run`` on a clean
clone, ``signoff/privane.toml`` 195.5 and ``signoff/pi_core.toml`` 5.7 CPU minutes), against 273 minutes
in 37 before them. A second run on a clean clone of the same sources, with only documents changed,
took 189 CPU minutes in 26 minutes (privane 182.0, pi_core 6.1) with the same figures, so the CPU
count varies by about 7 % with the machine. The summed run times of that run were 119.1 minutes for rotate, 25.0 for steps, 44.5
for testbus, 5.9 for startup and 0.7 for tailnoise. The budget stays on the pending list.
The same run holds the committed drivers to every row. Its plain runs read a smallest swing of 403.3,
343.1 and 513.8 mVpp at tt, slow_cold and fast_hot, and ``steps`` a direction gap of 0.22, 0.92 and
0.10 degrees, with no edge error.

The drivers then lost their kill series devices to ``tm_buf``'s mission rail (Test-mode drive), 384
driver MOS in place of 448, and the model, the sequencer's bench and flow, the test-mode bench and two
more faults joined CI. The next whole CI on a clean clone (af30c9d) took 156 CPU minutes in 28 minutes
(privane 150.2, pi_core 4.7), within the budget. Its summed run times were 84.9 minutes for rotate, 34.1
for testbus, 17.8 for steps, 4.6 for the model, 4.5 for startup, 2.3 for testmode, 1.1 for the
sequencer's flow and 0.4 for tailnoise. Rotate fell by more than the side-by-side runs showed (10 %), so
part of the fall is the machine's load, which varied by 7 % between two runs of the same sources before.
A second whole CI of the same design (5f6db2e, only comments and two measurement refactors changed)
gave all 1138 figures of the first exactly, yet took 218 CPU minutes in 37 minutes (privane 211.1,
pi_core 5.8). Every bench rose alike: summed run times of 105.2 minutes for rotate, 58.5 for testbus,
28.5 for steps, 7.8 for the model, 5.4 for startup and 4.2 for testmode. A copy of the tt test-bus deck
took 25.3 s of CPU before the two CI runs, beside other runs, and 24.8 s alone after the second, so a
run alone did not slow down. The spread between the two CI runs is the machine's load while eight runs share it, and the
budget stays on the pending list. A third run (c0f20b1, documents and the pending
list changed) again gave every figure the same, and took 184 CPU minutes in 32 minutes (privane 178.4,
pi_core 4.8).

Test-mode drive
---------------
The 32 kill inputs loaded ``tm`` with about 13 pF of thin-oxide gate. Driven through 1 kohm, as the
sequencer's output cell would drive it, the kill took about 15 ns to act, and while ``tm`` sat between
the rails every driver drew current from vdda and dvdd. ``tm_buf`` now drives the kill line, and a
second output of it, the mission rail, sits at dvdd in mission mode and at 0 V in test mode. The rail
is the source of each driver's ``gate_p`` and the gate of its ``outb_n``, so the series kill PMOS
(200 um) and the pull-down that held its drain (``mid_n``) left every ``sel_drv``, and the kill line
now sees only the 48 um ``kill_n`` gate of each driver, about 4 pF with wire. The drivers went from 448
to 384 MOS, and ``tm_buf`` adds 10. The rail follows the kill line, so a driver is held low before its
enable path opens, and about 10 pF of ``outb_n`` gate on the rail holds it within a few tens of mV
while an enable node charges.

The ``testmode`` bench enters and leaves test mode in the middle of a rotation (codes 0 to 3 stepping,
code 3 held for 5 ns, then ``test_en`` high for 4 ns with ``tck`` held low). The figures below come
from ``signoff sim signoff/privane.toml testmode --corner CORNER --samples 0`` on the extracted core.
The kill edge is read at the farthest drivers. The supply current is the mean of every supply over the
2 ns after the ``test_en`` edge, and its peak is the largest mean over one clock period in the same
span. Most of that peak is the charge of the kill line, about 5 pC from dvdd, and the output stages of
the two drivers that were on. Recovery runs from ``test_en`` falling to the first output edge from
which every edge lies within 1 degree of the code's phase before test mode.

A review of this drive found that the first estimate of the two lines, 60 fF each with no resistance,
hid their wire. As 600 um of 1 um Metal2 (62 ohm at the high corner) the kill edge at the farthest
drivers was 245 to 249 ps at slow_cold, against 135 ps at ``tm_buf``, and the mission rail there fell by
90 mV while a driver's enable charged. Both lines are now 4 um of Metal3, entered in ``privane.sp`` as
four RC sections of eight drivers each.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - kill rise at the farthest drivers, 10 to 90 % (ps)
     - 128.1
     - 156.6
     - 112.0
   * - kill fall (ps)
     - 85.3
     - 103.3
     - 84.8
   * - test_en rising to the kill line at 10 % (ps)
     - 398
     - 497
     - 349
   * - supply current after entry, mean over 2 ns / largest period (mA)
     - 9.6 / 41.3
     - 8.3 / 28.9
     - 11.7 / 52.3
   * - supply current after exit, mean over 2 ns / largest period (mA)
     - 7.8 / 16.6
     - 6.2 / 11.5
     - 10.1 / 23.4
   * - test_en falling to the first correct output edge (ns)
     - 1.86
     - 1.67
     - 1.66

Side by side on the same machine, a plain tt rotate run took 209 s with the old drivers and 188 s with
these, and read the same phases, swing and supply current to four digits. ``steps`` at slow_cold, with
the two lines as RC sections, reads no edge error, a load dip of 9.1 %, 172 ps of overlap (188 with the
old drivers, 197 with the new ones before the wire resistance was entered) and a direction gap of 0.89
degrees (0.92 before).

Sequencer in the loop
---------------------
``testbus``, ``startup`` and ``testmode`` run the sequencer's RTL in Icarus through ngspice's
``d_cosim``, and the other benches hold its outputs in one state (``benches/seq_held.inc``). Four
traps were met on the way.

- The Icarus process serves one analysis only. An operating point before the transient leaves the logic
  dead for the transient, and one after it warns of a port count of 0, which voids the run. The test-bus
  bench now pauses its transient in mission mode to record the bipolar currents, and the start-up bench
  takes the final reference current from the last microsecond of a record that runs 20 us past 1.71 V,
  checked against the microsecond 10 us earlier (within 0.01 %). At tt the reference read 99.979 uA
  both ways, and the row 0.0006 and 0.080 % for the 1 and 100 us ramps, as before.
- In an operating point or ``.noise`` the model's outputs stay at 0, so ``tailnoise`` holds the
  sequencer's outputs in the tail_a state. Every steering switch is then killed, and the operating point
  now converges at every corner (13.4, 16.2 and 20.5 pA/rtHz at slow_cold, tt and fast_hot, the same as
  with the steering switches live).
- ``d_cosim`` passes its port vectors most significant bit first, and delays every output by 1 ns unless
  told otherwise. The wrapper ``benches/seq_cosim.sv`` maps the pins, and each deck gives 150 ps, about a
  flip-flop's clock-to-output delay.
- Any XSPICE device cuts trtol from 7 to 1 for the whole transient. The test-bus deck sets it back with
  ``xtrtol``, and its readings at tt moved by less than 0.0002 % of a branch.

With the kill now acting in 100 ps, the plain test-bus run at fast_hot stopped on a time step too small
at the kill edge, at reltol 1e-4 as well as 1e-3. A step limit of 1 us in place of 5 us lets it
through. Reltol 1e-3 would have taken 44 % off the transient at tt (2352 against 4343 Newton
iterations) and moved no reading by more than 0.0002 % of its branch, but sample 15 at fast_hot then
stopped on a time step too small as the buffer tail came back on, at 1e-3 and at 3e-4 alike, so the deck
keeps reltol 1e-4 (4670 iterations in that sample).

Crossed corners
---------------
The three locked corners pair slow transistors with the cold end, low supply and weak passives, and
fast transistors with the hot end, high supply and strong passives. The specification's ranges also
hold the crossings of those extremes, so each block's shortest bench was run once, without mismatch
samples, at the six crossings below. They are kept out of CI in ``records/crossed.toml``, which includes
``signoff/privane.toml`` and adds the corners, the core bench and three rows. The locked phase-error and
test-bus rows are judged only with their mismatch samples, and the core's row lives in
``signoff/pi_core.toml``, so the record holds the same figures to the same limits at the crossed corners
in rows of its own. You rerun the whole set with ``make crossed``, which writes each run to
``build/crossed/CORNER_BENCH`` and prints its rows.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdda (V)
     - temperature (C)
     - res, cap, hbt
     - dvdd (V)
     - what it loads
   * - slow_cold_bcs
     - ss
     - 1.71
     - -10
     - bcs
     - 1.08
     - slow transistors against strong passives
   * - fast_hot_low
     - ff
     - 1.71
     - 100
     - bcs
     - 1.08
     - the largest currents on the lowest supply
   * - fast_hot_wcs
     - ff
     - 1.89
     - 100
     - wcs
     - 1.32
     - fast transistors against weak passives
   * - slow_hot_low
     - ss
     - 1.71
     - 100
     - wcs
     - 1.08
     - the largest I*R drop with the least headroom
   * - slow_cold_high
     - ss
     - 1.89
     - -10
     - wcs
     - 1.08
     - the hardest level shift, 1.08 V logic into 1.89 V drivers
   * - fast_cold_high
     - ff
     - 1.89
     - -10
     - bcs
     - 1.32
     - fast transistors in the cold at the high supply

The runs were made twice. The first set, on the select drivers before ``tm_buf``, covered every bench
listed above. The drivers, the test-mode drive and the start-up and test-bus benches then changed, so
``steps``, ``rotate``, ``startup``, ``testbus`` and ``tailnoise`` were run again on the final design, with
``testmode`` added for ``tm_buf``. The figures below come from that second set, except the core's,
whose bench holds none of the changed blocks. Each comes from ``signoff sim records/crossed.toml BENCH
--corner CORNER --samples 0 -j 1``, one run folder for each bench and corner under ``build/crossed/``, on
the extracted core with the other blocks as schematics. ``startup`` runs both ramps in one call. The
first set took 97 CPU minutes, two runs at a time. The second set was run up to seven at a time, and its CPU time was not recorded.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - limit
     - slow_cold_bcs
     - fast_hot_low
     - fast_hot_wcs
     - slow_hot_low
     - slow_cold_high
     - fast_cold_high
   * - core phase error, deg (core)
     - at most 4
     - 0.31
     - 0.34
     - 0.53
     - 0.27
     - 0.57
     - 0.48
   * - rotation, codes (rotate)
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - phase error, plain run, deg (rotate)
     - at most 4
     - 0.10
     - 0.50
     - 0.57
     - 0.50
     - 0.09
     - 0.21
   * - smallest swing, mVpp (rotate)
     - at least 300
     - 347.0
     - 506.3
     - 496.9
     - 475.8
     - 347.2
     - 359.5
   * - swing spread, dB (rotate)
     - at most 1
     - 0.07
     - 0.03
     - 0.06
     - 0.07
     - 0.05
     - 0.06
   * - unit-tail noise at 1 MHz, pA/rtHz, .noise estimate (tailnoise)
     - at most 60
     - 16.4
     - 20.3
     - 16.8
     - 16.3
     - 13.5
     - 16.9
   * - start-up error, 1 us ramp, % (startup)
     - at most 1
     - under 0.01
     - under 0.01
     - under 0.01
     - under 0.01
     - under 0.01
     - under 0.01
   * - start-up error, 100 us ramp, % (startup)
     - at most 1
     - under 0.01
     - under 0.01
     - 0.20
     - under 0.01
     - 0.20
     - 0.19
   * - missing or extra edges (steps)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - worst test-bus reading, plain run, % (testbus)
     - at most 3
     - 0.42
     - 0.81
     - 1.35
     - 0.85
     - 1.15
     - 1.36
   * - kill edge at the farthest drivers, ps (testmode, goal)
     - at most 200
     - 156.7
     - 129.7
     - 112.0
     - 165.7
     - 156.2
     - 105.3
   * - recovery after test mode, ns (testmode, goal)
     - at most 3
     - 1.66
     - 1.86
     - 1.87
     - 2.27
     - 2.07
     - 1.46
   * - direction gap, deg (steps, stretch)
     - at most 0.2
     - 0.72, missed
     - 0.12
     - 0.15
     - 0.70, missed
     - 0.84, missed
     - 0.42, missed

Every binding row holds at every crossing, and every block works there. The stretch row on the
direction gap, which the project's goal holds at 0.2 degrees, is missed at four of the six. The kill
edge and the recovery after test mode meet their goals at every crossing. The start-up error at the
three 1.89 V corners is the reference following vdda, which is still climbing toward 1.89 V while the
100 us ramp is measured (at slow_cold_high the reference reads 0.20 % low at 1.75 V and 0.16 % low at
1.78 V in the first set), as at fast_hot. Mismatch samples were not run at any crossed corner, and
neither were the kit's sf and fs MOS corners, which its libraries do provide.

The same runs give the figures below, which no row bounds at these corners. ``signoff sim`` also prints
the rotation_tt and supply_current rows at each corner it runs, although both hold at tt alone.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - slow_cold_bcs
     - fast_hot_low
     - fast_hot_wcs
     - slow_hot_low
     - slow_cold_high
     - fast_cold_high
   * - native-to-midpoint split, deg (rotate)
     - -0.05
     - -0.85
     - -0.94
     - -0.85
     - -0.02
     - -0.22
   * - worst forward Vbc, interpolator / buffer / sampler, mV (rotate)
     - 186 / 168 / 119
     - 310 / 242 / 82
     - 302 / 237 / 124
     - 265 / 219 / 67
     - 167 / 165 / 164
     - 240 / 182 / 185
   * - output CM below vddbuf, mV (rotate)
     - 210
     - 304
     - 309
     - 300
     - 213
     - 215
   * - supply current, every supply, rotating, mA (rotate)
     - 6.15
     - 8.36
     - 7.61
     - 7.02
     - 5.80
     - 6.61
   * - mission reference current, uA (testbus)
     - 95.7
     - 137.3
     - 114.4
     - 113.6
     - 80.1
     - 96.2
   * - unit tail current, uA (tailnoise)
     - 937
     - 1351
     - 1129
     - 1114
     - 787
     - 949
   * - load current dip during a code change, % (steps)
     - 8.7
     - 5.7
     - 6.4
     - 6.6
     - 9.3
     - 10.5
   * - new switch on before the old one is off, ps (steps)
     - 172
     - 206
     - 266
     - 137
     - 157
     - 295
   * - supply current over the 2 ns after a test_en edge, mA (testmode)
     - 8.8
     - 10.6
     - 11.0
     - 9.4
     - 8.7
     - 10.3
   * - mission currents back after the test sequence, % (testbus)
     - 0.02
     - 0.02
     - 0.15
     - 0.12
     - 0.15
     - 0.02

Two budget lines of the plan are missed at more corners than the locked ones. The interpolator pairs'
forward Vbc reaches 310 mV at fast_hot_low and 302 mV at fast_hot_wcs against the 300 mV budget, below
the 325 mV of fast_hot. The smallest swing is 347 mVpp at slow_cold_bcs and slow_cold_high and 359 mVpp
at fast_cold_high against the 400 mVpp target, above the 343 mVpp of slow_cold. The swing follows the
cold end rather than the process, because the PTAT tails carry least current there. The level shift at
slow_cold_high, with 1.08 V logic into 1.89 V drivers, gave no edge error and left 157 ps of overlap.
The least overlap, 137 ps at slow_hot_low, still leaves the new switch on 100 ps before the old one is
off, as the plan asks.

The direction gap splits by code as under Direction gap traced. The table gives the mean and largest
difference, in degrees, between a code reached from below and from above, read from the waveforms of
each ``steps`` run of the first set, whose totals lie within 0.02 degrees of the second set's.

.. list-table::
   :header-rows: 1

   * - corner
     - native codes, mean (largest)
     - midpoint codes, mean (largest)
   * - slow_cold_bcs
     - +0.15 (0.17)
     - +0.52 (0.74)
   * - fast_hot_low
     - -0.04 (0.09)
     - +0.08 (0.12)
   * - fast_hot_wcs
     - -0.11 (0.15)
     - +0.02 (0.05)
   * - slow_hot_low
     - -0.04 (0.10)
     - +0.44 (0.69)
   * - slow_cold_high
     - +0.14 (0.20)
     - +0.61 (0.86)
   * - fast_cold_high
     - +0.22 (0.28)
     - +0.34 (0.42)

The midpoint codes carry the gap at every ss corner, hot as well as cold, so it follows the slow
steering switches rather than the temperature. A copy of the slow_hot_low ``steps`` deck with every
dummy gate tied to vdda, run alone in ngspice, took the midpoint codes to -0.14 degrees on average
(0.19 at most) and sent the native codes to -1.12 (1.24 at most), as the same test did at slow_cold. The
midpoint gap at slow_hot_low therefore has the traced cause, the dummy turning on at an emitter node that
keeps its other tail while the two tail nodes settle apart. At fast_cold_high the native codes carry
0.28 degrees as well, the carry-over of a released branch whose emitter only the keep-alive drains.

No mend was simulated at the crossed corners, and no new device size is proposed, because no candidate
has yet held the gap at every locked corner. The repair stays the one open under Direction gap traced,
in ``cells/pi_core.sp`` and the core's layout or in the dummy drive of ``cells/privane.sp``. Whatever
lands there must also be run in ``steps`` at slow_hot_low and slow_cold_high, where the midpoint gap
is largest, and at fast_cold_high, where a change to the keep-alive (xkeep0 to xkeep15, 2.5u/2u) would
show first.

Sequencer clear
---------------
The review of the test-mode drive also found that the first sequencer returned to idle only on a rising
``tck`` while ``test_en`` was low. A tester that stopped ``tck``, lowered ``test_en`` and raised it again
found ``tsel`` back at 0010, tail A on the bus where it expected the idle reading, and every later
reading two steps off. The register's clear is now ``trst_n & test_en`` on the flip-flops' reset pins,
so ``test_en`` low takes it to idle at once. The Icarus bench's reference model follows, with directed
cases for ``test_en`` toggling without a clock edge, falling while ``tck`` is high, and rising at
power-up without ``trst_n``. The first RTL fails the new bench with 414 failures of 7457 checks, and the
new one passes (``signoff sim signoff/privane.toml seq_bench``). The flow times recovery and removal
from ``test_en`` as from ``trst_n``, with 0.31 and 0.15 ns of hold slack at the slow and fast corners
and no routing violation (``seq_flow``).

The same review found three gaps in the benches. The recovery after test mode was judged against the
output's own last periods, so an output that came back one code off read as recovered. It is now
judged against the phase before entry, and a phase more than 1 degree from it fails the run. The
test-bus bench now reads the reference and buffer currents again after the sequence (``return_pct``,
0.02 % at fast_hot and 0.14 % at slow_cold in sample 6), and fails beyond 1 %. The start-up bench fails
unless its log shows the register preset to ref.

Supply back-feed
----------------
With dvdd up and vdda held at 0 V, every deselected ``sel_drv`` passed dvdd from in_b through
``outb_n``, whose gate sat on the mission rail at dvdd, onto shift_b, the drain of ``release_p`` in an
n-well on vdda. Each test driver's out_b was lifted the same way through ``shift_n``, gated by dvdd. The
``sequencing`` bench, run on the design before the fix (a copy of 6d3f509 with the new bench added),
read 691 uA from dvdd at tt, 17 uA at slow_cold and 4604 uA at fast_hot while vdda was held down.

Two changes close the paths. ``tm_buf`` senses vdda with an hv inverter on dvdd and forces the kill
while vdda is down, so the mission rail sits at 0 V and every ``outb_n`` is off. No device was added to
the 32 select drivers. ``test_driver`` gets ``block_n``, an hv NMOS gated by vdda in series with
``shift_n``. The sense first tripped with vdda one threshold above ground. An open vdda pin floated up
to that level at fast_hot, the kill let go, and 257 uA flowed from dvdd with vdda at 0.76 V
(``sequencing`` with ``vdda_open=1``). A diode-connected hv NMOS under the sense device lifts the trip
point by a threshold, and the open pin then stays near 0.3 V with the kill held. The figures after the
fix are those of ``signoff sim signoff/privane.toml sequencing --corner tt,slow_cold,fast_hot`` (held)
and the same with ``--at vdda_open=1`` (open: 100 Mohm from the source and 5 pF on the pin), on the
drawn drivers. The open pin is a hard node for the simulator. At fast_hot the run stopped on a time step
too small with 100 Mohm, 1 Gohm and 10 Gohm, and the figure is from ``--at open_resistance=300meg``,
which in turn lost the operating point at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - dvdd current with vdda held at 0 V, before (uA)
     - 691
     - 16.7
     - 4604
   * - the same after (uA)
     - 0.21
     - 0.017
     - 8.7
   * - dvdd current with vdda open, after (uA)
     - 0.20
     - 0.018
     - 8.7
   * - vdda of the open pin, after (V)
     - 0.33
     - 0.30
     - 0.35

Once both supplies are up, every gate and dummy line holds code 0 and the reference is within 0.001 %
of its final value 2 us after vdda reaches 1.71 V, at every corner.

Driver with nine MOS
--------------------
The drivers were about 70 % of the device work of every whole-circuit run, so each MOS that leaves
``sel_drv`` takes a few percent off ``rotate``, ``steps`` and ``testbus``. The output inverter that
drove the dummy gate has gone. The shifter node out_b now drives the dummy as well as ``out_p``, and
``release_p`` is 48 um instead of 12 um, so out_b rises as fast as the inverter's output did. With
enable high, ``release_p`` sees only vdda less dvdd at its gate and passes up to 44 uA at fast_hot in
each of the two selected drivers (46 uA in the bench below). The driver has 9 MOS instead of 11, and ``out_n``, ``out_p`` and
``outb_n`` were sized again (60, 72 and 200 um).

``signoff/sel_drv.toml`` holds the handover on the driver alone with ``benches/drive_overlap.sp``: two
drivers, one select rising and the other falling 400 ps later, each loaded by its 128 um switch, its
64 um dummy and 15 fF of line on each output. The table compares the old driver and the new one on the
schematic (``signoff sim signoff/sel_drv.toml drive_overlap --corner tt,slow_cold,fast_hot``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 11 MOS
     - tt, 9 MOS
     - slow_cold, 11 MOS
     - slow_cold, 9 MOS
     - fast_hot, 11 MOS
     - fast_hot, 9 MOS
   * - new switch above 0.85 vdda before the old one falls below it (ps)
     - 232
     - 246
     - 159
     - 154
     - 247
     - 264
   * - dummy gate against main gate at 0.5 vdda, the larger (ps)
     - 82
     - 38
     - 98
     - 69
     - 82
     - 23
   * - pin to main gate rising, 50 % (ps)
     - 252
     - 271
     - 374
     - 413
     - 197
     - 209
   * - pin to main gate falling, 50 % (ps)
     - 222
     - 235
     - 289
     - 301
     - 186
     - 195

On the schematic the new driver is not faster. Each attempt to shorten the fall at slow_cold cost the
rise more than it gained, on copies of the cell run through the same bench. Against the sizes above, a 48 um in_p took
19 ps off the fall and added 26 ps to the rise, 64 um took 15 ps off and added 50 ps, a 16 um in_n with
a 48 um in_p took 31 ps off and added 76 ps (38 ps of overlap), and a 160 um outb_n with a 64 um
release_p took 25 ps off and added 43 ps. The rise waits for ``outb_n``,
an hv NMOS with only dvdd (1.08 V) of gate drive, to pull out_b down against ``release_p``, and the
fall waits for in_b, which also lifts out_b through ``outb_n``.

Once the mission rail got its TopMetal1 strap (Rail droop), the handover bench feeds the rail through
2.1 ohm in place of 22.4, and the rise at slow_cold is 373 ps on the schematic and 322 ps on the drawn
cell, the fall 303 and 258 ps. So the drawn driver hands over about 30 ps earlier than the old schematic
did, and a code takes effect one period earlier at slow_cold (Direction gap, fourth attempt). On equal
schematics, with the kit's allowance for layout capacitance on both, the nine-MOS driver is no faster,
so the gain comes from the drawn wiring being lighter than that allowance and from the strapped rail.

Balanced start
--------------
The clocked benches started from an operating point with every phase input at its value at t = 0, so
the selected pair and the buffer pair had one side fully on. The kit's npn13G2 heats itself with a
time constant of about 5 ns, and the duty cycle at the sampler then drifted from 48.7 % at code 0 to
50.0 % by code 30 (1.26 % at tt plain in the CI run on 6d3f509). The clock inputs now rise from zero
differential over the first period, and ``rotate`` at tt plain reads 0.04 % (``signoff sim
signoff/privane.toml rotate --corner tt --samples 0``), the circuit's own duty error.

Kill line at the row's length
-----------------------------
Thirty-two 26.8 um drivers and the core's 14 um centre gap make the driver row 872 um long, so
``privane.sp`` now enters the kill line and the mission rail at that length: 22.4 ohm and 140 fF each
in four sections, in place of 600 um. With the new ``tm_buf`` input stage the kill edge at the farthest
drivers is 170 ps rising and 111 ps falling at slow_cold, and test mode is left in 2.07 ns
(``signoff sim signoff/privane.toml testmode --corner slow_cold --samples 0``), against 157, 103 and
1.86 before.

Direction gap, fourth attempt
-----------------------------
``doc/direction_gap.rst`` records codes 5 and 29, each reached from below (tail B moves) and from above
(tail A moves), period by period through their seven-period windows at tt and slow_cold, with the mean
levels of the gate, dummy gate, emitter and tail nodes (``make direction-record``, on the drawn drivers).
Every change lands at the same clock phase there. A code takes effect in the third or fourth period of
its window, because the old switch turns off 400 ps after the new one is selected plus the driver's fall.

The moving tail behaves alike in both directions. At tt, tail_b rising into code 5 from below and
tail_a rising into it from above peak at 0.742 and 0.741 V in the third period and read 0.706 V both in
the last. At slow_cold they peak at 0.602 V both and end at 0.593 and 0.594 V. So no asymmetry between
the paths of tails A and B shows in this record, which matches the extraction, where tail_a carries
471 fF of wire and tail_b 469 fF. What differs is the direction from which the phase approaches its final
value. From below it overshoots and from above it undershoots, and the remaining periods of the window
do not settle it. At slow_cold code 5 reads -0.64, +0.72 and +0.07 degrees apart in periods 5 to 7, and
code 29 +2.11, +0.59 and +0.09. At tt the last period differs by 0.03 and 0.01 degrees. In ``steps`` the
changes land at sixteen different clock phases, and a code that takes effect later has less of its
window left. The cause of the gap is therefore the late handover at slow_cold, with the window that the
CPU budget allows.

The same record on the schematic drivers, before they were drawn and before the mission rail had its
strap, saw each code take effect one period later at slow_cold, with code 5 at +1.09 and +0.25 degrees
apart in the last two periods. ``steps`` at slow_cold read a gap of 0.87 degrees then and 0.37 degrees
with the drawn ``sel_drv`` and ``test_driver`` (``signoff sim signoff/privane.toml steps --corner
slow_cold``), with 210 ps of overlap. The earlier handover halves the gap, but it stays above the goal's
0.2 degrees and on the pending list.

Driver blocks drawn
-------------------
``sel_drv``, ``test_driver`` and ``tm_buf`` are drawn by ``layout/sel_drv.tcl``, ``layout/test_driver.tcl``
and ``layout/tm_buf.tcl`` from device cells that ``layout/devices.py`` makes from the kit's PCells, and
each has its own configuration with DRC, LVS, extraction and its rows. The figures below come from
``signoff run -j 2 signoff/BLOCK.toml`` and from ``signoff sim signoff/BLOCK.toml BENCH --corner
tt,slow_cold,fast_hot`` with and without ``--schematic``.

``sel_drv`` is 26.8 by 44.0 um, so that 32 of them sit under the core, driver b of each slice being
driver a mirrored. ``out`` and ``out_b`` leave on Metal4 at x = 1.2 and 12.4 um, under their gate lines in
the core, and the cell holds no other Metal4 but one via pad, so ``gta``, ``gtb`` and ``tbus`` can cross
the row. The kill line and the mission rail are 4 um Metal3 bands that abut into the row's two lines,
and the mission rail has an 8 um TopMetal1 strap over its band (Rail droop below). The extraction's
128 fingers merge into the schematic's 9 MOS. The first layout folded ``outb_n`` into 20 fingers of
10 um, and the overlap at slow_cold fell from 153 to 135 ps on the schematic, because the kit's model
gives a wide finger less drive and ``outb_n`` has only dvdd of gate drive. It is now two PCells of 26
and 24 fingers of 4 um in two rows. A row of four abutted cells (a, b mirrored, a, b) gave no error in
the kit's KLayout decks, run outside signoff, and a copy with a 0.1 um gap between the cells gave 8.

``test_driver`` is 13.4 by 29.5 um, so four sit side by side under slice 11, and it uses Metal1 to
Metal3 only. With its first sizes the change took 2.81 ns at slow_cold on the buffer's line, whose test
switch is 240 um, against 2 ns: in_n and enable_n (2 um) discharged out_b and out slowly, enable_p (4 um)
let enable trail in_b by 0.6 ns while release_p fought shift_n, and out_p (20 um) charged the gate
slowly. in_n and enable_n are now 6 um, in_p and enable_p 12 um, out_p and shift_n 40 um, and the change
takes 1.44 ns on the schematic and 1.32 ns extracted.

``tm_buf`` is 46.5 by 28.4 um, with the kill line leaving on Metal3 and the mission rail on Metal3 and
TopMetal1. The sense diode is the second finger of the sense NMOS, with its gate tied under the device to
the middle strip. Its bench, ``benches/kill_line.sp``, drives 32 ``sel_drv`` cells along the row's lines
in sections of one driver each, and a run costs about 30 s of CPU, so each row runs at its weakest
corner.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt, schematic / extracted
     - slow_cold
     - fast_hot
   * - drive_overlap (at least 100 ps)
     - 275 / 286
     - 201 / 217
     - 286 / 296
   * - drive_dummy_skew (at most 150 ps)
     - 35 / 33
     - 68 / 59
     - 21 / 20
   * - test_levels (at most 5 %)
     - 0.17 / 0.17
     - 0.04 / 0.04
     - 0.80 / 0.80
   * - test_change (at most 2 ns)
     - 0.99 / 0.91
     - 1.44 / 1.32
     - 0.87 / 0.81
   * - kill_line_edge (at most 200 ps, run at slow_cold)
     - 135 / 126
     - 163 / 152
     - 119 / 112
   * - kill_line_rail (at most 10 % of dvdd, run at fast_hot)
     - under 0.001 / under 0.001
     - under 0.001 / under 0.001
     - 0.001 / 0.001
   * - kill_line_droop (at most 50 mV, run at fast_hot)
     - 29.7 / 29.7
     - 23.1 / 23.1
     - 35.0 / 35.0

Note that the extracted blocks are faster than their schematics. Magic writes ``pre_layout=0`` on every
extracted MOS, which drops the kit model's own allowance for layout capacitance, and the drawn wiring
adds less than that allowance. With the mission rail still at 22.4 ohm, the schematic with
``pre_layout=0`` and no wiring gave ``sel_drv`` 203 ps of overlap and 55 ps of skew at slow_cold, and the
extracted cell 178 and 61 ps, so the drawn wiring cost it 24 ps of overlap and 6 ps of skew. The extraction gives 15.4 fF of wiring on ``out``, 37.4 fF on ``out_b`` (most of it inside
``outb_n``) and 4.7 fF on ``in``.

Rail droop
----------
The first ``kill_line`` run read a droop of 114 mV at the far end of the mission rail at fast_hot, with
the rail as 872 um of 4 um Metal3, against 50 mV. A switching driver draws its charge from the rail,
first into the gate of ``outb_n`` as in_b falls and then into enable through ``gate_p``, and it flows
through the line's 22.4 ohm. With an ideal source in place of ``tm_buf``'s output the droop was still
103 mV, so no size inside ``tm_buf`` could mend it. Every ``sel_drv`` now carries an 8 um TopMetal1 strap
over its Metal3 mission band, joined to it by a via stack, so the row's rail is about 2.1 ohm. The droop
is 35.0 mV at fast_hot, 29.7 at tt and 23.1 at slow_cold, of which about 26 mV at fast_hot is
``mission_p`` and the local load (a run with 1 mohm sections). The strap adds 0.64 fF of coupling
between the kill line and the mission rail in each driver.

Block rows on broken copies
---------------------------
Each block row was run once on a copy of the tree outside the repository with its block broken in the
way that the row is there to catch. Nothing of these copies is committed.

.. list-table::
   :header-rows: 1

   * - block, break
     - result
   * - ``sel_drv``, ``release_p`` 8 um (dummy gate late)
     - ``drive_dummy_skew`` 261, 436 and 157 ps at tt, slow_cold and fast_hot, failed. ``drive_overlap``
       still met, as it watches the main gates only.
   * - ``test_driver``, gate of ``shift_n`` tied to vss (shifter stuck)
     - ``test_levels`` 100.0 to 100.4 % at every corner, and ``test_change`` gave no value, with every
       instance's output never settling in its band. Both rows failed.
   * - ``tm_buf``, ``mission_n`` removed (mission rail left up)
     - ``kill_line_rail`` 32.1 % of dvdd at fast_hot, failed. ``kill_line_edge`` and the droop met.
   * - ``cml_buf``, tail cut to a tenth (11 fingers in ``cells/cml_buf.sp``), run with ``--schematic``
     - ``buf_swing`` 55.2, 51.6 and 62.5 mVpp at tt, slow_cold and fast_hot, failed.
   * - ``cml_buf``, ``xload_p`` shorted by a Metal1 strap in ``layout/cml_buf.tcl``
     - LVS failed (out_p carries an rppd end, load_top unmatched), so ``make extract`` wrote no
       netlist and ``buf_swing`` gave no value at any corner, failed.
   * - ``bias``, the kick device's gate on vdda in the layout and the schematic
       (``tests/faults/dead_startup.patch``)
     - ``bias_start`` 100 % at slow_cold, where neither copy started within its window and the slow
       ramp's copy was still at 0.0001 uA at the end, failed. At tt and fast_hot the core started
       without the kick, at 0.078 and 0.22 % as on the clean block (``signoff sim signoff/bias.toml
       bias_start --corner tt,slow_cold,fast_hot -j 1`` on the patched copy after ``make extract
       BLOCKS=bias``, working tree of 7d00037).

Operating points with the drawn drivers
---------------------------------------
With the balanced start and the drawn drivers, the rotate deck's gmin factor of 4 lost the operating
point of slow_cold sample 8 (``signoff sim signoff/privane.toml rotate --corner slow_cold --samples
8``), with a singular matrix at nbias during gmin stepping, and the test-bus deck's default of 10 lost
slow_cold sample 1. Copies of each run's deck, cut to their operating point and run alone in ngspice,
found every operating point of the 27 rotate runs with a factor of 5 or 10 and lost one with 3, so the
rotate deck now uses 5. The same check of the 48 test-bus samples had been made on copies written before
``tm_buf`` was drawn, and on the final netlist 5 lost slow_cold sample 4 (CI on two cores). On copies of
that run's slow_cold decks every factor from 3 to 8 lost at least one sample, and none of them did once a
1 Tohm shunt was added on every node with a factor of 5, which the test-bus deck now uses. The shunt
adds 0.6 pA to the idle reading of the bus, held at 0.6 V, and nothing that a row reads.

Extraction against the schematic
--------------------------------
The extracted drivers cost no locked row anything that could be seen, and help the slowest corner.
The table compares plain runs of ``signoff/privane.toml`` with the three driver blocks as schematics with
their estimated wire loads (``signoff sim`` on a copy of the tree without their ``[[cell]]`` entries,
everything else as committed) and as drawn (the CI run on 499035a). The steps figures on the schematic
at slow_cold come from a run before ``tm_buf`` was drawn and the rail strapped.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic drivers
     - drawn drivers
   * - ``rotate`` tt: worst phase error (deg), smallest swing (mVpp), spread (dB), supply (mA)
     - 0.39, 404.3, 0.070, 6.16
     - 0.42, 404.1, 0.073, 5.99
   * - ``rotate`` slow_cold
     - stopped: window 23 not settled, its last two periods 0.69 deg apart
     - 0.15, 343.6, 0.083, 4.86, settled within 0.32 deg
   * - ``rotate`` fast_hot
     - 0.65, 514.3, 0.055, 8.33
     - 0.66, 514.4, 0.052, 8.11
   * - ``steps`` tt: edge errors, overlap (ps), direction gap (deg)
     - 0, 280, 0.19
     - 0, 294, 0.22
   * - ``steps`` slow_cold
     - 0, 155, 0.87
     - 0, 210, 0.37
   * - ``steps`` fast_hot
     - 0, 300, 0.29
     - 0, 313, 0.31
   * - ``testbus`` fast_hot: worst reading (%), plain run
     - 1.36
     - 1.36 (``signoff sim``)
   * - ``tailnoise`` tt, slow_cold, fast_hot (pA/rtHz)
     - 16.2, 13.4, 20.5
     - 16.2, 13.4, 20.5

The phase error at tt rises by 0.03 degrees, under 1 % of its limit, and the direction gap by 0.03
degrees at tt, where it is a goal of the project, not a locked row. On the schematic the nine-MOS driver,
with the kit's own allowance for layout capacitance, hands over late enough at slow_cold that a code
in ``rotate`` is not settled when it is read, so ``rotate`` at slow_cold stops there. Drawn, it hands
over earlier and every row holds.

CI on two cores
---------------
The first whole CI of the drawn drivers on a clean clone pinned to two cores (7c7b396, ``taskset -c 0,1
bash .ci/run``) was stopped after 77 minutes. Test-bus slow_cold sample 4 had lost its operating point
with the gmin factor of 5 that had been checked on a copy of the decks made before ``tm_buf`` was drawn,
and test-bus slow_cold sample 12 had stopped making progress 36 s into its run, with ngspice idle after
the operating point, waiting on the sequencer's Icarus co-simulation. Run alone, the same deck finished
in under a minute, with the old options and with the new ones, and an earlier batch of copies run eight
at a time stopped at the same sample twice. The stall came only with the machine loaded, never with the
deck run alone, and its cause inside the co-simulation is not traced.

By the time of the stall the run had finished every other bench but the model. The summed run times were
60.5 minutes for rotate (27 runs, 4.1 at most), 26.4 for testbus (46 of 48 runs), 12.7 for steps, 3.9
for startup, 1.8 for testmode, 1.4 for sequencing and 0.3 for tailnoise, and the block configurations took
3.1 CPU minutes (pi_core), 0.4 (sel_drv), 0.5 (test_driver) and 1.2 (tm_buf). The sequencer's flow ended
62 minutes after the start. The model bench and the faults, about 10 CPU minutes in the last CI of the
old design, remained, so the whole run would have ended near 70 minutes. That is an estimate, not a
measurement.

The test-bus deck now adds a 1 Tohm shunt on every node to the gmin factor of 5 (Operating points with
the drawn drivers), and copies of all 48 of its sample decks from that run, run eight at a time, each
in its own folder, all finished. The whole CI of 499035a on a clean clone, on all 8 cores, then passed
(exit 0, 208 tests passed, ``signoff/privane.toml`` SIGNOFF OPEN with only the direction-gap goal open,
and every block configuration SIGNOFF PASS) in 21.8 minutes and 129 CPU minutes (privane 122.8, pi_core
3.9, sel_drv 0.3, test_driver 0.4, tm_buf 0.9). No pinned run of that tree was made.

A second pinned run, of 0d0533d on a clean clone (``taskset -c 0,1 bash .ci/run``), started at the end
of the work and could not finish before it had to be ended. Forty minutes after its start it had
finished all 27 rotate runs and was in steps, startup and tailnoise, with the test bus not yet begun,
and the four block configurations had each ended SIGNOFF PASS (pi_core 3.2, sel_drv 0.6, test_driver
0.7 and tm_buf 1.5 CPU minutes). It gives no wall time for the whole run.

The third pinned run, of 6c8e115 on a clean clone with an empty ``HOME`` (``time taskset -c 0,1 bash
.ci/run``, the machine otherwise idle), passed: exit 0, 208 tests passed, ``signoff/privane.toml``
SIGNOFF OPEN with only the direction-gap goal open, and the four block configurations SIGNOFF PASS. It
took 55.1 minutes of wall time and 105.7 CPU minutes: privane 100.2 CPU minutes in 54.4 minutes, pi_core
3.1, sel_drv 0.4, test_driver 0.4 and tm_buf 0.9. The block configurations had all ended within the
first seven minutes, rotate's 27 runs 29 minutes after the start, and the test bus's 48 samples 48
minutes after it, with no stall. The summed run times were 54.7 minutes for rotate, 23.3 for testbus,
12.7 for steps, 4.2 for the three faults, 3.5 for the model and 2.4 for startup (design review, CPU
time). The sources of 6c8e115 differ from those of 499035a in documents only, and every figure and
verdict in the reports of the two runs is the same.

The test-bus decks of that run were then copied three times over into 144 folders, each with the kit's
ngspice start-up file, and run eight at a time on all 8 cores (34 minutes), beside a watch that would
have taken the back-trace of every thread of any ngspice whose CPU time stood still for a minute. All
144 runs ended with exit 0 and the watch never fired. Since the test-bus deck got its 1 Tohm shunt, the
stall has not come back in 288 test-bus runs: the 48 copies above, the 48 runs of the 8-core CI of
499035a, the 48 of the pinned CI of 6c8e115 and these 144. Every stall seen came before the shunt, but
nothing links the two, and the cause is still not traced, so the stall stays on the pending list as a
risk to CI (sim:cosim_stall).

The last pinned run, of d8a81ea (documents and the pending list changed since 6c8e115), was made the same
way in a temporary folder: exit 0, 208 tests passed, the same figures and verdicts but for the lock
check, and no stall in its 48 test-bus runs, 336 since the shunt. It took 64.3 minutes and 124.0 CPU
minutes: privane 118.1 CPU minutes in 63.6 minutes, pi_core 3.3, sel_drv 0.4, test_driver 0.5 and tm_buf
0.9. Its lock check was not applicable, since no locked limits sat beside that folder. Rotate's summed
run time rose from 54.7 to 64.7 minutes and testbus's from 23.3 to 28.8 between the two runs, while steps
stayed at 12.7 and 12.6, so the same run set varies by about a fifth on this machine, and a 2-core
machine like it lands inside the 110 minutes with about 45 minutes to spare (design review, CPU time).

Buffer drawn
------------
``cml_buf`` is drawn by ``layout/cml_buf.tcl`` from the kit cells listed in ``layout/cml_buf.devices``,
59.0 by 115.0 um. The sixteen npn13G2 instances stand in two rows of eight, each ordered p n n p p n n
p, and the upper row is mirrored so that both rows turn their collectors to a channel between them.
out_n and out_p run along that channel as 1.2 um Metal3 tracks 1.6 um apart and leave at the right
edge, the one that faces the sampler. Each output takes four collectors straight onto its track on
Metal3 and four under the other track on Metal2, so both see the same wiring. The bases leave the rows
the other way, to a pair of Metal3 tracks above the upper row and another below the lower one, which
meet at the left edge where in_p and in_n enter. The two load resistors stand side by side under the
level-shift resistor at the top, and each drops to its track on Metal4 between two devices. The test
and mission switches sit under the rows, and the tail under them in five rows of 22 fingers. tbus,
test, mission, nbias and vss leave at the bottom edge and vddbuf at the top.

The first drawing gave zero DRC errors and an LVS match, as the committed one does (``signoff run
signoff/cml_buf.toml`` on f993dd7), so no layout failure is recorded here. The merged netlist names the three MOS
after the schematic (``xtail``, ``xswitch_mission``, ``xswitch_test``), so the test-bus bench still
reads ``@n.xdut.xbuf.xtail.nsg13_hv_nmos[ids]``. Summed by net from ``build/extracted/cml_buf.spice``,
the extraction gives 14.0 fF on out_p and 14.4 fF on out_n (3.3 fF between them), 18.2 fF on in_p and
19.2 fF on in_n (7.5 fF between them), 30.8 fF on emitter, 175.7 fF on tail and 392.4 fF on nbias. The
schematic had carried 10 fF on each input and 20 fF on the emitter, tail and nbias. The 30 fF route to
the sampler, which the schematic had counted as the buffer's, is outside the IP and now stands in
``benches/sampler_load.inc``.

The block row ``buf_swing`` feeds the buffer alone from the core's output as a source behind 80 ohm
with 180 fF and the 20 fF of wire at each pin, and loads it with the sampler and its route. The source
swings 300 mVpp differential at 27 C and follows absolute temperature as the core's tails do, 263 mVpp
at slow_cold and 373 mVpp at fast_hot. A bench current of 100 uA at 27 C, scaled the same way, feeds a
copy of the bias master. A run costs a few seconds, so the row runs at all three corners, and the
whole configuration took 30 s of CPU (``time signoff run signoff/cml_buf.toml -j 1`` on f993dd7,
SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic / extracted
     - slow_cold
     - fast_hot
   * - ``buf_swing``, smallest swing at the sampler (mVpp)
     - 448.8 / 446.5
     - 420.1 / 416.7
     - 512.7 / 511.3
   * - swing at the buffer's input pins (mVpp)
     - 273.4 / 266.9
     - 237.1 / 231.4
     - 343.0 / 334.8
   * - output common mode (V)
     - 1.554 / 1.554
     - 1.478 / 1.478
     - 1.608 / 1.608
   * - buffer supply current (mA)
     - 2.16 / 2.16
     - 1.88 / 1.88
     - 2.71 / 2.71

The figures come from ``signoff sim signoff/cml_buf.toml buf_swing --corner tt,slow_cold,fast_hot`` with
and without ``--schematic``, on the sources of f993dd7. The extraction costs the row 3.4 mV at
slow_cold, its weakest corner, against the 15 mV that 5 % of its 300 mVpp limit allows. The input
pins swing less on the extracted buffer because of its drawn input wiring. At the pins the input's edge is 52 ps from 10 to 90 %
at tt, against 58 ps at the core's own output with the buffer as load (``signoff sim
signoff/pi_core.toml core --corner tt`` on 538fca7). Source edges of 50 and 55 ps in place of 40 ps
moved the schematic's swing at tt by under 1 mV (``--at edge=50p`` and ``55p``), and 60 periods in
place of 15 moved it at slow_cold by 0.01 mV (``--at periods=60``), so neither the edge nor the npn13G2's
self-heating bears on the figure.

The core's own row loads the core with the buffer's schematic, which has lost its input wiring. On
the core alone at tt (``signoff sim signoff/pi_core.toml core --corner tt``) the worst phase error went
from 0.514 to 0.504 deg and the native-to-midpoint split from -0.687 to -0.664 deg between 538fca7 and
cd71d0f. The whole-circuit rows, the swing row of ``signoff/privane.toml`` among them, have not been
run with the drawn buffer.

Bias drawn
----------
``bias`` is drawn by ``layout/bias.tcl`` from the cells of ``layout/bias.devices``, the kit's npn13G2
and its npn13G2 PCell at Nx=4. The block is 297.2 by 287.4 um. The PMOS row along the top holds the 25
mirror units in the order d c d c d c o d c o d c s c d o c d o c d c d c d (diode, core, output,
sense), mirror-symmetric about the sense unit, with a dummy unit at each end, the two output switches
at the left end and the kick at the right. Four Metal3 tracks over the row carry pgate, base, ref_out
and wake. The npn array under the row has the eight unit devices in its middle row, two rows of four
Nx=4 devices above and below, a dummy at each end of every row and a row of dummies at the top and the
bottom. Every dummy has its three terminals on vss. The twelve filter plates fill the bottom as one
block of 4 by 3, and the filter resistor is four straight segments beside the master. The ports sit on
the left edge.

The figures below come from ``signoff run signoff/bias.toml -j 1`` (SIGNOFF PASS, 75 s of CPU with a
fresh extraction) and ``signoff sim signoff/bias.toml bias_start --corner tt,slow_cold,fast_hot -j 1``
on the working tree.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - ``bias_start``, worse ramp (%, at most 1)
     - 0.078 (100 us)
     - 1.0e-6 (1 us)
     - 0.22 (100 us)
   * - reference at the end (uA)
     - 99.99
     - 79.92
     - 137.74

The 100 us ramp is the harder one. Its supply is still rising 2 us after it reaches 1.71 V, and the
reference follows the supply by about 1.5 %/V. At slow_cold the supply stops at 1.71 V, so nothing
moves after that moment. The extraction gives 683 fF of wiring, and the block simulates as 10 MOS (two
of them the shorted dummy units), 24 npn13G2 and 17 dummy npn13G2 of Nx=4, all at zero bias.

Filter plates too large to draw
-------------------------------
A trial cell with one 116 by 116 um ``cap_cmim``, taken through ``signoff run CONFIG --only
drc,lvs,pex``, failed DRC on MIM.g, which allows 5625 um2 for one MIM device. The schematic's four
110 um plates (12100 um2) could not be drawn at all. The schematic now has twelve 67 um plates. The
kit's model gives 72.85 pF for them at cap_bcs and 80.93 pF at cap_typ (an ngspice ``.ac`` run at
1 kHz on the twelve ``cap_cmim`` with the kit's corner library), and the extraction adds 0.16 pF of
wire on nbias. The filter therefore holds more than 70 pF at cap_bcs. The unit-tail noise at 1 MHz is
19.66 pA/rtHz at fast_hot with the drawn bias (``signoff sim signoff/privane.toml tailnoise --corner
fast_hot -j 1``), against 20.5 with the four schematic plates.

The same trial cell showed that the kit's npn13G2 PCell at Nx=4 (12.25 by 7.11 um) passes DRC and LVS,
so the sixteen Nx=4 devices are drawn as such and keep their schematic lines. The filter resistor is
four segments of 23.8 um in series, 24.88 kohm with their heads by the kit's model, as the single 96 um
segment was.

First bias drawing
------------------
The first drawing gave 21 M1.b errors and an LVS mismatch (``signoff run signoff/bias.toml --only
drc,lvs -j 1``). The n-well ties hung 0.11 um below the vdda rail and left Metal1 notches beside the
source strips. The collector stubs of the array started 1.40 um above each device's centre, which
reaches the collector bar of the Nx=4 cell (1.02 to 1.46 um) but not that of the Nx=1 cell (1.01 to
1.25 um), so the eight unit collectors were open. The ties now sit inside the rail and the stubs start
at 1.10 um. The next run gave zero DRC errors and an LVS match of 50 devices and 6 ports.

Device names in the extracted blocks
------------------------------------
Magic numbers the devices that it extracts, so once the bias and the buffer were drawn, ``startup``,
``sequencing`` and ``testbus`` lost their readings of the reference at the bias's mission switch and of
the buffer tail (``@n.xdut.xbias.xswitch_mission...``, ``@n.xdut.xbuf.xtail...``). A reading across the
223 ohm delta-Vbe resistor (emitter_8) was tried first. It sees the PTAT core alone and not the output
mirror, which gives about half of the 0.080 % that ``startup`` reads at tt with its 100 us ramp
(0.032 % against 0.080 %), so it would have hidden the output's own line sensitivity.
``layout/merge_fingers.py`` now takes the block's schematic as well, and names each merged MOS after
the schematic device whose drain and source pair, gate, bulk, model and length it matches, where
exactly one does. The benches read the same devices as before, and every MOS of the bias and the
buffer but one shorted dummy unit takes its schematic name (``make extract``).

Bias and buffer extracted against their schematics
--------------------------------------------------
With every analog block drawn, each locked row was compared between the extracted bias and buffer and
their schematics, which carry no wire. The extracted figures come from the pinned CI of d8528e9. The
schematic figures come from ``signoff sim`` of the same tree with the bias and buffer entries taken out
of a copy of ``signoff/privane.toml`` (``--samples 0``, plain runs). With the two schematics the
rotate and steps decks found no operating point under KLU (a node hint that KLU cannot place), so
those two ran with ngspice's default solver. No row moved by more than 1.3 % of its limit, inside the
5 % allowed.

.. list-table:: plain runs, schematic / extracted
   :header-rows: 1

   * - row (limit)
     - tt
     - slow_cold
     - fast_hot
   * - phase_error (4 deg)
     - 0.458 / 0.499
     - 0.197 / 0.247
     - 0.692 / 0.738
   * - swing (300 mVpp)
     - 444.3 / 443.4
     - 377.6 / 375.1
     - 565.3 / 565.3
   * - swing_spread (1 dB)
     - 0.068 / 0.065
     - 0.075 / 0.079
     - 0.044 / 0.045
   * - supply_current (12 mA)
     - 6.19 / 6.19
     -
     -
   * - tail_noise (60 pA/rtHz)
     - 15.63 / 15.60
     - 13.00 / 12.98
     - 19.61 / 19.56
   * - startup, 100 us ramp (1 %)
     - 0.081 / 0.080
     - 0.0000004 / 0.0000005
     - 0.237 / 0.237
   * - edges (0)
     - 0 / 0
     - 0 / 0
     - 0 / 0

The test-bus row has mismatch samples only. Its plain schematic runs read 0.91, 0.42 and 1.36 %, and
the extracted samples 0.90 to 0.95, 0.40 to 0.47 and 1.34 to 1.39 %. The direction gap of ``steps``
moved from 0.23, 0.41 and 0.32 degrees to 0.27, 0.38 and 0.32.


Bias faults in the layout
-------------------------
With the bias drawn, a patch to ``cells/bias.sp`` alone would no longer match the layout, so
``signoff extract`` refuses it. Both bias faults now make the same slip in the layout and the schematic
and are rebuilt by ``make extract BLOCKS=bias``. ``dead_startup`` takes the kick device's gate to the
vdda rail. It was caught by ``startup``, 100 % at slow_cold with both ramps
(``signoff run CONFIG --only faults -j 1`` on a configuration with only the start-up and tail-noise
rows, made to keep the faults check from running every bench clean).

``bias_filter_units`` draws the twelve plates 6.7 um on a side in place of 67 um. At first the block's
TopMetal1 and Metal5 joins kept their full size, and their 2.4 pF of overlap (extraction of the patched
copy) still filtered nbias, so the unit-tail noise reached only 59.0 pA/rtHz at fast_hot and the fault
was not caught. The plate pitch and the joins now follow the plate cell of the device list, so that the
whole block shrinks with it. Under the patch the noise is 54.5, 45.8 and 66.0 pA/rtHz at tt, slow_cold
and fast_hot, and ``tail_noise`` fails at fast_hot (the same faults check, against 15.7, 13.0 and 19.7
clean).

CI on two cores with every block extracted
------------------------------------------
The pinned CI of d8528e9 (``time taskset -c 0,1 bash .ci/run`` on a clean clone, empty ``HOME``) passed
in 111.1 minutes and 212.6 CPU minutes, 1.1 minutes over the 110 that a 2-core machine must land in. The
whole-circuit configuration went from 118.1 to 199.3 CPU minutes when the bias and buffer were extracted
and the buffer pair doubled. A copy of the plain rotate deck at tt, run by hand on one core, takes 258 s
of CPU against about 140 s a rotate run before (from the shares of the pinned CI of d8a81ea), and 256 s
without the bias's dummy npn13G2, so the dummies are not the cause. With the bias as its schematic the
copy takes 207 s, with the buffer as its schematic 221 s, and with both 212 s, so the two extractions
add about a fifth. The faults took 24 minutes of run time against about 5, because each rebuilds the
bias and reruns its rows clean. The dead start-up fault is now aimed at the bias's own row,
``bias_start`` in ``signoff/bias.toml``, where it is caught in 25 s with its rebuild (``signoff run
signoff/bias.toml``, SIGNOFF PASS with the fault caught), in place of the whole circuit's start-up
bench, where it took 22 minutes of run time. A whole CI of 7627469 on 8 cores passed in 37.7 minutes.
The pinned CI of d10e34e, with the same rotate, testbus and steps decks, passed in 50.4 minutes and 98.6
CPU minutes, the whole circuit taking 90.2 CPU minutes in 49.2 minutes, and gave the same figures. Its
rotate, testbus and steps runs took 63.7, 15.8 and 8.5 minutes of summed run time, read from each run
folder's file times, against 111, 44 and 23 on d8528e9, so the machine made most of the difference. At
50.4 minutes against the 110 the CI time is off the pending list; a machine as slow as that of the
d8528e9 run would bring it back near the limit.
