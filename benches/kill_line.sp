* tm_buf driving the kill line and mission rail across the driver row

.include cells/sel_drv.sp

* schedule
* The row holds code 29 (sel_a14 and sel_b15) from the start. sel_a15 rises at 1 ns and sel_a14
* falls 400 ps later, the loop's step to code 30 at the far end of the row. tm then rises at 4 ns
* and falls at 10 ns. The rail is read 5 ns into test mode.
.param rise=50p overlap=400p step=1n entry=4n leave=10n stop=13n
.param settled={entry+5n}
.csparam supply={dvdd} step={step} entry={entry} settled={settled}

* supplies, and the tail level that the steering switches sit at
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}
vtail tail 0 {vdd-1.15}

* tm from the sequencer's output cell
vtm drive_tm 0 pwl(0 0 {entry} 0 {entry+rise} {dvdd} {leave} {dvdd} {leave+rise} 0)
rtm drive_tm tm 1k
cw_tm tm 0 10f

* device under test
xdut tm kill_0 mission_0 dvdd vdda 0 tm_buf

* One driver's length of the row, 27.25 um of each line, with the driver and the gate lines it
* drives. The kill line is 4 um of Metal3 at 0.103 ohm/sq and 0.16 fF/um. The switch and the
* dummy have source and drain on one node, so they load their gate lines alone.
* The mission rail adds 8 um of TopMetal1 (21 mohm/sq at the high corner, 3.4 squares) in
* parallel with its Metal3, joined at every driver. Metal3 alone let an enable edge droop the
* far end by 95 mV at fast_hot.
.subckt slot sel kill_in kill mission_in mission dvdd vdda tail vss
rkill kill_in kill 0.70
ckill kill vss 4.4f
rmission mission_in mission 0.064
cmission mission vss 7.4f
xdrive sel kill mission out out_b dvdd vdda vss sel_drv
cw_out out vss 15f
cw_out_b out_b vss 15f
xswitch tail out tail vss sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u
xdummy tail out_b tail vss sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u
.ends slot

* select lines, through 1 kohm as from the loop's logic
vsel_on drive_on 0 {dvdd}
vsel_a14 drive_a14 0 pwl(0 {dvdd} {step+overlap} {dvdd} {step+overlap+rise} 0)
vsel_a15 drive_a15 0 pwl(0 0 {step} 0 {step+rise} {dvdd})
rsel_a14 drive_a14 sel_a14 1k
rsel_a15 drive_a15 sel_a15 1k
rsel_b15 drive_on sel_b15 1k
rsel_off 0 sel_off 1k

