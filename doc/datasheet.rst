Appiqo quadrature LO
====================

Appiqo turns a 300 MHz reference into differential I and Q at 900 MHz for the mixer of a sub-GHz
receiver on SKY130. A four-stage differential ring oscillator is locked to the third harmonic of the
reference by narrow pulses that short the outputs of its first stage. A 7-bit current DAC sets the
ring's free-running frequency, a replica-bias loop holds each stage's swing at 0.3 vdd, so the
frequency follows the tail current, and a calibration loop in logic keeps it in the locking range from
1.62 to 1.98 V and -40 to 85 C.

::

   ref (50 ohm) --> pulse_gen --pulse--> inj_pair (native NMOS) across stage 1
                      ^ inj_en
   ibias --> bias --> dac7 <-- code[6:0]
               |        | tail current (vtail)
               |        +-----------> replica_bias --vbp (swing 0.3 vdd)--+
             +-v--------v-------------------------------------------------v--+
             | delay_cell x4 (ring_core, drawn)                              |
             +--n1------n2------n3------n4-----------------------------------+
                |       |       |       |
            tap_preamp x4 on vbp and vtail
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

================================  ======  ==============================================  ==========================================
Port                              Dir     Level                                           Function
================================  ======  ==============================================  ==========================================
``vdd``, ``vss``                  supply  1.62 to 1.98 V                                  analog supply
``ref``                           in      0 to vdd square, 150 ps edges, through 50 ohm   300 MHz reference
``ibias``                         in      20 uA into the pin                              bias current
``inj_en``                        in      vdig logic                                      injection enable, low while the loop counts
``code[6:0]``                     in      vdig logic                                      DAC code, 64 at mid-range
``lo_ip``, ``lo_in``              out     rail to rail                                    I, into the mixer switch load
``lo_qp``, ``lo_qn``              out     rail to rail                                    Q, lags I by 90 degrees
``div_out``                       out     rail to rail                                    LO divided by 8, to ``qlo_cal``
================================  ======  ==============================================  ==========================================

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

The figures hold with the wire that ``qlo_top`` carries outside the drawn core (2 fF from each ring
node's port to its tap preamplifier and 1 fF on each net between neighbouring blocks, estimated in
``doc/blocks_layout.rst``), and f(127) at ss_hot, 1.98 V stays at 960 MHz or more up to about 4.1 fF
of such wire on every ring node (``tune`` on copies of commit 84687ea with 4 and 4.5 fF read 962.0 and
953.8 MHz, schematic around the extracted core).

Calibration sequence
--------------------

After ``start`` the logic counts ``div_clk`` with ``inj_en`` low over 128 cycles of ``clk``, after
0.2 us of settling. A count of 480 means 900 MHz, and one count is 1.875 MHz at the LO. Seven SAR
steps set the code MSB first, keeping a bit when the count is at or below the target count (478,
896.25 MHz), which puts the loop's resting point near the centre of the locking range, whose upper side
is the wider one. The SAR takes 31.7 us. In each later idle gap the loop counts once and moves the code by
one LSB when the count is outside the target plus or minus 1. A move that would undo the previous one
needs the count outside plus or minus 3, so the loop rests on one code even at a 6 MHz step. A step
gives injection back about 4.6 us after the gap opens, and the ring relocks in the rest of the gap.

Results
-------

Every figure below comes from the whole ``.ci/run`` of commit 46ed904 on a fresh clone, on the
schematic netlists around the extracted ``ring_core``, unless it says model. A row that is missed
stands in ``signoff/pending``.

