* Whole-circuit fixture whose reference frequency, code and enable can be altered during a run
vdd vdd 0 {vdd}
iibias vdd ibias 20u
x ref ibias inj_en code0 code1 code2 code3 code4 code5 code6 lo_ip lo_in lo_qp lo_qn div_out vdd 0 qlo_top
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load
xload_qp lo_qp 0 mixer_load
xload_qn lo_qn 0 mixer_load
cdiv div_out 0 10f

* SAVED VECTORS
* Only what appiqo.session and appiqo.model read back (session.SAVED); the figures of typ were the same
* to the last digit with and without, and the runs no longer keep every node of a long transient.
.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(refsrc) v(vdd) i(vdd) v(x.n2p) v(x.n2n)

* REFERENCE
* The phase in cycles is freq*time + phi. Each move of the reference sets a new freq and the phi
* that keeps the phase continuous at that instant.
vfreq freq 0 dc 300e6
vphi phi 0 dc 0
bref refsrc 0 v = {vdd}*(0.5 + 0.5*tanh(8*sin(2*pi*(v(freq)*time + v(phi)))))
rref refsrc ref 50

* LOGIC PINS
* 50 ps RC on each pin gives edges of about 110 ps when a source is altered
vinj inj_src 0 dc 0
rinj inj_src inj_en 1k
cinj inj_en 0 50f
vcode0 code0_src 0 dc 0
rcode0 code0_src code0 1k
ccode0 code0 0 50f
vcode1 code1_src 0 dc 0
rcode1 code1_src code1 1k
ccode1 code1 0 50f
vcode2 code2_src 0 dc 0
rcode2 code2_src code2 1k
ccode2 code2 0 50f
vcode3 code3_src 0 dc 0
rcode3 code3_src code3 1k
ccode3 code3 0 50f
vcode4 code4_src 0 dc 0
rcode4 code4_src code4 1k
ccode4 code4 0 50f
vcode5 code5_src 0 dc 0
rcode5 code5_src code5 1k
ccode5 code5 0 50f
vcode6 code6_src 0 dc {vdig}
rcode6 code6_src code6 1k
ccode6 code6 0 50f
