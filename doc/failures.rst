Design failures
===============

Each note gives what failed, why, and what changed. Figures are from schematic runs.

Slow start of the DAC reference
-------------------------------

The ring took about 250 ns to reach its frequency after power-up, and ran at 353 to 653 MHz where 600
to 1100 MHz was expected 200 ns in. The unit reference node drives the gates of 211 long unit devices,
about 10 pF, and the 20 uA reference slewed it. The NMOS mirror now feeds the unit reference five times
the input current (100 uA into 100 units), and 80% of the final swing comes about 70 ns after the
supply ramp.

Unit currents that differ with device width
-------------------------------------------

A DAC unit carried 1.36 uA while the fixed share gave 0.97 uA per unit, because the reference and the
fixed share were single wide devices and the narrow unit has another threshold. The reference and the
fixed share are now built from the unit device itself (W = 1.5 um, L = 4 um, as ``m`` copies), and every
unit carries 0.98 uA at tt.

Ring below the reference after the taps were connected
-------------------------------------------------------

With the real tap buffers and 3 fF of wire on each node, the ring ran at 798 MHz at code 64, far
outside the locking range. The tail mirror ratio went from 3.2 to 4, which put f(64) at 904 MHz at tt.

Injection switch that does not conduct
--------------------------------------

A low-threshold NMOS pair with its gate at vdd and its channel at the ring's level (vdd minus the load's
Vsg) measured 0.5 to 200 Mohm in ``inj_ron``, because it has about 0.45 V of gate drive less a body
effect of about 1.2 V. A low-threshold PMOS pair driven by an active-low pulse stood in first. The pair
is now two native 3.3 V NMOS (16/0.5 um each) on an active-high pulse, which read 294 to 584 ohm at the
crossing level over every corner and supply and 1 to 3 Gohm with the gate low. Their drains carry less
junction capacitance than the PMOS pair did, so f(64) at tt rose from 894 to 912 MHz until the tail
mirror was set again.

Dummy switches forward-biased by a port change
----------------------------------------------

When the switch became PMOS its fourth port changed from ``vss`` to ``vdd`` with the port count
unchanged. The ring still tied the dummies' fourth port to ``vss``, which put the PMOS bodies at 0 V
under drains at 0.9 V, and the supply drew 10.9 mA at the operating point. The ring now ties the
dummies' gate and body to ``vdd``.

Tail out of saturation at ss_cold, 1.62 V
-----------------------------------------

At the balanced point of the ring the tail's Vds minus Vdsat fell below zero at ss_cold, 1.62 V, so the
tail current stops following the DAC there. Three sizings were tried at code 127, each with the tail
mirror ratio held:

- pair 8 um, tail 40 um: -0.079 V;
- pair 16 um, tail 80 um: -0.028 V;
- pair 16 um, loads 40 and 28 um, tail 80 um: -0.010 V, with f(64) at tt falling to 787 MHz.

The second is kept. With the final bias (72 fixed units, mirror ratio 4.38) ``make headroom`` reads
+0.004 V at code 64 and -0.044 V at code 127, against the 100 mV that the plan asks for. The stack of the
load's Vsg (0.73 V), the pair's Vgs (about 0.70 V) and the tail's Vdsat (0.13 V) leaves no 100 mV at
1.62 V and -40 C with diode loads. The fix that remains is the replica-biased triode load, with its
amplifier's stability row.

Reference feedthrough into the tail bias
-----------------------------------------

The first ``dac`` sweeps gave steps from -6.7 to 14 MHz at tt, and shorter windows made the scatter
worse. Two causes were found. The pulse generator's ramp swings rail to rail on every reference edge,
injection on or off, and kicked the starving device's gate, which was ``vtail`` itself, through Cgd.
``vtail`` rippled by 17 mV at 300 MHz and the free-running ring ran 7 MHz low and wandered by 2 MHz
from one window to the next. The starving gate now takes ``vtail`` through a 30 kohm channel with a
340 fF local capacitor, the ripple is 1.0 mV and the ring's frequency with the reference toggling equals
that with the reference held. The second cause was the measurement: the frequency was read at the LO
outputs, whose 40 ps edges fall between time points, and it is now read at a ring node. The largest step
at tt went from 14 to 4.35 MHz, and every step is positive.

Numerical phase noise at a 50 ps time step
------------------------------------------

