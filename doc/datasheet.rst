Privane datasheet
=================

Privane is a clock phase interpolator for the half-rate CDR of a 10 Gb/s receiver on IHP SG13G2. You
give it the eight phases of a 5 GHz clock, 22.5 degrees apart, and a code from 0 to 31 as two one-hot
select words, and it gives you the clock turned by the code times 11.25 degrees, as CML at the input
pair of your sampler. A DC test mode puts each bias branch in turn on an analog test bus, so your
tester can read every bias current.

Function
--------

Sixteen npn13G2 differential pairs share one rppd load: eight pairs on the eight phases and eight
cross-wired twins that give the inverted phases, so branch ``b`` gives ``b`` times 22.5 degrees. Two
unit tails of 1 mA each are steered to the branches by sg13_hv switches. Code ``c`` puts tail A on
branch ``floor(c/2)`` and tail B on branch ``ceil(c/2) mod 16``. Both tails on one branch give a native
phase, and one tail on each of two neighbouring branches gives the midpoint, so the load current is the
same at every code. A CML buffer with its own tail drives your sampler. The tails are PTAT, so every
current and every I*R drop in the IP scales by about 0.88 at -10 C and 1.24 at 100 C against 27 C.

.. code-block:: text

    ph_p/n[7:0] --> pi_core --------------------> cml_buf --> out_p/n --> your sampler
                    16 steered pairs, 2 tails
    sel_a[15:0] --> sel_drv x32 --> switch gates
    sel_b[15:0] -->   (dvdd to vdda) <-- kill, mission rail <-- tm_buf <-- tm <--+
                                                                               seq <-- test_en, tck, trst_n
                    test and mission switches <-- test_driver x4 <-- tsel[3:0] <-+
                    (reference, tails, buffer) --> tbus
    bias: PTAT core --> master --> RC filter --> nbias --> tails, buffer tail, keep-alives

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - ``ph_p[7:0]``, ``ph_n[7:0]``
     - in
     - CML, common mode vdd - 250 mV, 400 mVpp differential
     - phase ``k`` leads at ``k`` times 22.5 degrees
   * - ``sel_a[15:0]``, ``sel_b[15:0]``
     - in
     - dvdd CMOS
     - one-hot each, tail A's and tail B's branch
   * - ``out_p``, ``out_n``
     - out
     - CML
     - to the sampler's input pair
   * - ``test_en``
     - in
     - dvdd CMOS
     - high for the DC test mode, low in mission mode
   * - ``tck``
     - in
     - dvdd CMOS
     - tester clock, the sequence advances on each rising edge
   * - ``trst_n``
     - in
     - dvdd CMOS
     - asynchronous reset of the sequencer, active low
   * - ``tbus``
     - analog
     - forced at 0.60 V by the tester
     - test bus, one branch at a time
   * - ``vddpi``, ``vddbuf``, ``vdda``
     - supply
     - 1.71 to 1.89 V
     - interpolator load, buffer load, bias and drivers
   * - ``dvdd``
     - supply
     - 1.08 to 1.32 V
     - logic side of the drivers, the sequencer and ``tm_buf``
   * - ``vss``
     - ground
     - 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - vddpi, vddbuf, vdda
     - 1.71 to 1.89 V, all three at the same voltage
   * - dvdd
     - 1.08 to 1.32 V
   * - junction temperature
     - -10 to 100 C
   * - input phases
     - 5 GHz CML through about 100 ohm a side and about 30 fF of wire on each input, common mode
       vdd - 250 mV, 400 mVpp differential, 40 ps edges (10 to 90 % of a 40 ps linear edge). The sixteen
       input routes must match within 8 fF (see Input routing)
   * - select inputs
     - dvdd CMOS, through about 1 kohm with 50 ps edges
   * - load
     - the sampler's npn13G2 input pair with about 30 fF of wire on each output
   * - test bus
     - forced at 0.60 V by the tester in test mode. The benches hold it at 0.60 V in mission mode too,
       and an open bus in mission mode was not simulated

