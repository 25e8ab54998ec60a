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
xtail vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=18.3 l=0.5 ad=5.307 as=5.307 pd=37.18 ps=37.18

xdut ref inj_en vtail pulse_n dut_vdd 0 pulse_gen

* switch load with its channel at the ring level
vring ring 0 {vdd-0.45}
ra ring a 2k
rb ring b 2k
xload a b pulse_n sup inj_pair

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
* pulse_n is active low, so the figure is its dip below vdd, the gate drive the switches see.
meas tran pulse_min min v(pulse_n) from=0.2n to=4n > meas.log
let pulse_off_v = supply - pulse_min

* last pulse after settling
meas tran t_start when v(pulse_n)=$&half fall=last > meas.log
meas tran t_end when v(pulse_n)=$&half rise=last > meas.log
let width_ps = (t_end - t_start) * 1e12
meas tran t_f80 when v(pulse_n)=$&high80 fall=last > meas.log
meas tran t_f20 when v(pulse_n)=$&low20 fall=last > meas.log
meas tran t_r20 when v(pulse_n)=$&low20 rise=last > meas.log
meas tran t_r80 when v(pulse_n)=$&high80 rise=last > meas.log
let fall_ps = (t_f20 - t_f80) * 1e12
let rise_ps = (t_r80 - t_r20) * 1e12

* supply current over five reference periods
meas tran i_mean avg i(vdut) from=63.3333n to=80n > meas.log
let i_mean_ua = -i_mean * 1e6
let count = 0
echo "width_ps = $&width_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_mean_ua = $&i_mean_ua"
echo "pulse_off_v = $&pulse_off_v"
.endc
.end