With a 50 ps print step, ngspice also limited its time step to 50 ps, and a locked ring's phase wandered
by 0.9 degrees from one reference period to the next. The fitted drift read 1.5 to 1.8 degrees against
the 2 degree lock test, and the two halves of one window gave I/Q errors of -0.17 and +0.28 degrees.
At 20 ps the same run reads a drift of 0.000 degrees and -0.82 and -0.78 degrees for the halves, for 1.6
times the time points and 14% more CPU time. A 100 ps probe on the LO lines made no difference, so the
noise was in the solution and not in the interpolation. Every testbench now runs at 20 ps.

Tap buffer delay mismatch
-------------------------

The first tap buffer, a current-mirror converter, had a delay sigma of 8 to 11 ps per path (tt, 900 MHz,
10 seeds), which alone would give an I/Q sigma near 4.7 degrees. Each side is now AC coupled into an
inverter held at its own trip point, which brings the path sigma to 1.7 to 2.2 ps and the skew between
two buffers to 2.6 to 3.4 ps (20 seeds), still above the 1.6 and 2.3 ps that the I/Q budget allows.
The ``lo_driver``'s first inverter was doubled for the same reason. The new buffer loads each ring node
with about 26 fF where the first had 5 fF.

Ring centre moved by the tap load
---------------------------------

With the new tap buffers, f(64) at tt fell from 906 to 820 MHz. The tail mirror ratio went from 3.72 to
4.38, which puts f(64) at 894.9 MHz at tt.

Tuning range short at the slow corners
--------------------------------------

At 1.62 V, f(127) is 933 MHz at ss_hot and 946 MHz at ss_cold, against the 960 MHz of ``tune_high``.
The frequency follows the tail current with an exponent of about 0.5, so a smaller fixed share, which
lifts f(127), raises the step at code 0 past 6 MHz at ff_cold. At code 64 the ring spans 0.87 to 1.17
times its typical frequency over the corners, wider than the plus or minus 15% the tuning plan allows,
and the plan's remedy is a regulated load swing.

Lock-range search centred on 900 MHz
------------------------------------

At ss_hot the trim ended at code 127 with the ring near 880 MHz, so a search centred on 900 MHz found lock
30 MHz below the centre and stopped. Each trial now starts locked at the trimmed ring's own frequency
and moves the reference from there.

Time step too small in the DAC sweep
------------------------------------

The ``dac`` sweep at ss_hot stopped at 295 ns with ngspice's "time step too small", at a squaring
inverter of the pulse generator. A 1e12 ohm shunt on every node and a larger gmin stopped at the same
instant. Gear's method runs through and reads 552.9 MHz at code 0 where the trapezoidal ``tune`` run reads
553.5 MHz, so the ``dac`` testbench integrates with Gear.
With the native injection pair the trapezoidal sweep still stops at ss_hot, at 295 ns, now at the DAC's
bit-3 inverter (``x.xdac.on3``). Gear's method reads f(0) 0.1% and f(127) 0.3% below the trapezoidal
``tune`` run at tt (646.8 against 647.5 MHz, 1101.2 against 1104.9 MHz) and costs about a third more CPU
time, so the ``dac`` figures carried that bias.
The ``dac`` deck drove the code pins straight from pulse sources, where every other whole-circuit
testbench drives them through 1 kohm and 50 fF as the logic would. With that RC on each pin the
trapezoidal sweep runs through at all four corners, so Gear's method is dropped. It reads f(64) at tt as
894.27 MHz, 0.1 MHz from the target count's 894.375 MHz, and the largest step as 5.48 MHz at ff_cold.

Code 64 off centre at tt
------------------------

After the tap buffer changed, the tail mirror ratio was set to 4.38 from a short run that read f(64) at
894.9 MHz. The whole ``dac`` sweep then read 894.6 MHz with the trapezoidal rule and 892.7 MHz with
Gear's method, 5.4 and 7.3 MHz below 900 MHz, against 5 MHz. ``make typ CODE=64`` still locks. A ratio of
about 4.44 (a reference diode of 18.0 um) should centre it, and it is to be set from the ``dac`` sweep.

Regulated-swing ring in partial swing
-------------------------------------

The first regulated-swing ring was built and measured at block level (ring, tap buffers, bias, DAC
and replica, no LO drivers) before any of it entered the IP. Each stage had an 8 um low-threshold
pair, 4/0.35 um low-threshold triode loads on ``vbp``, a 2/0.35 um cross-coupled pair and a 28/1 um
tail. A quarter-scale half cell and a five-transistor amplifier held the replica's low level at
``vdd`` less 10 uA through 55 kohm of ``res_high_po``. Its free-running frequency at code 64, with the
fixed share at 72 units, read:

