Folder stage
============

The folder stage folds its input current once at I_max/2 and gives one bit
of the Gray code. Every bit of every chain is one copy of this cell. It
implements the folding law of "Circuit design of current driving A/D
converter", section 3.2: the stage doubles the residue of the previous stage,
passes it unchanged below the fold and reflects it above the fold, and drives
the next stage with the result. The bit is taken from the sign of the excess
current at the fold itself, so the bit and the fold share one threshold.

This is the second cut of the stage (structure "tracking" of chafold/stage.py).
Its sizes come from the sizer: ``python -m chafold size --bits 6`` writes one
design file a stage class, designs/sized/fold6_stage_a.json for stages 1
and 2, and the netlister and the layout generator build the cell
fold6_stage_a from it. The design file of the signed-off stage has I_max =
47.73 uA and an interface pedestal P_i = 5.91 uA. The first cut, a
hand-sized stage of the plain structure, stays in designs/fold_stage.json for
the comparisons of the sizer description.

Ports
-----

====== ========== ==================================================================
Port   Direction  Description
====== ========== ==================================================================
IIN    current in Residue of the previous stage plus the pedestal, r + P_i with r
                  from 0 to I_max/2, into a cascoded NMOS diode
IOUT   current    Residue of this stage plus the pedestal, sourced into the next
       out        stage's input diode
BIT    digital    Gray bit, 1 above the fold, full swing
IREF   current in The stage's copy of I_max/2 from fold_ref, into a cascoded NMOS
                  diode
VCN    bias       Gate of the NMOS cascodes
VCP    bias       Gate of the PMOS cascode of the excess pedestal source
VBN    bias       Gate of the NMOS pedestal sinks and of the amplifier and follower
                  sinks, P_i in a unit device of MNP1's size
VBP    bias       Gate of the PMOS pedestal source (P_i in two units of MPE) and of
                  the level shift, amplifier, comparator and regulator loads
VDD    supply     3.3 V
VSS    supply     Ground and substrate
====== ========== ==================================================================

The bias buses are made by fold_bias in the converter. The testbenches make
them from kit devices fed by ideal currents, as fold_bias is expected to (see
Testbenches).

Circuit
-------

Signal path
~~~~~~~~~~~

The input current r + P_i enters the diode MN2 through its cascode MNC2,
whose drain is tied to the mirror gate (a wide-swing cascode mirror). MN12A
and MN12B copy it twice through their own cascodes into the input branch of
the PMOS Wilson mirror, so the Wilson carries I_in + 2 P_i with I_in = 2 r
from 0 to I_max.

The improved Wilson has three equal branches. MP2, MP4 and MP6 share the gate
VGP set by the diode MP4. MP1 is the diode on top of the input branch and
drives the common gate WIN of the top devices MP1, MP3 and MP5, each in an
n-well tied to its own source. MP3 delivers a copy to the rectifier node R,
and MP5 a copy to the output IOUT. The gate capacitor MPCW from WIN to VDD
makes WIN the dominant pole of the Wilson loop. It is sized by the sizer at
0.3 of the gate area of the three bottom devices, the share of the first
cut's capacitor that gave 57 degrees of phase margin.

At R the sink MN4 (the I_max/2 copy, cascoded) and the pedestal sinks MNP1
and MNP2 (2 P_i, cascoded) take I_max/2 + 2 P_i, so the net current into R
is the signed excess e = I_in - I_max/2. A positive excess leaves R through
the PMOS pass device MP5R into the excess node E. A deficit is supplied from
VDD through the NMOS follower MNCL.

The excess mirror copies the current in E twice onto IOUT. MN6 carries
e+ + P_e, where P_e = P_i/2 comes from the cascoded PMOS source MPE and MPEC.
MN7 and MN8 sink 2 e+ + P_i from IOUT, which therefore carries the folded
residue plus P_i. Two regulated cascodes (MNA6 with the load MPA6 on MNC6,
MNA78 with MPA78 on MNC7 and MNC8) hold the drains X6 and X78 of the mirror
at one voltage, the gate-source voltage of their amplifier devices.

Pedestal
~~~~~~~~

