Prescaler: tspc_div8 clocked through a tap_preamp and a tap_buffer, steady supply and ramped supply
.option num_threads=1 seed=1 gminsteps=0
* Source stepping finds the operating point with the ramped copy unpowered and its inputs
* already driven, where dynamic gmin stepping can give up at ss_cold.
.param vhigh={vdd} vlow={0.7*vdd}
.param vcm={(vhigh+vlow)/2} vamp={(vhigh-vlow)/2}

* The preamplifier's tail follows the DAC, so it runs on the code that puts the ring at fin at tt
* (f = a (b + code) with a = 3.95 MHz and b = 154 units), clipped to the DAC's range.
.param code={max(0, min(127, floor(fin/3.95e6 - 154 + 0.5)))}
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit6={floor(code/64) - 2*floor(code/128)}

* SUPPLIES
vsteady vdds 0 {vdd}
vdivider vddv 0 {vdd} $ divider current alone
vramp vddr 0 pwl(0 0 10n {vdd}) $ start-up copy

* RING-LIKE SOURCE
* high at vdd and low 0.3 vdd below it, the replica's swing
vsp srcp 0 sin({vcm} {vamp} {fin} 0 0 0)
vsn srcn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp srcp inp 1k
rsn srcn inn 1k
bdiff vin 0 v=v(inp)-v(inn) $ probe only

* STEADY COPY
iibias vdds ibias 20u
xbias ibias vtail vunit vdds 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vdds 0 dac7
xrep vtail vbp vdds 0 replica_bias
vcode0 code0 0 {vdig*bit0}
vcode1 code1 0 {vdig*bit1}
vcode2 code2 0 {vdig*bit2}
vcode3 code3 0 {vdig*bit3}
vcode4 code4 0 {vdig*bit4}
vcode5 code5 0 {vdig*bit5}
vcode6 code6 0 {vdig*bit6}
xpre inp inn bp bn vtail vbp vdds 0 tap_preamp
xtap bp bn clk clkb vdds 0 tap_buffer
xdrvp clk lop vdds 0 lo_driver
xdrvn clkb lon vdds 0 lo_driver
xloadp lop 0 mixer_load
xloadn lon 0 mixer_load
xdiv clk out vddv 0 tspc_div8
cout out 0 10f $ calibration logic input

* START-UP COPY
* Bias, DAC, replica and preamplifier ramp with the buffer and the divider, and the code pins with them.
iibiasr vddr ibiasr 20u
xbiasr ibiasr vtailr vunitr vddr 0 bias
xdacr coder0 coder1 coder2 coder3 coder4 coder5 coder6 vtailr vunitr vddr 0 dac7
xrepr vtailr vbpr vddr 0 replica_bias
vcoder0 coder0 0 pwl(0 0 10n {vdig*bit0})
vcoder1 coder1 0 pwl(0 0 10n {vdig*bit1})
vcoder2 coder2 0 pwl(0 0 10n {vdig*bit2})
vcoder3 coder3 0 pwl(0 0 10n {vdig*bit3})
vcoder4 coder4 0 pwl(0 0 10n {vdig*bit4})
vcoder5 coder5 0 pwl(0 0 10n {vdig*bit5})
vcoder6 coder6 0 pwl(0 0 10n {vdig*bit6})
xprer inp inn bpr bnr vtailr vbpr vddr 0 tap_preamp
xtapr bpr bnr clkr clkbr vddr 0 tap_buffer
xdrvpr clkr lopr vddr 0 lo_driver
xdrvnr clkbr lonr vddr 0 lo_driver
xloadpr lopr 0 mixer_load
xloadnr lonr 0 mixer_load
xdivr clkr outr vddr 0 tspc_div8
coutr outr 0 10f

.tran 2p {200n + 40/fin} 0 5p

.control
set num_threads=1
run
let half = v(vdds)[length(v(vdds)) - 1] / 2

* INPUT PERIOD
meas tran t0 when v(vin)=0 rise=20 > meas.log
meas tran t1 when v(vin)=0 rise=36 > meas.log
let period_in = (t1 - t0) / 16

* STEADY RATIO OVER FOUR OUTPUT PERIODS
* The steady copy's buffer settles within about 40 ns of the operating point, so its periods are read from 50 ns.
meas tran s0 when v(out)=$&half rise=1 td=50n > meas.log
meas tran s1 when v(out)=$&half rise=5 td=50n > meas.log
let div_ratio = (s1 - s0) / 4 / period_in

* RATIO AFTER THE SUPPLY RAMP
meas tran r0 when v(outr)=$&half rise=1 td=200n > meas.log
meas tran r1 when v(outr)=$&half rise=3 td=200n > meas.log
let div_ratio_startup = (r1 - r0) / 2 / period_in

* DIVIDER CURRENT OVER FOUR OUTPUT PERIODS
meas tran idiv avg i(vdivider) from=$&s0 to=$&s1 > meas.log
let i_div_ua = -idiv * 1e6

echo "div_ratio = $&div_ratio"
echo "div_ratio_startup = $&div_ratio_startup"
echo "i_div_ua = $&i_div_ua"
quit
.endc
.end
