* Eight CML clock phases

* clock phases
* Each phase is a 5 GHz clock of 200 mVpp a side (amplitude 0.1 V peak) through 100 ohm and 30 fF of
* wire. Its edges are tanh shaped with 32 ps from 10 to 90 %, the same as a 40 ps linear edge. A pulse
* source would set a breakpoint at every corner of sixteen waveforms and hold the simulator near 1 ps
* steps.
* The amplitude rises from zero over the first period, so the operating point has every pair balanced.
* The kit's npn13G2 heats itself with a 5 ns time constant, and a pair that starts with one side fully
* on drifts the output's duty cycle by about 1.3 % over the first 20 ns.
.param period=200p edge=40p amplitude=0.1 vcm={vdd-0.25} sharp={2.1972*period/(6.2831853*0.8*edge)}

* unmatched input route
* extra_wire adds that much wire to both inputs of phase extra_phase alone. It is a capacitor of its
* own beside cwire, so that at 0 F every matrix entry and every result stays exactly as before.
.param extra_wire=0 extra_phase=0

.subckt clock_phase pin_p pin_n vss delay=0 extra=0
bsource_p src_p vss v={vcm} + {amplitude}*min(time/{period}, 1)*tanh({sharp}*sin(2*pi*(time-{delay})/{period} - pi*{edge}/{period}))/tanh({sharp})
bsource_n src_n vss v={vcm} - {amplitude}*min(time/{period}, 1)*tanh({sharp}*sin(2*pi*(time-{delay})/{period} - pi*{edge}/{period}))/tanh({sharp})
rsource_p src_p pin_p 100
rsource_n src_n pin_n 100
cwire_p pin_p vss 30f
cwire_n pin_n vss 30f
cextra_p pin_p vss {extra}
cextra_n pin_n vss {extra}
.ends clock_phase

xphase0 ph_p0 ph_n0 0 clock_phase delay={0*period/16} extra={extra_wire*(extra_phase==0)}
xphase1 ph_p1 ph_n1 0 clock_phase delay={1*period/16} extra={extra_wire*(extra_phase==1)}
xphase2 ph_p2 ph_n2 0 clock_phase delay={2*period/16} extra={extra_wire*(extra_phase==2)}
xphase3 ph_p3 ph_n3 0 clock_phase delay={3*period/16} extra={extra_wire*(extra_phase==3)}
xphase4 ph_p4 ph_n4 0 clock_phase delay={4*period/16} extra={extra_wire*(extra_phase==4)}
xphase5 ph_p5 ph_n5 0 clock_phase delay={5*period/16} extra={extra_wire*(extra_phase==5)}
xphase6 ph_p6 ph_n6 0 clock_phase delay={6*period/16} extra={extra_wire*(extra_phase==6)}
xphase7 ph_p7 ph_n7 0 clock_phase delay={7*period/16} extra={extra_wire*(extra_phase==7)}
