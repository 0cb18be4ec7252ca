* CML buffer swing into the sampler

.include benches/sampler_load.inc

* input from the core
* Each side is the core's output: its steered current into 80 ohm, seen through that 80 ohm with the
* core's 180 fF of output and the 20 fF of wire to the buffer at the pin. The source swings 300 mVpp
* differential at 27 C, and follows absolute temperature as the core's PTAT tails do. Its edges are
* tanh shaped, 32 ps from 10 to 90 % (a 40 ps linear edge), the shape of the phases that switch the
* core's pairs.
* The amplitude rises from zero over the first period, so the buffer pair starts balanced. The kit's
* npn13G2 heats itself with a 5 ns time constant, and a pair that starts with one side fully on
* drifts for tens of nanoseconds.
.param period=200p edge=40p swing=0.3 vcm={vdd-0.25} periods=15 measured=5
.param sharp={2.1972*period/(6.2831853*0.8*edge)} stop={periods*period}
.csparam period={period} periods={periods} measured={measured}
bcore_p core_p 0 v={vcm} + {swing/4}*(temper+273.15)/300.15*min(time/{period}, 1)*tanh({sharp}*sin(2*pi*time/{period}))/tanh({sharp})
bcore_n core_n 0 v={vcm} - {swing/4}*(temper+273.15)/300.15*min(time/{period}, 1)*tanh({sharp}*sin(2*pi*time/{period}))/tanh({sharp})
rcore_p core_p in_p 80
rcore_n core_n in_n 80
ccore_p in_p 0 180f
ccore_n in_n 0 180f
cw_pi_p in_p 0 20f
cw_pi_n in_n 0 20f

* supplies
vbuf vddbuf 0 {vdd}

* bias master
* A bench current into a copy of the bias block's master stands where that block does. The filter
* carries no current, so nbias is the master's gate. The reference is PTAT, so the current follows
* absolute temperature as the core's tails do.
biref 0 nbias i={100u*(temper+273.15)/300.15}
xmaster nbias nbias 0 0 sg13_hv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* mission mode, as the buffer's test driver holds it
vmission mission 0 {vdd}
vtest test 0 0
vtbus tbus 0 0.6

* device under test
xbuf in_p in_n mission test out_p out_n nbias tbus vddbuf 0 cml_buf

.save v(in_p) v(in_n) v(out_p) v(out_n) i(vbuf)

.option klu
.tran 1p {stop} 0 5p

.control
run
echo "period $&period periods $&periods measured $&measured" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata buf_swing.dat v(in_p) v(in_n) v(out_p) v(out_n) i(vbuf)
.endc

.end
