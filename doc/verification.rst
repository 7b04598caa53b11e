Verification
============

Every configuration under signoff/ is run whole by ``make test``, after the
Python tests, and CI runs ``make test`` on a fresh clone through .ci/run. Only
a last line of SIGNOFF PASS from the signoff command is signed off. A row
that is not met yet is listed in signoff/pending, which .ci/run prints.

What runs in CI
---------------

===================================== ===============================================
Run                                   Contents
===================================== ===============================================
``make``                              the sizer for 4 to 7 bits (``python -m chafold
                                      size``), then the netlists and layouts of
                                      the 6-bit chain's stage classes
                                      fold6_stage_a, _b and _c, the sizing of the
                                      front end and the netlists and layouts of
                                      fold6_gm, fold6_ref and fold6_bias
``pytest tests``                      design file, netlister, layout, stage_fold post
                                      script on synthetic traces (tests/cases), and
                                      stage_fold runs at tt against the hand
                                      calculation of the stage description; the kit
                                      data, the folding law, the error budget, the
                                      settling model, the sizer against the grid and
                                      the model against the first cut's simulations
``signoff run signoff/stage.toml``    lock, drc, lvs and pex of fold6_stage_a, and the
                                      stage_fold and stage_loops testbenches at tt,
                                      ss and ff on the extracted layout
``signoff run signoff/fold6.toml``    lock, drc, lvs and pex of fold6_stage_a and of
                                      the three front-end cells, the fold_model row
                                      over 40 seeds, and the other fold6 rows, which
                                      stay open until their benches exist
``signoff run signoff/frontend.toml`` lock, drc, lvs and pex of fold6_gm, fold6_ref
                                      and fold6_bias, and the gm_lin, gm_loop,
                                      gm_step, ref_copies and startup testbenches at
                                      tt, ss and ff on the extracted cells
===================================== ===============================================

Run times
---------

The times below were measured on this machine (8 cores) in the runs named.
An ngspice run uses one thread.

=========================== =============================== ============ ==========================================
Kind of run                 Measured in                     Time         Unit cost
=========================== =============================== ============ ==========================================
Stage DC sweep              ngspice on stage_fold without   2.4 s        1040 points of 85 PSP devices (the stage,
                            its transient, tt, one core                  34 replicas and the bench bias), about
                                                                         25 us per device and point
Stage transient             the same deck with its 10.9 us  21.5 s       21863 output points of 85 devices, about
                            transient, less the DC sweep                 11 us per device and point
DRC                         ``signoff run                   6 s          one stage cell of 23088 um2
                            signoff/stage.toml``
LVS                         the same run                    1 s          41 devices
Extraction                  the same run                    1 s          capacitance only, 1506 fF of wiring
stage_fold at three corners the same run, spec check        75 s         three corners in parallel
Python tests                ``pytest tests`` in the same    28 s         including four ngspice runs of stage_fold
                            CI run                                       at tt, one with its transient
Sizer, 4 to 7 bits          ``make sizing`` (one core)      6 min 58 s   both structures; 43 s to 82 s a structure
                                                                         and chain, the 7-bit chain refused at once
Python tests with the sizer ``pytest tests`` (one core)     3 min 25 s   the grid agreement 105 s, the size command
                                                                         45 s, the rest under 30 s
Grid, 6-bit plain chain     chafold.grid.least_area, three  117 s        69,984 points, about 1.7 ms a point
                            rounds of 6^5 x 3 points
Whole CI                    ``HOME=$(mktemp -d) bash        29 min 23 s  77 min 29 s of CPU time on this 8-core
                            .ci/run`` on a fresh clone                   machine (commit eb3d83e, 23 Dec 2026);
                            of the second cut                            the sizer took about 14 min and the tests
                                                                         5 min 19 s on one core, the stage and
                                                                         fold6 configurations about 58 min of CPU
                                                                         time, so about 48 min on two cores
=========================== =============================== ============ ==========================================

CI projection
-------------

The projection counts, for every configuration the architecture plans, the
measured unit costs above times the points of each run, and divides the sum by
two cores. Rows marked measured ran in this form; every other row is an
estimate for a bench that does not exist yet. The fold6 chain is taken as 310
devices (six stages of 41 and about 64 in fold_gm, fold_ref and fold_bias),
fold7 as 350, fold5 as 270 and fold4 as 230. A DC sweep has 32 points an LSB
over the range plus 8 LSB, so fold7 has twice the points of fold6. The ramp of
lin_ramp is taken as 144 us at 1 ns steps for fold6, which assumes a chain
that settles in 100 ns, and scales with the number of codes. The first-cut
stage, at about 200 ns, would make every ramp several times longer.

