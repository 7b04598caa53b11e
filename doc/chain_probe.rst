Chain probe of the second-cut stage
-----------------------------------

benches/chain_probe.sp chains six copies of the stage 1 cell of the 6-bit
chain (fold6_stage_a, tracking structure). Each stage has its own I_max/2
reference, all six share the bias buses of stage_fold (``bias_lines``), and
stage 6 drives the input of the next stage as in stage_fold (``load_lines``).
The deck sweeps r0 in DC at 32 points an LSB from 4 LSB below zero to 4 LSB
above full scale (2304 points) and then steps the input through its step
sequence. A sweep that stops starts again from a fresh operating point, and a
point that fails from scratch as well is passed over, 65 starts at most.

Every run below used design file version 2c32714a (sha1 2c32714a259026a3), the
deck written from it and the runner ``python -m chafold.chain_bench`` with the
post script ``python -m chafold.chain_post``. The extracted netlist came from
``signoff run --only pex`` (capacitance only) on the layout of the same
version, which passed LVS. The committed deck was written afterwards from
version b5b6ef80, which has not been run. The runs are kept under
build/chain2/, each on one core, at most two at a time.

Convergence and cost
~~~~~~~~~~~~~~~~~~~~

The cost of a point is the wall time of the DC sweep, failed starts included,
divided by the points solved.

============ =============== ============ ============== ===== ========= ======= =========
Netlist      Corner          Points       Gmin (source)  Stops Passed    DC time Cost a
                             solved       stepping                 over            point
============ =============== ============ ============== ===== ========= ======= =========
schematic    tt 27 C         2270 of 2304 71 (42)        8     34        743 s   0.33 s
schematic    ff -40 C        1970 of 2304 95 (65)        4     61        1474 s  0.75 s
extracted    tt 27 C         1024, to     25 (2)         1     1         2458 s  2.4 s
                             28 LSB
extracted    ff -40 C        none         none           none  none      510 s   none
============ =============== ============ ============== ===== ========= ======= =========

Two more runs on the extracted netlist used the pivot floor of the stage
configuration (``.option pivtol=1e-20`` added to a copy of the deck, see the
verification description, section "Solver at the cold corner"), with the
committed deck's sources and the design file of this checkout, each on one
core while about ten ngspice runs shared the eight cores. They were stopped
after 54 minutes: at tt the sweep had solved 1952 points, up to 57.0 LSB
(1.7 s a point, 27 gmin or source stepping starts), and at ff 1567 points, up
to 45.0 LSB (2.1 s a point, 13 starts), where the runs with the default
settings had stopped at 28 LSB and found no first point. KLU, ngspice's
other solver, was tried on the schematic at tt and on the extracted netlist
at ff; both runs printed singular-matrix warnings and were stopped after
about ten minutes, at 2173 and 59 points, and their points were not compared
with those of the default solver.

On the schematic at ff the sweep passed over every point from 58.0 LSB until
its 65 starts were used up at 59.5 LSB, so 273 points were never reached and
the post script refuses the run. The extracted tt run was stopped by hand
after 41 minutes, while its fresh start at 28.0 LSB was failing. The extracted
ff run found no first operating point in 510 s of CPU time, without reaching
gmin stepping, and was stopped. The ss corner was not run on either netlist.

Every stop in range lies at the first sweep point past a transition of stage
4, 5 or 6 (k + 1/64 LSB): 42, 44, 47, 51 and 52 LSB at tt and 30, 45, 57 and
58 LSB at ff on the schematic, and 28 LSB on the extracted netlist. The stage
that folds there has its excess cross zero within one sweep point, because
stage k sees 2^(k-1) times the input step, so stage 6 moves by about 1 uA of
excess a point. A fine sweep through 51 LSB (256 points an LSB, tt, schematic)
shows node A of stage 6 jumping from 0.67 V to 1.16 V while its excess goes
from +0.27 uA to -0.11 uA, with R held within 15 mV and both MP5R and MNCL off
in between. This is the dead zone of the clamp, where R is held only by
nA-level currents. When Newton fails at a sweep point, ngspice solves the
point again from its initial junction voltages rather than from the previous
point, and these fresh starts fail for up to 11 points in a row at tt (51.0 to
51.4 LSB) and 47 at ff (from 58.0 LSB), and cost 10 s to 15 s each on the
schematic. The stops above 64 LSB (65.5 and 67.0 LSB at tt) have another
cause. There the residue of stage 3 falls below zero, the inputs of stages 4
to 6 carry no current, and their input diode and Wilson nodes are held by
leakage only. The fine sweep at 256 points an LSB passed through 51 LSB from a
fresh start at 48 LSB, at 0.026 s a point.

