Phase and noise model
=====================

The model predicts each code's phase error and the added jitter from a few block runs, so that long
records (mismatch yield, jitter spectra) need no whole-circuit simulation. It lives in ``model/`` and
reads like its equations:

* each branch ``b`` gives a phasor ``A_b exp(j phi_b)`` at the core output with both tails on it;
* one tail on a branch gives half of that phasor times a split factor ``s``, a complex number that
  carries what a halved current does to the edges;
* code ``c`` puts tail A on branch ``floor(c/2)`` and tail B on ``ceil(c/2) mod 16``, so a native code
  is ``A_b exp(j phi_b)`` and a midpoint is ``s (P_a + P_b) / 2``;
* the buffer adds a delay that moves linearly with input amplitude and compresses the amplitude;
* the error is the output phase against the 11.25 degree grid, with the common offset removed;
* mismatch turns each branch by a sensitivity times the extra area of its p-side instances less that
  of its n-side instances;
* noise becomes jitter through the phase moved by a tail current step (each tail's own noise, and the
  reference's noise common to all tails) and through the output slope at the crossing (the load).

Parameters
----------

The model bench (``model`` in ``signoff/privane.toml``, ``python3 -m meas.model``) simulates its
blocks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at the corner it is given, so the core is
the extracted one. It writes ``parameters.csv`` and ``noise.csv`` in its run folder, and the model
reads only those two tables.

.. list-table::
   :header-rows: 1

   * - block run
     - deck
     - gives
   * - the core with the bias block, the buffer and the sampler pair, gates through 1 kohm with
       400 ps of overlap, codes 0 to 31 and back to 0, then 50 uA steps on each tail node
     - ``benches/model_branches.sp``
     - each branch's phasor (native codes), the split factor (code 1), the buffer's delay and gain
       against amplitude (all codes), the phase moved per uA on tail A, tail B and all tails at a native
       and a midpoint code, the slope at the output crossing
   * - the same at code 0, run twice, with a tenth of an instance's area added beside the p side of
       branch 0 in the second run
     - ``benches/model_mismatch.sp``
     - the phase moved per unit of one instance's area
   * - tail A on the test bus, ``.noise`` from 1 to 100 MHz
     - ``benches/model_tail_noise.sp``
     - the unit tail's own current noise and the reference's share, by device
   * - both tails on branch 0, phases held at the instant the output crosses, ``.noise`` of the output
     - ``benches/model_load_noise.sp``
     - the output voltage noise of the core and buffer at the crossing

Each tail step sits between two plain windows of its code, whose mean is its baseline, because the
phase still drifts by up to 0.4 degrees in the first window after a code change. The kit draws the
npn13G2 mismatch as 10 % of each instance's area, so the mismatch run adds exactly that to one
instance. A base offset was tried first and dropped, because a pair's offset moves its rising and
falling edges apart (the duty cycle) and hardly the phase that the rotate bench reads.

The bench then runs the whole circuit through the 32 codes, from ``benches/rotate.sp`` itself with its
includes written in, and measures it with ``meas/rotate.py``. A cell that the top level instantiates
must be listed in the bench's ``cell`` key, and the bench stops and names it if it is not.

Results
-------

All figures below come from ``signoff sim signoff/privane.toml model --corner CORNER --samples 0 -j 1``
with the extracted core, without mismatch samples. CI runs the bench at tt only. ``make model-yield``
and ``make model-jitter``, run on the final design of this tree, gave the same figures to the digits
shown here, the same yield table and the same jitter picture.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - ``error_gap_deg``, largest per-code difference, model against transistors
     - 0.24
     - 0.32
     - 0.10
   * - ``split_gap_deg``, difference of the native-to-midpoint split
     - 0.21
     - 0.37
     - 0.03
   * - model's worst error (deg)
     - 0.50
     - 0.37
     - 0.56
   * - transistors' worst error (deg)
     - 0.32
     - 0.11
     - 0.52
   * - model's split / transistors' split (deg)
     - -0.71 / -0.50
     - -0.43 / -0.05
     - -0.86 / -0.90
   * - ``jitter_fs``, added rms jitter from 1 to 100 MHz, worse of native and midpoint
     - 10.7
     - 13.1
     - 8.6
   * - jitter from the tails / the reference / the load (fs)
     - 0.07 / 0.01 / 10.7
     - 0.10 / 0.02 / 13.1
     - 0.05 / 0.001 / 8.6
   * - unit tail's own noise / reference's share at 1 MHz (pA/rtHz)
     - 12.5 / 10.4
     - 10.9 / 7.8
     - 14.9 / 14.1
   * - load noise at the output crossing, 1 MHz (nV/rtHz)
     - 9.9
     - 9.4
     - 10.8
   * - CPU time of the whole bench (s)
     - 341
     - 434
     - 361

The agreement row (at most 1 degree at tt) holds at every corner. The split goal (0.25 degrees) holds
at tt and fast_hot but not at slow_cold, which no row asks for. The model's split comes from the core
block run, whose gates are driven by sources through 1 kohm, and it is larger than the whole circuit's
at tt and slow_cold, where the select drivers' own edges shape the midpoint codes.

The jitter figures are ``.noise`` estimates at held operating points of a clocked circuit. They leave
out the folding of wideband noise by the switching, and they leave out the phase sources' 100 ohm
resistors and the sampler (10.1 nV/rtHz at the output at tt, more than the core and buffer give). The
reference's noise barely moves the phase, because it is common to both tails and the buffer tail, and
a common change of the tail currents moves the output's amplitude, not its crossing.

Jitter spectrum
---------------

.. image:: model_jitter.png

``make model-jitter`` runs the bench at tt and draws this picture with ``model/spectrum.py``. The
figure above comes from the tt run of the table.

Mismatch yield
--------------

``make model-yield`` runs the bench at the three corners and draws 100,000 sets of instance areas with
seed 1 (``python3 -m model.mismatch ... --draws 100000 --seed 1``), 4 instances a side as drawn. The
table comes from the parameter tables of the three runs above.

.. list-table::
   :header-rows: 1

   * - corner
     - sensitivity (deg per unit area)
     - no mismatch (deg)
     - mean worst code (deg)
     - 99.9 % (deg)
     - largest of 100,000 (deg)
     - median worst of 8 draws (deg)
     - yield at 4 deg
   * - tt
     - 0.255
     - 0.50
     - 0.53
     - 0.68
     - 0.77
     - 0.59
     - 100 %
   * - slow_cold
     - 0.286
     - 0.37
     - 0.41
     - 0.59
     - 0.70
     - 0.48
     - 100 %
   * - fast_hot
     - 0.237
     - 0.56
     - 0.60
     - 0.73
     - 0.82
     - 0.65
     - 100 %

The rotate bench's 8 mismatch samples in the last CI run read 0.70 degrees worst at tt against 0.32
without mismatch, and 0.82 at fast_hot (README). Mismatch adds about 0.4 degrees there but only about
0.1 degrees in the model, so the model holds only part of the spread. It draws the pair instances'
area and nothing else. The MOS tails, switches and keep-alives and the load resistors also vary in the
rotate samples, and the model has none of them. The yield of 100 % must therefore be read as the yield
against the pair mismatch alone.

Planted fault
-------------

``tests/faults/bias_filter_units.patch`` draws the twelve ``nbias`` filter plates 6.7 um on a side in
place of 67 um, in the layout and the schematic alike, so the 81 pF filter capacitor all but vanishes.
It is aimed at the ``tail_noise`` row. In the faults check on the drawn bias (``signoff run CONFIG
--only faults -j 1`` on a configuration with the tail-noise row alone, working tree), the unit tail's
noise rises from 15.7 to 54.5 pA/rtHz at tt, from 13.0 to 45.8 at slow_cold and from 19.7 to 66.0 at
fast_hot. The row fails at fast_hot only, because the gate capacitance of the tails and the buffer tail
still filters ``nbias`` a little, so the fault is caught at one corner of three. The model figures below
were made with the earlier form of the fault, which sized the four schematic plates in nm, and have not
been repeated.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - as drawn
     - under the patch
   * - reference's share of the tail noise at 1 MHz (pA/rtHz)
     - 10.4
     - 58.3
   * - ``jitter_reference_fs``
     - 0.013
     - 0.076
   * - ``jitter_fs``
     - 10.74
     - 10.82

The model figures under the patch come from the model bench run by hand on the patched copy
(``signoff sim signoff/privane.toml model --corner tt --samples 0 -j 1``). The reference's jitter
rises about six times, but ``jitter_fs`` moves by only 0.08 fs, because the reference's noise is common
to every tail and the load's noise sets the total.