======== ======== ======== ======== ========
vdd      tt       ss_hot   ss_cold  ff_cold
======== ======== ======== ======== ========
1.62 V   1066     906      1179     1341
1.98 V   1127     958      1259     1415
======== ======== ======== ======== ========

These are MHz, from schematic runs. Against the mean of the two tt runs, k spans 0.83 to 1.29, and
the window table of the tuning budget has no fixed share for that spread. The replica held its own
level within 3 mV of the reference at every corner, but the ring's outputs swung only 0.26 to 0.38 V
against the 0.44 to 0.60 V that the replica set, so the stage delay was not C Vsw / I. Each output
turned back before it reached the replica's level, and the frequency followed the swing that the ring
chose for itself, which is smaller when cold. ss_cold ran 1.30 times faster than ss_hot. The law was
sublinear too, 629, 1066 and 1429 MHz at codes 0, 64 and 127 at tt for tail currents of 54, 100 and
146 uA. A cross-coupled pair from 2 to 8 um, a pair from 4 to 16 um and loads from 2 to 4 um each left
the cold-to-hot ratio between 1.28 and 1.31, so none of them is the lever. The ring stays with its
diode loads until a stage that settles to the replica's level within its half period is found.

Three side results from the same runs are kept for that work:

- The tap buffer's self-biased inverters loaded the ring with a Miller capacitance that fell with
  ``vdd``, and the regulated ring ran 28% faster at 1.98 V than at 1.62 V. A half-size differential
  preamplifier ahead of the AC coupling brought that to 5%, most of it the tail and DAC currents'
  rise with their drain voltage.
- ``pfet_01v8`` at W = 2 um, L = 0.5 um read a threshold of 1.05 V at ff_cold in the amplifier's
  mirror, which railed ``vbp``. Low-threshold devices at L = 1 um work at every corner.
- The swing reference moved by 0.08% per kelvin, more than the resistor's own coefficient, so the
  current that feeds it needs a cascode or a longer device as well.
- A pulse generator built on four copies of the delay cell, with two crossing detectors, gave a width
  of 1.3 to 1.6 stage delays at every corner. Its first detector, an NMOS pair with a standard-threshold
  PMOS mirror, had no headroom with its inputs near vdd and skipped pulses at ss_cold, 1.62 V, while the
  bench still read a plausible width from an earlier pulse. Low-threshold mirrors and a bench that counts
  the pulses fixed it. That generator draws 0.44 to 1.01 mA.
- Native switches of 40 um on stage 1 and its three dummies slowed the ring from 1451 to 1009 MHz at tt,
  1.62 V, code 64, against 10 um switches, so the switch width and the ring's fixed share are set
  together.

Code 64 and the loop's target with the native switch
----------------------------------------------------

With the native pair, ``typ`` at code 64 no longer locked: the ring ran free at 912 MHz, 12 MHz above
three times the reference, and the locking range sits mostly above the free-running ring. Single
lock-range trials at ss_hot, each held 600 ns from the locked centre, locked from -10.55 to +40.5 MHz
about the trimmed ring and failed at -10.7 and +41.0 MHz. The loop's target count is now 477 (894.4 MHz),
which keeps the resting band of plus and minus 8 MHz at least 8 MHz inside the lower edge, and the tail
reference diode went from 18.3 to 19.0 um, which puts f(64) at tt at 894.2 MHz. Aiming at the centre of
that range would detune the ring by 15 MHz and add to the I/Q error with no gain in lock margin that a
row asks for.

Free-running reads that never settled
-------------------------------------

The first settling rule read 10 ns windows until two readings agreed within 0.05 MHz. In a mismatch
sample at tt one code read 947.1 and 947.2 MHz in turn for twelve windows and the sample failed. The
ring beats with the running reference, whose harmonics sit tens of MHz away, and single 10 ns windows
swing by about 0.12 MHz with that beat. The rule now compares the means of two windows, a code one LSB
from the last is read over two windows with no loop, and a SAR trial, which only decides a count, settles
to 0.3 MHz.

Lock-range search ceiling
-------------------------

The search stopped at 30 MHz from the centre, and the native pair locks 40 MHz above it at ss_hot, so the
first search would have ended in an error. The ceiling is 60 MHz, and each edge is bracketed 0.3 MHz
either side of an estimate from the last whole run.

Ring-node wiring of the drawn core
----------------------------------

