* Privane rotation through all 32 codes

.include cells/privane.sp
.include benches/clock_inputs.inc
.include benches/sampler_load.inc
.include benches/seq_held.inc

* schedule
* Code 0 gets the first window, codes 1 to 31 one window each, then code 0 again for the 31 to 0 step.
* A window leaves three clock periods after the old switch is off at slow_cold, and the last two are
* measured. Both windows are whole periods, so every code changes at the same clock phase.
.param first=1.4n code=1.4n overlap=400p rise=50p stop={first+32*code}
.csparam first={first} code={code} period={period}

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
vsel_a0 drive_a0 0 pwl(0 {dvdd} {first+1*code+overlap} {dvdd} {first+1*code+overlap+rise} 0 {first+31*code} 0 {first+31*code+rise} {dvdd})
rsel_a0 drive_a0 sel_a0 1k
vsel_a1 drive_a1 0 pwl(0 0 {first+1*code} 0 {first+1*code+rise} {dvdd} {first+3*code+overlap} {dvdd} {first+3*code+overlap+rise} 0)
rsel_a1 drive_a1 sel_a1 1k
vsel_a2 drive_a2 0 pwl(0 0 {first+3*code} 0 {first+3*code+rise} {dvdd} {first+5*code+overlap} {dvdd} {first+5*code+overlap+rise} 0)
rsel_a2 drive_a2 sel_a2 1k
vsel_a3 drive_a3 0 pwl(0 0 {first+5*code} 0 {first+5*code+rise} {dvdd} {first+7*code+overlap} {dvdd} {first+7*code+overlap+rise} 0)
rsel_a3 drive_a3 sel_a3 1k
vsel_a4 drive_a4 0 pwl(0 0 {first+7*code} 0 {first+7*code+rise} {dvdd} {first+9*code+overlap} {dvdd} {first+9*code+overlap+rise} 0)
rsel_a4 drive_a4 sel_a4 1k
vsel_a5 drive_a5 0 pwl(0 0 {first+9*code} 0 {first+9*code+rise} {dvdd} {first+11*code+overlap} {dvdd} {first+11*code+overlap+rise} 0)
rsel_a5 drive_a5 sel_a5 1k
vsel_a6 drive_a6 0 pwl(0 0 {first+11*code} 0 {first+11*code+rise} {dvdd} {first+13*code+overlap} {dvdd} {first+13*code+overlap+rise} 0)
rsel_a6 drive_a6 sel_a6 1k
vsel_a7 drive_a7 0 pwl(0 0 {first+13*code} 0 {first+13*code+rise} {dvdd} {first+15*code+overlap} {dvdd} {first+15*code+overlap+rise} 0)
rsel_a7 drive_a7 sel_a7 1k
vsel_a8 drive_a8 0 pwl(0 0 {first+15*code} 0 {first+15*code+rise} {dvdd} {first+17*code+overlap} {dvdd} {first+17*code+overlap+rise} 0)
rsel_a8 drive_a8 sel_a8 1k
vsel_a9 drive_a9 0 pwl(0 0 {first+17*code} 0 {first+17*code+rise} {dvdd} {first+19*code+overlap} {dvdd} {first+19*code+overlap+rise} 0)
rsel_a9 drive_a9 sel_a9 1k
vsel_a10 drive_a10 0 pwl(0 0 {first+19*code} 0 {first+19*code+rise} {dvdd} {first+21*code+overlap} {dvdd} {first+21*code+overlap+rise} 0)
rsel_a10 drive_a10 sel_a10 1k
vsel_a11 drive_a11 0 pwl(0 0 {first+21*code} 0 {first+21*code+rise} {dvdd} {first+23*code+overlap} {dvdd} {first+23*code+overlap+rise} 0)
rsel_a11 drive_a11 sel_a11 1k
vsel_a12 drive_a12 0 pwl(0 0 {first+23*code} 0 {first+23*code+rise} {dvdd} {first+25*code+overlap} {dvdd} {first+25*code+overlap+rise} 0)
rsel_a12 drive_a12 sel_a12 1k
vsel_a13 drive_a13 0 pwl(0 0 {first+25*code} 0 {first+25*code+rise} {dvdd} {first+27*code+overlap} {dvdd} {first+27*code+overlap+rise} 0)
rsel_a13 drive_a13 sel_a13 1k
vsel_a14 drive_a14 0 pwl(0 0 {first+27*code} 0 {first+27*code+rise} {dvdd} {first+29*code+overlap} {dvdd} {first+29*code+overlap+rise} 0)
rsel_a14 drive_a14 sel_a14 1k
vsel_a15 drive_a15 0 pwl(0 0 {first+29*code} 0 {first+29*code+rise} {dvdd} {first+31*code+overlap} {dvdd} {first+31*code+overlap+rise} 0)
rsel_a15 drive_a15 sel_a15 1k
vsel_b0 drive_b0 0 pwl(0 {dvdd} {first+0*code+overlap} {dvdd} {first+0*code+overlap+rise} 0 {first+30*code} 0 {first+30*code+rise} {dvdd})
rsel_b0 drive_b0 sel_b0 1k
vsel_b1 drive_b1 0 pwl(0 0 {first+0*code} 0 {first+0*code+rise} {dvdd} {first+2*code+overlap} {dvdd} {first+2*code+overlap+rise} 0)
rsel_b1 drive_b1 sel_b1 1k
vsel_b2 drive_b2 0 pwl(0 0 {first+2*code} 0 {first+2*code+rise} {dvdd} {first+4*code+overlap} {dvdd} {first+4*code+overlap+rise} 0)
rsel_b2 drive_b2 sel_b2 1k
vsel_b3 drive_b3 0 pwl(0 0 {first+4*code} 0 {first+4*code+rise} {dvdd} {first+6*code+overlap} {dvdd} {first+6*code+overlap+rise} 0)
rsel_b3 drive_b3 sel_b3 1k
vsel_b4 drive_b4 0 pwl(0 0 {first+6*code} 0 {first+6*code+rise} {dvdd} {first+8*code+overlap} {dvdd} {first+8*code+overlap+rise} 0)
rsel_b4 drive_b4 sel_b4 1k
vsel_b5 drive_b5 0 pwl(0 0 {first+8*code} 0 {first+8*code+rise} {dvdd} {first+10*code+overlap} {dvdd} {first+10*code+overlap+rise} 0)
rsel_b5 drive_b5 sel_b5 1k
vsel_b6 drive_b6 0 pwl(0 0 {first+10*code} 0 {first+10*code+rise} {dvdd} {first+12*code+overlap} {dvdd} {first+12*code+overlap+rise} 0)
rsel_b6 drive_b6 sel_b6 1k
vsel_b7 drive_b7 0 pwl(0 0 {first+12*code} 0 {first+12*code+rise} {dvdd} {first+14*code+overlap} {dvdd} {first+14*code+overlap+rise} 0)
rsel_b7 drive_b7 sel_b7 1k
vsel_b8 drive_b8 0 pwl(0 0 {first+14*code} 0 {first+14*code+rise} {dvdd} {first+16*code+overlap} {dvdd} {first+16*code+overlap+rise} 0)
rsel_b8 drive_b8 sel_b8 1k
vsel_b9 drive_b9 0 pwl(0 0 {first+16*code} 0 {first+16*code+rise} {dvdd} {first+18*code+overlap} {dvdd} {first+18*code+overlap+rise} 0)
rsel_b9 drive_b9 sel_b9 1k
vsel_b10 drive_b10 0 pwl(0 0 {first+18*code} 0 {first+18*code+rise} {dvdd} {first+20*code+overlap} {dvdd} {first+20*code+overlap+rise} 0)
rsel_b10 drive_b10 sel_b10 1k
vsel_b11 drive_b11 0 pwl(0 0 {first+20*code} 0 {first+20*code+rise} {dvdd} {first+22*code+overlap} {dvdd} {first+22*code+overlap+rise} 0)
rsel_b11 drive_b11 sel_b11 1k
vsel_b12 drive_b12 0 pwl(0 0 {first+22*code} 0 {first+22*code+rise} {dvdd} {first+24*code+overlap} {dvdd} {first+24*code+overlap+rise} 0)
rsel_b12 drive_b12 sel_b12 1k
vsel_b13 drive_b13 0 pwl(0 0 {first+24*code} 0 {first+24*code+rise} {dvdd} {first+26*code+overlap} {dvdd} {first+26*code+overlap+rise} 0)
rsel_b13 drive_b13 sel_b13 1k
vsel_b14 drive_b14 0 pwl(0 0 {first+26*code} 0 {first+26*code+rise} {dvdd} {first+28*code+overlap} {dvdd} {first+28*code+overlap+rise} 0)
rsel_b14 drive_b14 sel_b14 1k
vsel_b15 drive_b15 0 pwl(0 0 {first+28*code} 0 {first+28*code+rise} {dvdd} {first+30*code+overlap} {dvdd} {first+30*code+overlap+rise} 0)
rsel_b15 drive_b15 sel_b15 1k

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

