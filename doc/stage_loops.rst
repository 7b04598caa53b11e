Loop stability
--------------

The folder stage contains seven feedback loops. Each is broken at one net, and
the stage_loops testbench measures its loop gain T with Tian's double
injection, which keeps the DC operating point of the closed loop. The bench
runs on the schematic and on the extracted netlist, at four input points, and
reports the phase and gain margins of every loop at every point.

Loops and break points
~~~~~~~~~~~~~~~~~~~~~~

A loop is broken by moving every gate on its net to a new probe net. The
drains, sources, wells and wiring capacitance stay on the original net, which
is the driven side of the break. The same rule finds the gates on the
schematic and on the extracted netlist, where nets are matched without regard
to case. Every loop of the table passes through its break.

=============== ====== =========================================================
Loop            Net    Gates moved to the probe side
=============== ====== =========================================================
wilson          WIN    MP1, MP3, MP5 and the gate capacitor MPCW
clamp           A      MP5R, MNCL, MNI, MPI (plain) or MP5R, MPFN, MNCA, MNI
                       (tracking)
regulator_6     X6     MNA6
regulator_78    X78    MNA78
input_diode     IIN    MN2, MN12A, MN12B
excess_diode    E      MN6, MN7, MN8, and MNSE in the tracking structure
reference_diode IREF   MNR, MN4
=============== ====== =========================================================

The four input points are given by the residue r in the IIN port current
r + P_i.

========== ==========
Point      r
========== ==========
zero       0
fold       I_max/4
mid_excess 3 I_max/8
full       I_max/2
========== ==========

Method
~~~~~~

A voltage source runs from the driven side x to the probe side y, and a
current source injects into x. Two AC analyses from 1 kHz to 10 GHz at 40
points a decade are run at each point: one with the voltage source at 1 and
the current source at 0, which gives the voltage V1 of x and the current I1
through the source from x to y, and one with the voltage source at 0 and the
current source at 1, which gives V2 and I2. With D = 2 (I1 V2 - V1 I2) + V1 + I2,
the loop gain is T = D / (1 - D). For a two-port with admittances y11 at x and
y22 at y this is T = (y12 + y21) / (y11 + y22), and T does not depend on the
direction of the break.

T is the return ratio. It is positive and real at low frequency for a negative
feedback loop, and the closed loop goes as 1 / (1 + T).

=================== ================================================================
Figure              Definition
=================== ================================================================
pm_LOOP_POINT       180 degrees plus the phase of T at the last downward crossing of
                    abs(T) = 1, with the phase unwrapped and taken modulo 360 into
                    (-180, 180]
gm_LOOP_POINT       -20 log10 abs(T) where the phase of T crosses an odd multiple of
                    180 degrees, the least over such crossings
fc_LOOP_POINT_mhz   frequency of that gain crossover
phase_margin_deg    least pm over loops and points
gain_margin_db      least gm over loops and points
ringing_LOOP        second swing of the net after a step, over the first, in percent
=================== ================================================================

A loop whose abs(T) stays below 1 has no crossover. Its phase margin is given
as 180 degrees and its gain margin as -20 log10 of the largest abs(T). A loop
whose phase does not reach -180 degrees within the sweep has its gain margin
taken from abs(T) at 10 GHz, with a note. A loop with abs(T) of 1 or more at
10 GHz is undecided, and both of its margins are given as 0 with a note so
that it fails its rows.

For the ringing, the loop is closed and a step of 1% of I_max is injected into
its net at the point of its least phase margin. The window is 60 periods of the
crossover frequency. Successive swings of a two-pole loop about the final value
shrink by its step overshoot, whatever zero the path to the net adds, so the
ratio of the second swing to the first is compared with exp(-pi zeta /
sqrt(1 - zeta^2)), where zeta follows from the phase margin of a two-pole loop
by tan(PM) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2). Only the first
pair of swings is used, because a slower loop elsewhere leaves a tail, and a
ringing under about 3% (a second swing under 0.1% of the step response) is
given as 0.

The bench is ``python -m chafold.loop_bench DESIGN``, a signoff command bench
with ``cell`` set to the stage. It reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER,
writes one deck a loop into $SIGNOFF_DIR, runs ngspice on one thread, one deck
at a time, and exits non-zero when ngspice fails or a table is missing, short
or garbled. The design file gives I_max, P_i and the sizes of the bench bias
and of the load, which are those of the stage_fold testbench
(``stage_bench.bias_lines`` and ``stage_bench.load_lines``). It must be the
design file of the netlist under test.

Hand calculation
~~~~~~~~~~~~~~~~

