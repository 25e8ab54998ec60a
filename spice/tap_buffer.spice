.subckt tap_buffer inp inn outp outn vdd vss
* Each side is AC coupled into an inverter held at its own switching point, so
* the ring's common mode and the inverter threshold drop out at every corner.
* The first inverter is a double-width copy of the second (same length and ratio), so the level that
* its feedback holds is the second inverter's trip point too, and the preamplifier's swing of 0.36 V
* or more switches the second inverter at every corner.
* Low-threshold devices, because standard ones leave the held inverter near threshold at ss, -40 C
* and 1.62 V, where threshold mismatch then moves the I and Q delays apart by several picoseconds.

* OUTP SIDE
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF
xrp hp gp vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 56 kohm, 18 ns bias RC; xhigh_po misbehaves in ngspice
xp1 hp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ shortest lvt PMOS
xp2 hp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp3 outp hp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one lo_driver
xp4 outp hp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* OUTN SIDE
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrn hn gn vss sky130_fd_pr__res_high_po w=0.35 l=60
xn1 hn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 hn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn3 outn hn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4 outn hn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends tap_buffer
