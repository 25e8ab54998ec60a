Regulated ring and replica bias start-up from a 10 ns supply ramp
.option gminsteps=0

* SUPPLY RAMP
* The ring starts from its own asymmetry (the tap loads differ from stage to stage), with no initial condition.
vdd vdd 0 pwl(0 0 10n {vdd})
iibias vdd ibias 20u
xbias ibias vtail vunit vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vdd 0 dac7
vcode0 code0 0 pwl(0 0 10n {vdig*(floor(code/1) - 2*floor(code/2))})
vcode1 code1 0 pwl(0 0 10n {vdig*(floor(code/2) - 2*floor(code/4))})
vcode2 code2 0 pwl(0 0 10n {vdig*(floor(code/4) - 2*floor(code/8))})
vcode3 code3 0 pwl(0 0 10n {vdig*(floor(code/8) - 2*floor(code/16))})
vcode4 code4 0 pwl(0 0 10n {vdig*(floor(code/16) - 2*floor(code/32))})
vcode5 code5 0 pwl(0 0 10n {vdig*(floor(code/32) - 2*floor(code/64))})
vcode6 code6 0 pwl(0 0 10n {vdig*(floor(code/64) - 2*floor(code/128))})

* RING, REPLICA AND TAPS
xrep vtail vbp vdd 0 replica_bias
xring 0 vtail vbp n1p n1n n2p n2n n3p n3n n4p n4n vdd 0 ring_core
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
xpre1 n1p n1n b1p b1n vtail vbp vdd 0 tap_preamp
xtap1 b1p b1n spare_p spare_n vdd 0 tap_buffer
xpre2 n2p n2n b2p b2n vtail vbp vdd 0 tap_preamp
xtap2 b2p b2n i_p i_n vdd 0 tap_buffer
xpre3 n3p n3n b3p b3n vtail vbp vdd 0 tap_preamp
xtap3 b3p b3n div_p div_n vdd 0 tap_buffer
xpre4 n4p n4n b4p b4n vtail vbp vdd 0 tap_preamp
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

.control
set num_threads=1
tran 10p 300n
let ring = v(n2p) - v(n2n)

* FINAL STATE
meas tran vbp_final avg v(vbp) from=260n to=300n
meas tran swing_final pp ring from=260n to=300n

* SETTLING
* vbp is settled after its last crossing of a 10 mV band about its final value. The ring is up once its
* differential first reaches 90% of its final peak, and the swing from 190 to 200 ns is compared with the
* final one.
let vbp_error = abs(v(vbp) - vbp_final)
meas tran vbp_settle when vbp_error=0.01 cross=last
let threshold = 0.45 * swing_final
meas tran ring_up when ring=threshold rise=1 from=10n
meas tran swing_200 pp ring from=190n to=200n
let vbp_settle_ns = vbp_settle * 1e9
let ring_up_ns = ring_up * 1e9
let swing_at_200_ratio = swing_200 / swing_final
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "ring_up_ns = $&ring_up_ns"
echo "swing_at_200_ratio = $&swing_at_200_ratio"
.endc
.end