Every figure below comes from three corners: tt (1.80 V, 27 C, dvdd 1.20 V), slow_cold (ss, 1.71 V,
-10 C, resistors, capacitors and HBTs wcs, dvdd 1.08 V) and fast_hot (ff, 1.89 V, 100 C, bcs, dvdd
1.32 V), with fixed-seed mismatch samples where the row asks for them.

Characteristics
---------------

Every figure in this section comes from the ``signoff run`` of every configuration in ``signoff/`` that
``.ci/run`` made on a clean clone of d8528e9 pinned to two cores, unless it names another run. Every
analog block is simulated as its extracted layout, capacitance only, and the wires between blocks as
the estimates in ``cells/privane.sp``. The column "from" says which netlist gave each figure. Rows with mismatch give the worst of their
fixed-seed samples: 8 a corner for the rotate bench and 16 for the test bus.

.. list-table::
   :header-rows: 1

   * - characteristic
     - limit
     - tt
     - slow_cold
     - fast_hot
     - from
   * - codes that step 5.6 to 16.9 degrees past the previous one, 31 to 0 included
     - 32
     - 32
     - 32
     - 32
     - extracted core, plain and every sample
   * - phase error from the 11.25 degree grid, common offset removed, worst code (deg)
     - at most 4
     - 0.65
     - 0.50
     - 0.86
     - extracted blocks, worst of 8 samples
   * - the same without mismatch (deg)
     -
     - 0.50
     - 0.25
     - 0.74
     - extracted blocks
   * - native-to-midpoint split, mean error of midpoint less native codes (deg)
     -
     - -0.80
     - -0.33
     - -1.15
     - extracted blocks
   * - smallest differential swing at the sampler input (mVpp)
     - at least 300
     - 433
     - 365
     - 552
     - extracted blocks, worst of 8 samples
   * - swing spread over the 32 codes (dB)
     - at most 1
     - 0.08
     - 0.10
     - 0.05
     - extracted blocks, worst of 8 samples
   * - output common mode below vddbuf (mV)
     -
     - 246
     - 212
     - 312
     - extracted blocks
   * - duty-cycle error at the sampler input, worst code (%)
     -
     - 0.02
     - 0.09
     - 0.02
     - extracted blocks
   * - the same, worst of 8 mismatch samples (%)
     -
     - 2.30
     - 2.43
     - 2.37
     - extracted blocks
   * - missing or extra output edges over 64 one-step code changes
     - 0
     - 0
     - 0
     - 0
     - extracted blocks
   * - a code reached from below against from above, largest difference (deg)
     -
     - 0.27
     - 0.38
     - 0.32
     - extracted blocks
   * - unit-tail noise at 1 MHz, ``.noise`` estimate (pA/rtHz)
     - at most 60
     - 15.6
     - 13.0
     - 19.6
     - extracted blocks
   * - reference current 2 to 5 us after vdda reaches 1.71 V, against its final value, 1 and 100 us ramps (%)
     - at most 1
     - 0.08
     - under 0.01
     - 0.24
     - extracted blocks
   * - test-bus reading against its branch's own current (%)
     - at most 3
     - 0.95
     - 0.47
     - 1.39
     - extracted blocks, worst of 16 samples
   * - the core alone, worst phase error with the buffer's input pair and its wiring as load (deg)
     - at most 4
     - 0.52
     - 0.64
     - 0.33
     - extracted core (``pi_core.toml``)
   * - the bias alone, reference on the test bus from 2 us after vdda reaches 1.71 V, 1 and 100 us ramps (%)
     - at most 1
     - 0.08
     - under 0.01
     - 0.22
     - extracted bias (``bias.toml``)
   * - the buffer alone, swing at a sampler pair with the core's swing through 80 ohm and 180 fF (mVpp)
     - at least 300
     - 447
     - 417
     - 511
     - extracted buffer (``cml_buf.toml``)
   * - added rms jitter from 1 to 100 MHz (fs)
     - at most 40, stretch
     - 12.4
     -
     -
     - model, ``.noise`` estimates of the extracted blocks
   * - model against transistors, largest per-code difference of the phase error (deg)
     - at most 1
     - 0.14
     -
     -
     - model and extracted blocks

