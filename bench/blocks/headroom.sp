delay cell tail headroom at the balanced point

* The ring's DC solution holds every stage at its crossing, where the tail has the least room.
vdd vdd 0 {vdd}
iibias vdd ibias 20u
xbias ibias vtail vunit vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vdd 0 dac7
xring vdd vtail n1p n1n n2p n2n n3p n3n n4p n4n vdd 0 ring_core
vcode0 code0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdig*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdig*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdig*(floor(code/64) - 2*floor(code/128))}

.control
set num_threads=1
op
let vds = @m.xring.x2.xt.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xring.x2.xt.msky130_fd_pr__nfet_01v8[vdsat]
let margin = vds - vdsat
let itail = @m.xring.x2.xt.msky130_fd_pr__nfet_01v8[id]
let level = v(n2p)
echo "tail_vds = $&vds"
echo "tail_vdsat = $&vdsat"
echo "tail_margin_v = $&margin"
echo "tail_ua = $&itail"
echo "level_v = $&level"
.endc
.end
