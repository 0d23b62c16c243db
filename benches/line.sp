farvis line regulation
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
vsup vdd 0 {vdd}
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

.control
set num_threads=1
* upwards from 1.08 V: the nodesets follow the corner's vdd, and at slow_cold a first point at
* 1.32 V came only from the transient fallback
dc vsup 1.08 1.32 0.01
if vecmin(v(alive)) < 1
  echo "line: core not running at some supply point"
  quit 1
end
let shift = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
echo "vref_shift_mv = $&shift"
.endc
.end
