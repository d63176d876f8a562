The birail row
==============

Every cell of the library sits in one row of our own, 3.33 um high, on the
site ``birail_site`` of 0.48 x 3.33 um (class CORE, symmetry Y). The numbers
below are the ones in ``birail/row.py``, and each kit rule they rest on is in
``rules/sky130.toml``. ``row.check`` compares them with the rule table every
time a cell is drawn, and the generator refuses to draw while it reports
anything.

Tracks and grid
---------------

Metal 1 runs horizontally on nine tracks at y = 0.185 + 0.37 k um, k = 0 to
8. Tracks 0 and 8 lie under the rails, so tracks 1 to 7 are free inside a
cell. The vertical grid for li1 pins and metal 2 is at the site centres,
x = 0.24 + 0.48 i um. The track pitch leaves 0.14 um between two metal 1
wires of 0.23 um (m1.2) and 0.2 um between two mcons (ct.2).

Every signal pin is on li1 and covers at least two crossings of a free track
with the vertical grid. At each of them the pin's li1 covers a whole mcon and
no metal 1 of another net lies within 0.14 um of a router's landing, so the
router has two access points. Where a pin's own bars cover only one such
crossing, the generator stretches one of them along its lane over the nearest
free track, and only where the stretched bar keeps li.3 from every other net.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - rails
     - VGND along y = 0 and VPWR along y = 3.33, metal 1 0.48 um wide centred
       on the cell edge, over a 0.17 um li1 strip with an mcon at every site
       centre
   * - n-well
     - from y = 1.665 um to 0.19 um past the top edge and both side edges
   * - p-well
     - from y = 0 to 1.665 um, labelled VNB
   * - n strip
     - y = 0.315 to 1.155 um, nfets grow upward from its bottom
   * - p strip
     - y = 2.175 to 3.015 um, pfets grow downward from its top
   * - finger
     - at most 0.84 um (one strip) and at least 0.42 um; at most 0.70 um on
       a shared lane
   * - lanes
     - gates and diffusion contacts sit on lanes 0.24 um apart, lane 0 at
       x = 0.48 um, the nearest lane position whose contact diffusion keeps
       the edge clearance, so that odd lanes are site centres
   * - diffusion break
     - at least three lanes between two runs, because the runs end on
       contacts whose diffusion reaches 0.125 um past the lane (licon.5a)
       and the two diffusions need 0.27 um between them (difftap.3)
   * - gate pads
     - poly contacts on track 4 between the strips, unless the description
       names another track for a device; on a shared lane the n gate's pad is
       on track 3 and the p gate's on track 5
   * - cell width
     - a whole number of sites

Implants and edges
------------------

Magic grows the n+ and p+ implants 0.125 um around diffusion (nsd.5a,
psd.5a) when it writes GDS, so implants cannot be drawn across the cell. We
keep every diffusion 0.315 um from every cell edge instead. The grown
implants of two neighbours, in any flip, are then at least 0.38 um apart
(nsd.2, psd.2), and diffusions at least 0.63 um apart (difftap.3). The
diffusion of a contact on lane 0 starts 0.595 um from the cell edge.

The n strip ends 0.51 um below the n-well (difftap.9 asks 0.34 um) and the
p strip starts 0.51 um above it (difftap.8 asks 0.18 um). The 1.02 um
between the strips holds the poly contacts of the gates, at the height of
track 4, 0.425 um from either strip (licon.14 asks 0.19 um).

A lane may hold an n gate and a p gate of different nets. Each then gets its
own poly line and pad, the n pad on track 3 and the p pad on track 5, which
are 0.41 um apart (poly.2 asks 0.21 um). Both pads keep licon.14 from fingers
of up to 0.705 um, so a device placed on such a lane folds with a finger
maximum of 0.70 um on the width grid, and ``row.check`` flags a maximum that
breaks licon.14 or one that a 0.01 um wider finger would still keep.

Cell abstracts
--------------

The technology LEF for this row is the one of OpenROAD-flow-scripts'
sky130hs platform, whose site ``unit`` has the same size and whose track
file matches our tracks. Our site LEF keeps SYMMETRY Y, and every cell LEF
has SYMMETRY X Y, so that the placer can use the flipped rows.

.. list-table::
   :header-rows: 1

   * - cells
     - LEF class
   * - logic cells
     - CORE
   * - ``birail__tap_1``
     - CORE WELLTAP
   * - ``birail__fill_1``, ``_2``, ``_4``
     - CORE SPACER

The sky130hs technology LEF has no well layers, and OpenROAD drops a whole
port whose geometry includes a well shape (ODB-0176). The LEF writer
therefore leaves every well shape out. VPB and VNB remain as pins without
geometry, so that the power grid's global connections still find them, and
the tap's VPWR and VGND ports hold only li1 and metal 1. ``tests/test_lef.py``
reads every committed cell LEF with OpenROAD against that technology LEF and
fails on any warning.

Taps
----

Row cells have no taps. ``birail__tap_1`` (two sites) ties the n-well to
VPWR and the p-well to VGND through a tap of one contact (0.41 um high) at
the top of the p strip and at the bottom of the n strip, each 0.94 um from
the n-well edge (difftap.10 and difftap.11). The block's tapcell step places
it in a checkerboard at 14 um pitch, so every device lies within 15 um of a
tap of its well.

Generator
---------

``birail.layout`` draws a description in four steps, one module each.

.. list-table::
   :header-rows: 1

   * - module
     - step
   * - ``stick.py``
     - lanes and folding: parses the stick order, folds each device into
       fingers of the least count of the right parity (odd between its drain
       and source, even between two contacts of one net) under the finger
       maximum of its lanes, and checks runs, terminals and breaks
   * - ``wiring.py``
     - diffusion, contacts, crossings, li1 jumpers, metal 1 routes and the
       li1 bars
   * - ``pads.py``
     - gate poly and pads, each judged against the diffusion drawn on the
       lanes around it, and the pins with their access points
   * - ``magic.py``
     - the Magic script that paints the cell and writes its LEF

A net contacted in both strips on one lane gets a single li1 bar across the
gap (a crossing) only where no gate lies on either neighbouring lane, because
a bar across the gap would come within 0.07 um of that gate's pad. A jumper
is an li1 bar on a lane with no gate and no contact in either strip (an empty
lane, a diffusion break or a spacer); it joins the contacts of its net on the
lanes beside it and takes route landings, so a net can cross the gap without
a contact of its own. Every such refusal is a sentence naming the lane and
the rule. ``python3 -m birail extract`` draws each cell, extracts it through
``signoff extract`` and prints, for every pair of mirrored nets, which rail
is heavier and by how much, with the coupling between pairs; the figures go
to ``build/extracted/CELL.rails.json``.
