.subckt qlo_top ref ibias inj_en code0 code1 code2 code3 code4 code5 code6 lo_ip lo_in lo_qp lo_qn div_out vdd vss

* REFERENCES AND TUNING
xbias ibias vtail vunit vdd vss bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vdd vss dac7
* sets vbp so that the stages swing 0.3 vdd below vdd
xrep vtail vbp vdd vss replica_bias

* RING AND INJECTION
xpulse ref inj_en vtail vbp pulse vdd vss pulse_gen
xring pulse vtail vbp n1p n1n n2p n2n n3p n3n n4p n4n vdd vss ring_core

* TAPS
* A preamplifier on vbp and vtail keeps each tap buffer's Miller load off the ring node.
* Stage 1's tap is a dummy, so the ring sees four equal loads.
xpre1 n1p n1n b1p b1n vtail vbp vdd vss tap_preamp
xpre2 n2p n2n b2p b2n vtail vbp vdd vss tap_preamp
xpre3 n3p n3n b3p b3n vtail vbp vdd vss tap_preamp
xpre4 n4p n4n b4p b4n vtail vbp vdd vss tap_preamp
xtap1 b1p b1n spare_p spare_n vdd vss tap_buffer
xtap2 b2p b2n i_p i_n vdd vss tap_buffer
xtap3 b3p b3n div_p div_n vdd vss tap_buffer
xtap4 b4p b4n q_p q_n vdd vss tap_buffer

* WIRE OUTSIDE THE CORE
* Estimated from the floor plan of the taps. Each ring node's link runs from its track in the core's
* channel out to its preamplifier, padded to the longest so that every stage sees the same load.
cw1p n1p vss 2f
cw1n n1n vss 2f
cw2p n2p vss 2f
cw2n n2n vss 2f
cw3p n3p vss 2f
cw3n n3n vss 2f
cw4p n4p vss 2f
cw4n n4n vss 2f
* between neighbouring blocks, about 10 um each
cwpulse pulse vss 1f
cwb1p b1p vss 1f
cwb1n b1n vss 1f
cwb2p b2p vss 1f
cwb2n b2n vss 1f
cwb3p b3p vss 1f
cwb3n b3n vss 1f
cwb4p b4p vss 1f
cwb4n b4n vss 1f
cwip i_p vss 1f
cwin i_n vss 1f
cwqp q_p vss 1f
cwqn q_n vss 1f
cwdiv div_p vss 1f

* OUTPUTS
xdrv_ip i_p lo_ip vdd vss lo_driver
xdrv_in i_n lo_in vdd vss lo_driver
xdrv_qp q_p lo_qp vdd vss lo_driver
xdrv_qn q_n lo_qn vdd vss lo_driver
xdiv div_p div_out vdd vss tspc_div8

.ends qlo_top
