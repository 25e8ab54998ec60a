.subckt replica_amp rep vbp vtail vdd vss

* SWING REFERENCE
* The divider puts ref at 0.7 vdd, so the swing is 0.3 vdd and the resistor spread drops out of it.
xres1 vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=32
xres2 ref vss vss sky130_fd_pr__res_high_po w=0.35 l=75

* AMPLIFIER
* Low-threshold mirror at L = 1 um, because a standard pfet_01v8 mirror rails vbp at ff_cold.
* The pair is 1 um long, because at 2 um its gates on rep set a pole near 200 MHz. The loop then settles
* a code change within about 15 ns at tt, where a 12 ns tail skewed the DAC steps read after it.
xa1 mirror rep common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 vbp ref common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat common vtail vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=13.58 ps=13.58

* dominant pole on vbp
xcomp vbp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2.2 pF, 62 degrees at ss_cold with low passives, 1.62 V, code 0

.ends replica_amp
