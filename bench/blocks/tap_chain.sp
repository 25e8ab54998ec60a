Tap chain: tap_buffer into two lo_drivers and mixer loads
.option num_threads=1 seed=1
.param vhigh={vdd-0.03} vlow={vdd-0.8}
.param vcm={(vhigh+vlow)/2} vamp={(vhigh-vlow)/2}
.param period={1/fin}

* SUPPLIES
vbuf vddb 0 {vdd}
vdrv vddd 0 {vdd}

* RING-LIKE SOURCE
vsp srcp 0 sin({vcm} {vamp} {fin} 0 0 0) ac 1
vsn srcn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp srcp inp 1k $ ring node impedance
rsn srcn inn 1k
vsense inp inpin 0

* DEVICE UNDER TEST
xtap inpin inn outp outn vddb 0 tap_buffer
xdrvp outp lop vddd 0 lo_driver
xdrvn outn lon vddd 0 lo_driver
xloadp lop 0 mixer_load
xloadn lon 0 mixer_load
bdiff vin 0 v=v(inpin)-v(inn) $ probe only

.tran 0.5p {12*period} 0 1p

.control
set num_threads=1
run
let half = v(vddb)[0] / 2
let low = v(vddb)[0] / 10
let top = 9 * low

* REFERENCE WINDOW
meas tran t0 when v(vin)=0 rise=5
meas tran t1 when v(vin)=0 rise=6
let period = t1 - t0
let start = t1 - period / 4

* DELAYS, INPUT CROSSING TO MIXER LINE
meas tran tin_rise when v(vin)=0 rise=1 td=$&start
meas tran tin_fall when v(vin)=0 fall=1 td=$&tin_rise
meas tran tp_rise when v(lop)=$&half rise=1 td=$&tin_rise
meas tran tp_fall when v(lop)=$&half fall=1 td=$&tp_rise
meas tran tn_rise when v(lon)=$&half rise=1 td=$&tin_fall
meas tran tn_fall when v(lon)=$&half fall=1 td=$&tn_rise
let delay_p_ps = (tp_rise - tin_rise) * 1e12
let delay_n_ps = (tn_rise - tin_fall) * 1e12
let skew_ps = delay_p_ps - delay_n_ps
let duty_p_pct = 100 * (tp_fall - tp_rise) / period
let duty_n_pct = 100 * (tn_fall - tn_rise) / period

* EDGES AT THE MIXER LOAD
let before = tp_rise - period / 2
meas tran rise_p trig v(lop) val=$&low rise=1 td=$&before targ v(lop) val=$&top rise=1 td=$&before
meas tran fall_p trig v(lop) val=$&top fall=1 td=$&tp_rise targ v(lop) val=$&low fall=1 td=$&tp_rise
let rise_ps = rise_p * 1e12
let fall_ps = fall_p * 1e12

* SUPPLY CURRENT OVER THREE PERIODS
let stop = t0 + 3 * period
meas tran ibuf avg i(vbuf) from=$&t0 to=$&stop
meas tran idrv avg i(vdrv) from=$&t0 to=$&stop
let i_buffer_ua = -ibuf * 1e6
let i_driver_ua = -idrv * 1e6 / 2
let i_ua = i_buffer_ua + 2 * i_driver_ua

echo "delay_p_ps = $&delay_p_ps"
echo "delay_n_ps = $&delay_n_ps"
echo "skew_ps = $&skew_ps"
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_buffer_ua = $&i_buffer_ua"
echo "i_driver_ua = $&i_driver_ua"
echo "i_ua = $&i_ua"

* INPUT CAPACITANCE AT BALANCE
op
ac lin 1 0.9e9 0.9e9
let cin_ff = imag(i(vsense)) / (2 * 3.14159265 * 0.9e9 * real(v(inpin))) * 1e15
echo "cin_ff = $&cin_ff"
quit
.endc
.end
