* Privane test-bus readings against mission currents

.include cells/privane.sp
.include benches/held_inputs.inc
.include benches/sampler_load.inc
.include benches/seq_cosim.inc

* schedule
* The tester resets the sequencer, raises test_en, which kills the steering switches (idle), and then
* clocks tck once a step: ref, tail_a, tail_b, buf, idle. It lowers test_en after the idle window. Each
* reading is taken at the end of its window, 50 us a branch, after nbias has recovered from the ref
* step. The idle window reads the bus with every branch off.
.param step=50u idle=10u edge=50p pulse=1u
.param start={step+idle} stop={5*step+3*idle}
.csparam step={step} idle={idle}

* supplies
vpi vddpi 0 {vdd}
vbuf vddbuf 0 {vdd}
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* code 1, tail A alone on branch 0 and tail B alone on branch 1
vsel_on drive_on 0 {dvdd}
vsel_off drive_off 0 0
rsel_a0 drive_on sel_a0 1k
rsel_a1 drive_off sel_a1 1k
rsel_a2 drive_off sel_a2 1k
rsel_a3 drive_off sel_a3 1k
rsel_a4 drive_off sel_a4 1k
rsel_a5 drive_off sel_a5 1k
rsel_a6 drive_off sel_a6 1k
rsel_a7 drive_off sel_a7 1k
rsel_a8 drive_off sel_a8 1k
rsel_a9 drive_off sel_a9 1k
rsel_a10 drive_off sel_a10 1k
rsel_a11 drive_off sel_a11 1k
rsel_a12 drive_off sel_a12 1k
rsel_a13 drive_off sel_a13 1k
rsel_a14 drive_off sel_a14 1k
rsel_a15 drive_off sel_a15 1k
rsel_b0 drive_off sel_b0 1k
rsel_b1 drive_on sel_b1 1k
rsel_b2 drive_off sel_b2 1k
rsel_b3 drive_off sel_b3 1k
rsel_b4 drive_off sel_b4 1k
rsel_b5 drive_off sel_b5 1k
rsel_b6 drive_off sel_b6 1k
rsel_b7 drive_off sel_b7 1k
rsel_b8 drive_off sel_b8 1k
rsel_b9 drive_off sel_b9 1k
rsel_b10 drive_off sel_b10 1k
rsel_b11 drive_off sel_b11 1k
rsel_b12 drive_off sel_b12 1k
rsel_b13 drive_off sel_b13 1k
rsel_b14 drive_off sel_b14 1k
rsel_b15 drive_off sel_b15 1k

* tester's logic pins
vtest_en drive_test_en 0 pwl(0 0 {step} 0 {step+edge} {dvdd} {stop-idle} {dvdd} {stop-idle+edge} 0)
rtest_en drive_test_en test_en 1k
vtrst_n drive_trst_n 0 pwl(0 0 {pulse} 0 {pulse+edge} {dvdd})
rtrst_n drive_trst_n trst_n 1k
vtck drive_tck 0 pulse(0 {dvdd} {start} {edge} {edge} {pulse} {step} 5)
rtck drive_tck tck 1k

* tester on the bus
vtbus tbus 0 0.6

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

* operating point hint
.include benches/op_hint.inc

.save i(vtbus) @n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids] @n.xdut.xbuf.xtail.nsg13_hv_nmos[ids]

* sequencer RTL
.model seq_rtl d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
* The A devices would cut trtol to 1 for the whole run, and the logic settles long before each
* reading. Keep reltol at 1e-4: at 1e-3 and 3e-4 a fast_hot sample stopped on a time step too small
* as the buffer tail came back.
* With the drawn drivers no gmin factor alone found the operating point of every sample at slow_cold:
* 10 lost sample 1, 5 lost sample 4, and 3, 4, 6, 7 and 8 lost others. A 1 Tohm shunt on every node
* with a factor of 5 finds all 48, and adds 0.6 pA to the idle reading of the bus at 0.6 V.
.option xtrtol=7 gminfactor=5 rshunt=1e12

* With a 5 us step limit the step that met the kill edge stopped at fast_hot on a time step too small.
.tran 10n {stop} 0 1u

.control
* record every bipolar current in mission mode
* The extraction renumbers the core's parallel devices, so the tails' mission currents are summed
* by emitter net from this table and the simulated netlist, not probed by name. The run pauses for it,
* because the sequencer's Icarus process serves one analysis only.
let pause = 0.9 * step
stop when time > $&pause
run
show q : ic ib > mission.txt
delete all
resume
echo "step $&step idle $&idle" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata testbus.dat i(vtbus) @n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids] @n.xdut.xbuf.xtail.nsg13_hv_nmos[ids]
.endc

.end
