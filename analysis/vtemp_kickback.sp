farvis VTEMP kickback
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
vsup vdd 0 {vdd}
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

* sampling input of the adc
* ideal switches, so that the error is the macro's own and carries no charge injection of a gate.
* The hold capacitor sits at 0 V until 1 us, and the window opens 1 ns after the reset lets go.
vreset reset 0 dc 1 pwl(0 1 1u 1 1.001u 0)
vsample sample 0 dc 0 pwl(0 0 1.002u 0 1.003u 1)
sreset hold 0 reset 0 gate
ssample vtemp hold sample 0 gate
chold hold 0 0.5p
.model gate sw vt=0.5 vh=0.1 ron=1k roff=1e12
btemp celsius 0 v=temper

.control
set num_threads=1
set start = 1.002e-6
set close = 1.003e-6
foreach code 16 31
  alterparam code_tmp = $code
  reset
  op
  if v(alive) < 1
    echo "vtemp_kickback: core not running at code $code"
    quit 1
  end
  let corner = v(celsius)
  set corner = "$&corner"

  * local slope over 10 K about the corner, hot end first
  let hot = $corner + 5
  let cold = $corner - 5
  dc temp $&hot $&cold -10
  let slope = (v(vtemp)[0] - v(vtemp)[1]) / 10
  set slope = "$&slope"
  let slope_mv = $slope * 1e3
  echo "slope_mv_k_$code = $&slope_mv"
  let limit = 0.1 * $slope
  set limit = "$&limit"

  * windows of 0.5 pF, against the settled VTEMP at the start of each run
  * the held value is read as the switch opens, because rshunt and the open switches discharge a
  * hold capacitor of a few fF by 0.1% in 100 ns
  foreach ns 100 300 1000 3000 10000
    let open = $start + $ns * 1e-9
    let shut = open + 1e-9
    let stop = open + 0.02e-6
    set open = "$&open"
    set shut = "$&shut"
    set stop = "$&stop"
    alter @vsample[pwl] = [ 0 0 $start 0 $close 1 $open 1 $shut 0 ]
    tran 1n $stop 0 10n
    let shortfall = v(vtemp)[0] - v(hold)
    meas tran error find shortfall at=$shut
    let error_mv = error * 1e3
    let error_c = error / $slope
    echo "err_mv_{$ns}ns_$code = $&error_mv"
    echo "err_c_{$ns}ns_$code = $&error_c"
  end

  * shortest window, from the last run, whose switch stays closed for 10 us
  meas tran shortfall_max max shortfall from=$start to=$open
  if shortfall_max > $limit
    meas tran inside when shortfall=$limit cross=last from=$start to=$open
    let window = (inside - $start) * 1e6
  else
    let window = 0
  end
  echo "window_01c_us_$code = $&window"

  * largest hold capacitor within 0.1 C after 100 ns, bisected to 3% from 0.1 to 500 fF
  alter @vsample[pwl] = [ 0 0 $start 0 $close 1 1.102e-6 1 1.103e-6 0 ]
  alter chold = 0.1f
  tran 1n 1.12u 0 10n
  let shortfall = v(vtemp)[0] - v(hold)
  meas tran error find shortfall at=1.103u
  if error > $limit
    echo "chold_100ns_ff_$code = none"
  else
    set low = 0.1e-15
    set high = 500e-15
    repeat 8
      let middle = sqrt($low * $high)
      set middle = "$&middle"
      alter chold = $middle
      tran 1n 1.12u 0 10n
      let shortfall = v(vtemp)[0] - v(hold)
      meas tran error find shortfall at=1.103u
      if error > $limit
        set high = $middle
      else
        set low = $middle
      end
    end
    let largest = $low * 1e15
    echo "chold_100ns_ff_$code = $&largest"
  end
  alter chold = 0.5p
end
.endc
.end
