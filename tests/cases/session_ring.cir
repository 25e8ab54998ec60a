session ring test circuit: a ring whose frequency follows the code through a 12 ns RC
vcode0 c0 0 dc 0
vcode1 c1 0 dc 0
vcode2 c2 0 dc 0
vcode3 c3 0 dc 0
vcode4 c4 0 dc 0
vcode5 c5 0 dc 0
vcode6 c6 0 dc 0
vinj inj 0 dc 0
bcode code 0 v = v(c0)/1.8 + 2*v(c1)/1.8 + 4*v(c2)/1.8 + 8*v(c3)/1.8 + 16*v(c4)/1.8 + 32*v(c5)/1.8 + 64*v(c6)/1.8
rcode code filtered 12k
ccode filtered 0 1p

* Ring at 0.8 GHz plus 1 MHz a code. The phase in cycles is the charge on cph, from 0 at time 0 (u(0) is 0.5 in ngspice, so the step comes 1 ps later).
.subckt ringmodel filtered
bfreq fghz 0 v = 0.8 + 0.001*v(filtered)
bphase 0 ph i = v(fghz)*u(time - 1e-12)
cph ph 0 1n
rph ph 0 1e12
bp n2p 0 v = 0.9 + 0.2*sin(2*pi*v(ph))
bn n2n 0 v = 0.9 - 0.2*sin(2*pi*v(ph))
.ends
x filtered ringmodel
.end
