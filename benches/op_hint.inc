* Operating point hint for the whole circuit

* Some mismatch samples at slow_cold find no operating point without it.
.nodeset v(xdut.nbias)=0.9 v(xdut.xbias.master)=0.9 v(xdut.pi_p)={vdd-0.23} v(xdut.pi_n)={vdd-0.23}
.nodeset v(xdut.xcore.tail_a)={vdd-1.15} v(xdut.xcore.tail_b)={vdd-1.15}
.nodeset v(xdut.xcore.emitter0)={vdd-1} v(xdut.xcore.emitter1)={vdd-1} v(xdut.xcore.emitter2)={vdd-1} v(xdut.xcore.emitter3)={vdd-1} v(xdut.xcore.emitter4)={vdd-1} v(xdut.xcore.emitter5)={vdd-1} v(xdut.xcore.emitter6)={vdd-1} v(xdut.xcore.emitter7)={vdd-1}
.nodeset v(xdut.xcore.emitter8)={vdd-1} v(xdut.xcore.emitter9)={vdd-1} v(xdut.xcore.emitter10)={vdd-1} v(xdut.xcore.emitter11)={vdd-1} v(xdut.xcore.emitter12)={vdd-1} v(xdut.xcore.emitter13)={vdd-1} v(xdut.xcore.emitter14)={vdd-1} v(xdut.xcore.emitter15)={vdd-1}
