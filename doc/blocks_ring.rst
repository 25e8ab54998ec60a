Regulated-swing ring
====================

Each stage of the ring (``delay_cell``) is an NMOS pair with triode loads on a bias line ``vbp``, small
diode loads beside them and an NMOS latch on a tail of its own. A quarter-scale replica of the stage's
low side and an amplifier (``replica_bias``) set ``vbp`` so that the replica's low level sits 0.3
``vdd`` below ``vdd``. Both tails of every stage are on ``vtail`` from the bias block, with its fixed
share of 160 units, and the DAC. The DAC sets the current and the replica the loads' resistance. The
ring itself turns back before it reaches the replica's level, because four first-order stages cannot
settle in half a period. It swings 0.78 to 0.99 of the replica in the block testbenches below, and 0.72
in the whole circuit at tt, code 64, locked (stages 3 and 4, 0.386 V against 0.538 V, a ``typ`` run of
commit 48a809e with the ring nodes saved). The stage delay therefore goes as that ratio times C Vsw / I,
and the ratio's spread over corners and codes is carried in k.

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
delay_cell      pair tail, nfet_01v8        10.4/0.5              on the bias block's tail reference diode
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

The ``make ring`` runs have the final sizes but for the tail reference diode, which was 15.63 um, 0.2%
narrower than the final 15.665 um. The ``make headroom`` runs are those of commit 12ff1fb, on the present
netlists. They carry 2.2 pF on ``vbp``, and on each
ring node the extracted 11 fF of wire inside the core with the 2 fF link to its tap that ``qlo_top``
carries. Earlier runs are in the history of the results folder. The whole-circuit figures in the
README come from the drawn core in the full IP.

All figures are schematic figures from the block testbenches ``ring_swing``, ``headroom``,
``replica_loop`` and ``ring_startup`` in ``bench/blocks``, run by ``make ring`` and ``make headroom``
at every locked corner and both supplies. The tables are in the results folder under the
same names. The ring testbenches carry the bias block, the DAC, the replica, 13 fF of wire on each node,
the preamplifiers, the four tap buffers, the LO drivers into mixer loads and the prescaler, as in
``qlo_top``, with the injection pair held off. They run the schematic ring, not the drawn core, and
their f(64) at the two tt supplies averages 864.6 MHz, where the whole IP on the drawn core reads 896.4 MHz
at 1.8 V.

Free-running frequency at code 64 (MHz), with k against the mean of the two tt runs (864.6 MHz):

======== ============== ============== ============== ==============
vdd      tt             ss_hot         ss_cold        ff_cold
======== ============== ============== ============== ==============
1.62 V   909.1 (1.051)  864.1 (0.999)  910.1 (1.053)  945.6 (1.094)
1.98 V   820.1 (0.949)  805.2 (0.931)  834.4 (0.965)  811.4 (0.938)
======== ============== ============== ============== ==============

Against tt at the same supply, k spans 0.951 to 1.040.

Frequency against code at tt (MHz):

======== ======== ======== ========
vdd      code 0   code 64  code 127
======== ======== ======== ========
1.62 V   651.2    909.1    1132
1.98 V   561.0    820.1    1047
======== ======== ======== ========

The tail carries 160, 224 and 287 units at these codes, so f per unit is 3.94 to 4.07 MHz at 1.62 V and
3.51 to 3.66 MHz at 1.98 V. A straight line through the mean of the two tt rows gives a = 3.81 MHz a
code and b = 160 units.

Swing:

- The replica's swing is within 9 mV of 0.3 ``vdd``, and within 13 mV of its divider reference, at
  every corner, supply and code.
- The ring's swing is 0.39 to 0.59 V, 0.78 to 0.99 of the replica's. The ratio is lowest at code 127
  (0.78 to 0.84) and highest at code 0 (0.81 to 0.99).
- The high level is within 7 mV of ``vdd``.

Headroom, loop and start-up:

- At the ring's balanced point, the pair tail's Vds minus Vdsat is 0.43 V at ss_hot, 1.62 V, code 127,
  and 0.50 V at ss_cold, 1.62 V, code 127. The latch tail has 0.43 V or more.
- The replica amplifier has no such room at 1.62 V and code 127. Its tail, on ``vtail``, is in triode
  by 14 mV at tt and 81 mV at ss_hot, and has 21 mV at ss_cold. Its pair on the divider has 21 mV
  above Vdsat at ss_hot and the pair on the replica node is 8 mV into triode at ss_cold. The loop
  still holds the replica within 13 mV of the divider there, but its DC gain falls to 20.5 dB at
  ss_hot. Resizing does not mend it. The pair's drain on ``vbp`` sits at 0.575 V there, and the pair's
  Vdsat of 0.39 V and the tail's of 0.25 V (set by ``vtail``) with 100 mV each do not fit under it. A
  tail on a bias of its own with a smaller Vdsat, and a wider pair, might (failure notes). This is
  listed in the pending list (``replica_amp_headroom``).
