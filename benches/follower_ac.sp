farvis follower loop gain
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
vsup vdd 0 {vdd}
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

* the follower's loop closes inside the buffer cell, so a current into the selector's output drives
* it and its open-loop gain is taken from the closed-loop response as A = H/(1 - H)
iinject 0 xdut.xmacro.vsel dc 0 ac 1u

.control
set num_threads=1
op
if v(alive) < 1
  echo "follower_ac: core not running"
  quit 1
end
ac dec 40 10 100meg
let h = v(xdut.xmacro.xbuffer.fout) / v(xdut.xmacro.vsel)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
set wr_singlescale
wrdata follower_loop.txt loop_db loop_deg
let gain_db = loop_db[0]
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let pm = 180 + phase_deg
let ugf = ugf_hz / 1e6
echo "follower_pm_deg = $&pm"
echo "follower_ugf_mhz = $&ugf"
echo "follower_gain_db = $&gain_db"
.endc
.end
