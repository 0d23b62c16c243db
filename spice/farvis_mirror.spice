.subckt farvis_mirror vdd vss a d5 ncas b x t pbias pcas

* every pmos unit is w/l 3 at about 3 uA, the overdrive of the old 4u/4u unit at 1 uA
* 16 um2 a unit keeps the gate area on pbias near 230 um2, so its tunnelling stays a tenth of a percent of I1
* each unit and each cascode is two fingers of half width, one either side of the row's middle

* input, diode-connected through its cascode
xm3a n3 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm3b n3 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm3ca pbias pcas n3 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm3cb pbias pcas n3 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u

* regulated nmos cascode on m5, without it I1 follows vdd through the output conductance of m5
* w/l 3 so that its vgs leaves m10c 100 mV out of triode at slow_cold
xm5c pbias ncas d5 vss sg13_lv_nmos w=24u l=8u ad=8.16p as=8.16p pd=48.7u ps=48.7u

* 4 I1 into b, four units (eight fingers) for the density ratio of m2
xm4a n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4b n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4c n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4d n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4e n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4f n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4g n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4h n4 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm4ca b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm4cb b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm4cc b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm4cd b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm4ce b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm4cf b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm4cg b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm4ch b pcas n4 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u

* I1 into the top of the vref string
xm6a n6 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm6b n6 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm6ca x pcas n6 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm6cb x pcas n6 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u

* I1 into the vtemp string
xm7a n7 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm7b n7 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm7ca t pcas n7 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm7cb t pcas n7 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u

* cascode bias, w/l a quarter of the unit (wide-swing)
* l=4u against the units' 2.3u raises its vsg, which leaves the units 140 mV out of triode at slow_cold
xm8 pcas pcas vdd vdd sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm9 pcas a vss vss sg13_lv_nmos w=13.5u l=1.5u ad=4.59p as=4.59p pd=27.7u ps=27.7u

* cascode regulation, 1.12 I1 into ncas for m11 in the core, which holds d5 at a against the supply
* a plain cascode left d5 moving 15 to 35 mV/V, which the loop turned into 40 dB of supply rejection
* the large gate of m5c on ncas is the dominant pole of this local loop
* m10 is 1.12 units wide, so m11 runs denser than m1 and d5 sits a few mV higher, which
* straightens the ff corners, and its wider fingers sit in the matched row all the same
xm10a n10 pbias vdd vdd sg13_lv_pmos w=3.865u l=2.3u ad=1.31p as=1.31p pd=8.41u ps=8.41u
xm10b n10 pbias vdd vdd sg13_lv_pmos w=3.865u l=2.3u ad=1.31p as=1.31p pd=8.41u ps=8.41u
xm10ca ncas pcas n10 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xm10cb ncas pcas n10 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
.ends farvis_mirror
