.subckt replica_half vtail vbp rep vdd vss
* A quarter of the low side of delay_cell, which carries both of its tails. The input is held at vdd,
* the ring's high level.
xin rep vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xdl rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtl tail vtail vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 ad=1.131 as=1.131 pd=8.38 ps=8.38
.ends replica_half