* the row in branch order, a0 b0 a1 b1 ... a15 b15
xslot1 sel_off kill_0 kill_1 mission_0 mission_1 dvdd vdda tail 0 slot
xslot2 sel_off kill_1 kill_2 mission_1 mission_2 dvdd vdda tail 0 slot
xslot3 sel_off kill_2 kill_3 mission_2 mission_3 dvdd vdda tail 0 slot
xslot4 sel_off kill_3 kill_4 mission_3 mission_4 dvdd vdda tail 0 slot
xslot5 sel_off kill_4 kill_5 mission_4 mission_5 dvdd vdda tail 0 slot
xslot6 sel_off kill_5 kill_6 mission_5 mission_6 dvdd vdda tail 0 slot
xslot7 sel_off kill_6 kill_7 mission_6 mission_7 dvdd vdda tail 0 slot
xslot8 sel_off kill_7 kill_8 mission_7 mission_8 dvdd vdda tail 0 slot
xslot9 sel_off kill_8 kill_9 mission_8 mission_9 dvdd vdda tail 0 slot
xslot10 sel_off kill_9 kill_10 mission_9 mission_10 dvdd vdda tail 0 slot
xslot11 sel_off kill_10 kill_11 mission_10 mission_11 dvdd vdda tail 0 slot
xslot12 sel_off kill_11 kill_12 mission_11 mission_12 dvdd vdda tail 0 slot
xslot13 sel_off kill_12 kill_13 mission_12 mission_13 dvdd vdda tail 0 slot
xslot14 sel_off kill_13 kill_14 mission_13 mission_14 dvdd vdda tail 0 slot
xslot15 sel_off kill_14 kill_15 mission_14 mission_15 dvdd vdda tail 0 slot
xslot16 sel_off kill_15 kill_16 mission_15 mission_16 dvdd vdda tail 0 slot
xslot17 sel_off kill_16 kill_17 mission_16 mission_17 dvdd vdda tail 0 slot
xslot18 sel_off kill_17 kill_18 mission_17 mission_18 dvdd vdda tail 0 slot
xslot19 sel_off kill_18 kill_19 mission_18 mission_19 dvdd vdda tail 0 slot
xslot20 sel_off kill_19 kill_20 mission_19 mission_20 dvdd vdda tail 0 slot
xslot21 sel_off kill_20 kill_21 mission_20 mission_21 dvdd vdda tail 0 slot
xslot22 sel_off kill_21 kill_22 mission_21 mission_22 dvdd vdda tail 0 slot
xslot23 sel_off kill_22 kill_23 mission_22 mission_23 dvdd vdda tail 0 slot
xslot24 sel_off kill_23 kill_24 mission_23 mission_24 dvdd vdda tail 0 slot
xslot25 sel_off kill_24 kill_25 mission_24 mission_25 dvdd vdda tail 0 slot
xslot26 sel_off kill_25 kill_26 mission_25 mission_26 dvdd vdda tail 0 slot
xslot27 sel_off kill_26 kill_27 mission_26 mission_27 dvdd vdda tail 0 slot
xslot28 sel_off kill_27 kill_28 mission_27 mission_28 dvdd vdda tail 0 slot
xslot29 sel_a14 kill_28 kill_29 mission_28 mission_29 dvdd vdda tail 0 slot
xslot30 sel_off kill_29 kill_30 mission_29 mission_30 dvdd vdda tail 0 slot
xslot31 sel_a15 kill_30 kill_31 mission_30 mission_31 dvdd vdda tail 0 slot
xslot32 sel_b15 kill_31 kill_32 mission_31 mission_32 dvdd vdda tail 0 slot

.save v(kill_32) v(mission_32)
.tran 1p {stop} 0 5p

.control
run

* mark every figure failed until its measurement succeeds
let missing = -100
let kill_rise = missing
let kill_fall = missing
let rail_before = missing
let rail_low = missing
let rail_test = missing
let low = 0.1 * supply
let high = 0.9 * supply

* kill edge at the far end, 10 to 90 %
meas tran kill_rise trig v(kill_32) val=$&low rise=1 targ v(kill_32) val=$&high rise=1
meas tran kill_fall trig v(kill_32) val=$&high fall=1 targ v(kill_32) val=$&low fall=1

* rail droop from the enable edge, before test mode
meas tran rail_before find v(mission_32) at=$&step
meas tran rail_low min v(mission_32) from=$&step to=$&entry

* rail in test mode
meas tran rail_test find v(mission_32) at=$&settled

* check each measurement before it is used
if kill_rise gt 0 and kill_fall gt 0
  let rise_ps = 1e12 * kill_rise
  let fall_ps = 1e12 * kill_fall
  let edge_ps = fall_ps
  if rise_ps gt fall_ps
    let edge_ps = rise_ps
  end
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "edge_ps = $&edge_ps"
else
  echo "Error: the kill line at the far end made no full rise and fall"
end
if rail_before gt high and rail_low gt missing
  let droop_mv = 1000 * (rail_before - rail_low)
  echo "droop_mv = $&droop_mv"
else
  echo "Error: the mission rail was not up before test mode"
end
if rail_test gt missing
  let rail_pct = 100 * rail_test / supply
  echo "rail_pct = $&rail_pct"
else
  echo "Error: the mission rail was not read in test mode"
end
.endc

.end
