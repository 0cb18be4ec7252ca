* Privane top level
.subckt privane ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ test_en tck trst_n out_p out_n tbus vddpi vddbuf vdda dvdd vss

* test-bus sequencer and kill buffer
xseq test_en tck trst_n tm tsel0 tsel1 tsel2 tsel3 dvdd vss seq
xtm_buf tm kill mission dvdd vdda vss tm_buf

* steering drivers, killed in test mode
xdrive_a0 sel_a0 kill_1 mission_1 ga0 ga0_off dvdd vdda vss sel_drv
xdrive_a1 sel_a1 kill_1 mission_1 ga1 ga1_off dvdd vdda vss sel_drv
xdrive_a2 sel_a2 kill_1 mission_1 ga2 ga2_off dvdd vdda vss sel_drv
xdrive_a3 sel_a3 kill_1 mission_1 ga3 ga3_off dvdd vdda vss sel_drv
xdrive_a4 sel_a4 kill_2 mission_2 ga4 ga4_off dvdd vdda vss sel_drv
xdrive_a5 sel_a5 kill_2 mission_2 ga5 ga5_off dvdd vdda vss sel_drv
xdrive_a6 sel_a6 kill_2 mission_2 ga6 ga6_off dvdd vdda vss sel_drv
xdrive_a7 sel_a7 kill_2 mission_2 ga7 ga7_off dvdd vdda vss sel_drv
xdrive_a8 sel_a8 kill_3 mission_3 ga8 ga8_off dvdd vdda vss sel_drv
xdrive_a9 sel_a9 kill_3 mission_3 ga9 ga9_off dvdd vdda vss sel_drv
xdrive_a10 sel_a10 kill_3 mission_3 ga10 ga10_off dvdd vdda vss sel_drv
xdrive_a11 sel_a11 kill_3 mission_3 ga11 ga11_off dvdd vdda vss sel_drv
xdrive_a12 sel_a12 kill_4 mission_4 ga12 ga12_off dvdd vdda vss sel_drv
xdrive_a13 sel_a13 kill_4 mission_4 ga13 ga13_off dvdd vdda vss sel_drv
xdrive_a14 sel_a14 kill_4 mission_4 ga14 ga14_off dvdd vdda vss sel_drv
xdrive_a15 sel_a15 kill_4 mission_4 ga15 ga15_off dvdd vdda vss sel_drv

xdrive_b0 sel_b0 kill_1 mission_1 gb0 gb0_off dvdd vdda vss sel_drv
xdrive_b1 sel_b1 kill_1 mission_1 gb1 gb1_off dvdd vdda vss sel_drv
xdrive_b2 sel_b2 kill_1 mission_1 gb2 gb2_off dvdd vdda vss sel_drv
xdrive_b3 sel_b3 kill_1 mission_1 gb3 gb3_off dvdd vdda vss sel_drv
xdrive_b4 sel_b4 kill_2 mission_2 gb4 gb4_off dvdd vdda vss sel_drv
xdrive_b5 sel_b5 kill_2 mission_2 gb5 gb5_off dvdd vdda vss sel_drv
xdrive_b6 sel_b6 kill_2 mission_2 gb6 gb6_off dvdd vdda vss sel_drv
xdrive_b7 sel_b7 kill_2 mission_2 gb7 gb7_off dvdd vdda vss sel_drv
xdrive_b8 sel_b8 kill_3 mission_3 gb8 gb8_off dvdd vdda vss sel_drv
xdrive_b9 sel_b9 kill_3 mission_3 gb9 gb9_off dvdd vdda vss sel_drv
xdrive_b10 sel_b10 kill_3 mission_3 gb10 gb10_off dvdd vdda vss sel_drv
xdrive_b11 sel_b11 kill_3 mission_3 gb11 gb11_off dvdd vdda vss sel_drv
xdrive_b12 sel_b12 kill_4 mission_4 gb12 gb12_off dvdd vdda vss sel_drv
xdrive_b13 sel_b13 kill_4 mission_4 gb13 gb13_off dvdd vdda vss sel_drv
xdrive_b14 sel_b14 kill_4 mission_4 gb14 gb14_off dvdd vdda vss sel_drv
xdrive_b15 sel_b15 kill_4 mission_4 gb15 gb15_off dvdd vdda vss sel_drv

* test and mission drivers
xdrive_ref tsel0 ref_mission ref_test dvdd vdda vss test_driver
xdrive_ta tsel1 gta gta_off dvdd vdda vss test_driver
xdrive_tb tsel2 gtb gtb_off dvdd vdda vss test_driver
xdrive_buf tsel3 buf_test buf_mission dvdd vdda vss test_driver

* bias
xbias ref_mission ref_test nbias tbus vdda vss bias

* steered stage
xcore ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 ga14 ga15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15
+ ga0_off ga1_off ga2_off ga3_off ga4_off ga5_off ga6_off ga7_off ga8_off ga9_off ga10_off ga11_off ga12_off ga13_off ga14_off ga15_off
+ gb0_off gb1_off gb2_off gb3_off gb4_off gb5_off gb6_off gb7_off gb8_off gb9_off gb10_off gb11_off gb12_off gb13_off gb14_off gb15_off
+ gta gtb pi_p pi_n nbias tbus vddpi vss pi_core

