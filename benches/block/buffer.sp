farvis_buffer block testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/farvis_buffer.spice
.temp 27
.param supply = 1.2
.param vtap = 0.434
* tight tolerances for microvolt offsets
.options reltol=1e-5 vntol=1e-8

vdd vdd 0 dc {supply} ac 0
vbuf vdd vddbuf 0

* mirror emulation at the density of its units, 2.9 uA of I1 in w/l 3, following T^1.17
xpb pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpc pcas pcas vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
bpb pbias 0 i = 0.98u*((temper + 273.15)/300.15)^1.17
bpc pcas 0 i = 0.98u*((temper + 273.15)/300.15)^1.17

* tap selector output impedance
vin in 0 dc {vtap} ac 1
rin in inp 500k

xbuf vddbuf 0 inp out out pbias pcas farvis_buffer
cload out 0 5p

.control
set num_threads=1
save v(in) v(inp) v(out) v(xbuf.fout) v(xbuf.div) i(vbuf) @n.xbuf.xft.nsg13_lv_pmos[vds] @n.xbuf.xft.nsg13_lv_pmos[vdss]

* divider ratio, 9 of 13 units
let ratio = 9/13

* operating point
op
let idd_ua = i(vbuf)*1e6
let offset_mv = (v(out) - ratio*v(inp))*1e3
let follower_offset_mv = (v(xbuf.fout) - v(inp))*1e3
if abs(offset_mv) > 5
  echo "error: output not settled"
  quit 1
end
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "follower_offset_mv = $&follower_offset_mv"

* loop gains
* Both loops are tied inside the cell, so each loop gain is taken from its
* closed-loop response as T = H/(1 - H). Crossing and margin match an L-C break
* of the inverting gate, but at low frequency the pair's common-mode path adds
* to H, and the gain reads 1 to 3 dB above the open-loop gain.
ac dec 50 0.1 1g
let h = v(xbuf.fout)/v(inp)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf = -1
let phase = 1000
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_deg at=ugf
if ugf < 0
  echo "error: no follower loop crossing"
  quit 1
end
let follower_pm_deg = 180 + phase
let follower_ugf_mhz = ugf/1e6
let follower_gain_db = loop_db[0]
echo "follower_pm_deg = $&follower_pm_deg"
echo "follower_ugf_mhz = $&follower_ugf_mhz"
echo "follower_gain_db = $&follower_gain_db"
let h = v(out)/v(xbuf.div)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf = -1
let phase = 1000
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_deg at=ugf
if ugf < 0
  echo "error: no buffer loop crossing"
  quit 1
end
let pm_deg = 180 + phase
let ugf_mhz = ugf/1e6
let gain_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"

* supply rejection
alter vin ac = 0
alter vdd ac = 1
ac dec 10 0.1 10meg
if length(frequency) <> 81
  echo "error: supply ac failed"
  quit 1
end
let psrr_db = -db(v(out)[0])
echo "psrr_db = $&psrr_db"

* offset over temperature and supply, referred to the output
dc temp -40 125 5
if length(v(out)) <> 34
  echo "error: temperature sweep failed"
  quit 1
end
let offset = v(out) - ratio*v(inp)
let offset_temp_mv = (vecmax(offset) - vecmin(offset))*1e3
echo "offset_temp_mv = $&offset_temp_mv"
dc vdd 1.08 1.32 0.01
if length(v(out)) <> 25
  echo "error: supply sweep failed"
  quit 1
end
let offset = v(out) - ratio*v(inp)
let offset_line_mv = (vecmax(offset) - vecmin(offset))*1e3
echo "offset_line_mv = $&offset_line_mv"

* follower tail headroom at the top of the tap range
alter vin dc = 0.56
op
if abs(v(inp) - 0.56) > 1e-3
  echo "error: no operating point at 0.56 V"
  quit 1
end
let tail_margin_mv = (@n.xbuf.xft.nsg13_lv_pmos[vds] - @n.xbuf.xft.nsg13_lv_pmos[vdss])*1e3
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
