Ring taps, LO drivers and prescaler
===================================

Every ring stage carries one ``tap_preamp`` and one ``tap_buffer`` behind it, so the ring sees four equal loads.
The preamplifier keeps the buffer's Miller load off the ring node, and the buffer turns the preamplifier's differential output into two complementary rail-to-rail signals (``outp`` high when ``inp`` is above ``inn``).
I is taken at stage 2 and Q at stage 4.
Each buffer output used for I or Q drives one ``lo_driver`` into a mixer line. The stage-3 buffer drives no mixer line, and its ``outp`` clocks ``tspc_div8``, which divides by 8 for the calibration logic. The stage-1 preamplifier and buffer are a dummy.

All figures below are schematic figures (pre-layout, no extracted wiring) from the block testbenches ``bench/blocks/tap_chain.sp``, ``bench/blocks/tap_mismatch.sp`` and ``bench/blocks/prescaler.sp``.

Ports
-----

=============  =======================================  ==============================================
Block          Ports                                    Function
=============  =======================================  ==============================================
tap_preamp     inp inn outp outn vtail vbp vdd vss      ring node to tap buffer, on the ring's bias
tap_buffer     inp inn outp outn vdd vss                preamplifier to complementary CMOS levels
lo_driver      in out vdd vss                           two inverters into one mixer line (60 fF)
tspc_div8      clk out vdd vss                          three TSPC divide-by-2 stages and an inverter
=============  =======================================  ==============================================

Tap preamplifier
----------------

The preamplifier is a half-size copy of the delay cell's low side without the latch: a 4/0.15 um
``nfet_01v8_lvt`` pair, 4.5/0.35 um triode loads on ``vbp`` beside 1/0.35 um diode loads, and a
7.8/0.5 um tail on ``vtail``. Its tail carries half of a stage's two tails, so it is scaled for the
replica's swing of 0.3 ``vdd``, and its current follows the DAC code. The ring node sees its 4 um gate, about
4 fF.

Driven at the ring's level, it swings 0.28 to 0.39 V at the buffer input, which is 0.55 to 0.80 of the
replica's swing, with its high level 25 to 81 mV below ``vdd``. Its delay from the input crossing to
its output crossing is 44 to 85 ps.

Tap buffer
----------

Each side of the buffer is AC coupled into its own inverter, which is held at its switching point by a feedback resistor.
The inverter therefore toggles when the preamplifier output crosses its own average, whatever the common mode, the supply or the corner.
A second inverter per side restores the edges and drives one ``lo_driver``.
The block needs no bias pin.

The first inverter is a double-width copy of the second, with the same length and P/N ratio, so the level that its feedback holds is also the trip point of the second inverter at every corner and supply.
This matters because the preamplifier's swing is about half of what the buffer saw straight on the old ring.
The earlier 16/0.3 um first inverter sat 80 to 110 mV below the second inverter's trip point, and behind the preamplifier it left the mixer lines stuck at ss_cold and ff_cold, 1.62 V (see the failure notes).

We chose AC-coupled inverters over a differential pair because the first-cut pair designs (NMOS pair with PMOS diode loads, then a self-biased complementary amplifier or a current-mirror converter) were all slow at their decision node, and their delay sigma stayed at 6 to 11 ps.
The sky130 ``pfet_01v8`` is weak at these levels and ``pfet_01v8_lvt`` has twice its threshold mismatch, so PMOS loads cost either speed or matching.

==================  ===============  ============  ===================================================
Devices             Type             W/L (um)      Reason
==================  ===============  ============  ===================================================
xcp, xcn            cap_mim_m3_1     12 / 12       about 290 fF, many times the inverter gate, so little swing is lost
xrp, xrn            res_high_po      0.35 / 60     about 56 kohm, an RC of about 18 ns for the bias
xp1, xn1            pfet_01v8        10 / 0.15     twice the second inverter
xp2, xn2            nfet_01v8        4 / 0.15      twice the second inverter
xp3, xn3            pfet_01v8        5 / 0.15      drives one ``lo_driver``
xp4, xn4            nfet_01v8        2 / 0.15      drives one ``lo_driver``
==================  ===============  ============  ===================================================

The feedback resistor sets the DC level at the gate equal to the average of the inverter output, which is the inverter's trip point only while the inverter stays close to linear.
A threshold offset in the first inverter is therefore mostly cancelled, and the offset of the second inverter against the first is not.
Note that ``outp`` and ``outn`` are made from one input each, so they are complementary only as far as the two preamplifier outputs are.

The bias loop has its corner at a few megahertz, far below 550 MHz.
After power-up the bias settles with an RC of about 18 ns, and in the testbenches the duty cycle and the delays stop moving about 40 ns after the operating point.
The resistor is ``res_high_po`` because ``res_xhigh_po`` loses its temperature coefficient in ngspice and can give a false operating point.

LO driver
---------

Two inverters (pfet 6 / nfet 2.8, then pfet 13 / nfet 5, all L = 0.15 um) drive the 60 fF ``mixer_load``. The first inverter has twice the width that fanout alone asks for, because its threshold mismatch dominated the driver's delay sigma.
The PMOS is 2.6 times the NMOS to even out the rise and fall edges at the load.

Prescaler
---------

Each divide-by-2 is the nine-transistor TSPC flip-flop (positive edge) with its inverted output fed back to its data input.
The second and third stages are clocked by the output of the one before.
The first stage runs at the full input rate and uses pfet 1.5 / nfet 1 um, and the later stages are close to minimum size (pfet 0.84, nfet 0.42 to 0.64 um).
An inverter (pfet 1, nfet 0.5 um) drives ``out``.
Because every node of the flip-flop is dynamic and rewritten each clock cycle, there is no static state in which the ring of stages can stick, so the chain divides by 8 from any power-up state.

