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

* OUTPUTS
xdrv_ip i_p lo_ip vdd vss lo_driver
xdrv_in i_n lo_in vdd vss lo_driver
xdrv_qp q_p lo_qp vdd vss lo_driver
xdrv_qn q_n lo_qn vdd vss lo_driver
xdiv div_p div_out vdd vss tspc_div8

.ends qlo_top
