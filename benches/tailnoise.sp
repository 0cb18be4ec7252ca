* Privane unit-tail noise at 1 MHz

.include cells/privane.sp
.include benches/held_inputs.inc
.include benches/sampler_load.inc
.include benches/seq_held.inc

* supplies
vpi vddpi 0 {vdd}
vbuf vddbuf 0 {vdd}
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* tail A on the test bus
* The sequencer sits in its tail_a state, so every steering switch is killed and tail A's whole output
* current flows in the tester's source through the test switch, a cascode. Its select lines are low and
* tail B's are on branch 0, as in mission mode before the test.
.param seq_state=3
rtest_en drive_on test_en 1k
rtck 0 tck 1k
rtrst_n drive_on trst_n 1k
von drive_on 0 {dvdd}
rsel_a0 0 sel_a0 1k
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

* tester on the bus, and its current as a voltage for .noise
vtbus tbus 0 dc 0.6 ac 1
hsense sense 0 vtbus 1

* device under test
xdut ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd 0 privane

* operating point hint
.include benches/op_hint.inc

.control
op
let tail_ua = -i(vtbus) * 1e6
echo "tail_ua = $&tail_ua"
if tail_ua < 500
  echo "Error: tail A carries $&tail_ua uA on the bus, not a unit tail current"
end
noise v(sense) vtbus lin 1 1meg 1meg
setplot noise1
let noise_pa = onoise_spectrum * 1e12
echo "noise_pa = $&noise_pa"
.endc

.end
