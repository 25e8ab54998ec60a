Tap mismatch: two tap_preamp, tap_buffer and lo_driver chains on one ring-like source
.option num_threads=1 gminsteps=0
* Run with --seeds, which switches the kit's mismatch on and gives each run its own seed.
.param vhigh={vdd} vlow={0.7*vdd}
.param vcm={(vhigh+vlow)/2} vamp={(vhigh-vlow)/2}
.param period={1/fin}

* The preamplifiers' tail follows the DAC, so it runs on the code that puts the ring at fin at tt
* (f = a (b + code) with a = 3.95 MHz and b = 154 units), clipped to the DAC's range.
.param code={max(0, min(127, floor(fin/3.95e6 - 154 + 0.5)))}

* SUPPLIES
vbias vbias 0 {vdd}
vpre vddp 0 {vdd}
vbuf vddb 0 {vdd}
vdrv vddd 0 {vdd}

* BIAS AND TUNING
* shared by both chains, as in qlo_top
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

* RING-LIKE SOURCE
* high at vdd and low 0.3 vdd below it, the replica's swing
vsp srcp 0 sin({vcm} {vamp} {fin} 0 0 0)
vsn srcn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp srcp inp 1k
rsn srcn inn 1k
bdiff vin 0 v=v(inp)-v(inn) $ probe only

* CHAIN A
xprea inp inn pap pan vtail vbp vddp 0 tap_preamp
xtapa pap pan ap an vddb 0 tap_buffer
xdrvap ap lap vddd 0 lo_driver
xdrvan an lan vddd 0 lo_driver
xloadap lap 0 mixer_load
xloadan lan 0 mixer_load

* CHAIN B
xpreb inp inn pbp pbn vtail vbp vddp 0 tap_preamp
xtapb pbp pbn bp bn vddb 0 tap_buffer
xdrvbp bp lbp vddd 0 lo_driver
xdrvbn bn lbn vddd 0 lo_driver
xloadbp lbp 0 mixer_load
xloadbn lbn 0 mixer_load

* The buffers' AC coupling settles from the operating point within about 40 ns, so the window starts
* at 50 ns.
.tran 0.5p {50n + 7*period} 0 1p

.control
set num_threads=1
run
let half = v(vddb)[0] / 2

* REFERENCE WINDOW
meas tran t0 when v(vin)=0 rise=1 td=50n > meas.log
meas tran t1 when v(vin)=0 rise=2 td=50n > meas.log
let period = t1 - t0
let start = t1 - period / 4
meas tran tin_rise when v(vin)=0 rise=1 td=$&start > meas.log
meas tran tin_fall when v(vin)=0 fall=1 td=$&tin_rise > meas.log

* RISING EDGES AT THE MIXER LINES
meas tran tap when v(lap)=$&half rise=1 td=$&tin_rise > meas.log
meas tran tan when v(lan)=$&half rise=1 td=$&tin_fall > meas.log
meas tran tbp when v(lbp)=$&half rise=1 td=$&tin_rise > meas.log
meas tran tbn when v(lbn)=$&half rise=1 td=$&tin_fall > meas.log
let delay_ap_ps = (tap - tin_rise) * 1e12
let delay_an_ps = (tan - tin_fall) * 1e12
let delay_bp_ps = (tbp - tin_rise) * 1e12
let delay_bn_ps = (tbn - tin_fall) * 1e12
let skew_p_ps = delay_ap_ps - delay_bp_ps
let skew_n_ps = delay_an_ps - delay_bn_ps

echo "delay_ap_ps = $&delay_ap_ps"
echo "delay_an_ps = $&delay_an_ps"
echo "delay_bp_ps = $&delay_bp_ps"
echo "delay_bn_ps = $&delay_bn_ps"
echo "skew_p_ps = $&skew_p_ps"
echo "skew_n_ps = $&skew_n_ps"

* FUNDAMENTALS OVER FOUR PERIODS
* The I/Q error is read from the fundamentals of the differential LO lines, so a change of duty cycle
* that moves the rising and falling edges apart does not count in it, and these delays are the ones
* that the error sees.
let stop = t0 + 4 * period
let omega = 2 * pi / period
set from = "$&t0"
set to = "$&stop"
set omega = "$&omega"
set period = "$&period"
linearize v(vin) v(lap) v(lan) v(lbp) v(lbn)
let inside = (time ge $from) * (time lt $to)
let turn_re = cos($omega * time) * inside
let turn_im = -sin($omega * time) * inside
let source = mean(v(vin) * turn_re) + j(mean(v(vin) * turn_im))
let chain_a = mean((v(lap) - v(lan)) * turn_re) + j(mean((v(lap) - v(lan)) * turn_im))
let chain_b = mean((v(lbp) - v(lbn)) * turn_re) + j(mean((v(lbp) - v(lbn)) * turn_im))
let delay_a = ph(source / chain_a) / $omega
let delay_b = ph(source / chain_b) / $omega
let delay_a_ps = (delay_a + $period * (delay_a lt 0)) * 1e12
let delay_b_ps = (delay_b + $period * (delay_b lt 0)) * 1e12
let skew_ps = ph(chain_b / chain_a) / $omega * 1e12

echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "skew_ps = $&skew_ps"
quit
.endc
.end
