AND2 (birail__and2_1)
=====================

The AND2 is an SABL gate. While CLK is low both sense nodes (``st`` and
``sf``) are precharged high and both outputs are low. When CLK rises the
footer pulls ``z`` down, the differential pull-down network discharges the
sense node of the winning rail, and the cross-coupled pair completes the
swing. Exactly one output rises in every evaluation.

The network is the one that the energy study settled
(``doc/cells/and2_energy.rst``). Every path from ``wt`` or ``wf`` to ``z``
passes one rail of A and then one rail of B, so no output rises before both
inputs have arrived, and the mirror half (``p1``, ``p2``) gives each A edge
the same kind and number of inner nodes on both sides. The four inner nodes
are precharged to VPWR, so their voltage at the clock edge does not depend
on the previous vector.

.. list-table::
   :header-rows: 1
   :widths: 22 50

   * - side
     - devices
   * - true, from ``wt``
     - MNa1 A to ``m1``, MNan1 A_N to ``p1``, MNa2 A and MNan2 A_N to ``p2``
   * - false, from ``wf``
     - MNan3 A_N to ``m1``, MNa4 A to ``p1``, MNa3 A and MNan4 A_N to ``m2``
   * - bottom
     - MNb B from ``m1`` and MNbn B_N from ``m2`` to ``z``, footer MNfoot
   * - inner precharge
     - MPm1, MPp1, MPp2, MPm2 from VPWR, gate CLK

NAND2 is the same cell read with the rails swapped, so the library has no
separate NAND2.

Function
--------

CLK high means evaluate and CLK low means precharge. In the block this pin is
driven by the precharge clock.

.. list-table::
   :header-rows: 1
   :widths: 16 14 40

   * - Port
     - Direction
     - Function
   * - A, A_N
     - input
     - rails of A, both low in precharge, exactly one high in evaluation
   * - B, B_N
     - input
     - rails of B, as for A
   * - CLK
     - input
     - high evaluates, low precharges
   * - Y
     - output
     - ``CLK & A & B``
   * - Y_N
     - output
     - ``CLK & (A_N & B | A & B_N | A_N & B_N)``
   * - VPWR, VGND
     - power
     - supply and ground
   * - VPB, VNB
     - well
     - n-well and p-well

The rails must be monotonic (rising only) while CLK is high. Y_N is written
as the drawn network conducts, so every arc from a rail pin to Y_N is one
that the network has.

Seed widths
-----------

