.subckt farvis_startup vdd vss pbias b

* sense
* a copy of the mirror unit at the same w/l, small gate to keep its tunnelling into pbias near 50 pA at fast_hot
xmsense sense pbias vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* about 150 fF, many times the few fF that couple sense to vdd as the supply ramps
xcsense sense vss cap_cmim w=10u l=10u

* clear
* 80 um of narrow gate sinks at most 0.25 uA, well under what the sense copy carries once the core conducts
xmclear1 sense kick clear_mid vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmclear2 clear_mid kick vss vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* inverter
* strong pull-up, so sense left partly charged after a supply dip still raises kick
xminvp kick sense vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* weak pull-down, it only has to hold kick at vss
xminvn kick sense vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* kick, from pbias into b
* small, because tens of nA start the loop. Once kick sits at vss both gates are below their sources
* by at least the voltage of b, and the stack cuts the leak into b to a few pA.
xmkick1 pbias kick kick_mid vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmkick2 kick_mid kick b vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends farvis_startup
