.subckt farvis_mirror vdd vss a d5 ncas b x t pbias pcas

* input, diode-connected through its cascode
xm3 n3 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3c pbias pcas n3 vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* regulated nmos cascode on m5, without it I1 follows vdd through the output conductance of m5
* l=16u for gain, w kept at 8u so that it stays saturated with pbias near 0.45 V at slow_cold
xm5c pbias ncas d5 vss sg13_lv_nmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* 2 I1 into b, two units for the density ratio of m2
xm4a n4 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4b n4 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4ca b pcas n4 vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4cb b pcas n4 vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* I1 into the top of the vref string
xm6 n6 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6c x pcas n6 vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* I1 into the vtemp string
xm7 n7 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm7c t pcas n7 vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cascode bias, w/l a quarter of the unit (wide-swing)
xm8 pcas pcas vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9a pcas a vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9b pcas a vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascode regulation, I1 into ncas for m11 in the core, which holds d5 at a against the supply
* a plain cascode left d5 moving 15 to 35 mV/V, which the loop turned into 40 dB of supply rejection
* the large gate of m5c on ncas is the dominant pole of this local loop
xm10 n10 pbias vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm10c ncas pcas n10 vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire loads, estimates
cwpb pbias vss 10f
cwpc pcas vss 10f
cwn3 n3 vss 2f
cwn4 n4 vss 2f
.ends farvis_mirror
