farvis_startup block testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/farvis_core.spice
.include ../../spice/farvis_mirror.spice
.include ../../spice/farvis_startup.spice
.temp 27
.param supply = 1.2
.param ramp = 10u
.param tread = 30u
.param with_startup = 1
.csparam ramp = {ramp}
.csparam tread = {tread}
.csparam tstop = {ramp + 50u}

* the operating point takes the dc value, the transient the ramp
vdd vdd 0 dc {supply} pwl(0 0 {ramp} {supply})

xcore 0 a b x d5 ncas t r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 farvis_core
xmirror vdd 0 a d5 ncas b x t pbias pcas farvis_mirror

* start-up behind ammeters
* set with_startup to 0 for the fault run. The core then stays dead at tread at -40 C,
* but at 27 C and above leakage starts it without help.
vstart vdd vdd_start 0
vpbias pbias pbias_start 0
vkick b b_start 0
.if (with_startup == 1)
xstartup vdd_start 0 pbias_start b_start farvis_startup
.endif

* running state for the final operating point
* a uic transient also starts from nodesets, so the same nodes get .ic values of 0 V
.nodeset v(a)=0.25 v(b)=0.3 v(pbias)={supply - 0.55} v(pcas)={supply - 0.75}
.ic v(a)=0 v(b)=0 v(pbias)=0 v(pcas)=0

.options method=gear reltol=1e-4

.control
* the models load here so that the deck also runs from the project root, which has no .spiceinit
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

save v(pbias) v(a) v(b) i(vstart) i(vpbias) i(vkick) @n.xcore.xm1a.nsg13_lv_nmos[ids] @n.xcore.xm1b.nsg13_lv_nmos[ids] @n.xcore.xm1c.nsg13_lv_nmos[ids] @n.xcore.xm1d.nsg13_lv_nmos[ids] @n.xcore.xm1e.nsg13_lv_nmos[ids] @n.xcore.xm1f.nsg13_lv_nmos[ids]
tran 10n $&tstop 0 50n uic
set power_up = $curplot
let i1 = @n.xcore.xm1a.nsg13_lv_nmos[ids] + @n.xcore.xm1b.nsg13_lv_nmos[ids] + @n.xcore.xm1c.nsg13_lv_nmos[ids] + @n.xcore.xm1d.nsg13_lv_nmos[ids] + @n.xcore.xm1e.nsg13_lv_nmos[ids] + @n.xcore.xm1f.nsg13_lv_nmos[ids]

* final values
* the operating point runs after the transient, because a transient with uic that follows an
* operating point starts from that solution instead of from 0 V
op
let pbias_op = v(pbias)
let a_op = v(a)
let b_op = v(b)
let i1_op = @n.xcore.xm1a.nsg13_lv_nmos[ids] + @n.xcore.xm1b.nsg13_lv_nmos[ids] + @n.xcore.xm1c.nsg13_lv_nmos[ids] + @n.xcore.xm1d.nsg13_lv_nmos[ids] + @n.xcore.xm1e.nsg13_lv_nmos[ids] + @n.xcore.xm1f.nsg13_lv_nmos[ids]
set pbias_end = $&pbias_op
set a_end = $&a_op
set b_end = $&b_op
set i1_end = $&i1_op

setplot $power_up
let last = length(time) - 1

* read point
meas tran pbias_read find v(pbias) at=$&tread
meas tran a_read find v(a) at=$&tread
meas tran b_read find v(b) at=$&tread
meas tran i1_read find i1 at=$&tread
let pbias_err_pct = 100*abs(pbias_read/$pbias_end - 1)
let a_err_pct = 100*abs(a_read/$a_end - 1)
let b_err_pct = 100*abs(b_read/$b_end - 1)
let i1_ua = i1_read*1e6
let i1_end_ua = $i1_end*1e6
let i1_ratio = i1_read/$i1_end
let end_gap_pct = 100*abs(v(pbias)[last]/$pbias_end - 1)

* time to 1%
* the last time step at which pbias or a is off by more than 1%, which is tstop for a dead core
let pbias_dev = 100*abs(v(pbias)/$pbias_end - 1)
let a_dev = 100*abs(v(a)/$a_end - 1)
let settle_us = 1e6*vecmax(time*((pbias_dev gt 1) or (a_dev gt 1)))

* start-up currents at the end
* istart and ipbias flow into the start-up, ib flows out of it into b
let istart_na = 1e9*i(vstart)[last]
let ipbias_na = 1e9*i(vpbias)[last]
let ib_na = -1e9*i(vkick)[last]
let kick_peak_ua = 1e6*vecmax(i(vpbias))

echo "pbias_err_pct = $&pbias_err_pct"
echo "a_err_pct = $&a_err_pct"
echo "b_err_pct = $&b_err_pct"
echo "i1_ua = $&i1_ua"
echo "i1_end_ua = $&i1_end_ua"
echo "i1_ratio = $&i1_ratio"
echo "end_gap_pct = $&end_gap_pct"
echo "settle_us = $&settle_us"
echo "istart_na = $&istart_na"
echo "ipbias_na = $&ipbias_na"
echo "ib_na = $&ib_na"
echo "kick_peak_ua = $&kick_peak_ua"
.endc
.end