- The replica loop, opened at the replica's load gate with the load gates of the ring and the
  preamplifiers on ``vbp``, has a phase margin of 70.8 degrees at ss_cold, 1.98 V, code 0, and 71.0
  degrees or more everywhere else. Its unity-gain frequency is 12.8 to 66.4 MHz and its DC gain 20.5 to
  47.0 dB. The loop was read at the ring's balanced point, not while it oscillates.
- From a 10 ns supply ramp, ``vbp`` is within 10 mV of its final value after 127 to 151 ns and the ring
  reaches 90% of its final swing after 92 to 114 ns, at codes 0 and 127. The swing from 190 to 200 ns is
  within 0.2% of the final one.

Current from the supply (ring, preamplifiers and replica):

====== ==============
code   mA
====== ==============
0      0.96 to 1.08
64     1.34 to 1.50
127    1.70 to 1.91
====== ==============

The bias block and the DAC draw 0.39 to 0.41 mA more, and the taps, LO drivers and prescaler 0.65 to
2.78 mA.

Tuning window
-------------

With k from 0.931 to 1.094 against the tt mean, the budget holds at a = 3.81 MHz and b = 160 units:

- k_max a b = 667 MHz against 840 MHz,
- k_min a (b + 127) = 1018 MHz against 960 MHz,
- k_max a = 4.17 MHz against 5.6 MHz.

The measured figures agree. f(0) is at most 651 MHz (tt, 1.62 V), f(127) at least 1003 MHz (ss_hot,
1.98 V), and the mean step at most 4.49 MHz (ff_cold, 1.62 V). The largest single step was not measured
here.

Crossed corners
---------------

``make crossed`` runs the same testbenches, with ``tune_range`` on the whole of ``qlo_top``, at five
crossings of process, temperature and passives (ss_cold and ss_hot with low resistors and capacitors,
ff_hot with high and with low ones, ff_cold with high ones), each at 1.62 and 1.98 V. The tables are the
``crossed_`` files in the results folder, from the block runs of commit 12ff1fb on the present netlists.

On the first run of the regulated ring (commit fa37de1, 19 um diode, 1.9 pF, 3 fF a node) one row
failed:

- The replica loop had a phase margin of 59.5 degrees at ss_cold with low passives, 1.62 V, code 0,
  against 60 degrees. The low capacitor corner shrinks the 1.9 pF on ``vbp``, and the unity-gain
  frequency rose from 72 to 87 MHz. The same corner at 1.98 V read 62.4 degrees. The capacitor is now
  2.2 pF, and the project row ``replica_stability_crossed`` runs the same testbench at every crossed
  corner in CI (``stability_crossed``). See the failure notes.

On the present netlists every testbench works at every crossing:

- The replica loop has 67.6 degrees or more.
- f(0) is at most 657.6 MHz (ff_hot, high passives, 1.62 V), f(127) at least 998.7 MHz (ss_hot, low
  passives, 1.98 V), and the mean step at most 4.47 MHz (ff_cold, high passives, 1.62 V), in
  ``tune_range``. ``ring_swing`` reads f(0) within 1 MHz of these and f(127) up to 10 MHz higher.
- The ring swings 0.78 to 0.99 of the replica, its high level is within 10.2 mV of ``vdd``, and the
  replica is within 8 mV of 0.3 ``vdd``.
- The pair tail keeps 0.43 V above Vdsat (ss_hot, low passives, 1.62 V, code 127). Resistors and
  capacitors do not reach the tail, so the slow crossings read as the locked slow corners.
- The replica amplifier's tail is in triode at 1.62 V, code 127, by 81 mV at ss_hot with low passives
  and by 39 mV at ff_hot, as at the locked corners above. It is listed, not mended.
- From the supply ramp the ring is up after 89 to 121 ns and ``vbp`` is settled after 117 to 149 ns.
- The pulse generator, the tap chain and the prescaler pass there too (``width_full_ps`` 92 to 219 ps,
  tap delay 228 to 379 ps with a duty cycle of 49.1 to 52.2%, divide ratio 8.000 to 8.001).

``tune_range`` runs the schematic ``ring_core`` inside ``qlo_top``, so it adds the 11 fF that the
extraction holds inside the core to the 2 fF link that ``qlo_top`` carries on each node.

Not run
-------

Mismatch, locking with injection, the largest DAC step, the extracted layout and the whole-circuit
signoff testbenches were not run for this note.
