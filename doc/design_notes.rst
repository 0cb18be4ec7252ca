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
end of the settling instead of a flat stretch before the drift. At slow_cold it is 0.49 degrees, just
under the 0.5 degrees at which ``meas/rotate.py`` refuses a window, and the mismatch samples were not run.