The forward base-collector voltage of every npn13G2 stays at or below 319 mV, which the
interpolator pairs reach at fast_hot during a code change. The buffer pair stays at or below 271 mV.
The output common mode is PTAT, so you
should bias your sampler for the drift in the table.

Select timing
-------------

Each code is set by one line of ``sel_a`` and one of ``sel_b``. A one-step change of the code, 31 to 0
included, moves exactly one tail by one branch, so only one of the two words changes. Raise the new line
at least 400 ps before you drop the old one, through about 1 kohm with edges of 50 ps or less. The new
switch is then on, at 0.85 vdda, at least 210 ps before the old one turns off (294, 210
and 313 ps at tt, slow_cold and fast_hot, ``steps``), and the output passes through an
intermediate phase with no missing or extra edge. During the change the load current dips by at most
8.8 % (7.4, 8.8 and 5.6 %).

A code takes effect only once the old switch is off. At slow_cold the old switch's gate falls in the
fourth clock period after the new line rises, 600 to 800 ps after it (the 400 ps of overlap and the
driver's fall), and until then the output keeps the old code's phase. Against its phase in the seventh
period, a code is still up to 7.0 degrees off in the fourth period, 1.5 in the fifth and 0.5 in the
sixth at slow_cold, and 4.6, 0.9 and 0.25 degrees at tt (codes 5 and 29, each reached from below and
from above, ``make direction-record`` at 56ce334, with the core and drivers extracted and the bias and
buffer as schematics, ``doc/direction_gap.rst``).

Hold each code for at least seven clock periods (1.4 ns). The phase-error, swing and duty figures of
this datasheet are read with each code held that long: the rotate bench reads each code in the last
two of the seven clock periods that follow its select change, and fails any code whose two periods
differ by more than 0.5 degrees. They differ by 0.33 degrees at most over every corner and sample
(slow_cold, sample 6). A code held for only six periods is read before it has settled at slow_cold,
and there it fails the 4 degree phase-error limit. The phase keeps moving by a few tenths of a degree
after the seventh period, with a sign that follows the direction of the change, so a code reached from
below and from above differ by up to 0.38 degrees at slow_cold (``steps``). Allow for it if your loop
filter is sensitive to it.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - condition
     - tt
     - slow_cold
     - fast_hot
   * - rotating, one code change every 1.4 ns, every supply (mA)
     - 6.19
     - 5.01
     - 8.38
   * - the same, vddpi / vddbuf / vdda / dvdd (mA)
     - 2.07 / 2.17 / 1.21 / 0.74
     - 1.64 / 1.72 / 1.06 / 0.60
     - 2.87 / 3.00 / 1.55 / 0.97
   * - fixed code, every supply (mA)
     - 4.86
     - 3.84
     -
   * - mean over the 2 ns after ``test_en`` rises / falls (mA)
     - 8.6 / 9.0
     - 7.3 / 7.2
     -

The specification limits the supply current to 12 mA at typical. The fixed-code figure is the mean over
the two clock periods before the ``testmode`` bench enters test mode, with code 3 held for 5 ns. The
sampler's own supply is not included. Entering test mode draws a short peak, mostly the charge of the
kill line from dvdd (about 5 pC): the largest mean over one clock period is 40 mA at tt.

Supply sequencing
-----------------

The supplies can come up in either order. If you ramp every supply together, the reference current is
within 1 % of its final value 2 us after vdda reaches 1.71 V for 1 and 100 us ramps (table above).

If dvdd comes up first, ``tm_buf`` sees vdda down and holds every select driver killed, so no current
flows from dvdd into vdda. The ``sequencing`` bench raises dvdd over 1 us with vdda, vddpi and vddbuf
held at 0 V, holds them there until 6 us, and then ramps them over 1 us with code 0 selected. The
table gives the largest current drawn from dvdd while the analog supplies are held down, and the same
with the vdda pin left open (100 Mohm and 5 pF, 300 Mohm at fast_hot), from ``signoff sim
signoff/privane.toml sequencing`` with and without ``--at vdda_open=1``. An open vdda pin floats to
about 0.3 V, below the point where the kill lets go. Once both supplies are up, every gate line holds code 0 and the reference is within 1 % of
its final value 2 us after vdda reaches 1.71 V.

.. list-table::
   :header-rows: 1

   * - dvdd current while the analog supplies are down (uA)
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - vdda held at 0 V
     - at most 50 (goal)
     - 0.21
     - 0.017
     - 8.7
   * - vdda open
     -
     - 0.20
     - 0.018
     - 8.7

If vdda comes up first, every select driver rests in its mission state with dvdd down, with the
steering switches off and the mission switches of the reference and the buffer on. Keep ``test_en``
low while the supplies come up. The sequencer's outputs are gated by ``test_en`` and its register is
cleared while ``test_en`` is low, so the IP starts in mission mode whatever state the register powers up
in, and mission mode needs no reset. The start-up bench runs with the register preset to ref and
``test_en`` low.

Input swing
-----------

At tt every row of the rotate bench holds with 75 mVpp a side (150 mVpp differential) on every phase
and 10 to 90 % edges up to 49 ps, and with 50 mVpp a side at 33 ps edges (``make input-swing``,
``doc/input_swing.rst``). The swing row is the first to fail below that. The sweep was run at tt without
mismatch only. At slow_cold the full 200 mVpp input gives 375 mVpp at the sampler against 443
at tt, so give at least 200 mVpp a side there, as the sign-off does.

Input routing
-------------

Each phase reaches Privane through its 100 ohm source and about 30 fF of wire on each input, so extra
wire on the two inputs of one phase delays that phase and turns the codes that use it. At tt its two
native codes move by 0.125 degrees per fF of extra wire, and the two midpoints on either side of each by
about half that. Because the common offset is removed, every other code moves about 0.018 degrees per
fF the other way. Match the sixteen input routes (``ph_p[7:0]`` and ``ph_n[7:0]``) within 8 fF of each
other, largest against smallest, and the worst code stays within 1 degree of the 0.42 degrees that it
has with matched routes.

The figures come from ``make input-skew`` on commit bc484c1, which runs the rotate bench at tt without
mismatch, with extra wire on both inputs of phase 0 (``doc/input_skew.rst``). The core is its extracted
layout and the other blocks are schematics. Only phase 0 was run. The rule turns each code's slope to
every other phase as well, so it also covers a route that is short, on any phase.

.. list-table::
   :header-rows: 1

   * - extra wire on both inputs of phase 0 (fF)
     - 0
     - 5
     - 10
     - 20
     - 40
   * - added delay at the phase's pins (ps)
     - 0
     - 0.33
     - 0.66
     - 1.31
     - 2.55
   * - phase error of the worst code, code 0 (deg)
     - 0.42
     - 1.04
     - 1.66
     - 2.86
     - 5.19

Only tt was run, without mismatch samples, and the two inputs of a phase were loaded equally. A
difference between the p and n wires of one phase was not run.

Test mode
---------

Raise ``test_en`` and the sequencer enters its idle state with ``tm`` high, which kills all 32 steering
switches through ``tm_buf``, so a tail on the bus has no other path. Each rising edge of ``tck`` then
puts one branch on ``tbus``: ref, tail_a, tail_b, buf, and back to idle. Lower ``test_en`` and the IP
returns to mission mode at once. The ``testmode`` bench enters and leaves test mode during a rotation:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
   * - ``test_en`` rising to the kill line at the farthest drivers, 10 % (ps)
     - 362
     - 444
   * - kill edge at the farthest drivers, slower of rise and fall, 10 to 90 % (ps)
     - 123
     - 145
   * - ``test_en`` falling to the first output edge within 1 degree of the code's phase before test mode (ns)
     - 2.06
     - 1.87

DC test procedure
-----------------

The test mode reads each bias branch's own current on ``tbus``, so no replica mismatch enters the
reading. The reference output is sourced into the bus and the tails and the buffer tail are sunk from
it. The currents are PTAT and move with process and mismatch, so the screen is a step that reads near
0, or a ratio between steps far off.

#. Power up with ``test_en`` low, apply the clock phases and any code, and force ``tbus`` at 0.60 V.
#. Raise ``test_en``. The IP is in idle with every branch off. Read ``tbus`` after at least 10 us.
#. Give a rising edge on ``tck`` and read after at least 50 us: the reference. The 50 us cover the
   recovery of the filtered ``nbias`` after this step.
#. Give a rising edge on ``tck`` and read after at least 50 us: tail A.
#. Give a rising edge on ``tck`` and read after at least 50 us: tail B.
#. Give a rising edge on ``tck`` and read after at least 50 us: the buffer tail.
#. Give a rising edge on ``tck`` (idle) and lower ``test_en``. The IP is back in mission mode.

.. list-table::
   :header-rows: 1

   * - step
     - current on tbus
     - tt
     - slow_cold
     - fast_hot
   * - idle
     - leakage, every branch off
     - under 0.01 nA
     - under 0.01 nA
     - under 3.2 nA
   * - ref
     - sourced
     - 97.0 to 101.8
     - 77.5 to 81.4
     - 133.8 to 140.1
   * - tail_a
     - sunk
     - 964 to 1010
     - 763 to 801
     - 1336 to 1398
   * - tail_b
     - sunk
     - 966 to 1012
     - 765 to 803
     - 1340 to 1400
   * - buf
     - sunk
     - 2103 to 2212
     - 1665 to 1754
     - 2914 to 3058

The ranges are in uA. They and the ratio bounds that follow are the spread seen over the 16 mismatch
samples of the test-bus bench at each corner, each corner with its own process, and not test limits: a
tester knows the die's temperature but not its process, and a good die can read outside them. For the
idle step the range is the largest leakage over the samples at that corner. For the other steps it is
the lowest and highest current that the branch carries in mission mode over the same samples, and every
reading lies within 1.39 % of its own branch's mission current. Over all 48 samples the ratio of tail A
to the reference lies between 9.74 and 10.04, tail B to tail A between 0.996 and 1.004, and the buffer
tail to the reference between 21.26 and 21.93. A step near 0, or a ratio far off, points at the branch:
every bias current comes from the reference, so a dead reference leaves every step near 0, while a
broken tail or buffer switch leaves only its own step near 0.

Plots
-----

.. image:: phase_error.png

.. image:: output_swing.png

.. image:: output_waveform.png

.. image:: startup_current.png

The four plots are drawn by ``make datasheet-plots`` (``doc/plots.py``) from the plain runs of the same
sign-off run, and the layout pictures by ``make layout-plot``.

Layout
------

.. image:: pi_core_layout.png

The steered core is drawn in Magic (874 by 127 um): sixteen branch slices in natural order,
the load at the centre and the two tails interdigitated in one array.

.. list-table::
   :header-rows: 1

   * - ``sel_drv``, 26.8 by 44.0 um
     - ``test_driver``, 13.4 by 29.5 um
     - ``tm_buf``, 46.5 by 28.4 um
   * - .. image:: sel_drv_layout.png
     - .. image:: test_driver_layout.png
     - .. image:: tm_buf_layout.png

The 32 select drivers sit in one row under the core, two to a slice, each gate and dummy line running
straight up on Metal4 to its switch. The kill line and the mission rail run the row's 872 um on Metal3,
the mission rail with TopMetal1 over it. The four test drivers sit side by side under slice 11 and
``tm_buf`` at the row's left end.

.. list-table::
   :header-rows: 1

   * - ``bias``, 297.2 by 287.4 um
     - ``cml_buf``, 59.0 by 115.0 um
   * - .. image:: bias_layout.png
     - .. image:: cml_buf_layout.png

In the bias the 25 PMOS mirror units stand in one row, interdigitated and symmetric about the sense
unit, with a dummy at each end. The eight unit npn13G2 fill the middle row of the delta-Vbe array, with
eight of the sixteen Nx=4 devices above them, eight below and dummies round the edge. The twelve MIM
plates of the ``nbias`` filter form one block beside the four straight segments of its resistor. In the buffer the
sixteen pair instances stand in two rows of eight, each ordered p n n p p n n p, with their collectors
facing a channel in which ``out_p`` and ``out_n`` run side by side on Metal3 to the edge that faces
your sampler. The two load resistors sit side by side under the level-shift resistor, and the tail
array below the switches.
