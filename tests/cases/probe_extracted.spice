* the same made-up cell in the form of signoff's extraction: renumbered, one device turned round,
* a shorted dummy added and the wiring as capacitors
.subckt probe vdd vss a b pbias
X0 mid a pbias vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X1 vdd vdd vdd vdd sg13_lv_pmos ad=1.17p pd=7.58u as=1.17p ps=7.58u w=3.45u l=2.3u pre_layout=0
X2 n1 pbias vdd vdd sg13_lv_pmos ad=1.17p pd=7.58u as=1.17p ps=7.58u w=3.45u l=2.3u pre_layout=0
X3 b a n1 vdd sg13_lv_pmos ad=2.04p pd=12.7u as=2.04p ps=12.7u w=6u l=2u pre_layout=0
X4 vdd pbias n1 vdd sg13_lv_pmos ad=1.17p pd=7.58u as=1.17p ps=7.58u w=3.45u l=2.3u pre_layout=0
X5 vss d5 ncas vss sg13_lv_nmos ad=0.76p pd=5.18u as=0.76p ps=5.18u w=2.25u l=1.5u pre_layout=0
Cw0 a vss 1.2e-15
.ends probe
