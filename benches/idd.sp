farvis supply current
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

.control
set num_threads=1
* a 50 ns step limit, because the ramp stopped on 'timestep too small' with the extracted core at slow_cold
tran 0.1u 100u 0 0.05u
meas tran alive_end find v(alive) at=100u
if alive_end < 1
  echo "idd: core not running at the end"
  quit 1
end
meas tran supply_a avg i(vsup) from=80u to=100u
let idd = -supply_a * 1e6
echo "idd_ua = $&idd"
.endc
.end
