Regulated-swing ring
====================

Each stage of the ring (``delay_cell``) is an NMOS pair with triode loads on a bias line ``vbp``, small
diode loads beside them and an NMOS latch on a tail of its own. A quarter-scale replica of the stage's
low side and an amplifier (``replica_bias``) set ``vbp`` so that the replica's low level sits 0.3
``vdd`` below ``vdd``. Both tails of every stage are on ``vtail`` from the bias block, with its fixed
share of 160 units, and the DAC. The DAC sets the current and the replica the swing, so the stage delay
is close to C Vsw / I and f follows the tail current.

``ring_core`` holds the four stages, the injection pair across stage 1 and the dummies that are held off
on stages 2 to 4. In ``qlo_top`` each ring node carries a ``tap_preamp`` on ``vbp`` and ``vtail``, which
drives its ``tap_buffer`` (see the note on the ring taps). The whole-circuit testbenches simulate the
drawn core, whose extraction puts 11 fF of wiring on each ring node and 2.5 fF between the two sides of
each stage (see the layout note).

Ports
-----

==============  =============================================  ==========================================
Block           Ports                                          Function
==============  =============================================  ==========================================
delay_cell      inp inn outp outn vtail vbp vdd vss            one differential stage
ring_core       pulse vtail vbp n1p n1n ... n4p n4n vdd vss    four stages, injection pair and dummies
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
delay_cell      pair, nfet_01v8_lvt         8/0.15
delay_cell      latch, nfet_01v8_lvt        4/0.15                on its own tail
delay_cell      triode load, pfet_01v8_lvt  9/0.35                gate on ``vbp``
delay_cell      diode load, pfet_01v8_lvt   2/0.35
delay_cell      pair tail, nfet_01v8        10.4/0.5              on the bias block's 19/0.5 reference
delay_cell      latch tail, nfet_01v8       5.2/0.5
replica_half    pair, loads, tail           3, 2.25, 0.5 and 3.9  a quarter of the cell's low side
replica_amp     divider, res_high_po        0.35/32 and 0.35/75   about 30 and 70 kohm
replica_amp     pair, nfet_01v8_lvt         2/1
replica_amp     mirror, pfet_01v8_lvt       4/1
replica_amp     tail, nfet_01v8             6/0.5                 on ``vtail``
replica_amp     cap_mim_m3_1 on ``vbp``     32 x 32               about 2.2 pF, the dominant pole
==============  ==========================  ====================  ====================================

The amplifier pair is 1 um long because at 2 um its gates on the replica node set a pole near 200 MHz,
and the shorter pair lets the loop settle a code change within about 15 ns at tt.

We chose a swing of a fixed fraction of ``vdd`` over a share of ``ibias`` through a resistor, because
the resistor's spread and temperature coefficient then drop out. The cost is the supply, because f at tt
falls by 10% from 1.62 to 1.98 V.

Results
-------

These block runs are of commit 1f34260, with the final sizes: the 16.39 um tail reference diode, 2.2 pF
on ``vbp`` and the extracted 11 fF of wire on each ring node. The earlier runs of commit fa37de1 (19 um,
1.9 pF, an estimated 3 fF) are in the history of the results folder. The whole-circuit figures in the
README come from the drawn core in the full IP.

All figures are schematic figures from the block testbenches ``ring_swing``, ``headroom``,
``replica_loop`` and ``ring_startup`` in ``bench/blocks``, run by ``make ring`` and ``make headroom``
with three jobs at every locked corner and both supplies. The tables are in the results folder under the
same names. The ring testbenches carry the bias block, the DAC, the replica, 11 fF of wire on each node,
the preamplifiers, the four tap buffers, the LO drivers into mixer loads and the prescaler, as in
``qlo_top``, with the injection pair held off. They run the schematic ring, not the drawn core, and
their f(64) at the two tt supplies averages 854 MHz, where the whole IP on the drawn core reads 895.6 MHz
at 1.8 V.

Free-running frequency at code 64 (MHz), with k against the mean of the two tt runs (854.1 MHz):

======== ============== ============== ============== ==============
vdd      tt             ss_hot         ss_cold        ff_cold
======== ============== ============== ============== ==============
1.62 V   898.7 (1.052)  856.3 (1.003)  893.3 (1.046)  931.8 (1.091)
1.98 V   809.4 (0.948)  796.8 (0.933)  819.1 (0.959)  802.1 (0.939)
======== ============== ============== ============== ==============

Against tt at the same supply, k spans 0.953 to 1.037.

Frequency against code at tt (MHz):

======== ======== ======== ========
vdd      code 0   code 64  code 127
======== ======== ======== ========
1.62 V   641.9    898.7    1122
1.98 V   553.2    809.4    1036
======== ======== ======== ========

