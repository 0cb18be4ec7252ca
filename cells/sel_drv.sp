* Select line driver, dvdd to vdda
.subckt sel_drv in kill mission out out_b dvdd vdda vss

* input inverter
xin_n in_b in vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u    $ sinks the out_b discharge through outb_n
xin_p in_b in dvdd dvdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ 80 um of gates plus the outb_n source

* enable gate
* The source of gate_p and the gate of outb_n sit on the mission rail from tm_buf, which falls to 0 V
* in test mode and while vdda is down, so no series kill device is needed. kill_n holds enable low
* meanwhile.
xgate_p enable in_b mission dvdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ precharges out through out_n while out_b falls
xgate_n enable in_b vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.64u pd=51.04u         $ sinks the out discharge
xkill_n enable kill vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.64u pd=51.04u         $ as gate_n

* level shifter and gate drive
* out_b is the gate of out_p and also drives the dummy switch, so no output inverter is needed.
* outb_n is switched at its source by in_b, so the fall does not wait for enable. release_p pulls
* out_b up whenever enable is low, and is wide enough to raise the dummy gate within 150 ps of the
* main gate's fall. With enable high its gate sits at dvdd, so it passes a few uA from vdda in a
* selected driver. With dvdd down the mission rail is down too and enable rests near 0 V, so
* release_p holds out_b at vdda, out low, and the dummy switches on.
xout_n out vdda enable vss sg13_hv_nmos w=60u l=0.45u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u    $ gate on vdda, low with enable or dvdd. Small drain on the gate line
xout_p out out_b vdda vdda sg13_hv_pmos w=72u l=0.4u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u  $ switch gate to 0.85 vdda 400 ps after the pin at slow_cold
xoutb_n out_b mission in_b vss sg13_hv_nmos w=200u l=0.45u ng=50 as=40.4p ad=38p ps=236.2u pd=219u  $ Vgs only dvdd, pulls out_b and the dummy line down against release_p
xrelease_p out_b enable vdda vdda sg13_hv_pmos w=48u l=0.4u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ dummy gate up within 100 ps of the main gate's fall. 44 uA at fast_hot with enable high

.ends sel_drv
