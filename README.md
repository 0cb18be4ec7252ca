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
 sel_b[15:0] ─►  (dvdd to vdda) ◄── kill, mission rail ◄── tm_buf ◄── tm ◄─┐
                                                                         seq ◄── test_en, tck, trst_n
                      test and mission switches ◄── test_driver ×4 ◄── tsel[3:0] ◄─┘
                      (reference, tails, buffer) ──► tbus
                                             │
 bias: PTAT core ─► master ─► RC filter ─► nbias ─► tails, buffer tail, keep-alives
```

Code c (0 to 31) puts tail A on branch floor(c/2) and tail B on branch ceil(c/2) mod 16. The loop's
logic raises the new select line at least 400 ps before it drops the old one.

## Results

Every figure comes from the `signoff run` of every configuration in `signoff/` that `.ci/run` made on
a clean clone of this tree at d8528e9 pinned to two cores (`taskset -c 0,1`), which leaves its tables in
`build/signoff/NAME/spec/`. Every analog block (`pi_core`, `sel_drv`, `test_driver`, `tm_buf`, `bias`,
`cml_buf`) is simulated as its extracted layout (capacitance only, fingers merged), and the wires between
blocks as the estimates in `cells/privane.sp`. The sequencer runs as its RTL in Icarus where it acts (`testbus`, `startup`,
`testmode`). The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.71 V, -10 C) and fast_hot (ff, 1.89
V, 100 C). Rows with mismatch give the worst of their fixed-seed samples. The datasheet,
`doc/datasheet.rst`, gives the same figures with the tester procedure.

| row | limit | tt | worst corner or sample | status |
|---|---|---|---|---|
| rotation_tt: codes stepping 5.6 to 16.9 degrees, 31 to 0 included | 32 codes | 32 | 32 at tt | met |
| rotation: the same at every corner | 32 codes | 32 | 32 at every corner and sample | met |
| phase_error: worst code, common offset removed, 8 mismatch samples | at most 4 deg | 0.50 (plain), 0.65 (samples) | 0.86 at fast_hot, sample 2 | met |
| swing: smallest differential swing at the sampler | at least 300 mVpp | 443 | 375 at slow_cold (365 in sample 4) | met |
| swing_spread: largest over smallest swing | at most 1 dB | 0.07 | 0.08 at slow_cold (0.10 in sample 2) | met |
| supply_current: every supply, rotating | at most 12 mA | 6.19 | (tt only) | met |
| tail_noise: unit tail at 1 MHz, .noise estimate | at most 60 pA/rtHz | 15.6 | 19.6 at fast_hot | met |
| startup: worst departure from 2 us after vdda reaches 1.71 V to 3 us later, 1 and 100 us ramps | at most 1 % | 0.08 | 0.24 at fast_hot, 100 us ramp | met |
| edges: missing or extra edges over 64 one-step changes | 0 | 0 | 0 at every corner | met |
| testbus: worst reading, 16 mismatch samples | at most 3 % | 0.95 | 1.39 at fast_hot, sample 13 | met |
| model_agreement: largest per-code difference, model against transistors | at most 1 deg | 0.14 | (tt only) | met |
| jitter: added rms jitter 1 to 100 MHz, model from .noise estimates (stretch) | at most 40 fs | 12.4 | (tt only) | met |
| sequencer_bench: failures of the Icarus bench and reset test | 0 | 0 | | met |
| sequencer_setup, sequencer_hold: worst slack at the slow and fast corners, 5 % derate | at least 0 ns | 4.66, 0.15 | | met |
| sequencer_route: detailed-routing violations | 0 | 0 | | met |
| core_phase_error: the core alone, buffer input pair and its wiring as load (`pi_core.toml`) | at most 4 deg | 0.52 | 0.64 at slow_cold | met |

Each drawn block has its own configuration, whose rows run on the block alone:

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| drive_overlap: new switch above 0.85 vdda before the old one falls below it (`sel_drv.toml`) | at least 100 ps | 286 | 217 | 296 | met |
| drive_dummy_skew: each dummy gate against its main gate at 0.5 vdda | at most 150 ps | 33 | 59 | 20 | met |
| test_levels: test lines from their rails in both states (`test_driver.toml`) | at most 5 % | 0.17 | 0.04 | 0.80 | met |
| test_change: input to the last test line within 5 % of its rail | at most 2 ns | 0.91 | 1.32 | 0.81 | met |
| kill_line_edge: kill edge at the row's far end, 10 to 90 % (`tm_buf.toml`) | at most 200 ps | | 152 | | met |
| kill_line_rail: mission rail at the far end in test mode | at most 10 % of dvdd | | | 0.001 | met |
| kill_line_droop: mission rail droop at the far end from an enable edge | at most 50 mV | | | 35 | met |
| bias_start: reference on the test bus from 2 us after vdda reaches 1.71 V, worse of the 1 and 100 us ramps, under 10 uA counting as 100 % (`bias.toml`) | at most 1 % | 0.078 | 0.000001 | 0.22 | met |
| buf_swing: buffer alone, swing at a sampler pair with the core's 5 GHz swing through 80 ohm and 180 fF (`cml_buf.toml`) | at least 300 mVpp | 447 | 417 | 511 | met |

The project adds goals of its own, each printed by a stretch row:

| goal | limit | tt | worst corner | status |
|---|---|---|---|---|
| direction_gap: a code reached from below against from above (`steps`) | at most 0.2 deg | 0.27 | 0.38 at slow_cold | open, on the pending list |
| duty_error, duty_error_mismatch: worst departure from 50 % duty cycle at the sampler, plain and 8 mismatch samples (`rotate`) | at most 1 % | 0.02, 2.30 | 0.09, 2.43 at slow_cold (sample 7) | plain met, mismatch open, on the pending list |
| swing_margin: smallest swing at slow_cold, worst of 8 mismatch samples (`rotate`) | at least 345 mVpp | | 365 (sample 4) | met |
| split_gap: model's native-to-midpoint split against the transistors' (`model`) | at most 0.25 deg | 0.04 | (tt only) | met |
| kill_edge: kill line at the farthest drivers, 10 to 90 % (`testmode`) | at most 200 ps | 123 | 145 at slow_cold | met |
| testmode_current: every supply over the 2 ns after a test_en edge (`testmode`) | at most 12 mA | 9.0 | (tt only) | met |
| testmode_recovery: test_en falling to the first edge back at its phase (`testmode`) | at most 3 ns | 2.06 | 2.06 at tt | met |
| backfeed: dvdd current while vdda is held at 0 V (`sequencing`) | at most 50 uA | 0.21 | 8.7 at fast_hot | met |
| sequencing_code, sequencing_reference: code 0 and the reference once both supplies are up | 0 lines, 1 % | 0, 0.0007 | 0, 0.0009 at slow_cold | met |

The duty cycle at the sampler matters because a half-rate CDR samples on both edges. Without mismatch
it is within 0.09 % of 50 % at every corner. With mismatch the worst sample reaches 2.3 to 2.4 %. Run
block by block, a constant part comes from the buffer pair's offset and a part that changes from code
to code from the offsets of the core's pairs, both from the npn13G2's 10 % spread per instance. Three
attempts with more pair instances did not bring it under 1 %, so the goal stands on the pending list
with the record in `doc/duty_cycle.rst`.

Other figures of the same run:

| figure | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| native-to-midpoint split (deg) | -0.80 | -0.33 | -1.15 | rotate |
| output CM below vddbuf (mV) | 246 | 212 | 312 | rotate |
| worst forward Vbc of the interpolator pairs, plain / worst sample (mV) | 224 / 235 | 166 / 175 | 308 / 319 | rotate |
| worst forward Vbc of the buffer pair, plain / worst sample (mV) | 202 / 211 | 170 / 179 | 259 / 271 | rotate |
| supply current, PI / buffer / bias and drivers / logic side (mA) | 2.07 / 2.17 / 1.21 / 0.74 | 1.64 / 1.72 / 1.06 / 0.60 | 2.87 / 3.00 / 1.55 / 0.97 | rotate |
| load current dip during a code change (%) | 7.4 | 8.8 | 5.6 | steps |
| new switch on before the old one is off, at 0.85 vdda (ps) | 294 | 210 | 313 | steps |
| mission-mode reference current over 16 samples (uA) | 97 to 102 | 77 to 81 | 134 to 140 | testbus |
| test_en rising to the kill line at the farthest drivers (ps) | 362 | 444 | | testmode |

Three budget lines of the plan are not met, although every row above holds: the interpolator pairs'
forward Vbc at fast_hot (308 mV, 319 mV in sample 7, against 300 mV), the swing target at slow_cold (375,
365 in sample 4, against 400 mVpp) and the tails' output conductance (5 and 7 %/V against 4 %/V). They
stand on the pending list with the direction gap and the duty cycle, and `doc/design_notes.rst` gives
their causes. The `nbias` filter now holds 72.9 pF at cap_bcs, over the plan's 70 pF.

The whole CI on a clean clone of d10e34e, pinned to two cores with an empty `HOME` (`time taskset -c 0,1
bash .ci/run`), passed in 50.4 minutes of wall time and 98.6 CPU minutes, inside the 110 minutes that a
2-core machine must land in and the plan's 180 CPU minutes. `signoff/privane.toml` took 90.2 CPU minutes
in 49.2 minutes, `pi_core` 3.9, `tm_buf` 1.1, `bias` 1.0, and `cml_buf`, `sel_drv` and `test_driver` 0.4
each, and the tests, layouts and extractions the rest. It gave the same worst figures as the tables
above, and the lock check passed. The pinned CI of d8528e9, in an earlier session and with the same
rotate, testbus and steps decks, took 111.1 minutes and 212.6 CPU minutes, those three benches taking
111, 44 and 23 minutes of summed run time against 63.7, 15.8 and 8.5 in the run of d10e34e, so a slower
2-core machine can bring CI near its limit (design notes, "CI on two cores with every block
extracted").

Each block's shortest bench was also run once at six crossings of the corners outside CI (`make
crossed`, `records/crossed.toml`) on the design before the drivers were drawn. Every row held there,
and only the direction-gap goal was missed, at four of the six (design notes, "Crossed corners").

## The drawn blocks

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

| ![sel_drv](doc/sel_drv_layout.png) | ![test_driver](doc/test_driver_layout.png) | ![tm_buf](doc/tm_buf_layout.png) |
|---|---|---|
| `sel_drv`, 26.8 by 44.0 um | `test_driver`, 13.4 by 29.5 um | `tm_buf`, 46.5 by 28.4 um |

The three driver blocks are drawn the same way. Thirty-two `sel_drv` cells fit under the core, two to
a slice with driver b mirrored, so that each gate line and dummy line runs straight up from its driver
on Metal4, and the cell keeps Metal4 free where `gta`, `gtb` and `tbus` cross the row. The kill line
and the mission rail are Metal3 bands that abut into the row's two 872 um lines, and the mission rail
has a TopMetal1 strap over its band in every driver. The four `test_driver` cells sit side by side under
slice 11, and `tm_buf` at the row's left end. Each block has its own configuration with DRC, LVS,
extraction and the rows that it exists for: the handover of two drivers with its dummy gates
(`signoff/sel_drv.toml`), the test line levels and change time (`signoff/test_driver.toml`), and the
kill edge, the mission rail in test mode and its droop at the row's far end (`signoff/tm_buf.toml`).

| ![bias](doc/bias_layout.png) | ![cml_buf](doc/cml_buf_layout.png) |
|---|---|
| `bias`, 297.2 by 287.4 um | `cml_buf`, 59.0 by 115.0 um |

The bias and the buffer complete the drawn analog blocks. The bias keeps its 25 PMOS mirror units in one
row, interdigitated and symmetric about the sense unit with a dummy at each end, its eight unit npn13G2
in the middle row of the delta-Vbe array with eight Nx=4 devices above, eight below and dummies round the
edge, and its `nbias` filter as one block of twelve MIM plates (the kit allows at most 5625 um2 a plate)
beside four straight resistor segments. The buffer stands its sixteen pair instances in two rows of
eight, p n n p p n n p, with their collectors facing a channel that takes `out_p` and `out_n` side by
side on Metal3 to the edge facing the sampler, and its two loads side by side under the level-shift
resistor. `signoff/bias.toml` holds the bias alone to its start-up row with both supply ramps, and
`signoff/cml_buf.toml` the buffer alone to its swing at a sampler pair.

## Commands

You need ngspice 45 with its Icarus co-simulation library (`ivlng`), Icarus Verilog 13, the IHP SG13G2
kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Magic, Netgen,
KLayout's Python module under `$PYTHON_EXE`, Python 3 with pip, and `signoff`, the project's sign-off
tool. `signoff` judges every row of the specification. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
in `signoff/pending`.

Run the whole circuit through all 32 codes at the typical corner, printing each code's phase, error,
swing and duty cycle:

    make demo

Run the measurement tests:

    make test

Both commands build what they need first. `make layout` draws every block that has a device list and a
Magic script under `layout/` (device cells from the kit's PCells by `layout/devices.py`, then the
block's script) into `build/layout/BLOCK.gds`, and `make extract` extracts each against its own
configuration and merges each MOS's fingers into `build/extracted/BLOCK.merged.spice`, the netlist that
every bench simulates, naming each merged device after the schematic device whose connections it
matches. `make help` lists the other targets: one bench at one corner (`make bench
BENCH=steps CORNER=slow_cold`), the sequencer's bench and flow (`make seq`, `make flow`), the model's
records (`make model-yield`, `make model-jitter`), the crossed corners (`make crossed`), the input-swing
sweep (`make input-swing`), the input-skew record (`make input-skew`), the direction record (`make
direction-record`), the datasheet plots (`make
datasheet-plots`), the pictures of the layouts (`make layout-plot`), and the whole sign-off of every
configuration (`make signoff`).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `privane` |
| `rtl/` | the test-bus sequencer in SystemVerilog |
| `flow/` | the stock OpenROAD flow script for the sequencer |
| `layout/` | the device script with each block's device list, one Magic script a block and their paint helpers, the finger merge and the layout pictures |
| `benches/` | ngspice decks, one bench a file, their shared stimuli and loads, and the sequencer's co-simulation wrapper |
| `meas/` | the measurements that turn bench results into figures |
| `model/` | the phase and noise model fed by the block runs of the `model` bench |
| `tests/` | tests of the measurements and the model, the sequencer's Icarus bench, test cases and the planted faults |
| `signoff/` | the sign-off configurations (the whole circuit and each drawn block), the locked limits and the pending list |
| `records/` | configurations of the records run outside CI (crossed corners, direction record) |
| `doc/` | the datasheet, the model's record, the input-swing, input-skew and direction records with their generators, the duty-cycle record, the design review table, the design notes and the plots |
