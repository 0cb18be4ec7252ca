* Phase interpolator steered core
.subckt pi_core ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 ga14 ga15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15
+ ga_off0 ga_off1 ga_off2 ga_off3 ga_off4 ga_off5 ga_off6 ga_off7 ga_off8 ga_off9 ga_off10 ga_off11 ga_off12 ga_off13 ga_off14 ga_off15
+ gb_off0 gb_off1 gb_off2 gb_off3 gb_off4 gb_off5 gb_off6 gb_off7 gb_off8 gb_off9 gb_off10 gb_off11 gb_off12 gb_off13 gb_off14 gb_off15
+ gta gtb out_p out_n nbias tbus vddpi vss

* load
xload_common vddpi load_top vss rppd w=8u l=2.03u b=0 $ 75 ohm level shift, output CM vddpi - 0.23 V at tt, lowers the buffer's base
xload_p load_top out_p vss rppd w=4u l=1.0u b=0 $ 80 ohm, 320 mVpp is enough to switch the buffer, keeps pair Vbc low
xload_n load_top out_n vss rppd w=4u l=1.0u b=0 $ matches xload_p

* steered pairs
* Branches 8 to 15 repeat the phases of 0 to 7 with crossed collectors, so every output
* sees one idle base on each side of each phase and the keep-alive currents cancel.
xq0_p0 out_n ph_p0 emitter0 vss npn13G2 Nx=1 $ 4 instances per side against the 10 % IS spread, Vbe 0.90 V at 2 mA cold
xq0_p1 out_n ph_p0 emitter0 vss npn13G2 Nx=1 $ own mismatch draw
xq0_p2 out_n ph_p0 emitter0 vss npn13G2 Nx=1 $ own mismatch draw
xq0_p3 out_n ph_p0 emitter0 vss npn13G2 Nx=1 $ own mismatch draw
xq0_n0 out_p ph_n0 emitter0 vss npn13G2 Nx=1 $ own mismatch draw
xq0_n1 out_p ph_n0 emitter0 vss npn13G2 Nx=1 $ own mismatch draw
xq0_n2 out_p ph_n0 emitter0 vss npn13G2 Nx=1 $ own mismatch draw
xq0_n3 out_p ph_n0 emitter0 vss npn13G2 Nx=1 $ own mismatch draw
xq1_p0 out_n ph_p1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq1_p1 out_n ph_p1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq1_p2 out_n ph_p1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq1_p3 out_n ph_p1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq1_n0 out_p ph_n1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq1_n1 out_p ph_n1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq1_n2 out_p ph_n1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq1_n3 out_p ph_n1 emitter1 vss npn13G2 Nx=1 $ own mismatch draw
xq2_p0 out_n ph_p2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq2_p1 out_n ph_p2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq2_p2 out_n ph_p2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq2_p3 out_n ph_p2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq2_n0 out_p ph_n2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq2_n1 out_p ph_n2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq2_n2 out_p ph_n2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq2_n3 out_p ph_n2 emitter2 vss npn13G2 Nx=1 $ own mismatch draw
xq3_p0 out_n ph_p3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq3_p1 out_n ph_p3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq3_p2 out_n ph_p3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq3_p3 out_n ph_p3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq3_n0 out_p ph_n3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq3_n1 out_p ph_n3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq3_n2 out_p ph_n3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq3_n3 out_p ph_n3 emitter3 vss npn13G2 Nx=1 $ own mismatch draw
xq4_p0 out_n ph_p4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq4_p1 out_n ph_p4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq4_p2 out_n ph_p4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq4_p3 out_n ph_p4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq4_n0 out_p ph_n4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq4_n1 out_p ph_n4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq4_n2 out_p ph_n4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq4_n3 out_p ph_n4 emitter4 vss npn13G2 Nx=1 $ own mismatch draw
xq5_p0 out_n ph_p5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq5_p1 out_n ph_p5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq5_p2 out_n ph_p5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq5_p3 out_n ph_p5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq5_n0 out_p ph_n5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq5_n1 out_p ph_n5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq5_n2 out_p ph_n5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq5_n3 out_p ph_n5 emitter5 vss npn13G2 Nx=1 $ own mismatch draw
xq6_p0 out_n ph_p6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq6_p1 out_n ph_p6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq6_p2 out_n ph_p6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq6_p3 out_n ph_p6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq6_n0 out_p ph_n6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq6_n1 out_p ph_n6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq6_n2 out_p ph_n6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq6_n3 out_p ph_n6 emitter6 vss npn13G2 Nx=1 $ own mismatch draw
xq7_p0 out_n ph_p7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq7_p1 out_n ph_p7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq7_p2 out_n ph_p7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq7_p3 out_n ph_p7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq7_n0 out_p ph_n7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq7_n1 out_p ph_n7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq7_n2 out_p ph_n7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq7_n3 out_p ph_n7 emitter7 vss npn13G2 Nx=1 $ own mismatch draw
xq8_p0 out_p ph_p0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq8_p1 out_p ph_p0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq8_p2 out_p ph_p0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq8_p3 out_p ph_p0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq8_n0 out_n ph_n0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq8_n1 out_n ph_n0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq8_n2 out_n ph_n0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq8_n3 out_n ph_n0 emitter8 vss npn13G2 Nx=1 $ own mismatch draw
xq9_p0 out_p ph_p1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq9_p1 out_p ph_p1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq9_p2 out_p ph_p1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq9_p3 out_p ph_p1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq9_n0 out_n ph_n1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq9_n1 out_n ph_n1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq9_n2 out_n ph_n1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq9_n3 out_n ph_n1 emitter9 vss npn13G2 Nx=1 $ own mismatch draw
xq10_p0 out_p ph_p2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq10_p1 out_p ph_p2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq10_p2 out_p ph_p2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq10_p3 out_p ph_p2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq10_n0 out_n ph_n2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq10_n1 out_n ph_n2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq10_n2 out_n ph_n2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq10_n3 out_n ph_n2 emitter10 vss npn13G2 Nx=1 $ own mismatch draw
xq11_p0 out_p ph_p3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq11_p1 out_p ph_p3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq11_p2 out_p ph_p3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq11_p3 out_p ph_p3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq11_n0 out_n ph_n3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq11_n1 out_n ph_n3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq11_n2 out_n ph_n3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq11_n3 out_n ph_n3 emitter11 vss npn13G2 Nx=1 $ own mismatch draw
xq12_p0 out_p ph_p4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq12_p1 out_p ph_p4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq12_p2 out_p ph_p4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq12_p3 out_p ph_p4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq12_n0 out_n ph_n4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq12_n1 out_n ph_n4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq12_n2 out_n ph_n4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq12_n3 out_n ph_n4 emitter12 vss npn13G2 Nx=1 $ own mismatch draw
xq13_p0 out_p ph_p5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq13_p1 out_p ph_p5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq13_p2 out_p ph_p5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq13_p3 out_p ph_p5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq13_n0 out_n ph_n5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq13_n1 out_n ph_n5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq13_n2 out_n ph_n5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq13_n3 out_n ph_n5 emitter13 vss npn13G2 Nx=1 $ own mismatch draw
xq14_p0 out_p ph_p6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq14_p1 out_p ph_p6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq14_p2 out_p ph_p6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq14_p3 out_p ph_p6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq14_n0 out_n ph_n6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq14_n1 out_n ph_n6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq14_n2 out_n ph_n6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq14_n3 out_n ph_n6 emitter14 vss npn13G2 Nx=1 $ own mismatch draw
xq15_p0 out_p ph_p7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw
xq15_p1 out_p ph_p7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw
xq15_p2 out_p ph_p7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw
xq15_p3 out_p ph_p7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw
xq15_n0 out_n ph_n7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw
xq15_n1 out_n ph_n7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw
xq15_n2 out_n ph_n7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw
xq15_n3 out_n ph_n7 emitter15 vss npn13G2 Nx=1 $ own mismatch draw

