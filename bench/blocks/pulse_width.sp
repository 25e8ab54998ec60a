Injection pulse generator width, edges and supply current
vsup sup 0 {vdd}
vdut dut_vdd sup 0

* reference through 50 ohm
vref ref_src 0 pulse(0 {vdd} 0.5n 150p 150p {1.6667n-150p} 3.3333n)
rref ref_src ref 50

* enable low for the first 4 ns, high after
ven en_src 0 pulse(0 {vdig} 4n 100p 100p 100n 200n)
ren en_src inj_en 50

* tail reference fixture
itail sup vtail {(72+code)*1u}
xtail vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=19 l=0.5 ad=5.51 as=5.51 pd=38.58 ps=38.58

xdut ref inj_en vtail pulse dut_vdd 0 pulse_gen

* switch load with its channel at the ring level
vring ring 0 {vdd-0.45}
ra ring a 2k
rb ring b 2k
xload a b pulse 0 inj_pair

.option num_threads=1
.ic v(a)={vdd-0.45} v(b)={vdd-0.45}
.control
set num_threads=1
* the starving bias settles through its 30 kohm isolation, so the run lasts 80 ns
tran 2p 80n 0 2p
let supply = v(sup)[0]
let half = supply / 2
let low20 = supply * 0.2
let high80 = supply * 0.8

* pulse while disabled
meas tran pulse_off_v max v(pulse) from=0.2n to=4n > meas.log

* last pulse after settling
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

* supply current over five reference periods
meas tran i_mean avg i(vdut) from=63.3333n to=80n > meas.log
let i_mean_ua = -i_mean * 1e6
let count = 0
echo "width_ps = $&width_ps"
echo "width_full_ps = $&width_full_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_mean_ua = $&i_mean_ua"
echo "pulse_off_v = $&pulse_off_v"
.endc
.end
