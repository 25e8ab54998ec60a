Injection path
==============

Design
------

The ring is locked by shorting the two outputs of stage 1 on every rising edge of the 300 MHz reference,
for about one stage delay. Two blocks do this:

* ``inj_pair`` is the switch, two native 3.3 V NMOS in series across stage 1 with their gates on
  ``pulse``. The same subcircuit with its gates at vss is placed on stages 2 to 4 as a dummy, so every
  stage sees the same load.
* ``pulse_gen`` turns each rising reference edge into one active-high pulse on the switch gates while
  ``inj_en`` is asserted.

The width comes from a copy of the ring's ``delay_cell`` on the ring's own ``vtail`` and ``vbp``, so it
follows the stage delay over process, supply, temperature and code. A delay starved from ``vtail`` alone
would scale as vdd/Vsw once the swing is regulated, and an inverter chain spreads 2.5 to 1 over the
corners.

Block diagram::

    ref --inv-- refb --inv-- early
    early, refb --[delay_cell xlevel]-- lp, ln --[delay_cell xdelay]-- dp, dn

    lp --AC-coupled inverter--inv-- lead -------------+
    dp --AC-coupled inverter--inv--inv-- late_b ------ NAND3 -- gate --inv--inv--inv-- pulse
    inj_en --inv--inv-- en ---------------------------+

    a ---[N]--- mid ---[N]--- b      (native NMOS, gates on pulse)

The first copy, ``xlevel``, only brings the rail-to-rail edge down to the ring's swing, and its delay is
common to both paths. The second copy, ``xdelay``, is driven by a ring-level edge and loaded with MOS
gates, so its delay is a stage delay. Its input and output each go through the same converter, an
AC-coupled low-threshold inverter held at its own switching point, so the converter's delay drops out of
the width. The inverter after each converter trips low, so that with the reference stopped ``lead``
rests low and the switch stays off. The extra inverter on the late path makes up for most of the width
that the pulse's edges lose below vdd - 0.1 V, where the native switch stops conducting fully.

The copies switch on every reference edge, injection on or off. Each bias reaches them through about
30 kohm and a local 340 fF capacitor, because the starved generator before them kicked ``vtail`` by 17 mV
and pulled the free-running ring 7 MHz low.

Ports
-----

=========  ========  =====  ==================================================
Block      Port      Dir    Function
=========  ========  =====  ==================================================
inj_pair   a, b      inout  Stage outputs to be shorted
inj_pair   pulse     in     Switch gates, high is on, tie to vss for a dummy
inj_pair   vss       in     Bodies
pulse_gen  ref       in     300 MHz reference, 0 to vdd
pulse_gen  inj_en    in     Enable from the vdig logic, high injects
pulse_gen  vtail     in     Tail bias of the ring, from the bias block and DAC
pulse_gen  vbp       in     Load bias of the ring, from ``replica_bias``
pulse_gen  pulse     out    Active-high pulse to the ``inj_pair`` gates
pulse_gen  vdd, vss  in     Supply
=========  ========  =====  ==================================================

Sizes
-----

==================  ====================================  ===============  ===========================================
Part                Device                                W/L (um)         Note
==================  ====================================  ===============  ===========================================
Switch              ``nfet_03v3_nvt``, two in series      16/0.5
Bias isolation      ``res_high_po``, ``cap_mim_m3_1``     0.35/32, 13x13   about 30 kohm and 340 fF
Stage copies        ``delay_cell``, two                   as in the ring
Stage loads         ``nfet_01v8_lvt`` gates               13/0.15          each ring-level node, 8/0.15 more on ln, dn
Converter coupling  ``cap_mim_m3_1``, ``res_high_po``     10x10, 0.35/150  about 200 fF and 140 kohm
Converter inverter  ``pfet_01v8_lvt``, ``nfet_01v8_lvt``  3/0.35, 1/0.15
NAND3               ``pfet_01v8``, ``nfet_01v8``          6/0.15, 6/0.15   NMOS three in series
Driver              ``pfet_01v8``, ``nfet_01v8``          4/2, 8/4, 28/10  P/N widths, L = 0.15
==================  ====================================  ===============  ===========================================

