Bias cell
---------

fold_bias turns the external current IBIAS (10 uA sourced into the pin from
VDD) into the bias buses of the folder stages. Each stage class of the chain
gets its own pedestal buses (VBN_A and VBP_A for class a, and so on), so that
the pedestal devices of every class see the gate voltage of their own size.
The cascode buses VCN and VCP are shared. The op-amp tails of fold_gm and
fold_ref are biased from VBN_A and VBP_A by those cells, so fold_bias has no
tail outputs of its own. The topology is in chafold/bias.py and the sizing in
chafold/bias_sizing.py, which writes the design file
designs/sized/fold6_bias.json from the design file of the class a stage and
takes the class list from the stage design files beside it
(``python -m chafold.bias_sizing size designs/sized/fold6_stage_a.json -o
designs/sized/fold6_bias.json``). The cell netlist is written by
``python -m chafold netlist designs/sized/fold6_bias.json -o FILE``. The cell
holds MOS devices only.

Ports
~~~~~

The ports below are those of the 6-bit chain, whose stage classes are a, b
and c. A chain of fewer classes has fewer pairs of pedestal buses.

====== ========== ================================================================
Port   Direction  Description
====== ========== ================================================================
IBIAS  current in 10 uA sourced into the pin from VDD, into a stacked NMOS diode
VBN_A  bias       Gate of the NMOS pedestal sinks of class a, P_i in a unit of
                  MNP1 of class a with its cascode
VBP_A  bias       Gate of the PMOS pedestal sources of class a, P_i in two units
                  of MPE of class a with their cascodes. Also the tail bias of
                  fold_gm and fold_ref.
VBN_B  bias       As VBN_A, with the MNP1 and MNCP1 of class b
VBP_B  bias       As VBP_A, with the MPE and MPEC of class b
VBN_C  bias       As VBN_A, with the MNP1 and MNCP1 of class c
VBP_C  bias       As VBP_A, with the MPE and MPEC of class c
VCN    bias       Gate of the NMOS cascodes, an NMOS diode at I_max/2
VCP    bias       Gate of the PMOS cascodes, a PMOS diode at P_i
VDD    supply     3.3 V
VSS    supply     Ground and substrate
====== ========== ================================================================

Circuit
~~~~~~~

IBIAS flows through the diode-connected cascode MNBC into the mirror diode
MNB. Four outputs copy it to P_i with cascodes whose gates sit on the IBIAS
pin: MNO1_A, MNO1_B and MNO1_C (cascodes MNOC1_A to MNOC1_C) sink P_i from
the VBP stack of each class, and MNO2 (cascode MNOC2) sinks P_i from the VCP
diode MPCP. Because the output cascodes run at the current density of MNBC,
the drains of the outputs sit at the gate-source voltage of MNB, and the copy
carries no drain-voltage error. The VBP stack of a class (MPB1_x and MPB2_x
with the cascodes MPBC1_x and MPBC2_x) has the sizes of that class's MPE and
MPEC.

VBP_A then drives four PMOS copies. For each class, MPN1_x and MPN2_x with
MPNC1_x and MPNC2_x source P_i into the VBN stack of the class (MNVB_x and
MNVBC_x, the sizes of the class's MNP1 and MNCP1). MPK with its cascode MPKC
sources I_max/2 into the VCN diode MNCN. The copies are made of class a's MPE
and MPEC for every class, because two units of class c's MPE (3.77 um by
2.81 um) alone would give the VBN current a sigma of 0.69%, over the 0.5%
that the sizing allows. The VBN and VBP stacks of a class are the stacks of
the stand-in bias of the stage_fold testbench for that class.

Every bus depends only on buses made before it: the IBIAS branch takes its
gates from IBIAS and NB alone, the VBP buses and VCP from the IBIAS mirror,
VCN from VBP_A and VCP, and each VBN from VBP_A, VCP and VCN. There is no
loop, so with IBIAS flowing the cell has one operating point. A cascode on
the IBIAS diode biased from VCN would close a loop with a state in which no
current flows, and is avoided for that reason.

