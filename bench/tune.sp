qlo free-running frequency at the ends of the tuning range
.include spice/ring_core.spice
.include spice/qlo_top.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* code 0 until the ring has started, then code 127
.param tswitch=110n

vref refsrc 0 pulse(0 {vdd} 0 150p 150p 1.517n 3.333n)
rref refsrc ref 50
vinj inj_en 0 0
vcode0 code0 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode1 code1 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode2 code2 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode3 code3 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode4 code4 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode5 code5 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode6 code6 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})

.control
set num_threads=1
tran 20p 230n
write tune.raw v(x.n2p) v(x.n2n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