The first floor plan of ``ring_core`` routed every ring node on a full-width metal-2 track between
shields and extracted 38 fF of wiring on each node. Short metal-3 tracks of equal length, no shields and
no two halves of one node side by side brought it to 25 to 26 fF. About 15 fF of that is the contacts
and gates of the devices themselves, which the schematic does not carry as wire load, so the schematic's
3 fF a node is far from the drawn core. The ring alone ran at 1104 MHz on the schematic and 941 MHz
extracted at tt.

Resting band checked about the ring instead of the target
---------------------------------------------------------

The first whole run with the target at 477 locked at every corner and supply, but ``locked_band`` read 0
at ff_cold, 1.98 V, where the trial 8 MHz below the resting ring drifted by 281 degrees. That trial
moved the reference 8 MHz each way about the resting ring, as fits a target of 480. With the target 5.6
MHz below three times the reference, the loop's resting band puts the reference from 2.4 MHz below to
13.6 MHz above the ring, so ``corners`` now moves it there, which is 5.6 MHz harder on the upper side
and as much easier on the lower one.

Copies drawn with ``m`` alone
-----------------------------

The bias block drew its unit reference (100 units), fixed share (72 units) and mirror (5 copies) with
ngspice's ``m`` alone. The kit divides each device's mismatch by the square root of its ``mult``
parameter, not ``m``, so each of these drew the mismatch of a single unit, ten times too wide for the
reference. Every such device now carries ``mult`` equal to ``m``. The DAC's bits are drawn the same way,
one device of ``mult`` = ``m`` = 2**bit each, which over 100 seeds at tt gives the same current spread as
64 separate units (0.123 and 0.129 uA sigma on 62.6 uA, ``make dacunits``) with 7 unit devices in place of 127,
and ``typ`` at tt runs in 59 s instead of 97 s with the same figures.

Settling rule defeated by the beat with the reference
-----------------------------------------------------

A free-running ring near 900 MHz beats with the running reference, and its 10 ns readings move by about
0.1 MHz at the beat. With the bias copies' mismatch scaled by ``mult``, one mismatch sample at tt read a
beat of about 40 ns after a large code move, and the means of consecutive window pairs never came within
0.05 MHz of each other in 16 windows, so the sample failed. Re-reading the settling after a jump from
64 to 62 in 5 ns windows (schematic, tt) showed the reading still creeping by 0.1 MHz 40 ns after the
move, from the unit reference's slow tail, and the beat on top of it. A settled reading now needs a line
through the last six windows that moves less than 0.05 MHz in two windows, and is the mean of those
six, which spans most of a beat of up to 60 ns. Up to 24 windows are read.

Regulated-swing ring with symmetric loads
-----------------------------------------

The second regulated-swing ring was first built as a plain symmetric-load stage: an 8 um low-threshold
pair, 5/0.35 um triode loads on ``vbp`` beside 2/0.35 um diode loads, no cross-coupled pair and a
12/0.5 um tail, with the tap buffers straight on the ring nodes. The replica's swing was 0.3 ``vdd``
from a ``res_high_po`` divider, and the fixed share 130 units. Its free-running frequency at code 64 read:

======== ======== ======== ======== ========
vdd      tt       ss_hot   ss_cold  ff_cold
======== ======== ======== ======== ========
1.62 V   960.7    935.8    914.6    966.5
1.98 V   1035     960.7    1089     1118
======== ======== ======== ======== ========

These are MHz, from schematic runs of the ring testbench (now ``bench/blocks/ring_swing.sp``). Against the mean of the two
tt runs, k spans 0.917 to 1.120. The replica held its level within 14 mV, but the ring swung 0.23 to
0.38 V against the replica's 0.49 to 0.60 V (a ratio of 0.39 to 0.78), and its high level sat up to 205
mV below ``vdd``. The law was sublinear, f going with the tail current to the power 0.7, and f(0) was
886 MHz at ff_cold, 1.98 V, so the window was closed.

What we found:

- A PMOS cross-coupled pair from 0.42 to 12 um changed nothing, because its gates never see more
  than the swing, which is little above the threshold of ``pfet_01v8_lvt``. An NMOS latch on its own
  tail, at half the pair's current, conducts at any swing, but the ring still swung only 0.37 V against
  the replica's 0.50 to 0.60 V at tt.
- Held at the ring's input levels, the latched stage reached the replica's level within 25 mV. In the
  ring its low level stopped about 200 mV short, with the loads supplying 40 uA less than the pair
  and the latch sank. The balance came from the tap buffer, whose self-biased inverters are a large
  nonlinear Miller load. With the tap buffers removed the ring swung 0.86 of the replica, so a half-size
  copy of the stage without the latch, ``tap_preamp``, now sits between each ring node and its tap buffer.