All devices are ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` at
L = 0.15 um. The seed widths are chosen for speed. Mirrored pairs share one
width, and the network devices and the footer are sized one by one.

.. list-table::
   :header-rows: 1
   :widths: 22 34 10 12

   * - Group
     - Devices
     - Type
     - W (um)
   * - precharge
     - MPpre_t, MPpre_f
     - pfet
     - 0.55
   * - cross pfets
     - MPx_t, MPx_f
     - pfet
     - 0.42
   * - cross nfets
     - MNx_t, MNx_f
     - nfet
     - 0.84
   * - equaliser
     - MNeq_t, MNeq_f
     - nfet
     - 0.42
   * - network
     - MNa1 to MNa4, MNan1 to MNan4, MNb, MNbn
     - nfet
     - 0.42
   * - footer
     - MNfoot
     - nfet
     - 1.68
   * - inner precharge
     - MPm1, MPp1, MPp2, MPm2
     - pfet
     - 0.42
   * - output pull-up
     - MPy, MPyn
     - pfet
     - 0.84
   * - output pull-down
     - MNy, MNyn
     - nfet
     - 0.42

The footer is drawn as two fingers of 0.84 um, and extraction keeps them as
two devices. The inner precharge pfets are paired as ``m1``/``p1`` and
``p2``/``m2``, the nets that the two rails of A load alike.

Layout
------

The cell is 14.40 x 3.33 um, 30 sites, with 28 fingers (18 in the n strip,
10 in the p strip), which is 0.58 fingers per um2. The first drawing (the
textbook network of 17 devices) was 23 sites with 18 fingers, 0.49 per um2.

The sense amplifier takes lanes 0 to 22 in the textbook drawing's mirrored
stick order: the Y inverter, MPpre_t over the empty n strip, the core ``st
x_t wt eq_t eq eq_f wf x_f sf`` under an empty p strip where the
equaliser's gates reach VPWR, MPpre_f and the Y_N inverter. Y, ``st``,
``sf`` and Y_N cross the gap on li1 jumpers on the break lanes. ``st`` and
``sf`` each take a short segment on track 5 and a long one on track 3, with
their gate pads placed alike. The network runs from lane 25 to the right
edge in one trail (``m2 an4 wf a4 p1 an1 wt a2 p2 an2 wt a1 m1 an3 wf a3 m2
bn z f VGND f z b m1``) whose ``wf``, ``wt``, ``wt``, ``wf`` contacts give
``wt`` (track 1 from lane 9) and ``wf`` (track 2 from lane 13) routes of one
length. ``p1`` and ``p2`` sit between spacers so that their own lanes cross
the gap, under MPp1 and MPp2, which share an A_N lane and an A lane, so that
A and A_N each run six lanes on track 3 above ``wf``. B, B_N and the footer
sit under MPm2 and MPm1; ``m2`` joins by a jumper at lane 25 on track 4 and
``m1`` by the jumper on the cell edge.

Contacted-pitch bound
~~~~~~~~~~~~~~~~~~~~~

The n strip sets the width. It holds 18 gate lanes (12 network and footer
fingers, the cross pair, the equaliser and the two inverter nfets). Its
nets ``st``, ``sf``, Y, Y_N, ``m1`` and ``m2`` have an odd number of nfet
terminals, so an Euler ordering needs three runs and two breaks of two empty
lanes. That is 2 x 18 + 3 + 4 = 43 lanes; with lane 0 at 0.48 um and the
diffusion of the last contact 0.44 um from the edge, 11.00 um, which is
**23 sites**. The same count gives 17 sites for the textbook network.

The drawing is seven sites over that bound. Eight nets (Y, Y_N, ``st``,
``sf``, ``m1``, ``m2``, ``p1``, ``p2``) have contacts in both strips, and li1
can cross the gap only on a lane whose neighbours hold no gate, because a
gate's pad sits in the gap 0.07 um from a bar there (li.3). Each such
crossing costs a break lane, an edge lane or two spacers, which puts the
least width near 49 lanes (26 sites) before any track is assigned, and the
seven metal 1 tracks then decide the rest: ``wt`` and ``wf`` both run from
the sense amplifier into the network on tracks 1 and 2, an n pad on a shared
lane keeps the contacts beside it on track 1, and the six CLK pfets need
homes beside the nets they precharge. Three searches of stick orders
reached 29 and 30 sites that pass signoff; none found 28. The library takes
the 30-site drawing over the 29-site one, which read 0.98% (tt) and 1.86%
(ss) NED with B late (signoff's run at commit 53709ed) and 1.73% and 1.68%
with A late on its extraction,
because the sizing loop needs 0.2 points of margin under the bound and the
30-site drawing leaves more than 0.7. Signoff's drc failed (LU.2, LU.3) for
drawings of this network at 35 and 39 sites, where diffusion lies more than
15 um from the tap beside the fillers, and passed at 31.

Rail pairs
~~~~~~~~~~

Total extracted capacitance of each rail (every capacitor on the net, with
coupling counted as if the far net were grounded), from
``python3 -m birail extract and2``, in fF. Before is the textbook drawing at
commit 63a36f3, after is this drawing at commit 463f0bc.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 16 12 12 16

   * - pair
     - before true
     - before false
     - before heavier
     - after true
     - after false
     - after heavier
   * - ``st``/``sf``
     - 2.100
     - 2.066
     - ``st`` by 0.034
     - 2.036
     - 2.077
     - ``sf`` by 0.041
   * - ``wt``/``wf``
     - 1.225
     - 1.664
     - ``wf`` by 0.440
     - 2.113
     - 2.291
     - ``wf`` by 0.179
   * - Y/Y_N
     - 0.336
     - 0.408
     - Y_N by 0.071
     - 0.417
     - 0.496
     - Y_N by 0.079
   * - ``m1``/``p1``
     - no such nets
     -
     -
     - 1.307
     - 0.483
     - ``m1`` by 0.824
   * - ``p2``/``m2``
     - no such nets
     -
     -
     - 0.487
     - 2.123
     - ``m2`` by 1.636

Coupling between the sense nets, the sources and the outputs, in fF:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14

   * - coupling
     - before
     - after
   * - ``st``-``wt`` against ``sf``-``wf``
     - 0.213 / 0.047
     - 0.092 / 0.224
   * - ``st``-``wf`` against ``sf``-``wt``
     - 0.010 / 0.054
     - 0.081 / 0.038
   * - ``st``-Y against ``sf``-Y_N
     - 0.082 / 0.082
     - 0.104 / 0.069
   * - ``wt``-``p2`` against ``wf``-``m2``
     - no such nets
     - 0.059 / 0.132
   * - ``wt``-``p1`` against ``wf``-``m1``
     - no such nets
     - 0.042 / 0.129

Only ``st``/``sf`` is within 0.05 fF. ``wt`` and ``wf`` have routes of one
length, but ``wf`` on track 2 runs under the track 3 pieces of A and A_N and
beside ``sf``, where ``wt`` on track 1 lies beside the ground rail. Y_N is
heavier because ``wt``, ``wf`` and CLK pass its full-height jumper on their
way into the network and the ``m2`` jumper sits three lanes from it. ``m1``
and ``m2`` each carry one more nfet junction than ``p1`` and ``p2`` (MNb and
MNbn), which no drawing removes, and ``m2`` joins its first contact to the
crossing beside MNbn over 22 lanes of track 4, where ``p1`` and ``p2`` cross
the gap on their own lanes. Matched routes and the padding of the lighter
rail come with rail balance in the XOR2 and MUX2 step (``signoff/pending``,
``plan:rail_balance``).

A and A_N are not a balanced pair either, and A is the heavier rail, since
with B the same it draws more charge from its driver in an evaluation than
A_N does (the bench's ``vector_*_a_fj`` and ``vector_*_a_n_fj`` figures give
the size).

The rail totals predict NED poorly. An intermediate 30-site drawing whose
pairs were all closer than those of the first 30-site one read 1.81% (tt)
and 2.62% (ss) with B late (a helper's bench run, not kept), worse at ss
than that drawing's 1.85% and 2.51%,
and the 29-site drawing, as close in ``st``/``sf`` as this one, read 0.98% and
1.86% with B late where this one reads 0.36% and 0.95%. What counts is which coupling is charged in which vector: a
helper's study of 138 bench runs, each with 0.5 fF added between one pair of
nets of an earlier 30-site drawing (scripts outside the repository), found
about 13 fJ per fF between CLK and the rail that falls, 10 to 12 fJ between a
rising output and the inner nodes, about 10 fJ between a high input and
``wt`` or ``wf``, and about 3 fJ to a fixed supply. Capacitance from ``wt`` or
``wf`` to ground or to CLK is charged in every vector alike, so their total
difference moves NED little. The layout was chosen on the bench, with the
rail table as a guide.

Delay and energy at the seed widths
-----------------------------------

signoff's ``and2`` bench (``python3 -m birail bench and2``) runs the
extracted netlist once per corner: every ordered pair of vectors in cascade
timing with A late, the thesis sequences, and each vector in setup timing
for delay, with driver chains on every pin and 4 fF on each output. Energy
per cycle includes the CLK and data pins.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Figure
     - before, tt
     - before, ss
     - after, tt
     - after, ss
   * - ``energy_fj``, mean over the ordered pairs
     - 97.25
     - 75.21
     - 161.02
     - 125.64
   * - ``ned_pct``
     - 4.82
     - 5.86
     - 1.26
     - 1.07
   * - ``nsd_pct``
     - 1.70
     - 2.11
     - 0.52
     - 0.45
   * - ``delay_ps``, worst in both timings
     - 164.1
     - 259.7
     - 297.7
     - 496.5

Before is ``signoff run signoff/birail.toml`` at commit 2d5056a (the
textbook network, 23 sites, B late), after the same run at commit 463f0bc
(A late). tt is 1.8 V and 25 C, ss 1.6 V and 100 C. With B late in place of
A the drawing reads 0.36% at tt and 0.95% at ss (signoff's run at commit
2a339fd, with the description's late input still B), so A late is the worse
order at both corners and is the registered one.

NED is under the specification's 2.0% at both corners, with 0.74 points of
margin at tt and 0.93 at ss. These figures hold with 4 fF on each output. An
AND2 whose Y and Y_N drive another AND2's A and A_N fails the 2.0% bound at
tt, because A loads its driver more than A_N does.

The energy is 66% above the first drawing's, of which the schematic network
accounts for 41% (the energy note) and the wiring of 30 sites for the rest;
the worst delay is 1.8 times the first drawing's. Both costs are for the
sizing loop to win back from the seed widths.
