Tap mismatch: two tap_buffer and lo_driver chains on one ring-like source
.option num_threads=1
* Run with --seeds, which switches the kit's mismatch on and gives each run its own seed.
.param vhigh={vdd-0.03} vlow={vdd-0.8}
.param vcm={(vhigh+vlow)/2} vamp={(vhigh-vlow)/2}
.param period={1/fin}

* SUPPLIES
vbuf vddb 0 {vdd}
vdrv vddd 0 {vdd}

* RING-LIKE SOURCE
vsp srcp 0 sin({vcm} {vamp} {fin} 0 0 0)
vsn srcn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp srcp inp 1k
rsn srcn inn 1k
bdiff vin 0 v=v(inp)-v(inn) $ probe only

* CHAIN A
xtapa inp inn ap an vddb 0 tap_buffer
xdrvap ap lap vddd 0 lo_driver
xdrvan an lan vddd 0 lo_driver
xloadap lap 0 mixer_load
xloadan lan 0 mixer_load

* CHAIN B
xtapb inp inn bp bn vddb 0 tap_buffer
xdrvbp bp lbp vddd 0 lo_driver
xdrvbn bn lbn vddd 0 lo_driver
xloadbp lbp 0 mixer_load
xloadbn lbn 0 mixer_load

.tran 0.5p {12*period} 0 1p

.control
set num_threads=1
run
let half = v(vddb)[0] / 2

* REFERENCE WINDOW
meas tran t0 when v(vin)=0 rise=5
meas tran t1 when v(vin)=0 rise=6
let period = t1 - t0
let start = t1 - period / 4
meas tran tin_rise when v(vin)=0 rise=1 td=$&start
meas tran tin_fall when v(vin)=0 fall=1 td=$&tin_rise

* RISING EDGES AT THE MIXER LINES
meas tran tap when v(lap)=$&half rise=1 td=$&tin_rise
meas tran tan when v(lan)=$&half rise=1 td=$&tin_fall
meas tran tbp when v(lbp)=$&half rise=1 td=$&tin_rise
meas tran tbn when v(lbn)=$&half rise=1 td=$&tin_fall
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
quit
.endc
.end
