* Privane clock buffer to the sampler
.subckt cml_buf in_p in_n mission test out_p out_n nbias tbus vddbuf vss

* load
xload_common vddbuf load_top vss rppd w=12u l=2.67u b=0 $ 64 ohm, output CM 250 mV below vddbuf at tt
xload_p load_top out_p vss rppd w=6u l=2.05u b=0 $ 100 ohm, about 440 mVpp at 2.2 mA, buffer Vbc under 0.3 V
xload_n load_top out_n vss rppd w=6u l=2.05u b=0 $ 100 ohm, about 440 mVpp at 2.2 mA, buffer Vbc under 0.3 V

* switching pair
xpair_p0 out_n in_p emitter vss npn13G2 Nx=1 $ 8 instances a side, Vbe offset 1.6 mV sigma
xpair_p1 out_n in_p emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_p2 out_n in_p emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_p3 out_n in_p emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_p4 out_n in_p emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_p5 out_n in_p emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_p6 out_n in_p emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_p7 out_n in_p emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n0 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n1 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n2 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n3 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n4 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n5 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n6 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw
xpair_n7 out_p in_n emitter vss npn13G2 Nx=1 $ own mismatch draw

* tail and switches
xswitch_mission emitter mission tail vss sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ small drop for the tail Vds, small C on the emitter
xswitch_test tbus test tail vss sg13_hv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ wide, holds the tail Vds near its mission value
xtail tail nbias vss vss sg13_hv_nmos w=1100u l=2u ng=110 as=212p ad=209p ps=1165u pd=1142u $ 110 fingers of the 10u/2u unit, 2.2 mA for swing at slow_cold

.ends cml_buf