The tail carries 160, 224 and 287 units at these codes, so f per unit is 3.91 to 4.01 MHz at 1.62 V and
3.46 to 3.61 MHz at 1.98 V. A straight line through the mean of the two tt rows gives a = 3.79 MHz a
code and b = 159 units.

Swing:

- The replica's swing is within 8 mV of 0.3 ``vdd``, and within 12 mV of its divider reference, at
  every corner, supply and code.
- The ring's swing is 0.39 to 0.59 V, 0.79 to 1.00 of the replica's. The ratio is lowest at code 127
  (0.79 to 0.86) and highest at code 0 (0.82 to 1.00).
- The high level is within 6 mV of ``vdd``.

Headroom, loop and start-up:

- At the ring's balanced point, the pair tail's Vds minus Vdsat is 0.44 V at ss_hot, 1.62 V, code 127,
  and 0.51 V at ss_cold, 1.62 V, code 127. The latch tail has 0.44 V or more.
- The replica loop, opened at the replica's load gate with the load gates of the ring and the
  preamplifiers on ``vbp``, has a phase margin of 68.8 degrees at ss_cold, 1.62 V, code 0, and 69.3
  degrees or more everywhere else. Its unity-gain frequency is 14.7 to 70.1 MHz and its DC gain 22.4 to
  47.2 dB. The loop was read at the ring's balanced point, not while it oscillates.
- From a 10 ns supply ramp, ``vbp`` is within 10 mV of its final value after 126 to 149 ns and the ring
  reaches 90% of its final swing after 91 to 111 ns, at codes 0 and 127. The swing from 190 to 200 ns is
  within 0.2% of the final one.

Current from the supply (ring, preamplifiers and replica):

====== ==============
code   mA
====== ==============
0      0.92 to 1.04
64     1.28 to 1.43
127    1.62 to 1.82
====== ==============

The bias block and the DAC draw 0.39 to 0.41 mA more, and the taps, LO drivers and prescaler 0.60 to
2.64 mA.

Tuning window
-------------

With k from 0.933 to 1.091 against the tt mean, the budget holds at a = 3.79 MHz and b = 159 units:

- k_max a b = 657 MHz against 840 MHz,
- k_min a (b + 127) = 1011 MHz against 960 MHz,
- k_max a = 4.14 MHz against 5.6 MHz.

The measured figures agree. f(0) is at most 642 MHz (tt, 1.62 V), f(127) at least 994 MHz (ss_hot,
1.98 V), and the mean step at most 4.43 MHz (ff_cold, 1.62 V). The largest single step was not measured
here.

Crossed corners
---------------

``make crossed`` runs the same testbenches, with ``tune_range`` on the whole of ``qlo_top``, at five
crossings of process, temperature and passives (ss_cold and ss_hot with low resistors and capacitors,
ff_hot with high and with low ones, ff_cold with high ones), each at 1.62 and 1.98 V. The tables are the
``crossed_`` files in the results folder, of commit 7d9db6f at the final sizes with eight jobs, and
``tune_range`` of the next commit, which gives it the ring-node wiring (see below).

On the first run of the regulated ring (commit fa37de1, 19 um diode, 1.9 pF, 3 fF a node) one row
failed:

- The replica loop had a phase margin of 59.5 degrees at ss_cold with low passives, 1.62 V, code 0,
  against 60 degrees. The low capacitor corner shrinks the 1.9 pF on ``vbp``, and the unity-gain
  frequency rose from 72 to 87 MHz. The same corner at 1.98 V read 62.4 degrees. The capacitor is now
  2.2 pF, and the project row ``replica_stability_crossed`` runs the same testbench at every crossed
  corner in CI (``stability_crossed``). See the failure notes.

At the final sizes everything holds at the crossed corners:

- The replica loop has 65.0 degrees or more.
- f(0) is at most 651 MHz (ff_hot, 1.62 V), f(127) at least 992.7 MHz (ss_hot, low passives, 1.98 V),
  and the mean step at most 4.44 MHz (ff_cold, high passives, 1.62 V), in both ``ring_swing`` and
  ``tune_range``.
- The ring swings 0.79 to 1.00 of the replica, its high level is within 10 mV of ``vdd``, and the
  replica is within 8 mV of 0.3 ``vdd``.
- The pair tail keeps 0.44 V above Vdsat (ss_hot, low passives, 1.62 V, code 127). Resistors and
  capacitors do not reach the tail, so the slow crossings read as the locked slow corners.
- From the supply ramp the ring is up after 88 to 118 ns and ``vbp`` is settled after 116 to 147 ns.

The first ``tune_range`` of this run read f(0) of 708 to 828 MHz and f(127) of 1231 to 1505 MHz,
because since the drawn core took the ring-node wiring out of ``qlo_top`` its schematic ring carried
none; the testbench now puts the extracted 11 fF on each node, as the ring testbenches do.

Not run
-------

Mismatch, locking with injection, the largest DAC step, the extracted layout and the whole-circuit
signoff testbenches were not run for this note.
