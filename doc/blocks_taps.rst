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

The preamplifier follows the delay cell's low side without the latch: a 4/0.15 um ``nfet_01v8_lvt``
pair, triode loads on ``vbp`` beside 1/0.35 um diode loads, and a 7.8/0.5 um tail on ``vtail``. Its tail
carries half of a stage's two tails, and its current follows the DAC code. The ring node sees its 4 um
gate, about 4 fF.

The triode loads have half the stage's W/L, but at 9/0.7 um instead of 4.5/0.35 um. At the shorter
length their threshold mismatch put the I and Q preamplifier outputs several degrees apart at ff_cold
(failure notes, I/Q error over mismatch at ss_cold). The longer device has a higher threshold on the
same ``vbp``, so the preamplifier is no longer a scaled copy of the stage. Driven at the ring's level it
swings 0.36 to 0.75 V at the buffer input, against the replica's 0.3 ``vdd``, with its high level 44 to
293 mV below ``vdd``. Its delay from the input crossing to its output crossing is 73 to 159 ps.

Tap buffer
----------

Each side of the buffer is AC coupled into its own inverter, which is held at its switching point by a feedback resistor.
The inverter therefore toggles when the preamplifier output crosses its own average, whatever the common mode, the supply or the corner.
A second inverter per side restores the edges and drives one ``lo_driver``.
The block needs no bias pin.

The first inverter is a double-width copy of the second, with the same length and P/N ratio, so the level that its feedback holds is also the trip point of the second inverter at every corner and supply.
Both inverters use low-threshold devices. With the standard ones the held inverter sat close to threshold at ss_cold, 1.62 V, with about 48 uA a side, and a 10 mV threshold offset in its PMOS or NMOS moved the chain by 3.2 to 3.6 ps, against 0.7 to 1.0 ps now.
The PMOS is at the shortest length that ``pfet_01v8_lvt`` allows, 0.35 um.
This matters because the preamplifier's swing is about half of what the buffer saw straight on the old ring.
The earlier 16/0.3 um first inverter sat 80 to 110 mV below the second inverter's trip point, and behind the preamplifier it left the mixer lines stuck at ss_cold and ff_cold, 1.62 V (see the failure notes).

We chose AC-coupled inverters over a differential pair because the first-cut pair designs (NMOS pair with PMOS diode loads, then a self-biased complementary amplifier or a current-mirror converter) were all slow at their decision node, and their delay sigma stayed at 6 to 11 ps.
The sky130 ``pfet_01v8`` is weak at these levels and ``pfet_01v8_lvt`` has twice its threshold mismatch, so PMOS loads cost either speed or matching.

==================  ===============  ============  ===================================================
Devices             Type             W/L (um)      Reason
==================  ===============  ============  ===================================================
xcp, xcn            cap_mim_m3_1     12 / 12       about 290 fF, many times the inverter gate, so little swing is lost
xrp, xrn            res_high_po      0.35 / 60     about 56 kohm, an RC of about 18 ns for the bias
xp1, xn1            pfet_01v8_lvt    6 / 0.35      twice the second inverter
xp2, xn2            nfet_01v8_lvt    2.4 / 0.15    twice the second inverter
xp3, xn3            pfet_01v8_lvt    3 / 0.35      drives one ``lo_driver``
xp4, xn4            nfet_01v8_lvt    1.2 / 0.15    drives one ``lo_driver``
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
``make prescaler``, run with four jobs, and kept in ``doc/results/tap_chain.rst``,
``doc/results/tap_mismatch.rst`` and ``doc/results/prescaler.rst``. The crossed corners are in
``doc/results/crossed_tap_chain.rst`` and ``doc/results/crossed_prescaler.rst``.

``tap_chain`` loads the buffer with a ``lo_driver`` and ``mixer_load`` on each output, at every corner,
both supplies and 0.55, 0.9 and 1.35 GHz. Over the 24 cases:

=============================================  ==================  ====================================
Figure                                         Range               Worst case
=============================================  ==================  ====================================
capacitance at the ring node (preamplifier)    4.0 to 4.8 fF       ss_cold, 1.62 V
capacitance of the buffer at the preamplifier  5.2 to 16.3 fF      ff_cold, 1.98 V
delay, input crossing to mixer line            217 to 417 ps       ss_cold, 1.62 V, 0.55 GHz
``outp`` against ``outn``, no mismatch         1.11 ps or less     ss_cold, 1.62 V, 0.55 GHz
duty cycle                                     49.3 to 52.2 %      ss_cold, 1.62 V, 1.35 GHz
rising edge at the mixer line                  44 to 77 ps         ss_cold, 1.62 V
falling edge at the mixer line                 33 to 60 ps         ss_hot, 1.62 V
preamplifier current                           73 to 144 uA
buffer current                                 71 to 574 uA        ff_cold, 1.98 V, 1.35 GHz
current of each driver                         78 to 245 uA
=============================================  ==================  ====================================

``tap_mismatch`` drives two separate preamplifier, buffer and driver chains from one source on one
bias at 900 MHz (code 74), at tt, 1.8 V and at ss_cold, 1.62 V, with the kit's mismatch on and seeds 1
to 20, one run each.

======================================================  ==============  ===============
Figure (sigma over 20 seeds)                            tt, 1.8 V       ss_cold, 1.62 V
======================================================  ==============  ===============
delay of the differential fundamental, chain A / B      3.39 / 3.87 ps  5.12 / 5.69 ps
fundamental, chain B less chain A                       1.49 ps         2.41 ps
rising edge, chain B less chain A, ``outp`` / ``outn``  4.09 / 3.48 ps  5.44 / 5.53 ps
======================================================  ==============  ===============

The difference between the chains is what I/Q sees. Most of each chain's own sigma is common to both,
because they share the bias, DAC and replica, and a shift of ``vbp`` or ``vtail`` moves both
preamplifiers alike. With the standard-threshold buffer, the chains differed by 1.17 ps at tt and 7.4 ps
at ss_cold. The I/Q
error is read from the fundamentals of the differential LO lines, and an offset that delays one edge
and advances the other (an offset of the preamplifier pair, for instance) changes the duty cycle but
not the fundamental, so the fundamental figures are the ones that count against the budget.

``prescaler`` clocks ``tspc_div8`` from the chain and reads the divide ratio in steady state and after
a 10 ns supply ramp, where the ramped copy has its own bias, DAC, replica and preamplifier on the
ramped supply. The ratio reads 8.000 to 8.001 in steady state and 8.000 after the ramp, at every
corner, supply and input frequency, and the divider draws 13 to 42 uA. These ratios come from two or
four output periods, so they carry a few thousandths of interpolation error. The ``startup`` signoff
testbench counts ring edges between prescaler edges instead.

At the five crossed corners (``make crossed``, block runs of commit 12ff1fb on the present netlists), both
supplies, 0.55 and 1.35 GHz, every case of both testbenches passed as well. The delay was 228 to 379 ps,
the duty cycle 49.1 to 52.2 %, the chains' skew at most 0.63 ps, the preamplifier swing 0.36 to 0.67 V,
the ring node saw 4.0 to 4.7 fF, and the ratio read 8.000 to 8.001 in steady state and 8.000 after the
ramp. Waveforms of two cases (ff_cold with high passives, 1.98 V, 0.55 GHz, and ss_cold with low
passives, 1.62 V, 1.35 GHz) show single clean edges on the mixer lines, which overshoot ``vdd`` by up
to 90 mV and ground by up to 73 mV in the second case. The preamplifier outputs are triangular at
0.55 GHz, and their top sits 0.05 to 0.23 V below ``vdd``.

Open issues
-----------

- The chains differ by a sigma of 1.49 ps at tt, against the 2.3 ps of two independent 1.6 ps paths,
  and by 2.41 ps at ss_cold. The I/Q row over mismatch still misses at ss_cold (failure notes).
- The buffer draws up to 574 uA at ff_cold, 1.98 V, because its first inverter sits at its trip point,
  and the whole circuit draws 7.40 mW at tt, against 7.06 mW with the standard-threshold buffer.
- The delay from the ring to the mixer line is 217 to 417 ps. It is common to I and Q, but it must be
  allowed for wherever the LO phase is compared with the reference.
- The stage-3 buffer carries the divider on ``outp`` and nothing on ``outn``, so its two outputs are loaded unequally.
  This does not touch the I and Q paths, whose buffers each drive two equal ``lo_driver`` loads.
- The ring runs up to 1224 MHz (ff_cold, 1.62 V, code 127), so 1.35 GHz is above the highest
  frequency the chain must pass.
