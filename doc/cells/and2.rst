AND2 (birail__and2_1)
=====================

The AND2 is an SABL gate. While CLK is low both sense nodes (``st`` and
``sf``) are precharged high and both outputs are low. When CLK rises the
footer pulls ``z`` down, the differential pull-down network discharges the
sense node of the winning rail, and the cross-coupled pair completes the
swing. Exactly one output rises in every evaluation. The true side of the
network is A in series with B (``wt``-A-``n1``, ``n1``-B-``z``), and the false
side is A_N and B_N in parallel (``wf``-A_N-``n1``, ``wf``-B_N-``z``).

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
     - ``CLK & (B_N | A_N & B)``
   * - VPWR, VGND
     - power
     - supply and ground
   * - VPB, VNB
     - well
     - n-well and p-well

The rails must be monotonic (rising only) while CLK is high. Y_N is written
as the drawn network conducts: wf reaches z through B_N alone or
through A_N and then B, so when A_N arrives first Y_N waits for B. With both
pairs complete the function equals CLK & (A_N | B_N), but the form above
gives the B to Y_N arc that a late B needs.

Seed widths
-----------

All devices are ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` at
L = 0.15 um. The seed widths are chosen for speed. Mirrored pairs share one
width, and the network devices and the footer are sized one by one.

.. list-table::
   :header-rows: 1
   :widths: 22 26 10 12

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
   * - network, true side
     - MNa (A), MNb (B)
     - nfet
     - 0.84
   * - network, false side
     - MNan (A_N), MNbn (B_N)
     - nfet
     - 0.84
   * - footer
     - MNfoot
     - nfet
     - 1.68
   * - output pull-up
     - MPy, MPyn
     - pfet
     - 0.84
   * - output pull-down
     - MNy, MNyn
     - nfet
     - 0.42

The footer is drawn as two fingers of 0.84 um, and extraction keeps them as
two devices.

The cell is 11.04 x 3.33 um, which is 23 sites of the row.

Delay and energy at the seed widths
-----------------------------------

signoff's ``and2`` bench (``python3 -m birail bench and2``) runs the
extracted netlist once per corner: every ordered pair of vectors in cascade
timing with B late, the thesis sequences, and each vector in setup timing
for delay, with driver chains on every pin and 4 fF on each output. Energy
per cycle includes the CLK and data pins.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18

   * - Figure
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - ``energy_fj``, mean over the ordered pairs
     - 97.25
     - 75.21
   * - ``ned_pct``
     - 4.82
     - 5.86
   * - ``nsd_pct``
     - 1.70
     - 2.11
   * - ``delay_ps``, worst in both timings
     - 164.1
     - 259.7
   * - energy from VPWR per vector, 00 / 01 / 10 / 11
     - 65.1 / 63.9 / 67.1 / 63.0
     - 50.9 / 49.8 / 53.0 / 49.0
   * - CLK pin per cycle
     - 21.2
     - 16.3

The figures are from ``signoff run signoff/birail.toml`` at commit 2d5056a. NED is above the specification's 2.0%. Where it
comes from, and the network that removes it, are in
``doc/cells/and2_energy.rst``. The cell keeps this network until the dense
generator can draw the settled one within the tap pitch.
