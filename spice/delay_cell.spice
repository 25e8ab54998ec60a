.subckt delay_cell inp inn outp outn vtail vdd vss

* input pair, low threshold and wide for headroom at ss_cold, 1.62 V
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads bound the low level
xd1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xd2 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cross-coupled loads, two thirds of the diodes so the stage never latches
xc1 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc2 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 4.21 times the tail reference; wide for a low Vdsat
xt tail vtail vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

.ends delay_cell
