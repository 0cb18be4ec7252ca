# Privane

Privane is a 5 GHz clock phase interpolator for the half-rate CDR of a 10 Gb/s optical receiver, on
IHP SG13G2. It rotates the recovered clock in 32 steps of 11.25 degrees. Eight CML input phases, 22.5
degrees apart, drive sixteen npn13G2 differential pairs (eight pairs and eight cross-wired twins) into
one shared rppd load. Two 1 mA unit tails are steered by sg13_hv switches: both tails on one pair give a
native phase, one tail on each of two neighbouring pairs gives the midpoint, so the load current is the
same at every code. A CML buffer drives the sampler's npn13G2 input pair, and a DC test mode steers each
bias branch in turn onto an analog test bus, where the tester reads its current.

The technique is the phase selector of "A 24-GHz SiGe Phased-Array Receiver: LO Phase-Shifting
Approach", section V-D (Phase Selector/Interpolator): differential pairs with switchable tail currents
share one load, and turning on two adjacent tails gives the vector sum of their phases. Here the load is
resistive, and the pairs and twins cover all sixteen phases in one stage.

```
 ph_p/n[7:0] ──► pi_core ──────────────► cml_buf ──► out_p/n ──► sampler input pair
 8 CML phases     16 steered pairs,          │
                  2 unit tails, 34 switches  │
 sel_a[15:0] ─►  sel_drv ×32 ──► switch gates
 sel_b[15:0] ─►  (dvdd to vdda, killed by tm)
                                             │
 bias: PTAT core ─► master ─► RC filter ─► nbias ─► tails, buffer tail, keep-alives
                                             │
 tm, tsel[3:0] ─► sel_drv ×4 ─► test and mission switches ─► tbus
```

Code c (0 to 31) puts tail A on branch floor(c/2) and tail B on branch ceil(c/2) mod 16. The loop's
logic raises the new select line at least 400 ps before it drops the old one.

## Results

Every figure is on the schematic (no block is drawn yet) and comes from one `signoff run
signoff/privane.toml`, whose tables are left in `build/signoff/privane/spec/`. Rows with mismatch give
the worst of their fixed-seed samples over the three corners.

RESULTS_TABLE

## Commands

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the
project's sign-off tool. `signoff` judges every row of the specification. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
in `signoff/pending`.

Run the whole circuit through all 32 codes at the typical corner, printing each code's phase, error and
swing:

    make demo

Run the measurement tests:

    make test

`make help` lists the other targets: one bench at one corner (`make bench BENCH=steps
CORNER=slow_cold`), and the whole sign-off (`make signoff`), which takes about 20 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `privane` |
| `benches/` | ngspice decks, one bench a file, and their shared stimuli and loads |
| `meas/` | the measurements that turn bench results into figures |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