* steering switches
* Each switch carries about 100 fC of channel charge. Even with the dummies, a code change still
* dips the load current by about 10 % for part of a period.
xswitch_a0 emitter0 ga0 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ drop 0.115 V at 1 mA, fast_hot
xswitch_b0 emitter0 gb0 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a1 emitter1 ga1 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b1 emitter1 gb1 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a2 emitter2 ga2 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b2 emitter2 gb2 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a3 emitter3 ga3 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b3 emitter3 gb3 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a4 emitter4 ga4 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b4 emitter4 gb4 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a5 emitter5 ga5 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b5 emitter5 gb5 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a6 emitter6 ga6 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b6 emitter6 gb6 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a7 emitter7 ga7 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b7 emitter7 gb7 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a8 emitter8 ga8 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b8 emitter8 gb8 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a9 emitter9 ga9 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b9 emitter9 gb9 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a10 emitter10 ga10 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b10 emitter10 gb10 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a11 emitter11 ga11 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b11 emitter11 gb11 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a12 emitter12 ga12 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b12 emitter12 gb12 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a13 emitter13 ga13 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b13 emitter13 gb13 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a14 emitter14 ga14 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b14 emitter14 gb14 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_a15 emitter15 ga15 tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0
xswitch_b15 emitter15 gb15 tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xswitch_a0