Sizing
~~~~~~

================= ================================================================
Quantity          Rule
================= ================================================================
IBIAS to P_i      P_i / IBIAS = 0.59091, built as 13 output fingers to 22 reference
                  fingers of one finger width (13/22 = 0.590909) in every output
P_i to I_max/2    I_max/2 is 8.078 times the current of one MPE of class a
                  (P_i/2), so MPK and MPKC are 8.078 widths of MPE and MPEC, in
                  16 fingers
NMOS mirror       Runs at a gm/ID of 8 per volt. Its area comes from the kit's
                  Pelgrom coefficients for a pedestal sigma of 0.5%, and its length
                  from the gm/ID tables at that area and current. All outputs
                  have the size of the worst class.
Class stacks      The MNP1, MNCP1, MPE and MPEC of the class, from its stage
                  design file
Cascodes          1 um long, with the width and fingers of their mirror device
VCN diode         The length of MN2 of class a, with the width at which the tt
                  tables give I_max/2 at the VCN level that class a's sizer assumes
VCP diode         The length of MPE of class a, with the width at which the tt
                  tables give P_i at the VCP level that class a's sizer assumes
================= ================================================================

The pedestal sigma of a VBN bus combines the PMOS copy, which class a's MPE
fixes at 0.23% for every class, with the NMOS mirror, which gets the rest,
0.45%. A VBP bus carries the mirror error alone. The NMOS mirror then needs
253 um2 for each output at gm/ID = 8, which the tables give at L = 9.79 um
(W = 25.9 um, 13 fingers). The sizes are those of the shared-bus cell, with
the class stacks added.

A bus current error common to every stage moves the transitions without DNL
or INL in the chain model of chafold.folding: 1% on VBN moves the last
transition by 0.31 LSB and 1% on VBP by 0.15 LSB, with DNL and INL under
1e-4 LSB in both cases. Each class bus has its own mirror output, so its
0.5% sigma is a draw of its own and appears as a stage error rather than as
gain. In the chain model a 1% sink error in stage 2 alone gives 0.158 LSB of
DNL, against 0.16 LSB by hand (the fold moves by 2 P_i times the error, and
the next stage sees the move twice). One sigma (0.5%) on VBN_B alone gives
0.040 LSB of DNL, and on VBN_C alone 0.017 LSB. On VBP_B and VBP_C alone it
gives 0.010 and 0.008 LSB.

======================= ============ =========== ====
Device                  W (um)       L (um)      ng
======================= ============ =========== ====
MNB, MNBC               43.829       9.787, 1    22
MNO1_x, MNO2            25.899       9.787       13
MNOC1_x, MNOC2          25.899       1           13
MPB_A, MPN_x (each)     11.81        8.345       2
MPBC_A, MPNC_x (each)   11.81        1           2
MPB_B (each)            6.807        4.822       1
MPBC_B (each)           6.807        1           1
MPB_C (each)            3.771        2.811       1
MPBC_C (each)           3.771        1           1
MPCP                    5.88         8.345       1
MNVB_A, MNVBC_A         87.244       10.722, 1   9
MNVB_B, MNVBC_B         61.736       7.699, 1    7
MNVB_C, MNVBC_C         32.771       4.225, 1    4
MPK, MPKC               95.397       8.345, 1    16
MNCN                    15.508       16.81       2
======================= ============ =========== ====

The gate area of the cell is 5513 um2, and its supply current is IBIAS +
7 P_i + I_max/2 (the VCP diode and one VBP and one VBN stack for each class),
75.23 uA.

Bus loads
~~~~~~~~~

Every stage of the 6-bit chain hangs on the buses, stages 1 and 2 on the
class a buses, stage 3 on class b and stages 4 to 6 on class c. The gate
counts and areas below are taken from the three stage class design files, and
the capacitance is the gate capacitance in strong inversion from the tt
tables, an upper bound for gates in saturation.

