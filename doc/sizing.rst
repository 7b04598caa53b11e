Sizer
=====

The sizer chooses the device sizes, currents and pedestal of the folder stages
of an N-bit chain for least layout area, within the error budget, the
settling and supply budgets and the headroom of every stack at every corner.
It evaluates one model of the chain (chafold.sizing) on arrays of candidate
points, so that the least-area search (chafold.sizer) and the brute-force
grid (chafold.grid) judge a point by the same constraint functions.
``python -m chafold size --bits N`` sizes both stage structures, writes one
design file a stage class under designs/sized/ and the generated report part
doc/sizing/foldN.rst, and ``make`` runs it for 4 to 7 bits.

Model
-----

Folding law
~~~~~~~~~~~

chafold.folding holds the ideal chain in numpy (bits, Gray decoding, codes and
residues) and one stage of the folding law in sympy. Every current ratio of a
stage carries a relative error: the x2 input mirror, the two Wilson copies
into R and into IOUT, the I_max/2 copy, the pedestal sinks, the excess
pedestal source, the x2 excess mirror and the output pedestal. The partial
derivatives of the stage law are composed along the chain at each ideal
transition, and the implicit derivative of the toggling stage's zero excess
gives the move of every transition per unit of each ratio error. The DNL and
INL weights follow from the terminal-based definitions of the specification.
A 1% error of the stage 1 or of the stage 2 I_max/2 copy moves the DNL at
codes 31 and 32 by 0.31 and 0.32 LSB (tests/test_folding.py). A 1% error of
the stage 2 Wilson copy into IOUT gives 0.48 LSB in this model.

Error budget
~~~~~~~~~~~~

A device's relative current error at a fixed gate voltage has the variance
((gm/ID A_VT)^2 + A_beta^2)/(W L), with A_VT and A_beta read from the kit's
mismatch library at run time. The ratio errors are sums of device errors
(chafold.budget lists the devices and their weights), so the DNL of every code
has a first-order sigma from the weights. The copies of fold_ref and the bias
diodes of VBN and VBP are counted as devices of the stage's groups. The
systematic ratio errors come from the drain-voltage differences of the
cascoded mirrors at the fold, each times gds/ID of the mirror device and
gds/gm of its cascode, with the Wilson's output resistance taken as gm ro^2/2.
The bit offset is zero in this model, because the bit and the fold share the
sign of the excess at the clamped node R.

The areas of the matched groups follow a Lagrange split of the variance on
each group's worst code, and one scale on every area is then set so that the
union bound on the share of dies whose DNL exceeds dnl_mc_lsb at some code
meets 0.5% at the worst corner, with that corner's systematic DNL set aside.
The split is a rule of the model, not the exact optimum of the union bound.
budget.monte_carlo draws 20,000 dies of the numpy chain with a fixed seed and
checks the analytic sigma (tests/test_budget.py).

Device sizes
~~~~~~~~~~~~

Every matched group has a gm/ID at its fold current: one value for the input
mirror, one for the other NMOS groups (I_max/2 copy, pedestal sinks, excess
mirror) and one for the PMOS groups (Wilson bottom devices, excess pedestal
source). The input mirror has its own, because its gate level at the
pedestal current is the drain level of the previous stage's excess cascodes. With the
area from the budget, the length follows from the gm/ID tables at tt 27 C
and the width is area over length. Mirror inputs and outputs share their
length. Cascodes have the width of their mirror device and a length of 1 um,
the Wilson top devices two thirds of the bottom width, and the comparator,
clamp, regulators and compensation keep the first-cut sizes. A point whose
length falls outside the tables (0.45 um to 20 um) is not a candidate.

Free variables
~~~~~~~~~~~~~~

============ ============== ==================================================
Knob         Range          Meaning
============ ============== ==================================================
gm_id_in     3 to 14 /V     gm/ID of the input mirror at the fold
gm_id_n      3 to 14 /V     gm/ID of the other matched NMOS at the fold
gm_id_p      3 to 12 /V     gm/ID of the matched PMOS at the fold
i_max_ua     10 to 120 uA   I_max of stages 1 and 2 (stage class a)
taper        0.5 to 1       I_max of stage 3 (class b) over class a, and of
                            stages 4 on (class c) over class b
pedestal_ua  2 to 40 uA     interface pedestal P_i of every stage
buffer_ua    5 to 80 uA     bias of each gate buffer (buffered structure)
rppd_w_um    0.5 to 4 um    width of the rppd units of fold_gm's R and
                            fold_ref's 2R
============ ============== ==================================================

