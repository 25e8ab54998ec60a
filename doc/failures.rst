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
effect of about 1.2 V. A low-threshold PMOS pair driven by an active-low pulse measures 316 to 747 ohm.
The specification names an NMOS pair, so that item stays open.

Dummy switches forward-biased by a port change
----------------------------------------------

When the switch became PMOS its fourth port changed from ``vss`` to ``vdd`` with the port count
unchanged. The ring still tied the dummies' fourth port to ``vss``, which put the PMOS bodies at 0 V
under drains at 0.9 V, and the supply drew 10.9 mA at the operating point. The ring now ties the
dummies' gate and body to ``vdd``.

Tail out of saturation at ss_cold, 1.62 V
-----------------------------------------

At the balanced point of the ring the tail's Vds minus Vdsat reads -0.03 V at code 64 and -0.08 V at
code 127 (``make headroom``), so the tail current stops following the DAC there. Three sizings were
tried at code 127, each with the tail mirror ratio kept at 4:

- pair 8 um, tail 40 um: -0.079 V;
- pair 16 um, tail 80 um: -0.028 V;
- pair 16 um, loads 40 and 28 um, tail 80 um: -0.010 V, with f(64) at tt falling to 787 MHz.

The second is kept. The stack of the load's Vsg (0.73 V), the pair's Vgs (about 0.70 V) and the tail's
Vdsat (0.15 V) leaves no 100 mV margin at 1.62 V and -40 C with diode loads. The fix that remains is
the replica-biased triode load, with its amplifier's stability row.

Scattered DAC steps from the LO edges
-------------------------------------

The first ``dac`` sweep gave steps from -3.5 to 12.2 MHz, and shorter windows made the scatter worse.
The frequency was read from the LO outputs, whose 40 ps edges fall between time points, so each crossing
carried about 19 ps of interpolation error. The free-running benches now read a ring node.