=========================== ============================ ====================
Node                        Current                      Pedestal removed by
=========================== ============================ ====================
IIN (MN2)                   r + P_i
WIN and the Wilson copies   I_in + 2 P_i
R                           I_in + 2 P_i in, I_max/2 +   MNP1, MNP2
                            2 P_i out
E (MN6)                     e+ + P_e
IOUT                        I_out + P_i                  MN7, MN8 (2 P_e = P_i)
=========================== ============================ ====================

Rectifier clamp
~~~~~~~~~~~~~~~

R is held on both sides by a feedback loop. The amplifier MNCS has its gate
on R and its source on LE, the output of the follower MNSE whose gate is E,
and its load is MPCS at P_e. MNSE runs at the rest of the sink MNSEB's P_i.
The loop settles where MNCS carries the current of MPCS, so R sits

    R - E = VGS(MNCS at P_e) - VGS(MNSE at P_i - P_e)

above E. Both devices share the source LE, so their body effect and their
threshold cancel, and the difference of two gate-source voltages at current
densities about 70 times apart remains (MNCS 3/4 um, MNSE 40/1 um). R
therefore follows E over the range and over temperature, and the pass device
keeps its drain-source voltage when hot (design review S5).

The output A of the amplifier drives MP5R directly and MNCL through the level
shift MPFN, a PMOS follower in its own well at P_e from MPFNB, whose source GN
is the gate of MNCL. The split drive narrows the range of A in which neither
pass device conducts from about 1.7 V in the first cut (one NMOS and one PMOS
threshold) to about 0.46 V, so A crosses the fold quickly and the loop's
compensation, the MOS capacitor MNCA on A, does not slow the bit by the same
factor (S1, S3). A stays above ground at full excess, by the VSG of MP5R below
R (S5).

Bit comparator
~~~~~~~~~~~~~~

The follower MNSF (4/1 um at P_i from MNSFB) gives the level L one VGS below
R. The comparator MNI, with its source on L and its gate on A, sinks the
pull-up MPIB (2 uA) when A is above L plus its own VGS, which lies inside the
range A crosses at the fold. The two inverters MNV1/MPV1 and MNV2/MPV2 give
the full-swing BIT, high above the fold. The threshold tracks R, because MNI
and MNSF share the source L.

Departures from the architecture
--------------------------------

=========================== ================================ ============================================
Element                     Architecture                     Built, and why
=========================== ================================ ============================================
Bit comparator              a current comparator on a copy   The comparator MNI on the clamp node A
                            of the excess current            against the follower level L. Below the fold
                                                             the excess is zero, so a comparator on a
                                                             copy of it sees only the residual mismatch
                                                             (second review of the plan, case 2).
Rectifier                   a diode-like rectifier node      R clamped on both sides, its level a fixed
                                                             difference of two VGS above E, with a split
                                                             drive of the two pass devices
Excess x2 active mirror     the op-amp drives the common     Regulated cascodes on MN6 and on MN7, MN8.
                            gate of m_n6 and m_n8            An amplifier on the common gate that forces E
                                                             to IOUT sees IOUT fall when it raises the
                                                             gate, which gives positive feedback through
                                                             the next stage's input diode.
Pedestal source of E        a matched source                 MPE with the PMOS cascode MPEC and the bias
                                                             bus VCP
Pedestal                    40 to 80 uA a branch             P_i = 5.91 uA, chosen by the sizer for least
                                                             area within the supply and headroom rows
=========================== ================================ ============================================

Second cut against the review
-----------------------------

The review of the built first cut found five faults (S1 to S5 in the design
review description). The hand figures below are at tt, 27 C and 3.3 V, from
the gm/ID tables of chafold.gmid and the design file, and the measured ones
from the schematic DC sweep of stage_fold at tt (``signoff sim
signoff/stage.toml stage_fold --schematic``) unless the line names the
extracted layout. tests/test_stage_hand.py holds every hand figure of this
table that a DC sweep gives.

==== ====================================== ============================== =============================
ID   Change                                 Hand calculation               Measured
==== ====================================== ============================== =============================
S1   MPCW scaled with the Wilson, MPA6 and  Wilson loop of the first cut   least phase margin 58.1
     MPA78 at 5/20 um (about 0.5 uA) so     at its share of 0.27: 57       degrees and gain margin
     that Y6 is the dominant pole of the    degrees                        16.1 dB over every loop,
     regulators, MNCA on A                                                 point and locked corner
                                                                           (extracted)
