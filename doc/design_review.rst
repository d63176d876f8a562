Design review of the plan
=========================

The nine faults below were found in a review of the plan before any design
work began. Most failing cases come from small pre-layout ngspice decks of
AND2 and AO22 with the kit's combined models and 4 fF loads. The plan has
been corrected for each fault, and the last column names the test or stage
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 8 28 20

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - Pin energy measured as net charge
     - A return-to-zero pin gives back over a period the charge it took
       (CLK takes 4.85 fC on its rise and -0.002 fC net). The clock and input
       energy (8.7 fJ and 6.8 fJ) dropped out of ``energy_fj``, about a
       quarter of the 62.5 fJ per cycle at tt.
     - High
     - Every input and clock driver chain has its own supply, and an unloaded
       copy of each chain runs in the same deck. The pin energy is the
       difference, checked against a known capacitor at C times Vdd squared
       per rising edge.
     - Stage 2 (vector bench). Listed in ``signoff/pending`` until then.
   * - 2
     - Vdd squared on nodes charged through an nfet
     - ``wt``, ``wf``, ``eq``, ``z`` and the inner DPDN nodes end precharge
       at about 1.1 V (tt) and 0.9 V (ss). Counting them at C times Vdd
       squared overstates AND2 by 18 to 25% and AO22 by 27%, which fails the
       10% estimate row on a clean copy.
     - High
     - From the first version such nets carry an effective capacitance of
       C times Vswing over Vdd, with Vswing per node class calibrated per
       corner beside gn, gp, dn and dp. The 10% bound stays.
     - Stage 5 (net-transition estimate). Listed in ``signoff/pending``
       until then.
   * - 3
     - Folded nfet fingers under the model floor
     - On the kit's 3.33 um row (0.74 um nfet strip) a 0.80 um footer folds
       into two 0.40 um fingers, which pass the 0.36 um rule and LVS.
       Extraction keeps each finger, and ngspice finds no valid model at
       W = 0.40 or 0.41 um, which stops the optimiser.
     - High
     - Our row's strips hold 0.84 um per finger, and the generator refuses
       any finger under 0.42 um. A candidate that fails to draw, extract or
       simulate counts as a penalty, and five failures stop the run.
     - ``tests/test_cell.py::test_finger_floor`` (0.41 um refused, 0.42 um
       accepted) and ``tests/test_layout.py::test_finger_count`` (widths
       just under and just over one 0.84 um strip).
   * - 4
     - Equaliser fault crashes the build
     - Deleting one equaliser half made the description checker reject the
       broken pair and the stub net ``eq``. ``make cells`` then failed before
       any NED was simulated, and signoff counts such a crash as no catch.
     - High
     - Pairs are declared in the description, and the patch deletes the
       device together with its pair declaration. A net with one terminal is
       legal, and a pytest case builds a copy with each fault patch applied.
     - ``tests/test_cell.py::test_stub_net`` (a net with one terminal is
       accepted). The fault patch and its build test come in stage 2
       (vector bench) and are listed in ``signoff/pending`` until then.
   * - 5
     - Single-rail Liberty functions contradict the rail arcs
     - Y_N = ``CLK & !(A & B)`` is negative unate in A and B and does not
       use A_N or B_N, while the planned arcs run from A_N and B_N and rise
       only. signoff's Liberty check finds arcs from unused pins and misses
       A to Y_N, which cannot be measured under ``precharge = "!CLK"``.
     - High
     - Every output is a positive function of CLK and the rail pins (for
       AND2, Y = ``CLK & A & B`` and Y_N = ``CLK & (B_N | A_N & B)``, see
       case 3 below). The
       converter carries setup and hold on A against the rising edge of CLK
       and passes signoff and OpenSTA alone before it enters the block.
     - The AND2 Verilog model uses positive rail functions, and signoff's
       logic check of it runs in CI from stage 1. Liberty and its arcs come
       in stage 3 and are listed in ``signoff/pending`` until then.
   * - 6
     - CI over 60 minutes on 2 cores
     - The plan's budgets give about 44 CPU minutes of characterisation, 34
       of spec benches and 34 of fault copies, at least 74 wall minutes on
       2 cores with the block and installs. AO22's 337-cycle bench took 80 s
       and 415 MB against budgets of 60 s and 300 MB.
     - High
     - Each cell and corner has one bench session and each figure its own
       spec row, characterisation uses a 5 x 5 grid, and ``.save`` keeps only
       supplies, sense nodes and outputs. The bench budget becomes 90 s and
       600 MB, and ``make ci-time`` records the CI time under
       ``taskset -c 0,1`` against 60 minutes.
     - ``make ci-time`` records the 2-core CI time from stage 1 on. The
       bench and characterisation budgets it bounds come in stages 2 and 3,
       and the fault is listed in ``signoff/pending`` until then.
   * - 7
     - Seed comparison misses at ss by construction
     - The loop held delay equal to the seed's at tt, while the rows judge
       the worst delay at tt and ss. The nfet stack slows 1.50 to 1.55 times
       from tt to ss and the pfets 1.24 times, so a resized AND2 lands 2 to
       3% slower at ss (CLK to Y_N at tt and ss, seed 107.6 and 166.3 ps,
       narrower sizing 118.3 and 188.5 ps).
     - High
     - The loop holds the rows' ``delay_ps`` at tt and at ss 1% under the
       seed's, and the full bench confirms both corners before widths are
       written. The rows are ratios of optimised over seed, at most 1.0.
     - Stage 6 (sizing loop). Listed in ``signoff/pending`` until then.
   * - 8
     - 2% NED leaves 0.15 fF for layout
     - The pre-layout AND2 already has an NED of 1.2% (tt) and 1.0% (ss),
       because ``z`` and ``n1`` recharge only while the previous inputs are
       still high. The remaining 0.49 fJ is 0.15 fF (about 2.5 um of met1),
       and AND2's series and parallel sides cannot be mirrored.
     - Medium
     - Each rail pair gets a capacitance budget from the bound and the
       measured pre-layout NED, and the generator pads the lighter rail with
       a matched stub until ``rail_delta_ff`` is within it. Faults are
       planted on XOR2, whose rails mirror.
     - Stage 2 (vector bench). Listed in ``signoff/pending`` until then.
   * - 9
     - Clock-gated sets taken as leakage only
     - With the clock held in precharge the inputs still switch, one rail
       per pair per cycle. A 0.42 um gate takes 0.95 fC, and gated AND2 draws
       at least 3.4 fJ per cycle at its pins, about a thousand times its
       leakage.
     - Medium
     - The estimate error is also reported per cell on the gated sets
       (``estimate_gated_error_pct``, a stretch row beside the binding
       full-activity row). Gated AND2 is the check point for the input-pin
       term.
     - Stage 2 (vector bench). Listed in ``signoff/pending`` until then.