====== ============================================ ====== ========== ======
Bus    Gates in one stage                           Gates  Area (um2) C (pF)
====== ============================================ ====== ========== ======
VBN_A  MNP1, MNP2, MNSFB, MNSEB                     8      7483       31.7
VBN_B  as VBN_A                                     4      1901       8.26
VBN_C  as VBN_A                                     12     1661       7.17
VBP_A  MPE, MPA6, MPA78, MPFNB, MPCS, MPIB          12     1125       4.90
VBP_B  as VBP_A                                     6      321        1.37
VBP_C  as VBP_A                                     18     717        3.09
VCN    MNC2, MNC12A, MNC12B, MNCR, MNC4, MNCP1,     42     3435       13.3
       MNCP2
VCP    MPEC                                         6      42         0.17
====== ============================================ ====== ========== ======

The op-amp tails of fold_gm and fold_ref add to VBN_A and VBP_A and are not
counted here.

Testbenches
~~~~~~~~~~~

Three decks were run on the schematic under build/frontend_bias2/, each in a
folder of its own with the kit's start file and one thread. The decks are
written by ``python -m chafold.bias_sizing bench``, the cell netlist with the
chain's gate load by ``python -m chafold.bias_sizing netlist --load 6``, and
the figures printed by ``python -m chafold.bias_sizing levels`` and
``startup``. A corner file after the title line of levels and startup holds
the cornerMOShv section, the temperature and the supply. The stage run uses
a header with mos_tt, res_typ, 27 C, 3.3 V and pivtol=1e-20, the solver
setting of the stage's sign-off configuration.

======== ===================================================================
Deck     Contents
======== ===================================================================
levels   fold6_bias with the gate load of the 6-bit chain (every stage gate
         on its class's bus as a MOS capacitor to its rail), an operating
         point at each rppd corner. Replicas of each class's VCN stacks (the
         I_max/2 reference diode and the input diode at both ends of its
         range) run at the stage currents scaled by the rppd corner, once on
         VCN of the cell and once on the testbench's VCN diode, whose current
         scales with I_max. Probes hold each class's MNP1 stack on its VBN at
         1.0 V (R at the fold) and MPE stack on its VBP at 0.67 V (E at zero
         excess).
startup  fold6_bias with the same load, VDD ramped from 0 to its value in
         1 us, and IBIAS from VDD through a source that delivers 10 uA once
         it has 0.2 V across it
stage    benches/stage_fold.sp with the testbench bias lines replaced by
         fold6_bias on vddb, VBN_A and VBP_A on the stage's vbn and vbp and
         the other class buses on nodes of their own, run through
         chafold.deck_run with the n-well report of fold6_stage_a
======== ===================================================================

Bus levels
^^^^^^^^^^

levels at the four conditions (mos corner, temperature, supply), rppd at
res_typ:

=================== ======== ======== ======== ============
Level               tt 27 C  ss 85 C  ff -40 C ss -40 C 3.0 V
=================== ======== ======== ======== ============
VCN (V)             1.313    1.409    1.224    1.355
VCP below VDD (V)   1.452    1.542    1.356    1.489
VBN_A (V)           0.673    0.670    0.674    0.772
VBN_B (V)           0.677    0.674    0.677    0.775
VBN_C (V)           0.686    0.684    0.684    0.782
VBP_A below VDD (V) 1.048    1.079    1.012    1.129
VBP_B below VDD (V) 1.045    1.076    1.009    1.126
VBP_C below VDD (V) 1.047    1.080    1.009    1.127
IBIAS pin (V)       1.632    1.661    1.599    1.829
Supply (uA)         75.23    75.23    75.23    75.23
=================== ======== ======== ======== ============

