.subckt bias ibias vtail vunit vdd vss

* input diode, 20 uA from the pin
xn_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* five times, so the 10 pF of unit gates settles within the start-up time
xn_mirror vunit ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

* unit reference, 100 dac7 units
xp_unit vunit vunit vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=100

* fixed tail share, 64 units
xp_fixed vtail vunit vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64

* tail reference diode, a quarter of a ring tail
xn_tail vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends bias
