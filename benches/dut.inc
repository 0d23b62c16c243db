* loads and code drivers of the macro under test
* decks name the supply net vdd, place xdut and set code_ref and code_tmp with .param
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

cvref vref 0 5p
cvtemp vtemp 0 1p

* code drivers follow the supply through 1 kOhm, as logic on the same rail would
eref0 dref0 0 vdd 0 {bit(code_ref, 0)}
rref0 dref0 tref0 1k
eref1 dref1 0 vdd 0 {bit(code_ref, 1)}
rref1 dref1 tref1 1k
eref2 dref2 0 vdd 0 {bit(code_ref, 2)}
rref2 dref2 tref2 1k
eref3 dref3 0 vdd 0 {bit(code_ref, 3)}
rref3 dref3 tref3 1k
eref4 dref4 0 vdd 0 {bit(code_ref, 4)}
rref4 dref4 tref4 1k
etmp0 dtmp0 0 vdd 0 {bit(code_tmp, 0)}
rtmp0 dtmp0 ttmp0 1k
etmp1 dtmp1 0 vdd 0 {bit(code_tmp, 1)}
rtmp1 dtmp1 ttmp1 1k
etmp2 dtmp2 0 vdd 0 {bit(code_tmp, 2)}
rtmp2 dtmp2 ttmp2 1k
etmp3 dtmp3 0 vdd 0 {bit(code_tmp, 3)}
rtmp3 dtmp3 ttmp3 1k
etmp4 dtmp4 0 vdd 0 {bit(code_tmp, 4)}
rtmp4 dtmp4 ttmp4 1k

* alive reads 1 at 50 nA of I1, from the drop on r1
* the lowest running I1 is 0.57 uA (make mismatch, 200 samples at tt; 1.07 uA over the corners and
* crossings) and a dead core leaks under 3 nA, so the threshold sits a decade under every running part
.param r1_nominal=22.6k i1_dead=50n
ealive alive 0 xdut.xmacro.b xdut.xmacro.a {1/(r1_nominal*i1_dead)}

* start dc points near the running state, never from the dead one, and the buffer near its
* working point: at slow_cold, -40 C, the operating point failed gmin and source stepping without
* the buffer's nodes and came only from the transient fallback
.nodeset v(xdut.xmacro.a)=0.28 v(xdut.xmacro.b)=0.32 v(xdut.xmacro.d5)=0.3 v(xdut.xmacro.x)=0.5
+ v(xdut.xmacro.pbias)={vdd-0.55} v(xdut.xmacro.pcas)={vdd-0.75} v(xdut.xmacro.ncas)=0.65
+ v(vref)=0.35 v(xdut.xmacro.vsel)=0.35 v(xdut.xmacro.xbuffer.tail)={vdd-0.3}
+ v(xdut.xmacro.xbuffer.s6)={vdd-0.19} v(xdut.xmacro.xbuffer.d1)=0.32 v(xdut.xmacro.xbuffer.d2)=0.32
+ v(xdut.xmacro.xbuffer.z)=0.32 v(xdut.xmacro.xbuffer.ftail)={vdd-0.3} v(xdut.xmacro.xbuffer.fd1)=0.28
+ v(xdut.xmacro.xbuffer.fd2)=0.28 v(xdut.xmacro.xbuffer.fz)=0.28 v(xdut.xmacro.xbuffer.fout)=0.45
