* Select driver handover

* schedule
* The new driver's select rises at 1 ns and the old one's falls 400 ps later, as the loop drives them.
.param start=1n overlap=400p rise=50p stop=4n
.csparam vdda_level={vdd} dvdd_level={dvdd}

* supplies
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* kill line and mission rail in mission mode, through the far end of the row's lines
* The kill line is 4 um of Metal3 and the mission rail has TopMetal1 over its Metal3.
vkill kill_src 0 0
rkill kill_src kill 22.4
vmission mission_src 0 {dvdd}
rmission mission_src mission 2.1

* select lines, make before break
vsel_new drive_new 0 pwl(0 0 {start} 0 {start+rise} {dvdd})
rsel_new drive_new in_new 1k
vsel_old drive_old 0 pwl(0 {dvdd} {start+overlap} {dvdd} {start+overlap+rise} 0)
rsel_old drive_old in_old 1k

* drivers under test
xnew in_new kill mission gate_new dummy_new dvdd vdda 0 sel_drv
xold in_old kill mission gate_old dummy_old dvdd vdda 0 sel_drv

* loads: gate line, steering switch and half-size dummy of one core slice
.param emitter=0.85 tail=0.35
vemitter emitter 0 {emitter}
vtail tail 0 {tail}
cline_new gate_new 0 15f
cline_dummy_new dummy_new 0 15f
xswitch_new emitter gate_new tail 0 sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u
xdummy_new emitter dummy_new emitter 0 sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u
cline_old gate_old 0 15f
cline_dummy_old dummy_old 0 15f
xswitch_old emitter gate_old tail 0 sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u
xdummy_old emitter dummy_old emitter 0 sg13_hv_nmos w=64u l=0.45u ng=4 as=14.56p ad=12.16p ps=81.8u pd=65.5u

.save v(in_new) v(in_old) v(gate_new) v(gate_old) v(dummy_new) v(dummy_old) i(vdig) i(vana)
.tran 1p {stop}

.control
run
let on_level = 0.85 * vdda_level
let half = 0.5 * vdda_level
let in_half = 0.5 * dvdd_level

* time the handover at 0.85 vdda
meas tran new_on when v(gate_new)=$&on_level rise=1
meas tran old_off when v(gate_old)=$&on_level fall=1
let overlap_ps = (old_off - new_on) * 1e12
echo "overlap_ps = $&overlap_ps"

* time each dummy gate against its main gate at 0.5 vdda
meas tran new_half when v(gate_new)=$&half rise=1
meas tran new_dummy_half when v(dummy_new)=$&half fall=1
meas tran old_half when v(gate_old)=$&half fall=1
meas tran old_dummy_half when v(dummy_old)=$&half rise=1
let skew_new = abs(new_dummy_half - new_half) * 1e12
let skew_old = abs(old_dummy_half - old_half) * 1e12
let dummy_skew_ps = skew_new
if skew_old > skew_new
  let dummy_skew_ps = skew_old
end
echo "dummy_skew_ps = $&dummy_skew_ps"

* delays from the pin
meas tran new_in when v(in_new)=$&in_half rise=1
meas tran old_in when v(in_old)=$&in_half fall=1
let rise_delay_ps = (new_half - new_in) * 1e12
let fall_delay_ps = (old_half - old_in) * 1e12
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"

* static current of the two selected states, 1.3 ns after the handover
meas tran idd_dvdd_ua find i(vdig) at=3.9n
meas tran idd_vdda_ua find i(vana) at=3.9n
let dvdd_ua = -idd_dvdd_ua * 1e6
let vdda_ua = -idd_vdda_ua * 1e6
echo "static_dvdd_ua = $&dvdd_ua"
echo "static_vdda_ua = $&vdda_ua"
.endc

.end
