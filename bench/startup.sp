qlo start-up from a supply ramp
.include spice/ring_core.spice
.include spice/qlo_top.spice
.include bench/mixer_load.spice

.param code=0 tramp=10n

* SUPPLY RAMP
* vdig ramps with vdd, so the code pins never sit above the IP's supply
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iibias vdd ibias 20u
x ref ibias inj_en code0 code1 code2 code3 code4 code5 code6 lo_ip lo_in lo_qp lo_qn div_out vdd 0 qlo_top
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load
xload_qp lo_qp 0 mixer_load
xload_qn lo_qn 0 mixer_load
cdiv div_out 0 10f

vref refsrc 0 pulse(0 {vdd} 0 150p 150p 1.517n 3.333n)
rref refsrc ref 50
vinj inj_en 0 0
vcode0 code0 0 pwl(0 0 {tramp} {vdig*(floor(code/1) - 2*floor(code/2))})
vcode1 code1 0 pwl(0 0 {tramp} {vdig*(floor(code/2) - 2*floor(code/4))})
vcode2 code2 0 pwl(0 0 {tramp} {vdig*(floor(code/4) - 2*floor(code/8))})
vcode3 code3 0 pwl(0 0 {tramp} {vdig*(floor(code/8) - 2*floor(code/16))})
vcode4 code4 0 pwl(0 0 {tramp} {vdig*(floor(code/16) - 2*floor(code/32))})
vcode5 code5 0 pwl(0 0 {tramp} {vdig*(floor(code/32) - 2*floor(code/64))})
vcode6 code6 0 pwl(0 0 {tramp} {vdig*(floor(code/64) - 2*floor(code/128))})

.control
set num_threads=1
tran 20p 320n
write startup.raw v(x.n2p) v(x.n2n) v(x.vbp) v(div_out) v(vdd)
.endc
.end
