Free-running frequency of qlo_top at codes 0 and 127, injection off
.option num_threads=1 seed=1 gminsteps=0
* The operating point goes straight to source stepping, because dynamic gmin stepping gives up at
* ss_cold and ff_cold before true gmin stepping recovers, and its warning fails the run.

* SUPPLY, BIAS AND LOADS
vdd vdd 0 {vdd}
iibias vdd ibias 20u
x ref ibias inj_en code0 code1 code2 code3 code4 code5 code6 lo_ip lo_in lo_qp lo_qn div_out vdd 0 qlo_top
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load
xload_qp lo_qp 0 mixer_load
xload_qn lo_qn 0 mixer_load
cdiv div_out 0 10f $ calibration logic input
* wiring of each ring node inside the drawn core, 11 fF in its extraction, which qlo_top's schematic
* ring_core does not carry (qlo_top carries the link to the taps)
cw1p x.n1p 0 11f
cw1n x.n1n 0 11f
cw2p x.n2p 0 11f
cw2n x.n2n 0 11f
cw3p x.n3p 0 11f
cw3n x.n3n 0 11f
cw4p x.n4p 0 11f
cw4n x.n4n 0 11f

* REFERENCE AND ENABLE
vref refsrc 0 pulse(0 {vdd} 0 150p 150p 1.517n 3.333n)
rref refsrc ref 50
vinj inj_en 0 0

* CODE 0 UNTIL THE RING HAS STARTED, THEN CODE 127
.param tswitch=110n
vcode0 code0 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode1 code1 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode2 code2 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode3 code3 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode4 code4 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode5 code5 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})
vcode6 code6 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdig})

.control
set num_threads=1
tran 20p 200n
let ring = v(x.n2p) - v(x.n2n)

* Code 0 is read from 80 ns, after start-up. After the change to code 127 the replica loop slews vbp
* for about 30 ns at ff_hot, 1.98 V, so code 127 is read from 160 ns. Each frequency counts whole
* periods between the first and last rising crossings.

* CODE 0
meas tran a_first when ring=0 rise=1 from=80n to=110n
meas tran a_second when ring=0 rise=2 from=80n to=110n
meas tran a_last when ring=0 rise=last from=80n to=110n
let a_periods = floor((a_last - a_first) / (a_second - a_first) + 0.5)
let f_min_mhz = a_periods / (a_last - a_first) / 1e6

* CODE 127
meas tran b_first when ring=0 rise=1 from=160n to=200n
meas tran b_second when ring=0 rise=2 from=160n to=200n
meas tran b_last when ring=0 rise=last from=160n to=200n
let b_periods = floor((b_last - b_first) / (b_second - b_first) + 0.5)
let f_max_mhz = b_periods / (b_last - b_first) / 1e6

* The largest DAC step is at least the mean step, so a mean above 6 MHz is a miss on its own.
let step_mean_mhz = (f_max_mhz - f_min_mhz) / 127
echo "f_min_mhz = $&f_min_mhz"
echo "f_max_mhz = $&f_max_mhz"
echo "step_mean_mhz = $&step_mean_mhz"
echo "periods_code0 = $&a_periods"
echo "periods_code127 = $&b_periods"
quit
.endc
.end
