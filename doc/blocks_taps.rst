Ring taps, LO drivers and prescaler
===================================

Every ring stage carries one ``tap_buffer``, so the ring sees four equal loads.
The buffer turns the stage's differential output into two complementary rail-to-rail signals (``outp`` high when ``inp`` is above ``inn``).
I is taken at stage 2 and Q at stage 4.
Each buffer output used for I or Q drives one ``lo_driver`` into a mixer line, and one buffer output also clocks ``tspc_div8``, which divides by 8 for the calibration logic.

All figures below are schematic figures (pre-layout, no extracted wiring) from the block testbenches ``bench/blocks/tap_chain.sp`` and ``bench/blocks/prescaler.sp``.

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

The ring node sits near ``vdd - 0.4 V`` with about 0.77 V of single-ended swing, so the input is an NMOS pair.
We use a current-mirror (symmetric OTA) converter: the pair has PMOS diode loads, and each output node is pulled up by a copy of one diode current and pulled down by an NMOS mirror of the other.
Both outputs come from the same pair and have the same structure, so ``outp`` and ``outn`` are exact mirror images.
Two inverters per side then restore the edges.

==================  ===============  ============  =============================================
Devices             Type             W/L (um)      Reason
==================  ===============  ============  =============================================
xm1, xm2            nfet_01v8_lvt    4 / 0.15      headroom at the 0.85 V low level at ss, 5 fF input
xtail               nfet_01v8        2 / 1         gate on vdd, because the block has no bias pin
xpa, xpb            pfet_01v8_lvt    2 / 0.35      diode loads, lvt keeps the pair out of triode
xpup, xpmb, ...     pfet_01v8_lvt    1 / 0.35      half-size copies, so the diode nodes stay fast
xnb, xndp, ...      nfet_01v8        1 / 0.3       NMOS mirror, long for matching
inverters           01v8             0.5/1, 1/2    restore edges, second one drives a lo_driver
==================  ===============  ============  =============================================

The tail is a triode device with its gate on ``vdd``.
Its current therefore follows the supply (190 uA at ss_hot 1.62 V, 610 uA at ff_cold 1.98 V), which is the largest current item in this note.

LO driver
---------

Two inverters (pfet 3 / nfet 1.4, then pfet 13 / nfet 5, all L = 0.15 um) give a fanout of about 4 into the 60 fF ``mixer_load``.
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
Delays are from the differential input crossing to the mid-supply crossing at the mixer line (``delay_p_ps`` for the ``outp`` rising edge, ``delay_n_ps`` for the ``outn`` rising edge).
Edges are 10 to 90 % at the mixer line, ``i_driver_ua`` is for one driver, and ``cin_ff`` is the small-signal capacitance of one input at balance (900 MHz).

.. code-block:: console

   python3 -m appiqo.blockbench tap_chain --corners tt,ss_hot,ss_cold,ff_cold --vdd 1.62,1.98 --at fin=0.55e9,0.9e9,1.35e9 --jobs 2


=======  ====  =======  ==========  ==========  =======  ==========  =======  =======  ===========  ===========  ======
corner   vdd   fin_ghz  delay_p_ps  delay_n_ps  skew_ps  duty_p_pct  rise_ps  fall_ps  i_buffer_ua  i_driver_ua  cin_ff
=======  ====  =======  ==========  ==========  =======  ==========  =======  =======  ===========  ===========  ======
tt       1.62  0.55     366.7       366.7       0.00     52.09       71.38    59.62    232.2        75.9         5.286
tt       1.62  0.9      357.3       357.3       0.00     53.59       71.38    59.62    255.9        124.2        5.286
tt       1.62  1.35     353.6       353.6        0.00    55.37       71.38    59.61    286.6        186.1        5.286
tt       1.98  0.55     303.2       303.2       0.00     50.97       56.03    49.45    430.7        94.91        5.675
tt       1.98  0.9      283.9       283.9        0.00    51.3        56.02    49.45    452.9        155.4        5.675
tt       1.98  1.35     271.4       271.4       0.00     51.93       56.02    49.45    483.1        233.2        5.675
ss_hot   1.62  0.55     457.2       457.2       0.00     51.82       81.27    69.98    188.9        76.72        5.101
ss_hot   1.62  0.9      448.9       448.9       0.00     53.08       81.27    69.98    213.3        125.5        5.101
ss_hot   1.62  1.35     443.9       443.9        0.00    54.28       81.26    69.98    243.7        188.3        5.101
ss_hot   1.98  0.55     364.4       364.4       0.00     50.24       64.35    57.88    335.4        95.94        5.546
ss_hot   1.98  0.9      344.1       344.1       0.00     50.58       64.34    57.88    359.8        157.1        5.546
ss_hot   1.98  1.35     332.3       332.3       0.01     51.16       64.34    57.88    392.7        235.5        5.546
ss_cold  1.62  0.55     396.1       396.1        0.00    52.98       81.66    61.78    229.1        74.27        5.687
ss_cold  1.62  0.9      385.2       385.2       0.00     54.92       81.67    61.79    251.3        121.6        5.687
ss_cold  1.62  1.35     380.8       380.8       0.00     57.44       81.67    61.79    280.7        182          5.687
ss_cold  1.98  0.55     333.6       333.6       0.01     52.24       57.87    48.04    460.2        92.59        5.76
ss_cold  1.98  0.9      307.8       307.8       0.00     52.49       57.87    48.04    480.9        151.5        5.76
ss_cold  1.98  1.35     290.8       290.8       0.00     53.09       57.87    48.04    508.8        227.3        5.76
ff_cold  1.62  0.55     291.1       291.1       0.00     52.27       62.65    50.29    304.5        74.69        5.504
ff_cold  1.62  0.9      280.7       280.7       0.00     53.61       62.65    50.28    326.1        122.3        5.504
ff_cold  1.62  1.35     275.4       275.4        0.00    55.49       62.64    50.28    355.3        183.4        5.504
ff_cold  1.98  0.55     247.6       247.6       0.00     52.1        48.45    41.45    590.8        93.53        5.833
ff_cold  1.98  0.9      232.7       232.7       0.00     52.3        48.44    41.45    610.8        153.1        5.833
ff_cold  1.98  1.35     221.4       221.4       0.00     52.76       48.44    41.45    637.8        229.8        5.833
=======  ====  =======  ==========  ==========  =======  ==========  =======  =======  ===========  ===========  ======

