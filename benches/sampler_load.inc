* Sampler input pair on the buffer output

* sampler input pair
* The base on out_p has its collector on sampler_n. 200 ohm loads keep its Vbc near zero.
.subckt sampler in_p in_n out_p out_n vdd vss
xq_p1 out_n in_p tail vss npn13G2 Nx=1
xq_p2 out_n in_p tail vss npn13G2 Nx=1
xq_p3 out_n in_p tail vss npn13G2 Nx=1
xq_p4 out_n in_p tail vss npn13G2 Nx=1
xq_n1 out_p in_n tail vss npn13G2 Nx=1
xq_n2 out_p in_n tail vss npn13G2 Nx=1
xq_n3 out_p in_n tail vss npn13G2 Nx=1
xq_n4 out_p in_n tail vss npn13G2 Nx=1
xload_p vdd out_p vss rppd w=2u l=1.54u b=0
xload_n vdd out_n vss rppd w=2u l=1.54u b=0
xtail tail vss vss rppd w=1u l=2.6u b=0
.ends sampler

* The sampler has a supply of its own, so the IP's supply current leaves it out.
vsampler vddsampler 0 {vdd}
xsampler out_p out_n sampler_p sampler_n vddsampler 0 sampler

* route from the buffer's pins to the sampler, outside the IP
cw_out_p out_p 0 30f
cw_out_n out_n 0 30f
