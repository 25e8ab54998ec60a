.subckt inj_pair a b pulse vss
* Native 3.3 V NMOS: the channel sits at the ring level, vdd less a load's Vsg, where a 1.8 V NMOS has
* too little gate drive left to conduct.
xm1 a pulse mid vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 mid pulse b vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends inj_pair