* operating point hint
.include benches/op_hint.inc

.save v(xphase0.src_p) v(xphase0.src_n) v(ph_p0) v(ph_n0) v(xdut.pi_p) v(xdut.pi_n) v(out_p) v(out_n)
+ v(sampler_p) v(sampler_n) v(vddbuf) i(vpi) i(vbuf) i(vana) i(vdig)

* solver and tolerances
* KLU is about a third faster here than the default solver on this size of circuit. Newton stops at
* reltol 1e-3 in this deck, which saves an eighth of the iterations and moves each code's phase by
* about 0.05 deg at most, as far as a 4.99 ps step limit moves it. A 6 ps step limit delays every code
* alike by about 0.36 deg and moves the phases, common offset removed, by 0.04 deg at most. Go no
* further, because 8 and 10 ps move them by 0.10 and 0.19 deg, and keep the gear method.
* A gmin factor of 6 in place of ngspice's 10 finds the operating point of every plain run and mismatch
* sample. With the bias and buffer drawn, 5 lost slow_cold samples 2 and 6, and 8 lost the plain
* slow_cold run.
.option klu reltol=1e-3 gminfactor=6
.tran 1p {stop} 0 6p

.control
run
echo "first $&first code $&code period $&period" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata rotate.dat v(xphase0.src_p) v(xphase0.src_n) v(ph_p0) v(ph_n0) v(xdut.pi_p) v(xdut.pi_n) v(out_p) v(out_n) v(sampler_p) v(sampler_n) i(vpi) i(vbuf) i(vana) i(vdig) v(vddbuf)
.endc

.end