- Diode loads as wide as the triode loads carried most of the code-0 tail current at ff_cold, 1.98 V.
  The amplifier then lifted ``vbp`` until the triode devices were off, and f(0) equalled f(64).
- With the latch, 5 and 7 um triode loads left ``vbp`` at the amplifier's floor (0.42 and 0.54 V at
  ss_hot, 1.62 V, code 127), and the replica stood 107 and 28 mV off its reference. The loads are now 9 um.
- The replica loop had 8 degrees of phase margin at ss_cold with 0.2 pF on ``vbp``. It now has 2.9 pF,
  and a 2/2 um amplifier pair on a threefold tail for a faster slew of ``vbp`` at start-up.
- A swing from 20 uA through a resistor would carry the resistor's spread of 277 to 370 ohm/sq and its
  temperature coefficient into k. 0.3 ``vdd`` has neither, and costs about 10% of f from 1.62 to 1.98 V.

With these changes the ring swings 0.79 to 1.03 of the replica, k spans 0.936 to 1.090, and f follows
the tail current to within 5% of a straight line through zero. The figures are in the design note on the
regulated-swing ring. The ring is not yet in ``qlo_top``.

Lock judged while the bias still settled
----------------------------------------

With the model's calibration in ``corners``, the whole run of commit 9790bde read ss_cold, 1.62 V as
unlocked at code 106. The ring took the reference within one period of enabling the injection, and both
ends of the resting band locked later in the same run, but the locked phase then drifted from 23 to 15
degrees over 150 ns as the bias settled after the pulses began, and the 30 periods judged before the
reference step, from 50 ns after enabling, moved by 4.8 degrees against 2. The lock runs now acquire for
200 ns, where the drift over the judged window was 1.3 degrees in the same case. The product relocks in
the 2.6 us left of each idle gap, so the wait stands for time the loop has.

Code changes read before the replica loop settled
-------------------------------------------------

With the regulated ring in ``qlo_top``, the ``dac`` sweep at tt, holding each code 12 ns and reading it
from 4 ns on, gave a largest step of 6.39 MHz at 64-65 and 0.91 MHz at 63-64, against a mean step of
3.95 MHz. A run stepping once from 63 to 64 and saving ``vbp`` showed why. The glitch of the major
transition pulled the ring 7 MHz low, and ``vbp`` took about 30 ns to return, because the replica
loop's unity-gain frequency was 14 to 19 MHz at tt with 2.9 pF on ``vbp``. The loop was not faster
because the 2/2 um amplifier pair loaded the replica's output with a pole near 200 MHz, so a smaller
capacitor alone left 49 degrees of phase margin at ss_cold. The pair is now 2/1 um and the capacitor
about 1.9 pF, which gives 64 degrees or more at every corner, supply and code in the ``stability``
testbench, and the same step settles within about 15 ns at tt. The ``dac`` sweep now holds each code
30 ns and reads its last 12 ns.

Prescaler still at ss_cold on the extracted ring
------------------------------------------------

With the drawn core in the ``qlo`` benches, ``startup`` at ss_cold, 1.62 V read no prescaler edges at
codes 0 and 127. The extracted ring swings 0.29 V there against the replica's 0.49 V, because the 11 fF
of wiring on each node, and the 2.5 fF between the two sides of a stage, leave each transition short
of the replica's level. The preamplifier passed about 0.35 V on, and the tap buffer's self-biased
first inverter of 16/0.3 and 4/0.3 um, biased near 0.63 V with little overdrive, had a gain of about one
at 750 MHz. A first inverter on low-threshold devices (8/0.35 and 2/0.3 um) made the prescaler divide
at every corner, but its trip point sat apart from the second inverter's and the LO duty cycle fell to
43.6% (``tap_chain``, ff_cold, 1.62 V, 1.35 GHz). The buffer now takes the fix of the note on the tap buffer
behind the preamplifier, a first inverter that copies the second, which divides by 8 at ss_cold in ``startup`` on the drawn
core as well and takes 6.9 mW for the whole IP at tt against 7.3 mW with the low-threshold pair.

Pulse generator on a copy of the delay cell
-------------------------------------------

The generator was rebuilt so that its width comes from a ``delay_cell`` on ``vtail`` and ``vbp``, and
four things went wrong on the way. All figures are from schematic runs of ``bench/blocks/pulse_width.sp``.

