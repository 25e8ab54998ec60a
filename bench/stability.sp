qlo replica bias loop gain, opened at the replica's load gate, at codes 0 and 127
.include spice/ring_core.spice
.option gminsteps=0
.param code=0

* BIAS AND TUNING
vdd vdd 0 {vdd}
iibias vdd ibias 20u
xbias ibias vtail vunit vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vdd 0 dac7
vcode0 code0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdig*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdig*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdig*(floor(code/64) - 2*floor(code/128))}

* LOOP
* replica_bias is split into its two halves, as qlo_top wires them. The amplifier drives vbp with the
* load gates of the four stages and of the four preamplifiers on it, and the replica's load gate takes
* vbp through the break, which is closed at DC and open at AC. The ring is read at its balanced point.
xamp rep vbp vtail vdd 0 replica_amp
xhalf vtail gate rep vdd 0 replica_half
xring 0 vtail vbp n1p n1n n2p n2n n3p n3n n4p n4n vdd 0 ring_core
xpre1 n1p n1n b1p b1n vtail vbp vdd 0 tap_preamp
xpre2 n2p n2n b2p b2n vtail vbp vdd 0 tap_preamp
xpre3 n3p n3n b3p b3n vtail vbp vdd 0 tap_preamp
xpre4 n4p n4n b4p b4n vtail vbp vdd 0 tap_preamp
lbreak vbp gate 1g
cinject gate drive 1
vinject drive 0 dc 0 ac 1

.control
set num_threads=1
foreach at 0 127
  alterparam code = $at
  reset
  ac dec 40 1k 10g
  let loop = -v(vbp) / v(gate)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  meas ac dc_gain_db find gain_db at=1k
  meas ac unity_hz when gain_db=0 fall=1
  meas ac phase_at_unity find phase_deg at=unity_hz
  let phase_margin_deg = 180 + phase_at_unity
  let unity_mhz = unity_hz / 1e6
  echo "code = $at"
  echo "dc_gain_db = $&dc_gain_db"
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
