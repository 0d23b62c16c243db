farvis buffer loop gain
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
vsup vdd 0 {vdd}

* the macro with its buffer loop open at fb
.subckt farvis_loop vdd vss vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 fb
xmacro vdd vss vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 fb farvis_open
.ends farvis_loop
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 fb farvis_loop
.include $ROOT/benches/dut.inc

* series voltage injection, accurate because fb drives only gates
vinject fb vref dc 0 ac 1

.control
set num_threads=1

* undamped newton steps from the nodesets exceed 10 V and drive the core's rppd nodes to nan.
* damping shortens only such steps, and the point meets the same tolerances
option nodedamping
op
if v(alive) < 1
  echo "buffer_ac: core not running"
  quit 1
end
ac dec 40 10 100meg
let loop = -v(vref) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
set wr_singlescale
wrdata loop_gain.txt loop_db loop_deg
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let pm = 180 + phase_deg
let ugf = ugf_hz / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
.endc
.end
