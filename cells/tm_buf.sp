* Test-mode kill buffer
.subckt tm_buf tm kill mission dvdd vdda vss

* supply order
* With vdda down, sense is high and forces the kill, so the mission rail is at 0 V. Every sel_drv
* then holds its outb_n off and cannot lift out_b, a drain in an n-well on vdda, from dvdd.
xsense_n sense vdda sense_source vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ gate on vdda, only a flag
xsense_diode sense_source sense_source vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts the trip point by a threshold, so an open vdda floating to 0.35 V still holds the kill
xsense_p sense vdda dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ n-well on dvdd; off once vdda is above dvdd less a threshold

* input stage, tm_b = not (tm or sense)
xin_n tm_b tm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ with in_p about 12 fF on tm
xin_p tm_b tm hold dvdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u       $ twice the inverter's, in series with hold_p
xhold_n tm_b sense vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ as in_n
xhold_p hold sense dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ as in_p

* taper
xtaper1_n tm_1 tm_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u        $ fanout about 5
xtaper1_p tm_1 tm_b dvdd dvdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    $ as taper1_n
xtaper2_n tm_2 tm_1 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u         $ fanout about 5
xtaper2_p tm_2 tm_1 dvdd dvdd sg13_lv_pmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u     $ as taper2_n

* kill line
* Drives the 32 kill_n gates, about 4 pF with wire, and the mission stage.
xkill_n kill tm_2 vss vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u       $ kill falls in about 105 ps at the farthest drivers, slow_cold
xkill_p kill tm_2 dvdd dvdd sg13_lv_pmos w=240u l=0.13u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u     $ kill rises in about 160 ps at the farthest drivers, slow_cold

* mission rail
* The rail supplies every gate_p and holds every outb_n gate, about 10 pF of gate, so it is driven as
* a supply. It follows kill, so the drivers are held low before their enable path opens.
xmission_n mission kill vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u         $ rail down about 0.4 ns after the kill line
xmission_p mission kill dvdd dvdd sg13_lv_pmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u     $ a few ohms, yet about 26 of the 35 mV enable droop at the row's far end (fast_hot) is its own

.ends tm_buf
