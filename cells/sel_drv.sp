* Select line driver, dvdd to vdda
.subckt sel_drv in kill mission out out_b dvdd vdda vss

* input inverter
xin_n in_b in vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u    $ sinks the shift_b discharge through outb_n
xin_p in_b in dvdd dvdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ 80 um of gates plus the outb_n source

* enable gate
* The source of gate_p and the gate of outb_n sit on the mission rail from tm_buf, which falls to 0 V
* in test mode, so no series kill device is needed. kill_n holds enable low meanwhile.
xgate_p enable in_b mission dvdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ precharges out through out_n while shift_b falls
xgate_n enable in_b vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.64u pd=51.04u         $ sinks the out discharge, 10 mA peak
xkill_n enable kill vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.64u pd=51.04u         $ as gate_n

* level shifter and gate drive
* shift_b is the gate of out_p. outb_n is switched at its source by in_b, so the rise does not
* wait for enable. release_p pulls shift_b up whenever enable is low. With dvdd down the mission rail
* is down too, and enable rests at a junction drop or below, so release_p still holds shift_b at vdda
* and out_p cannot win the power-up race.
xout_n out vdda enable vss sg13_hv_nmos w=90u l=0.45u ng=30 as=18p ad=17.1p ps=108u pd=101.4u             $ gate on vdda, low with enable or dvdd. Beats out_p under kill at slow_cold
xout_p out shift_b vdda vdda sg13_hv_pmos w=96u l=0.4u ng=24 as=19.4p ad=18.2p ps=113.7u pd=105.1u          $ switch gate from 0.9 V to 0.95 vdda in 110 ps
xoutb_n shift_b mission in_b vss sg13_hv_nmos w=120u l=0.45u ng=40 as=23.7p ad=22.8p ps=141.8u pd=135.2u $ Vgs only dvdd, shift_b down in 150 ps
xrelease_p shift_b enable vdda vdda sg13_hv_pmos w=12u l=0.4u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u       $ small, so outb_n wins from the start of the rise. 12 uA at fast_hot with enable high

* complementary output
* out_b is an inverter on out rather than shift_b, which the small release_p pulls up slowly.
* The dummy switch on out_b must turn on as the old switch turns off, or it moves an emitter node that
* still carries the other tail after the code is measured. With dvdd down out rests low, so out_b
* rests at vdda and the mission switches stay on.
xinvert_p out_b out vdda vdda sg13_hv_pmos w=64u l=0.4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ half of out_p for the half-size dummy, up 150 ps after out falls
xinvert_n out_b out vss vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u     $ dummy off as the new switch turns on

* wire load
cw_in_b in_b vss 5f              $ 50 um of metal1 and metal2 along the outb_n source fingers
cw_enable enable vss 4f          $ 40 um of metal1 along the out_n source fingers
cw_shift_b shift_b vss 6f        $ 60 um of metal1 and metal2 across the out_p gate fingers
cw_out out vss 3f                $ 30 um of metal1 from the out_n and out_p drains to the inverter gates
cw_out_b out_b vss 3f            $ 30 um of metal1 along the inverter drains
.ends sel_drv