S2   stage_fold steps to a quarter and      n/a                            the slowest step is top to
     three quarters of the excess, watches                                 zero, held back by A and E
     A and E, loads IOUT with the next
     stage's input and x2 copy
S3   split drive of MP5R and MNCL           swing of A about 0.5 V         0.46 V across the fold
S4   matched gates driven by their diodes   time constant of E at P_e,     settling of E 1116 ns
     (the sizer's buffered structure is     C_E / gm6 = 328 ns             (extracted, tt)
     slower at its least area, see below)
S5   R a fixed level above E                R - E = 0.29 V                 0.32 V at full excess
                                            at full excess                 (rectifier_pass, least above
                                                                           the fold)
S5   A above ground at full scale           R - VSG(MP5R at I_max/2) =     0.47 V
                                            0.42 V
==== ====================================== ============================== =============================

The sizer's buffered structure drives the input and excess mirror gates from
source followers. At its least-area point its follower bias is 6 uA, weaker
than the mirror device it drives, so the compensation that the follower loop
needs on the input node (about ten times the gate capacitance in the sizer's
own rule) makes the node slower than a plain diode, and the sizer's area
leaves that capacitor out. The design files therefore hold the tracking
structure, whose matched gates are driven by their diodes; the sizer sizes the
buffered structure for comparison only.

Testbenches
-----------

stage_fold
~~~~~~~~~~

benches/stage_fold.sp is written from the design file by ``make benches``
(``python -m chafold bench``) and committed. The input is swept in DC on the
source iin, which has no waveform, in 640 points over the range and in 400
points over one LSB either side of the nominal fold, and each sweep ends half
a step past its last point so that rounding of the step cannot drop it. The
steps come from a second source, istep, which is zero at time 0 and in both
sweeps. The transient operating point, which ngspice otherwise tries when a DC
point fails to converge, is turned off by ``optran 1 1 1 0 10u 0``, so a
failing point stops the sweep short, and the post script refuses a DC table
that does not cover its sweep.

The transient holds each of 17 steps for 2 us with a 1 ns edge: the steps
between the ends of the range, to half an LSB either side of the fold that the
DC sweep of the same run finds, from both ends to a quarter and to three
quarters of the excess range (I_in = I_max/2 + I_max/8 and I_max/2 + 3
I_max/8), and from the top of the range to both sides of the fold. Steps that
start or end beside the fold count in settle_fold_ns and all others in
settle_ns. A step has settled once the residue stays within half an LSB of
its DC value, BIT stays at its DC state, and A and E stay inside their bands.
A node's band is the range of its DC values over the final input plus and
minus half an LSB, widened by 5 mV on each side, which covers ngspice's
default reltol of 1e-3 at the supply and stays well below the ringing and
slewing the band must catch.

IOUT is loaded with the input of the next stage at the sizes of its class:
MN2 with MNC2, and MN12A and MN12B with MNC12A and MNC12B, whose drains the
source vlw holds at the next stage's WIN at its fold. The bias buses come from
kit devices fed by bench currents. VCN is set by a diode of MN2's length at
I_max/2 whose width is taken from the tt gm/ID tables so that VCN equals the
VGS of MNC2 at its fold current plus 0.5 V, the mirror drain level of the
sizer. VCP is set by a PMOS diode of MPE's length at P_i, sized so that the
drain of MPE sits 0.5 V below VDD. VBN and VBP come from a unit pedestal sink
and two units of MPE at P_i.

The saturation margin of every device that must stay saturated comes from a
replica outside the cell, driven by behavioural sources with its terminal
voltages. The replicas leave out the devices that switch by design (MP5R,
MNCL, MNCS, MPCS, MNI, MPIB and the inverters), the capacitors MNCA and MPCW,
and MNSEB. MNSEB sinks the bias of the follower MNSE, whose source LE falls
to about 0.15 V at zero excess, so it leaves saturation there; its current
sets no ratio, and the few millivolts that its triode current moves R by are
seen by the rectifier_pass row.

