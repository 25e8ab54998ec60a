Design review findings
======================

The plan was reviewed before any circuit was drawn, and each finding below changed it. Two more cases
(C1 and C2) came from a second reading of the plan. The plan's revision after the first circuit was
reviewed again (V1 to V6), and so was the measurement code (M1 to M7). The built design after the
drawn core was reviewed (D1 to D15), and so was the plan's answer to that review (P1 to P5). The last
column names what covers each finding in this tree today. Where nothing does yet, it says so, and the
pending list carries the open repair under the key given.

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
     - The regulated-swing ring (replica-biased triode loads). ``make headroom``
       (``bench/blocks/headroom.sp``) prints each tail's Vds minus Vdsat at the ring's balanced point at
       every corner, both supplies, codes 0 and 127 (``doc/results/headroom.rst``): at least 0.43 V for the
       pair tails and the latch tails (at ss_hot, 1.62 V, code 127), and the same at the crossed corners
       (block runs of commit 12ff1fb).
       ``tune``, ``dac``, ``startup`` and ``corners`` run at ss_cold in the signoff configuration.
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
       through ``appiqo/session.py``. The whole ``.ci/run`` of commit 52591ac took 31 minutes and 195
       CPU-minutes on 8 cores. With the regulated ring and the drawn core, that of commit 2a0d9c0 took
       47 minutes and 269 CPU-minutes and that of commit c7d8b40 47 minutes and 298 CPU-minutes, so the
       finding is open again (``ci_cost`` in the pending list). The README gives each bench's share.
   * - R4
     - Extraction moves code 64 off centre by about 25 MHz.
     - serious
     - Set the fixed tail share from the extracted ``dac`` sweep and copy the extracted ring-node
       capacitance into the schematic's wire loads.
     - Every ``qlo`` testbench simulates the drawn core (``ring_core`` has its layout key in
       ``signoff/qlo.toml``). Its extraction puts 11.0 to 11.4 fF of wiring on each ring node
       (``doc/blocks_layout.rst``), which moved f(64) at tt from 893 to 795 MHz, and code 64 was centred
       again from ``dac`` sweeps on the drawn core through the tail reference diode (see V2). The block
       testbenches of the ring now carry 11 fF a node in place of the 3 fF estimate.
   * - R5
     - The injection switch's channel sits at the ring's level, so a standard NMOS is nearly off.
     - moderate
     - Low-threshold NMOS switch.
     - ``make injection`` (``bench/blocks/inj_ron.sp``). The low-threshold NMOS measured 0.9 to 340 Mohm
       at the ring's level, so the finding held and its fix did not. The switch is now a pair of native
       3.3 V NMOS, which reads 439 to 911 ohm at the regulated ring's crossing level at every corner and
       supply, and 1.0 to 2.6 Gohm with its gate low (``doc/results/inj_ron.rst``, block runs of commit
       3721604, the same on the present netlists).
   * - R6
     - A pulse width set by an inverter chain spreads 2.5 to 1 over corners.
     - moderate
     - The width is set by a delay current-starved from ``vtail``.
     - The width now comes from a copy of the delay cell (V4). ``make pulse`` (``bench/blocks/pulse_width.sp``)
       at every corner and supply, codes 0, 64 and 127, measured at the switch gate within 0.1 V of vdd:
       217 to 275 ps at code 0, 152 to 190 ps at code 64 and 118 to 141 ps at code 127, a spread of 1.19
       to 1.27 over corners and supplies at each code (``doc/results/pulse_width.rst``, block runs with
       the 19 um tail reference). ``corners`` locks at each corner's calibrated code.
   * - R7
     - The tracking loop toggles between two codes at a large DAC step.
     - moderate
     - A move that undoes the last one needs the count outside 480 plus or minus 3.
     - pytest ``tests/test_calibration.py`` on the tracking algorithm, steps of 4.4, 4.83 and 6 MHz.
       ``cal_tb`` runs ``qlo_cal`` in Icarus around a behavioural ring at steps of 4.2, 4.4, 4.83 and
       6 MHz, 1,000 gaps each with a random counting phase, and allows one code change at rest.
       ``make model`` runs the loop on the model through a ramp from -40 to 85 C in 126 gaps and counts
       the moves after the loop first rests (``doc/results/model_codes.rst``).
   * - R8
     - A compare-only trim returns a code up to one step low.
     - moderate
     - An eighth run at the other bracketing code, keeping the nearer.
     - pytest ``tests/test_calibration.py`` with the nearer code above and below. ``mismatch`` now trims
       by one-LSB moves from the codes it has read (``calibration.trim_walk``), which returns the same
       nearer code on a monotonic DAC, pytest ``test_walk_agrees_with_the_sar_and_its_partner``, and
       prints ``detune_lsb`` for every sample.
   * - R9
     - Lock-range runs that are too short read a narrow range near the edge.
     - moderate
     - Start locked at the centre, move the reference phase-continuously and hold 600 ns.
     - pytest: an Adler trajectory 0.1 MHz inside the edge reads locked at 600 ns. ``lockrange`` holds
       600 ns. ``make holdcheck`` reran the search at ss_hot with a 1200 ns hold on the regulated ring
       (commit 1f34260, schematic around the extracted core, ``doc/results/lockrange_hold.rst``) and read
       -19.95 and +27.0 MHz about the trimmed ring, the edges that the 600 ns search of the whole run of
       commit 2a0d9c0 read. The 600 ns search of commit c7d8b40, about the same trimmed ring, held lock at
       -20.1 MHz, where the 1200 ns hold had lost it, so the low edge moves by less than one 0.2 MHz step
       with the hold. On the diode-load ring it had read the 600 ns edges.
   * - R10
     - Mean plus three sigma from 30 samples misses a 0.5 degree margin about one time in eight.
     - moderate
     - Sigma budget of 0.9 degrees.
     - ``mismatch`` in CI, 30 samples: in the whole run of commit 52591ac the I/Q error has a sigma of
       0.82 degrees and mean plus and minus three sigma of -2.05 to +2.88 degrees. The recorded run of 200
       samples of the same commit (``make mismatch SAMPLES=200``, ``doc/results/mismatch_200.rst``) gives a
       sigma of 0.665 degrees and -1.55 to +2.44 degrees, with every sample locked and trimmed within half
       a step. Both runs were of the diode-load ring. The 30 samples of CI run on the regulated ring and
       the drawn core, and the 200-sample run was not repeated on it.
   * - R11
     - A free-running ring within 55 kHz of 900 MHz passes a drift test.
     - moderate
     - Every locked bench steps the reference by 0.5 MHz and judges after the step.
     - pytest: a free 900.03 MHz ring with the step reads unlocked. ``typ``, ``corners``, ``mismatch``
       and ``lockrange`` all step the reference. The planted fault ``inj_en_held_low`` ties the pulse
       generator's enable to vss and must fail ``lock_typ`` (M1 below).
   * - C1
     - The loop can rest anywhere in 900 MHz plus or minus 7.5 MHz, so a locking range that is off
       centre can pass every row and still leave the LO unlocked in service.
     - serious
     - Lock with the reference moved to both ends of the resting band.
     - ``corners`` moves the reference 8 MHz each way (7.5 MHz of band and 0.5 MHz of drift between
       gaps) from where the loop's target puts it, 3.75 MHz above the resting ring, and prints
       ``locked_band``. The row ``lock_resting_band`` holds it at every corner and supply.
   * - C2
     - The DAC rows see only matched cells, where a binary DAC is monotonic by construction.
     - moderate
     - A fixed-seed mismatch run of the major transitions.
     - ``mismatch`` steps through codes 31 to 32, 63 to 64 and 95 to 96 in every sample. The rows
       ``dac_step_mismatch`` and ``dac_monotonic_mismatch`` hold mean plus and minus three sigma to 6 MHz and
       above zero.

