* Privane test-mode entry and exit during a rotation

.include cells/privane.sp
.include benches/clock_inputs.inc
.include benches/sampler_load.inc
.include benches/seq_cosim.inc

* schedule
* Codes 0 to 3 step every 1.4 ns as in rotate, and the loop holds code 3 from 4.2 ns on. test_en
* rises 5 ns later, when code 3 is final, and falls 4 ns after that, with tck held low, so the
* sequencer sits in idle with every steering switch killed. The four periods before entry give the
* phase that the output must return to.
.param first=1.4n code=1.4n overlap=400p rise=50p
.param entry=9.2n leave=13.2n stop=19.2n
.csparam period={period} entry={entry} leave={leave}

* supplies
vpi vddpi 0 {vdd}
vbuf vddbuf 0 {vdd}
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* tester's logic pins
* trst_n clears the register first, since Icarus starts it unknown.
vtest_en drive_test_en 0 pwl(0 0 {entry} 0 {entry+rise} {dvdd} {leave} {dvdd} {leave+rise} 0)
rtest_en drive_test_en test_en 1k
vtrst_n drive_trst_n 0 pwl(0 0 0.5n 0 {0.5n+rise} {dvdd})
rtrst_n drive_trst_n trst_n 1k
rtck 0 tck 1k

* test bus, forced as the tester does
vtbus tbus 0 0.6

* select lines, codes 0 to 3, make before break
vsel_a0 drive_a0 0 pwl(0 {dvdd} {first+1*code+overlap} {dvdd} {first+1*code+overlap+rise} 0)
rsel_a0 drive_a0 sel_a0 1k
vsel_a1 drive_a1 0 pwl(0 0 {first+1*code} 0 {first+1*code+rise} {dvdd})
rsel_a1 drive_a1 sel_a1 1k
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
vsel_b0 drive_b0 0 pwl(0 {dvdd} {first+0*code+overlap} {dvdd} {first+0*code+overlap+rise} 0)
rsel_b0 drive_b0 sel_b0 1k
vsel_b1 drive_b1 0 pwl(0 0 {first+0*code} 0 {first+0*code+rise} {dvdd} {first+2*code+overlap} {dvdd} {first+2*code+overlap+rise} 0)
rsel_b1 drive_b1 sel_b1 1k
vsel_b2 drive_b2 0 pwl(0 0 {first+2*code} 0 {first+2*code+rise} {dvdd})
rsel_b2 drive_b2 sel_b2 1k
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

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

* operating point hint
.include benches/op_hint.inc

.save v(xphase0.src_p) v(xphase0.src_n) v(out_p) v(out_n) v(test_en) v(xdut.kill_4) v(xdut.mission_4)
+ v(xdut.gb2) i(vpi) i(vbuf) i(vana) i(vdig)

* sequencer RTL
.model seq_rtl d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
.option xtrtol=7

* solver and tolerances, as in rotate
.option klu reltol=1e-3 gminfactor=2
.tran 1p {stop} 0 6p

.control
run
echo "period $&period entry $&entry leave $&leave" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(xphase0.src_p) v(xphase0.src_n) v(out_p) v(out_n) v(test_en) v(xdut.kill_4) v(xdut.mission_4) v(xdut.gb2) i(vpi) i(vbuf) i(vana) i(vdig)
.endc

.end
