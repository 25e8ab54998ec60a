qlo free-running frequency at every code
.include spice/ring_core.spice
.include spice/qlo_top.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* Each code is held 20 ns and read over its last 8 ns, because vbp takes about 12 ns at tt, and more at
* ss_hot, to recover from the glitch of a major transition.
* The code pins count up from 0, one code every tcode, after tstart for the ring to start. Each pin is
* driven through 1 kohm and 50 fF, as the logic's pins are in the session fixture. The run stops as code
* 127 ends, because the pins' breakpoints where the count wraps stopped the transient with too small a
* timestep.
.param tstart=150n tcode=20n tedge=100p

vref refsrc 0 pulse(0 {vdd} 0 150p 150p 1.517n 3.333n)
rref refsrc ref 50
vinj inj_en 0 0
vcode0 code0_src 0 pulse(0 {vdig} {tstart+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vcode1 code1_src 0 pulse(0 {vdig} {tstart+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vcode2 code2_src 0 pulse(0 {vdig} {tstart+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vcode3 code3_src 0 pulse(0 {vdig} {tstart+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vcode4 code4_src 0 pulse(0 {vdig} {tstart+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vcode5 code5_src 0 pulse(0 {vdig} {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vcode6 code6_src 0 pulse(0 {vdig} {tstart+64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})

* PIN RC
rcode0 code0_src code0 1k
ccode0 code0 0 50f
rcode1 code1_src code1 1k
ccode1 code1 0 50f
rcode2 code2_src code2 1k
ccode2 code2 0 50f
rcode3 code3_src code3 1k
ccode3 code3 0 50f
rcode4 code4_src code4 1k
ccode4 code4 0 50f
rcode5 code5_src code5 1k
ccode5 code5 0 50f
rcode6 code6_src code6 1k
ccode6 code6 0 50f

.control
set num_threads=1
tran 20p 2710n
write dac.raw v(x.n2p) v(x.n2n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