The widths and lengths of the matched groups of every stage class follow
from these knobs and the error budget (one area scale, the Lagrange split and
the gm/ID of each group), so they are not free on their own. The input mirror
ratio follows the taper (2 I_max of a stage over I_max of the stage before),
the excess pedestal is half the interface pedestal, and the rppd length
follows from R = 1.5 V / I_max. The model leaves out:

- the extra pedestal source that a taper below 1 needs at the output of a
  stage (its current is in the chain, its devices are not),
- the sharing of the VBN and VBP bias diodes of fold_bias between the stages
  (each stage counts its own copy, and the errors are taken as independent),
- the 3 nm width and length mismatch of the kit (dw_mm and dl_mm), which
  adds about 4% to the current variance of the 8 um long input devices of the
  6-bit buffered chain and about half again to that of its 4.4 um long Wilson
  devices, so the yield at the sizes found is optimistic,
- the loop stability of the clamp, the Wilson and the buffers, which the
  stage_loops testbench of the stage's second cut must show.

Settling
~~~~~~~~

Every signal node is a pole with the gate and junction capacitance of the
tables at its devices' operating point and the wiring capacitance of the
extracted first-cut stage. A diode node settles by the large-signal integral
of ``C / (gm(I) |I_final - I|)`` from the start current to its tolerance, with
gm(I) on the EKV interpolation fitted to the tables. WIN and VGP are held by
the Wilson loop at 0.64 and 2.8 times the gm of one bottom device, the ratios
measured on the extracted stage. A buffered node (the structure with buffers)
is driven by a source follower whose bias is a knob, with the input node's
capacitance set for about 60 degrees of phase margin; its gate node slews on
the follower's bias when the current falls. Node A slews across the clamp's
dead zone (1.7 V on 5 uA up and 25 uA down) when the excess changes sign, and
across 0.15 V in the structure with the fixed clamp.

A stage's nodes form a cascade: the slowest node's own settling sets the tail
and every other moving node adds its time constant (the Elmore sum), or its
own settling time where that is shorter. The chain is one cascade of all its
stages. The final code needs every stage's excess on its final side, so a
stage's input must settle only to the margin of its own excess and of every
excess after it, divided by the gains on the way; at the centre of a code
this comes to 2^k times half an LSB at stage k's output, because the LSB
stage always decides a transition half an LSB away. While stage 1 moves, the
residues after it are taken to sweep through their range, so every stage
recovers from the last extreme that its input reaches on a straight path from
the start to the end level. The chain has settled when its last bit has. The
steps are the full-scale steps up and down between T_1 - LSB/2 and
T_(2^N - 1) + LSB/2 of the ideal chain, and the steps from both ends to the
centres of the codes beside the first fold of every stage. A stage alone is
judged as stage_fold judges it, by its residue within half an LSB.

Supply, headroom and area
~~~~~~~~~~~~~~~~~~~~~~~~~

The supply is the largest total VDD current of all stages over the input
range, with the resistor corner's change of I_max. The saturation margins are
the VDS - VDSAT of every mirror, cascode and Wilson device at its worst
current, at tt, ss and ff and at the 3.0 V crossings of the operating range,
with the rectifier's pass voltage (R above E) and the drive of A above its
driver's VDSAT. The area is the sum of W L over the chain's devices and the
rppd units of R and 2R, times the layout factor of the first-cut stage: 23,088
um2 drawn on 4,335 um2 of gate, 5.33.

Structures
~~~~~~~~~~

========= ==================================================================
Structure Difference from the first cut
========= ==================================================================
plain     none: diode-connected matched gates and the two-sided clamp
buffered  a source follower drives the gates of the input mirror, an
          active-input stage drives those of the excess mirror, the clamp
          node swings 0.15 V across the fold (S3), and R tracks E 0.3 V above
          it (S5)
========= ==================================================================

Prediction against simulation
-----------------------------

The model was evaluated at the sizes of designs/fold_stage.json (the plain
structure, an ideal IREF and the bench bias, as the stage_fold testbench has
them) and compared with simulations of the extracted first-cut stage at tt.
tests/test_prediction.py holds the measured figures and the comparisons; a
comparison that misses its factor stays in as an expected failure.

========================= ============ ============ ========= ===================================================
Figure                    Model        Simulation   Ratio     Simulation run
========================= ============ ============ ========= ===================================================
Stage 1 fold sigma        0.248 LSB    0.22 LSB     1.13      ``signoff sim signoff/stage.toml stage_fold --corner
                                                              tt --samples 10``
Systematic fold error     +0.0024 LSB  +0.0010 LSB  2.4, miss ``signoff sim signoff/stage.toml stage_fold --corner
                                                              tt``
