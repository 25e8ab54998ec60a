drawn ring_core alone: free-running frequency with a bench tail mirror and the replica bias
.include spice/replica_bias.spice
.include spice/replica_half.spice
.include spice/replica_amp.spice

* The tail reference is the bias block's 19/0.5 um diode, fed 224 uA at every corner: the fixed share of
* 160 units and code 64's 64 units of 1 uA. The schematic replica_bias sets vbp from the same vtail.
* The pulse input is held low, so the injection switch stays off.
.param iref=224u
vdd vdd 0 {vdd}
iref vdd vtail {iref}
xdiode vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=19 l=0.5 ad=5.51 as=5.51 pd=38.58 ps=38.58
xrep vtail vbp vdd 0 replica_bias
xring 0 vtail vbp n1p n1n n2p n2n n3p n3n n4p n4n vdd 0 ring_core

* one side of stage 1 starts high, so the ring leaves its balanced point at once
.ic v(n1p)={vdd} v(n1n)=0

.control
set num_threads=1
* ten periods from 25 ns: 33 ns at 300 MHz, the row's floor
tran 10p 70n
let vd = v(n2p) - v(n2n)
meas tran ta when vd=0 rise=1 from=25n
meas tran tb when vd=0 rise=11 from=25n
meas tran swing_hi max v(n2p) from=25n to=70n
meas tran swing_lo min v(n2p) from=25n to=70n
let f = 10 / (tb - ta) / 1e6
let swing = swing_hi - swing_lo
echo "f_mhz = $&f"
echo "swing_v = $&swing"
.endc
.end
