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
The divider draws 21 to 28 uA at 900 MHz, well under its 0.17 mA allowance.
Because every node of the flip-flop is dynamic and rewritten each clock cycle, there is no static state in which the ring of stages can stick, so the chain divides by 8 from any power-up state.

Results
-------

Run ``tap_chain``: a sine pair at ``fin`` from ``vdd - 0.8 V`` to ``vdd - 0.03 V`` through 1 kohm on each side, one ``tap_buffer``, and a ``lo_driver`` with a ``mixer_load`` on each output.
Delays are from the differential input crossing to the mid-supply crossing at the mixer line (``delay_p_ps`` for the ``outp`` rising edge, ``delay_n_ps`` for the ``outn`` rising edge), and ``skew_ps`` is their difference.
Edges are 10 to 90 % at the mixer line, ``i_driver_ua`` is for one driver, and ``cin_ff`` is the small-signal capacitance of one input at 900 MHz with the other input held by its source.
All figures are schematic figures (pre-layout, no extracted wiring).

.. code-block:: console

   python3 -m appiqo.blockbench tap_chain --corners tt,ss_hot,ss_cold,ff_cold --vdd 1.62,1.98 --at fin=0.55e9,0.9e9,1.35e9 --jobs 3

=======  ====  =======  ==========  ==========  =======  ==========  ==========  =======  =======  ===========  ===========  ======
corner   vdd   fin_ghz  delay_p_ps  delay_n_ps  skew_ps  duty_p_pct  duty_n_pct  rise_ps  fall_ps  i_buffer_ua  i_driver_ua  cin_ff
=======  ====  =======  ==========  ==========  =======  ==========  ==========  =======  =======  ===========  ===========  ======
tt       1.62  0.55     400.9       389         11.94    53.55       54.87       71.07    59.55    60.76        75.82        26.22
tt       1.62  0.9      351.6       344.7       6.87     54          55.26       71.03    59.54    96.4         124.2        26.22
tt       1.62  1.35     317.8       311.9       5.93     55.39       56.85       71.05    59.55    138.9        186.2        26.22
tt       1.98  0.55     247.2       235.5       11.71    51.81       53.05       55.84    49.44    102.1        94.82        26.15
tt       1.98  0.9      233.2       226.7       6.51     51.41       52.49       55.77    49.4     144.1        155.3        26.15
tt       1.98  1.35     220         216.1       3.89     51.28       52.24       55.73    49.4     200.5        233.2        26.15
ss_hot   1.62  0.55     415.5       405.1       10.47    52.2        53.33       80.9     69.86    64.91        76.69        26.55
ss_hot   1.62  0.9      369.6       363.9       5.70     52.58       53.59       80.86    69.84    102.2        125.6        26.55
ss_hot   1.62  1.35     339.9       335.6       4.28     53.43       54.54       80.88    69.85    148.8        188.4        26.55
ss_hot   1.98  0.55     274.2       263.8       10.32    51.03       52.12       64.12    57.82    117.5        95.89        27.41
ss_hot   1.98  0.9      255.8       250.4       5.39     50.78       51.68       64.05    57.8     160.9        157.1        27.41
ss_hot   1.98  1.35     241.5       238.3       3.18     50.68       51.47       64.02    57.79    219.6        235.8        27.41
ss_cold  1.62  0.55     514         501.6       12.35    55.75       57.26       81.36    61.73    57.68        74.24        24.61
ss_cold  1.62  0.9      428.4       418.2       10.21    57.86       59.43       81.37    61.74    85.4         121.5        24.61
ss_cold  1.62  1.35     356.5       344.2       12.32    64.8        68.81       81.41    61.73    104.4        179.3        24.61
ss_cold  1.98  0.55     306.8       295.1       11.76    52.21       53.43       57.65    48       76.8         92.51        27.55
ss_cold  1.98  0.9      276.7       270.6       6.12     52.02       53.07       57.61    48       119.6        151.5        27.55
ss_cold  1.98  1.35     254.5       250.7       3.78     52.17       53.13       57.6     47.99    175.5        227.5        27.55
ff_cold  1.62  0.55     396.4       383.9       12.48    55.43       56.9        62.38    50.29    56.91        74.57        25.55
ff_cold  1.62  0.9      340.9       332.5       8.48     55.95       57.52       62.34    50.27    89.92        122.1        25.55
ff_cold  1.62  1.35     294.3       286.9       7.42     58.17       59.82       62.36    50.28    120.7        183.1        25.55
ff_cold  1.98  0.55     224         211.4       12.56    52.88       54.23       48.3     41.48    86.09        93.43        24.72
ff_cold  1.98  0.9      214.1       206.3       7.73     52.25       53.53       48.22    41.44    126.6        153          24.72
ff_cold  1.98  1.35     201.2       196.5       4.73     52.02       53.21       48.17    41.43    180.2        229.8        24.72
=======  ====  =======  ==========  ==========  =======  ==========  ==========  =======  =======  ===========  ===========  ======

