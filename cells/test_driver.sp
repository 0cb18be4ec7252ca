* Test line driver, dvdd to vdda
.subckt test_driver in out out_b dvdd vdda vss

* input inverter and enable
xin_n in_b in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ sinks the out_b discharge through shift_n, speed does not matter
xin_p in_b in dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ as in_n
xenable_n enable in_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks the out discharge through out_n
xenable_p enable in_b dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as enable_n

* level shifter
* The test lines change only at test-mode steps tens of microseconds apart, so out_b is the
* shifter's own node and there is no kill. release_p holds out_b at vdda whenever enable is low.
* With dvdd down the junctions of the enable inverter clamp enable to about 0.7 V, so out_b
* rests at vdda and out low, and every mission switch stays on.
xout_n out vdda enable vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u        $ gate on vdda, small, since out may take a few ns to fall
xout_p out out_b vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u         $ out to 0.85 vdda 1.2 ns after in at slow_cold with a 128 um switch
xshift_n out_b dvdd shift_source vss sg13_hv_nmos w=30u l=0.45u ng=6 as=6.9p ad=5.7p ps=42.9u pd=36.2u $ Vgs only dvdd, holds out_b near 0 V against release_p with block_n in series
xblock_n shift_source vdda in_b vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gate on vdda, Vgs vdda when on, so half of shift_n's resistance

* supply order
* With vdda down and dvdd up, shift_n alone would pass in_b onto out_b, a drain in release_p's
* n-well on vdda, and feed dvdd into vdda. block_n, gated by vdda, opens that path.
xrelease_p out_b enable vdda vdda sg13_hv_pmos w=48u l=0.4u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ stiff under buf_mission, 16 um cost 1 mVpp of swing. 45 uA at fast_hot with enable high

* wire load
cw_enable enable vss 2f  $ 20 um of metal1 from the enable inverter to the out_n source
cw_out_b out_b vss 3f    $ 30 um of metal1 along the out_p gate and the shift_n drain
cw_shift_source shift_source vss 1f  $ 10 um of metal1 between shift_n and block_n
.ends test_driver