===========================================  ======================  ==============================  ==============
Row                                          Limit                   Worst (where)                   Status
===========================================  ======================  ==============================  ==============
Lock at 900 MHz, code 64, typical            locked                  locked, 901.50 MHz (tt)         met
Lock with the model's code, every corner     locked                  locked, codes 38 to 90          met
Resting band, 8 MHz each way                 locked at both ends     locked at both ends (all 8)     met
I/Q error, mean +/- 3 sigma, 30 samples      -4 to 4 deg             -1.45 to +2.83 deg (tt)         met
The same at ss_hot, ss_cold and ff_cold      -4 to 4 deg             -2.82 to +4.35 deg (ss_cold)    missed
I/Q error at typical (stretch)               -1.5 to 1.5 deg         0.32 deg                        met
Locking range at ss_hot                      20 MHz or more          44.8 MHz (-18.3, +26.5)         met
Largest DAC step                             6 MHz or less           4.41 MHz (ff_cold)              met
Largest major DAC step, mean + 3 sigma       6 MHz or less           4.86 MHz (tt, 30 samples)       met
Smallest major DAC step, mean - 3 sigma      0 or more               1.26 MHz (tt, 30 samples)       met
f(0), every corner and supply                840 MHz or less         750.1 MHz (ss_cold, 1.62 V)     met
f(127), every corner and supply              960 MHz or more         996.3 MHz (ss_hot, 1.98 V)      met
Power, locked, typical, 1.8 V                9 mW or less            7.40 mW                         met
Start-up to full swing, codes 0 and 127      200 ns or less          158.9 ns (ss_hot, code 127)     met
Prescaler ratio from power-up                8                       8 (all)                         met
Replica loop phase margin                    60 deg or more          71.2 deg (ss_cold, 1.98 V)      met
Replica loop margin, crossed corners         60 deg or more          67.6 deg                        met
Model locking range against transistors      15% or less             14.95% (tt)                     met
Calibration logic testbench failures         0                       0                               met
Unknown outputs after reset                  0                       0                               met
Setup slack, slow and fast, 5% derate        0 or more               1.17 ns                         met
Hold slack, slow and fast, 5% derate         0 or more               0.15 ns                         met
Routing and antenna violations               0                       0                               met
===========================================  ======================  ==============================  ==============

The calibrated codes at 1.62 and 1.98 V are 58 and 72 at tt, 79 and 90 at ss_hot, 40 and 44 at
ss_cold, and 38 and 58 at ff_cold. The resting rings sit from 895.1 to 897.9 MHz, against the target
count's 896.25 MHz. The 30 mismatch samples at tt have an I/Q error of 0.69 deg mean and 0.71 deg sigma,
and their trims leave at most 0.498 steps of detuning.

The specification's I/Q row over mismatch fails at ss_cold. Over 30 samples a corner, with the same
trim, the error reads -2.82 to +4.35 deg at ss_cold (mean 0.76, sigma 1.20), -1.71 to +2.84 deg at ss_hot
and -2.93 to +3.95 deg at ff_cold (project row ``iq_error_mismatch_corners``, listed in ``signoff/pending``).

At tt the model's locking range is 45.5 MHz (-17.5 to
+28.0 MHz about the ring) and the transistors' 53.5 MHz, each transistor edge taken as the middle of a
2 MHz bracket. At ss_hot the model gives 43.1 MHz against the transistors' 44.8 MHz. f(64) at tt reads
896.39 MHz in the ``dac`` sweep, 0.14 MHz above the target and within half a step, and the middle of
its neighbours reads 896.77 MHz.

Curves
------

.. figure:: datasheet_tuning.png

   Free-running frequency against code at the four corners, each at its own supply (``dac``, schematic
   around the extracted core, commit 46ed904). The dashed lines are the 840 and 960 MHz that codes 0 and 127 must pass.

.. figure:: datasheet_lockrange.png

   Locking range against injection strength on the model fitted at tt and at ss_hot, with the
   transistor ranges of the same run (``model`` at tt and ``lockrange`` at ss_hot, schematic around the
   extracted core, commit 84687ea). ``tools/datasheet_lockrange.py`` fits the model again from a block
   run on that run's netlists, which gives 45.06 and 43.98 MHz at strength 1, the figures of the run's
   own benches, against the transistors' 51.06 and 44.4 MHz.

.. figure:: datasheet_iq.png

   I/Q error of the 30 mismatch samples at each corner, each trimmed to within half a step of the
   target (``mismatch``, schematic around the extracted core, commit 46ed904). The dashed lines are the
   limits of mean plus and minus three sigma.

