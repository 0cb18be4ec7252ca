Design review
=============

The plan was reviewed before any design work by reviewers with no part in it, working from the
requirements and the plan alone. Each case below was worked through by hand and then fixed in the plan
or in the benches. Cases R1 to R11 come from the first review, S1 and S2 from a second reading of the
plan and the specification, T1 to T7 from a review of the core's floorplan, the model, the sequencer
and the first cut's recorded figures, and U1 to U4 from a review of the test-mode drive as built
(``tm_buf`` with its mission rail, the leaner select and test drivers, and the sequencer in the loop),
which worked by reading, hand calculation and a few runs of its own. V1 to V6 come from a review of
the landed design as a whole (a fresh-clone CI run, its waveforms read period by period, and extra runs
of its own), and W1 to W5 from a review of the plan for drawing the other blocks, the macro and
power-down. Unless a row names another run, the figures of R1 to U4 are those of the CI run on af30c9d,
with the steered core as its extracted layout and the other blocks as schematics, and the figures of V1
to W5 are those of the CI run on 499035a (every configuration in ``signoff/``), with the core and the
three driver blocks as their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the figure it gave
   * - R1
     - The kit draws 10 % of IS per npn13G2 instance whatever its Nx, so with one instance per device the
       worst code of 8 mismatch samples is about 2 degrees off.
     - serious
     - Every matched npn13G2 is four or more separate instances (pair devices, delta-Vbe core).
     - ``rotate``, row phase_error, 8 samples a corner: worst 0.65 deg at tt, 0.50 at slow_cold, 0.79 at
       fast_hot (sample 2).
   * - R2
     - Load resistors that put the output CM at vdd - 250 mV drive the buffer's Vbc to 0.5 to 0.6 V.
     - serious
     - A shared level-shift resistor over each pair of load resistors, in the interpolator and the
       buffer.
     - ``rotate`` prints ``vbc_max_mv``: 237 mV at tt, 172 at slow_cold, 325 at fast_hot (336 in sample
       4), where the interpolator pairs peak during a code change. The interpolator's peak at fast_hot is
       open (pending list, design notes).
   * - R3
     - The CPU table of the plan did not add up and left out the planted faults.
     - serious
     - Faults on short rows without samples. Each bench's CPU is recorded below.
     - Whole CI: see the CPU table below.
   * - R4
     - No budget line for the split between native and midpoint codes, about 1.1 degrees.
     - serious
     - A 1.0 degree line. Half-size dummy switches on the complementary gates also even out the
       emitter nodes.
     - ``rotate`` prints ``split_deg``: -0.50 deg at tt, -0.05 at slow_cold, -0.90 at fast_hot.
   * - R5
     - A newly selected idle emitter node dumps its charge into the tail, and the load current drops to
       a quarter for about 100 ps.
     - serious
     - A keep-alive of about 5 uA on every emitter node, and half-size dummy switches.
     - ``steps`` from long-idle nodes: ``edge_errors`` 0 at every corner, ``load_dip_pct`` 7.5 % at tt,
       9.1 % at slow_cold, 5.9 % at fast_hot.
   * - R6
     - An NMOS mission switch on the reference output is off at the master's Vgs, so every tail starves.
     - serious
     - PMOS mission and test switches on the reference output, driven true and inverted.
     - ``rotate`` rotates at every corner. ``testbus`` reads a mission reference of 96 to 104 uA at tt
       over 16 samples.
   * - R7
     - The nbias filter at the plan's first bounds leaves 27 to 37 pA of resistor noise.
     - minor
     - 25 kohm and 72 pF (four cap_cmim plates).
     - ``tailnoise``: 16.2 pA/rtHz at tt, 13.4 at slow_cold, 20.5 at fast_hot.
   * - R8
     - The reference output moves 0.5 V and the tails 0.35 V between modes, which costs up to 2.8 % of
       the 3 % row.
     - minor
     - Wide test switches hold each tail's Vds near its mission value. The reference switches cascode
       its output.
     - ``testbus``, 16 samples a corner: worst 0.96 % at tt, 0.47 % at slow_cold, 1.39 % at fast_hot.
   * - R9
     - A steering switch conducts only above about 0.85 vdda, so 100 ps of overlap at the pins can
       leave a gap.
     - minor
     - 400 ps of overlap at the pins, and drivers whose new output is up before the old one falls.
     - ``steps`` prints ``overlap_ps``: 249 ps at tt, 172 at slow_cold, 266 at fast_hot.
   * - R10
     - The output CM is PTAT, so it is not 250 mV below the supply at the temperature extremes.
     - minor
     - The CM is given over temperature, and the benches load the output at its drifted level.
     - ``rotate`` prints ``cm_below_vdd_mv``: 244 mV at tt, 211 at slow_cold, 309 at fast_hot.
   * - R11
     - A sequencer register that powers up at "ref" steers the reference onto the floating bus.
     - minor
     - The sequencer's outputs are gated by test_en, and test_en low also clears its register (U1).
     - ``startup`` runs with the register preset to ref and test_en low: 0.08 % at tt, under 0.01 % at
       slow_cold, 0.24 % at fast_hot (100 us ramp). ``seq_bench`` checks the gating from an unknown
       register.
   * - S1
     - With 0.6 ns per code and 400 ps of overlap, the rotate bench measures the split state between
       two codes, so a native error of +5 and a midpoint error of -5 degrees average away.
     - serious
     - Each code is held for 1.4 ns, three periods after the old switch is off at slow_cold. The bench
       measures the last two periods and fails the run if they differ by more than 0.5 degrees.
     - ``rotate`` prints ``settle_deg``: 0.10 deg at tt, 0.17 at slow_cold (sample 3), 0.08 at fast_hot
       (sample 8), worst over the plain runs and samples. The first driver failed this check at tt with
       2.3 degrees (design notes).
   * - S2
     - A reference that never starts passes the start-up row, because the bench compares the current
       with its own final value.
     - serious
     - The final value came from an operating point in the conducting state. The sequencer's
       co-simulation serves one analysis only, so it now comes from the end of a record that runs 20 us
       past 1.71 V, and a reference under 10 uA there, or still moving by more than 0.01 % over its last
       10 us, counts as 100 % off.
     - ``startup``, worst departure from 2 to 5 us after vdda reaches 1.71 V: 0.24 % at fast_hot, 100 us
       ramp. The planted fault ``dead_startup`` (kick device gated off) failed the row, 100 % off, in the
       faults check of the pinned CI of d8528e9, and is now aimed at the bias's own row ``bias_start``,
       which it fails at slow_cold (``signoff run signoff/bias.toml``).
   * - T1
     - Pair k and twin k+8 placed mirror-symmetric about the centre put phase 0's net over one slice and
       phase 7's over fifteen, about 2.4 degrees at codes 14 and 16 from wire alone.
     - serious
     - Branches in natural order, pair k in slice k and twin k+8 in slice k+8, so every phase net spans
       eight slices. A vss shield runs between the phase tracks and a vss line fills each track outside
       its span.
     - ``make extract``: the sixteen phase nets carry 122.0 to 122.6 fF. ``core`` (row
       core_phase_error, extracted core alone): 0.47 deg at tt, 0.60 at slow_cold, 0.29 at fast_hot.
       ``rotate`` on the extracted core: row phase_error 0.65 deg worst at tt, 0.50 at slow_cold, 0.79 at
       fast_hot.
   * - T2
     - The test-bus bench probed the tail devices inside the core, whose names the extraction changes, so
       every run would lose its mission current.
     - serious
     - No MOS inside the core is probed. npn13G2 names do not survive either, because each side of a
       pair is four parallel instances, so the bench writes an operating-point table of every bipolar in
       mission mode and sums each branch by emitter net from the simulated netlist.
     - ``testbus`` on the extracted core, 16 samples a corner: row testbus 0.96 % worst at tt, 0.47 % at
       slow_cold, 1.39 % at fast_hot (sample 6 each).
   * - T3
     - The CPU table priced rotate too low, and the model, sequencer, core configuration and faults were
       still to come, so CI would overrun the 120 minutes of a 2-core machine.
     - serious
     - rotate cheaper without easing anything (tolerance, first window, a 6 ps step limit), steps on the
       same settings, each MOS's extracted fingers merged into one device, 384 driver MOS in place of
       504 (the test lines on their own driver, the kill series devices replaced by tm_buf's mission
       rail), and the two configurations run side by side.
     - The whole CI: 156 CPU minutes in 28 minutes, within the 180-minute budget, and 218 and 184 in
       two later runs of the same design (pending list). The table below.
   * - T4
     - The 32 kill inputs load tm with 13 to 18 pF, which a standard cell cannot drive through 1 kohm.
     - serious
     - tm_buf, an inverter chain on dvdd, drives a kill line that now sees only each driver's 48 um
       kill_n gate (about 4 pF with wire) and a mission rail that replaces each driver's kill series
       PMOS. The sequencer's tm sees about 12 fF of gate, by area, and 10 fF of estimated wire. The flow
       is given 0.15 pF on each tsel line.
     - ``testmode``, entry and exit during a rotation: kill edge at the farthest drivers 128 ps at tt and
       157 ps at slow_cold (goal 200 ps), supply current over the 2 ns after test_en rises 9.6 mA at tt
       (goal 12 mA), first correct output edge 1.86 ns after test_en falls. ``seq_flow``: setup slack
       4.66 ns, hold slack 0.15 ns.
   * - T5
     - Start-up with the sequencer register at "ref" had no bench.
     - minor
     - startup runs with the register preset to ref and test_en low, and fails unless its log shows the
       preset (U4).
     - ``startup`` at every corner, both ramps: 0.24 % worst (fast_hot, 100 us ramp).
   * - T6
     - A model that predicted no error at all would still meet the 1 degree agreement row.
     - minor
     - The model bench also prints split_gap_deg, held to 0.25 degrees by a goal.
     - ``model`` at tt: error_gap_deg 0.24, split_gap_deg 0.21 (model -0.71, transistors -0.50).
   * - T7
     - A midpoint code's phase still moved by up to 0.45 degrees after rotate had measured it, with a sign
       that followed the direction of the change, because the dummy gate of the old switch rose over
       about 0.9 ns.
     - serious
     - The dummy gate is driven by an inverter on the driver's output, and rises about 150 ps after the
       old switch is off. The remaining drift is not removed by any driver edge tried (design notes, "Late
       dummy gate").
     - ``steps`` prints ``direction_gap_deg``: 0.22 deg at tt, 0.89 at slow_cold, 0.10 at fast_hot,
       against the 0.2 degree goal (pending list). ``rotate`` prints ``settle_deg``: 0.17 deg at worst.
       The remaining gap is traced to the two tail nodes settling apart after a change to a midpoint code
       (design notes, "Direction gap traced").
   * - U1
     - The sequencer returned to idle only on a rising tck while test_en was low, so a tester that
       stopped tck, lowered test_en and raised it again read tail A where it expected the idle leakage,
       and every later reading two steps off.
     - minor
     - The register's clear is trst_n AND test_en, so test_en low takes it to idle at once.
     - ``seq_bench`` with directed cases for test_en without a clock edge: the first RTL fails with 414
       failures, the new one passes. ``seq_flow`` times recovery and removal from test_en.
   * - U2
     - The kill line and the mission rail were estimated as 60 fF each with no resistance. As 1 um of
       Metal2 the farthest drivers saw a 245 ps kill edge and a 90 mV rail droop at slow_cold.
     - minor
     - Both lines are 4 um of Metal3, entered as four RC sections, and the kill edge is read at the
       farthest drivers.
     - ``testmode`` (goal kill_edge, 200 ps): 128 ps at tt, 157 ps at slow_cold. ``steps`` at slow_cold:
       172 ps of overlap.
   * - U3
     - The recovery after test mode was judged against the output's own last periods, so an output that
       came back one code off passed, and no bench read the mission currents after a full test sequence.
     - minor
     - Recovery is judged against the phase before entry and held by a goal, and ``testbus`` reads the
       reference and buffer currents again after the sequence and fails beyond 1 %.
     - ``testmode`` (goal testmode_recovery, 3 ns): 1.86 ns at tt, 1.67 at slow_cold. ``testbus``
       (``return_pct``): at most 0.14 % over the 48 samples.
   * - U4
     - Nothing checked that the start-up bench's register was really preset to ref, which changes no
       electrical output while test_en is low.
     - minor
     - The start-up measurement fails unless the run's log shows the preset.
     - ``startup``, and its tests.
   * - V1
     - With dvdd up and vdda held at 0 V, each deselected ``sel_drv`` passed dvdd through ``outb_n``
       onto a drain in an n-well on vdda, and each test driver did the same through ``shift_n``: 4.6 mA
       from dvdd at fast_hot.
     - serious
     - ``tm_buf`` senses vdda and forces the kill while it is down, so the mission rail holds every
       ``outb_n`` off, and ``test_driver`` has an hv NMOS gated by vdda in series with ``shift_n``.
     - ``sequencing`` at every corner, stretch row backfeed and its 50 uA goal: 0.21 uA at tt, 0.017 at slow_cold and 8.7 at fast_hot, with code 0 and the reference correct once both supplies are up. The same
       bench on the design before the fix read 691, 17 and 4604 uA (design notes, Supply back-feed).
   * - V2
     - The clocked benches started with one side of every selected pair fully on, and the npn13G2's
       self-heating drifted the duty cycle by 1.26 % over the first codes.
     - serious
     - The clock inputs rise from zero differential over the first period.
     - ``rotate``, stretch rows duty_error and duty_error_mismatch and their goals: 0.02, 0.09 and 0.02 % in the plain runs, and 2.30, 2.43 and 2.37 % in the worst mismatch samples (pinned CI of d8528e9). The mismatch part comes from the buffer pair's offset (constant) and the core pairs' offsets (by code), and three attempts with more pair instances left it over 1 % (``doc/duty_cycle.rst``), so the goal stands on the pending list.
   * - V3
     - The datasheet gives the integrator no rule for matching the sixteen phase inputs.
     - serious
     - ``make input-skew`` runs ``rotate`` at tt with extra wire on both inputs of phase 0 (commit
       bc484c1, ``doc/input_skew.rst``). Phase 0's native codes move 0.125 degrees per fF, and the
       datasheet asks for the sixteen input routes to be matched within 8 fF.
     - ``make input-skew``, outside CI: the worst code reaches 1.42 degrees, 1 degree over its matched
       figure, at 8.1 fF on phase 0
   * - V4
     - At slow_cold a code takes effect only in the fifth of its seven periods, and a midpoint reached
       from above recovers more slowly than one reached from below.
     - minor
     - Recorded period by period (``make direction-record``). The tails move alike in both directions,
       and the gap comes from the late handover. The drawn driver hands over one period earlier at
       slow_cold, which halves the gap there, and the gap stays on the pending list.
     - ``steps``, direction_gap_deg: 0.22, 0.37 and 0.31 deg at tt, slow_cold and fast_hot, against 0.22, 0.89 and 0.10 before.
   * - V5
     - CI pinned to two cores took 117 of the 120 minutes that CI is given.
     - serious
     - ``sel_drv`` went from 11 to 9 MOS, the drivers are drawn and extracted, and the block
       configurations run one after another beside the whole circuit.
     - ``.ci/run`` on a clean clone of d8a81ea pinned to two cores: passed in 64.3 minutes and 124.0
       CPU minutes (55.1 and 105.7 for 6c8e115), against 117 minutes before. With the bias and buffer
       extracted (d8528e9) it passed in 111.1 minutes and 212.6 CPU minutes, over the 110, and on a
       clean clone of d10e34e, with the same rotate, testbus and steps decks, in 50.4 minutes and 98.6
       CPU minutes.
   * - V6
     - The datasheet said neither when a new code is valid nor that its DC test ranges are sample
       spreads, not limits.
     - minor
     - Select timing and DC test procedure now say both.
     - Datasheet text alone; no run.
   * - W1
     - Holding the mission rail low would not close the test drivers' path, whose ``shift_n`` gate is on
       dvdd itself.
     - serious
     - As V1. The vdda sense trips a threshold above ground, so an open vdda pin that floats up still
       holds the kill.
     - ``sequencing``, and once with vdda open: 0.20, 0.018 and 8.7 uA (design notes, Supply
       back-feed).
   * - W2
     - The planned power-down acts on the bias alone, and two selected drivers and the test drivers
       keep static paths of 12 to 45 uA each.
     - serious
     - Not built yet: ``pd`` forces the kill through ``tm_buf`` and holds every ``tsel`` low.
     - none yet (pending list, plan:power_down)
   * - W3
     - Five block configurations and a macro configuration would not fit two cores, and a macro holding
       the sequencer would need the flow's gate netlist for LVS.
     - serious
     - Each block row runs at its weakest corner unless all three cost under a minute. The macro, with
       the sequencer beside it, is not built yet.
     - ``.ci/run`` on a clean clone of d8528e9 pinned to two cores: 111.1 minutes with the six block
       configurations, which took 11.5 of its 212.6 CPU minutes. Macro: none yet (pending list,
       plan:macro).
   * - W4
     - Three planned block rows could pass with the block broken: ``drive_overlap`` timed the main gate
       only, and ``kill_line_edge`` the kill line only.
     - serious
     - ``sel_drv.toml`` adds ``drive_dummy_skew``, and ``tm_buf.toml`` adds ``kill_line_rail`` and
       ``kill_line_droop``. ``bias.toml``'s ``bias_start`` reads the reference on the test bus with
       both supply ramps and counts a reference under 10 uA as 100 % off. Each row was run once on a
       copy with its block broken (design notes, Block rows on broken copies): the bias with a dead
       kick device read 100 % at slow_cold.
     - The block configurations: ``drive_overlap`` 217 ps and ``drive_dummy_skew`` 59 ps at slow_cold, ``test_levels`` 0.80 % at fast_hot, ``test_change`` 1.32 ns at slow_cold, ``kill_line_edge`` 152 ps, ``kill_line_rail`` 0.001 % and ``kill_line_droop`` 35 mV, ``bias_start`` 0.22 % at fast_hot and ``buf_swing`` 417 mVpp at slow_cold (pinned CI of d8528e9).
   * - W5
     - The driver row is 872 um long, not the 600 um that ``privane.sp`` entered for the kill line and the
       mission rail.
     - minor
     - ``privane.sp`` enters 872 um, and the mission rail gets TopMetal1 over its Metal3.
     - ``testmode`` kill edge: 145 ps at slow_cold and 123 at tt, against 157 and 128 with 600 um.

CPU time
--------
The whole CI on a clean clone of d8528e9, pinned to two cores (``time taskset -c 0,1 bash .ci/run``, with
an empty ``HOME``), ran the whole circuit on both cores and the six block configurations one after
another beside it, one thread a run, and ``.ci/run`` printed the CPU time of each. It passed in 111.1
minutes of wall time and 212.6 CPU minutes (211.0 user, 1.6 system), 1.1 minutes over the 110 that a
2-core machine must land in. The pinned CI of d10e34e, with the same rotate, testbus and steps decks,
passed in 50.4 minutes and 98.6 CPU minutes (97.7 user, 0.9 system), those benches summing 63.7, 15.8
and 8.5 minutes read the same way, so the CI time is off the pending list. The bench figures are
the summed run times of each bench's runs, from the times of the files in each run folder, with both
cores busy, so they are a little above CPU time; the share is of their sum. The last column gives the
same sum for the pinned run of d8a81ea, before the bias and buffer were extracted, from its shares.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - summed run time (min)
     - share
     - summed run time on d8a81ea (min)
   * - rotate
     - 27
     - 110.9
     - 49 %
     - 63
   * - testbus
     - 48
     - 44.2
     - 20 %
     - 27
   * - faults (dead_startup, bias_filter_units, seq_skip_state)
     - 10 and their clean runs
     - 24.4
     - 11 %
     - 5
   * - steps
     - 3
     - 23.3
     - 10 %
     - 12
   * - model
     - 1
     - 8.1
     - 4 %
     - 4
   * - startup
     - 6
     - 6.5
     - 3 %
     - 4
   * - testmode
     - 2
     - 3.4
     - 2 %
     - 2
   * - sequencing
     - 3
     - 2.3
     - 1 %
     - 1
   * - seq_flow
     - 1
     - 1.5
     - under 1 %
     - 1
   * - tailnoise
     - 3
     - 0.6
     - under 1 %
     - 0.3
   * - seq_bench
     - 1
     - under 0.1
     - under 1 %
     - under 0.1

``signoff/privane.toml``, its three faults included, took 199.3 CPU minutes in 109.3 minutes,
``signoff/pi_core.toml`` 7.0, ``signoff/bias.toml`` 1.2, ``signoff/cml_buf.toml`` 0.6,
``signoff/sel_drv.toml`` 0.7, ``signoff/test_driver.toml`` 0.8 and ``signoff/tm_buf.toml`` 1.2 CPU
minutes, and the tests, layouts and extractions the rest. The lock check passed. A copy of the plain
rotate deck at tt, run by hand alone on one core, took 258 s of CPU, against about 140 s a run in the
run of d8a81ea (from its shares), and the same copy without the bias's 17 dummy npn13G2 took 256 s, so
the dummies are not the cost. The dead start-up fault, 22 minutes of the faults' run time, has since
moved to the bias's own row, where it takes 25 s; a whole CI of 7627469 on 8 cores passed in 37.7 minutes, and no pinned run has been made since. The pinned runs of d8a81ea (64.3 minutes, 124.0 CPU minutes) and 6c8e115
(55.1 and 105.7), whose sources were the same, came before the bias and buffer were drawn. Earlier
pinned runs of 7c7b396 and 0d0533d did not finish (design notes, CI on two cores).
