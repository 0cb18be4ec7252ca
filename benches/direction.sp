* Privane direction record, codes 5 and 29 reached from below and from above

.include cells/privane.sp
.include benches/clock_inputs.inc
.include benches/sampler_load.inc
.include benches/seq_held.inc

* schedule
* Codes 4, 5, 6, 5, 4, then 28, 29, 30, 29, 28, each one-step change at the same clock phase and seven
* periods apart. Tail B moves into code 5 and code 29 from below, tail A from above. The jump from 4 to 28
* moves both tails and gets a longer window.
.param first=2n window={7*period} jump=3n overlap=400p rise=50p stop={first+8*window+jump}
.csparam first={first} window={window} jump={jump} period={period}

* supplies
vpi vddpi 0 {vdd}
vbuf vddbuf 0 {vdd}
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* sequencer pins in mission mode
.param seq_state=0
rtest_en 0 test_en 1k
rtck 0 tck 1k
rtrst_n dvdd trst_n 1k

* test bus, forced as the tester does
vtbus tbus 0 0.6

* select lines, make before break
rsel_a0 0 sel_a0 1k
rsel_a1 0 sel_a1 1k
vsel_a2 drive_a2 0 pwl(0 {dvdd} {first+window+overlap} {dvdd} {first+window+overlap+rise} 0 {first+2*window} 0 {first+2*window+rise} {dvdd} {first+4*window+overlap} {dvdd} {first+4*window+overlap+rise} 0)
rsel_a2 drive_a2 sel_a2 1k
vsel_a3 drive_a3 0 pwl(0 0 {first+window} 0 {first+window+rise} {dvdd} {first+2*window+overlap} {dvdd} {first+2*window+overlap+rise} 0)
rsel_a3 drive_a3 sel_a3 1k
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
vsel_a14 drive_a14 0 pwl(0 0 {first+4*window} 0 {first+4*window+rise} {dvdd} {first+5*window+jump+overlap} {dvdd} {first+5*window+jump+overlap+rise} 0 {first+6*window+jump} 0 {first+6*window+jump+rise} {dvdd})
rsel_a14 drive_a14 sel_a14 1k
vsel_a15 drive_a15 0 pwl(0 0 {first+5*window+jump} 0 {first+5*window+jump+rise} {dvdd} {first+6*window+jump+overlap} {dvdd} {first+6*window+jump+overlap+rise} 0)
rsel_a15 drive_a15 sel_a15 1k
rsel_b0 0 sel_b0 1k
rsel_b1 0 sel_b1 1k
vsel_b2 drive_b2 0 pwl(0 {dvdd} {first+overlap} {dvdd} {first+overlap+rise} 0 {first+3*window} 0 {first+3*window+rise} {dvdd} {first+4*window+overlap} {dvdd} {first+4*window+overlap+rise} 0)
rsel_b2 drive_b2 sel_b2 1k
vsel_b3 drive_b3 0 pwl(0 0 {first} 0 {first+rise} {dvdd} {first+3*window+overlap} {dvdd} {first+3*window+overlap+rise} 0)
rsel_b3 drive_b3 sel_b3 1k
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
vsel_b14 drive_b14 0 pwl(0 0 {first+4*window} 0 {first+4*window+rise} {dvdd} {first+4*window+jump+overlap} {dvdd} {first+4*window+jump+overlap+rise} 0 {first+7*window+jump} 0 {first+7*window+jump+rise} {dvdd})
rsel_b14 drive_b14 sel_b14 1k
vsel_b15 drive_b15 0 pwl(0 0 {first+4*window+jump} 0 {first+4*window+jump+rise} {dvdd} {first+7*window+jump+overlap} {dvdd} {first+7*window+jump+overlap+rise} 0)
rsel_b15 drive_b15 sel_b15 1k

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

* operating point hint
.include benches/op_hint.inc

.save v(xphase0.src_p) v(xphase0.src_n) v(out_p) v(out_n) v(xdut.xcore.tail_a) v(xdut.xcore.tail_b) v(xdut.ga2) v(xdut.gb2) v(xdut.ga2_off) v(xdut.gb2_off) v(xdut.xcore.emitter2) v(xdut.ga3) v(xdut.gb3) v(xdut.ga3_off) v(xdut.gb3_off) v(xdut.xcore.emitter3) v(xdut.ga14) v(xdut.gb14) v(xdut.ga14_off) v(xdut.gb14_off) v(xdut.xcore.emitter14) v(xdut.ga15) v(xdut.gb15) v(xdut.ga15_off) v(xdut.gb15_off) v(xdut.xcore.emitter15)

* solver and step limit as in steps
.option klu reltol=1e-3
.tran 1p {stop} 0 6p

.control
run
echo "first $&first window $&window jump $&jump period $&period" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata direction.dat v(xphase0.src_p) v(xphase0.src_n) v(out_p) v(out_n) v(xdut.xcore.tail_a) v(xdut.xcore.tail_b) v(xdut.ga2) v(xdut.gb2) v(xdut.ga2_off) v(xdut.gb2_off) v(xdut.xcore.emitter2) v(xdut.ga3) v(xdut.gb3) v(xdut.ga3_off) v(xdut.gb3_off) v(xdut.xcore.emitter3) v(xdut.ga14) v(xdut.gb14) v(xdut.ga14_off) v(xdut.gb14_off) v(xdut.xcore.emitter14) v(xdut.ga15) v(xdut.gb15) v(xdut.ga15_off) v(xdut.gb15_off) v(xdut.xcore.emitter15)
.endc

.end
