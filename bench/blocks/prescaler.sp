Prescaler: tspc_div8 clocked by a tap_buffer, steady supply and ramped supply
.option num_threads=1 seed=1 gminsteps=0
* Source stepping finds the operating point with the ramped copy unpowered and its inputs
* already driven, where dynamic gmin stepping can give up at ss_cold.
.param vhigh={vdd-0.03} vlow={vdd-0.8}
.param vcm={(vhigh+vlow)/2} vamp={(vhigh-vlow)/2}

* SUPPLIES
vsteady vdds 0 {vdd}
vdivider vddv 0 {vdd} $ divider current alone
vramp vddr 0 pwl(0 0 10n {vdd}) $ start-up copy

* RING-LIKE SOURCE
vsp srcp 0 sin({vcm} {vamp} {fin} 0 0 0)
vsn srcn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp srcp inp 1k
rsn srcn inn 1k
bdiff vin 0 v=v(inp)-v(inn) $ probe only

* STEADY COPY
xtap inp inn clk clkb vdds 0 tap_buffer
xdrvp clk lop vdds 0 lo_driver
xdrvn clkb lon vdds 0 lo_driver
xloadp lop 0 mixer_load
xloadn lon 0 mixer_load
xdiv clk out vddv 0 tspc_div8
cout out 0 10f $ calibration logic input

* START-UP COPY
xtapr inp inn clkr clkbr vddr 0 tap_buffer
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
meas tran t0 when v(vin)=0 rise=20
meas tran t1 when v(vin)=0 rise=36
let period_in = (t1 - t0) / 16

* STEADY RATIO OVER FOUR OUTPUT PERIODS
meas tran s0 when v(out)=$&half rise=3
meas tran s1 when v(out)=$&half rise=7
let div_ratio = (s1 - s0) / 4 / period_in

* RATIO AFTER THE SUPPLY RAMP
meas tran r0 when v(outr)=$&half rise=1 td=200n
meas tran r1 when v(outr)=$&half rise=3 td=200n
let div_ratio_startup = (r1 - r0) / 2 / period_in

* DIVIDER CURRENT OVER FOUR OUTPUT PERIODS
meas tran idiv avg i(vdivider) from=$&s0 to=$&s1
let i_div_ua = -idiv * 1e6

echo "div_ratio = $&div_ratio"
echo "div_ratio_startup = $&div_ratio_startup"
echo "i_div_ua = $&i_div_ua"
quit
.endc
.end