Testbenches
-----------

Every tap testbench drives a ``tap_preamp`` from a ring-like differential sine through 1 kohm a side.
The sine runs from ``vdd`` down to 0.7 ``vdd``, the ring's high level and the replica's low level.
The preamplifier sits on ``vbp`` and ``vtail`` from the bias block, ``dac7`` and ``replica_bias``.
Its tail follows the DAC, so the code is the one that puts the ring at the input frequency at tt, from f = a (b + code) with a = 3.95 MHz and b = 154 units, clipped to 0 and 127.
That is code 0 at 0.55 GHz, 74 at 0.9 GHz and 127 at 1.35 GHz.
The tap chain and mismatch testbenches read their window from 50 ns on, after the buffer's AC coupling has settled from the operating point.

Results
-------

The tables are generated on the schematic netlists by ``make taps``, ``make tapmismatch`` and
``make prescaler``, run with two jobs, and kept in ``doc/results/tap_chain.rst``,
``doc/results/tap_mismatch.rst`` and ``doc/results/prescaler.rst``. The crossed corners are in
``doc/results/crossed_tap_chain.rst`` and ``doc/results/crossed_prescaler.rst``.

``tap_chain`` loads the buffer with a ``lo_driver`` and ``mixer_load`` on each output, at every corner,
both supplies and 0.55, 0.9 and 1.35 GHz. Over the 24 cases:

============================================  ==================  ====================================
Figure                                        Range               Worst case
============================================  ==================  ====================================
capacitance at the ring node (preamplifier)   3.8 to 4.4 fF       ss_cold, 1.62 V
capacitance of the buffer at the preamplifier 9.6 to 18.3 fF      ff_cold, 1.98 V
delay, input crossing to mixer line           159 to 466 ps       ss_cold, 1.62 V, 0.55 GHz
``outp`` against ``outn``, no mismatch        0.13 ps or less
duty cycle                                    50.1 to 53.5 %      ss_cold, 1.98 V, 0.9 GHz
rising edge at the mixer line                 44 to 77 ps         ss_cold, 1.62 V
falling edge at the mixer line                33 to 60 ps         ss_hot, 1.62 V
preamplifier current                          60 to 119 uA
buffer current                                64 to 545 uA        ff_cold, 1.98 V, 1.35 GHz
current of each driver                        77 to 246 uA
============================================  ==================  ====================================

``tap_mismatch`` drives two separate preamplifier, buffer and driver chains from one source on one
bias at tt, 1.8 V and 900 MHz (code 74), with the kit's mismatch on and seeds 1 to 20, one run each.

=====================================================  ============  ===========
Figure (sigma over 20 seeds)                           Chain A       Chain B
=====================================================  ============  ===========
delay of the differential fundamental                  1.55 ps       1.38 ps
delay of the rising edge, ``outp`` / ``outn`` line     2.25 / 1.88   2.48 / 1.93
=====================================================  ============  ===========

Between the two chains, which is what I/Q sees, the fundamental differs by a sigma of 1.17 ps. The
rising edges alone differ by 3.22 ps on the ``outp`` line and 1.92 ps on the ``outn`` line. The I/Q
error is read from the fundamentals of the differential LO lines, and an offset that delays one edge
and advances the other (an offset of the preamplifier pair, for instance) changes the duty cycle but
not the fundamental, so the fundamental figures are the ones that count against the budget.

``prescaler`` clocks ``tspc_div8`` from the chain and reads the divide ratio in steady state and after
a 10 ns supply ramp, where the ramped copy has its own bias, DAC, replica and preamplifier on the
ramped supply. The ratio reads 8.000 to 8.001 in steady state and 8.000 after the ramp, at every
corner, supply and input frequency, and the divider draws 13 to 42 uA. These ratios come from two or
four output periods, so they carry a few thousandths of interpolation error. The ``startup`` signoff
testbench counts ring edges between prescaler edges instead.

At the five crossed corners (``make crossed`` on the netlists of commit 84687ea), both supplies, 0.55 and
1.35 GHz, every case of both testbenches passes as well. The delay is 160 to 430 ps, the duty cycle 49.9
to 53.8 %, the ring node sees 3.8 to 4.4 fF, and the ratio reads 8.000 to 8.001 in steady state and 8.000
after the ramp.

Open issues
-----------

- The path sigma of the fundamental is 1.38 to 1.55 ps against 1.6 ps, and the skew sigma 1.17 ps
  against 2.3 ps. Twenty seeds give a sigma to about 16%, so the path margin is not shown.
- The buffer draws up to 545 uA at 1.98 V, and 829 uA at ff_hot, 1.98 V, because its first inverter
  at L = 0.15 um sits at its trip point. At 1.62 V it draws 64 to 191 uA at the locked corners.
- The duty cycle reaches 53.5 % at ss_cold, 1.98 V, just outside 50 +/- 3 %.
- The delay from the ring to the mixer line is 159 to 466 ps. It is common to I and Q, but it must be
  allowed for wherever the LO phase is compared with the reference.
- The stage-3 buffer carries the divider on ``outp`` and nothing on ``outn``, so its two outputs are loaded unequally.
  This does not touch the I and Q paths, whose buffers each drive two equal ``lo_driver`` loads.
- The ring runs up to 1224 MHz (ff_cold, 1.62 V, code 127), so 1.35 GHz is above the highest
  frequency the chain must pass.
