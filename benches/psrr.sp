farvis supply rejection
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
vsup vdd 0 dc {vdd} ac 1
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

.control
set num_threads=1
op
if v(alive) < 1
  echo "psrr: core not running"
  quit 1
end
ac dec 10 1 10meg
let rejection = -db(v(vref))
set wr_singlescale
wrdata psrr.txt rejection
meas ac rejection_dc find rejection at=1
meas ac rejection_1mhz find rejection at=1e6
echo "psrr_dc_db = $&rejection_dc"
echo "psrr_1mhz_db = $&rejection_1mhz"
.endc
.end
