Tap chain: tap_preamp and tap_buffer into two lo_drivers and mixer loads
.option num_threads=1 seed=1 gminsteps=0
.param vhigh={vdd} vlow={0.7*vdd}
.param vcm={(vhigh+vlow)/2} vamp={(vhigh-vlow)/2}
.param period={1/fin}

* The preamplifier's tail follows the DAC, so it runs on the code that puts the ring at fin at tt
* (f = a (b + code) with a = 3.95 MHz and b = 154 units), clipped to the DAC's range.
.param code={max(0, min(127, floor(fin/3.95e6 - 154 + 0.5)))}

* SUPPLIES
* Bias, preamplifier, buffer and drivers each have their own source, so that each current is read alone.
vbias vbias 0 {vdd}
vpre vddp 0 {vdd}
vbuf vddb 0 {vdd}
vdrv vddd 0 {vdd}

* BIAS AND TUNING
iibias vbias ibias 20u
xbias ibias vtail vunit vbias 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vbias 0 dac7
xrep vtail vbp vbias 0 replica_bias
vcode0 code0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdig*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdig*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdig*(floor(code/64) - 2*floor(code/128))}
vcode codeprobe 0 {code} $ probe only

* RING-LIKE SOURCE
* high at vdd and low 0.3 vdd below it, the replica's swing
vsp srcp 0 sin({vcm} {vamp} {fin} 0 0 0) ac 1
vsn srcn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp srcp inp 1k $ ring node impedance
rsn srcn inn 1k
vsense inp inpin 0
bdiff vin 0 v=v(inpin)-v(inn) $ probe only

* DEVICE UNDER TEST
xpre inpin inn bp bn vtail vbp vddp 0 tap_preamp
vsenseb bp bpin 0
xtap bpin bn outp outn vddb 0 tap_buffer
xdrvp outp lop vddd 0 lo_driver
xdrvn outn lon vddd 0 lo_driver
xloadp lop 0 mixer_load
xloadn lon 0 mixer_load
bmid mid 0 v=v(bp)-v(bn) $ probe only

* The buffer's AC coupling settles from the operating point within about 40 ns, so the window starts
* at 50 ns.
.tran 0.5p {50n + 8*period} 0 1p

.control
set num_threads=1
run
let half = v(vddb)[0] / 2
let low = v(vddb)[0] / 10
let top = 9 * low

* REFERENCE WINDOW
meas tran t0 when v(vin)=0 rise=1 td=50n > meas.log
meas tran t1 when v(vin)=0 rise=2 td=50n > meas.log
let period = t1 - t0
let start = t1 - period / 4

* DELAYS, INPUT CROSSING TO MIXER LINE
meas tran tin_rise when v(vin)=0 rise=1 td=$&start > meas.log
meas tran tin_fall when v(vin)=0 fall=1 td=$&tin_rise > meas.log
meas tran tp_rise when v(lop)=$&half rise=1 td=$&tin_rise > meas.log
meas tran tp_fall when v(lop)=$&half fall=1 td=$&tp_rise > meas.log
meas tran tn_rise when v(lon)=$&half rise=1 td=$&tin_fall > meas.log
meas tran tn_fall when v(lon)=$&half fall=1 td=$&tn_rise > meas.log
meas tran tmid_rise when v(mid)=0 rise=1 td=$&tin_rise > meas.log
let delay_p_ps = (tp_rise - tin_rise) * 1e12
let delay_n_ps = (tn_rise - tin_fall) * 1e12
let preamp_delay_ps = (tmid_rise - tin_rise) * 1e12
let skew_ps = delay_p_ps - delay_n_ps
let duty_p_pct = 100 * (tp_fall - tp_rise) / period
let duty_n_pct = 100 * (tn_fall - tn_rise) / period

* PREAMPLIFIER OUTPUT LEVELS
let stop = t0 + 3 * period
meas tran pre_high max v(bp) from=$&t0 to=$&stop > meas.log
meas tran pre_low min v(bp) from=$&t0 to=$&stop > meas.log
let preamp_swing_v = pre_high - pre_low
let preamp_top_v = v(vddp)[0] - pre_high

* EDGES AT THE MIXER LOAD
let before = tp_rise - period / 2
meas tran rise_p trig v(lop) val=$&low rise=1 td=$&before targ v(lop) val=$&top rise=1 td=$&before > meas.log
meas tran fall_p trig v(lop) val=$&top fall=1 td=$&tp_rise targ v(lop) val=$&low fall=1 td=$&tp_rise > meas.log
let rise_ps = rise_p * 1e12
let fall_ps = fall_p * 1e12

* SUPPLY CURRENT OVER THREE PERIODS
meas tran ipre avg i(vpre) from=$&t0 to=$&stop > meas.log
meas tran ibuf avg i(vbuf) from=$&t0 to=$&stop > meas.log
meas tran idrv avg i(vdrv) from=$&t0 to=$&stop > meas.log
let i_preamp_ua = -ipre * 1e6
let i_buffer_ua = -ibuf * 1e6
let i_driver_ua = -idrv * 1e6 / 2
let i_ua = i_preamp_ua + i_buffer_ua + 2 * i_driver_ua

let dac_code = v(codeprobe)[0]
echo "dac_code = $&dac_code"
echo "delay_p_ps = $&delay_p_ps"
echo "delay_n_ps = $&delay_n_ps"
echo "preamp_delay_ps = $&preamp_delay_ps"
echo "skew_ps = $&skew_ps"
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "preamp_swing_v = $&preamp_swing_v"
echo "preamp_top_v = $&preamp_top_v"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_preamp_ua = $&i_preamp_ua"
echo "i_buffer_ua = $&i_buffer_ua"
echo "i_driver_ua = $&i_driver_ua"
echo "i_ua = $&i_ua"

* INPUT CAPACITANCE AT BALANCE
* at the preamplifier, which is what the ring node sees, and at the buffer behind it
op
ac lin 1 0.9e9 0.9e9
let cin_ff = imag(i(vsense) / v(inpin)) / (2 * pi * 0.9e9) * 1e15
let cin_buffer_ff = imag(i(vsenseb) / v(bpin)) / (2 * pi * 0.9e9) * 1e15
echo "cin_ff = $&cin_ff"
echo "cin_buffer_ff = $&cin_buffer_ff"
quit
.endc
.end
