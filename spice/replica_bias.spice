.subckt replica_bias vtail vbp vdd vss
xhalf vtail vbp rep vdd vss replica_half
xamp rep vbp vtail vdd vss replica_amp
.ends replica_bias
