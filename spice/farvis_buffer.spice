.subckt farvis_buffer vdd vss inp out fb pbias pcas

* follower on the selected tap, which can take no dc current, into the divider
* tail, 2u/4u on pbias for about 0.5 uA, the density of the second stage's tail
xft ftail pbias vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pair, four 10u fingers a side in its own n-well at ftail, for the tap's 0.38 to 0.56 V
xf1a fd1 inp ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xf1b fd1 inp ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xf1c fd1 inp ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xf1d fd1 inp ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xf2a fd2 fout ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xf2b fd2 fout ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xf2c fd2 fout ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xf2d fd2 fout ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfpda ftail ftail ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfpdb ftail ftail ftail ftail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* mirror load and second stage, the buffer's unit at a quarter microamp each
xf3 fd2 fd2 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xf4 fd1 fd2 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xf5a fout fd1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xf5b fout fd1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xf5c fout fd1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xf5d fout fd1 vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* load array dummies, two at the ends of each of its three rows
xflda vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfldb vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfldc vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfldd vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xflde vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfldf vss vss vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* second stage source, 1.5 uA, of which the divider takes about a third
* no cascode, because the divider's 0.9 MOhm sets the stage's gain
xf6a fout pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xf6b fout pbias vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* source row dummies, one at each end
xfsda vdd vdd vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfsdb vdd vdd vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* compensation, about 1 pF and a nulling resistor near 1/gm of xf5
xfr fd1 fz vss rhigh w=0.5u l=22u
xfc fz fout cap_cmim w=26u l=26u

* divider of 13 equal rhigh units, 9 under div, so its ratio holds over temperature and corners
* about 0.93 MOhm at tt, which takes 0.47 uA from the tap at 0.44 V
xd12 fout dv12 vss rhigh w=0.5u l=22u
xd11 dv12 dv11 vss rhigh w=0.5u l=22u
xd10 dv11 dv10 vss rhigh w=0.5u l=22u
xd9 dv10 div vss rhigh w=0.5u l=22u
xd8 div dv8 vss rhigh w=0.5u l=22u
xd7 dv8 dv7 vss rhigh w=0.5u l=22u
xd6 dv7 dv6 vss rhigh w=0.5u l=22u
xd5 dv6 dv5 vss rhigh w=0.5u l=22u
xd4 dv5 dv4 vss rhigh w=0.5u l=22u
xd3 dv4 dv3 vss rhigh w=0.5u l=22u
xd2 dv3 dv2 vss rhigh w=0.5u l=22u
xd1 dv2 dv1 vss rhigh w=0.5u l=22u
xd0 dv1 vss vss rhigh w=0.5u l=22u
xdd1 vss vss vss rhigh w=0.5u l=22u
xdd2 vss vss vss rhigh w=0.5u l=22u

* main buffer, from the divided node to the pin

* tail, 4u/4u on pbias for about 1 uA
xmt tail pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair, w/l 80 per side for weak inversion, own n-well at tail
* eight 10u fingers a side, because the kit's pmos card loses current per width above about 14u
xm1a d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1b d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1c d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1d d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1e d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1f d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1g d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm1h d1 div tail tail sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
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
