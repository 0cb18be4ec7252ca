* Privane blocks for the model's block runs

* supplies
vpi vddpi 0 {vdd}
vbuf vddbuf 0 {vdd}
vana vdda 0 {vdd}

* bias in mission mode
* The reference's mission switch is held on and its test switch off, the levels its test driver gives.
xbias 0 vdda nbias tbus vdda 0 bias

* steered core
xcore ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 ga14 ga15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15
+ ga_off0 ga_off1 ga_off2 ga_off3 ga_off4 ga_off5 ga_off6 ga_off7 ga_off8 ga_off9 ga_off10 ga_off11 ga_off12 ga_off13 ga_off14 ga_off15
+ gb_off0 gb_off1 gb_off2 gb_off3 gb_off4 gb_off5 gb_off6 gb_off7 gb_off8 gb_off9 gb_off10 gb_off11 gb_off12 gb_off13 gb_off14 gb_off15
+ gta gtb pi_p pi_n nbias tbus vddpi 0 pi_core

* buffer in mission mode
xbuf pi_p pi_n vdda 0 out_p out_n nbias tbus vddbuf 0 cml_buf

* wire from the core to the buffer
cw_pi_p pi_p 0 20f
cw_pi_n pi_n 0 20f

* operating point hint
.nodeset v(nbias)=0.9 v(xbias.master)=0.9 v(pi_p)={vdd-0.23} v(pi_n)={vdd-0.23}
.nodeset v(xcore.tail_a)={vdd-1.15} v(xcore.tail_b)={vdd-1.15}
.nodeset v(out_p)={vdd-0.21} v(out_n)={vdd-0.21} v(xbuf.emitter)={vdd-1.01} v(xbuf.tail)={vdd-1.22}
.nodeset v(xsampler.tail)={vdd-0.99} v(xbias.base)=0.8 v(xbias.pgate)={vdd-0.99} v(xbias.ref_out)={vdd-0.45}