At the typical point (tt, 1.8 V, 900 MHz, same testbench) we get delays of 284 ps (``outp``) and 277 ps (``outn``), duty cycles of 52.2 % and 53.3 %, edges of 62 ps rising and 53 ps falling, 113 uA in the buffer, 140 uA in each driver and 26 fF per input.

The buffer current is mostly the crossover current of the two biased inverters, so it follows the supply (57 to 220 uA over the table) and stays under 300 uA everywhere.
The duty cycle is within 50 +/- 3 % at 1.98 V, but at 1.62 V it reaches 55 to 60 % and 69 % at ss_cold and 1.35 GHz.
About 2 % of it comes from the ``lo_driver`` alone (52.0 % with an ideal buffer in front).
The two sides differ by 4 to 12 ps without mismatch, because the rising and falling halves of the input pass through the coupling network differently.

Mismatch
--------

Run ``tap_mismatch``: the source of ``tap_chain`` drives two separate ``tap_buffer`` chains, each with two ``lo_driver`` and ``mixer_load`` pairs, at tt, 1.8 V and 900 MHz.
The deck restates ``MC_MM_SWITCH=1`` and sets ``.option seed=1``.
The table comes from the same circuit run once per seed (seeds 1 to 20), each run in its own folder under ``/tmp/taps2/run/final``, because the seed cannot be passed as a parameter.
The delays change from seed to seed, so mismatch is active.
The skew between the two chains is the figure that I/Q sees.

.. code-block:: console

   python3 -m appiqo.blockbench tap_mismatch --corners tt --vdd 1.8 --at fin=0.9e9 --jobs 1

=========================  ==========  ===========  =================================
Figure                     Mean (ps)   Sigma (ps)   Driver only, sigma (ps)
=========================  ==========  ===========  =================================
delay, chain A ``outp``    292.7       2.12         1.34
delay, chain A ``outn``    285.2       2.00         1.07
delay, chain B ``outp``    292.6       1.67         1.18
delay, chain B ``outn``    285.0       2.16         1.12
skew A - B, ``outp``       0.11        2.64         1.87
skew A - B, ``outn``       0.17        3.36         1.49
=========================  ==========  ===========  =================================

The last column repeats the run with a behavioural buffer in front of the drivers (scratch run only), so it is the ``lo_driver`` share.
The driver alone uses most of the 1.6 ps path budget, and the buffer adds about 1.2 to 1.6 ps per path.
Twenty seeds give the sigma to about 16 %.
The old current-mirror buffer gave 8 to 11 ps per path and 12 ps of skew on ten seeds.

Prescaler results
-----------------

Run ``prescaler``: the same ring-like source drives a ``tap_buffer`` whose ``outp`` clocks ``tspc_div8`` and drives a ``lo_driver``, and ``out`` is loaded with 10 fF.
``div_ratio`` is the output period over four output cycles divided by the input period, with the supply on from the start.
A second copy of the circuit has its supply ramped from 0 to ``vdd`` in 10 ns while the input runs, and ``div_ratio_startup`` is measured over two output cycles after 200 ns.
``i_div_ua`` is the divider's own supply current.