The post script ``python3 -m chafold.stage_post`` prints the figures below.
The LSB is that of the 6-bit converter at the stage 1 input, I_max/64.

==================== ===============================================================
Figure               Definition
==================== ===============================================================
transfer_error_lsb   largest abs(residue - ideal folding law) over the sweep
fold_error_lsb       fold point less I_max/2; the fold point is the intersection of
                     straight lines fitted to the rising (10% to 45% of I_max) and
                     falling (55% to 90%) sides of the residue
bit_offset_lsb       input at which BIT rises through VDD/2, less the fold point
sat_margin_mv        smallest VDS - VDSAT of the replicas over the sweep
opamp_headroom_mv    smallest distance of Y6 and Y78 from either rail
supply_ua            largest current from the stage's VDD over the sweep
rectifier_pass_mv    least R - E at the sweep points above the fold
clamp_floor_mv       least v(A) over the upper half of the sweep
settle_ns            slowest step of settle_ns (see above)
settle_fold_ns       slowest step that starts or ends beside the fold
settle_a_ns,         the same, for A and for E alone
settle_e_ns
==================== ===============================================================

In signoff the deck runs through ``python -m chafold.deck_run``, which adds
the n-well junction capacitance described below to the cell netlist.

.. include:: stage_loops.rst

.. include:: wells.rst

Hand calculation
----------------

Currents
~~~~~~~~

Branch currents in uA at the two ends of the range and at the fold (I_max =
47.73 uA, P_i = 5.91 uA, P_e = 2.95 uA).

================================= ========== ============== ==========
Branch                            I_in = 0   I_in = I_max/2 I_in = I_max
================================= ========== ============== ==========
Input diode MN2                   5.9        17.8           29.8
x2 input mirror, each Wilson      11.8       35.7           59.5
branch
I_max/2 copy MN4                  23.9       23.9           23.9
Pedestal sinks MNP1 + MNP2        11.8       11.8           11.8
Deficit clamp MNCL                23.9       0              0
Rectifier pass MP5R               0          0              23.9
Excess diode MN6                  2.95       2.95           26.8
IOUT into the next stage          5.91       29.8           5.91
================================= ========== ============== ==========

The supply current peaks at full scale: three Wilson branches of I_max +
2 P_i, MPE and MPFNB at P_e, MNSF at P_i, MNSE with MPCS at P_i and the two
regulators at 0.52 uA each, 197.4 uA in all. stage_fold gives
197.4 uA (tt, extracted).

Node voltages
~~~~~~~~~~~~~

Operating points of the stage_fold DC sweep at tt on the schematic, at
I_in = 0, just below and just above the fold, and at full scale.

====== ==================================================== ====== ======= ======= ======
Node   Set by                                               0      Below   Above   Full
====== ==================================================== ====== ======= ======= ======
IIN    VGS of MN2 at r + P_i                                0.80   0.98    0.98    1.09
DIN    VCN less the VGS of MNC2                             0.54   0.50    0.50    0.47
WIN    VDD less the VSG of a bottom and a top device        1.74   1.47    1.47    1.30
VGP    VDD less the VSG of MP4                              2.43   2.25    2.25    2.13
R      E plus VGS(MNCS) less VGS(MNSE)                      0.99   0.99    1.00    1.29
A      R plus VGS(MNCL) less VSG(MPFN), or R less VSG(MP5R) 1.22   0.96    0.50    0.47
GN     A plus the VSG of MPFN                               1.97   1.71    1.26    1.22
E      VGS of MN6 at e+ + P_e                               0.67   0.67    0.67    0.95
X6     VGS of MNA6 at 0.52 uA                               0.52   0.52    0.52    0.52
L      R less the VGS of MNSF                               0.21   0.22    0.19    0.42
LE     E less the VGS of MNSE                               0.09   0.09    0.09    0.30
VCN    VGS of MNC2 at its fold current plus 0.5 V           1.31   1.31    1.31    1.31
====== ==================================================== ====== ======= ======= ======

Settling
~~~~~~~~

E carries the gates of MN6, MN7 and MN8 and MNSE, 11.7 pF, on gm6 =
35.5 uS at P_e, so its time constant at zero excess is 328 ns and the
4.2 time constants that half an LSB needs take about 1380 ns. The slowest
step of stage_fold, from the top of the range to zero, ends at zero excess
and is set by E and by A, which follows the deficit current through MNCL.

