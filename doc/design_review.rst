Design review table
===================

The plan had three design reviews, one before any design work, one when
the first cells landed and one at the fourth landing. The failing cases of
every round, with the figures measured for them, are in the document Design
review of the architecture plan (faults 1 to 9 in its first part, 10 to 22
in its section Review at the first landing, 23 to 29 in its section Review
at the fourth landing). Those figures came from decks outside this
repository, so they are not repeated here. This table gives, for each
fault, what we changed and the test, run or pending row that covers it. A
fault without a test or run stays as a row of ``signoff/pending`` until the
part it concerns is built. Faults 23 to 29 concern the routed block, the
flip-flop, the round slice and the pair pins, none of which is built, so
they stand only as rows there.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 40 36

   * - No.
     - Fault
     - Fix
     - Cover
   * - 1
     - Pin energy measured as net charge
     - A return-to-zero pin gives back over a period what it took, so the
       pin energy is the supply voltage times the charge into the pin while
       its driver holds it high (fault 13 replaced the driver-copy method).
     - ``tests/test_bench_sim.py::test_capacitor_reads_c_vdd_squared``
       (ten switchings of 10 fF read N C Vdd squared within 2%, and the net
       charge over whole periods stays under 5% of it), and the bench's own
       pin energy, ``birail.bench.pin_energy``.
   * - 2
     - Vdd squared on nodes charged through an nfet
     - Nodes that charge through an nfet carry C times Vswing over Vdd in
       the estimate, with Vswing calibrated per node class and corner.
     - Pending ``review:2`` until the estimate step.
   * - 3
     - Folded nfet fingers under the model floor
     - Our strips hold one finger of 0.84 um, and the description reader
       and the generator refuse a finger under 0.42 um.
     - ``tests/test_cell.py``: ``test_finger_floor`` (0.41 um refused,
       0.42 um accepted), ``test_finger_floor_after_folding`` (two
       placements of 0.82 um), ``test_fingers_at_strip_edge`` (0.84 um is
       one finger, 0.85 um three between drain and source),
       ``test_even_placement_floor`` (0.84 um is two fingers between two
       contacts of one net, 0.83 um refused) and ``test_odd_placement_floor``,
       and ``tests/test_layout.py``: ``test_finger_under_floor_refused``,
       ``test_odd_fold_under_floor_refused`` and ``test_even_fold_at_the_floor``
       (the same limits in the generator) and ``test_finger_count``. The
       penalty for a candidate that fails to draw comes with the sizing loop.
   * - 4
     - Equaliser fault crashes the build
     - Pairs are declared in the description, a net with one terminal is
       legal, and the fault patch deletes the device and its pair together.
     - ``tests/test_cell.py::test_stub_net``. The patch and its build test
       are pending ``review:4`` until the XOR2 and MUX2 step.
   * - 5
     - Single-rail Liberty functions contradict the rail arcs
     - Every output is a positive function of CLK and the rail pins.
     - The AND2 Verilog model, judged by signoff's logic check in CI. Liberty
       and its arcs are pending ``review:5`` until the characteriser step.
   * - 6
     - CI over 60 minutes on 2 cores
     - One bench session per cell and corner, one spec row per cell and
       figure, a 5 x 5 characterisation grid, and a CI budget on 2 cores.
     - ``make ci-time`` runs CI under ``taskset -c 0,1``, records the time in
       ``build/times.csv`` and fails past 60 minutes. Each bench session
       writes its wall time and peak memory there too. The characterisation
       budget is pending ``review:6``.
   * - 7
     - Seed comparison misses at ss by construction
     - The loop holds the worst delay at tt and ss 1% under the seed's, and
       the rows are ratios of optimised over seed.
     - Pending ``review:7`` until the sizing loop step.
   * - 8
     - 2% NED leaves 0.15 fF for layout
     - A rail capacitance budget for every pair and matched padding stubs.
     - Pending ``review:8`` until the XOR2 and MUX2 step.
   * - 9
     - Clock-gated sets taken as leakage only
     - The estimate error is also reported on the clock-gated sets, as a
       stretch row.
     - The bench runs the thesis sequences with the clock held in
       precharge and prints their energy (``thesis_*_gated_fj``). The
       estimate's gated error is pending ``review:9`` until the estimate
       step.

