Appiqo quadrature LO
====================

Appiqo turns a 300 MHz reference into differential I and Q at 900 MHz for the mixer of a sub-GHz
receiver on SKY130. A four-stage differential ring oscillator is locked to the third harmonic of the
reference by narrow pulses that short the outputs of its first stage. A 7-bit current DAC sets the
ring's free-running frequency, and a calibration loop in logic keeps it in the locking range from
1.62 to 1.98 V and -40 to 85 C.

::

   ref (50 ohm) --> pulse_gen --pulse--> inj_pair (native NMOS) across stage 1
                      ^ inj_en
   ibias --> bias --> dac7 <-- code[6:0]
                       | tail current
             +---------v-----------------------------+
             | delay_cell x4 (ring_core)             |
             +--n1------n2------n3------n4-----------+
                |       |       |       |
            tap_buffer x4 (equal load on every stage)
                |       |       |       |
             dummy   lo_driver  tspc_div8  lo_driver
                     I (lo_ip/in)   |     Q (lo_qp/qn)  --> mixer switch load
                                    v
                         div_out 112.5 MHz --> qlo_cal (clk = ref/10) --> code[6:0], inj_en

Origin
------

We carry the sub-harmonic injection-locked quadrature synthesizer with frequency calibration of Deng
et al. ("A Sub-Harmonic Injection-Locked Quadrature Frequency Synthesizer With Frequency Calibration
Scheme for Millimeter-Wave TDD Transceivers", IEEE JSSC, 2013, sections II and III) from 60 GHz to
900 MHz. Three things change:

- The LC quadrature oscillator becomes a four-stage differential ring. At 900 MHz an LC tank would need
  inductors of tens of nH, and the ring gives quadrature from its own taps (I at stage 2, Q at stage 4).
- A transistor-level TSPC prescaler divides the output by 8 directly, because 900 MHz is within reach
  of TSPC logic, so the calibration counts the LO itself.
- The doubler, mixer and notch filter that brought the 60 GHz output down to a countable frequency
  therefore drop out.

The calibration keeps the original's scheme: it counts with injection off in the TDD idle gaps
(7.2 us), runs a SAR search at start-up and then one-step tracking, and its logic is clocked at a
tenth of the reference (section II and III.D of the same paper).

Ports
-----

================================  =====  ==============================================  ==========================================
Port                              Dir    Level                                           Function
================================  =====  ==============================================  ==========================================
``vdd``, ``vss``                  supply 1.62 to 1.98 V                                  analog supply
``ref``                           in     0 to vdd square, 150 ps edges, through 50 ohm   300 MHz reference
``ibias``                         in     20 uA into the pin                              bias current
``inj_en``                        in     vdig logic                                      injection enable, low while the loop counts
``code[6:0]``                     in     vdig logic                                      DAC code, 64 at mid-range
``lo_ip``, ``lo_in``              out    rail to rail                                    I, into the mixer switch load
``lo_qp``, ``lo_qn``              out    rail to rail                                    Q, lags I by 90 degrees
``div_out``                       out    rail to rail                                    LO divided by 8, to ``qlo_cal``
================================  =====  ==============================================  ==========================================

The calibration logic ``qlo_cal`` takes ``clk`` (30 MHz), ``rst_n``, ``start``, ``idle`` and
``div_clk`` (from ``div_out``), and drives ``code[6:0]``, ``inj_en``, ``done``, ``busy`` and
``count[9:0]`` (``doc/calibration_logic.rst``).

Operating conditions
--------------------

==========================  ==========================================================
Supply                      1.62 to 1.98 V (analog), logic from its own vdig supply
Temperature                 -40 to 85 C
Reference                   300 MHz, through 50 ohm
Bias                        20 uA into ``ibias``
Load                        each LO line, two ``nfet_01v8`` 10/0.15 um switch gates and 20 fF
==========================  ==========================================================

Calibration sequence
--------------------

After ``start`` the logic counts ``div_clk`` with ``inj_en`` low over 128 cycles of ``clk``, after
0.2 us of settling. A count of 480 means 900 MHz, and one count is 1.875 MHz at the LO. Seven SAR
steps set the code MSB first, keeping a bit when the count is at or below the target count (477,
894.4 MHz), which puts the loop's resting point inside the locking range, whose upper side is the
wider one. The SAR takes 31.7 us. In each later idle gap the loop counts once and moves the code by
one LSB when the count is outside the target plus or minus 1. A move that would undo the previous one
needs the count outside plus or minus 3, so the loop rests on one code even at a 6 MHz step. A step
gives injection back about 4.6 us after the gap opens, and the ring relocks in the rest of the gap.

Results
-------

RESULTS_TABLE

Curves
------

.. figure:: datasheet_tuning.png

   Free-running frequency against code at the four corners, each at its own supply (``dac``, schematic,
   RUN). The dashed lines are the 840 and 960 MHz that codes 0 and 127 must pass.

.. figure:: datasheet_lockrange.png

   Locking range against injection strength on the model fitted at tt and at ss_hot, with the
   transistor ranges of the same run (``model`` at tt and ``lockrange`` at ss_hot, schematic, RUN).

.. figure:: datasheet_iq.png

   I/Q error of the 30 mismatch samples at tt, each trimmed to within half a step of the target
   (``mismatch``, schematic, RUN).

.. figure:: model_ramp.png

   Calibration through a temperature ramp from -40 to 85 C at tt, on the model (``make model``).

.. figure:: ring_core_layout.png

   The drawn ring core (``make layout``).

Runs outside CI
---------------

- Lock-range search at ss_hot with twice the 600 ns hold (``make holdcheck``): the same edges, -10.2 and
  +41.55 MHz about the trimmed ring, as the 600 ns search (``doc/results/lockrange_hold.rst``).
- Crossed corners (``make crossed``): ``doc/results/crossed_*.rst``. The tail leaves less than 0.1 V
  above Vdsat at ss_cold and ss_hot with low res and cap, as at the locked slow corners.
- DAC units as one device of ``mult`` 64 against 64 separate devices over 100 seeds
  (``make dacunits``): 0.123 and 0.129 uA sigma on 62.6 uA.
- The 200-sample mismatch run for the I/Q error has not been made. At about 2 CPU-minutes a sample it
  needs about 400 CPU-minutes.

Phase noise
-----------

ngspice has no periodic noise analysis, so the in-lock phase noise is an estimate: the reference's
phase noise plus 20 log 3 = 9.54 dB inside the locking bandwidth. On the reference profile typed into
the model (a 212 MHz VCXO's typical figures from its datasheet, onsemi NBVSPA013, Table 7, used
unscaled) the estimate is PN_10K dBc/Hz at 10 kHz and PN_1M dBc/Hz at 1 MHz. It holds for the user's own
reference in the same way.

Comparison with the 60 GHz design
---------------------------------

COMPARISON_TABLE

Not built
---------

- The regulated-swing ring works at block level (``doc/blocks_regulated_ring.rst``) but is not in the IP,
  so ``tune_high`` is missed at the slow corners and the replica's stability row is open.
- The benches run on the schematic core. The drawn core passes DRC, LVS and extraction on its own
  (``signoff/ring_core.toml``), and its wiring adds 25 to 26 fF a ring node.
- Stored per-channel codes and a second tuning range are for a later release.