- The first copy was loaded only by one converter input and delayed 85 ps at tt, 1.8 V, code 64, about
  0.6 of the ring's stage delay. The pulse was 28 ps wide within 0.1 V of vdd. Each ring-level node of
  the generator now carries a 13/0.15 um low-threshold MOS gate. MIM capacitors did the same job but
  followed the capacitance corner. In 40 ns runs at codes 0 and 127 the width spread from 0.97 to 1.21
  stage delays with MIM loads and from 0.89 to 1.07 with MOS gates.
- The first converters were self-biased standard-threshold inverters (2/0.15 and 1/0.15 um). At ss_cold,
  1.62 V they sat near both thresholds at their switching point and their output took about 600 ps to
  fall. At code 127 the two slow edges reached the NAND about 100 ps apart, and the pulse peaked at
  0.45 V. Low-threshold devices (3/0.35 and 1/0.15 um) give a pulse at every corner, supply and code.
- The inverters after the converters were skewed to trip low, so that a stopped reference leaves the
  switch off. The early one then drove the NAND's 12 um of gate and the late one a 6 um inverter, and
  the width at ss_hot, 1.62 V, code 127 read 104 ps. The late path's inverter is now 6/6 um, the same
  load as the NAND input, and the same point reads 119 ps.
- The AC-coupled converters settle their bias with a time constant of about 30 ns. Read at 34 ns, the
  width at ss_cold, 1.62 V, code 0 was 233 ps, against 262 ps at 97 ns. The testbench now runs for
  100 ns and reads the last pulse.

Tap buffer behind the preamplifier
----------------------------------

The tap testbenches were moved to drive a ``tap_preamp`` on the real ``vbp`` and ``vtail`` from a source
at the regulated ring's level, as in ``qlo_top``. With the tap buffer as it was (a 16/0.3 um PMOS and
4/0.3 um NMOS first inverter ahead of a 5/0.15 and 2/0.15 um second one), the mixer lines never
switched at ss_cold, 1.62 V, 0.9 and 1.35 GHz, or at ff_cold, 1.62 V, 1.35 GHz. The preamplifier
swings about 0.3 V at the buffer input, where the old testbenches drove the buffer with 0.77 V. In DC
sweeps the first inverter's trip point, which its feedback holds, sat 80 to 110 mV below the second
inverter's at every corner and supply, and at ss_cold, 1.62 V, 0.9 GHz the first inverter's output
(0.45 to 0.84 V) only pulled the second one down to 1.12 V. Where the chain did switch, it took up to
887 ps (ss_cold, 1.62 V, 0.55 GHz) and the duty cycle reached 62%. At tt, 1.8 V, 0.9 GHz over 20
mismatch seeds the rising edges had a delay sigma of 2.8 to 3.8 ps a path and 2.9 to 4.2 ps between
two chains.

The first inverter is now 10/0.15 um PMOS and 4/0.15 um NMOS, a double-width copy of the second with
the same length and ratio, so both trip at the level that the feedback holds. Every case of
``tap_chain`` and ``prescaler`` passes at the locked and crossed corners, the delay is 159 to 466 ps,
the duty cycle 49.7 to 53.5%, and the fundamental of the differential LO lines differs between two
chains by a sigma of 1.17 ps. The cost is current, up to 545 uA a buffer at the locked corners and 829
uA at ff_hot, 1.98 V, against 69 to 259 uA before.

The testbenches also read their window from 50 ns on. At the fifth input period, where they read
before, the buffer's AC coupling was still settling from the operating point behind the preamplifier,
and the delays read up to 48 ps long.

Replica loop margin at the low capacitor corner
-----------------------------------------------

The replica loop, opened at the replica's load gate with the ring's and the preamplifiers' load gates
on ``vbp``, reads 63.8 degrees of phase margin at ss_cold, 1.62 V, code 0, the least of the locked
corners. At the crossed corner ss_cold with low resistors and capacitors it reads 59.5 degrees against
the 60 that the stability row asks, because the MIM capacitor on ``vbp`` is smaller there and the
unity-gain frequency rises from 72 to 87 MHz. The amplifier is unchanged so far. In a trial copy of the
amplifier run through ``replica_loop`` at that corner, the capacitor at 32 x 32 um (about 2.2 pF) gave
62.2 degrees and at 34 x 34 um (about 2.4 pF) 64.6 degrees. The capacitor is now 32 x 32 um, the
smaller of the two, because a larger one slows ``vbp`` after every code change and at start-up. The row
``replica_stability_crossed`` runs this testbench at every crossed corner, both supplies and codes 0 and
127 in CI.

