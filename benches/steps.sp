* Privane one-step code changes

.include cells/privane.sp
.include benches/clock_inputs.inc
.include benches/sampler_load.inc
.include benches/seq_held.inc

* schedule
* Codes 0 to 31, 0, then 31 down to 1 and 0: 64 one-step changes. The gap between changes is seven
* periods and a sixteenth, so successive changes land at sixteen different clock phases.
* Idle emitter nodes reach their long-idle level during the first 2 ns, before any change.
.param first=2n gap={7*period+period/16} overlap=400p rise=50p stop={first+64*gap}
.csparam first={first} gap={gap} period={period}

* supplies
vpi vddpi 0 {vdd}
vbuf vddbuf 0 {vdd}
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* sequencer pins in mission mode
* With test_en low the sequencer's gated outputs are 0 whatever its register holds.
.param seq_state=0
rtest_en 0 test_en 1k
rtck 0 tck 1k
rtrst_n dvdd trst_n 1k

* test bus, forced as the tester does
vtbus tbus 0 0.6

* select lines, make before break
vsel_a0 drive_a0 0 pwl(0 {dvdd} {first+1*gap+overlap} {dvdd} {first+1*gap+overlap+rise} 0 {first+31*gap} 0 {first+31*gap+rise} {dvdd} {first+32*gap+overlap} {dvdd} {first+32*gap+overlap+rise} 0 {first+62*gap} 0 {first+62*gap+rise} {dvdd})
rsel_a0 drive_a0 sel_a0 1k
vsel_a1 drive_a1 0 pwl(0 0 {first+1*gap} 0 {first+1*gap+rise} {dvdd} {first+3*gap+overlap} {dvdd} {first+3*gap+overlap+rise} 0 {first+60*gap} 0 {first+60*gap+rise} {dvdd} {first+62*gap+overlap} {dvdd} {first+62*gap+overlap+rise} 0)
rsel_a1 drive_a1 sel_a1 1k
vsel_a2 drive_a2 0 pwl(0 0 {first+3*gap} 0 {first+3*gap+rise} {dvdd} {first+5*gap+overlap} {dvdd} {first+5*gap+overlap+rise} 0 {first+58*gap} 0 {first+58*gap+rise} {dvdd} {first+60*gap+overlap} {dvdd} {first+60*gap+overlap+rise} 0)
rsel_a2 drive_a2 sel_a2 1k
vsel_a3 drive_a3 0 pwl(0 0 {first+5*gap} 0 {first+5*gap+rise} {dvdd} {first+7*gap+overlap} {dvdd} {first+7*gap+overlap+rise} 0 {first+56*gap} 0 {first+56*gap+rise} {dvdd} {first+58*gap+overlap} {dvdd} {first+58*gap+overlap+rise} 0)
rsel_a3 drive_a3 sel_a3 1k
vsel_a4 drive_a4 0 pwl(0 0 {first+7*gap} 0 {first+7*gap+rise} {dvdd} {first+9*gap+overlap} {dvdd} {first+9*gap+overlap+rise} 0 {first+54*gap} 0 {first+54*gap+rise} {dvdd} {first+56*gap+overlap} {dvdd} {first+56*gap+overlap+rise} 0)
rsel_a4 drive_a4 sel_a4 1k
vsel_a5 drive_a5 0 pwl(0 0 {first+9*gap} 0 {first+9*gap+rise} {dvdd} {first+11*gap+overlap} {dvdd} {first+11*gap+overlap+rise} 0 {first+52*gap} 0 {first+52*gap+rise} {dvdd} {first+54*gap+overlap} {dvdd} {first+54*gap+overlap+rise} 0)
rsel_a5 drive_a5 sel_a5 1k
vsel_a6 drive_a6 0 pwl(0 0 {first+11*gap} 0 {first+11*gap+rise} {dvdd} {first+13*gap+overlap} {dvdd} {first+13*gap+overlap+rise} 0 {first+50*gap} 0 {first+50*gap+rise} {dvdd} {first+52*gap+overlap} {dvdd} {first+52*gap+overlap+rise} 0)
rsel_a6 drive_a6 sel_a6 1k
vsel_a7 drive_a7 0 pwl(0 0 {first+13*gap} 0 {first+13*gap+rise} {dvdd} {first+15*gap+overlap} {dvdd} {first+15*gap+overlap+rise} 0 {first+48*gap} 0 {first+48*gap+rise} {dvdd} {first+50*gap+overlap} {dvdd} {first+50*gap+overlap+rise} 0)
rsel_a7 drive_a7 sel_a7 1k
vsel_a8 drive_a8 0 pwl(0 0 {first+15*gap} 0 {first+15*gap+rise} {dvdd} {first+17*gap+overlap} {dvdd} {first+17*gap+overlap+rise} 0 {first+46*gap} 0 {first+46*gap+rise} {dvdd} {first+48*gap+overlap} {dvdd} {first+48*gap+overlap+rise} 0)
rsel_a8 drive_a8 sel_a8 1k
vsel_a9 drive_a9 0 pwl(0 0 {first+17*gap} 0 {first+17*gap+rise} {dvdd} {first+19*gap+overlap} {dvdd} {first+19*gap+overlap+rise} 0 {first+44*gap} 0 {first+44*gap+rise} {dvdd} {first+46*gap+overlap} {dvdd} {first+46*gap+overlap+rise} 0)
rsel_a9 drive_a9 sel_a9 1k
vsel_a10 drive_a10 0 pwl(0 0 {first+19*gap} 0 {first+19*gap+rise} {dvdd} {first+21*gap+overlap} {dvdd} {first+21*gap+overlap+rise} 0 {first+42*gap} 0 {first+42*gap+rise} {dvdd} {first+44*gap+overlap} {dvdd} {first+44*gap+overlap+rise} 0)
rsel_a10 drive_a10 sel_a10 1k
vsel_a11 drive_a11 0 pwl(0 0 {first+21*gap} 0 {first+21*gap+rise} {dvdd} {first+23*gap+overlap} {dvdd} {first+23*gap+overlap+rise} 0 {first+40*gap} 0 {first+40*gap+rise} {dvdd} {first+42*gap+overlap} {dvdd} {first+42*gap+overlap+rise} 0)
rsel_a11 drive_a11 sel_a11 1k
vsel_a12 drive_a12 0 pwl(0 0 {first+23*gap} 0 {first+23*gap+rise} {dvdd} {first+25*gap+overlap} {dvdd} {first+25*gap+overlap+rise} 0 {first+38*gap} 0 {first+38*gap+rise} {dvdd} {first+40*gap+overlap} {dvdd} {first+40*gap+overlap+rise} 0)
rsel_a12 drive_a12 sel_a12 1k
vsel_a13 drive_a13 0 pwl(0 0 {first+25*gap} 0 {first+25*gap+rise} {dvdd} {first+27*gap+overlap} {dvdd} {first+27*gap+overlap+rise} 0 {first+36*gap} 0 {first+36*gap+rise} {dvdd} {first+38*gap+overlap} {dvdd} {first+38*gap+overlap+rise} 0)
rsel_a13 drive_a13 sel_a13 1k
vsel_a14 drive_a14 0 pwl(0 0 {first+27*gap} 0 {first+27*gap+rise} {dvdd} {first+29*gap+overlap} {dvdd} {first+29*gap+overlap+rise} 0 {first+34*gap} 0 {first+34*gap+rise} {dvdd} {first+36*gap+overlap} {dvdd} {first+36*gap+overlap+rise} 0)
rsel_a14 drive_a14 sel_a14 1k
vsel_a15 drive_a15 0 pwl(0 0 {first+29*gap} 0 {first+29*gap+rise} {dvdd} {first+31*gap+overlap} {dvdd} {first+31*gap+overlap+rise} 0 {first+32*gap} 0 {first+32*gap+rise} {dvdd} {first+34*gap+overlap} {dvdd} {first+34*gap+overlap+rise} 0)
rsel_a15 drive_a15 sel_a15 1k
vsel_b0 drive_b0 0 pwl(0 {dvdd} {first+0*gap+overlap} {dvdd} {first+0*gap+overlap+rise} 0 {first+30*gap} 0 {first+30*gap+rise} {dvdd} {first+33*gap+overlap} {dvdd} {first+33*gap+overlap+rise} 0 {first+63*gap} 0 {first+63*gap+rise} {dvdd})
rsel_b0 drive_b0 sel_b0 1k
vsel_b1 drive_b1 0 pwl(0 0 {first+0*gap} 0 {first+0*gap+rise} {dvdd} {first+2*gap+overlap} {dvdd} {first+2*gap+overlap+rise} 0 {first+61*gap} 0 {first+61*gap+rise} {dvdd} {first+63*gap+overlap} {dvdd} {first+63*gap+overlap+rise} 0)
rsel_b1 drive_b1 sel_b1 1k
vsel_b2 drive_b2 0 pwl(0 0 {first+2*gap} 0 {first+2*gap+rise} {dvdd} {first+4*gap+overlap} {dvdd} {first+4*gap+overlap+rise} 0 {first+59*gap} 0 {first+59*gap+rise} {dvdd} {first+61*gap+overlap} {dvdd} {first+61*gap+overlap+rise} 0)
rsel_b2 drive_b2 sel_b2 1k
vsel_b3 drive_b3 0 pwl(0 0 {first+4*gap} 0 {first+4*gap+rise} {dvdd} {first+6*gap+overlap} {dvdd} {first+6*gap+overlap+rise} 0 {first+57*gap} 0 {first+57*gap+rise} {dvdd} {first+59*gap+overlap} {dvdd} {first+59*gap+overlap+rise} 0)
rsel_b3 drive_b3 sel_b3 1k
vsel_b4 drive_b4 0 pwl(0 0 {first+6*gap} 0 {first+6*gap+rise} {dvdd} {first+8*gap+overlap} {dvdd} {first+8*gap+overlap+rise} 0 {first+55*gap} 0 {first+55*gap+rise} {dvdd} {first+57*gap+overlap} {dvdd} {first+57*gap+overlap+rise} 0)
rsel_b4 drive_b4 sel_b4 1k
vsel_b5 drive_b5 0 pwl(0 0 {first+8*gap} 0 {first+8*gap+rise} {dvdd} {first+10*gap+overlap} {dvdd} {first+10*gap+overlap+rise} 0 {first+53*gap} 0 {first+53*gap+rise} {dvdd} {first+55*gap+overlap} {dvdd} {first+55*gap+overlap+rise} 0)
rsel_b5 drive_b5 sel_b5 1k
vsel_b6 drive_b6 0 pwl(0 0 {first+10*gap} 0 {first+10*gap+rise} {dvdd} {first+12*gap+overlap} {dvdd} {first+12*gap+overlap+rise} 0 {first+51*gap} 0 {first+51*gap+rise} {dvdd} {first+53*gap+overlap} {dvdd} {first+53*gap+overlap+rise} 0)
rsel_b6 drive_b6 sel_b6 1k
vsel_b7 drive_b7 0 pwl(0 0 {first+12*gap} 0 {first+12*gap+rise} {dvdd} {first+14*gap+overlap} {dvdd} {first+14*gap+overlap+rise} 0 {first+49*gap} 0 {first+49*gap+rise} {dvdd} {first+51*gap+overlap} {dvdd} {first+51*gap+overlap+rise} 0)
rsel_b7 drive_b7 sel_b7 1k
vsel_b8 drive_b8 0 pwl(0 0 {first+14*gap} 0 {first+14*gap+rise} {dvdd} {first+16*gap+overlap} {dvdd} {first+16*gap+overlap+rise} 0 {first+47*gap} 0 {first+47*gap+rise} {dvdd} {first+49*gap+overlap} {dvdd} {first+49*gap+overlap+rise} 0)
rsel_b8 drive_b8 sel_b8 1k
vsel_b9 drive_b9 0 pwl(0 0 {first+16*gap} 0 {first+16*gap+rise} {dvdd} {first+18*gap+overlap} {dvdd} {first+18*gap+overlap+rise} 0 {first+45*gap} 0 {first+45*gap+rise} {dvdd} {first+47*gap+overlap} {dvdd} {first+47*gap+overlap+rise} 0)
rsel_b9 drive_b9 sel_b9 1k
vsel_b10 drive_b10 0 pwl(0 0 {first+18*gap} 0 {first+18*gap+rise} {dvdd} {first+20*gap+overlap} {dvdd} {first+20*gap+overlap+rise} 0 {first+43*gap} 0 {first+43*gap+rise} {dvdd} {first+45*gap+overlap} {dvdd} {first+45*gap+overlap+rise} 0)
rsel_b10 drive_b10 sel_b10 1k
vsel_b11 drive_b11 0 pwl(0 0 {first+20*gap} 0 {first+20*gap+rise} {dvdd} {first+22*gap+overlap} {dvdd} {first+22*gap+overlap+rise} 0 {first+41*gap} 0 {first+41*gap+rise} {dvdd} {first+43*gap+overlap} {dvdd} {first+43*gap+overlap+rise} 0)
rsel_b11 drive_b11 sel_b11 1k
vsel_b12 drive_b12 0 pwl(0 0 {first+22*gap} 0 {first+22*gap+rise} {dvdd} {first+24*gap+overlap} {dvdd} {first+24*gap+overlap+rise} 0 {first+39*gap} 0 {first+39*gap+rise} {dvdd} {first+41*gap+overlap} {dvdd} {first+41*gap+overlap+rise} 0)
rsel_b12 drive_b12 sel_b12 1k
vsel_b13 drive_b13 0 pwl(0 0 {first+24*gap} 0 {first+24*gap+rise} {dvdd} {first+26*gap+overlap} {dvdd} {first+26*gap+overlap+rise} 0 {first+37*gap} 0 {first+37*gap+rise} {dvdd} {first+39*gap+overlap} {dvdd} {first+39*gap+overlap+rise} 0)
rsel_b13 drive_b13 sel_b13 1k
vsel_b14 drive_b14 0 pwl(0 0 {first+26*gap} 0 {first+26*gap+rise} {dvdd} {first+28*gap+overlap} {dvdd} {first+28*gap+overlap+rise} 0 {first+35*gap} 0 {first+35*gap+rise} {dvdd} {first+37*gap+overlap} {dvdd} {first+37*gap+overlap+rise} 0)
rsel_b14 drive_b14 sel_b14 1k
vsel_b15 drive_b15 0 pwl(0 0 {first+28*gap} 0 {first+28*gap+rise} {dvdd} {first+30*gap+overlap} {dvdd} {first+30*gap+overlap+rise} 0 {first+33*gap} 0 {first+33*gap+rise} {dvdd} {first+35*gap+overlap} {dvdd} {first+35*gap+overlap+rise} 0)
rsel_b15 drive_b15 sel_b15 1k

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