The hand figures at tt come from the gm/ID tables: VCN 1.317 V and VCP
1.463 V below VDD (the levels that chafold.stage_bench.bus_levels gives the
sizer), VBN 0.675 V, 0.679 V and 0.688 V (VGS of each class's MNP1 at P_i),
VBP 1.054 V, 1.047 V and 1.060 V below VDD (VSG of each class's MPE at
P_i/2), and a supply of 75.23 uA. At 3.0 V and -40 C the IBIAS pin leaves
1.17 V for the external source. VCN, VCP, VBN_A, VBP_A and the IBIAS pin
agree with the shared-bus cell within 0.1 mV.

Resistor corners
^^^^^^^^^^^^^^^^

The cell holds no resistor and IBIAS is external, so VCN does not move over
the rppd corners (1.31289 V at tt at all three). The testbench's VCN diode
follows I_max, which scales with 1/R by 0.909 at res_wcs and 1.111 at
res_bcs, and moves from 1.313 V to 1.281 V and 1.350 V at tt (-32 mV and
+37 mV). The stage's currents follow R, so the cascode margins move with
the resistor corner. Least saturation margin of the replicated VCN stacks in
mV, device and class in parentheses:

============ ======= ================= ================= =================
Condition    VCN     res_typ           res_wcs           res_bcs
============ ======= ================= ================= =================
tt 27 C      cell    2.1 (MNCR, a)     -7.9 (MNCR, a)    -7.7 (MN2, c)
tt 27 C      tracks  2.0 (MNCR, a)     5.2 (MN2, c)      -15.9 (MNCR, a)
ss 85 C      cell    -87.4 (MNCR, a)   -95.7 (MNCR, a)   -77.0 (MNCR, a)
ss 85 C      tracks  -87.4 (MNCR, a)   -72.8 (MNCR, a)   -102.8 (MNCR, a)
ff -40 C     cell    6.6 (MN2, c)      22.3 (MN2, c)     -11.9 (MN2, c)
ff -40 C     tracks  6.6 (MN2, c)      0.3 (MN2, c)      13.7 (MN2, c)
ss -40 C 3 V cell    13.3 (MN2, c)     29.7 (MN2, c)     -6.0 (MN2, c)
ss -40 C 3 V tracks  13.3 (MN2, c)     6.5 (MN2, c)      21.0 (MN2, c)
============ ======= ================= ================= =================

MN2 is taken at the top of its range, r = I_max/2 of the stage before. At
res_typ the cell gives the testbench's margins within 0.1 mV. Over the rppd
corners neither VCN keeps every margin. At res_bcs, where I_max rises, the
cell loses up to 21 mV on MN2 of class c and the tracking diode up to 18 mV
on MNCR of class a. The margins at res_typ are already under the stage's
50 mV row at tt and ss (stage description, measured figures), so the stage's
VCN level, not the bias cell, sets them.

Pedestal currents of the stage classes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The three stage classes size their pedestal devices at different lengths
(MNP1 10.72 um, 7.70 um and 4.23 um, MPE 8.35 um, 4.82 um and 2.81 um). On a
single VBN and VBP the tt run of the shared-bus cell gave classes b and c
4.1% and 14.0% less sink current than P_i and 1.5% and 0.6% more source
current, which the chain model turned into 0.30 LSB of DNL and 0.47 LSB of
INL. With a bus pair for each class, the probe currents from levels,
relative to P_i and P_i/2, are:

========== ======== ======== ======== ============
Probe      tt       ss       ff       ss -40 C 3 V
========== ======== ======== ======== ============
MNP1, a    +0.014%  +0.031%  +0.016%  +0.005%
MNP1, b    +0.016%  +0.032%  +0.019%  +0.007%
MNP1, c    +0.023%  +0.036%  +0.028%  +0.012%
MPE, a     +0.008%  +0.006%  +0.010%  +0.001%
MPE, b     +0.009%  +0.007%  +0.011%  +0.002%
MPE, c     +0.012%  +0.010%  +0.014%  +0.005%
========== ======== ======== ======== ============

``python -m chafold.bias_sizing levels`` feeds these errors, stage by stage,
to the chain model of chafold.folding. The largest DNL over the three rppd
corners is 1.7e-4 LSB at tt, 1.1e-4 LSB at ss, 2.3e-4 LSB at ff and
1.3e-4 LSB at ss -40 C 3.0 V, and the largest INL is 2.9e-4, 1.4e-4, 3.7e-4
and 2.3e-4 LSB. The systematic error of the shared buses is therefore gone.
The remaining figure is the random one of the separate class buses (see
Sizing).

stage_fold with the cell
^^^^^^^^^^^^^^^^^^^^^^^^

stage_fold on the schematic at tt with class a, with the testbench bias and
with the buses from fold6_bias (``python -m chafold.deck_run
build/frontend_bias2/stage_fold_bias.sp --wells
build/gds/fold6_stage_a.wells.json --post ".venv/bin/python -m
chafold.stage_post designs/sized/fold6_stage_a.json --vdd 3.3" --netlist
build/frontend_bias2/fold6_stage_a.spice --header
build/frontend_bias2/header_tt.spice --run build/frontend_bias2/stage_bias_tt``).
The testbench bias column is the run of the shared-bus pass on the same
committed deck and header.

==================== ================ ===============
Figure               Testbench bias   fold6_bias
==================== ================ ===============
transfer_error_lsb   0.00467          0.00658
fold_point_ua        23.8664          23.8673
fold_error_lsb       0.00073          0.00194
bit_offset_lsb       -0.00323         -0.00444
sat_margin_mv        2.05 (MNCR)      2.06 (MNCR)
opamp_headroom_mv    1223.2           1223.2
supply_ua            197.43           197.43
rectifier_pass_mv    316.5            316.5
clamp_floor_mv       393.1            393.1
settle_ns            1127.9           1133.0
settle_fold_ns       1159.7           1158.7
settle_a_ns          1127.9           1133.0
settle_e_ns          1089.4           1095.6
==================== ================ ===============

The cell's VBN_A stack carries 0.014% more than P_i (levels, tt), which moves
the fold up by 2 P_i times that, 1.7 nA by hand against 0.9 nA measured.
Every other figure is unchanged within its last digit or a few nanoseconds.
The static figures equal those of the shared-bus cell to the digits shown.

Start-up
^^^^^^^^

startup reached the same operating point as levels at each condition (every
bus within 5 uV), with no state in which IBIAS does not flow. This agrees
with the architecture: because IBIAS is external and the cell has no loop,
fold_bias needs no start-up circuit. Time from the start of the VDD ramp
until each bus stays within 1% of its final level, measured from its own
rail (VSS for the VBN buses and VCN, VDD for the VBP buses and VCP):

====== ======== ======== ======== ============
Bus    tt (us)  ss (us)  ff (us)  ss -40 C 3 V
====== ======== ======== ======== ============
VBN_A  4.05     4.25     3.89     4.14
VBN_B  2.47     2.64     2.33     2.50
VBN_C  2.40     2.57     2.23     2.39
VCN    3.08     3.32     2.85     3.01
VBP_A  2.45     2.62     2.25     2.39
VBP_B  0.84     0.87     0.80     0.92
VBP_C  1.12     1.18     1.05     1.19
VCP    1.01     1.02     1.00     0.89
====== ======== ======== ======== ============

Each bus slews on its own current into the gate capacitance of the chain, so
the hand time is C V / I with C from the table of bus loads. VBN_A takes
31.7 pF to 0.673 V on P_i, 3.61 us, against 4.05 us measured. VBN_B and
VBN_C need under 1 us of their own and settle just after VBP_A, which feeds
their copies. VBN_A is the slowest because it carries the most gate area on
the least current. Splitting the buses shortens the slowest start-up from
5.39 us to 4.05 us at tt. The converter's own start-up bench (time to a
correct code) was not run here.

Not done
~~~~~~~~

The cell was not run extracted, and its layout is not covered here. Monte Carlo runs
of the bus currents and the crossings ss 85 C 3.0 V, ff 85 C 3.0 V and
ff -40 C 3.6 V were not run. The start-up ramp ran with the 6-bit chain's
gate load and without fold_gm and fold_ref. The stage_fold comparison was
run for class a only.
