qlo free-running frequency at every code
.include spice/ring_core.spice
.include spice/qlo_top.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* The code pins count up from 0, one code every tcode, after tstart for the ring to start.
.param tstart=90n tcode=12n tedge=100p

vref refsrc 0 pulse(0 {vdd} 0 150p 150p 1.517n 3.333n)
rref refsrc ref 50
vinj inj_en 0 0
vcode0 code0 0 pulse(0 {vdig} {tstart+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vcode1 code1 0 pulse(0 {vdig} {tstart+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vcode2 code2 0 pulse(0 {vdig} {tstart+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vcode3 code3 0 pulse(0 {vdig} {tstart+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vcode4 code4 0 pulse(0 {vdig} {tstart+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vcode5 code5 0 pulse(0 {vdig} {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vcode6 code6 0 pulse(0 {vdig} {tstart+64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})

* Gear's method: the trapezoidal rule stopped with a time step too small at ss_hot, 295 ns, and Gear
* agrees with the trapezoidal tune run within 0.1% at code 0.
.option method=gear

.control
set num_threads=1
tran 20p 1626n
write dac.raw v(x.n2p) v(x.n2n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
