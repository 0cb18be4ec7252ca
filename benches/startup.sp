* Privane reference start-up with every supply ramping

.include cells/privane.sp
.include benches/sampler_load.inc
.include benches/seq_cosim.inc

* ramp
* Every supply and input rises together from 0 over ramp_us. The record runs 20 us past the moment
* vdda reaches 1.71 V. The reference is watched from 2 to 5 us after that moment, and its last
* microsecond gives the final value.
.param ramp={ramp_us*1u} stop={ramp*1.71/vdd+20u}
.param vcm={vdd-0.25} vlow={vcm-0.1} vhigh={vcm+0.1}

* supplies
vpi vddpi 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbuf vddbuf 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vana vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdig dvdd 0 dc {dvdd} pwl(0 0 {ramp} {dvdd})

* held phases, rising with the supply
.subckt rising_phase pin_p pin_n vss level_p=0 level_n=0
vsource_p src_p vss dc {level_p} pwl(0 0 {ramp} {level_p})
vsource_n src_n vss dc {level_n} pwl(0 0 {ramp} {level_n})
rsource_p src_p pin_p 100
rsource_n src_n pin_n 100
cwire_p pin_p vss 30f
cwire_n pin_n vss 30f
.ends rising_phase

xphase0 ph_p0 ph_n0 0 rising_phase level_p={vhigh} level_n={vlow}
xphase1 ph_p1 ph_n1 0 rising_phase level_p={vhigh} level_n={vlow}
xphase2 ph_p2 ph_n2 0 rising_phase level_p={vhigh} level_n={vlow}
xphase3 ph_p3 ph_n3 0 rising_phase level_p={vhigh} level_n={vlow}
xphase4 ph_p4 ph_n4 0 rising_phase level_p={vlow} level_n={vhigh}
xphase5 ph_p5 ph_n5 0 rising_phase level_p={vlow} level_n={vhigh}
xphase6 ph_p6 ph_n6 0 rising_phase level_p={vlow} level_n={vhigh}
xphase7 ph_p7 ph_n7 0 rising_phase level_p={vlow} level_n={vhigh}

* code 0, mission mode
von drive_on 0 dc {dvdd} pwl(0 0 {ramp} {dvdd})
rsel_a0 drive_on sel_a0 1k
rsel_a1 0 sel_a1 1k
rsel_a2 0 sel_a2 1k
rsel_a3 0 sel_a3 1k
rsel_a4 0 sel_a4 1k
rsel_a5 0 sel_a5 1k
rsel_a6 0 sel_a6 1k
rsel_a7 0 sel_a7 1k
rsel_a8 0 sel_a8 1k
rsel_a9 0 sel_a9 1k
rsel_a10 0 sel_a10 1k
rsel_a11 0 sel_a11 1k
rsel_a12 0 sel_a12 1k
rsel_a13 0 sel_a13 1k
rsel_a14 0 sel_a14 1k
rsel_a15 0 sel_a15 1k
rsel_b0 drive_on sel_b0 1k
rsel_b1 0 sel_b1 1k
rsel_b2 0 sel_b2 1k
rsel_b3 0 sel_b3 1k
rsel_b4 0 sel_b4 1k
rsel_b5 0 sel_b5 1k
rsel_b6 0 sel_b6 1k
rsel_b7 0 sel_b7 1k
rsel_b8 0 sel_b8 1k
rsel_b9 0 sel_b9 1k
rsel_b10 0 sel_b10 1k
rsel_b11 0 sel_b11 1k
rsel_b12 0 sel_b12 1k
rsel_b13 0 sel_b13 1k
rsel_b14 0 sel_b14 1k
rsel_b15 0 sel_b15 1k

* sequencer with its register preset to ref
* The loop holds test_en low and trst_n high from the start. In the flip-flops test_en low holds the
* register clear, while the RTL model clears it only on an edge of the clear and may keep ref. Either
* way the gated outputs keep every driver in mission mode.
rtest_en 0 test_en 1k
rtck 0 tck 1k
vtrst_n drive_trst_n 0 {dvdd}
rtrst_n drive_trst_n trst_n 1k

* tester on the bus
vtbus tbus 0 0.6

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

* operating point hint
.include benches/op_hint.inc

.save v(vdda) @n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]

.model seq_rtl d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/rtl/seq_cosim.vvp" "+preset_ref"]
.option xtrtol=7

* A step limit of ramp/50 gives the 1 us ramp's figures within 1e-7 % of ramp/200 at tt, at a third
* of the run time.
.tran {ramp/2000} {stop} 0 {min(ramp/50, 50n)}

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdda) @n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]
.endc

.end