The stage loads are MOS gates because MIM capacitors follow the capacitance corner and not the devices.
In 40 ns runs of an earlier sizing at codes 0 and 127, MIM loads gave 0.97 to 1.21 stage delays and MOS
gates 0.89 to 1.07.

The switch stays at 16/0.5 um. Near the codes where the ring sits at 894 MHz at ss_hot, the width is
149 ps at 1.62 V and 152 ps at 1.98 V. A run of the starved generator in an 80 ns version of this
testbench at ss_hot gave about 154 and 135 ps at those codes. The model's fit at ss_hot (``signoff sim
signoff/qlo.toml model_fit --corner ss_hot``, schematic) reads a locking range of 48.0 MHz, 36.4 MHz less
its asymmetry, at code 70. The same run on commit a982bc6, with the starved generator, reads 42.0 and
30.5 MHz, so the injection at ss_hot is no weaker than before.

Results
-------

``make pulse`` runs ``bench/blocks/pulse_width.sp`` on the schematic netlists at every corner, both
supplies and codes 0, 64 and 127. It writes ``doc/results/pulse_width.rst``. The
generator is loaded by one ``inj_pair`` whose channel sits at 0.85 vdd through 2 kohm, and ``vtail``
and ``vbp`` come from the bias block, the DAC and ``replica_bias``. The run lasts 100 ns because the
converters' bias settles over the first few tens of ns, and the last pulse is read at about 97 ns. The
figures below are from the block runs of commit 12ff1fb, on the present netlists.

Width at the switch gate within 0.1 V of vdd (ps):

======== ===== ======== ======== ========
corner   vdd   code 0   code 64  code 127
======== ===== ======== ======== ========
tt       1.62  180.6    124.4    97.4
tt       1.98  203.5    137.7    102.5
ss_hot   1.62  176.2    124.0    98.0
ss_hot   1.98  195.2    133.8    101.4
ss_cold  1.62  210.8    142.2    109.2
ss_cold  1.98  222.8    150.5    110.4
ff_cold  1.62  190.3    130.4    100.5
ff_cold  1.98  214.9    145.4    107.9
======== ===== ======== ======== ========

- The width runs from 97 to 223 ps, under a quarter of the 900 MHz period (278 ps) everywhere. At each
  code it spreads 1.13 to 1.26 to 1 over the corners and supplies.
- Against one eighth of the ring's free-running period at the same corner, supply and code (the
  ``ring_swing`` results of ``make ring``, schematic), the width is 0.81 to 1.05 stage delays.
- At the code that puts that ring at 894 MHz, interpolated from the same results, the width is 119
  to 146 ps.
- Edges at the switch gate are 12 to 23 ps rising and 13 to 25 ps falling (20 to 80%). The pulse starts
  389 to 854 ps after the reference edge.
- ``pulse`` stays below 0.03 mV while ``inj_en`` is low and after each falling reference edge, and a
  second generator with its reference held low keeps its switch gate below 0.001 mV.
- The ripple on ``vtail`` is at most 0.044 mV and on ``vbp`` 0.030 mV. The starved generator read 0.5 to
  1.2 mV on ``vtail`` in the 80 ns version of this testbench at tt and ss_hot.
- The generator draws 425 to 856 uA, most of it the tails of the two copies.
- In the whole circuit, ``signoff sim signoff/qlo.toml typ --corner tt --at code=64`` (schematic) reads
  locked with this generator, and the power reads 5.88 mW against 5.10 mW on commit a982bc6 with the
  starved generator.

Open points
-----------

* The width follows the ring's stage delay only to within 0.81 to 1.05 of it. The copy settles fully
  between reference edges, while the ring's stages turn back short of the replica's level (0.78 to 0.99
  of its swing), and the ratio of the two changes with the corner.
* The transistor-level lock range at ss_hot (``lockrange``) has not been run with this generator, only
  the model's fit above.
* Mismatch of the copies and the converters has not been run.
