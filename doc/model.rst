Behavioural model
=================

Design
------

The model in ``appiqo/model.py`` describes the locked ring with three pieces,
each fitted from a short whole-circuit schematic run at the corner being
judged. It then answers the questions that are too long for transistors: the
locking range against injection strength and detuning, the I/Q error against
detuning, the calibration loop through a temperature ramp, and the in-lock
phase noise. It follows the sub-harmonic injection-locked synthesizer with
frequency calibration (Deng et al., "A Sub-Harmonic Injection-Locked
Quadrature Frequency Synthesizer With Frequency Calibration Scheme for
Millimeter-Wave TDD Transceivers", IEEE JSSC, 2013, sections II and III), with
a phase-response map in place of its analysis of the LC tank.

Tuning law
~~~~~~~~~~

The free-running frequency is a power of the tail current, which is a fixed
share plus the DAC code in units::

    f(code) = f64 ((code + share) / (64 + share))^p

``f64``, ``share`` and ``p`` are fitted from one reading at each of codes 64,
96, 127, 32 and 0, read in that order from one session with injection off. The
fit is least squares on the relative error, and it is refused when any reading
is missed by more than 0.4%. For the temperature ramp a law is fitted at each of
-40, 27 and 85 C, and ``f(code, T)`` is the quadratic in T through the three
laws at that code. A single law whose share and exponent hold at every
temperature was tried first and missed a reading by 2.45%, so share and
exponent move with temperature. With one temperature the law holds at that
temperature only, and the model refuses any other.

We read the frequencies on the whole circuit (``appiqo.session`` with the
fixture of ``bench/session_fixture.spice``), not on a smaller deck. No smaller
deck was run for the model. The drawn ring alone on a bench tail mirror
(``bench/ring_alone.sp``) has no preamplifiers, tap buffers or pulse generator,
and at tt on 224 uA it reads 884.6 MHz (layout note) where the whole circuit
reads 896.4 MHz at code 64 with its own bias (``dac``, whole run of commit
46ed904), so a smaller deck would move the very figure that calibration needs.

Phase response
~~~~~~~~~~~~~~

The phase step that one pulse gives the ring is measured against the ring's
phase at the reference edge, in the same session and at the model's calibrated
code. The real pulse generator makes each pulse: ``inj_en`` is raised a quarter
of a reference period before the chosen edge and dropped a quarter period
after it, while the reference level keeps the generator's NAND off. The pulses
are three reference periods apart plus a random fraction of a ring cycle (fixed
seed), because evenly spaced pulses are drawn by the strong response into a
few phases. For each pulse the rising crossings of the stage-2 tap before the
pulse and from 3 ns after it are fitted with one period and one shift, and the
shift is the step (positive when the ring advances). A Fourier series of four
harmonics is fitted to 28 pulses, and a gap of more than 75 degrees in the
pulses' phases is refused.

The measured curve is dominated by its second harmonic. Shorting the stage-1
outputs treats both half cycles alike, so the response repeats every half ring
cycle. On the schematic ring of commit 80e1432, before the drawn core, its
mean was an advance of 0.44 rad (25 degrees) per pulse at tt, code 64, and it
spanned -11 to +66 degrees. The ``model`` bench fits it again in every run but
does not print the curve, and it was not read again on the drawn core.

Locking
~~~~~~~

Once per reference period the ring runs free for three LO cycles and takes one
pulse. Its phase at the reference edge follows the map::

    theta[n+1] = theta[n] + 2 pi 3 (f_free / f_LO - 1) + s PRC(theta[n])

where ``s`` is the injection strength, a scale on the phase response that
stands for the switch width (1 for the drawn switch). A fixed point needs
``s PRC(theta) = 6 pi (f_LO - f_free) / f_LO`` and is stable while
``-2 < s PRC'(theta) < 0``. The locking range is the interval of detuning
``f_LO - f_free`` reached by stable fixed points that holds zero detuning, so
both edges, the asymmetry and the centre come out of the same curve. A
sinusoidal response of amplitude K gives Adler's range of
``K f_LO / (6 pi)`` each way, which the tests check. Scaling the response is a
first-order view of a different switch: a halved switch does not halve the
measured step (see the fault below).

The loop's target sits ``480 - 478`` counts (3.75 MHz) below the LO. Between
gaps the ring rests within 8 MHz of the target, so the resting band margin is
the smaller of ``edge_high - (3.75 + 8) MHz`` and ``(3.75 - 8) MHz -
edge_low``. The model also gives the target count that would centre the range.

I/Q error
~~~~~~~~~

The pulse corrects only stage 1, so stages 3 and 4, which lie between the I and
Q taps, keep the free-running delay. Q therefore lags I by
``90 f_LO / f_free`` degrees, and the estimate of the I/Q error is
``90 (f_LO / f_free - 1)``, about 0.1 degree per MHz of detuning, positive when
the ring runs below the LO. At the loop's target of 896.25 MHz this is 0.38
degree. The estimate leaves out the distortion that the pulse leaves on stage
1, which the tap buffers filter, and all mismatch.

Calibration
~~~~~~~~~~~

The loop is ``appiqo.calibration.track``, bit for bit, fed with counts of the
model's ``f(code, T)`` through ``appiqo.measure.lo_count``. Each count takes a
random counting phase from a fixed seed. ``calibrated_code()`` reads the tuning
codes at the corner of the ``SIGNOFF_*`` environment, fits the law, runs the
seven SAR steps and six tracking gaps on the model and returns the code the
loop rests at::

    from appiqo.model import calibrated_code
    code = calibrated_code(folder / "model")    # a session of its own in that folder
    code = calibrated_code(session=session)     # or on a running session, injection off

The temperature ramp runs the SAR at -40 C and then 126 tracking gaps, one a
kelvin, to 85 C, on ``f(code, T)`` fitted at tt from runs at -40, 27 and 85 C
at each supply.

Phase noise
~~~~~~~~~~~

Inside the locking range the LO follows the third harmonic of the reference,
so its phase noise is estimated as the reference's plus 20 log10(3) =
9.54 dB. The reference profile is typed in from the onsemi NBVSPA013 VCXO
datasheet (Table 7, phase noise performance, typical, 212 MHz), used unscaled
because no tabulated profile of a 300 MHz part was found. The ring's own noise,
which the injection suppresses only inside the loop bandwidth of the
injection, is not included.

============  ======================  =====================
Offset        Reference (dBc/Hz)      LO estimate (dBc/Hz)
============  ======================  =====================
100 Hz        -82                     -72.5
1 kHz         -110                    -100.5
10 kHz        -122                    -112.5
100 kHz       -123                    -113.5
1 MHz         -132                    -122.5
============  ======================  =====================

Benches
-------

Two command benches in ``signoff/qlo.toml`` run the model:

* ``model`` (tt) fits the model, predicts both edges at the model's calibrated
  code, and then searches the transistor edges with
  ``appiqo.runs.lockrange_trial`` and ``search_edges``. The model's edges are
  the first estimate, with a bracket of 1 MHz each way and a resolution of
  2 MHz, and each transistor edge is the middle of its last bracket. It prints
  ``lr_error_pct``, the model's range against the transistors' in percent.
* ``model_fit`` prints the model's own figures without the transistor search,
  for the project rows at ss_hot and for the planted fault.

Results
-------

Figures of the whole run of commit 46ed904: ``model`` at tt (block runs on the schematic around the
extracted core, model, and the transistors of the same netlist) and ``model_fit`` at ss_hot (model):

==================================  ==================  ==================
Figure                              tt                  ss_hot
==================================  ==================  ==================
Calibrated code (model)             64                  79
f(code), simulated                  897.05 MHz          896.57 MHz
Model edges                         -17.54, +27.98 MHz  -17.31, +25.75 MHz
Model range                         45.52 MHz           43.06 MHz
Transistor edges                    -21.54, +31.98 MHz  not run here
Transistor range                    53.52 MHz           not run here
``lr_error_pct``                    14.95 (model low)   not run
Resting band margin (model)         not printed         13.06 MHz
Range less asymmetry (model)        not printed         34.62 MHz
Centred target count (model)        not printed         478
==================================  ==================  ==================

The transistor edges at tt are the middles of 2 MHz brackets from 8 trials of 600 ns. The
``lockrange`` bench of the same run found -18.3 and +26.5 MHz at ss_hot on the transistors, against
the model's -17.31 and +25.75 MHz. The ``model`` bench took 27.1 CPU minutes, 3.6 of them in the block
session. The error at tt, 14.95% against the 15% allowed, leaves almost no margin. The transistors'
high edge at tt moved from +29.76 to +31.98 MHz with the low-threshold tap buffer and the longer
preamplifier loads, about one step of the 2 MHz bracket.

The range against injection strength is the datasheet's plot, fitted again by
``tools/datasheet_lockrange.py`` from the netlists of the run of commit 84687ea (45.06 and 43.98 MHz at
strength 1, as that run's own benches gave). The plot was not drawn again for commit 46ed904. The I/Q
estimate at the range's edges was tabled for the diode-load ring and was not run again for this one.

Planted faults
--------------

``tests/faults/pulse_late_from_lead.patch`` wires the coupling capacitor of the
late path in ``pulse_gen`` to ``lp``, the output of the level copy, instead of
``dp``, the output of the width copy: a one-node slip in a hand-written netlist.
Both inputs of the pulse NAND then switch together and the pulse has almost no
width. ``model_fit`` at ss_hot on a copy with the patch (commit 9542eab with the
16.39 um tail reference diode) read a model locking range of 0.07 MHz, 0.04 MHz
less its asymmetry against the 16 MHz that ``model_range_symmetric`` asks, and a
band margin of -11.7 MHz, so the row catches it. The faults check of the whole
run of commit 46ed904 read 0.04 MHz, 0.04 MHz and -11.7 MHz, and caught it.

``tests/faults/inj_switch_halved.patch`` halves both native switches of
``inj_pair``. The switch lies inside the drawn core, so the fault's build draws
and extracts the core again. The slip moves the model and the transistors
together, so ``model_lock_range`` alone would not see it. On the diode-load ring
the row ``model_range_symmetric`` caught it (20.2 MHz of range beyond the
asymmetry fell to 7.9 MHz against the 16 MHz asked). On the regulated ring the
injection is stronger: ``model_fit`` at ss_hot reads 38.5 MHz with the drawn
switch and 26.2 MHz with the halved one, so the row still holds and the fault is
not caught. Both figures come from ``signoff sim signoff/qlo.toml model_fit`` at
ss_hot on commit 3721604, the second on a copy with the patch applied and the core
drawn and extracted again, and the faults check of the whole run of commit 2a0d9c0 read the same
26.2 MHz. With the wire outside the core and the tail reference diode at 15.63 um, the whole run of
commit 84687ea read 34.7 MHz, and its faults check 24.0 MHz with the halved switch. The whole run of commit
46ed904 reads 34.6 and 24.2 MHz. The fault stays in the configuration as a listed miss in
``signoff/pending``. A trial copy with the pulse driver's last PMOS at a quarter
of its width (7 um instead of 28 um), run the same way as the wiring slip, read
25.4 MHz less the asymmetry and a band margin of 4.1 MHz: a weaker drive also
leaves both model rows met.

Calibration on the model
------------------------

The per-corner codes and the ramp below are written by ``make model``, which
fits the model from block sessions of the whole IP around the drawn core's
extraction (one a corner and supply, and three temperatures a supply at tt for
the ramp) and then runs the loop on the model. The run on the netlists of commit
84687ea gives codes 58 and 72 at tt, 1.62 and 1.98 V, and 38 to 90 over the
corners. At every corner and supply the model rests the ring within 2.2 MHz of
the target frequency. Through the ramp from -40 to 85 C at tt the code climbs
from 38 to 74 at 1.62 V and from 49 to 89 at 1.98 V, about one code every 3 K,
and the ring stays within 3.6 MHz of the target, inside the 8 MHz resting band.
These figures are of the model, fitted from schematic runs around the extracted
core.

.. image:: model_ramp.png

.. include:: results/model_codes.rst