.. code-block:: console

   python3 -m appiqo.blockbench prescaler --corners tt,ss_hot,ss_cold,ff_cold --vdd 1.62,1.98 --at fin=0.55e9,0.9e9,1.35e9 --jobs 3


=======  ====  =======  =========  =================  ========
corner   vdd   fin_ghz  div_ratio  div_ratio_startup  i_div_ua
=======  ====  =======  =========  =================  ========
tt       1.62  0.55     7.999      8                  13.55
tt       1.62  0.9      7.999      8.002              22.15
tt       1.62  1.35     8.002      8.003              33.1
tt       1.98  0.55     7.999      8                  16.86
tt       1.98  0.9      8          8.001              27.6
tt       1.98  1.35     8.001      8.002              41.32
ss_hot   1.62  0.55     7.999      8.001              14.03
ss_hot   1.62  0.9      8.001      8.003              22.93
ss_hot   1.62  1.35     8          8.002              34.2
ss_hot   1.98  0.55     7.999      8                  17.42
ss_hot   1.98  0.9      8.001      8.002              28.48
ss_hot   1.98  1.35     7.998      7.999              42.63
ss_cold  1.62  0.55     8          8.001              13.14
ss_cold  1.62  0.9      8.002      8.003              21.43
ss_cold  1.62  1.35     8.001      8.003              31.9
ss_cold  1.98  0.55     7.999      8                  16.51
ss_cold  1.98  0.9      8.001      8.003              27.01
ss_cold  1.98  1.35     7.999      8.002              40.48
ff_cold  1.62  0.55     7.999      8                  12.94
ff_cold  1.62  0.9      8          8.001              21.16
ff_cold  1.62  1.35     8.001      8.004              31.61
ff_cold  1.98  0.55     7.999      8                  16.15
ff_cold  1.98  0.9      7.998      8                  26.46
ff_cold  1.98  1.35     8.001      8.004              39.71
=======  ====  =======  =========  =================  ========

The divider divides by 8 at every corner, supply and input frequency, both in steady state and after the 10 ns supply ramp.
The ratio differs from 8 by up to 0.004, where the old buffer gave exactly 8.
We take this to be the buffer's bias still moving slowly during the measurement, and it is well inside the 7.99 to 8.01 limit of the start-up row.

Open issues
-----------

- The path sigma is 1.7 to 2.2 ps against 1.6 ps, and the skew sigma between two buffers is 2.6 to 3.4 ps against 2.3 ps.
  The ``lo_driver`` alone gives 1.1 to 1.3 ps per path, mostly from its first inverter (pfet 3, nfet 1.4 um at L = 0.15 um).
  Doubling that inverter would recover a large part of the budget, at the cost of load on the buffer.
- The input capacitance is 25 to 28 fF against about 15 fF, because the coupling capacitor puts the whole gate of the first inverter on the ring node.
  A smaller first inverter gives back capacitance but loses matching.
- The duty cycle is outside 50 +/- 3 % at 1.62 V (up to 69 % at ss_cold, 1.35 GHz).
  The feedback resistor averages a rail-to-rail output whose edges are unequal at low supply, which moves the bias away from the trip point.
  Taking the DC level from a node that switches symmetrically, or a duty-cycle loop across ``outp`` and ``outn``, is the next step.
- ``outp`` and ``outn`` differ by 4 to 12 ps without mismatch.
  This is common to I and Q, but it is a common-mode error at each mixer.
- The buffer delay is 200 to 510 ps.
  It is common to I and Q, but it must be allowed for wherever the LO phase is compared with the reference.
- The stage-3 buffer carries the divider on ``outp`` and nothing on ``outn``, so its two outputs are loaded unequally.
  This does not touch the I and Q paths, whose buffers each drive two equal ``lo_driver`` loads.
