Regulated-swing ring (block level)
==================================

Each stage of the regulated-swing ring is an NMOS pair with triode loads on a bias line ``vbp``, small
diode loads beside them and an NMOS latch on a tail of its own. A quarter-scale replica of the stage's
low side and an amplifier set ``vbp`` so that the replica's low level sits 0.3 ``vdd`` below ``vdd``.
Both tails of every stage stay on ``vtail`` from the bias block and the DAC. The DAC sets the current and
the replica the swing, so the stage delay is close to C Vsw / I and f follows the tail current.

A half-size copy of the stage without the latch, ``tap_preamp``, sits between each ring node and its
``tap_buffer``. It is on ``vbp`` and ``vtail`` too, scaled to half of the stage's low side. Its own
output swing was not measured.

None of this is in ``qlo_top`` yet, and ``delay_cell``, ``ring_core``, the bias block and the DAC are
unchanged. The testbenches add 88 unit devices on ``vunit`` to the bias block's 72, for a fixed share of
160 units.

Ports
-----

==============  =============================================  ==========================================
Block           Ports                                          Function
==============  =============================================  ==========================================
regulated_cell  inp inn outp outn vtail vbp vdd vss            one differential stage
regulated_ring  pulse vtail vbp n1p n1n ... n4p n4n vdd vss    four stages, injection pair and dummies
tap_preamp      inp inn outp outn vtail vbp vdd vss            ring node to tap buffer
replica_bias    vtail vbp vdd vss                              drives ``vbp``
replica_half    vtail vbp rep vdd vss                          quarter-scale low side of a stage
replica_amp     rep vbp vtail vdd vss                          swing reference and amplifier
==============  =============================================  ==========================================

``replica_bias`` is ``replica_half`` and ``replica_amp`` wired together, so that the loop testbench can
open the loop between them.

Devices
-------

==============  ==========================  ====================  ====================================
Block           Device                      W/L (um)              Note
==============  ==========================  ====================  ====================================
regulated_cell  pair, nfet_01v8_lvt         8/0.15
regulated_cell  latch, nfet_01v8_lvt        4/0.15
regulated_cell  triode load, pfet_01v8_lvt  9/0.35                gate on ``vbp``
regulated_cell  diode load, pfet_01v8_lvt   2/0.35
regulated_cell  pair tail, nfet_01v8        10.4/0.5              on the bias block's 19/0.5 reference
regulated_cell  latch tail, nfet_01v8       5.2/0.5
tap_preamp      pair, loads, tail           4, 4.5, 1 and 7.8     half of the cell's low side
replica_half    pair, loads, tail           3, 2.25, 0.5 and 3.9  a quarter of the cell's low side
replica_amp     divider, res_high_po        0.35/32 and 0.35/75   about 30 and 70 kohm
replica_amp     pair, nfet_01v8_lvt         2/2
replica_amp     mirror, pfet_01v8_lvt       4/1
replica_amp     tail, nfet_01v8             6/0.5                 on ``vtail``
replica_amp     cap_mim_m3_1 on ``vbp``     38 x 38               about 2.9 pF
==============  ==========================  ====================  ====================================

We chose a swing of a fixed fraction of ``vdd`` over a share of ``ibias`` through a resistor, because
the resistor's spread and temperature coefficient then drop out. The cost is the supply, because f at tt
falls by 10% from 1.62 to 1.98 V.

Results
-------

All figures are schematic figures from the block testbenches ``bench/blocks/regulated_ring.sp``,
``regulated_headroom.sp``, ``replica_loop.sp`` and ``regulated_startup.sp``, run by ``make regulated``
with two jobs. The full tables are in the results folder under the same names. The ring testbench
carries the bias block, the DAC, the replica, 3 fF of wire on each node, the preamplifiers, the four tap
buffers, the LO drivers into mixer loads and the prescaler.

Free-running frequency at code 64 (MHz), with k against the mean of the two tt runs (873.6 MHz):

======== ============== ============== ============== ==============
vdd      tt             ss_hot         ss_cold        ff_cold
======== ============== ============== ============== ==============
1.62 V   919.5 (1.053)  873.7 (1.000)  918.4 (1.051)  952.1 (1.090)
1.98 V   827.6 (0.947)  817.5 (0.936)  836.3 (0.957)  817.4 (0.936)
======== ============== ============== ============== ==============

Against tt at the same supply, k spans 0.950 to 1.035.

Frequency against code at tt (MHz):

======== ======== ======== ========
vdd      code 0   code 64  code 127
======== ======== ======== ========
1.62 V   650.5    919.5    1150
1.98 V   562.8    827.6    1066
======== ======== ======== ========

The tail carries 160, 224 and 287 units at these codes, so f per unit is 4.01 to 4.10 MHz at 1.62 V and
3.52 to 3.71 MHz at 1.98 V. A straight line through the mean of the two tt rows gives a = 3.95 MHz a
code and b = 154 units.

Swing:

- The replica's swing is within 8 mV of 0.3 ``vdd`` at every corner, supply and code.
- The ring's swing is 0.39 to 0.61 V, 0.79 to 1.03 of the replica's. The ratio is lowest at code 127
  (0.79 to 0.87) and highest at code 0 (0.83 to 1.03).
- The high level is within 6 mV of ``vdd``.

Headroom, loop and start-up:

- At the ring's balanced point, the pair tail's Vds minus Vdsat is 0.52 V at ss_cold, 1.62 V, code 127,
  and at least 0.47 V at every corner, supply and code 0 or 127. The latch tail has 0.46 V or more.
- The replica loop, opened at the replica's load gate with the loads of the ring and the preamplifiers
  on ``vbp``, has a phase margin of 71 degrees or more at every corner, both supplies and codes 0 and 127.
  Its unity-gain frequency is 9 to 36 MHz and its DC gain 29 to 47 dB. The loop was read at the ring's
  balanced point, not while it oscillates.
- From a 10 ns supply ramp, ``vbp`` is within 10 mV of its final value after 121 to 159 ns and the ring
  reaches 90% of its final swing after 109 to 158 ns, at codes 0 and 127. The latest is ss_hot at code 0.
  Most of that time is the bias block's ``vunit``, which carries 88 more unit gates in these testbenches
  and settled after about 100 ns in a trace at tt, 1.62 V, code 0.

Current from the supply (ring, preamplifiers and replica):

====== ==============
code   mA
====== ==============
0      0.79 to 0.90
64     1.10 to 1.24
127    1.39 to 1.58
====== ==============

The bias block, the DAC and the extra fixed share draw 0.38 to 0.41 mA more. The diode-loaded ring
draws about 2.3 mA at code 64.

Tuning window
-------------

With k from 0.936 to 1.090 against the tt mean, the budget holds at a = 3.95 MHz and b = 154 units:

- k_max a b = 661 MHz against 840 MHz,
- k_min a (b + 127) = 1037 MHz against 960 MHz,
- k_max a = 4.30 MHz against 5.6 MHz.

For that spread, a can lie from 2.0 to 5.1 MHz, with b chosen to suit. The measured figures agree: f(0) is at most 651 MHz
(tt, 1.62 V), f(127) at least 1023 MHz (ss_hot, 1.98 V), and the mean step at most 4.66 MHz (ff_cold,
1.62 V). The largest single step was not measured.

Not run
-------

Mismatch, the crossed corners, locking with injection, the largest DAC step, the extracted layout and
the whole circuit were not run with this ring.
