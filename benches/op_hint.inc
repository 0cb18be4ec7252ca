* Operating point hint for the whole circuit

* Some mismatch samples at slow_cold find no operating point without it. With the extracted core
* the buffer, sampler and bias nodes need a hint too, and with the extracted bias its PTAT resistor and
* its start-up sense as well.
.nodeset v(xdut.nbias)=0.9 v(xdut.xbias.master)=0.9 v(xdut.pi_p)={vdd-0.23} v(xdut.pi_n)={vdd-0.23}
.nodeset v(xdut.xcore.tail_a)={vdd-1.15} v(xdut.xcore.tail_b)={vdd-1.15}
.nodeset v(xdut.xcore.emitter0)={vdd-1} v(xdut.xcore.emitter1)={vdd-1} v(xdut.xcore.emitter2)={vdd-1} v(xdut.xcore.emitter3)={vdd-1} v(xdut.xcore.emitter4)={vdd-1} v(xdut.xcore.emitter5)={vdd-1} v(xdut.xcore.emitter6)={vdd-1} v(xdut.xcore.emitter7)={vdd-1}
.nodeset v(xdut.xcore.emitter8)={vdd-1} v(xdut.xcore.emitter9)={vdd-1} v(xdut.xcore.emitter10)={vdd-1} v(xdut.xcore.emitter11)={vdd-1} v(xdut.xcore.emitter12)={vdd-1} v(xdut.xcore.emitter13)={vdd-1} v(xdut.xcore.emitter14)={vdd-1} v(xdut.xcore.emitter15)={vdd-1}
.nodeset v(out_p)={vdd-0.21} v(out_n)={vdd-0.21} v(xdut.xbuf.emitter)={vdd-1.01} v(xdut.xbuf.tail)={vdd-1.22} v(xdut.xbuf.load_top)={vdd-0.13}
.nodeset v(xdut.xcore.load_top)={vdd-0.13} v(xsampler.tail)={vdd-0.99} v(xdut.xbias.base)=0.8 v(xdut.xbias.pgate)={vdd-0.99} v(xdut.xbias.ref_out)={vdd-0.45}
.nodeset v(xdut.xbias.emitter_8)=0.06 v(xdut.xbias.wake)={vdd}
