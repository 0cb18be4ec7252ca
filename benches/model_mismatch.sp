* Privane branch phase against one instance's area for the model

.include benches/clock_inputs.inc
.include benches/sampler_load.inc
.include benches/model_blocks.inc

* both tails held on branch 0
.include drive.inc

* test bus, forced as the tester does
vtbus tbus 0 0.6

* extra area on the p side of branch 0
* An instance beside the four p-side instances of branch 0 with a tenth of an instance's area acts as
* one of them drawn 10 % large, one standard deviation of the kit's mismatch. It starts at a millionth.
xextra pi_n ph_p0 xcore.emitter0 0 npn13G2 Nx=1

.save v(xphase0.src_p) v(xphase0.src_n) v(pi_p) v(pi_n) v(out_p) v(out_n)

.option klu
.tran 1p {stop} 0 5p

.control
alter @q.xextra.qnpn13g2[area]=1e-6
run
set wr_singlescale
set wr_vecnames
wrdata nominal.dat v(xphase0.src_p) v(xphase0.src_n) v(pi_p) v(pi_n) v(out_p) v(out_n)
alter @q.xextra.qnpn13g2[area]=0.1
run
wrdata altered.dat v(xphase0.src_p) v(xphase0.src_n) v(pi_p) v(pi_n) v(out_p) v(out_n)
echo "first $&first code $&code period $&period area 0.1" > schedule.txt
.endc

.end
