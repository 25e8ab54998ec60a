Injection path
==============

Design
------

The ring is locked by shorting the two outputs of stage 1 for about 200 ps on
every rising edge of the 300 MHz reference. The short forces a zero crossing of
stage 1 once every third ring period. Two blocks do this:

* ``inj_pair`` is the switch across stage 1. The same subcircuit with its gate
  held off is placed across stages 2 to 4 as a dummy, so every stage sees the
  same load.
* ``pulse_gen`` turns each rising reference edge into one active-low pulse on
  the switch gates while ``inj_en`` is asserted.

Block diagram::

    ref --inv--inv-- early --+--inv(min)--inv-- lead ----+
                             |                           |
                             +--starved inv-- ramp       NAND3 -- gate --inv--inv-- pulse_n
                                (tail from vtail)        |                          |
                                 ramp --inv--inv-- late -+                     inj_pair gates
    inj_en --inv--inv-- en ---------------------------------+

    a ---[P]--- mid ---[P]--- b      (gates on pulse_n, bodies at vdd)

The switch is PMOS. We first tried the NMOS LVT pair that was planned. Its gate
drive is only vdd minus the ring output level (about 0.45 V), less a body effect
at 1.2 V of source bias, so it is in weak inversion at every corner. The
``ron_nlvt_ohm`` column below shows the same size of NMOS LVT pair at 0.5 to
200 Mohm. A PMOS with its gate at 0 V gets the whole ring level (1.0 to 1.5 V)
as gate drive. Because of this the pulse is active low (``pulse_n``) and the
dummies tie ``pulse_n`` to vdd.

Ports
-----

=========  =========  =====  =================================================
Block      Port       Dir    Function
=========  =========  =====  =================================================
inj_pair   a, b       inout  Stage outputs to be shorted
inj_pair   pulse_n    in     Switch gates, low is on, tie to vdd for a dummy
inj_pair   vdd        in     PMOS bodies
pulse_gen  ref        in     300 MHz reference, 0 to vdd
pulse_gen  inj_en     in     Enable from the vdig logic, high injects
pulse_gen  vtail      in     Tail reference gate from the ring bias
pulse_gen  pulse_n    out    Active-low pulse to the inj_pair gates
pulse_gen  vdd, vss   in     Supply
=========  =========  =====  =================================================

Sizes
-----

* Switches: two ``pfet_01v8_lvt`` W=24 L=0.35 in series. The low threshold
  matters at ss_cold, 1.62 V, where an earlier ``inj_ron`` run of a
  ``pfet_01v8`` W=30 L=0.15 pair measured
  1.4 kohm at vdd-0.45 and 14 kohm at vdd-0.6. The width gives a few hundred ohms
  against the stage's 2 kohm differential output. The lock range at ss_hot sets
  its final width.
* Starved stage: an ``nfet_01v8`` W=20 L=0.5 whose gate follows vtail, so its
  current is 1.09 times the tail reference, (72 + code) uA. It is placed next to the
  ramp node and the W=4 switch sits below it. With the switch on top, charge
  sharing with the discharged middle node gave a corner-dependent step on the
  ramp. There is no explicit capacitor, because the parasitics alone set about
  150 ps at code 64.
* The starving gate is fed from vtail through a 30 kohm channel (``nfet_01v8``
  W=0.42 L=2, gate on vdd) and held by a 340 fF PMOS capacitor. Without it the
  ramp kicked vtail through Cgd on every reference edge, by 17 mV, and pulled the
  free-running ring 7 MHz low even with the injection off.
* The first squaring inverter is ratioed (P=4, N=0.42) so it trips high on the
  falling ramp and adds little delay.
* The early path to the NAND has a minimum first inverter and a 2/1 second one.
  Its delay balances the two inverters after the ramp and the NAND's slower rise,
  so the width is the starved ramp time and spreads little over corners.
* NAND3: PMOS W=6, NMOS W=6 in a stack of three, close to balanced edges.
* Driver: 8/4 then 28/10 into the two switch gates.
* The enable is rebuffered in the vdd domain so that a 1.6 V high on a 1.98 V
  supply never leaves the NAND's PMOS half on.

Results
-------

On-resistance of ``inj_pair`` with the gate on and the channel held at a level
swept from 0.9 to 1.6 V (``python3 -m appiqo.blockbench inj_ron --vdd
1.62,1.98``). ``ron_ohm`` is at vdd-0.45, the ring's crossing level.
``ron_worst_ohm`` is the worst level from vdd-0.6 to vdd-0.3.
``ron_sweep_max_ohm`` is the worst over the whole sweep, which reaches levels the
ring never has at that supply. ``ron_nlvt_ohm`` is the NMOS LVT reference pair.

