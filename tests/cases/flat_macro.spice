* written for tests/test_flat_macro.py: a made-up flat macro with the net names of a flat extraction,
* one resistor a net, so that every node the benches probe exists
.subckt farvis vdd vss vref vtemp trim_ref0 trim_ref1 trim_ref2 trim_ref3 trim_ref4 trim_tmp0 trim_tmp1 trim_tmp2 trim_tmp3 trim_tmp4
X0 xmacro_a vss vss rppd l=2u w=2u b=0
X1 xmacro_b vss vss rppd l=2u w=2u b=0
X2 xmacro_d5 vss vss rppd l=2u w=2u b=0
X3 xmacro_x vss vss rppd l=2u w=2u b=0
X4 xmacro_pbias vss vss rppd l=2u w=2u b=0
X5 xmacro_pcas vss vss rppd l=2u w=2u b=0
X6 xmacro_ncas vss vss rppd l=2u w=2u b=0
X7 xmacro_vsel vss vss rppd l=2u w=2u b=0
X8 xmacro_xbuffer_tail vss vss rppd l=2u w=2u b=0
X9 xmacro_xbuffer_s6 vss vss rppd l=2u w=2u b=0
X10 xmacro_xbuffer_d1 vss vss rppd l=2u w=2u b=0
X11 xmacro_xbuffer_d2 vss vss rppd l=2u w=2u b=0
X12 xmacro_xbuffer_z vss vss rppd l=2u w=2u b=0
X13 xmacro_rtap0 vss vss rppd l=2u w=2u b=0
X14 xmacro_rtap1 vss vss rppd l=2u w=2u b=0
X15 xmacro_rtap2 vss vss rppd l=2u w=2u b=0
X16 xmacro_rtap3 vss vss rppd l=2u w=2u b=0
X17 xmacro_rtap4 vss vss rppd l=2u w=2u b=0
X18 xmacro_rtap5 vss vss rppd l=2u w=2u b=0
X19 xmacro_rtap6 vss vss rppd l=2u w=2u b=0
X20 xmacro_rtap7 vss vss rppd l=2u w=2u b=0
X21 xmacro_rtap8 vss vss rppd l=2u w=2u b=0
X22 xmacro_rtap9 vss vss rppd l=2u w=2u b=0
X23 xmacro_rtap10 vss vss rppd l=2u w=2u b=0
X24 xmacro_rtap11 vss vss rppd l=2u w=2u b=0
X25 xmacro_rtap12 vss vss rppd l=2u w=2u b=0
X26 xmacro_rtap13 vss vss rppd l=2u w=2u b=0
X27 xmacro_rtap14 vss vss rppd l=2u w=2u b=0
X28 xmacro_rtap15 vss vss rppd l=2u w=2u b=0
X29 xmacro_rtap16 vss vss rppd l=2u w=2u b=0
X30 xmacro_rtap17 vss vss rppd l=2u w=2u b=0
X31 xmacro_rtap18 vss vss rppd l=2u w=2u b=0
X32 xmacro_rtap19 vss vss rppd l=2u w=2u b=0
X33 xmacro_rtap20 vss vss rppd l=2u w=2u b=0
X34 xmacro_rtap21 vss vss rppd l=2u w=2u b=0
X35 xmacro_rtap22 vss vss rppd l=2u w=2u b=0
X36 xmacro_rtap23 vss vss rppd l=2u w=2u b=0
X37 xmacro_rtap24 vss vss rppd l=2u w=2u b=0
X38 xmacro_rtap25 vss vss rppd l=2u w=2u b=0
X39 xmacro_rtap26 vss vss rppd l=2u w=2u b=0
X40 xmacro_rtap27 vss vss rppd l=2u w=2u b=0
X41 xmacro_rtap28 vss vss rppd l=2u w=2u b=0
X42 xmacro_rtap29 vss vss rppd l=2u w=2u b=0
X43 xmacro_rtap30 vss vss rppd l=2u w=2u b=0
X44 xmacro_rtap31 vss vss rppd l=2u w=2u b=0
X45 xmacro_xbuffer_ftail vss vss rppd l=2u w=2u b=0
X46 xmacro_xbuffer_fd1 vss vss rppd l=2u w=2u b=0
X47 xmacro_xbuffer_fd2 vss vss rppd l=2u w=2u b=0
X48 xmacro_xbuffer_fz vss vss rppd l=2u w=2u b=0
X49 xmacro_xbuffer_fout vss vss rppd l=2u w=2u b=0
.ends farvis
