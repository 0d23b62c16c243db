* a made-up cell in the form of the project's schematics
.subckt probe vdd vss a b pbias
xm1a n1 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm1b n1 pbias vdd vdd sg13_lv_pmos w=3.45u l=2.3u ad=1.17p as=1.17p pd=7.58u ps=7.58u
xm2 b a n1 vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xmkick1 pbias a mid vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm11a ncas d5 vss vss sg13_lv_nmos w=2.25u l=1.5u ad=0.76p as=0.76p pd=5.18u ps=5.18u
.ends probe
