* pi_core, extracted by Magic
.subckt pi_core out_p out_n vss
X529 out_n ph_p0 emitter0 vss npn13g2 nx=1
X530 out_n ph_p0 emitter0 vss npn13g2 nx=1
X531 out_n ph_p0 emitter0 vss npn13g2 nx=1
X532 out_n ph_p0 emitter0 vss npn13g2 nx=1
X533 out_n ph_p0 emitter1 vss npn13g2 nx=1
X534 out_n ph_p0 emitter1 vss npn13g2 nx=1
X535 out_n ph_p0 emitter1 vss npn13g2 nx=1
X536 out_n ph_p0 emitter1 vss npn13g2 nx=1
X537 out_n ph_p0 emitter5 vss npn13g2 nx=1
X538 out_n ph_p0 emitter5 vss npn13g2 nx=1
X539 out_n ph_p0 emitter5 vss npn13g2 nx=1
X540 out_n ph_p0 emitter5 vss npn13g2 nx=1
X2 emitter7 gb_off7 emitter7 vss sg13_hv_nmos ad=3.04p pd=16.38u as=59.7p ps=0.677m w=16u l=0.45u pre_layout=0
.ends pi_core
.subckt sampler in_p in_n out_p out_n vdd vss
xq_p1 out_n in_p tail vss npn13G2 Nx=1
.ends sampler
