AND2 energy study
=================

An SABL gate is meant to draw the same energy in every cycle, whatever the
data. We measure that with the vector bench (``python3 -m birail bench``):
every ordered pair of legal vectors in cascade timing, the late input 300 ps
behind the other, with its energy per cycle taken from VPWR and from every
input and clock pin. NED is (max - min) / max of the sixteen pair energies and
must stay at or under 2.0% at tt and ss. The first AND2 read 4.82% at tt and
5.86% at ss on its extraction. This note finds where that comes from, tries
the networks that could remove it, and settles the circuit that AND2 is now
drawn with.

Conditions
----------

Every figure here comes from ``birail.bench`` with the conditions that
signoff's ``and2`` bench uses: two-inverter driver chains on the data pins, a
chain ending in a 4x inverter on CLK, 4 fF on each output, a 5 ns period,
gear integration with reltol 1e-4 and a largest step of 5 ps. The study runs
leave out the thesis sequences, which do not enter NED. The study netlists
are:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - netlist
     - what it is
   * - schematic
     - the CDL of the candidate, no junction areas, no wiring
   * - diffusion
     - the same with ad = as = 0.29 W um2 and pd = ps = 2 (W + 0.29) um on
       every device, as a device with its own contact is drawn
   * - diffusion, 0.4 fF
     - the same with 0.4 fF from one net to VGND, each side of each
       mirrored pair in turn (one run per net)
   * - extracted
     - ``signoff extract`` of the drawn cell

A candidate that loses its function under any of these (the evaluating
output short of 0.9 Vdd, or the other above 0.1 Vdd, in any cycle) is
refused, however flat it is.

Where the first AND2's deviation comes from
-------------------------------------------

The first AND2 has the textbook network: A in series with B on the true
side, A_N and B_N in parallel on the false side. Per vector, with B late at
tt on its extraction, the energy splits as follows (mean of the four pairs
that end in the vector, fJ):

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - part
     - 00
     - 01
     - 10
     - 11
   * - VPWR in evaluation
     - 23.88
     - 23.86
     - 25.94
     - 22.80
   * - VPWR in precharge
     - 41.23
     - 40.05
     - 41.12
     - 40.24
   * - CLK pin
     - 21.24
     - 21.19
     - 21.19
     - 21.15
   * - A or A_N pin
     - 5.15
     - 5.60
     - 5.76
     - 5.30
   * - B or B_N pin
     - 5.80
     - 5.84
     - 5.82
     - 5.84
   * - total
     - 97.30
     - 96.53
     - 99.82
     - 95.33
   * - cross pfets in evaluation (fC)
     - 1.37
     - 1.37
     - 2.55
     - 1.38

Vector 10 is the heavy one. A arrives first and joins ``wt`` to ``n1``
while B_N, which will decide the false rail, is still low, so the sense
amplifier starts to lean to the true side and must be turned round when B_N
arrives. That is early propagation, and it shows as short-circuit charge
through the cross-coupled pfets (2.55 against 1.37 fC). The greatest and
least pairs (01 > 10 at 100.02 fJ and 01 > 11 at 95.20 fJ) differ by
4.82 fJ:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - part (greatest less least)
     - fJ
     - share
   * - VPWR in evaluation
     - 3.47
     - 72%
   * - of which cross pfets in evaluation (charge x Vdd)
     - 2.44
     - 51%
   * - VPWR in precharge
     - 0.88
     - 18%
   * - A and A_N pins (Miller charge)
     - 0.46
     - 9%
   * - CLK pin
     - 0.04
     - 1%

In precharge the inputs stay high for 150 ps after the clock falls, so the
network stays joined to ``wt`` and ``wf`` while they charge. ``wt`` and
``wf`` together draw 2.15 fJ more in the greatest pair, ``n1`` 1.33 fJ less
and ``z`` 0.68 fJ more (charge x Vdd, from the channel currents of the
devices on each node). The schematic with junction areas tells the same
story (4.35% at tt, extreme pairs 01 > 10 and 01 > 01, 67% of the difference
in evaluation, cross pfets 65%), and the bare schematic reads 3.26%. So most
of the deviation is the circuit, and the extraction adds to it. Padding a rail
cannot remove it, because the extreme pairs evaluate the same rail.

