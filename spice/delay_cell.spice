.subckt delay_cell inp inn outp outn vtail vbp vdd vss

* input pair
xin1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* latch on its own tail, half the pair's current
* Its gates sit at the output levels near vdd, so unlike a PMOS cross-coupled pair it conducts at any
* swing. Its hysteresis delays each flip, which gives the outputs time to settle, and the low side then
* carries both tails, which the replica copies.
xx1 outn outp latch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx2 outp outn latch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* symmetric loads
* The triode device is wide enough that vbp stays above the amplifier's floor at ss, 1.62 V, code 127.
* The diode is kept small, because a diode as wide as the triode device carried most of the code-0
* current at ff_cold, 1.98 V, and vbp then turned the triode devices off.
xr1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xr2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdl1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl2 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tails on the bias block's tail reference diode
xtl tail vtail vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 ad=3.016 as=3.016 pd=21.38 ps=21.38
xtx latch vtail vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98

.ends delay_cell
