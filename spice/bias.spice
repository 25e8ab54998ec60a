.subckt bias ibias vtail vunit vdd vss

* input diode, 20 uA from the pin
xn_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* five times, so the 10 pF of unit gates settles within the start-up time
* mult with m, so that the kit scales each copy's mismatch by its count
xn_mirror vunit ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5

* unit reference, 100 dac7 units
xp_unit vunit vunit vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=100 m=100

* fixed tail share, 160 units: b of the tuning budget's window for the regulated ring (a = 3.95 MHz a code)
xp_fixed vtail vunit vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=160 m=160

* tail reference diode; its width against the stage tails puts code 64 at tt on the loop's target
xn_tail vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=15.665 l=0.5 ad=4.543 as=4.543 pd=31.91 ps=31.91

.ends bias
