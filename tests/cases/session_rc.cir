session test circuit
vcode0 c0 0 dc 0
vcode1 c1 0 dc 0
vcode2 c2 0 dc 0
vcode3 c3 0 dc 0
vcode4 c4 0 dc 0
vcode5 c5 0 dc 0
vcode6 c6 0 dc 0
vinj inj 0 dc 0
vfreq freq 0 dc 300e6
vphi phi 0 dc 0
bphase phase 0 v = v(freq)*time + v(phi)
bcode code 0 v = v(c0)/1.8 + 2*v(c1)/1.8 + 4*v(c2)/1.8 + 8*v(c3)/1.8 + 16*v(c4)/1.8 + 32*v(c5)/1.8 + 64*v(c6)/1.8
rcode code filtered 1k
ccode filtered 0 1p
.end