Review at the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 40 36

   * - No.
     - Finding
     - Fix
     - Cover
   * - 10
     - Row cells cannot be placed in flipped rows
     - Every cell LEF has SYMMETRY X Y, and the site keeps SYMMETRY Y.
     - ``tests/test_lef.py``: ``test_committed_lefs_read_clean`` (every
       master as OpenROAD reads it) and ``test_symmetry_y_alone_is_refused``.
   * - 11
     - The tap's supply ports vanish in OpenROAD
     - The LEF writer leaves well shapes out of every port, so the tap's
       VPWR and VGND hold only li1 and metal 1.
     - ``tests/test_lef.py``: ``test_tap_supply_ports_keep_their_metal`` and
       ``test_well_shape_in_a_supply_port_fails_the_read`` (ODB-0176 fails
       the read).
   * - 12
     - The routed GDS puts the routing on the wrong layers
     - The block platform carries layer tags that KLayout 0.30 reads.
     - Pending ``review:12`` until the first routed block.
   * - 13
     - The driver-copy pin energy reads high on a capacitor
     - Pin energy is the pin charge while the driver holds the pin high.
     - ``tests/test_bench_sim.py::test_capacitor_reads_c_vdd_squared``.
   * - 14
     - AND2 deviates by more than the bound before layout
     - The bench splits the energy per vector by supply and pin, and AND2's
       circuit is settled on the schematic before the dense redraw.
     - ``doc/cells/and2_energy.rst``: the split per vector and per node,
       the networks tried, and the settled network, which the library now
       draws. The NED row is judged by signoff's ``and2`` bench, which read
       1.26% (tt) and 1.07% (ss) with A late in the run at commit 463f0bc. The refusal of
       a non-positive rail budget and the loop's NED constraint are pending
       ``review:14``.
   * - 15
     - AND2 uses half the density it could, with unequal rails and one
       access point a pin
     - Every signal pin covers two free track crossings. The generator has
       li1 jumpers on empty, break and spacer lanes, pads judged by the
       diffusion around them, shared lanes, even folding and the nearest
       first lane, and AND2 is redrawn in the settled network at 30 sites.
       After each extraction ``python3 -m birail extract`` prints which rail
       of every pair is heavier.
     - Pins: ``tests/test_lef.py::test_one_access_point_is_refused`` and the
       access point tests beside it. Features: the jumper, pad, shared lane,
       even fold and lane 0 tests of ``tests/test_layout.py``,
       ``tests/test_stick.py`` and ``tests/test_row.py``, each with a case
       just past its limit; the pair table in ``tests/test_rails.py``. The
       30 sites miss the contacted-pitch bound of 23 and only ``st``/``sf``
       is within 0.05 fF (``doc/cells/and2.rst``), so ``review:15`` and
       ``plan:dense_generator`` stay pending.
   * - 16
     - Own checks that cannot fail, and own re-judging of signoff's checks
     - The generator's spacing, notch and short pass and the committed-CDL
       test are removed. Every branch of the stick parser, the folding, the
       pad placement, the row check, the rule reader and the bench scripts
       has a case just past its limit. The bench scripts of that landing
       have since been replaced by the vector bench, whose measures have
       their own cases.
     - ``tests/test_stick.py``, ``tests/test_row.py``,
       ``tests/test_rules.py``, ``tests/test_layout.py``,
       ``tests/test_bench_units.py``, ``tests/test_spice.py`` and
       ``tests/test_vectors.py``.
   * - 17
     - Cascade timing breaks the sampling cells
     - The flip-flop and converter benches hold their data valid before the
       sampling edge.
     - Pending ``review:17`` until the flip-flop and round slice steps.
   * - 18
     - Two full timings break the session budget
     - Pair sequences in cascade timing, setup timing for delay alone.
     - ``birail.bench.plan``: the ordered pairs and the thesis sequences in
       cascade timing, the single vectors in setup timing
       (``tests/test_bench_units.py``, the plan tests). One session per
       corner took 46 to 51 s and at most 63 MB under signoff on the first
       AND2 (``build/times.csv`` of the run at commit 1061c18).
   * - 19
     - Shared lanes cannot hold every width the loop may choose
     - A lane that holds an n gate and a p gate of different nets has its
       pads on tracks 3 and 5 and a finger maximum of 0.70 um, which
       ``Cell.fold`` gives for each device from the stick order, so the
       generator folds by it and the sizing loop can bound its widths by it.
     - ``tests/test_row.py`` (the maximum against licon.14 and the pad
       tracks, and a 0.01 um wider finger flagged), ``tests/test_cell.py``
       (``test_shared_lane_fold``, ``test_fingers_under_a_lower_maximum``) and
       ``tests/test_layout.py`` (``test_shared_lane_holds_one_0_70_finger``,
       ``test_shared_lane_refuses_0_71_folded_into_three``,
       ``test_shared_lane_folds_alike``, ``test_shared_lane_draws``).
   * - 20
     - Pin charge and the driver's supply disagree on a Miller pin
     - The bench compares the two at one point and states the difference.
     - Every bench run prints ``pin_a_charge_fj``, ``pin_a_supply_fj`` and
       their difference for pin A, driven from its own supply beside an
       unloaded copy of its chain. ``tests/test_bench_sim.py``
       asserts the difference stays within 20% and prints it.
   * - 21
     - A 1% schematic target for AND2 has no known circuit
     - No schematic target beyond the specification's bound, every attempt
       kept with its figures, each input late in turn.
     - ``doc/cells/and2_energy.rst`` keeps every network tried with each
       input late in turn.
   * - 22
     - The flattest clean schematics fail once diffusion and imbalance are
       added
     - A circuit is chosen with diffusion areas, both arrival orders and
       0.4 fF on either side of each pair, and must keep its function.
     - ``doc/cells/and2_energy.rst``: every network under junction areas
       and 0.4 fF on each side of each pair, at tt and ss; the settled
       network kept its function in every case.