Tuning range read while vbp slewed
----------------------------------

The first run of ``make crossed`` on the regulated ring read f(127) of 692 to 1033 MHz from
``tune_range``, where ``ring_swing`` read 1020 MHz or more at the same corners. The testbench read code
127 from 4 to 40 ns after the code change, and the replica loop slews ``vbp`` for about 30 ns after a
change from code 0 to 127 (1.43 to 1.22 V at ff_hot, 1.98 V, high passives). Code 127 is now read from
50 to 90 ns after the change. In a longer run at that corner, 10 ns readings from there on stayed within
0.7 MHz of the settled 1046 MHz, and the crossed corners now read f(127) of 1019 to 1226 MHz.

Code 64 off centre again
------------------------

The ``dac`` sweep at tt that set the tail reference diode to 16.43 um read f(64) at 895.74 MHz, within
half a step of the target count's 896.25 MHz. After it the tap buffer took its final first inverter, a
double-width copy of the second, and the whole run of commit 2a0d9c0 read f(64) at 893.89 MHz, 2.36
MHz low, more than the half step that the design review asks (V3). No run separated the buffer from the
other changes between the two sweeps. Since f follows the tail current almost in proportion,
and the diode sets the current of every unit, the diode was narrowed by 0.24%, about the 0.26% that f was
low, to 16.39 um. The ``dac`` sweep at tt on the drawn core (``signoff sim signoff/qlo.toml dac --corner tt``
on commit 9542eab with that diode) reads f(64) at 895.56 MHz, 0.69 MHz below the target, against a half
step of 1.5 to 1.7 MHz there, and its largest step is still 3.62 MHz.

Model codes fitted on a ring without its wiring
-----------------------------------------------

``make model`` builds its session decks outside signoff, from the kit and every file of ``spice/``. Since
the drawn core took the ring-node wiring out of the schematic of ``qlo_top``, those decks simulated the
schematic ring with no wire on its nodes, and the first run on the regulated ring read f(0) of 707 to
828 MHz and f(127) of 1233 to 1507 MHz and calibrated codes of 11 to 39, where the signoff benches, on
the drawn core, read f(0) of at most 745 MHz and codes of 39 to 91. The decks now take the drawn core's
merged extraction in place of ``spice/ring_core.spice``, as the signoff benches do, and ``make model``
stops with an error when that file is missing. The block testbench ``tune_range`` of ``make crossed``,
which also runs the whole of ``qlo_top`` on the schematic, read f(0) of 708 to 828 MHz and f(127) of
1231 to 1505 MHz at the crossed corners for the same reason. It now puts the extracted 11 fF on each
ring node, as the ring testbenches do, and reads f(0) of at most 651 MHz and f(127) of at least 992.7 MHz.

Lock judged over too few periods at a low reference
---------------------------------------------------

The whole run of commit cba0fac stopped in the ``model`` bench with a measurement error: a lock-range
trial at tt held the reference at 290.07 MHz, 26 MHz below the ring at the LO, and the 110 ns judged at
the end of the hold held 29 reference periods where the lock check needs 30 and two more edges. At 300
MHz the same 110 ns hold 33. The judged time at the end of a hold is now the longer of 110 ns and 33
periods of the reference in force (``runs.judge_ns``), so only the start of the window moves and the
periods judged are the last ones as before. The ``model`` bench at tt then ran through (``signoff sim
signoff/qlo.toml model --corner tt`` on commit cba0fac with the change): model range 48.77 MHz against
the transistors' 54.77 MHz, 10.96%. A pytest case holds a locked ring at references from 60 MHz below
to 27 MHz above 900 MHz at the LO.

No wire between the drawn core and its taps
-------------------------------------------

When the benches moved to the extracted core, the 3 fF a ring node that ``qlo_top`` carried for the wiring
left it, although the extraction holds only the wire inside the core. The links from the core's ports to
the tap preamplifiers, and every other net of ``qlo_top``, carried no wire, and no bench could show what
that hid. Each fF on every ring node lowers f(127) at ss_hot, 1.98 V by about 18 MHz, and that row had
35 MHz to spare. ``qlo_top`` now carries the floor-plan estimates of the layout note, 2 fF on each ring
node and 1 fF on the nets between neighbouring blocks. With them, f(64) at tt fell to 862.5 MHz in a short
free-running run, so the tail reference diode went from 16.39 to 15.63 um, which re-centres code 64 and
scales every unit and the fixed share alike (design review V2). The ``dac`` sweep at tt then reads f(64)
at 896.44 MHz, and ``tune`` reads f(127) of 996.1 MHz at ss_hot, 1.98 V, the lowest of the eight corners
and supplies, and f(0) of 747.3 MHz at ss_cold, 1.62 V, the highest (``signoff sim`` on the change).