Settling attempts
~~~~~~~~~~~~~~~~~

The settling rows ask for 16 ns. Three attempts were run on the schematic at
tt with the stage_fold testbench (``signoff sim`` with a configuration of
their own in build/lead/).

======= ===================================================== ========== ==========
Attempt Design                                                settle_ns  settle_fold
                                                                         _ns
======= ===================================================== ========== ==========
1       the sizer's least-area tracking stage, first sizing   752        776
        (I_max 58.9 uA, P_i 10.5 uA, extracted at tt)
2       the sizer's least-settling tracking point of 6 bits   473        509
        (I_max 85.5 uA, P_i 17.7 uA, 426,000 um2 of chain)
3       the signed-off least-area stage (I_max 47.73 uA,      1176       1242
        P_i 5.91 uA, extracted at tt)
======= ===================================================== ========== ==========

None is near 16 ns. At a fixed mismatch the area of a matched device grows
with the square of its gm/ID, so its time constant C/gm falls only as
1/(V_ov I): a node of the excess mirror at its pedestal of a few uA has a time
constant near 100 ns, and 16 ns for the stage needs about 4 ns, 25 times less,
which at the same area takes about 25 times the pedestal current and breaks
the 300 uA supply row and the 2 mA supply of the converter. The rows stay
pending with the best figure.

Mismatch of the fold
~~~~~~~~~~~~~~~~~~~~

The fold moves with the mismatch of the x2 input mirror, the Wilson copy into
R, the I_max/2 copy and the pedestal sinks. The sizer gives a sigma of
0.149 LSB for the stage 1 fold from the kit's mismatch coefficients
(the sizer description), which the fold_model row of the converter checks
over 40 seeds.

Measured figures
----------------

The figures below come from ``signoff run signoff/stage.toml`` on the
extracted layout (capacitance only, with the well stand-in) at the three
locked corners, in a run of 23 December 2026 with ngspice's default solver
settings and a 60-minute limit for each bench run. At ff (-40 C) stage_fold
took between 34 and 47 minutes and stage_loops 47 minutes on one core each,
five to seven times the tt and ss runs; the cause and the solver setting that the
configuration now carries are in the verification description, section
"Solver at the cold corner", which also compares the ff figures of both
settings.

================= ================ ========== ========== ========== ======
Row               Limit            tt         ss         ff         Status
================= ================ ========== ========== ========== ======
transfer_error    at most 0.1 LSB  0.0036     0.0178     0.0048     met
fold_error        at most 0.05 LSB 0.0029     0.0066     0.0038     met
bit_offset        at most 0.05 LSB 0.0046     0.0041     0.0037     met
saturation        at least 50 mV   2.1        -87.4      42.3       open
opamp_headroom    at least 200 mV  1223       1179       1256       met
supply            at most 300 uA   197.4      197.4      197.4      met
settling          at most 16 ns    1176       1328       1071       open
settling_fold     at most 16 ns    1242       1344       1152       open
rectifier_pass    at least 200 mV  317        356        282        met
clamp_floor       at least 300 mV  393        461        332        met
phase_margin      at least 45 deg  59.1       58.1       59.1       met
gain_margin       at least 10 dB   16.4       16.6       16.1       met
================= ================ ========== ========== ========== ======

The smallest saturation margin is in MNCR at tt and ss and in the follower's
bias sink MNSFB at ff. The least gain margin is that of the Wilson loop at
full scale at every corner, and so is the least phase margin at tt and ff; at
ss the clamp at the fold has the least phase margin.

The reasons for the limits are written beside each row in the stage's
sign-off configuration.

First cut
---------

The first cut (designs/fold_stage.json, I_max = 40 uA, P_i = 10 uA) met every
DC row at the three locked corners on its extracted layout and settled in 205
ns to 247 ns. The review found its clamp loop at 7 to 15 degrees of phase
margin over the excess half of the range, which the stage_loops testbench
confirms (the first cut's column of its margin table), and its stage_fold
now rings without settling at three quarters of the excess range on the tt
schematic, a step the first cut's testbench did not make.
