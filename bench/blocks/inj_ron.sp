Injection pair on-resistance against the ring output level
vsup sup 0 {vdd}
vlevel level 0 1.2
va a level 2.5m
vb b level -2.5m
xdut a b 0 sup inj_pair

* NMOS LVT reference pair, gate at vdd, for comparison
van an level 2.5m
vbn bn level -2.5m
xn1 an sup nmid 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn2 nmid sup bn 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

.option num_threads=1
.control
set num_threads=1
dc vlevel 0.9 1.6 0.01
let supply = v(sup)[0]
let ron = 5m / abs(i(va))
let ron_nmos = 5m / abs(i(van))

* ring crossing level
let target = supply - 0.45
meas dc ron_ohm find ron at=$&target
meas dc ron_nlvt_ohm find ron_nmos at=$&target

* worst level from vdd-0.6 to vdd-0.3, the ring swing around its common mode
* The sweep runs to 1.6 V so that vdd-0.45 is inside it at 1.98 V.
let low = supply - 0.6
let band = (v(level) ge low) * (v(level) le supply - 0.3)
let ron_worst_ohm = vecmax(ron * band)
let ron_sweep_max_ohm = vecmax(ron)
echo "ron_ohm = $&ron_ohm"
echo "ron_worst_ohm = $&ron_worst_ohm"
echo "ron_sweep_max_ohm = $&ron_sweep_max_ohm"
echo "ron_nlvt_ohm = $&ron_nlvt_ohm"
.endc
.end
