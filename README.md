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

Every figure is on the schematic, since no block is drawn yet, and comes from the `signoff run
signoff/privane.toml` that `.ci/run` makes on a clean clone of this tree. That run leaves its tables in
`build/signoff/privane/spec/`. The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.71 V, -10 C) and
fast_hot (ff, 1.89 V, 100 C). Rows with mismatch give the worst of their fixed-seed samples.

| row | limit | tt | worst corner or sample | status |
|---|---|---|---|---|
| rotation_tt: codes stepping 5.6 to 16.9 degrees, 31 to 0 included | 32 codes | 32 | 32 at tt | met |
| rotation: the same at every corner | 32 codes | 32 | 32 at every corner | met |
| phase_error: worst code, common offset removed, 8 mismatch samples | at most 4 deg | 0.40 (plain), 0.82 (samples) | 0.85 at slow_cold, sample 4 | met |
| swing: smallest differential swing at the sampler | at least 300 mVpp | 404 | 346 at slow_cold | met |
| swing_spread: largest over smallest swing | at most 1 dB | 0.09 | 0.15 at slow_cold | met |
| supply_current: every supply, rotating | at most 12 mA | 6.36 | (tt only) | met |
| tail_noise: unit tail at 1 MHz, .noise estimate | at most 60 pA/rtHz | 16.3 | 20.6 at fast_hot | met |
| startup: reference 2 us after vdda reaches 1.71 V, 1 and 100 us ramps | at most 1 % | 0.08 | 0.24 at fast_hot, 100 us ramp | met |
| edges: missing or extra edges over 64 one-step changes | 0 | 0 | 0 at every corner | met |
| testbus: worst reading, 16 mismatch samples | at most 3 % | 0.87 | 1.32 at fast_hot, sample 13 | met |
| model_agreement | at most 1 deg | | | pending, no model yet |
| jitter (stretch, gates nothing) | at most 40 fs | | | not measured, no model yet |
| sequencer_bench, sequencer_setup, sequencer_hold, sequencer_route | | | | pending, no sequencer yet |

Other figures of the same run:

| figure | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| native-to-midpoint split (deg) | -0.61 | -0.42 | -0.88 | rotate |
| output CM below vddbuf (mV) | 244 | 211 | 309 | rotate |
| worst forward Vbc, interpolator / buffer / sampler (mV) | 278 / 206 / 138 | 212 / 178 / 118 | 360 / 259 / 138 | rotate |
| supply current, PI / buffer / bias and drivers / logic side (mA) | 2.07 / 1.97 / 1.53 / 0.79 | 1.64 / 1.56 / 1.45 / 0.65 | 2.86 / 2.72 / 1.79 / 1.06 | rotate |
| load current dip during a code change (%) | 11.5 | 13.1 | 7.9 | steps |
| new switch on before the old one is off, at 0.85 vdda (ps) | 273 | 188 | 293 | steps |
| mission-mode reference current over 16 samples (uA) | 94 to 105 | 75 to 84 | 129 to 144 | testbus |

Four budget lines of the plan are not met, although every row above holds: the interpolator pairs'
forward Vbc at fast_hot (360 mV against 300 mV), the swing target at slow_cold (346 against 400 mVpp),
the tails' output conductance (5 and 7 %/V against 4 %/V) and the nbias filter capacitor at cap_bcs
(65 against 70 pF). They stand on the pending list, and `doc/design_notes.rst` gives their causes.

## The drawn core

![pi_core layout](doc/pi_core_layout.png)

The steered stage, its tails and its load are drawn (874 by 127 um). Sixteen identical branch slices sit
in one row in natural order, pair k in slice k and twin k+8 in slice k+8, so every phase net spans eight
slices. Each slice holds its eight npn13G2 instances (p n n p p n n p), its two steering switches with
their dummies, and its keep-alive. The load sits in a gap at the centre, where the TopMetal2 output
tracks cross once to give the twins their crossed collectors. The two tails are interdigitated in one
array with a dummy at each end, and reach every switch over equal straps and buses. The extraction is of
capacitance only. It gives about 57 fF on each emitter node, 179 fF on each output and 122 fF on each
phase net, and the bus resistance from the centre to the farthest slice is worked by hand beside the
script (1.5 ohm, under 2 % of the 80 ohm load). `signoff/pi_core.toml` holds the core alone to DRC, LVS
and one row of its own, the worst phase error over the 32 codes with the buffer's input pair as load.

## Commands

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the
project's sign-off tool. `signoff` judges every row of the specification. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
in `signoff/pending`.

Run the whole circuit through all 32 codes at the typical corner, printing each code's phase, error,
swing and duty cycle:

    make demo

Run the measurement tests:

    make test

Both commands build what they need first. The steered core (`pi_core`) is drawn by `make layout`
(device cells from the kit's PCells, then the Magic script `layout/pi_core.tcl`) into
`build/layout/pi_core.gds`, and `make extract` extracts it and merges each MOS's fingers into
`build/extracted/pi_core.merged.spice`, the netlist that every bench simulates. `make help` lists the
other targets: one bench at one corner (`make bench BENCH=steps CORNER=slow_cold`), the picture of the
layout (`make layout-plot`), and the whole sign-off of both configurations (`make signoff`), which took
«wall» minutes on 8 cores in the last CI run.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `privane` |
| `layout/` | the core's device cells, its Magic floorplan script, the finger merge and the layout picture |
| `benches/` | ngspice decks, one bench a file, and their shared stimuli and loads |
| `meas/` | the measurements that turn bench results into figures |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the design notes and the layout picture |
