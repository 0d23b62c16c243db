* hand-written top level, wired from the five leaf cells
.subckt farvis_open vdd vss vref vtemp trim_ref0 trim_ref1 trim_ref2 trim_ref3 trim_ref4 trim_tmp0 trim_tmp1 trim_tmp2 trim_tmp3 trim_tmp4 fb

xcore vss a b x d5 ncas t rtap0 rtap1 rtap2 rtap3 rtap4 rtap5 rtap6 rtap7 rtap8 rtap9 rtap10 rtap11 rtap12 rtap13 rtap14 rtap15 rtap16 rtap17 rtap18 rtap19 rtap20 rtap21 rtap22 rtap23 rtap24 rtap25 rtap26 rtap27 rtap28 rtap29 rtap30 rtap31 ttap0 ttap1 ttap2 ttap3 ttap4 ttap5 ttap6 ttap7 ttap8 ttap9 ttap10 ttap11 ttap12 ttap13 ttap14 ttap15 ttap16 ttap17 ttap18 ttap19 ttap20 ttap21 ttap22 ttap23 ttap24 ttap25 ttap26 ttap27 ttap28 ttap29 ttap30 ttap31 farvis_core
xmirror vdd vss a d5 ncas b x t pbias pcas farvis_mirror
xstartup vdd vss pbias b farvis_startup

xselref vdd vss rtap0 rtap1 rtap2 rtap3 rtap4 rtap5 rtap6 rtap7 rtap8 rtap9 rtap10 rtap11 rtap12 rtap13 rtap14 rtap15 rtap16 rtap17 rtap18 rtap19 rtap20 rtap21 rtap22 rtap23 rtap24 rtap25 rtap26 rtap27 rtap28 rtap29 rtap30 rtap31 trim_ref0 trim_ref1 trim_ref2 trim_ref3 trim_ref4 vsel farvis_tapsel
xbuffer vdd vss vsel vref fb pbias pcas farvis_buffer

xseltmp vdd vss ttap0 ttap1 ttap2 ttap3 ttap4 ttap5 ttap6 ttap7 ttap8 ttap9 ttap10 ttap11 ttap12 ttap13 ttap14 ttap15 ttap16 ttap17 ttap18 ttap19 ttap20 ttap21 ttap22 ttap23 ttap24 ttap25 ttap26 ttap27 ttap28 ttap29 ttap30 ttap31 trim_tmp0 trim_tmp1 trim_tmp2 trim_tmp3 trim_tmp4 vtemp farvis_tapsel
.ends farvis_open

* the buffer loop closes at the pin, so a bench can break it at fb
.subckt farvis vdd vss vref vtemp trim_ref0 trim_ref1 trim_ref2 trim_ref3 trim_ref4 trim_tmp0 trim_tmp1 trim_tmp2 trim_tmp3 trim_tmp4
xmacro vdd vss vref vtemp trim_ref0 trim_ref1 trim_ref2 trim_ref3 trim_ref4 trim_tmp0 trim_tmp1 trim_tmp2 trim_tmp3 trim_tmp4 vref farvis_open
.ends farvis
