* Estimated gate load of one mixer LO line
.subckt mixer_load lo vss
* switch gates, channel at the mixer's 0 V input level
xsw1 vss lo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2 vss lo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire to the mixer
cwire lo vss 20f
.ends mixer_load
