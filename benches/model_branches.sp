* Privane branch phasors, split state and sensitivities for the model

.include benches/clock_inputs.inc
.include benches/sampler_load.inc
.include benches/model_blocks.inc

* gate drive and steps of this run's schedule
.include drive.inc

* test bus, forced as the tester does
vtbus tbus 0 0.6

.save v(xphase0.src_p) v(xphase0.src_n) v(pi_p) v(pi_n) v(out_p) v(out_n)

.option klu
.tran 1p {stop} 0 5p

.control
run
echo "first $&first code $&code period $&period" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata branches.dat v(xphase0.src_p) v(xphase0.src_n) v(pi_p) v(pi_n) v(out_p) v(out_n)
.endc

.end