* buffer
xbuf pi_p pi_n buf_mission buf_test out_p out_n nbias tbus vddbuf vss cml_buf

* wire from the sequencer
cw_tm tm vss 10f
cw_tsel0 tsel0 vss 10f
cw_tsel1 tsel1 vss 10f
cw_tsel2 tsel2 vss 10f
cw_tsel3 tsel3 vss 10f

* kill line and mission rail along the drivers
* Each runs the driver row's 872 um from tm_buf past the drivers in branch order, in four sections of
* eight drivers. The kill line is 4 um of Metal3, 22.4 ohm at 0.103 ohm/sq and about 0.16 fF/um. The
* mission rail adds 8 um of TopMetal1 over its Metal3, joined in every driver (2.1 ohm in all at 21
* mohm/sq), because an enable edge at the far end drooped the Metal3 rail alone by 114 mV at fast_hot.
rw_kill_1 kill kill_1 5.6
rw_kill_2 kill_1 kill_2 5.6
rw_kill_3 kill_2 kill_3 5.6
rw_kill_4 kill_3 kill_4 5.6
cw_kill_1 kill_1 vss 35f
cw_kill_2 kill_2 vss 35f
cw_kill_3 kill_3 vss 35f
cw_kill_4 kill_4 vss 35f
rw_mission_1 mission mission_1 0.52
rw_mission_2 mission_1 mission_2 0.52
rw_mission_3 mission_2 mission_3 0.52
rw_mission_4 mission_3 mission_4 0.52
cw_mission_1 mission_1 vss 59f
cw_mission_2 mission_2 vss 59f
cw_mission_3 mission_3 vss 59f
cw_mission_4 mission_4 vss 59f

* wire from the drivers to the core
* About 150 um of Metal2 per gate line at 0.1 fF/um, 15 fF each.
cw_ga0 ga0 vss 15f
cw_ga1 ga1 vss 15f
cw_ga2 ga2 vss 15f
cw_ga3 ga3 vss 15f
cw_ga4 ga4 vss 15f
cw_ga5 ga5 vss 15f
cw_ga6 ga6 vss 15f
cw_ga7 ga7 vss 15f
cw_ga8 ga8 vss 15f
cw_ga9 ga9 vss 15f
cw_ga10 ga10 vss 15f
cw_ga11 ga11 vss 15f
cw_ga12 ga12 vss 15f
cw_ga13 ga13 vss 15f
cw_ga14 ga14 vss 15f
cw_ga15 ga15 vss 15f
cw_gb0 gb0 vss 15f
cw_gb1 gb1 vss 15f
cw_gb2 gb2 vss 15f
cw_gb3 gb3 vss 15f
cw_gb4 gb4 vss 15f
cw_gb5 gb5 vss 15f
cw_gb6 gb6 vss 15f
cw_gb7 gb7 vss 15f
cw_gb8 gb8 vss 15f
cw_gb9 gb9 vss 15f
cw_gb10 gb10 vss 15f
cw_gb11 gb11 vss 15f
cw_gb12 gb12 vss 15f
cw_gb13 gb13 vss 15f
cw_gb14 gb14 vss 15f
cw_gb15 gb15 vss 15f
cw_gta gta vss 15f
cw_gtb gtb vss 15f

* wire from the drivers to the dummy switches
cw_ga0_off ga0_off vss 15f
cw_ga1_off ga1_off vss 15f
cw_ga2_off ga2_off vss 15f
cw_ga3_off ga3_off vss 15f
cw_ga4_off ga4_off vss 15f
cw_ga5_off ga5_off vss 15f
cw_ga6_off ga6_off vss 15f
cw_ga7_off ga7_off vss 15f
cw_ga8_off ga8_off vss 15f
cw_ga9_off ga9_off vss 15f
cw_ga10_off ga10_off vss 15f
cw_ga11_off ga11_off vss 15f
cw_ga12_off ga12_off vss 15f
cw_ga13_off ga13_off vss 15f
cw_ga14_off ga14_off vss 15f
cw_ga15_off ga15_off vss 15f
cw_gb0_off gb0_off vss 15f
cw_gb1_off gb1_off vss 15f
cw_gb2_off gb2_off vss 15f
cw_gb3_off gb3_off vss 15f
cw_gb4_off gb4_off vss 15f
cw_gb5_off gb5_off vss 15f
cw_gb6_off gb6_off vss 15f
cw_gb7_off gb7_off vss 15f
cw_gb8_off gb8_off vss 15f
cw_gb9_off gb9_off vss 15f
cw_gb10_off gb10_off vss 15f
cw_gb11_off gb11_off vss 15f
cw_gb12_off gb12_off vss 15f
cw_gb13_off gb13_off vss 15f
cw_gb14_off gb14_off vss 15f
cw_gb15_off gb15_off vss 15f

* wire from the bias
* About 2 mm of Metal3 from the bias to every tail, and the bias block's share of the test bus.
cw_nbias nbias vss 400f
cw_tbus tbus vss 50f

* wire from the core to the buffer
cw_pi_p pi_p vss 20f
cw_pi_n pi_n vss 20f
.ends privane
