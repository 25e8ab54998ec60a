Ring core layout
================

``ring_core`` is drawn by ``tools/draw_ring_core.py`` with ``klayout.db``, from the device sizes in
``spice/delay_cell.spice`` and ``spice/inj_pair.spice``. The script stops when the schematic wires a device,
or places a stage or switch, differently from the floor plan. The core holds the four regulated-swing
delay cells with their tails, the injection pair on stage 1 and the dummy pairs on stages 2 to 4. The
replica bias stays schematic.

Floor plan
----------

The stages sit in four quadrants around the centre of the core. Stage 1 is drawn in the lower left, and
the others are copies of it reflected about the centre lines:

- stage 2 in the lower right, reflected about the vertical line,
- stage 4 in the upper left, reflected about the horizontal line,
- stage 3 in the upper right, reflected about both, so that 1 and 3 are mirrored through the centre point
  and 2 and 4 likewise.

Inside a quadrant the switches stand at the outer edge, then the latch, then the input pair next to the
central channel. The two tails share a row under the latch and the pair, and the triode and diode loads
stand above them in the n-well. The vdd rail runs along the horizontal centre line and serves both halves,
and the vss rails run along the top and bottom edges.

.. image:: ring_core_layout.png

The picture is made by ``make layout`` from the drawn GDS, with the implant and marker layers hidden.

===================  ==========================  ====================================================
Devices              Fingers (W x L, um)         Arrangement
===================  ==========================  ====================================================
input pair           4 + 4 of 2 x 0.15           AABBBBAA, a dummy tied to the tail at each row end
latch                2 + 2 of 2 x 0.15           one gate loop over each drain
triode loads         4 + 4 of 2.25 x 0.35        AABBBBAA, no end dummies, one vbp bar at both ends
diode loads          1 + 1 of 2 x 0.35           a small row beside the triode loads
tails                4 + 2 of 2.6 x 0.5          one row, gates on the vtail bus
switches             2 + 2 of 8 x 0.5            mid regions joined under the row
===================  ==========================  ====================================================

Ports
-----

Every port is labelled in the top cell.

=========  ======  ========================================================================
Port       Metal   Where
=========  ======  ========================================================================
n1p..n4n   1       each on its track in the central channel
vdd        2       rail on the horizontal centre line
vss        2       rails along the top and bottom edges, joined by metal-3 posts at both sides
vtail      2       bus along the tails' gate bars in each half, joined by metal-3 posts
vbp        2       bus along the triode gate bars in each half, joined by metal-3 posts
pulse      1       gate contact of stage 1's switches, at the lower left corner
=========  ======  ========================================================================

Ring wiring
-----------

Each stage collects its outputs on two narrow metal-2 straps between the pair and the loads, 1.0 um apart
where the tail straps are 0.7 um apart. From the straps every ring node runs along its own metal-1 track
in the channel to the next stage's input contacts. The tracks of n1 and n3 share two positions,
one in each half. Each link is padded along its track to the longest one, so every ring wire is 17.44 um
from the stage's edge to the input contact.

We kept the ring wiring short and narrow in these ways:

- Straps, jogs and tracks are 0.14 um wide, with via pads only where they meet.
- The drains of the pair, latch and loads reach their stripes through local interconnect from one contact
  at the row end. Metal 1 over the whole finger beside the source stripes cost about 1.1 fF a node. The
  switches keep full stripes, because local interconnect along their 8 um fingers would add to the
  switch resistance.
- In the channel the tracks of the two halves of a node are 1.2 um apart, the others 0.8 um.

Local interconnect along a 2.25 um finger is about 170 ohms from end to end. The extraction carries
capacitance only, so no simulation here includes that resistance.

Wire outside the core
---------------------

The extraction stops at the core's ports, so ``qlo_top`` carries an estimate of the wire from the core to
the blocks around it. The estimate comes from a floor plan of the taps, which is not drawn:

- The preamplifiers of stages 1 and 4 sit below the core and those of stages 2 and 3 above it, side by
  side at the channel, with their input pairs facing the core. The padded tracks of n1 and n4 end
  nearest the bottom edge and those of n2 and n3 nearest the top.
- Each link continues its node's metal-1 track out of the channel and then runs about 6 um outside the
  core to the preamplifier's gate contact (a 1 um gap, the jog to one of the two preamplifiers on that
  edge, and the gate bar).
