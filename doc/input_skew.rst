Input skew
==========

Each of the eight clock phases reaches Privane as a CML pair through 100 ohm and 30 fF of wire on each
side. A longer route on one phase loads both of its wires with more capacitance, which delays that phase
behind its source resistance and moves the codes that use it. This record gives that sensitivity and the
matching of the sixteen input routes that keeps it small.

How it was run
--------------

The rotate bench was run at tt without mismatch on commit bc484c1, with the extra wire on both inputs of
phase 0 set through ``--at`` and every other condition as in sign-off. ``make input-skew`` runs the
sweep, at most two runs at once, and writes this record from its run folders::

    signoff sim signoff/privane.toml rotate --corner tt --samples 0 -j 2 --at extra_phase=0 --at extra_wire=0,5f,10f,20f,40f --out build/input_skew

The interpolator core is its extracted layout and the other blocks are their schematics, as in sign-off.
The bench's ``extra_wire`` parameter is a capacitor on each input of phase ``extra_phase``, beside its
30 fF. At 0 F it leaves the bench exactly as sign-off runs it.
Phase 0's native codes are 0 and 16, where both tails sit on its branches, and its
midpoints take about half of its move. Every error is from the 11.25 degree grid with the common
offset removed, as the phase error row reads it, so a move of one phase's codes also shifts every
other code a little the other way.

The added delay is read back between phase 0's source and its pins in each run's ``rotate.dat``,
and shows that ``--at`` reached the deck.

Results
-------

===============  ============================  ==========  ===============  ============  =============  ==================  =====================
Extra wire (fF)  Added delay at the pins (ps)  Worst code  Its error (deg)  Code 0 (deg)  Code 16 (deg)  Native shift (deg)  Shift per fF (deg/fF)
===============  ============================  ==========  ===============  ============  =============  ==================  =====================
0                0.00                          0           +0.42            +0.42         +0.37          +0.00
5                0.33                          0           +1.04            +1.04         +0.99          +0.62               0.1240
10               0.66                          0           +1.66            +1.66         +1.60          +1.23               0.1235
20               1.31                          0           +2.86            +2.86         +2.80          +2.44               0.1217
40               2.55                          0           +5.19            +5.19         +5.11          +4.76               0.1189
===============  ============================  ==========  ===============  ============  =============  ==================  =====================

The last column divides the native shift by the extra wire, so it shows how far the response departs
from a straight line. A parabola fitted through each code's runs gives the slope at zero extra wire,
0.125 deg/fF at the native codes of phase 0. That is the sensitivity.

Matching rule
-------------

With matched routes the worst code is 0.42 deg, so the rule keeps every
code within 1.42 deg.
With the extra wire on phase 0 alone, the worst code reaches it at 8.1 fF, read between the runs.

A route can also be short, and any phase can be the one that is off. The slope of each code at zero,
turned to each of the eight phases, gives the worst arrangement of the sixteen wires within a given
spread, with every phase that moves a code up at one end of the spread and every other phase at the
other.
That keeps the worst code within 1.42 deg for a spread up to 8.0 fF.

So match the sixteen input routes within 8.0 fF of each other,
largest against smallest.

The two wires of each phase were loaded equally. A difference between the p and n wires of one phase
was not run. Only tt was run, and the slow_cold and fast_hot corners and the mismatch samples were not
run with extra wire.
