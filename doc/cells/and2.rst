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

We simulated the extracted netlist with the kit's combined models at tt and
ss. The bench follows the thesis conditions (A Low-Power 32 bit Datapath
Design, Section 2.1) except that the clock and every input are ideal sources:

- the cell has a VPWR supply of its own, with VPB tied to VPWR and VNB to
  VGND
- 4 fF on Y and on Y_N
- CLK with a 5 ns period, 50% duty and 60 ps edges
- rail inputs with 60 ps edges that return to zero 0.3 ns after the
  precharge edge and take the next vector 1.0 ns after it
- one settling cycle with (A,B) = 11, then 00, 01, 10 and 11 twice
- gear integration, reltol 1e-4 and a largest step of 5 ps

Delay runs from CLK at 50% to the rising output at 50%. The energy of a cycle
is the integral of the VPWR supply's power over one period, which starts
0.65 ns after a precharge edge so that every input is at zero at both ends.
It is averaged over the two cycles of each vector, and the table gives the
mean over the four vectors and its range.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18

   * - Figure
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - worst CLK-to-output delay (ps)
     - 161.0 (01)
     - 250.0 (01)
   * - least CLK-to-output delay (ps)
     - 129.7 (10)
     - 196.0 (10)
   * - energy per cycle from VPWR, mean (fJ)
     - 68.62
     - 55.14
   * - energy per cycle from VPWR, least to greatest vector (fJ)
     - 67.33 (11) to 69.81 (00)
     - 54.16 (11) to 56.21 (00)

These figures were made by ``python3 benches/and2_sizing.py tt`` and
``python3 benches/and2_sizing.py ss`` after ``python3 -m birail views and2``
and ``signoff extract signoff/birail.toml birail__and2_1``, at commit 5e6dbc6
(the drawing with two access points on every pin). The same benches at commit
95bb27d, before the pins were stretched, gave the same delays and at most
0.01 fJ more energy in this table.

The slow vectors are 01 and 11, whose rising rail discharges through two
series devices (MNan and MNb, or MNa and MNb). Vectors 00 and 10 discharge
``wf`` through MNbn alone. Y and Y_N rose in the cycles of their vectors only,
and the idle output stayed within 10 mV of ground.

The vectors with B = 0 draw more than those with B = 1. The range is 3.6% of
the greatest vector at both corners, more than the 2.0% NED bound. That row is
judged on the energy with the pins included and over every ordered vector
pair, so this range does not decide it.

What the figures leave out
--------------------------

- Pin energy of the inputs and the clock. The sources here are ideal, so the
  charge that the pins take is not counted. The vector bench step
  measures it as the charge into each pin while its driver holds it high.
- The NED over all ordered vector pairs, which also comes with that bench.
- Input slew from real drivers. The delays are taken from an ideal 60 ps
  clock ramp.