I/Q error over mismatch at ss_cold
----------------------------------

The specification's I/Q row over mismatch names no corner, but ``mismatch`` ran at tt alone. Run at the
other three corners with 30 samples each (``signoff sim`` of ``mismatch`` on commit a9ccc98), the error
read -8.68 to +8.27 deg at ss_cold (mean -0.21, sigma 2.82), -2.06 to +2.91 deg at ss_hot and -2.37 to
+3.89 deg at ff_cold. At ss, -40 C and 1.62 V the tap buffer's standard-threshold inverters were held
close to threshold, with about 48 uA a side, and the buffer took 280 ps. A 10 mV gate offset on either
device of the first inverter moved the chain's fundamental by 3.2 to 3.6 ps there, against 0.4 to 0.6 ps
at tt, and two chains in ``tap_mismatch`` at ss_cold, 1.62 V differed by 7.4 ps sigma. The project row
``iq_error_mismatch_corners`` now runs the locked figure at ss_hot, ss_cold and ff_cold.

Three attempts were read on the same seeds at ss_cold:

1. Low-threshold devices in both buffer inverters, the first at 6/0.35 um (PMOS) and 2.4/0.15 um
   (NMOS). The buffer takes 160 ps at ss_cold, the two sensitivities fall to 0.7 and 1.0 ps, and the
   first 12 samples read a mean of 0.52 deg and a sigma of 1.26 deg.
2. The first NMOS at 4.8/0.3 um, four times the area. Driven straight from sources, the buffer's own
   share fell from 1.0 to 0.67 deg sigma, but the first 8 samples read no better (mean 1.02, sigma 1.42,
   against 0.91 and 1.31). At ff_cold its first 5 samples read a mean of 1.39 deg, and in one of them
   the preamplifier outputs were 2.2 deg further out of quadrature than the ring taps.
3. The preamplifier's triode loads at 9/0.7 um, the same W/L at four times the area. At ff_cold the first
   5 samples fell to a mean of 0.14 and a sigma of 0.54 deg, against 1.19 and 1.41 before any change.

The design keeps the buffer of attempt 1 and the loads of attempt 3, and the whole circuit draws 7.40 mW
at tt, against 7.06 mW before. The longer loads raised the settled f(64) at tt by 1.7 MHz, so the tail
reference diode went from 15.63 to 15.665 um (design review V2). With the 15.63 um diode, 30 samples at
ss_cold read -2.86 to +4.29 deg (mean 0.71, sigma 1.19), and in that run, with the ring taps saved, the
phase at the ring's own taps had a sigma of 1.0 deg, so most of what is left comes from the ring stages.
The whole run of commit 46ed904 reads -2.82 to +4.35 deg at ss_cold (mean 0.76, sigma 1.20), 0.35 deg
outside the limit, while ff_cold reads -2.93 to +3.95 deg, met with 0.05 deg to spare, and ss_hot -1.71
to +2.84 deg, and the row stays in the pending list.

Replica amplifier out of headroom at 1.62 V
-------------------------------------------

``make headroom`` read only the ring's tails, so nothing showed that the replica amplifier runs out of
room. Once it read the amplifier as well (block runs of commit 12ff1fb), its tail, whose gate is on
``vtail``, was in triode at 1.62 V and code 127 by 14 mV at tt and 81 mV at ss_hot, and by 39 mV at the
crossed ff_hot corners. Its pair on the replica node was 8 mV into triode at ss_cold. The loop still
holds the replica within 13 mV of its divider, but its DC gain at ss_hot falls to 20.5 dB, against 36 dB
at code 0.

The cause is the stack under ``vbp``. At ss_hot, 1.62 V, code 127 the pair's drain on ``vbp`` sits at
0.575 V. The tail's Vdsat follows ``vtail`` to 0.25 V there and the 2/1 um pair's is 0.39 V, so with
100 mV each they need 0.84 V. A pair four times as wide would still need about 0.2 V, and the tail's Vdsat
does not depend on its width. No repair was tried. A tail on a bias of its own with a Vdsat near 0.12 V,
with a wider pair, might fit, and the loop's stability and settling would then have to be read again.
The pending list carries it as ``replica_amp_headroom``.
