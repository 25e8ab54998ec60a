Design review findings
======================

The plan was reviewed before any circuit was drawn, and each finding below changed it. Two more cases
(C1 and C2) came from a second reading of the plan. The last column names what covers each finding in
this tree today. Where nothing does yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The DC-coupled ring stacks the load's Vsg, the pair's Vgs and the tail's Vdsat. At ss_cold and
       1.62 V the tails leave saturation at each crossing, so the DAC no longer sets the current.
     - serious
     - Low-threshold pair and loads, 100 mV to spare at ss_cold, 1.62 V, code 127, or replica-biased
       triode loads.
     - ``make headroom`` (``bench/blocks/headroom.sp``) prints the tail's Vds minus Vdsat at ss_cold and
       ff_cold, both supplies, codes 0, 64 and 127, in ``doc/results/headroom.rst``. It fails: at ss_cold,
       1.62 V the margin is +0.004 V at code 64 and -0.044 V at code 127 against 0.1 V, after three
       sizings (see the failure notes).
       ``tune``, ``dac`` and ``startup`` run at ss_cold in the signoff configuration.
   * - R2
     - A detector that compares single crossings reads a locked ring near its edge as unlocked.
     - serious
     - One phase per reference period, a line over the last 30 periods, locked when the drift is under
       2 degrees with no slip.
     - pytest ``tests/test_measure.py``: the 0, 4, 8 degree pattern reads locked for windows of 89, 90
       and 91 crossings, and a 0.1 MHz beat reads unlocked.
   * - R3
     - The benches cost more CPU time than the plan's budget.
     - serious
     - Measure time points per second on ``typ`` first and size every run from it. Trims step the code
       within one transient.
     - ``typ`` at tt measured 105 time points per second at a 50 ps step and 180 to 185 at the 20 ps
       step that every testbench now uses (README). Trims and searches run in one transient each
       through ``appiqo/session.py``. The whole signoff run takes about 45 minutes on 8 cores, over the
       30-minute aim, and the CI log gives each bench's time.
   * - R4
     - Extraction moves code 64 off centre by about 25 MHz.
     - serious
     - Set the fixed tail share from the extracted ``dac`` sweep and copy the extracted ring-node
       capacitance into the schematic's wire loads.
     - Not covered yet. There is no layout, and ``dac`` at tt prints ``f64_mhz`` on the schematic only.
   * - R5
     - The injection switch's channel sits at the ring's level, so a standard NMOS is nearly off.
     - moderate
     - Low-threshold NMOS switch.
     - ``make injection`` (``bench/blocks/inj_ron.sp``). The low-threshold NMOS measured 0.5 to 200 Mohm
       at the ring's level, so the finding held and its fix did not. The switch is now a low-threshold
       PMOS pair (316 to 747 ohm), which departs from the specification's NMOS pair and is listed open.
   * - R6
     - A pulse width set by an inverter chain spreads 2.5 to 1 over corners.
     - moderate
     - The width is set by a delay current-starved from ``vtail``.
     - ``make pulse`` (``bench/blocks/pulse_width.sp``), every corner and supply, codes 0, 64 and 127,
       in ``doc/results/pulse_width.rst``. At code 64 the width is 169 to 286 ps, over 250 ps at ss_cold
       on both supplies, and edges are 18 to 38 ps. ``corners`` locks at each corner's calibrated code.
   * - R7
     - The tracking loop toggles between two codes at a large DAC step.
     - moderate
     - A move that undoes the last one needs the count outside 480 plus or minus 3.
     - pytest ``tests/test_calibration.py`` on the tracking algorithm, steps of 4.4, 4.83 and 6 MHz.
       The logic's own bench ``cal_tb`` is not built yet.
   * - R8
     - A compare-only trim returns a code up to one step low.
     - moderate
     - An eighth run at the other bracketing code, keeping the nearer.
     - pytest ``tests/test_calibration.py`` with the nearer code above and below. ``mismatch`` prints
       ``detune_lsb`` for every sample.
   * - R9
     - Lock-range runs that are too short read a narrow range near the edge.
     - moderate
     - Start locked at the centre, move the reference phase-continuously and hold 600 ns.
     - pytest: an Adler trajectory 0.1 MHz inside the edge reads locked at 600 ns. ``lockrange`` holds
       600 ns. The recorded run with twice the hold is not made yet.
   * - R10
     - Mean plus three sigma from 30 samples misses a 0.5 degree margin about one time in eight.
     - moderate
     - Sigma budget of 0.9 degrees.
     - ``mismatch`` in CI, 30 samples: the I/Q error has a sigma of 0.70 degrees and mean plus and
       minus three sigma of -2.0 to +2.2 degrees. The recorded run of 200 samples is not made yet.
   * - R11
     - A free-running ring within 55 kHz of 900 MHz passes a drift test.
     - moderate
     - Every locked bench steps the reference by 0.5 MHz and judges after the step.
     - pytest: a free 900.03 MHz ring with the step reads unlocked. ``typ``, ``corners``, ``mismatch``
       and ``lockrange`` all step the reference. The planted fault that holds ``inj_en`` low is not built
       yet.
   * - C1
     - The loop can rest anywhere in 900 MHz plus or minus 7.5 MHz, so a locking range that is off
       centre can pass every row and still leave the LO unlocked in service.
     - serious
     - Lock with the reference moved to both ends of the resting band.
     - ``corners`` moves the reference so that the detuning is 8 MHz each way (7.5 MHz of band and
       0.5 MHz of drift between gaps) and prints ``locked_band``. The row ``lock_resting_band`` holds it
       at every corner and supply.
   * - C2
     - The DAC rows see only matched cells, where a binary DAC is monotonic by construction.
     - moderate
     - A fixed-seed mismatch run of the major transitions.
     - ``mismatch`` steps through codes 31 to 32, 63 to 64 and 95 to 96 in every sample. The rows
       ``dac_step_mismatch`` and ``dac_monotonic_mismatch`` hold mean plus and minus three sigma to 6 MHz and
       above zero.