=============================== ============== ==============
Run                             CPU time       Status
=============================== ============== ==============
Python tests and the virtual    4 min          measured
environment
Sizer in ``make``, 4 to 7 bits  14 min         measured (make,
                                               23 Dec 2026)
stage (drc, lvs, pex,           50 min         measured, CPU
stage_fold and stage_loops at                  time of the run
three corners)                                 in "Solver at
                                               the cold corner"
fold6, fold_model (40 seeds at  6.5 min        measured
tt, DC sweep only)
frontend (drc, lvs, pex, five   49 min         measured, 23 Dec
testbenches at three corners)                  2026
fold6 lin_dc, three corners     0.9 min        estimate
fold6 lin_mc, 40 seeds, three   35 min         estimate
corners
fold6 lin_ramp, three corners   24 min         estimate
fold6 settle, three corners     1.6 min        estimate
fold6 drc, lvs, pex             1 min          estimate
fold7 lin_dc and lin_mc         77 min         estimate
fold7 lin_ramp                  55 min         estimate
fold7 settle, drc, lvs, pex     3 min          estimate
fold4 and fold5 lin_ramp        15 min         estimate
Four electrical faults with     8 min          estimate
rebuild, extraction and lin_dc
Two layout faults               0.5 min        estimate
Sum                             344 min
On two cores                    172 min        over the 45 min target
=============================== ============== ==============

The rows of the converter benches still use the first cut's unit cost of 41
devices a stage; the extracted second-cut stage 1 has 741 devices (375 without
its dummies), and the chain probe's cost a point (below) is the better guide,
so those estimates are low. The measured rows alone (the tests, the sizer and
the stage, fold6 and frontend configurations, about 124 min of CPU time) come
to about 62 min on two cores, over the 60 minute CI budget before any
converter bench exists; gm_loop, which solves six copies of the three
extracted cells at every input point, is the largest part of the frontend
run. The projection is almost four times the 45 minutes that the
architecture allows, so the plan does not fit as it stands. Most of it is the fold7 stretch chain and the two Monte Carlo sweeps.
The levers that keep every corner and sample of the locked rows are a lin_mc
deck that sweeps only windows around the transitions that its DNL figure reads,
and a chain that meets the settling row, which shortens every ramp because the
ramp rate follows the measured lag. The projection is updated by every issue
that adds runs.

Crossings of the operating range
--------------------------------

The stage_fold testbench ran once outside CI at the crossings of the
operating range that change VDD or temperature, on the extracted layout,
with ``signoff sim signoff/stage.toml stage_fold --corner C --at temp=T --at
vdd=V``. The stage holds no resistor, so the crossings of MOS and resistor
corners reduce to the MOS corners already run. The sf and fs corners were not
run: the stage configuration names only tt, ss and ff.

============== ============ ============ ========== ========== ========== =========== ===========
Crossing       Transfer     Fold error   Bit        Saturation Supply     Settling    Settling
               error (LSB)  (LSB)        offset     margin     (uA)       (ns)        beside the
                                         (LSB)      (mV)                              fold (ns)
============== ============ ============ ========== ========== ========== =========== ===========
ss -40 C 3.0 V 0.364        0.0028       0.0098     -221       205        188         304
ss 85 C 3.0 V  0.137        0.0003       0.0073     -85        205        223         247
ff 85 C 3.0 V  0.019        0.0002       0.0027     33         205        194         247
ff -40 C 3.6 V 0.007        0.0021       0.0004     60         205        178         203
============== ============ ============ ========== ========== ========== =========== ===========

The first cut misses the transfer error and saturation rows at ss with
3.0 V, and the saturation row at ff 85 C with 3.0 V (MN7 and MN8 at full
excess). At ss -40 C the Wilson bottom devices
need 1.33 V at full scale, so VGP falls to about 1.67 V while the rectifier
node R sits near 1.6 V. MP3 then leaves saturation, the Wilson loop pulls WIN
down, and the x2 input cascodes leave saturation too. The crossings stay
listed in signoff/pending.

One attempt to mend the ss crossings was run on the schematic and not kept.
Wilson devices of twice the width (MP2, MP4 and MP6 at 120/5, MP1, MP3 and MP5
at 80/1) met the DC rows at ss -40 C and at ss 85 C with 3.0 V (transfer error
0.023 and 0.019 LSB, smallest margins 65 and 96 mV), but the residue rang
without settling at full scale at ss -40 C 3.0 V, and with twice the
compensation capacitor it rang at ff -40 C 3.3 V as well. The stage has no
bench for the loop stability of the Wilson and of the rectifier clamp yet,
which is listed in signoff/pending.

