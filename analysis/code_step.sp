farvis code steps
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16 step_ref=1
vsup vdd 0 {vdd}
* the code pins take the drivers below, so those of dut.inc drive open nodes
xdut vdd 0 vref vtemp pref0 pref1 pref2 pref3 pref4 ptmp0 ptmp1 ptmp2 ptmp3 ptmp4 farvis
.include $ROOT/benches/dut.inc
btemp celsius 0 v=temper

* one word steps 0 to 31 at 2 us and back at 22 us with 1 ns edges, the other holds its code
vstep step 0 dc 0 pwl(0 0 2u 0 2.001u 1 22u 1 22.001u 0)
bsref0 sref0 0 v=v(vdd) * (step_ref * v(step) + (1 - step_ref) * bit(code_ref, 0))
rsref0 sref0 pref0 1k
bsref1 sref1 0 v=v(vdd) * (step_ref * v(step) + (1 - step_ref) * bit(code_ref, 1))
rsref1 sref1 pref1 1k
bsref2 sref2 0 v=v(vdd) * (step_ref * v(step) + (1 - step_ref) * bit(code_ref, 2))
rsref2 sref2 pref2 1k
bsref3 sref3 0 v=v(vdd) * (step_ref * v(step) + (1 - step_ref) * bit(code_ref, 3))
rsref3 sref3 pref3 1k
bsref4 sref4 0 v=v(vdd) * (step_ref * v(step) + (1 - step_ref) * bit(code_ref, 4))
rsref4 sref4 pref4 1k
bstmp0 stmp0 0 v=v(vdd) * ((1 - step_ref) * v(step) + step_ref * bit(code_tmp, 0))
rstmp0 stmp0 ptmp0 1k
bstmp1 stmp1 0 v=v(vdd) * ((1 - step_ref) * v(step) + step_ref * bit(code_tmp, 1))
rstmp1 stmp1 ptmp1 1k
bstmp2 stmp2 0 v=v(vdd) * ((1 - step_ref) * v(step) + step_ref * bit(code_tmp, 2))
rstmp2 stmp2 ptmp2 1k
bstmp3 stmp3 0 v=v(vdd) * ((1 - step_ref) * v(step) + step_ref * bit(code_tmp, 3))
rstmp3 stmp3 ptmp3 1k
bstmp4 stmp4 0 v=v(vdd) * ((1 - step_ref) * v(step) + step_ref * bit(code_tmp, 4))
rstmp4 stmp4 ptmp4 1k

.control
set num_threads=1

* VTEMP's local slope at the held code, over 10 K about the corner, hot end first
op
if v(alive) < 1
  echo "code_step: core not running"
  quit 1
end
let corner = v(celsius)
let hot = corner + 5
let cold = corner - 5
dc temp $&hot $&cold -10
let slope = (v(vtemp)[0] - v(vtemp)[1]) / 10
set slope = "$&slope"
let slope_mv = $slope * 1e3
echo "slope_mv_k = $&slope_mv"
let limit = 0.1 * $slope
set limit = "$&limit"

foreach flag 1 0
  alterparam step_ref = $flag
  reset
  if $flag eq 1
    set word = ref
    set stepped = vref
    set held = vtemp
  else
    set word = tmp
    set stepped = vtemp
    set held = vref
  end
  tran 1n 42u 0 20n
  meas tran alive_min min v(alive)
  if alive_min < 1
    echo "code_step: core stopped during the $word steps"
    quit 1
  end
  set wr_singlescale
  wrdata step_{$word}.txt v(vref) v(vtemp)

  * settling of the stepped output to 0.1% of its step, from each edge
  meas tran before find v($stepped) at=1.9u
  meas tran top find v($stepped) at=21.9u
  meas tran after find v($stepped) at=41.9u
  let band = 1e-3 * abs(top - before)
  set band = "$&band"
  let rise = abs(v($stepped) - top)
  let fall = abs(v($stepped) - after)
  meas tran rise_in when rise=$band cross=last from=2u to=21.9u
  meas tran fall_in when fall=$band cross=last from=22u to=41.9u
  let step_mv = (top - before) * 1e3
  let rise_us = (rise_in - 2u) * 1e6
  let fall_us = (fall_in - 22u) * 1e6
  echo "{$stepped}_step_mv_$word = $&step_mv"
  echo "{$stepped}_settle_up_us_$word = $&rise_us"
  echo "{$stepped}_settle_down_us_$word = $&fall_us"

  * disturbance of the held output against its settled value at the start
  let shift = v($held) - v($held)[0]
  meas tran peak max shift from=2u to=42u
  meas tran trough min shift from=2u to=42u
  let worst = peak
  if peak + trough < 0
    let worst = trough
  end
  let worst_mv = worst * 1e3
  echo "{$held}_kick_mv_$word = $&worst_mv"
  if $flag eq 1
    let worst_c = worst / $slope
    let over = abs(shift) gt $limit
    meas tran over_s integ over from=2u to=42u
    let over_us = over_s * 1e6
    echo "vtemp_kick_c_$word = $&worst_c"
    echo "vtemp_over_01c_us_$word = $&over_us"
  end
end
.endc
.end