The figures in this section come from ``python3 -m birail bench and2
--corner tt --late B --nodes`` on the extraction of the first drawing and
from the same command with ``--schematic --diffusion --netlist`` on the
textbook candidate, read with ``python3 benches/and2_causes.py RUN
--per-vector``, at commit 1061c18.

Networks tried
--------------

The candidates are in ``benches/and2_candidates.toml``. All keep the sense
amplifier, equaliser and output inverters of AND2 and its seed widths.

.. list-table::
   :header-rows: 1
   :widths: 18 62

   * - network
     - change
   * - textbook
     - the first AND2: ``wt``-A-``n1``-B-``z``, ``wf``-A_N-``n1``,
       ``wf``-B_N-``z``
   * - series_bn
     - an always-on nfet in series with B_N, so both sides have two devices
       in series
   * - top_clocked
     - clocked nfets at the top of each side in place of the footer
   * - mirror_top
     - no early propagation with a mirror half (below), clocked nfets at the
       top of each side and a ``dt``-``df`` equaliser
   * - mirror_footer
     - no early propagation with a mirror half under the shared footer: B
       and B_N from ``m1`` and ``m2`` to ``z``, two always-off nfets from
       ``p1`` and ``p2`` to ``z``, and eight 0.42 um A/A_N devices that put
       the same kind and number of inner nodes on each side for every input
       edge
   * - mirror_precharged
     - mirror_footer with a CLK-gated 0.42 um pfet from VPWR to each of
       ``m1``, ``m2``, ``p1`` and ``p2``
   * - mirror_precharged_z
     - mirror_precharged with ``z`` precharged as well
   * - mirror_eq
     - mirror_footer with the four inner pfets fed from ``eq`` in place of
       VPWR, so the inner nodes swing to about 1 V only
   * - mirror_eq2
     - mirror_eq with pfets on ``m2`` and ``p2`` only

Each line below is one candidate, netlist and late input. For the 0.4 fF
lines the worst NED over every net that took the extra capacitance is given,
with that net; "fails" names the nets under which the function was lost.

.. include:: and2_study_table.rst

mirror_footer removes early propagation: with A late it is flat, and with B
late it reads 1.20% at tt and 1.52% at ss with junction areas. What is left
is the inner nodes. ``m2`` and ``p2`` stay joined to one side whenever either
A rail is high, so during the 150 ps overlap in precharge they charge to a
voltage that depends on the previous vector, and at the next clock edge
``m2`` sits at 0.012 or 0.171 V and ``p2`` at 0.170 or 0.012 V. When A
arrives the two sides then see slightly different charge and the sense
amplifier leans. In its extreme pairs (01 > 00 against 11 > 10, 0.92 fJ
apart) the whole difference is VPWR in evaluation, 97% of it short-circuit
charge through the cross-coupled pfets. The per-vector energies of
mirror_footer differ by 0.14 fJ only, so the deviation is a matter of the
previous vector, not of the data.

The remedy is to set every inner node to the same voltage before the clock
edge. Precharging them from VPWR (mirror_precharged) reads 0.00% in both
arrival orders at both corners, with and without junction areas, and keeps
its function under 0.4 fF on every net. The worst 0.4 fF case, 1.28%, is the
output rail, which rises in one vector of four for one rail and three for the
other, so any AND2 shows it and it is the layout's to keep balanced. Feeding
the pfets from ``eq`` (mirror_eq) costs 12% less energy but reads 0.75% at
ss with B late, and two pfets alone (mirror_eq2) leave 0.69% at tt.
The always-off nfets are not needed for balance once the inner nodes are
precharged: each input edge still joins one ``m`` node and one ``p`` node to
each side, and without them (mirror_precharged_nooff) the network reads at
most 0.06% with and without junction areas and at most 1.36% with 0.4 fF on
an output rail, with 27 devices and 3% less energy than mirror_precharged.

The circuits that fail are those of faults 21 and 22 of the design review:
the clocked switches at the top lose their function as soon as junction
areas are added, and mirror_top loses it under 0.4 fF on any rail.

