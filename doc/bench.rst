The vector bench
================

``birail.bench`` runs one ngspice session per cell and corner on the netlist
that ``signoff extract`` wrote, and prints every figure of the cell as
``name = number``. signoff runs it as the bench ``and2`` and judges
``ned_and2`` at tt and ss.

Session
-------

The session holds, in one transient with gear integration, reltol 1e-4 and
a largest step of 5 ps:

- every ordered pair of legal vectors, in the order of an Euler circuit of
  the complete digraph with self loops (one lead-in cycle and 16 measured
  pairs for AND2), in cascade timing
- the thesis sequences (alternating, one transition every two cycles, all
  zero, all one, on every data input at once), four cycles each after a
  lead-in cycle, once with the clock running and once with it held in
  precharge, in cascade timing
- each legal vector once in setup timing, after a lead-in cycle

In cascade timing the rails rise 150 ps after the evaluation edge, the late
input's 300 ps after the others, and fall 150 ps after the precharge edge.
In setup timing they fall 0.3 ns after the precharge edge and rise 1.0 ns
after it. Every data pin is driven by two minimum inverters from an ideal
60 ps ramp, CLK by a minimum inverter and a 4x one, and each output carries
4 fF. A cycle's energy window opens 0.25 ns before its evaluation edge, when
every input is at zero and the cell is at rest.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 28 60

   * - figure
     - definition
   * - ``energy_fj``
     - mean energy per cycle over the ordered pairs: VPWR over the window,
       plus Vdd times the charge into each pin while its driver holds it
       high (from the ideal source's rising ramp to its falling ramp)
   * - ``ned_pct``, ``nsd_pct``
     - (max - min) / max and population standard deviation over mean of
       the pair energies
   * - ``delay_ps``
     - worst 50% to 50% delay to the rising output, from CLK in setup
       timing and from the last rail to arrive in cascade timing
   * - ``delay_setup_ps``, ``delay_cascade_ps``
     - the same in each timing alone
   * - ``rail_delta_*_ff``
     - parasitic capacitance of the true net less the false one, for
       ``st``/``sf``, ``wt``/``wf`` and ``Y``/``Y_N``, with coupling counted
       as if the far net were grounded (device capacitance is left to the
       estimate)
   * - ``thesis_*_fj``
     - mean energy per cycle of each thesis sequence, ``_gated`` with the
       clock held in precharge
   * - ``vector_*_fj``
     - per vector, the mean of the pairs that end in it, split into VPWR,
       CLK and each data pin
   * - ``pin_a_*``
     - pin A's energy by pin charge and by its driver's own supply (the
       loaded chain less an unloaded copy), and their difference

The session fails on a non-zero exit, on "Timestep too small" and other
abort messages, on any error line, on a raw file that is missing, cut short
or garbled, and when any cycle loses its function (the evaluating output
short of 0.9 Vdd or another output above 0.1 Vdd). Every record is kept in
``vectors.json`` in the run folder and, for signoff's runs, in
``build/bench/``. Wall time and peak memory go to ``build/times.csv``.

Checks of the bench
-------------------

``tests/test_bench_sim.py`` holds the checks that need ngspice:

- A 10 fF capacitor on a data driver chain, switched ten times, reads
  N C Vdd squared through the pin charge within 2%, while the net charge
  over whole periods stays under 5% of it.
- A second deck with its own driver chains and ngspice's ``.meas`` runs the
  least and greatest pairs of the first AND2's schematic at tt with B late.
  It read 60.058 and 62.122 fJ and 99.6 and 93.7 ps against the bench's
  59.982 and 62.002 fJ and 99.6 and 93.7 ps, and the test asks for 5% on
  each energy, each delay and the spread of the two pairs. Two planted bugs
  applied to a copy of ``birail/bench.py`` must fail that comparison: the
  delay timed to the output's falling edge, and the pin charge taken while
  the driver holds the pin low.
- Pin A's energy by pin charge against its driver's supply: 1.908 against
  1.707 fJ per cycle (-10.5%) on that schematic. On the extraction signoff's
  runs printed +1.7% at tt and +15.9% at ss. The test bounds the difference
  at 20%.

These figures are from ``python3 -m pytest -s tests/test_bench_sim.py`` and
signoff's run at commit 2d5056a. The pure measures (vectors, raw files,
logs, netlist reading, picks of the worst and least) have their cases in
``tests/test_vectors.py``, ``tests/test_spice.py`` and
``tests/test_bench_units.py``.

Budget
------

A session on AND2 took 28 s at tt and 27 s at ss in ``signoff run`` at
commit 2d5056a (the two corners side by side), and 32 to 34 s alone at
commit 8d1fdb6, at 63 to 77 MB, against 90 s and 600 MB.