.. figure:: model_ramp.png

   Calibration through a temperature ramp from -40 to 85 C at tt, on the model fitted from runs of the
   whole IP around the extracted core (``make model`` on the netlists of commit 84687ea).

.. figure:: ring_core_layout.png

   The drawn ring core (``make layout``).

``tools/datasheet_plots.py`` draws the tuning and I/Q plots from the run's folder
(``build/signoff/qlo/spec``).

Runs outside CI
---------------

- The block testbenches of the ring and its replica bias (``make ring``, ``doc/blocks_ring.rst``) and
  of the taps (``make taps``, ``make tapmismatch``, ``make prescaler``, ``doc/blocks_taps.rst``) on the
  netlists of commit 46ed904 with the earlier 15.63 um tail reference diode, 0.2% narrower than the
  final one. ``make headroom``, the pulse generator (``make pulse``, ``doc/blocks_injection.rst``) and
  the crossed corners (``make crossed``, ``doc/results/crossed_*.rst``) on the netlists of commit
  12ff1fb, the present ones. Every block works at every crossed corner. The replica amplifier's tail is in
  triode at 1.62 V and code 127 at tt, ss_hot and ff_hot, which the pending list carries.
- Lock-range search at ss_hot with twice the 600 ns hold (``make holdcheck``, commit 1f34260, before
  the wire outside the core, ``doc/results/lockrange_hold.rst``): -19.95 to +27.0 MHz about the trimmed
  ring, where the 600 ns search of commit c7d8b40 read -20.1 and +26.9 MHz, so the low edge moved by less
  than one 0.2 MHz step with the hold. It was not run again on commit 84687ea.
- 200 mismatch samples (``make mismatch SAMPLES=200``, ``doc/results/mismatch_200.rst``): run on the
  diode-load ring and not again on this one. A start on commit 1f34260 was stopped after a few samples
  to keep the cores free for the timed CI run.
- Calibration on the model through a temperature ramp and the model's code at every corner and supply
  (``make model`` on the netlists of commit 84687ea, ``doc/results/model_codes.rst``,
  ``doc/model_ramp.png``): codes 38 to 90, and within 3.6 MHz of the target through the ramp.
- DAC units as one device of ``mult`` 64 against 64 separate devices over 100 seeds
  (``make dacunits``): 0.123 and 0.129 uA sigma on 62.6 uA.

Phase noise
-----------

ngspice has no periodic noise analysis, so the in-lock phase noise is an estimate: the reference's
phase noise plus 20 log 3 = 9.54 dB inside the locking bandwidth. On the reference profile typed into
the model (a 212 MHz VCXO's typical figures from its datasheet, onsemi NBVSPA013, Table 7, used
unscaled) the estimate is -112.5 dBc/Hz at 10 kHz and -122.5 dBc/Hz at 1 MHz. It holds for the user's own
reference in the same way.

Comparison with the 60 GHz design
---------------------------------

The figures of the original design are those of its own column in Table I and of section IV of the
paper. Ours are schematic figures of the whole run named under Results, and the phase noise is the
model's estimate.

===============================  ==========================================  ==========================================
Quantity                         Deng et al., 2013                           Appiqo
===============================  ==========================================  ==========================================
Process                          65 nm CMOS                                  SKY130
Oscillator                       LC quadrature, sub-harmonic injection       four-stage ring, third-harmonic injection
Reference                        20 GHz PLL (24 MHz crystal reference)       300 MHz, from the system
Output                           58.1 to 65.0 GHz, quadrature                900 MHz, quadrature
Locking range                    180 to 380 MHz at 60 GHz                    44.4 MHz at ss_hot, 51.1 MHz at tt
Phase noise at 1 MHz             -96 dBc/Hz (measured)                       -122.5 dBc/Hz (estimate, reference + 9.54 dB)
Power                            72 mW (137 mW with calibration running)     7.06 mW, analog blocks, tt, 1.8 V
Voltage and temperature          tracked by calibration                      tracked by calibration in idle gaps
Calibration                      counter, SAR, one-step tracking             counter, SAR, one-LSB tracking with hold
===============================  ==========================================  ==========================================

Not built
---------

- Stored per-channel codes and a second tuning range are for a later release.
