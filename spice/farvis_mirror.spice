.subckt farvis_mirror vdd vss a d5 ncas b x t pbias pcas

* every pmos unit is w/l 3 at about 3 uA, the overdrive of the old 4u/4u unit at 1 uA
* 16 um2 a unit keeps the gate area on pbias near 230 um2, so its tunnelling stays a tenth of a percent of I1

* input, diode-connected through its cascode
xm3 n3 pbias vdd vdd sg13_lv_pmos w=6.9u l=2.3u ad=2.35p as=2.35p pd=14.5u ps=14.5u
xm3c pbias pcas n3 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* regulated nmos cascode on m5, without it I1 follows vdd through the output conductance of m5
* w/l 3 so that its vgs leaves m10c 100 mV out of triode at slow_cold
xm5c pbias ncas d5 vss sg13_lv_nmos w=24u l=8u ad=8.16p as=8.16p pd=48.7u ps=48.7u

* 4 I1 into b, four units for the density ratio of m2
xm4a n4 pbias vdd vdd sg13_lv_pmos w=6.9u l=2.3u ad=2.35p as=2.35p pd=14.5u ps=14.5u
xm4b n4 pbias vdd vdd sg13_lv_pmos w=6.9u l=2.3u ad=2.35p as=2.35p pd=14.5u ps=14.5u
xm4c n4 pbias vdd vdd sg13_lv_pmos w=6.9u l=2.3u ad=2.35p as=2.35p pd=14.5u ps=14.5u
xm4d n4 pbias vdd vdd sg13_lv_pmos w=6.9u l=2.3u ad=2.35p as=2.35p pd=14.5u ps=14.5u
xm4ca b pcas n4 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xm4cb b pcas n4 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xm4cc b pcas n4 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xm4cd b pcas n4 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* I1 into the top of the vref string
xm6 n6 pbias vdd vdd sg13_lv_pmos w=6.9u l=2.3u ad=2.35p as=2.35p pd=14.5u ps=14.5u
xm6c x pcas n6 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* I1 into the vtemp string
xm7 n7 pbias vdd vdd sg13_lv_pmos w=6.9u l=2.3u ad=2.35p as=2.35p pd=14.5u ps=14.5u
xm7c t pcas n7 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* cascode bias, w/l a quarter of the unit (wide-swing)
* l=4u against the units' 2.3u raises its vsg, which leaves the units 140 mV out of triode at slow_cold
xm8 pcas pcas vdd vdd sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm9 pcas a vss vss sg13_lv_nmos w=13.5u l=1.5u ad=4.59p as=4.59p pd=27.7u ps=27.7u

* cascode regulation, 1.12 I1 into ncas for m11 in the core, which holds d5 at a against the supply
* a plain cascode left d5 moving 15 to 35 mV/V, which the loop turned into 40 dB of supply rejection
* the large gate of m5c on ncas is the dominant pole of this local loop
* m10 is 1.12 units wide, so m11 runs denser than m1 and d5 sits a few mV higher, which
* straightens the ff corners, and it is not one of the matched units
xm10 n10 pbias vdd vdd sg13_lv_pmos w=7.73u l=2.3u ad=2.63p as=2.63p pd=16.1u ps=16.1u
xm10c ncas pcas n10 vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* wire loads, estimates
cwpb pbias vss 10f
cwpc pcas vss 10f
cwn3 n3 vss 2f
cwn4 n4 vss 2f
.ends farvis_mirror