Supply of one stage       205 uA       205.1 uA     1.00      the same run
Least saturation margin   69.9 mV      76.9 mV      0.91      the same run (MN12A in both)
Settling, full range      287 ns       204.8 ns     1.40,     the same run (top to zero is the slowest step in
                                                    miss      both)
Settling beside the fold  268 ns       222.3 ns     1.21      the same run
Settling, full range,     211 ns       155.8 ns     1.36      stage_fold deck written for i_ped_ua = 20 on the
P_i = 20 uA                                                   same extracted netlist
Settling beside the fold, 203 ns       181.8 ns     1.12      the same run
P_i = 20 uA
Supply, P_i = 20 uA       290 uA       290.1 uA     1.00      the same run
Time constant of E        59.4 ns      61.2 ns      0.97      benches/stage_nodes.sp on the extracted netlist,
                                                              r0 = 0
Time constant of IIN      32.8 ns      33.8 ns      0.97      the same run
========================= ============ ============ ========= ===================================================

The full-range settling misses the factor of 1.4 by 0.002. The model is
slow on the steps whose excess node falls to the pedestal (top to zero,
top to half an LSB below the fold), where the simulated residue settles
faster than the E node alone: the tails of the Wilson copy and of the excess
mirror have opposite signs at IOUT and partly cancel, which a cascade of
poles cannot show. The systematic fold error is the sum of four terms of
about 0.004 LSB each (input mirror, Wilson copy into R, I_max/2 copy and
pedestal sinks) that nearly cancel, so a model with each term right to
about a third cannot give the sum within a factor of 2. Its sign and its rise
with the pedestal (0.025 LSB predicted and 0.0069 LSB simulated at 20 uA)
follow the simulation.

The buffered-node model was compared with benches/buffered_mirror.sp, one x2
mirror of three 20/10 um NMOS stepped between 10 and 30 uA with the outputs
at 1.65 V, and a source follower of w=10u l=0.5u ng=2 on the gates
(settling to 0.3125 uA, tt):

=============================== ============== ==============
Mirror                          Model, up/down Bench, up/down
=============================== ============== ==============
plain diode                     82 / 116 ns    83.0 / 119.3 ns
follower at 10 uA, C_X 1 pF     95 / 140 ns    90.7 / 157.2 ns
follower at 20 uA, C_X 1 pF     60 / 82 ns     72.2 / 80.8 ns
follower at 40 uA, C_X 1 pF     46 / 57 ns     48.5 / 35.0 ns
follower at 40 uA, C_X 0.5 pF   39 / 50 ns     55.9 / 61.5 ns
follower at 80 uA, C_X 0.5 pF   26 / 31 ns     36.5 / 35.2 ns
=============================== ============== ==============

Every case is within a factor of 2, and the follower at 40 uA falls furthest
(1.63 down). Without C_X every buffered case oscillated on the bench, which
the model's compensation rule for C_X stands for.