Proposed change of the stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A narrower level shift MPFN (2/1 instead of 10/1) raises its source-gate
voltage from 0.83 V to 1.10 V at tt, which narrows the dead zone of A from
about 0.49 V to about 0.22 V. The bit comparator MNI switches at about 0.94 V
on A, which then lies above the zone, so the follower MNSF must be made
narrower as well (1.3/1 instead of 4/1) to lower L, and with it the comparator
threshold, by about 0.15 V into the zone. The change was applied to copies of
the schematic netlist (build/chain2/diag) and run with the same deck:

==================== ====== ============ ===== ===== ======= ======= ========= =======
Variant              Corner Points       Gmin  Stops DC time Cost a  Gray      Slowest
                            solved                           point   agreement step
==================== ====== ============ ===== ===== ======= ======= ========= =======
as designed          tt     2270         71    8     743 s   0.33 s  1         1012 ns
MPFN 4/1             tt     2271         57    6     527 s   0.23 s  1         1019 ns
MPFN 2/1             tt     2302         12    1     98 s    0.043 s 0.935     1197 ns
MPFN 2/1, MNSF 1.3/1 tt     2304         11    2     82 s    0.035 s 1         1011 ns
MPFN 2/1, MNSF 1.3/1 ss     2304         8     0     65 s    0.028 s 0.997     1110 ns
MPFN 2/1, MNSF 1.3/1 ff     2267         61    5     1013 s  0.45 s  0.997     935 ns
==================== ====== ============ ===== ===== ======= ======= ========= =======

With MPFN alone the bit of stage 1 switches 0.7 LSB early, at a deficit of
0.7 uA, and T_1 and T_63 move by 0.031 LSB. With both devices changed the tt
sweep solves every point, both of its stops lie above full scale and start
again at once, and T_1 and T_63 are within 0.0002 LSB of those of the stage as
designed. At ff the change leaves 3 points unsolved in range (at 43.0 and
47.0 LSB) against 334 of the stage as designed, whose sweep never finished,
and 34 above full scale, where the fresh starts still fail. At ss and ff the
bits of stages 1 to 3 switch one or two sweep points (at most 0.047 LSB) away
from their transitions, 7 and 6 points in all, where the stage as designed has
none in the 58 LSB that it solved at ff. The comparator threshold therefore
lies near an edge of the narrowed zone at those corners, and MNSF needs tuning
at every corner against the bit offset row of stage_fold (0.05 LSB) before the
change is taken. The full-scale step up on the schematic at tt settles in 619
ns instead of 383 ns. The extracted netlist and the layout were not run with
the change, and the sizer and the design files do not hold it.

Step settling
~~~~~~~~~~~~~

The settling of a step is the last bit crossing before the bits hold their
final code (chain_post). The chain model is chafold.sizing.chain_settling at
tt with the knobs that doc/sizing/fold6.rst gave for the tracking structure at
version 2c32714a (I_max 65.22 uA, taper 0.8385, slowest step 1342 ns), once as
sized and once with the taper set to 1 for six equal stages. The extracted
netlist ran the first two steps only (a transient to 3.1 us, 470 s for 6223
time points), read against the DC table of the schematic at tt.

================================ ===== ======= ========= ========= ============
Step                             Model Model,  Extracted Schematic Schematic,
                                       uniform                     MPFN and MNSF
================================ ===== ======= ========= ========= ============
full scale up                    1067  1035    170       383       619
full scale down                  1342  1308    102       57        56
code 0 end to the centre of 31   778   747     not run   404       619
code 0 end to the centre of 32   380   377     not run   403       610
code 63 end to the centre of 31  714   708     not run   1012      1011
code 63 end to the centre of 32  1118  1084    not run   873       900
================================ ===== ======= ========= ========= ============

All figures are in ns. On the extracted netlist no bit after stage 1 moves on
either full-scale step. After the step down the residues of stages 5 and 6 are
still outside their bands at the end of the 1.5 us hold in every run, and on
the extracted netlist the residues of stages 2 to 6 need 1.07 us to 1.5 us on
both steps.

Cost of lin_dc and lin_mc
~~~~~~~~~~~~~~~~~~~~~~~~~

The converter's lin_dc sweeps 64 codes at 32 points, 2048 points a corner and
6144 over three corners, and lin_mc repeats them for 40 seeds (245,760
points). At the measured costs, on one core and for the six stages alone:

=============================== ============ ======= =======
Run that gave the cost          Cost a point lin_dc  lin_mc
=============================== ============ ======= =======
tt, schematic                   0.33 s       34 min  22 h
ff, schematic                   0.75 s       77 min  51 h
tt, extracted                   2.4 s        4.1 h   164 h
tt, schematic with the change   0.035 s      3.6 min 2.4 h
=============================== ============ ======= =======

The CI projection of doc/verification.rst takes 0.9 min for lin_dc and 35 min
for lin_mc. The extracted cost comes from the lower half of the range only,
where the schematic had no stop, so the whole extracted sweep costs more.
