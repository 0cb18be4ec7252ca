* Privane PTAT bias reference
.subckt bias ref_mission ref_test nbias tbus vdda vss

* pmos mirror
xmirror_diode pgate pgate vdda vdda sg13_hv_pmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u $ 10 units of 40u/2u at 25 uA, Vsg 0.99 V at slow_cold
xmirror_core base pgate vdda vdda sg13_hv_pmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u $ same as the diode, feeds the unit npn
xmirror_out ref_out pgate vdda vdda sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 4 units, 100 uA reference
xmirror_sense wake pgate vdda vdda sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ one unit, turns the start-up off

* delta vbe core
xunit_0 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xunit_1 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xunit_2 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xunit_3 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xunit_4 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xunit_5 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xunit_6 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xunit_7 base base vss vss npn13G2 Nx=1 $ 8 instances, 10 % area mismatch each
xeight_0 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_1 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_2 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_3 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_4 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_5 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_6 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_7 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_8 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_9 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_10 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_11 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_12 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_13 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_14 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xeight_15 pgate base emitter_8 vss npn13G2 Nx=4 $ 16 instances of Nx=4 for the 1:8 ratio
xptat emitter_8 vss vss rppd w=4u l=3.16u b=0 $ 223 ohm, 250 uA per branch at tt

* start-up
* The core also rests at zero current. The kick device feeds the unit npn until the sense unit pulls wake high.
xkick base wake vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pushes the core off its zero-current state
xwake_pull wake vdda vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, a few uA against the sense unit

* output switches
xswitch_mission master ref_mission ref_out vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ saturated with the gate at 0 V, cascodes the output
xswitch_test tbus ref_test ref_out vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ twin of the mission switch, same ref_out in both modes

* master and filter
xmaster master master vss vss sg13_hv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ 5 fingers of the 10u/2u tail unit at 20 uA
xfilter_0 master filter_1 vss rppd w=1u l=23.8u b=0 $ 4 straight segments, 24.9 kohm in all with their heads
xfilter_1 filter_1 filter_2 vss rppd w=1u l=23.8u b=0 $ 4 straight segments, 24.9 kohm in all with their heads
xfilter_2 filter_2 filter_3 vss rppd w=1u l=23.8u b=0 $ 4 straight segments, 24.9 kohm in all with their heads
xfilter_3 filter_3 nbias vss rppd w=1u l=23.8u b=0 $ 4 straight segments, 24.9 kohm in all with their heads
xhold_0 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_1 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_2 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_3 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_4 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_5 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_6 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_7 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_8 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_9 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_10 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2
xhold_11 nbias vss cap_cmim w=67u l=67u $ 12 plates, 72.9 pF at cap_bcs; one plate may hold 5625 um2

.ends bias
