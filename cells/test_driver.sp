* Test line driver, dvdd to vdda
.subckt test_driver in out out_b dvdd vdda vss

* input inverter and enable
xin_n in_b in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u         $ sinks the out_b discharge through block_n; at 2 um out_b fell 1 ns later at slow_cold
xin_p in_b in dvdd dvdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u     $ lifts in_b and the block_n source, so shift_n lets go of out_b; at 4 um in_b rose 0.4 ns after in at slow_cold
xenable_n enable in_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ sinks the out discharge through out_n; at 2 um out fell 1 ns later at slow_cold
xenable_p enable in_b dvdd dvdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ lifts the release_p gate; at 4 um enable trailed in_b by 0.6 ns at slow_cold

* level shifter
* The test lines change only at test-mode steps tens of microseconds apart, so out_b is the
* shifter's own node and there is no kill. release_p holds out_b at vdda whenever enable is low.
* With dvdd down the junctions of the enable inverter clamp enable to about 0.7 V, so out_b
* rests at vdda and out low, and every mission switch stays on.
xout_n out vdda enable vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u            $ gate on vdda, out down in 1 ns at slow_cold with the buffer's 240 um switch
xout_p out out_b vdda vdda sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u             $ out to 0.95 vdda 1.44 ns after in at slow_cold with the buffer's 240 um switch
xshift_n out_b dvdd shift_source vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ Vgs only dvdd, pulls out_b down against release_p with block_n in series
xblock_n shift_source vdda in_b vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u     $ gate on vdda, Vgs vdda when on, so half of shift_n's resistance

* supply order
* With vdda down and dvdd up, shift_n alone would pass in_b onto out_b, a drain in release_p's
* n-well on vdda, and feed dvdd into vdda. block_n, gated by vdda, opens that path.
xrelease_p out_b enable vdda vdda sg13_hv_pmos w=48u l=0.4u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ stiff under buf_mission, 16 um cost 1 mVpp of swing. 45 uA at fast_hot with enable high
.ends test_driver
