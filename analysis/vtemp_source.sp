farvis VTEMP source resistance
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
vsup vdd 0 {vdd}
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

* 1 A of ac current out of the pin reads the impedance in ohms, and no dc current moves the point
iprobe vtemp 0 dc 0 ac 1

.control
set num_threads=1
foreach code 0 16 31
  alterparam code_tmp = $code
  reset
  op
  if v(alive) < 1
    echo "vtemp_source: core not running at code $code"
    quit 1
  end
  let level = v(vtemp) * 1e3
  echo "vtemp_mv_$code = $&level"

  * at 1 Hz the 1 pF of the pin is 160 GOhm, out of the reading
  ac lin 1 1 1
  let resistance = mag(v(vtemp)) / 1e3
  echo "r_kohm_$code = $&resistance"
end
.endc
.end