The corrected design is described in birail architecture (sections The row,
Benches and figures, The net-transition estimate, The sizing loop, Rail
balance, Sign-off and Budgets). A fault without its cover stays as a row in
``signoff/pending``, and the row is removed when the test named here exists.

Cases from the second review
----------------------------

A second reading of the plan raised three more cases. Each was run in the
shortest simulation we have, or is kept open until the part it concerns is
built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Case
     - Claim
     - What we found
     - State
   * - 1
     - NED measured with inputs that arrive 1.0 ns into precharge hides the
       energy of ``z`` and ``n1``, which recharge only in a short overlap when
       the inputs come from precharge gates on the same clock.
     - Not simulated. It needs the vector bench with every ordered vector
       pair, which does not exist yet.
     - Open, listed in ``signoff/pending`` (``case:1``) for stage 2, where
       the ordered pairs are also to be run with inputs from precharge gates.
   * - 2
     - Flip-flop hold taken with D_N rising as D falls is too short, because
       D falling alone leaves no path from ``wt`` or ``wf`` to ``z``.
     - Not simulated. The flip-flop is not drawn yet.
     - Open, listed in ``signoff/pending`` (``case:2``). Hold is to be
       characterised with the high rail falling and the other held low as
       well as with the swap, and the longer kept.
   * - 3
     - AND2's Y_N written as ``CLK & (A_N | B_N)`` rises in Verilog before the
       circuit can, and Liberty has no B to Y_N arc.
     - Held. On the extracted AND2 at tt with (A,B) = 01, Y_N rose 159 ps
       after B whether B came 300 ps or 800 ps after A_N (at ss 251 ps and
       240 ps), so Y_N waits for B. Run: ``python3 benches/and2_late_b.py tt``
       and ``ss`` at commit 044f54c, after ``make extract``.
     - Fixed. Y_N is ``CLK & (B_N | A_N & B)`` in the description and the
       Verilog model, so Liberty will carry a B to Y_N arc. AO22's Y_N is to
       be read from its drawn network in the same way (its row in
       ``signoff/pending``).
