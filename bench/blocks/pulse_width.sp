Injection pulse generator width, edges, supply current and bias ripple
.option gminsteps=0
vsup sup 0 {vdd}
vdut dut_vdd sup 0

* reference through 50 ohm
vref ref_src 0 pulse(0 {vdd} 0.5n 150p 150p {1.6667n-150p} 3.3333n)
rref ref_src ref 50

* enable low for the first 4 ns, high after
ven en_src 0 pulse(0 {vdig} 4n 100p 100p 100n 200n)
ren en_src inj_en 50

* BIAS AND TUNING
iibias sup ibias 20u
xbias ibias vtail vunit sup 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit sup 0 dac7
vcode0 code0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdig*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdig*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdig*(floor(code/64) - 2*floor(code/128))}
xrep vtail vbp sup 0 replica_bias

xdut ref inj_en vtail vbp pulse dut_vdd 0 pulse_gen

* a second generator with its reference held low, which must keep its switch off
xstill 0 inj_en vtail vbp still sup 0 pulse_gen
xstill_load a_still b_still still 0 inj_pair
ra_still ring a_still 2k
rb_still ring b_still 2k

* switch load with its channel at the ring's crossing level
vring ring 0 {0.85*vdd}
ra ring a 2k
rb ring b 2k
xload a b pulse 0 inj_pair

.option num_threads=1
.control
set num_threads=1
save v(pulse) v(still) v(ref) v(vtail) v(vbp) i(vdut) v(sup)
* The AC-coupled converters settle their bias over the first few tens of ns, so the run lasts 100 ns.
tran 2p 100n 0 2p
let supply = v(sup)[0]
let half = supply / 2
let low20 = supply * 0.2
let high80 = supply * 0.8

* pulse while disabled
meas tran pulse_off_v max v(pulse) from=0.2n to=4n > meas.log

* LAST PULSE
* The native switch conducts fully only with its gate within 0.1 V of vdd, so that width counts.
let full = supply - 0.1
meas tran t_start when v(pulse)=$&half rise=last > meas.log
meas tran t_end when v(pulse)=$&half fall=last > meas.log
let width_ps = (t_end - t_start) * 1e12
meas tran t_full_start when v(pulse)=$&full rise=last > meas.log
meas tran t_full_end when v(pulse)=$&full fall=last > meas.log
let width_full_ps = (t_full_end - t_full_start) * 1e12
meas tran t_r20 when v(pulse)=$&low20 rise=last > meas.log
meas tran t_r80 when v(pulse)=$&high80 rise=last > meas.log
meas tran t_f80 when v(pulse)=$&high80 fall=last > meas.log
meas tran t_f20 when v(pulse)=$&low20 fall=last > meas.log
let rise_ps = (t_r80 - t_r20) * 1e12
let fall_ps = (t_f20 - t_f80) * 1e12
meas tran t_ref when v(ref)=$&half rise=last > meas.log
let delay_ps = (t_start - t_ref) * 1e12

* nothing from the falling reference edge at 95.5 ns up to the next pulse
meas tran falling_edge_v max v(pulse) from=95.5n to=97.4n > meas.log

* GENERATOR WITH ITS REFERENCE HELD LOW
meas tran still_v max v(still) from=5n to=100n > meas.log

* BIAS RIPPLE
* peak to peak over the last three reference periods
meas tran vtail_max max v(vtail) from=90n to=100n > meas.log
meas tran vtail_min min v(vtail) from=90n to=100n > meas.log
meas tran vbp_max max v(vbp) from=90n to=100n > meas.log
meas tran vbp_min min v(vbp) from=90n to=100n > meas.log
let vtail_ripple_mv = (vtail_max - vtail_min) * 1e3
let vbp_ripple_mv = (vbp_max - vbp_min) * 1e3

* supply current over three reference periods
meas tran i_mean avg i(vdut) from=90n to=100n > meas.log
let i_mean_ua = -i_mean * 1e6
echo "width_ps = $&width_ps"
echo "width_full_ps = $&width_full_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_mean_ua = $&i_mean_ua"
echo "delay_ps = $&delay_ps"
echo "pulse_off_v = $&pulse_off_v"
echo "falling_edge_v = $&falling_edge_v"
echo "still_v = $&still_v"
echo "vtail_ripple_mv = $&vtail_ripple_mv"
echo "vbp_ripple_mv = $&vbp_ripple_mv"
.endc
.end
