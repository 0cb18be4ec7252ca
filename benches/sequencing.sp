* Privane supply order, dvdd before the analog supplies

.include cells/privane.sp
.include benches/sampler_load.inc
.include benches/seq_held.inc

* order
* dvdd rises over 1 us while vdda, vddpi and vddbuf are held at 0 V. They rise together over 1 us at
* 6 us, and the record runs 21 us past the moment vdda reaches 1.71 V, as the start-up bench's does.
* With vdda_open=1 the vdda pin is left open, open_resistance from its source, on 5 pF of pad and wiring.
.param digital_ramp=1u analog_start=6u analog_ramp=1u stop={analog_start+analog_ramp*1.71/vdd+21u}
.param vdda_open=0 open_resistance=100meg
.param vcm={vdd-0.25} vlow={vcm-0.1} vhigh={vcm+0.1}
.csparam hold_from={1.5*digital_ramp} hold_to={analog_start}

* supplies
vdig dvdd 0 dc {dvdd} pwl(0 0 {digital_ramp} {dvdd})
vpi vddpi 0 dc {vdd} pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {vdd})
vbuf vddbuf 0 dc {vdd} pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {vdd})
vana vdda_source 0 dc {vdd} pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {vdd})
rana vdda_source vdda {vdda_open > 0.5 ? open_resistance : 1e-3}
cpad vdda 0 5p

* held phases, rising with the analog supplies
.subckt rising_phase pin_p pin_n vss level_p=0 level_n=0
vsource_p src_p vss dc {level_p} pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {level_p})
vsource_n src_n vss dc {level_n} pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {level_n})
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

* code 0 from logic on dvdd
von drive_on 0 dc {dvdd} pwl(0 0 {digital_ramp} {dvdd})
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

* sequencer pins in mission mode
.param seq_state=0
rtest_en 0 test_en 1k
rtck 0 tck 1k
rtrst_n dvdd trst_n 1k

* tester on the bus
vtbus tbus 0 0.6

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

.save v(vdda) i(vdig) @n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]
+ v(xdut.ga0) v(xdut.ga1) v(xdut.ga2) v(xdut.ga3) v(xdut.ga4) v(xdut.ga5) v(xdut.ga6) v(xdut.ga7) v(xdut.ga8) v(xdut.ga9) v(xdut.ga10) v(xdut.ga11) v(xdut.ga12) v(xdut.ga13) v(xdut.ga14) v(xdut.ga15) v(xdut.gb0) v(xdut.gb1) v(xdut.gb2) v(xdut.gb3) v(xdut.gb4) v(xdut.gb5) v(xdut.gb6) v(xdut.gb7) v(xdut.gb8) v(xdut.gb9) v(xdut.gb10) v(xdut.gb11) v(xdut.gb12) v(xdut.gb13) v(xdut.gb14) v(xdut.gb15)
+ v(xdut.ga0_off) v(xdut.ga1_off) v(xdut.ga2_off) v(xdut.ga3_off) v(xdut.ga4_off) v(xdut.ga5_off) v(xdut.ga6_off) v(xdut.ga7_off) v(xdut.ga8_off) v(xdut.ga9_off) v(xdut.ga10_off) v(xdut.ga11_off) v(xdut.ga12_off) v(xdut.ga13_off) v(xdut.ga14_off) v(xdut.ga15_off) v(xdut.gb0_off) v(xdut.gb1_off) v(xdut.gb2_off) v(xdut.gb3_off) v(xdut.gb4_off) v(xdut.gb5_off) v(xdut.gb6_off) v(xdut.gb7_off) v(xdut.gb8_off) v(xdut.gb9_off) v(xdut.gb10_off) v(xdut.gb11_off) v(xdut.gb12_off) v(xdut.gb13_off) v(xdut.gb14_off) v(xdut.gb15_off)

.tran 10n {stop} 0 50n

.control
run
echo "hold_from $&hold_from hold_to $&hold_to" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata sequencing.dat v(vdda) i(vdig) @n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids] v(xdut.ga0) v(xdut.ga1) v(xdut.ga2) v(xdut.ga3) v(xdut.ga4) v(xdut.ga5) v(xdut.ga6) v(xdut.ga7) v(xdut.ga8) v(xdut.ga9) v(xdut.ga10) v(xdut.ga11) v(xdut.ga12) v(xdut.ga13) v(xdut.ga14) v(xdut.ga15) v(xdut.gb0) v(xdut.gb1) v(xdut.gb2) v(xdut.gb3) v(xdut.gb4) v(xdut.gb5) v(xdut.gb6) v(xdut.gb7) v(xdut.gb8) v(xdut.gb9) v(xdut.gb10) v(xdut.gb11) v(xdut.gb12) v(xdut.gb13) v(xdut.gb14) v(xdut.gb15) v(xdut.ga0_off) v(xdut.ga1_off) v(xdut.ga2_off) v(xdut.ga3_off) v(xdut.ga4_off) v(xdut.ga5_off) v(xdut.ga6_off) v(xdut.ga7_off) v(xdut.ga8_off) v(xdut.ga9_off) v(xdut.ga10_off) v(xdut.ga11_off) v(xdut.ga12_off) v(xdut.ga13_off) v(xdut.ga14_off) v(xdut.ga15_off) v(xdut.gb0_off) v(xdut.gb1_off) v(xdut.gb2_off) v(xdut.gb3_off) v(xdut.gb4_off) v(xdut.gb5_off) v(xdut.gb6_off) v(xdut.gb7_off) v(xdut.gb8_off) v(xdut.gb9_off) v(xdut.gb10_off) v(xdut.gb11_off) v(xdut.gb12_off) v(xdut.gb13_off) v(xdut.gb14_off) v(xdut.gb15_off)
.endc

.end