* keep-alive
xkeep0 emitter0 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 5 uA holds an idle emitter within 0.16 V of its active level
xkeep1 emitter1 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep2 emitter2 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep3 emitter3 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep4 emitter4 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep5 emitter5 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep6 emitter6 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep7 emitter7 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep8 emitter8 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep9 emitter9 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep10 emitter10 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep11 emitter11 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep12 emitter12 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep13 emitter13 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep14 emitter14 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0
xkeep15 emitter15 nbias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as xkeep0

* unit tails
xtail_a tail_a nbias vss vss sg13_hv_nmos w=500u l=2u ng=50 as=98p ad=95p ps=539.6u pd=519u $ 50 mirror units of 10u/2u at 20 uA, Vdsat 0.25 V
xtail_b tail_b nbias vss vss sg13_hv_nmos w=500u l=2u ng=50 as=98p ad=95p ps=539.6u pd=519u $ matches xtail_a

* dummy switches
* A half-size dummy on the complementary gate takes back the channel charge that each switch
* puts on its emitter node when it turns off, and gives it when the switch turns on. An idle
* branch's dummy is on, which also evens out the native and midpoint codes.
xdummy_a0 emitter0 ga_off0 emitter0 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ half of a switch, source and drain on the emitter node
xdummy_b0 emitter0 gb_off0 emitter0 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a1 emitter1 ga_off1 emitter1 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b1 emitter1 gb_off1 emitter1 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a2 emitter2 ga_off2 emitter2 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b2 emitter2 gb_off2 emitter2 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a3 emitter3 ga_off3 emitter3 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b3 emitter3 gb_off3 emitter3 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a4 emitter4 ga_off4 emitter4 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b4 emitter4 gb_off4 emitter4 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a5 emitter5 ga_off5 emitter5 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b5 emitter5 gb_off5 emitter5 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a6 emitter6 ga_off6 emitter6 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b6 emitter6 gb_off6 emitter6 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a7 emitter7 ga_off7 emitter7 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b7 emitter7 gb_off7 emitter7 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a8 emitter8 ga_off8 emitter8 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b8 emitter8 gb_off8 emitter8 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a9 emitter9 ga_off9 emitter9 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b9 emitter9 gb_off9 emitter9 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a10 emitter10 ga_off10 emitter10 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b10 emitter10 gb_off10 emitter10 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a11 emitter11 ga_off11 emitter11 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b11 emitter11 gb_off11 emitter11 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a12 emitter12 ga_off12 emitter12 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b12 emitter12 gb_off12 emitter12 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a13 emitter13 ga_off13 emitter13 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b13 emitter13 gb_off13 emitter13 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a14 emitter14 ga_off14 emitter14 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b14 emitter14 gb_off14 emitter14 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_a15 emitter15 ga_off15 emitter15 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0
xdummy_b15 emitter15 gb_off15 emitter15 vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u $ as xdummy_a0

* test switches
xtest_a tbus gta tail_a vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ low drop keeps the tail Vds in test near its mission value
xtest_b tbus gtb tail_b vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ as xtest_a

.ends pi_core