At the typical point (tt, 1.8 V, 900 MHz, same testbench) we get a delay of 307 ps on both paths, a duty cycle of 52.1 %, edges of 62 ps rising and 53 ps falling, and 342 uA in the buffer and 140 uA in each driver.
The two paths agree to well under 0.1 ps without mismatch at every point.

Mismatch
--------

We ran ``tap_chain`` by hand at tt, 1.8 V and 900 MHz with ``MC_MM_SWITCH=1`` and ``.option seed=N`` for seeds 1 to 10, each in its own folder under ``/tmp/taps/mc``.
The delays change from seed to seed, so mismatch is active.

==================  =========  ==========
Figure              Mean       Sigma
==================  =========  ==========
delay_p_ps          305.8      8.2
delay_n_ps          300.6      10.9
skew_ps             5.2        11.9
duty_p_pct          52.6       1.3
==================  =========  ==========

Ten seeds give only a rough sigma (about 25 % uncertainty), but the result is clearly far outside the budget.

Prescaler results
-----------------

Run ``prescaler``: the same ring-like source drives a ``tap_buffer`` whose ``outp`` clocks ``tspc_div8`` and drives a ``lo_driver``, and ``out`` is loaded with 10 fF.
``div_ratio`` is the output period over four output cycles divided by the input period, with the supply on from the start.
A second copy of the circuit has its supply ramped from 0 to ``vdd`` in 10 ns while the input runs, and ``div_ratio_startup`` is measured over two output cycles after 200 ns.
``i_div_ua`` is the divider's own supply current.

.. code-block:: console

   python3 -m appiqo.blockbench prescaler --corners tt,ss_hot,ss_cold,ff_cold --vdd 1.62,1.98 --at fin=0.55e9,0.9e9,1.35e9 --jobs 2


=======  ====  =======  =========  =================  ========
corner   vdd   fin_ghz  div_ratio  div_ratio_startup  i_div_ua
=======  ====  =======  =========  =================  ========
tt       1.62  0.55     8          8                  13.5
tt       1.62  0.9      8          8                  22.03
tt       1.62  1.35     8          8                  32.94
tt       1.98  0.55     8          8                  16.8
tt       1.98  0.9      8          8                  27.45
tt       1.98  1.35     8          8                  41.07
ss_hot   1.62  0.55     8          8                  13.97
ss_hot   1.62  0.9      8          8                  22.77
ss_hot   1.62  1.35     8          8                  34.02
ss_hot   1.98  0.55     8          8                  17.35
ss_hot   1.98  0.9      8          8                  28.3
ss_hot   1.98  1.35     8          8                  42.35
ss_cold  1.62  0.55     8          8                  13.09
ss_cold  1.62  0.9      8          8                  21.36
ss_cold  1.62  1.35     8          8                  31.95
ss_cold  1.98  0.55     8          8                  16.43
ss_cold  1.98  0.9      8          8                  26.84
ss_cold  1.98  1.35     8          8                  40.18
ff_cold  1.62  0.55     8          8                  12.91
ff_cold  1.62  0.9      8          8                  21.08
ff_cold  1.62  1.35     8          8                  31.56
ff_cold  1.98  0.55     8          8                  16.12
ff_cold  1.98  0.9      8          8                  26.32
ff_cold  1.98  1.35     8          8                  39.41
=======  ====  =======  =========  =================  ========

The divider divides by exactly 8 at every corner, supply and input frequency, both in steady state and after the 10 ns supply ramp.

Open issues
-----------

- The delay sigma is 8 to 11 ps per path against a budget of 1.6 ps.
  The output nodes of the converter are slewed by mirror currents of about 50 uA, so a few percent of current mismatch moves the crossing by several picoseconds, and the pair itself adds about 10 mV of offset (2.3 ps at the input slope of a 900 MHz sine).
  A fix needs a larger, lower-offset input pair and a faster decision node, which costs input capacitance and current.
- The buffer draws 342 uA at tt and 1.8 V against 150 uA, and its tail current follows the supply.
  A bias from the ring's tail mirror would hold it constant.
- The rise time at the mixer line is 62 ps at tt and 1.8 V and 71 to 82 ps at 1.62 V, so the 60 ps target is met only at 1.98 V.
- The buffer delay is large (220 to 460 ps, up to about 150 degrees at 900 MHz).
  It is common to I and Q, but it must be allowed for wherever the LO phase is compared with the reference.
- The buffer that clocks the divider carries more load than the others.
  The divider clock should be taken from stage 1 or 3, whose buffers drive no mixer line, and every I and Q output should carry the same load.