Chosen circuit
--------------

AND2's network is settled as mirror_precharged_nooff: flat to 0.06% or
better on the schematic with junction areas in both arrival orders at both
corners, and its function held under 0.4 fF on either side of every pair.
mirror_precharged reads 0.00% where it reads up to 0.06%, which is far below
what layout will add, and it needs two more devices and 3% more energy. With
junction areas and B late the chosen network draws 98.9 fJ at tt against
69.9 fJ for the textbook network (41% more), and its worst delay is 216
against 127 ps at tt and 367 against 216 ps at ss. Both costs are for the
sizing loop to win back from the seed widths, which are chosen for speed.
The late input of the registered bench stays B: no order separates the
chosen network, and B was the worse order for every network that showed a
difference.

The generator of that step routed between lanes with horizontal met1 on
seven tracks and vertical li1 bars only, so every inner node had to sit at a
run end or between spacers to reach a track, and our first drawing of the
network took 81 lanes. That drawing is kept in
``doc/cells/and2_study/and2_precharged_nooff.toml``, numbered for that
generator. At 43 sites (20.64 um) it passed signoff's lvs, lef and abutment
checks, but signoff's drc of the fillers, which places them beside it
between taps, found diffusion more than 15 um from a tap (LU.2, LU.3). On
its own extraction it read:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - figure
     - tt, B late
     - ss, B late
     - tt, A late
     - ss, A late
   * - ``ned_pct``
     - 1.15
     - 0.95
     - 1.72
     - 1.49
   * - ``energy_fj``
     - 172.7
     - 132.6
     - 173.0
     - 134.6
   * - ``delay_ps``
     - 324
     - 538
     - 316
     - 533

These figures come from ``python3 -m birail bench and2 --corner tt ss --late
B`` and ``--late A`` after ``python3 -m birail views and2`` and ``signoff
extract`` in a clone at commit badc96f with that file as ``cells/and2.toml``.

The dense generator step drew the network at 30 sites, and the library's
AND2 is now that drawing. On signoff's run it reads 1.26% at tt and 1.07% at
ss with A late, the worse order on it, within the bound; its figures before
and after, and what its wiring still costs, are in ``doc/cells/and2.rst``.

Figures of the textbook drawing
-------------------------------

The registered bench on the extraction of the textbook AND2 (signoff's run
of ``python3 -m birail bench and2``, B late, in ``signoff run
signoff/birail.toml`` at commit 2d5056a):

.. list-table::
   :header-rows: 1
   :widths: 30 16 16

   * - figure
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - ``energy_fj``
     - 97.25
     - 75.21
   * - ``ned_pct``
     - 4.82
     - 5.86
   * - ``nsd_pct``
     - 1.70
     - 2.11
   * - ``delay_ps``
     - 164.1
     - 259.7
   * - ``rail_delta_st_sf_ff``
     - +0.034
     - +0.034
   * - ``rail_delta_wt_wf_ff``
     - -0.440
     - -0.440
   * - ``rail_delta_y_y_n_ff``
     - -0.071
     - -0.071

``st`` is the heavier sense node, and ``wf`` and ``Y_N`` are the heavier
rails of their pairs. With A late the same extraction reads 2.23% at tt and
2.71% at ss (the study run at commit 19a677f).

Runs
----

- Network table: ``python3 benches/and2_study.py --corner tt ss --workers 7``
  at commit 19a677f (``and2_study/study_19a677f.csv``), ``python3
  benches/and2_study.py mirror_eq mirror_eq2 --corner tt ss --workers 6``
  (``and2_study/mirror_eq.csv``) and ``python3 benches/and2_study.py
  mirror_precharged_nooff --corner tt ss --workers 7``
  (``and2_study/nooff.csv``), both on the bench of commit 1061c18; the
  table is written from the three files by ``python3 benches/and2_study.py
  --table``. The candidate file was the one committed with this note.
- Causes: ``python3 -m birail bench and2 --corner tt --late B --nodes`` with
  ``--schematic --diffusion --netlist`` for the candidates, read by
  ``benches/and2_causes.py``, at commit 1061c18.