Revision after the first circuit
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - A swing reference of a flat current through ``res_high_po`` spreads k from 0.85 to 1.21 alone,
       which leaves no fixed share for ``tune_high`` and a 5 MHz step at ff_cold together.
     - serious
     - Choose the swing reference for a small spread and measure k with the replica in place before
       the fixed share is set.
     - The swing reference is a divider of ``vdd`` (0.3 ``vdd``), which cancels the sheet's spread. The
       block runs of the ring (``make ring``, ``doc/blocks_ring.rst``) read k from 0.934 to 1.088 at code
       64, which opens the window. In the IP, on the drawn core, ``tune`` reads f(0) at 840 MHz or less and
       f(127) at 960 MHz or more at every corner and supply (figures in the README).
   * - V2
     - Re-centring code 64 with fixed units after extraction raises b and shrinks the relative range.
     - serious
     - Re-centre through the tail mirror ratio, which keeps b.
     - Code 64 is re-centred through the tail reference diode in ``bias``, from 19 to 15.665 um, with the
       fixed share held at 160 units. ``dac`` sweeps at tt on the drawn core read f(64) at 795.1 MHz with
       19 um, 893.0 MHz with 16.5 um and 895.7 MHz with 16.43 um (``signoff sim``, schematic around the
       extracted core). After the tap buffer changed, 16.43 um read 893.89 MHz in a whole run, and
       16.39 um 895.56 MHz. Since ``qlo_top`` carries the wire outside the core (B2), 15.63 um reads
       896.44 MHz. The longer preamplifier loads (B3) raised the settled f(64) at tt from 897.02 to 898.72
       MHz in a short free-running run, and 15.665 um reads 897.10 MHz there and 896.39 MHz in the
       ``dac`` sweep of the whole run of commit 46ed904.
   * - V3
     - The target at the centre of the locking range was not carried through, so ``lock_typ`` and the
       loop's resting point sit near an edge.
     - serious
     - f(64) within half a step of 900 MHz less the offset, and one target count for the trims and the
       tracking.
     - ``calibration.TARGET_COUNT`` is used by the SAR, the trim, the tracking and ``qlo_cal``'s
       parameter, and is set from the edges that ``lockrange`` measures: 478, the whole count nearest the
       centre of -19.8 and +27.0 MHz about the trimmed ring at ss_hot. ``corners`` locks at the resting
       code at every corner and supply and moves the reference 8 MHz each way about the target's place for
       ``lock_resting_band``. The whole run of commit 2a0d9c0, with the tap buffer's final first
       inverter, read f(64) at 893.89 MHz, 2.36 MHz below the target's 896.25 MHz. With the wire outside
       the core (B2) and the tail reference diode at 15.63 um, the ``dac`` sweep at tt read 896.44 MHz,
       0.19 MHz high, within half of the 2.8 to 3.6 MHz steps there (``signoff sim`` on the change). With
       the diode at 15.665 um (V2) the whole run of commit 46ed904 reads 896.39 MHz, 0.14 MHz high.
   * - V4
     - The native switch conducts only within about 0.1 V of vdd, so its pulse is narrower than the
       50% width, and a delay starved from ``vtail`` alone spreads with the swing.
     - moderate
     - Count the width within 0.1 V of vdd and set it with a copy of the delay cell.
     - ``pulse_gen`` takes its width from a copy of ``delay_cell`` on ``vbp`` and ``vtail``, each bias
       reaching it through about 30 kohm and a local capacitor. ``make pulse`` prints ``width_full_ps`` at
       the switch gate at every corner and supply: 118 to 275 ps over codes 0 to 127 (see R6). The switch
       stays at 16/0.5 um, whose locking range at ss_hot is 44.8 MHz on the transistors (whole run of
       commit 46ed904).
   * - V5
     - Trimming the mismatch samples to 900 MHz hides the systematic I/Q error of a loop that aims at
       the centre of the range.
     - moderate
     - Trim to the logic's target.
     - ``mismatch`` trims every sample to ``TARGET_COUNT``, and pytest
       ``test_mismatch_trims_to_the_target_count`` checks it.
   * - V6
     - The CPU table understates ``lockrange`` and ``mismatch``.
     - moderate
     - Run edges side by side and bracket them narrowly around a first estimate.
     - ``lockrange`` brackets each edge 0.2 MHz either side of its recorded estimate with three trials a
       side, 0.2 MHz apart, so one round of six trials reaches the 0.2 MHz resolution when the estimate
       holds (pytest ``test_edge_search_near_a_good_estimate_takes_one_round``), and a bracket whose outer
       end still locks moves out (``test_edge_search_past_the_bracket_moves_out``). The estimate lies
       between the locked and unlocked trials of the last search: with the wire outside the core, a search
       about the old estimate took 27 trials, and the whole runs of commits 84687ea and 46ed904, about the
       new one, 6 each.
       The README gives each bench's time from the last whole run.

