Regulated-swing ring with replica bias, DAC and tap loads: free-running frequency and swing
.option gminsteps=0

* SUPPLIES
* Ring and replica, bias and DAC, and the taps each have their own source, so that each current is read alone.
vring vring 0 {vdd}
vbias vbias 0 {vdd}
vdd vdd 0 {vdd}

* BIAS AND TUNING
iibias vbias ibias 20u
xbias ibias vtail vunit vbias 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vbias 0 dac7
vcode0 code0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdig*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdig*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdig*(floor(code/64) - 2*floor(code/128))}

* RING AND REPLICA
xrep vtail vbp vring 0 replica_bias
xring 0 vtail vbp n1p n1n n2p n2n n3p n3n n4p n4n vring 0 ring_core
* wiring of each ring node: 11 fF in the extraction of the drawn core and the 2 fF link to its tap that
* qlo_top carries
cw1p n1p 0 13f
cw1n n1n 0 13f
cw2p n2p 0 13f
cw2n n2n 0 13f
cw3p n3p 0 13f
cw3n n3n 0 13f
cw4p n4p 0 13f
cw4n n4n 0 13f

* PREAMPLIFIERS AND TAPS
xpre1 n1p n1n b1p b1n vtail vbp vring 0 tap_preamp
xtap1 b1p b1n spare_p spare_n vdd 0 tap_buffer
xpre2 n2p n2n b2p b2n vtail vbp vring 0 tap_preamp
xtap2 b2p b2n i_p i_n vdd 0 tap_buffer
xpre3 n3p n3n b3p b3n vtail vbp vring 0 tap_preamp
xtap3 b3p b3n div_p div_n vdd 0 tap_buffer
xpre4 n4p n4n b4p b4n vtail vbp vring 0 tap_preamp
xtap4 b4p b4n q_p q_n vdd 0 tap_buffer
xdrv_ip i_p lo_ip vdd 0 lo_driver
xdrv_in i_n lo_in vdd 0 lo_driver
xdrv_qp q_p lo_qp vdd 0 lo_driver
xdrv_qn q_n lo_qn vdd 0 lo_driver
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load
xload_qp lo_qp 0 mixer_load
xload_qn lo_qn 0 mixer_load
xdiv div_p div_out vdd 0 tspc_div8
cdiv div_out 0 10f

.ic v(n1p)={vdd} v(n1n)={0.7*vdd}

.control
set num_threads=1
tran 10p 70n

* FREQUENCY
* ten periods from 30 ns
let ring = v(n2p) - v(n2n)
meas tran first when ring=0 rise=1 from=30n
meas tran last when ring=0 rise=11 from=30n
let f_mhz = 10 / (last - first) / 1e6

* LEVELS
* The ring's high and low levels are read on both sides of stage 2, against the replica's low level.
meas tran supply avg v(vring) from=50n to=70n
meas tran high_p max v(n2p) from=50n to=70n
meas tran low_p min v(n2p) from=50n to=70n
meas tran high_n max v(n2n) from=50n to=70n
meas tran low_n min v(n2n) from=50n to=70n
meas tran replica avg v(xrep.rep) from=50n to=70n
meas tran reference avg v(xrep.xamp.ref) from=50n to=70n
meas tran vbp_v avg v(vbp) from=50n to=70n
let ring_swing_v = (high_p + high_n - low_p - low_n) / 2
let ring_top_v = supply - (high_p + high_n) / 2
let replica_swing_v = supply - replica
let reference_swing_v = supply - reference
let swing_ratio = ring_swing_v / replica_swing_v

* CURRENTS
meas tran iring avg i(vring) from=50n to=70n
meas tran ibias avg i(vbias) from=50n to=70n
meas tran itaps avg i(vdd) from=50n to=70n
let ring_ma = -iring * 1e3
let bias_ma = -ibias * 1e3
let taps_ma = -itaps * 1e3

echo "f_mhz = $&f_mhz"
echo "ring_swing_v = $&ring_swing_v"
echo "ring_top_v = $&ring_top_v"
echo "replica_swing_v = $&replica_swing_v"
echo "reference_swing_v = $&reference_swing_v"
echo "swing_ratio = $&swing_ratio"
echo "vbp_v = $&vbp_v"
echo "ring_ma = $&ring_ma"
echo "bias_ma = $&bias_ma"
echo "taps_ma = $&taps_ma"
.endc
.end
