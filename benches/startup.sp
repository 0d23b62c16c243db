farvis start-up
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
* held at vdd for the operating point, then given its ramp from 0 V
vsup vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

.control
set num_threads=1

* final value from the started core at the same corner and codes
op
if v(alive) < 1
  echo "startup: no running state found for the final value"
  quit 1
end
let final = v(vref)
set final_v = "$&final"
let supply = v(vdd)
alter @vsup[pwl] = [ 0 0 10u $&supply ]

* ramp from 0 V, read at 30 us
tran 0.05u 30u
wrdata startup.txt v(vref) v(vdd)
* a core still dead at 30 us prints its error, near 100%, so that the row fails
meas tran vref_30us find v(vref) at=30u
meas tran alive_30us find v(alive) at=30u
echo "alive_30us = $&alive_30us"
let error = 100 * abs(vref_30us - $final_v) / $final_v
echo "vref_err_pct = $&error"
.endc
.end
