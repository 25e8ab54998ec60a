Ring taps, LO drivers and prescaler
===================================

Every ring stage carries one ``tap_buffer``, so the ring sees four equal loads.
The buffer turns the stage's differential output into two complementary rail-to-rail signals (``outp`` high when ``inp`` is above ``inn``).
I is taken at stage 2 and Q at stage 4.
Each buffer output used for I or Q drives one ``lo_driver`` into a mixer line. The stage-3 buffer drives no mixer line, and its ``outp`` clocks ``tspc_div8``, which divides by 8 for the calibration logic. The stage-1 buffer is a dummy.

All figures below are schematic figures (pre-layout, no extracted wiring) from the block testbenches ``bench/blocks/tap_chain.sp``, ``bench/blocks/tap_mismatch.sp`` and ``bench/blocks/prescaler.sp``.

Ports
-----

=============  ==========================  ==============================================
Block          Ports                       Function
=============  ==========================  ==============================================
tap_buffer     inp inn outp outn vdd vss   ring stage to complementary CMOS levels
lo_driver      in out vdd vss              two inverters into one mixer line (60 fF)
tspc_div8      clk out vdd vss             three TSPC divide-by-2 stages and an inverter
=============  ==========================  ==============================================

Tap buffer
----------

Each side of the buffer is AC coupled into its own inverter, which is held at its switching point by a feedback resistor.
The inverter therefore toggles when the ring node crosses its own average, whatever the ring's common mode, the supply or the corner.
A second inverter per side restores the edges and drives one ``lo_driver``.
The block needs no bias pin, so its ports are unchanged.

We chose this over a differential pair because the first-cut pair designs (NMOS pair with PMOS diode loads, then a self-biased complementary amplifier or a current-mirror converter) were all slow at their decision node, and their delay sigma stayed at 6 to 11 ps.
The sky130 ``pfet_01v8`` is weak at these levels and ``pfet_01v8_lvt`` has twice its threshold mismatch, so PMOS loads cost either speed or matching.

==================  ===============  ============  ===================================================
Devices             Type             W/L (um)      Reason
==================  ===============  ============  ===================================================
xcp, xcn            cap_mim_m3_1     12 / 12       about 290 fF, eight times the inverter gate, so little swing is lost
xrp, xrn            res_high_po      0.35 / 60     about 56 kohm, an RC of about 18 ns for the bias
xp1, xn1            pfet_01v8        16 / 0.3      area for threshold matching, 4:1 to the NMOS centres the trip point
xp2, xn2            nfet_01v8        4 / 0.3       area for threshold matching
xp3, xn3            pfet_01v8        5 / 0.15      drives one ``lo_driver``
xp4, xn4            nfet_01v8        2 / 0.15      drives one ``lo_driver``
==================  ===============  ============  ===================================================

The feedback resistor sets the DC level at the gate equal to the average of the inverter output, not exactly to its trip point.
A threshold offset in the first inverter is therefore only partly cancelled (we estimate that about 40 % remains), and the rest moves both edges of that side.
Note that ``outp`` and ``outn`` are made from one input each, so they are complementary only as far as the two ring nodes are.

The bias loop has its corner at a few megahertz, far below 550 MHz.
After power-up the bias settles with an RC of about 18 ns, and the prescaler testbench divides by 8 after its supply ramp.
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

Results
-------

The tables are generated on the schematic netlists by ``make taps``, ``make tapmismatch`` and
``make prescaler``, and kept in ``doc/results/tap_chain.rst``, ``doc/results/tap_mismatch.rst`` and
``doc/results/prescaler.rst``.

``tap_chain`` drives one ``tap_buffer`` from a ring-like differential sine through 1 kohm a side, with a
``lo_driver`` and ``mixer_load`` on each output, at every corner, both supplies and 0.55, 0.9 and
1.35 GHz. Over the 24 cases:

- input capacitance 14 to 25 fF;
- delay from the input crossing to the mixer line 179 to 477 ps, with 5 to 12 ps between ``outp`` and
  ``outn`` without mismatch;
- duty cycle 51 to 61 %, within 50 +/- 3 % at 1.98 V only;
- edges at the mixer line 44 to 76 ps rising and 33 to 60 ps falling;
- 69 to 259 uA in the buffer and 78 to 246 uA in each driver.

``tap_mismatch`` drives two separate buffer and driver chains from one source at tt, 1.8 V and 900 MHz,
with the kit's mismatch on and seeds 1 to 20, one run each. The delay sigma is 1.39 to 1.86 ps per path
and the sigma of the skew between the two chains, which is what I/Q sees, is 2.14 ps for ``outn`` and
2.17 ps for ``outp``. The first current-mirror buffer gave 8 to 11 ps per path and 12 ps of skew.

``prescaler`` clocks ``tspc_div8`` from a ``tap_buffer`` and reads the divide ratio in steady state and
after a 10 ns supply ramp. The ratio from the output period reads 7.993 to 8.002 in steady state and
8.000 to 8.004 after the ramp, at every corner, supply and input frequency, and the divider draws 13 to
42 uA. These ratios come from one or two output periods, so they carry a few thousandths of
interpolation error. The ``startup`` signoff testbench counts ring edges between prescaler edges
instead, and reads exactly 8.

Open issues
-----------

- The path sigma is 1.39 to 1.86 ps against 1.6 ps, with the skew sigma between two buffers (2.14 to 2.17 ps) inside its 2.3 ps.
- The input capacitance is 14 to 25 fF against about 15 fF, because the coupling capacitor puts the whole gate of the first inverter on the ring node.
  A smaller first inverter gives back capacitance but loses matching.
- The duty cycle is outside 50 +/- 3 % at 1.62 V (up to 61 %).
  The feedback resistor averages a rail-to-rail output whose edges are unequal at low supply, which moves the bias away from the trip point.
  Taking the DC level from a node that switches symmetrically, or a duty-cycle loop across ``outp`` and ``outn``, is the next step.
- ``outp`` and ``outn`` differ by 5 to 12 ps without mismatch.
  This is common to I and Q, but it is a common-mode error at each mixer.
- The delay from the ring to the mixer line is 179 to 477 ps.
  It is common to I and Q, but it must be allowed for wherever the LO phase is compared with the reference.
- The stage-3 buffer carries the divider on ``outp`` and nothing on ``outn``, so its two outputs are loaded unequally.
  This does not touch the I and Q paths, whose buffers each drive two equal ``lo_driver`` loads.
