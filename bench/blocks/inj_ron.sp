Injection pair on-resistance against the ring output level
vsup sup 0 {vdd}
vlevel level 0 1.2
va a level 2.5m
vb b level -2.5m
xdut a b sup 0 inj_pair

* switch held off
voa oa level 2.5m
vob ob level -2.5m
xoff oa ob 0 0 inj_pair

* NMOS LVT pair of the same width, gate at vdd, for comparison
van an level 2.5m
vbn bn level -2.5m
xn1 an sup nmid 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2 nmid sup bn 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.option num_threads=1
.control
set num_threads=1
dc vlevel 0.9 1.9 0.01
let supply = v(sup)[0]
let ron = 5m / abs(i(va))
let roff = 5m / abs(i(voa))
let ron_nmos = 5m / abs(i(van))

* ring crossing level, half the replica's swing of 0.3 vdd below vdd
let target = 0.85 * supply
meas dc ron_ohm find ron at=$&target
meas dc ron_nlvt_ohm find ron_nmos at=$&target
meas dc roff_ohm find roff at=$&target

* worst level within 0.1 vdd of the crossing, where the stage-1 outputs sit while a pulse is on
let low = 0.75 * supply
let band = (v(level) ge low) * (v(level) le 0.95 * supply)
let ron_worst_ohm = vecmax(ron * band)
echo "ron_ohm = $&ron_ohm"
echo "ron_worst_ohm = $&ron_worst_ohm"
echo "roff_ohm = $&roff_ohm"
echo "ron_nlvt_ohm = $&ron_nlvt_ohm"
.endc
.end