=======  ====  ============  =======  =================  =============
corner   vdd   ron_nlvt_ohm  ron_ohm  ron_sweep_max_ohm  ron_worst_ohm
=======  ====  ============  =======  =================  =============
tt       1.62  7.878e+05     611.2    1148               825.2        
tt       1.98  1.144e+06     405      1267               470.2        
ss_hot   1.62  4.827e+05     747.2    1399               1007         
ss_hot   1.98  7.313e+05     498.2    1573               580.6        
ss_cold  1.62  1.281e+08     674.3    2065               1074         
ss_cold  1.98  1.998e+08     409.9    2809               486.1        
ff_cold  1.62  2.023e+06     480.4    921.3              653.6        
ff_cold  1.98  2.659e+06     315.8    1000               364.7        
=======  ====  ============  =======  =================  =============

Pulse width at vdd/2, 20-80 edges at the switch gates, mean supply current over
five reference periods and ``pulse_off_v`` (the dip of ``pulse_n`` below vdd
while ``inj_en`` is low) from ``python3 -m appiqo.blockbench pulse_width
--vdd 1.62,1.98 --at code=0,64,127``. The load is one ``inj_pair`` with its
channel held at vdd-0.45 through 2 kohm.

=======  ====  ====  =======  =========  ===========  =======  ========
corner   vdd   code  fall_ps  i_mean_ua  pulse_off_v  rise_ps  width_ps
=======  ====  ====  =======  =========  ===========  =======  ========
tt       1.62  0     27.75    133.5      0.000276     33.16    352.6   
tt       1.62  64    27.74    130        0.000276     31.97    191.9   
tt       1.62  127   27.4     123.9      0.000276     31.14    123.5   
tt       1.98  0     22.76    173.1      0.000327     26.08    364.9   
tt       1.98  64    22.76    168        0.000327     25.46    205.9   
tt       1.98  127   22.79    164        0.000327     25.1     144.8   
ss_hot   1.62  0     32.52    136.7      0.000281     37.61    362.1   
ss_hot   1.62  64    32.14    132.4      0.000281     36.16    192.2   
ss_hot   1.62  127   37.32    121.9      0.000281     35.37    107.3   
ss_hot   1.98  0     26.64    176.9      0.000338     30.16    377.3   
ss_hot   1.98  64    26.64    171.9      0.000338     29.44    212.5   
ss_hot   1.98  127   26.5     167.1      0.000338     28.97    146.3   
ss_cold  1.62  0     28.95    126.2      0.000236     35.98    382.7   
ss_cold  1.62  64    28.16    123.1      0.000236     33.72    196.1   
ss_cold  1.62  127   44.31    107.4      0.000237     31.73    94.1    
ss_cold  1.98  0     22.33    163.4      0.000347     27.37    392.8   
ss_cold  1.98  64    22.34    160.4      0.000347     26.62    218.4   
ss_cold  1.98  127   22.33    157.2      0.000347     25.98    150.8   
ff_cold  1.62  0     22.32    129        0.000253     28.39    336.9   
ff_cold  1.62  64    22.34    125.9      0.000253     27.37    184.5   
ff_cold  1.62  127   21.77    121.5      0.000253     26.67    123     
ff_cold  1.98  0     18.2     168        0.000294     21.9     348.3   
ff_cold  1.98  64    18.21    162.9      0.000294     21.4     196.5   
ff_cold  1.98  127   18.22    159.5      0.000294     21.11    139.9   
=======  ====  ====  =======  =========  ===========  =======  ========

At code 64 the width stays between 184 and 219 ps in all eight cases, and
every edge is under 45 ps. The pulse stays off while disabled (under 0.4 mV).
The supply current is 107 to 177 uA, most of it charging the switch gates.

Open points
-----------

* The width scales with 1/(64 + code), as the ring's stage delay does. It misses
  the 150 to 250 ps window away from code 64. At code 0 it is 337 to 393 ps, which
  is still under a quarter of the period as long as the ring runs below about
  640 MHz at that code. At code 127 it is 94 to 151 ps, and at ss_cold, 1.62 V
  the pulse is nearly triangular (94 ps, 44 ps fall). The ring's free-running
  frequency at each corner's calibrated code will show whether these cases occur.
* The starved ramp is set by the tail current and barely moves with process,
  whereas the ring's calibrated code does move with process. A corner that
  needs code 127 to reach 900 MHz will therefore get the shortest pulse.
* The lock range has not been simulated yet. It needs the ring.
