farvis supply dips
.include $ROOT/spice/farvis.spice
.param code_ref=16 code_tmp=16
* held at vdd for the operating point, then given each dip
vsup vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis
.include $ROOT/benches/dut.inc

.control
set num_threads=1

* running state and final value
op
if v(alive) < 1
  echo "supply_dips: no running state found"
  quit 1
end
let final = v(vref)
set final = "$&final"
let supply = v(vdd)
set supply = "$&supply"

* 50 us at each level, 100 us more after the supply is back
foreach ramp 1 1000
  foreach low 0 500 700
    set name = "{$low}mv_{$ramp}us"
    let level = $low * 1e-3
    let down = 5e-6
    let bottom = down + $ramp * 1e-6
    let up = bottom + 50e-6
    let back = up + $ramp * 1e-6
    let stop = back + 100e-6
    let last = stop - 1e-6
    set level = "$&level"
    set down = "$&down"
    set bottom = "$&bottom"
    set up = "$&up"
    set back = "$&back"
    set stop = "$&stop"
    set last = "$&last"
    alter @vsup[pwl] = [ 0 $supply $down $supply $bottom $level $up $level $back $supply ]

    * steps of at most 0.2 us on the 1 ms ramps, which stopped on 'timestep too small' with
    * steps of 1 us at slow_cold, -40 C
    if $ramp < 20
      tran 10n $stop 0 50n
    else
      tran 0.1u $stop 0 0.2u
    end
    set wr_singlescale
    wrdata dip_{$name}.txt v(vdd) v(vref) v(alive)

    * died, recovered at the end, and the time after the supply is back
    let error = abs(v(vref) - $final) / $final
    meas tran alive_min min v(alive) from=$down to=$back
    meas tran alive_end min v(alive) from=$last to=$stop
    meas tran error_end max error from=$last to=$stop
    meas tran error_max max error from=$down to=$stop
    let died = alive_min lt 1
    let recovered = (alive_end ge 1) * (error_end lt 0.01)
    let error_pct = error_max * 100
    let inside = $down
    if error_max >= 0.01
      meas tran inside when error=0.01 cross=last from=$down to=$stop
    end
    if died
      meas tran started when v(alive)=1 cross=last from=$down to=$stop
      if started > inside
        let inside = started
      end
    end
    let recovery = (inside - $back) * 1e6
    if recovery < 0
      let recovery = 0
    end

    * a VREF that never left the band held it down to the dip's level
    if error_max >= 0.01
      set inside = "$&inside"
      meas tran vdd_in find v(vdd) at=$inside
    else
      let vdd_in = $level
    end
    echo "died_$name = $&died"
    echo "recovered_$name = $&recovered"
    echo "recovery_us_$name = $&recovery"
    echo "vref_error_pct_$name = $&error_pct"
    echo "vdd_in_v_$name = $&vdd_in"
  end
end
.endc
.end
