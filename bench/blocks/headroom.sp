Regulated ring tail headroom at the balanced point
.option gminsteps=0

* The ring's DC solution holds every stage at its crossing, where the tail has the least room.
vdd vdd 0 {vdd}
iibias vdd ibias 20u
xbias ibias vtail vunit vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 vtail vunit vdd 0 dac7
xrep vtail vbp vdd 0 replica_bias
xring 0 vtail vbp n1p n1n n2p n2n n3p n3n n4p n4n vdd 0 ring_core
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
let vds = @m.xring.x2.xtl.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xring.x2.xtl.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_v = vds - vdsat
let tail_ua = @m.xring.x2.xtl.msky130_fd_pr__nfet_01v8[id] * 1e6
let latch_vds = @m.xring.x2.xtx.msky130_fd_pr__nfet_01v8[vds]
let latch_vdsat = @m.xring.x2.xtx.msky130_fd_pr__nfet_01v8[vdsat]
let latch_margin_v = latch_vds - latch_vdsat
let level_v = v(n2p)
let vbp_v = v(vbp)

* replica amplifier tail, pairs and mirror
let amp_tail_vds = @m.xrep.xamp.xat.msky130_fd_pr__nfet_01v8[vds]
let amp_tail_margin_v = amp_tail_vds - @m.xrep.xamp.xat.msky130_fd_pr__nfet_01v8[vdsat]
let amp_tail_ua = @m.xrep.xamp.xat.msky130_fd_pr__nfet_01v8[id] * 1e6
let amp_pair_margin_v = @m.xrep.xamp.xa2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep.xamp.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let amp_rep_pair_margin_v = @m.xrep.xamp.xa1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep.xamp.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let amp_load_margin_v = @m.xrep.xamp.xa4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xrep.xamp.xa4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "tail_vds = $&vds"
echo "tail_vdsat = $&vdsat"
echo "tail_margin_v = $&tail_margin_v"
echo "tail_ua = $&tail_ua"
echo "latch_margin_v = $&latch_margin_v"
echo "level_v = $&level_v"
echo "vbp_v = $&vbp_v"
echo "amp_tail_vds = $&amp_tail_vds"
echo "amp_tail_margin_v = $&amp_tail_margin_v"
echo "amp_tail_ua = $&amp_tail_ua"
echo "amp_pair_margin_v = $&amp_pair_margin_v"
echo "amp_rep_pair_margin_v = $&amp_rep_pair_margin_v"
echo "amp_load_margin_v = $&amp_load_margin_v"
.endc
.end