The input diode loop is checked by tests/test_loop_bench.py on the first cut
schematic (designs/fold_stage.json) at tt, at the fold. Only the cascode drain
and the gates load IIN, so above the pole of IIN the loop gain is
T = gm2 / (s C_iin), where C_iin is the gate capacitance of MN2, MN12A and
MN12B (cgg with both overlaps) plus the drain capacitance of MNC2. The cascode
source DIN adds a pole at (gm + gmb of MNC2) / C_din, and the drain
transcapacitance cdg of the long MN2 adds a right half plane zero at
gm2 / cdg2. The phase margin is then 90 degrees less the phase of the pole and
of the zero at the crossover. The values are the operating point of the same
run.

========================= ================================ =============
Quantity                  From                             Value
========================= ================================ =============
gm2                       MN2 at 20 uA                     87.5 uS
C_iin                     3 x 625 fF of gates, 9.6 fF of   1.886 pF
                          MNC2 drain
Crossover                 gm2 / (2 pi C_iin)               7.39 MHz
Cascode pole              292 uS over C_din = 64.5 fF      719 MHz
Right half plane zero     gm2 over cdg2 = 215 fF           64.7 MHz
Phase margin              90 - 0.6 - 6.5 degrees           82.9 degrees
========================= ================================ =============

The bench gives a crossover of 7.31 MHz and a phase margin of 82.8 degrees.
The test requires the crossover within a factor of 0.7 to 1.4 and the phase
margin within 5 degrees of the hand values, which catches a factor of two in
gm or C and a swapped sign of T.

Measured margins
~~~~~~~~~~~~~~~~

The second cut is the tracking structure of the provisional design
build/lead/fold6_stage_a.json (I_max = 58.2 uA), copied to
build/loops/fold6_stage_a.json and netlisted with ``python -m chafold
netlist``, and run by ``signoff sim build/loops/loops_a.toml stage_loops
--schematic --out build/loops/signoff_a``. The first cut is designs/fold_stage.json
on its extracted layout (capacitance only), run by ``signoff sim
build/loops/loops.toml stage_loops --out build/loops/signoff``. Each entry is
the least margin of the loop over the four points, in degrees and dB, with
the point.

=============== ================== ================== ================== ================== ================== ==================
Loop            Second cut tt      Second cut ss      Second cut ff      First cut tt       First cut ss       First cut ff
=============== ================== ================== ================== ================== ================== ==================
wilson          25.1 full, 6.4     25.4 full, 6.6     24.8 mid, 6.3      57.5 mid, 15.0     57.6 full, 14.9    57.4 mid, 15.1
clamp           88.8 zero, 37.1    88.7 zero, 38.7    88.7 zero, 34.0    11.5 mid, 3.2      15.3 mid, 4.3      7.0 mid, 1.8
regulator_6     37.6 zero, 9.6     41.3 zero, 11.1    32.3 zero, 7.6     37.8 zero, 9.8     40.0 zero, 11.2    34.6 zero, 8.0
regulator_78    59.4 fold, 14.6    62.7 fold, 16.1    54.1 fold, 12.6    44.2 fold, 11.0    48.4 fold, 12.2    38.4 fold, 9.3
input_diode     82.8 full, 18.4    82.9 full, 18.5    82.6 full, 18.3    82.1 full, 18.9    82.4 full, 19.0    81.9 full, 18.7
excess_diode    83.3 fold, 16.3    83.5 fold, 16.2    83.0 fold, 16.0    83.2 full, 13.4    83.4 full, 14.0    83.2 full, 12.6
reference_diode 80.1 zero, 15.4    80.3 zero, 15.6    79.8 zero, 15.2    79.1 zero, 15.9    79.2 zero, 16.0    78.9 zero, 15.7
=============== ================== ================== ================== ================== ================== ==================

The point named is that of the least phase margin. The gain margin is the
least over the four points and can lie at another point (mid stands for
mid_excess). The
Wilson loop of the second cut has the least margins of that design at every
corner, and the clamp of the first cut at mid_excess has the least of the
first cut. The second cut keeps the MPCW of the first cut (20/12 um) with
larger Wilson devices and currents.

The ringing at the point of the least phase margin agrees with the two-pole
prediction wherever the loop rings.

=============== ======================= ======== ==========
Loop            Run                     Ringing  Two-pole
=============== ======================= ======== ==========
wilson          second cut, tt, full    48.8%    48.7%
regulator_6     second cut, tt, zero    31.9%    31.8%
regulator_78    second cut, tt, fold    4.6%     9.3%
wilson          first cut, tt, mid      10.6%    11.0%
clamp           first cut, tt, mid      78.9%    72.8%
regulator_6     first cut, tt, zero     35.3%    31.6%
regulator_78    first cut, tt, fold     19.4%    24.2%
=============== ======================= ======== ==========

The three diode loops do not ring (0%) at any corner, in line with their phase
margins near 80 degrees. One pass of the bench took
36 s to 90 s a corner on the second cut schematic and 1.5 min to 2 min a
corner on the first cut extracted netlist, one ngspice process at a time.
The second cut has not been run on an extracted layout, because its layout
does not exist yet.
