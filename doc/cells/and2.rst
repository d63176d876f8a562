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

The sense amplifier sits on the left (lanes 0 to 22) and is mirrored in its
stick order: the Y inverter, MPpre_t, the core ``st x_t wt eq_t eq eq_f wf
x_f sf`` under an empty p strip where the equaliser's gates reach VPWR,
MPpre_f and the Y_N inverter. Y, ``st``, ``sf`` and Y_N cross the gap on li1
jumpers on the break lanes. The network follows in one run: the ``wt`` side
with ``p2`` and ``p1`` as crossings under MPp2 and MPp1, which sit on shared
lanes over MNan2 and MNan1, then the ``wf`` side, then B, B_N and the footer
under MPm1 and MPm2.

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
lane keeps the contacts beside it on track 1, and the pins B, B_N and CLK
need tracks that no other net passes over them. Two independent searches of
stick orders reached 29 and 30 sites that pass signoff; the 29-site one read
4.2% NED at tt on its extraction, so the library keeps the 30-site one.
Signoff's drc failed (LU.2, LU.3) for drawings of this network at 35 and 39
sites, where diffusion lies more than 15 um from the tap beside the fillers,
and passed at 31.

Rail pairs
~~~~~~~~~~

Total extracted capacitance of each rail (every capacitor on the net, with
coupling counted as if the far net were grounded), from
``python3 -m birail extract and2``, in fF. Before is the textbook drawing at
commit 63a36f3, after is this drawing at commit a138443.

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
     - 1.899
     - 2.097
     - ``sf`` by 0.198
   * - ``wt``/``wf``
     - 1.225
     - 1.664
     - ``wf`` by 0.440
     - 1.730
     - 2.134
     - ``wf`` by 0.404
   * - Y/Y_N
     - 0.336
     - 0.408
     - Y_N by 0.071
     - 0.417
     - 0.506
     - Y_N by 0.089
   * - ``m1``/``p1``
     - no such nets
     -
     -
     - 1.860
     - 0.456
     - ``m1`` by 1.404
   * - ``p2``/``m2``
     - no such nets
     -
     -
     - 0.455
     - 1.293
     - ``m2`` by 0.838

Coupling between the sense nets and the sources, the pair the first review
named, in fF:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14

   * - coupling
     - before
     - after
   * - ``st``-``wt`` against ``sf``-``wf``
     - 0.213 / 0.047
     - 0.035 / 0.306
   * - ``st``-``wf`` against ``sf``-``wt``
     - 0.010 / 0.054
     - 0.024 / 0.096
   * - ``st``-Y against ``sf``-Y_N
     - 0.082 / 0.082
     - 0.104 / 0.085
   * - ``wt``-``p2`` against ``wf``-``m2``
     - no such nets
     - 0.059 / 0.154

No pair is within 0.05 fF. ``m1`` and ``m2`` each carry one more nfet
junction than ``p1`` and ``p2`` (MNb and MNbn), which no drawing removes, but
most of their excess is wire: ``m1`` joins the network's first contact to
the one beside MNb over 22 lanes of track 6, and ``m2`` its two contacts over
14 lanes of track 1. ``wf`` is heavier because its route from the sense
amplifier reaches further into the network (lanes 13 to 44 against 9 to 34
for ``wt``) and because ``sf`` and ``wf`` share 0.27 fF more coupling than
``st`` and ``wt``: in the core ``st`` leaves on track 6 through a jumper and
``sf`` on track 3 beside the ``wf`` route. The stick order of the sense
amplifier is mirrored, but its routes are not. Matching them, and the matched
padding of the lighter rail, come with rail balance in the XOR2 and MUX2
step (``signoff/pending``, ``plan:rail_balance``).

Delay and energy at the seed widths
-----------------------------------

signoff's ``and2`` bench (``python3 -m birail bench and2``) runs the
extracted netlist once per corner: every ordered pair of vectors in cascade
timing with B late, the thesis sequences, and each vector in setup timing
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
     - 152.57
     - 118.57
   * - ``ned_pct``
     - 4.82
     - 5.86
     - 1.85
     - 2.51
   * - ``nsd_pct``
     - 1.70
     - 2.11
     - 0.67
     - 0.97
   * - ``delay_ps``, worst in both timings
     - 164.1
     - 259.7
     - 309.9
     - 511.2

Before is ``signoff run signoff/birail.toml`` at commit 2d5056a (the
textbook network, 23 sites), after the same run at commit a138443. tt is
1.8 V and 25 C, ss 1.6 V and 100 C. With A late in place of B the drawing
reads 1.93% at tt and 2.16% at ss (``python3 -m birail bench and2 --late A``
on the same extraction), so B late stays the registered order, the worse one
at ss.

NED fell by a factor of 2.6 at tt and 2.3 at ss, and it is still over the
specification's 2.0% at ss. The rest is the layout's: with ideal capacitors
that make up each rail's deficit (``st`` 0.20, ``wt`` 0.40, Y 0.09, ``p1``
1.40 and ``p2`` 0.84 fF, ``--extra`` in the bench) the same extraction reads
1.23% at tt and 1.80% at ss, and with only ``p1`` and ``p2`` made up 2.36% at
ss, so the sense and source pairs matter most. The energy is 57% above the
first drawing's, of which the schematic network accounts for 41% (the energy
note) and the wiring of 30 sites for the rest; the worst delay is 1.9 times
the first drawing's. Both costs are for the sizing loop to win back from the
seed widths. ``ned_and2`` stays in ``signoff/pending`` with these figures.
