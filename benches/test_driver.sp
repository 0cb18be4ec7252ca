* Test line driver levels and change with its switch loads

* schedule
* The select line rises at rise_at and falls at fall_at. Each state's levels are read at its end,
* and each change must be done well inside its window.
.param rise_at=2n fall_at=12n stop=22n edge=50p
.csparam rise_at={rise_at} fall_at={fall_at} stop={stop} vdda_level={vdd} dvdd_level={dvdd}

* supplies
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* select lines from the sequencer, as a standard cell drives them
vsel drive 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {dvdd} {fall_at} {dvdd} {fall_at+edge} 0)
rsel_ref drive in_ref 1k
rsel_ta drive in_ta 1k
rsel_tb drive in_tb 1k
rsel_buf drive in_buf 1k

* switch terminals at their mission levels
vref_out ref_out 0 {vdd-0.45}
vmaster master 0 0.9
vtbus tbus 0 0.6
vtail_core tail_core 0 {vdd-1.15}
vemitter emitter 0 {vdd-1.01}
vtail_buf tail_buf 0 {vdd-1.22}

* devices under test, as the four instances in privane
xdrive_ref in_ref out_ref out_b_ref dvdd vdda 0 test_driver
xdrive_ta in_ta out_ta out_b_ta dvdd vdda 0 test_driver
xdrive_tb in_tb out_tb out_b_tb dvdd vdda 0 test_driver
xdrive_buf in_buf out_buf out_b_buf dvdd vdda 0 test_driver

* reference switches of bias
xref_mission master out_ref ref_out vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xref_test tbus out_b_ref ref_out vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* test switches of pi_core, out_b lines open
xtest_a tbus out_ta tail_core 0 sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u
xtest_b tbus out_tb tail_core 0 sg13_hv_nmos w=128u l=0.45u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u

* test and mission switches of cml_buf
xbuf_test tbus out_buf tail_buf 0 sg13_hv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xbuf_mission emitter out_b_buf tail_buf 0 sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* gate lines
cw_out_ref out_ref 0 15f
cw_out_b_ref out_b_ref 0 15f
cw_out_ta out_ta 0 15f
cw_out_b_ta out_b_ta 0 15f
cw_out_tb out_tb 0 15f
cw_out_b_tb out_b_tb 0 15f
cw_out_buf out_buf 0 15f
cw_out_b_buf out_b_buf 0 15f

.save v(in_ref) v(in_ta) v(in_tb) v(in_buf)
.save v(out_ref) v(out_b_ref) v(out_ta) v(out_b_ta) v(out_tb) v(out_b_tb) v(out_buf) v(out_b_buf)

.tran 1p {stop} 0 5p

.control
run
let high = 0.95 * vdda_level
let low = 0.05 * vdda_level
let half = 0.5 * dvdd_level
let level_end = fall_at - 0.1n
let stop_end = stop - 0.1n
let test_levels = 0
let test_change = 0
let no_change = 0

foreach line ref ta tb buf
  * levels before the rise and at the end of each state
  let out_start = -9
  let out_b_start = -9
  let out_test = -9
  let out_b_test = -9
  let out_mission = -9
  let out_b_mission = -9
  meas tran out_start find v(out_$line) at=$&rise_at
  meas tran out_b_start find v(out_b_$line) at=$&rise_at
  meas tran out_test find v(out_$line) at=$&level_end
  meas tran out_b_test find v(out_b_$line) at=$&level_end
  meas tran out_mission find v(out_$line) at=$&stop_end
  meas tran out_b_mission find v(out_b_$line) at=$&stop_end
  if out_start < -1 | out_b_start < -1 | out_test < -1 | out_b_test < -1 | out_mission < -1 | out_b_mission < -1
    echo "Error: no level read on the $line driver"
  end
  let off_rail = vector(4)
  let off_rail[0] = abs(vdda_level - out_test)
  let off_rail[1] = abs(out_b_test)
  let off_rail[2] = abs(out_mission)
  let off_rail[3] = abs(vdda_level - out_b_mission)
  let line_level = 100 * vecmax(off_rail) / vdda_level
  echo "levels_$line = $&line_level"
  if line_level > test_levels
    let test_levels = line_level
  end

  * change from the input at half dvdd to the last entry of each output into its band
  * An output that starts inside its new band or ends outside it has no such entry, and is
  * reported without a figure.
  let settles = 1
  if out_start >= high | out_test < high | out_b_start <= low | out_b_test > low
    let settles = 0
  end
  if out_test <= low | out_mission > low | out_b_test >= high | out_b_mission < high
    let settles = 0
  end
  if settles = 0
    echo "test_change: an output of the $line driver never settles in its band"
    let no_change = 1
  else
    let in_rise = -1
    let in_fall = -1
    let out_up = -1
    let out_b_down = -1
    let out_down = -1
    let out_b_up = -1
    meas tran in_rise when v(in_$line)=$&half rise=1
    meas tran in_fall when v(in_$line)=$&half fall=1
    meas tran out_up when v(out_$line)=$&high rise=last from=$&rise_at to=$&fall_at
    meas tran out_b_down when v(out_b_$line)=$&low fall=last from=$&rise_at to=$&fall_at
    meas tran out_down when v(out_$line)=$&low fall=last from=$&fall_at to=$&stop
    meas tran out_b_up when v(out_b_$line)=$&high rise=last from=$&fall_at to=$&stop
    if in_rise < 0 | in_fall < 0 | out_up < 0 | out_b_down < 0 | out_down < 0 | out_b_up < 0
      echo "Error: a crossing of the $line driver was not measured"
    end
    let settle = vector(4)
    let settle[0] = out_up - in_rise
    let settle[1] = out_b_down - in_rise
    let settle[2] = out_down - in_fall
    let settle[3] = out_b_up - in_fall
    let line_change = vecmax(settle) * 1e9
    echo "change_$line = $&line_change"
    if line_change > test_change
      let test_change = line_change
    end
  end
end

echo "test_levels = $&test_levels"
if no_change = 0
  echo "test_change = $&test_change"
end
.endc

.end