Second cut of the folder stage
------------------------------

The figures below are of the second-cut stage 1 (fold6_stage_a) on its
extracted layout. The tt, ss and ff rows come from ``signoff run
signoff/stage.toml`` (23 December 2026, default solver settings). The
crossings come from ``signoff sim`` with a configuration of the crossings of
its own (build/lead/crossings.toml for the four warm crossings, and
build/lead/x_ss_cold_3v0.toml and x_ff_cold_3v6.toml for the cold ones, the
same benches and cell), each crossing on one core, on this 8-core machine
while other runs shared it. The cold crossings' stage_fold ran with ngspice's
KLU solver and their stage_loops with the pivot setting of the next section;
the warm crossings ran with the default settings.

============== ========== ========== ========== ========== ========== =========
Corner         Transfer   Saturation Settling   Rectifier  Clamp      Phase
               error      margin     (ns)       pass (mV)  floor (mV) margin
               (LSB)      (mV)                                        (deg)
============== ========== ========== ========== ========== ========== =========
tt             0.0036     2.1        1176       317        393        59.1
ss 85 C        0.0178     -87.4      1328       356        461        58.1
ff -40 C       0.0048     42.3       1071       282        332        59.1
ss -40 C 3.0 V 0.0101     42.1       1059       293        336        59.2
ss 85 C 3.0 V  0.029      -87.4      1328       354        459        55.2
ff 85 C 3.0 V  0.078      -127.8     1320       339        448        47.4
ff -40 C 3.6 V 0.0065     44.4       1068       284        334        59.1
sf             0.0043     18.8       1180       317        445        59.1
fs             0.0028     -15.4      1173       318        343        59.1
============== ========== ========== ========== ========== ========== =========

The smallest saturation margin lies in MNCR at the warm corners, in MNSFB at
ff -40 C and ss -40 C 3.0 V, and in MNC6 at ff -40 C 3.6 V. At the two cold
crossings the fold error is 0.0004 and 0.0053 LSB, the bit offset 0.0021 and
0.0022 LSB, the amplifier headroom 1442 and 1256 mV, the supply 197.4 and
197.5 uA and the gain margin 16.4 and 16.1 dB, all within their rows.

Solver at the cold corner
~~~~~~~~~~~~~~~~~~~~~~~~~

With ngspice's default settings the stage_fold run on the extracted layout
at ff (-40 C) ended between 34 and 47 minutes after its start (it was still
running at the last look at 34 minutes) and the stage_loops run took 47
minutes, against about 7 minutes each at tt and ss (the signoff run above, one core a run,
six runs on eight cores). A transient of the first 4.1 us of the stage_fold
deck, with ``rusage all``, showed the cause: the same 5,811 equations and
4,128 time points at both corners, but 51,310 fill-in entries of the sparse
matrix at ff against 1,274 at tt, so that factoring took 217 s of the 276 s
at ff and 3.9 s of the 48 s at tt. Removing the 366 dummy devices, whose four
terminals share one net, left the fill-in at ff unchanged (51,311). Sparse 1.3,
ngspice's solver, refuses as a pivot any entry under the absolute threshold
PIVTOL (1e-13 by default); at -40 C entries of the extracted stage fall under
it and the solver reorders the matrix into a dense one. With PIVTOL at
1e-20 the same 4.1 us ran in 44 s with 2,718 fill-ins. The relative pivot test
(PIVREL, 1e-3) and all convergence tolerances stay at their defaults, so a
point is accepted by the same tests as before.

The stage configuration now sets ``pivtol=1e-20`` for all its runs. Its
signoff run gave, against the run with the default settings, the same 15
stage_fold and 93 stage_loops figures at each of tt, ss and ff within a
relative difference of 1.3e-5 (the largest, the clamp's ringing at ff: 0.380193
against 0.380188 %), and took 9 to 10.5 minutes a bench run with ten
ngspice runs on the eight cores (50 minutes of CPU time for the six runs).
KLU, ngspice's other solver, also solved the ff stage_fold deck in 6 minutes
with the same 15 figures, but it failed the operating point of the
input-diode loop of stage_loops at every point at ff and at half the points at
tt, which the default solver solves, so it was not taken.

The six-stage chain of the second cut (benches/chain_probe.sp) is described
in the chain probe section below. Its DC sweep does not solve every point
(listed as chafold:chain_convergence).

.. include:: chain_probe.rst
