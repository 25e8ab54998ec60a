Calibration logic
=================

Design
------

``qlo_cal`` (``rtl/qlo_cal.sv``) sets the DAC code of the ring from a count of its prescaled output.
It runs on ``clk`` at a tenth of the reference (30 MHz) and counts ``div_clk``, the ring divided by 8, over a window of 128 ``clk`` cycles with injection off.
One count stands for 1.875 MHz at the LO, and 900 MHz reads 480.
The loop aims at ``TARGET_COUNT`` (478 by default, the value of ``appiqo.calibration``), which sits two counts below 900 MHz in the locking range.

We run the same algorithm as ``sar_search`` and ``track`` in ``appiqo.calibration``:

* After ``start``, seven SAR steps set the code MSB first. Each step puts a trial bit on the code and counts, and the bit is kept when the count is ``TARGET_COUNT`` or less. ``done`` is then asserted.
* After that, each idle gap carries one tracking step. The code moves one LSB toward the target when the count is outside ``TARGET_COUNT`` plus or minus 1.
* A move that would undo the previous move needs the count outside ``TARGET_COUNT`` plus or minus 3. This keeps the loop on one resting code at a 6 MHz step, where a plain dead band would toggle between two codes.
* A move past code 0 or 127 is dropped and does not count as a move.

Ports
-----

==============  =====  ============================================================
Port            Dir    Function
==============  =====  ============================================================
``clk``         in     30 MHz, the reference divided by 10
``rst_n``       in     asynchronous reset, active low
``start``       in     a rising edge starts the SAR, at any time
``idle``        in     high during the TDD idle gap (7.2 us)
``div_clk``     in     the ring divided by 8, up to 160 MHz
``code[6:0]``   out    DAC code, 64 after reset
``inj_en``      out    injection enable, high after reset, low while the logic counts
``done``        out    a SAR has finished, tracking runs in idle gaps
``busy``        out    a SAR or a tracking step is running
``count[9:0]``  out    the last window's count, 0 after reset
==============  =====  ============================================================

Every output is set by ``rst_n`` without a clock edge.
The reset leaves each clock domain through two flip-flops of its own.

Sequence
--------

A count starts with ``inj_en`` low and the code set.
The ring then runs free for 6 ``clk`` cycles (0.2 us) to settle before the window opens, and the window counts for exactly 128 cycles.
The logic waits 8 cycles in all, because the synchroniser delays each sampled count by two cycles.
One count therefore takes 136 cycles (4.53 us) from the enable's fall to the decision.

* The SAR keeps ``inj_en`` low for all seven counts (952 cycles, 31.7 us) and raises it with ``done``.
* A tracking step starts two to three cycles after ``idle`` rises, because ``idle`` passes two flip-flops and an edge detector. ``inj_en`` is high again about 4.6 us after the gap opens, which leaves at least 2.6 us of the 7.2 us gap for the ring to relock.
* If ``idle`` falls before the window closes, the step is dropped, ``inj_en`` returns high at once and the code is left alone.
* ``start`` passes two flip-flops as well, and its rising edge restarts the SAR from any state.

Counter crossing
----------------

The prescaled counter is a 10-bit binary counter in the ``div_clk`` domain with a registered Gray copy, so exactly one Gray bit changes on each ``div_clk`` edge.
The Gray value passes two flip-flops into the ``clk`` domain, and a half-changed value decodes to either the old or the new count.
The logic decodes the sample when the window opens and again when it closes, and the count is the difference modulo 1024.
Both samples see the same two-cycle delay, so the window keeps its length of 128 cycles.
A count reads 678 at 1272 MHz (code 127 at the fast corner), well inside the 10-bit range.
No other signal crosses from ``div_clk``, and the flow's constraints treat the two clocks as asynchronous.

Testbench
---------

``tb/run_cal_tb.sh`` builds ``tb/qlo_cal_tb.sv`` in Icarus and runs it in closed loop with ``tb/qlo_ring_model.sv``.
The model runs at 900 MHz while ``inj_en`` is high and at f0 + step * code + drift while it is low, and drives ``div_clk`` at an eighth of that.
The first ``div_clk`` edge is random and the time between gaps is random from 1.5 to 3.5 us (fixed seed), so the counting phase changes from window to window.
The expected SAR codes come from ``appiqo.calibration`` through ``tools/cal_cases.py``, which writes ``tests/cases/cal_tb_cases.svh``.
The run script fails when that file no longer matches the Python reference.

The bench checks:

* every count against the number of ``div_clk`` periods in the window (the floor or the ceiling of the exact ratio);
* every trial code of the SAR, its result against the codes that ``sar_search`` gives for the same ring at both ends of the counting phase, and seven windows per SAR;
* every tracking decision bit for bit against the rules of ``track``;
* at most one code change after the loop first rests, and a last count within ``TARGET_COUNT`` plus or minus 4 (the hold band plus one count of quantisation);
* that ``inj_en`` is low only inside an idle gap, rises before the gap ends, and drops once for each gap;
* that each window opens at least 0.2 us after the enable falls and after the last code change, and lies inside its gap;
* reset values right after ``rst_n`` falls, while it is held and after it is released, including a reset in the middle of a SAR, and no unknown output on any ``clk`` cycle after reset.

The bench prints ``failures`` and ``unknown_outputs`` as its last two lines, which the rows ``cal_bench`` and ``cal_reset`` judge.
In the table below, the drift is reached in a straight ramp over the case's gaps, "Held" counts the moves that the hold band stopped, and "Changes" counts the code changes after the loop first rested.

=============  ==========  ===========  =================  =====  ==============  =====  =======  ==========
Case           Step (MHz)  f(64) (MHz)  Drift (MHz)        Gaps   SAR (Python)    Held   Changes  Last count
=============  ==========  ===========  =================  =====  ==============  =====  =======  ==========
design         3.4         896.0        +1.5               1000   64 (64)         0      0        478
step_4p4       4.4         861.0        -1.5               1000   72 (72)         0      0        478
step_4p83      4.83        931.0        +1.5               1000   57 (56 to 57)   138    1        476
step_6         6.0         867.4        -1.5               1000   68 (68 to 69)   0      0        478
slow_ring      4.2         606.7        0                  50     127 (127)       0      0        465
fast_ring      4.2         1190.5       0                  50     0 (0)           0      0        491
short_gaps     4.2         894.0        0                  50     64 (64)         0      0        none
=============  ==========  ===========  =================  =====  ==============  =====  =======  ==========

``slow_ring`` and ``fast_ring`` pin the code at 127 and 0, where every move is dropped, and ``short_gaps`` ends every gap after 2 us, before a step can finish.
They have no resting-band check.
The table is from a run of ``signoff sim signoff/qlo.toml cal_tb`` with the target count of 478, in Icarus 13.0 around the behavioural ring.
That run checked 4,151 counting windows and printed ``failures = 0`` and ``unknown_outputs = 0``.

The planted fault ``qlo_cal_gray_bit_swap`` (``tests/faults/qlo_cal_gray_bit_swap.patch``) swaps the two lowest bits of the Gray decode.
On a patched copy, ``tb/run_cal_tb.sh`` printed ``failures = 1862``, with wrong counts from the first window on.
``signoff run --only`` takes whole checks only, so the ``faults`` check was not run by itself, because it would also rerun the transistor-level ``lock_typ`` of the other fault.

Flow
----

``flow/cal_flow.sh`` runs the kit's stock OpenROAD-flow-scripts on ``sky130hd`` with ``flow/config.mk`` and ``flow/qlo_cal.sdc``, in ``build/cal_flow`` (or ``$SIGNOFF_DIR``).
The flow repairs at both Liberty corners, ``ss_100C_1v60`` and ``ff_n40C_1v95``.
``clk`` is constrained at 30 MHz and ``div_clk`` at 160 MHz, the prescaled frequency at code 127 of the fast corner (1272 MHz at the LO).
After the flow, ``flow/cal_sta.tcl`` loads the routed block with its extracted parasitics once for each corner alone, sets a 5% derate, and reports the worst setup and hold slack.
The script prints the worse of the two corners and the sum of the detailed router's DRC violations and the antenna violations.

=============================  ========================  ============
Figure                         Result                    Limit
=============================  ========================  ============
Worst setup slack, 5% derate   1.225 ns (slow, div_clk)  at least 0
Worst hold slack, 5% derate    0.155 ns (fast)           at least 0
Routing DRC and antenna        0                         0
CPU time of the flow           3.7 minutes               none
=============================  ========================  ============

These figures are from a run of ``signoff sim signoff/qlo.toml cal_flow`` on the sources of the commit that adds them, on the routed layout with RCX-extracted parasitics.
The worst setup path is the 10-bit increment of the prescaled counter at 160 MHz and the slow corner.
The fast corner gives 4.740 ns of setup slack and the slow corner 0.299 ns of hold slack.
At 40% utilisation the detailed router spent about five CPU-minutes on ten stubborn violations, so the core is placed at 30%.
The flow's GDS is not checked with the kit's DRC deck or LVS here, because the logic has no configuration of kind ``block``.