- Every link is padded to the longest, as the tracks inside the core are, so that the four stages stay
  equally loaded.

=====  ====  ====  ====  ====  ====  ====  ====  ====
Node   n1p   n1n   n2p   n2n   n3p   n3n   n4p   n4n
=====  ====  ====  ====  ====  ====  ====  ====  ====
um     0.6   1.0   5.1   5.8   0.6   1.0   4.5   6.5
=====  ====  ====  ====  ====  ====  ====  ====  ====

The table gives each track's end to the nearest edge of the core, so the longest link is n4n's, about
12.5 um. Magic's extraction with the kit's rules of a 10 um test wire of 0.14 um metal 1 read 86 aF/um
alone, and 58 aF/um to ground and 34 aF/um to a neighbour 1.2 um away. The complement's coupling is
counted twice, because it swings the other way, and another node's track 0.8 um away once, which gives
about 0.15 fF/um, or 1.9 fF a link. ``qlo_top`` carries 2 fF on each ring node.

The nets between neighbouring blocks get 1 fF each, about 10 um of narrow metal: ``pulse`` from the
driver to the core's corner contact, each preamplifier output to its buffer's coupling capacitor, the I
and Q buffer outputs to their LO drivers, and ``div_p`` to the prescaler. The wire of each LO line to
the mixer is part of the mixer load (20 fF).

The plan was made with the preamplifier's earlier 4.5 um loads. Its 9 um loads widen it on the side away
from the core, and the estimates were not made again for them.

Results
-------

Area is 39.10 x 28.90 um = 1130 um2 (signoff figure ``ring_core.area_um2``).

The wiring capacitance of each node below is extracted with ``signoff extract signoff/ring_core.toml``.
Each figure is the sum of every capacitor on the node in ``build/extracted/ring_core.spice``, to ground and
to other nets.

=====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Node   n1p     n1n     n2p     n2n     n3p     n3n     n4p     n4n     vtail   vbp     pulse
=====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
fF     11.10   11.04   11.25   11.29   11.05   11.04   11.21   11.35   31.34   22.92   3.81
=====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The eight ring nodes lie from 11.04 to 11.35 fF, within 1.6% of their mean. The tracks of n2 and n4 cross
the vdd rail and both vbp buses, which puts them about 0.2 fF above n1 and n3. Coupling to its complement
makes up 2.54 to 2.58 fF of each node. The diode-load core had 25 to 26 fF on each ring node.

The next table gives the ring alone on the replica bias, with 224 uA into the tail reference and pulse
held low (``bench/ring_alone.sp``). Extracted figures are from the ``ring_oscillates`` row of
``make layout``, and schematic figures from ``signoff sim signoff/ring_core.toml ring_alone --schematic``
at each corner, with no wire load.

========  ==================  ================  ==================
Corner    Extracted (MHz)     Extracted swing   Schematic (MHz)
========  ==================  ================  ==================
tt        884.6               0.39 V            1073.6
ss_hot    846.4               0.37 V            1058.4
ss_cold   999.0               0.31 V            1171.1
ff_cold   902.7               0.41 V            1016.2
========  ==================  ================  ==================

What was run
------------

``make layout JOBS=3`` drew the core, made the picture and ran ``signoff run -j 3 signoff/ring_core.toml``,
which ended in SIGNOFF PASS:

- zero DRC errors in the kit's KLayout deck and in Magic's full rules,
- an LVS match in netgen,
- extraction, and the row ``ring_oscillates`` at tt, ss_hot, ss_cold and ff_cold,
- the planted fault ``crossed_ring_wires``, which lands n2p and n2n on stage 3's inn and inp and was
  refused by LVS.

Since then the benches of ``signoff/qlo.toml`` simulate this core. They take Magic's extraction with
the parallel fingers of each device merged into one device of ``mult`` and ``m`` (``tools/merge_fingers.py``,
136 fingers as 52 devices), which ran ``typ`` at tt in 79 s instead of 148 s, locked in both, with an I/Q
error of 0.541 against 0.542 degrees and 7.318 mW in both. ``dac`` sweeps on the drawn core, with the
wire outside it, set the tail reference diode to 15.63 um, and after the longer preamplifier loads it went to
15.665 um (design review V2).

Not run
-------

- Mismatch on the core alone, resistance extraction, antenna and density rules.
