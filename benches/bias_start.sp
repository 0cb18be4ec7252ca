* Privane bias start-up on the block alone, read on the test bus

* ramps
* Two copies of the block start side by side, one on a 1 us supply ramp and one on a 100 us ramp. The
* record runs 20 us past the moment the slow supply reaches 1.71 V, so both have a final value.
.param fast=1u slow=100u stop={slow*1.71/vdd+20u}

* supplies
vfast vdda_fast 0 dc {vdd} pwl(0 0 {fast} {vdd})
vslow vdda_slow 0 dc {vdd} pwl(0 0 {slow} {vdd})

* test mode on the reference, as its test driver holds it
* The mission switch is off and the test switch on, so the whole reference flows into the tester.
rmission_fast vdda_fast ref_mission_fast 1k
rtest_fast 0 ref_test_fast 1k
rmission_slow vdda_slow ref_mission_slow 1k
rtest_slow 0 ref_test_slow 1k
cw_mission_fast ref_mission_fast 0 15f
cw_test_fast ref_test_fast 0 15f
cw_mission_slow ref_mission_slow 0 15f
cw_test_slow ref_test_slow 0 15f

* tester on the bus
vtbus_fast tbus_fast 0 0.6
vtbus_slow tbus_slow 0 0.6

* nbias wire to the tails
cw_nbias_fast nbias_fast 0 400f
cw_nbias_slow nbias_slow 0 400f

* devices under test
xfast ref_mission_fast ref_test_fast nbias_fast tbus_fast vdda_fast 0 bias
xslow ref_mission_slow ref_test_slow nbias_slow tbus_slow vdda_slow 0 bias

.save v(vdda_fast) v(vdda_slow) i(vtbus_fast) i(vtbus_slow)

* A 50 ns step limit gives the figures of a 20 ns limit (the 1 us ramp's fiftieth) within 1e-4 of
* their value at tt, in 40 % of the run time.
.tran 10n {stop} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
wrdata bias_start.dat v(vdda_fast) i(vtbus_fast) v(vdda_slow) i(vtbus_slow)
.endc

.end
