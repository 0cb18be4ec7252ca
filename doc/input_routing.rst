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
