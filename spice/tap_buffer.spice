.subckt tap_buffer inp inn outp outn vdd vss
* Each side is AC coupled into an inverter held at its own switching point, so
* the ring's common mode and the inverter threshold drop out at every corner.
* The first inverter is a double-width copy of the second (same length and ratio), so the level that
* its feedback holds is the second inverter's trip point too, and the preamplifier's swing of about
* 0.3 V switches the second inverter at every corner.

* OUTP SIDE
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF
xrp hp gp vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 56 kohm, 18 ns bias RC; xhigh_po misbehaves in ngspice
xp1 hp gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 hp gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 outp hp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives one lo_driver
xp4 outp hp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTN SIDE
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrn hn gn vss sky130_fd_pr__res_high_po w=0.35 l=60
xn1 hn gn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 hn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 outn hn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4 outn hn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tap_buffer
