Duty-cycle record
=================

A half-rate CDR samples on both edges of the clock, so the duty cycle at the sampler input sets how
evenly its two samplers divide the bit period. rotate prints ``duty_error_pct``, the worst departure
from 50 % over the 32 codes. Without mismatch it is 0.03 % at tt, because every clocked bench starts
from a balanced operating point. With mismatch it reached 1.77, 1.91 and 1.81 % at tt, slow_cold and
fast_hot in the pinned CI of 6c8e115, against the 1 % that the goal asks for. This record finds where
that error comes from and keeps the three attempts made to bring it under 1 %.

Where the error comes from
--------------------------

Sample 4 of rotate at tt (1.77 %) was run again with mismatch left on in one block at a time. A copy of
the kit's mismatch model files, kept outside the project, multiplies each random spread by the
instance's ``mm_ok`` but still draws it, so an instance with ``mm_ok=0`` keeps its nominal value while
every other instance keeps the draw that it has in the whole run. With every block on, the copy gives
1.7669 %, the same as the sample itself. The table gives the duty error over the 32 codes (duty cycle
less 50 %).

.. list-table:: tt, sample 4, design of 8e9e3bf, mismatch on only where listed
   :header-rows: 1

   * - mismatch on
     - mean over codes (%)
     - standard deviation over codes (%)
     - range (%)
   * - every block
     - -0.71
     - 0.50
     - -1.77 to 0.35
   * - ``pi_core`` and ``cml_buf``
     - -0.72
     - 0.49
     - -1.78 to 0.33
   * - ``cml_buf``
     - -1.16
     - 0.03
     - -1.21 to -1.11
   * - ``cml_buf``, npn13G2 pair only
     - -1.19
     - 0.03
     - -1.22 to -1.14
   * - ``cml_buf``, resistors only
     - 0.03
     - 0.00
     - 0.03
   * - ``pi_core``
     - 0.43
     - 0.50
     - -0.60 to 1.53
   * - ``pi_core``, npn13G2 pairs only
     - 0.28
     - 0.50
     - -0.75 to 1.38
   * - ``pi_core``, load resistors only
     - 0.15
     - 0.02
     - 0.11 to 0.17
   * - ``pi_core``, MOS only
     - 0.04
     - 0.00
     - 0.04
   * - ``bias``, the drivers (``sel_drv``, ``test_driver``, ``tm_buf``) or the sampler, each alone
     - 0.03 to 0.04
     - 0.00
     - 0.03 to 0.04

The two parts add up. The constant part is the offset of the buffer's input pair, read against the
slope of the core's output at its crossing (5.1 V/ns differential at tt, so 0.2 % a millivolt). The
part that changes from code to code is the offset of the core's pairs. Each branch has its own duty
error, and a midpoint code takes the mean of its two branches' (code 1 is 0.34 %, halfway between
code 0's 1.31 % and code 2's -0.66 % in the core-only run). The core's load resistors add a small
constant. The MOS devices, the bias, the drivers and the sampler add nothing that can be seen. Every
offset comes from the npn13G2's 10 % spread of saturation current per instance, so it falls as the
square root of the instances a side.

Attempts
--------

Each attempt ran ``signoff sim signoff/privane.toml rotate --corner tt --samples 8 -j 6`` with the
core extracted and the other blocks as schematics. Attempts 2 and 3 doubled the core's pair instances
in a scratch copy of ``cells/pi_core.sp`` and of its extracted netlist, with no layout behind them, so
the new instances carry no wire.

.. list-table:: tt, duty error of each mismatch sample (%)
   :header-rows: 1

   * - design
     - samples 1 to 8
     - worst
     - standard deviation over codes, rms of the samples
     - phase error, worst sample (deg)
   * - 8e9e3bf, 4 instances a side in core and buffer (samples 1 to 4 only)
     - 1.03, 1.43, 1.00, 1.77
     - 1.77
     - 0.47
     - 0.66
   * - 1: buffer 8 a side, 2.2 mA tail (commit 88fa512)
     - 1.39, 1.97, 1.04, 1.14, 2.10, 1.88, 0.95, 0.96
     - 2.10
     - 0.48
     - 0.72
   * - 2: as 1, core pairs 8 a side
     - 1.30, 0.87, 1.09, 1.09, 1.09, 1.50, 1.14, 1.26
     - 1.50
     - 0.37
     - 0.79
   * - 3: as 2, buffer 16 a side
     - 0.78, 0.91, 1.15, 1.27, 1.42, 1.31, 1.43, 1.64
     - 1.64
     - 0.40
     - 0.86

A new buffer draws new samples for itself, so attempt 1 changed the buffer's offset in each sample and
not its spread. Its worst sample (2.10 %) is no better than before. Doubling the core's pairs took the
code-to-code spread from 0.48 to 0.37 %, as the square root predicts, but the worst sample still
stands at 1.5 %. Doubling the buffer again moved the samples' means around without narrowing them in
eight samples. None of the three reaches 1 % at tt, so the other corners were not run.

Under 1 % in every one of the 24 samples at the three corners would need a code-to-code spread near
0.25 % and a constant part near 0.15 %, about 16 instances a side in the core's 32 pair halves and 32
in the buffer. The core's input capacitance would then be four times what it is, against the 0.5
degree of the phase-error budget that input loading has, and the core would be drawn again. The design
keeps attempt 1, whose 2.2 mA tail gives the swing margin, and the goal stays on the pending list with
this record.