Measurement code
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test that covers it
   * - M1
     - A free ring at exactly three times the stepped reference reads locked.
     - serious
     - Judge the 30 periods before the step as well, locked only when both windows are.
     - ``measure.lock_check_step``, used by ``typ`` and every session bench. pytest: free rings at 901.5
       and 900.0 MHz read unlocked and a ring that follows the step reads locked, directly, through
       ``post.locked_figures`` and through ``runs.lock_at``. The planted fault ``inj_en_held_low``.
   * - M2
     - A stage latched with a DC differential counts as full swing.
     - serious
     - Peak-to-peak over a sliding 5 ns window, start-up when it last rises through 90%.
     - pytest ``test_startup_reads_a_latched_ring_from_when_it_oscillates`` (290 ns, not the latch) and
       ``test_sliding_peak_to_peak_against_brute_force``.
   * - M3
     - Rising edges alone book duty skew and the injection kick as I/Q error.
     - serious
     - The phase of the fundamentals of I and Q over a whole number of periods.
     - pytest: 45% duty on I and on Q reads 0, a kicked edge barely moves it, a true 87 degree pair reads
       -3 degrees.
   * - M4
     - An unlocked mismatch sample counts as a good one.
     - serious
     - An unlocked sample, or one trimmed further than half a step from its target, fails.
     - ``runs.sample_failure``; ``mismatch`` exits non-zero for such a sample. pytest with a beating sample
       and with trims of 0.6 steps either way.
   * - M5
     - A missing I edge is absorbed silently.
     - moderate
     - Reject I periods more than 10% from their median and I cycles without exactly one Q edge.
     - pytest ``test_iq_error_missing_i_edge_fails`` and ``test_iq_edges_check``.
   * - M6
     - ``tune``, a flat DAC step, the sign of ``range_mhz`` and the two halves of ``locked_band`` are
       untested.
     - moderate
     - Tests with known answers.
     - pytest ``test_tune_figures_known_answers``, ``test_dac_flat_step_is_not_monotonic``,
       ``test_edge_figures`` (both orders) and ``test_band_locked`` (all four cases).
   * - M7
     - A free-running frequency read 4 ns after a large code change is still settling, which biased
       the mismatch DAC steps and every trim.
     - serious
     - Step into each measured code from its neighbour, and after a larger move read 10 ns windows until
       a line over the last six moves less than 0.05 MHz in two windows. Pairs of windows were
       compared first, and a mismatch sample whose ring beat with the reference at about 40 ns never
       settled by that rule (design failures).
     - ``measure.settled_reading`` after every larger move. A one-LSB step is read over two windows
       from 14 ns after the change, which a run stepping 63 to 64 showed settled to about 0.1 MHz at tt
       (failure notes). ``mismatch`` holds 30, 94 and 62 before the transitions above them, the last two
       unread for 48 ns after the jump, so 31, 32 and the others are read as one-LSB steps. pytest on a
       12 ns exponential, on slow beats of 20 to 120 ns, on a settling ring that beats, on readings that
       never settle, and on an ngspice deck with a 12 ns RC, with and without a held code.
   * - B1
     - ``make typ CODE=200`` ran code 72 and printed an I/Q error for an unlocked ring.
     - moderate
     - Refuse a code outside 0 to 127 before any simulation, and print no I/Q error when unlocked.
     - pytest ``tests/test_makefile.py`` (200, 128, -1, 7.5, abc and others refused) and
       ``test_typ_output_of_an_unlocked_run_has_no_iq_error``.
   * - B2
     - Nets of ``qlo_top`` outside the drawn core carried no wire, so f(127) read about 18 MHz high per fF
       a ring node.
     - moderate
     - Floor-plan estimates in ``qlo_top``, and code 64 re-centred.
     - ``tune`` at every corner and supply, and ``dac`` at tt.
   * - B3
     - The I/Q row over mismatch ran at tt only. At ss_cold the tap buffers put it at -8.7 to +8.3 deg.
     - serious
     - Low-threshold buffer inverters, longer preamplifier loads.
     - Project row ``iq_error_mismatch_corners``, still missed at ss_cold, and ``make tapmismatch``.
   * - D1
     - ``delay_cell`` has an NMOS latch on its own tail and no cross-coupled PMOS loads.
     - serious
     - The cross-coupled PMOS loads, sized against diode loads (P2). Not built.
     - Nothing yet. Pending ``delay_cell_pmos_loads``.
   * - D2
     - The ring turns back short of the replica's level, while the notes gave the delay as
       C Vsw / I.
     - serious
     - Notes that say the ring swings a ratio of the replica, carried in k.
     - The ring note. ``ring_swing`` prints stage 2's ratio, 0.78 to 0.99 at the locked and crossed
       corners, and a ``typ`` run with the ring nodes saved read 0.72 at tt. ``typ`` and ``corners``
       print no ratio yet (pending ``ring_swing_ratio_whole_circuit``).
   * - D3
     - The replica amplifier's tail is in triode at ss_hot, 1.62 V, code 127, and ``headroom`` read
       only the ring's tails.
     - moderate
     - Pair and tail with 100 mV above Vdsat. Not made, because resizing alone cannot fit them under
       ``vbp``.
     - ``make headroom`` and ``make crossed`` read the amplifier: its tail is 81 mV into triode
       there. Pending ``replica_amp_headroom``.
   * - D4
     - The injection works largely by the switch's gate charge, and the review read the reference
       spur at -32 dBc.
     - serious
     - A charge-neutral switch drive, the kick and the spur measured in the ring.
     - Nothing yet. In ``typ`` at tt the kick still takes n1n 130 mV above the ring's band, and the LO
       periods still repeat in threes. Pending ``injection_kick_spur``.
   * - D5
     - Nets outside the drawn core carried no wire, and ``typ``, ``tune`` and ``startup`` drive the
       pins from ideal sources.
     - moderate
     - Estimated wire on those nets, and the fixtures' 1 kohm and 50 fF on every pin.
     - The wire is in ``qlo_top`` (B2), and ``dac`` and the session fixture drive the pins through
       1 kohm and 50 fF. ``typ``, ``tune`` and ``startup`` do not yet (pending
       ``pin_fixture_typ_tune_startup``).
   * - D6
     - ``cal_tb`` barely exercises tracking, and a copy of the logic that never moves back passes.
     - serious
     - Ramp cases at the plan's rate, a reverse move outside plus or minus 3, and a planted slip.
     - Nothing yet. Pending ``cal_tb_tracking``.
   * - D7
     - The triode-load and tail rows of the drawn core have no end dummies.
     - moderate
     - End dummies on every matched row.
     - Nothing yet. The layout note states the arrangement. Pending ``ring_core_end_dummies``.
   * - D8
     - ``ring_core``'s own row accepts 300 to 3000 MHz, on a 19 um bench diode with no tap loads.
     - moderate
     - The bias block and the preamplifiers in the bench, and a band from the tuning budget.
     - Nothing yet. Pending ``ring_core_bench_row``.
   * - D9
     - The SDC cuts the Gray bus between ``div_clk`` and ``clk`` as asynchronous, so its skew is
       unbounded.
     - low
     - A ``set_max_delay`` of one ``div_clk`` period on those paths.
     - Nothing yet. Pending ``gray_bus_max_delay``.
   * - D10
     - ``dac`` reads each code after 12 ns, shorter than the replica loop's settling at ss_hot.
     - moderate
     - Read from the measured settling at the slowest corner.
     - Nothing yet. Pending ``dac_settle_ss_hot``.
   * - D11
     - ``model.lock_edges`` turns the phase step into detuning at 900 MHz, not at the free-running
       frequency.
     - minor
     - Use the fitted free-running frequency.
     - Nothing yet. Pending ``model_edges_at_f_free``.
   * - D12
     - The loop testbenches print 180 degrees plus the phase at unity gain and never check the
       loop's sign.
     - minor
     - Check the phase at low frequency.
     - Nothing yet. Pending ``stability_loop_sign``.
   * - D13
     - Figures in the notes were older than the circuit.
     - moderate
     - Every figure from one named run.
     - The README and datasheet take their figures from one named whole run, apart from the runs
       outside CI that they name, and the notes name the block runs behind theirs. The model note's phase-response span is from commit 80e1432 and says
       so.
   * - D14
     - The whole CI costs far more than 75 times its own ``typ``.
     - serious
     - Cut the simulated time and the cost of each time point, with nothing dropped.
     - ``tools/ci_times.py`` in the README. Pending ``ci_cost``.
   * - D15
     - On two cores the ``model`` bench would run out of its 30 minutes.
     - serious
     - A cheap ``model`` bench, and every bench's minutes set from its CPU time on two cores.
     - Nothing yet. No whole run pinned to two cores has been made. Pending ``two_core_ci_run``.
   * - P1
     - Four first-order stages cannot settle to the replica's level in half a period, so the ratio
       is at most about 0.84.
     - serious
     - Print the ratio, carry its spread in k, and correct the notes.
     - As D2. The ring note's k table holds the spread.
   * - P2
     - A cross-coupled pair that matters at ss_cold latches at ff_cold, 1.98 V.
     - serious
     - Size the pair against diode loads of the same type.
     - Does not arise until D1 is built. Pending ``delay_cell_pmos_loads``.
   * - P3
     - At a swing of 0.45 vdd the replica amplifier's pair has no gate drive at 1.62 V.
     - serious
     - A native pair or shifted inputs for any swing above 0.3 vdd.
     - Does not arise, because the swing stayed at 0.3 vdd. The amplifier's room at 0.3 vdd is D3.
   * - P4
     - Cutting waits alone cannot bring the CI within budget.
     - serious
     - Cut the cost of each time point as well.
     - As D14. Pending ``ci_cost``.
   * - P5
     - Cancelling devices driven by the inverted pulse would load stage 1 between pulses.
     - moderate
     - Cancelling devices that load stage 1 as the dummies load stages 2 to 4.
     - Does not arise until D4 is built. Pending ``injection_kick_spur``.