Cases from the second review
----------------------------

A second reading of the plan raised three more cases.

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
     - Held. In cascade timing on the extracted first AND2 at tt with B
       late, ``z`` drew 2.45 to 2.86 fC and ``n1`` 0.93 to 1.67 fC in
       precharge depending on the vector, and the pairs spread by 4.82%
       (``python3 -m birail bench and2 --corner tt --late B --nodes`` at
       commit 1061c18).
     - Covered: the registered bench runs every ordered pair in cascade
       timing.
   * - 2
     - Flip-flop hold taken with D_N rising as D falls is too short, because
       D falling alone leaves no path from ``wt`` or ``wf`` to ``z``.
     - Not simulated. The flip-flop is not drawn yet.
     - Open, pending ``case:2``. Hold is to be characterised with the high
       rail falling and the other held low as well as with the swap, and the
       longer kept.
   * - 3
     - AND2's Y_N written as ``CLK & (A_N | B_N)`` rises in Verilog before the
       circuit can, and Liberty has no B to Y_N arc.
     - Held. On the extracted AND2 with (A,B) = 01, Y_N rose 159.4 and
       156.8 ps after B at tt when B came 300 and 800 ps after A_N, and
       250.6 and 239.5 ps after B at ss, so Y_N waits for B. Run (a script
       since retired into the vector bench):
       ``python3 benches/and2_late_b.py tt`` and ``ss`` after
       ``python3 -m birail views and2`` and
       ``signoff extract signoff/birail.toml birail__and2_1``, at commit
       5e6dbc6. The script exits non-zero unless Y_N rises after B in both
       cycles.
     - Fixed. Y_N is ``CLK & (B_N | A_N & B)`` in the description and the
       Verilog model, so Liberty will carry a B to Y_N arc. AO22's Y_N is to
       be read from its drawn network in the same way (its row in
       ``signoff/pending``).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Finding
     - Change
     - State
   * - A loads its driver more than A_N, so AND2's NED figures cover 4 fF
       loads only
     - The AND2 note names A the heavier rail and says an AND2 driving
       another fails 2.0% at tt
     - Documented, circuit unchanged
