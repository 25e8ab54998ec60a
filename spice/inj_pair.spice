.subckt inj_pair a b pulse_n vdd
* PMOS switches, on when pulse_n is low
* An NMOS gets only vdd minus the ring level (about 0.45 V) of gate drive, less its body effect, so it stays off.
* Low threshold because the ring level leaves the switch only about 1.2 V of gate drive at ss.
xm1 a pulse_n mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; a few hundred ohms against 2 kohm
xm2 mid pulse_n b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends inj_pair