* operating point hint
.include benches/op_hint.inc

.save v(xphase0.src_p) v(xphase0.src_n) v(out_p) v(out_n) v(vdda) i(vpi)
+ v(xdut.ga0) v(xdut.ga1) v(xdut.ga2) v(xdut.ga3) v(xdut.ga4) v(xdut.ga5) v(xdut.ga6) v(xdut.ga7) v(xdut.ga8) v(xdut.ga9) v(xdut.ga10) v(xdut.ga11) v(xdut.ga12) v(xdut.ga13) v(xdut.ga14) v(xdut.ga15) v(xdut.gb0) v(xdut.gb1) v(xdut.gb2) v(xdut.gb3) v(xdut.gb4) v(xdut.gb5) v(xdut.gb6) v(xdut.gb7) v(xdut.gb8) v(xdut.gb9) v(xdut.gb10) v(xdut.gb11) v(xdut.gb12) v(xdut.gb13) v(xdut.gb14) v(xdut.gb15) 

* KLU is about a third faster here than the default solver on this size of circuit. Newton stops at
* reltol 1e-3 and the step limit is 6 ps, as in rotate, which leaves edges, load dip and overlap as
* they were at 1e-4 and 5 ps.
.option klu reltol=1e-3
.tran 1p {stop} 0 6p

.control
run
echo "first $&first gap $&gap period $&period" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata steps.dat v(xphase0.src_p) v(xphase0.src_n) v(out_p) v(out_n) v(vdda) i(vpi) v(xdut.ga0) v(xdut.ga1) v(xdut.ga2) v(xdut.ga3) v(xdut.ga4) v(xdut.ga5) v(xdut.ga6) v(xdut.ga7) v(xdut.ga8) v(xdut.ga9) v(xdut.ga10) v(xdut.ga11) v(xdut.ga12) v(xdut.ga13) v(xdut.ga14) v(xdut.ga15) v(xdut.gb0) v(xdut.gb1) v(xdut.gb2) v(xdut.gb3) v(xdut.gb4) v(xdut.gb5) v(xdut.gb6) v(xdut.gb7) v(xdut.gb8) v(xdut.gb9) v(xdut.gb10) v(xdut.gb11) v(xdut.gb12) v(xdut.gb13) v(xdut.gb14) v(xdut.gb15) 
.endc

.end