The chain model was compared with benches/chain_probe.sp, six first-cut
stages from bench sources at tt, on the extracted netlist and on the
schematic. Its settling is the time to the last bit crossing before the bits
hold the final code (the specification's definition):

================================ ========= ========== ========= ===============
Step                             Model     Extracted  Schematic Model/extracted
================================ ========= ========== ========= ===============
full scale up                    731 ns    375 ns     301 ns    1.95
full scale down                  832 ns    61 ns      773 ns    13.6
code 0 end to the centre of 31   627 ns    371 ns     299 ns    1.69
code 0 end to the centre of 32   177 ns    409 ns     281 ns    0.43
code 63 end to the centre of 31  285 ns    438 ns     425 ns    0.65
code 63 end to the centre of 32  759 ns    510 ns     423 ns    1.49
slowest step                     832 ns    510 ns     773 ns    1.63
================================ ========= ========== ========= ===============

The model takes every stage after the first through the whole range of its
input while stage 1 moves, as on a slow ramp between the two levels, and then
asks every stage to recover. On the full-scale step up the residue of stage 1
overshoots through its range and every later bit glitches, the last one
until 375 ns on the extracted netlist. On the full-scale step down the last
bit glitches late on the schematic (773 ns), while on the extracted netlist
no bit after stage 1 moves and the step settles in 61 ns, so whether the
downstream stages are driven through their range depends on the race between
the Wilson copy and the excess mirror of stage 1. The model is an upper bound
of the slowest step in both runs (832 ns against 510 ns and 773 ns). A cascade
model with the order of the two paths in it is the next refinement, and it
does not change the verdict below: the slowest step of the probe is 510 ns
on the extracted netlist, more than six times the 80 ns budget.

Search and grid
---------------

The sizer searches with differential evolution (scipy, a fixed seed, 30
generations of 30 members a knob, every generation evaluated as one batch),
then refines the best result and the four best members of the last
population by a compass search and keeps the least. When the settling
budget cannot be met, a first search finds the least settling within the
other rows, and the least-area search then leaves settling out. The grid
(chafold.grid.least_area) evaluates the same functions on a product grid
over the whole range of every knob and then on two finer grids around its
own best point.

=================================== ================== ================== ==========
Case                                Sizer              Grid               Difference
=================================== ================== ================== ==========
4 bits, buffered, made-up           50,782 um2, 41.8 s 50,422 um2, 59.6 s +0.7%
specification with a 1000 ns                           (116,640 points)
settling row (the grid test)
6 bits, plain, settling left out    344,747 um2, 87 s  364,154 um2, 117 s -5.3%
                                                       (69,984 points)
6 bits, buffered, settling left out 453,665 um2, 90 s  443,594 um2, 417 s +2.3%
                                                       (279,936 points)
=================================== ================== ================== ==========

tests/test_grid.py holds the 4-bit case within 2% and checks that the
sizer's point is feasible in the grid's model. The 6-bit grids were run once
outside CI; at six counts a knob they are coarser than the sizer's search,
and the buffered sizer ends 2.3% above the grid's best, just outside the 2%
that the test asks of the 4-bit case.

Verdict
-------

The figures below are from ``make`` (``python -m chafold size --bits N`` for
4 to 7 bits) on the present model; the generated parts hold every row at
every corner.

Neither structure gives a 6-bit chain that settles within the 80 ns budget.
Within every other row (yield, systematic DNL and INL, supply and the
saturation margins at tt, ss, ff and the 3.0 V crossings) the least settling
is 1044 ns for the plain structure and 751 ns for the buffered one, and in
both the supply row is what stops a faster point (1.80 mA at the fastest
point). The least-area points, which ignore settling, take 344,700 um2
(plain) and 453,700 um2 (buffered), more than three times the 100,000 um2
area row of the whole converter. At the least-area points the binding rows
are the saturation margins at ff 85 C 3.0 V and ss -40 C 3.0 V (the Wilson
copy into IOUT over the next stage's raised input, the excess mirror under
its regulated cascode) and, within 15%, the yield at ff. The union bound on
failing dies is 0.43% at ff, and the sizer's own Monte Carlo gives 0.22%.

============================= ============== ============== ==============
6-bit chain                   Plain          Buffered       Limit
============================= ============== ============== ==============
Least settling within the     1044 ns        751 ns         80 ns
other rows
Area of that point            375,000 um2    577,700 um2    100,000 um2
Supply of that point          1.80 mA        1.80 mA        1.8 mA
Least area, settling left out 344,700 um2    453,700 um2    100,000 um2
Settling of that point (tt)   1194 ns        2382 ns        80 ns
============================= ============== ============== ==============

The shorter chains show where the cascade breaks. The 4-bit buffered chain
meets every row, settling included (65.8 ns at best, 64,300 um2 at least
area), the 5-bit chain settles in 187 ns at best, and the 6-bit chain in
751 ns, because in the model every stage after the first recovers from a
full-range excursion of its input while stage 1 moves, and the recoveries of
all stages add. The 7-bit stretch chain has no geometry at all: its
mismatch budget asks for devices longer than the 20 um of the gm/ID tables.

The design files under designs/sized/ hold the buffered structure, the faster
one. At its fastest 6-bit point one stage alone settles in 362 ns at tt in the
model (the step from the top of the range to zero), slower than the first cut
(287 ns in the model), because the yield and the 3.0 V headroom ask for
larger matched devices at a higher gm/ID than the first cut has. Six stages
in 80 ns leave about 13 ns a stage. Overdrive, the pedestal and plain
followers do not reach that within the supply and headroom budgets, so the
stage's second cut needs a structure whose matched gates are driven fast at a
small standing current (the class-AB or amplifier-held drives of the review's
S3 and S4), and the converter needs either such stages or a settling budget
that it can meet. The chain model is pessimistic against the six-stage probe
for the full-scale step up (the chain comparison above), so the factor is
the model's and not a measured one.

Generated parts
---------------

The sections below are written by ``python -m chafold size --bits N``
(``make``) and must not be edited by hand.

.. include:: sizing/fold4.rst
.. include:: sizing/fold5.rst
.. include:: sizing/fold6.rst
.. include:: sizing/fold7.rst
