.subckt farvis_buffer vdd vss inp out fb pbias pcas

* tail, 4u/4u on pbias for about 1 uA, 50 mV out of triode at slow_cold with 0.53 V in
xmt tail pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair, w/l 80 per side for weak inversion, own n-well at tail
* eight 10u fingers a side, because the kit's pmos card loses current per width above about 14u
xm1a d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1b d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1c d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1d d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1e d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1f d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1g d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1h d1 inp tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2a d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2b d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2c d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2d d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2e d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2f d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2g d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2h d2 fb tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* pair dummies at the row ends, tied to tail in the pair's well
xmpda tail tail tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmpdb tail tail tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* mirror load, long and narrow for low gds against the pair's gm
xm3 d2 d2 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4 d1 d2 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* second stage, ten mirror units so d1 sits at the mirror's vgs
xm5a out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5b out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5c out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5d out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5e out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5f out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5g out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5h out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5i out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5j out d1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* load array dummies, two at the ends of each of its three rows
xmlda vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmldb vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmldc vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmldd vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmlde vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmldf vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* second stage source, five 4u/4u units on pbias for about 5 uA
xm6a s6 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6b s6 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6c s6 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6d s6 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6e s6 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6da vdd vdd vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6db vdd vdd vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second stage cascode, wide for low vsg so xm6 keeps its vdsat
xm7a out pcas s6 vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm7b out pcas s6 vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm7c out pcas s6 vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm7da vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm7db vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* nulling resistor, about 18 kohm, puts the zero near the output pole
* seven 10u units in series, stacked beside the capacitor
xr1a d1 r1 vss rppd w=1u l=10u
xr1b r1 r2 vss rppd w=1u l=10u
xr1c r2 r3 vss rppd w=1u l=10u
xr1d r3 r4 vss rppd w=1u l=10u
xr1e r4 r5 vss rppd w=1u l=10u
xr1f r5 r6 vss rppd w=1u l=10u
xr1g r6 z vss rppd w=1u l=10u

* miller capacitor, 3.75 pF for about 1.2 MHz loop crossing, bottom plate on out
xc1 z out cap_cmim w=50u l=50u

.ends farvis_buffer
