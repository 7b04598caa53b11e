Folder stage
============

The folder stage fold_stage folds its input current once at I_max/2 and gives
one bit of the Gray code. Every bit of every chain is one copy of this cell. It
implements the folding law of "Circuit design of current driving A/D
converter", section 3.2: the stage doubles the residue of the previous stage,
passes it unchanged below the fold and reflects it above the fold, and drives
the next stage with the result. The bit is taken from the sign of the excess
current at the fold itself, so the bit and the fold share one threshold.

The sizes are a hand-sized first cut, held in the design file
designs/fold_stage.json that both the netlister and the layout generator read.
The sizer will generate that file. The first cut has I_max = 40 uA and an
interface pedestal P_i = 10 uA.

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
VBN    bias       Gate of the NMOS pedestal sinks (P_i in a unit device) and of the
                  level shifter bias
VBP    bias       Gate of the PMOS pedestal source (P_i in two units of MPE) and of
                  the amplifier loads
VDD    supply     3.3 V
VSS    supply     Ground and substrate
====== ========== ==================================================================

The bias buses are made by fold_bias in the converter. The stage_fold
testbench makes them from kit devices fed by ideal currents, as fold_bias is
expected to: VBN from a cascoded unit sink at P_i, VBP from two cascoded MPE
units at P_i, VCP from a PMOS diode at P_i, and VCN from an NMOS diode of 0.3
times the input device width at I_max/2. VCN sets the drain voltage of every
NMOS mirror near 0.5 V.

Circuit
-------

Signal path
~~~~~~~~~~~

The input current r + P_i enters the diode MN2 through its cascode MNC2, whose
drain is tied to the mirror gate (a wide-swing cascode mirror). MN12A and
MN12B copy it twice through their own cascodes into the input branch of the
PMOS Wilson mirror, so the Wilson carries I_in + 2 P_i with I_in = 2 r from 0
to I_max.

The improved Wilson has three equal branches. MP2, MP4 and MP6 share the gate
VGP set by the diode MP4, so all three see the same source-drain voltage. MP1
is the diode on top of the input branch and drives the common gate WIN of the
top devices MP1, MP3 and MP5. Each top device sits in an n-well tied to its
own source, which removes its body effect. With the well on VDD a top device
at 40 uA would need 1.30 V instead of 0.89 V (single device at tt), so the
tied wells give the Wilson input about 0.4 V of headroom. MP3 delivers a copy to the rectifier node R, and MP5 a
copy to the output IOUT.

At R the sink MN4 (the I_max/2 copy, cascoded) and the pedestal sinks MNP1 and
MNP2 (2 P_i, cascoded) take I_max/2 + 2 P_i, so the net current into R is the
signed excess e = I_in - I_max/2. A positive excess leaves R through the PMOS
pass device MP5R into the excess node E. A deficit is supplied from VDD
through the NMOS follower MNCL.

The excess mirror copies the current in E twice onto IOUT. MN6 carries
e+ + P_e, where P_e = P_i/2 comes from the cascoded PMOS source MPE and MPEC.
MN7 and MN8 sink 2 e+ + 2 P_e = 2 e+ + P_i from IOUT. The output therefore
carries I_in + 2 P_i - 2 e+ - P_i, which is the folded residue plus P_i.

Pedestal
~~~~~~~~

Every signal branch carries a standing current, so that no mirror node falls
to zero current at either end of the range. The pedestal enters with the input
current, is doubled with it, and is removed after each copy.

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

Rectifier node and bit
~~~~~~~~~~~~~~~~~~~~~~

R is clamped on both sides by a feedback loop. The follower MNSF and the
common-source stage MNCS (with the load MPCS) form an inverting amplifier whose
input trip point, two gate-source voltages or about 1.38 V, fixes the level of
R. Its output A drives the gates of MP5R and MNCL. Because MP5R is a PMOS and
MNCL an NMOS, both working as followers from R, they never conduct together:
a dead zone of about one NMOS and one PMOS threshold lies between them. Over
the whole range R stays within a few millivolts of its trip point, and A moves
from about 0.5 V (excess) to about 2.4 V (deficit).

The bit is the inverter MNI and MPI on A. Statically A can only rest in the
dead zone when e is zero, so the bit switches at e = 0 whatever the amplifier
offset. A mismatch of the sink currents moves the threshold and the fold
together, and cannot hold the bit at 1 below the fold, because the deficit
side drives A to the other end.

Excess mirror
~~~~~~~~~~~~~

MN6, MN7 and MN8 share the gate E. Their drains X6 and X78 are held at one
voltage by two regulated cascodes: MNA6 with the load MPA6 drives the gate Y6
of MNC6, and MNA78 with MPA78 drives Y78 of MNC7 and MNC8. Each regulator
holds its drain node at the gate-source voltage of its amplifier device, so
the x2 copy holds at every residue whatever the voltage at IOUT.

Wilson compensation
~~~~~~~~~~~~~~~~~~~

The Wilson loop has the high-impedance node WIN and the low-impedance but
heavily loaded node VGP (the gates of three large bottom devices). Without
compensation the loop rings and, at the ends of the range, falls into a
relaxation oscillation (seen on the tt schematic in a transient step). MPCW, a
PMOS gate capacitor of about 0.7 pF from WIN to VDD, makes WIN the dominant
pole.

Departures from the architecture
--------------------------------

=========================== ================================ ============================================
Element                     Architecture                     Built, and why
=========================== ================================ ============================================
Bit comparator              a current comparator on a copy   The two-sided clamp of R and the inverter on
                            of the excess current            its amplifier output. Below the fold the
                                                             excess is zero, so a comparator on a copy
                                                             of it sees only the residual mismatch and
                                                             either sticks at 1 or switches late (second
                                                             review of the plan, case 2).
Excess x2 active mirror     the op-amp drives the common     Regulated cascodes on MN6 and on MN7, MN8.
                            gate of m_n6 and m_n8 and        An amplifier on the common gate that forces
                            forces the drain of m_n6 to      E to IOUT sees IOUT fall when it raises the
                            the output node                  gate, because the next stage's input diode
                                                             is a low impedance. A small-signal analysis
                                                             of that loop (not simulated) finds positive
                                                             feedback with a gain of about gm78/gm_in
                                                             times the amplifier gain, which puts a pole
                                                             in the right half plane for any amplifier
                                                             gain above about one.
Wilson                      m_p1 to m_p6                     The same six devices and the gate capacitor
                                                             MPCW (see Wilson compensation).
Pedestal source of E        a matched source                 MPE with the PMOS cascode MPEC and the bias
                                                             bus VCP. Without the cascode MPE sees about
                                                             1.2 V more drain voltage than its bias
                                                             diode, and the transfer error at tt rises
                                                             from 0.012 LSB to 0.023 LSB (schematic).
Pedestal                    40 to 80 uA a branch             P_i = 10 uA. With 20 uA (stage_fold on the
                                                             schematic) the supply rises to 290 uA a
                                                             stage, the smallest saturation margin falls
                                                             to -3 mV at tt, and two of the step
                                                             responses at tt ring through their window.
=========================== ================================ ============================================

Testbench
---------

benches/stage_fold.sp is written from the design file by ``make benches`` and
committed. It feeds the stage from ideal current sources through kit devices
that make the bias buses, loads IOUT with a copy of the next stage's input
diode, and runs three analyses: a DC sweep of the input over the whole range
in 640 points, a fine sweep of 400 points over one LSB either side of the
nominal fold, and a transient of nine input steps with a 1 ns edge and a
window of 1.2 us each. The fold steps go to half an LSB either side of the fold
that the DC sweep of the same run finds, so that mismatch cannot place a step
on the fold itself. For the saturation margins every device that must stay
saturated has a replica outside the cell, driven by behavioural sources with
its terminal voltages, whose saturation margin the model reports; this works on
the extracted netlist, where device names are not kept.

The post script ``python3 -m chafold.stage_post`` reads the three tables and
prints the figures below. The LSB is that of the 6-bit converter at the
stage 1 input, I_max/64.

==================== ===============================================================
Figure               Definition
==================== ===============================================================
transfer_error_lsb   largest abs(residue - ideal folding law) over the sweep, in LSB
fold_point_ua        intersection of straight lines fitted to the rising (10% to 45%
                     of I_max) and falling (55% to 90%) sides of the residue
fold_error_lsb       fold point less I_max/2, in LSB (positive when the fold is late)
bit_offset_lsb       input at which BIT rises through VDD/2, less the fold point
sat_margin_mv        smallest VDS - VDSAT of the replicas over the sweep
opamp_headroom_mv    smallest distance of Y6 and Y78 from either rail over the sweep
supply_ua            largest current from the stage's VDD over the sweep
settle_ns            slowest of the two full-range steps: time from the middle of the
                     input edge until the residue stays within half an LSB of its DC
                     value and BIT stays at its DC state for the rest of the window
settle_fold_ns       the same for the seven steps that start or end beside the fold
==================== ===============================================================

A window that ends before the step has settled gives the whole window (1200 ns)
and a note. A residue without a fold gives a fold error of half the range, and
a bit that never rises gives the distance to the far end of the sweep, so
that a broken stage fails its rows instead of stopping the run. The post script
exits non-zero only when a table is missing, short or garbled.

Hand calculation
----------------

The hand calculation uses gate-source voltages of diode-connected kit devices
fed by ideal currents (ngspice, the kit models, at tt 27 C, ss 85 C, ff -40 C
and ss -40 C) and the small-signal ratios of single devices at their
operating points. It is compared with the stage_fold testbench on the
schematic (``signoff sim signoff/stage.toml stage_fold --schematic`` with
``--corner`` and, for 3.0 V, ``--at temp=-40 --at vdd=3.0``) and with the
extracted layout (``signoff run signoff/stage.toml``).

Currents
~~~~~~~~

Branch currents in uA at the two ends of the range and at the fold (I_max =
40 uA, P_i = 10 uA, P_e = 5 uA). The amplifier biases are 5 uA each (MNSFB,
MPCS, MPA6, MPA78).

================================= ========== ============== ==========
Branch                            I_in = 0   I_in = I_max/2 I_in = I_max
================================= ========== ============== ==========
Input diode MN2                   10         20             30
x2 input mirror MN12A + MN12B     20         40             60
Each Wilson branch                20         40             60
I_max/2 copy MN4                  20         20             20
Pedestal sinks MNP1 + MNP2        20         20             20
Deficit clamp MNCL                20         0              0
Rectifier pass MP5R               0          0              20
Excess diode MN6                  5          5              25
x2 excess MN7 + MN8               10         10             50
IOUT into the next stage          10         30             10
Supply of the stage (VDD pin)     100        145            205
================================= ========== ============== ==========

The supply current peaks at full scale, where the three Wilson branches carry
60 uA each. The stage_fold testbench gives 106, 151 and 205 uA at the three
points at tt on the schematic; the difference is the comparator bias that
flows while A is inside the dead zone or low.

Node voltages
~~~~~~~~~~~~~

Hand estimates at tt and 3.3 V, beside the schematic operating points of the
stage_fold testbench at tt.

====== =========================================== ============== ==============
Node   Set by                                      Hand 0 / I_max Simulated
====== =========================================== ============== ==============
IIN    VGS of MN2 at 10 and 30 uA                  0.90 / 1.13    0.91 / 1.15
DIN    VCN less VGS of MNC2 with body effect       0.60 / 0.52    0.58 / 0.51
WIN    VDD less the VSG of a bottom and a top      1.50 / 1.07    1.49 / 1.08
       device at 20 and 60 uA
VGP    VDD less the VSG of MP4                     2.30 / 2.03    2.30 / 2.04
R      VGS of MNSF with body effect plus VGS of    1.37 / 1.37    1.38 / 1.39
       MNCS at 5 uA
A      R plus the VGS of MNCL, or R less the VSG   2.4 / 0.5      2.42 / 0.49
       of MP5R
E      VGS of MN6 at 5 and 25 uA                   0.84 / 1.18    0.84 / 1.18
X6     VGS of MNA6 at 5 uA                         0.62 / 0.62    0.62 / 0.62
VCN    VGS of the 0.3 width diode at 20 uA         1.41           1.42
====== =========================================== ============== ==============

Saturation margins
~~~~~~~~~~~~~~~~~~

The margin is VDS less the saturation voltage, taken in the hand calculation
as the overdrive divided by a slope factor of 1.2. The tightest devices are
the x2 input mirror at full scale, whose drain DX2 is set by VCN, and the
regulated cascode MNC6 at zero excess. At 3.0 V the Wilson runs out of
headroom: VGP falls to VDD less 1.33 V at ss -40 C and 60 uA, while R stays
near 1.57 V, so MP3 cannot hold saturation and the Wilson loop pulls WIN down
until the x2 cascodes leave saturation as well.

================ ============================== ========== ==========
Corner           Device                         Hand (mV)  Simulated
================ ============================== ========== ==========
tt 27 C 3.3 V    MN12A at I_max                 70         77
tt 27 C 3.3 V    MNC6 at zero excess            120        98
ss 85 C 3.3 V    MN12A at I_max                 110        96
ff -40 C 3.3 V   MN12A at I_max                 10         61
ss -40 C 3.0 V   MP3 at I_max                   -150       -221
ss -40 C 3.0 V   MNC12A at I_max                30         below -200
================ ============================== ========== ==========

The simulated figures are the smallest margins of the stage_fold testbench
on the schematic. At the three locked corners the smallest margin over all
devices that must stay saturated is 77 mV (tt), 96 mV (ss) and 60 mV (ff).
The 3.0 V corner is a crossing of the operating range and is recorded in the
verification description.

Systematic fold error
~~~~~~~~~~~~~~~~~~~~~

The fold lies where the Wilson copy into R equals the sink current. Every
mirror is cascoded with matched current densities, so the remaining error
comes from the different drain voltages of the cascodes, which reach the
mirror drains divided by the cascode gain. A mirror whose cascode drain sits
dV higher carries dV (gds/gm of the cascode) (gds/I of the mirror) more
current. The ratios are those of single kit devices at tt: gds/gm of a 20/1
cascode is 0.0117 at 20 uA and 0.0100 at 10 uA, and gds/I of a 20/10 mirror
device is 0.0152 per volt at 20 uA and 0.0126 per volt at 10 uA.

=================== ================================ ========== =============
Mirror              Cascode drain difference         Excess     Fold shift
=================== ================================ ========== =============
MN4 against MNR     R - IREF = 1.37 - 1.04 V         58.7 ppm   +1.17 nA
MNP1, MNP2 against  R - VBN = 1.37 - 0.90 V          59.2 ppm   +1.18 nA
the VBN diode
MN12A, MN12B        WIN - IIN = 1.26 - 1.04 V at     39.1 ppm   -1.56 nA
against MN2         the fold                         of 40 uA
=================== ================================ ========== =============

The sum is +0.79 nA at the stage input, or +0.0013 LSB at the 6-bit input,
with the fold above I_max/2. The stage_fold testbench gives +0.0010 LSB at tt
on the schematic and on the extracted layout. The Wilson copies see equal
bottom drain voltages to within the output resistance of the top devices and
add less than 0.01 nA.

Settling from the zero-excess state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residue must settle to half an LSB, 0.31 uA of a 20 uA swing, which takes
ln(64), or 4.2, time constants of the slowest node. Two nodes are slow. The
excess node E carries the gates of MN6, MN7 and MN8 (2.0 pF) and has gm6 =
34 uS at P_e = 5 uA and 88 uS at 25 uA, so its time constant is 59 ns at zero
excess and 23 ns at full excess. The input node IIN carries the gates of MN2,
MN12A and MN12B (1.8 pF) with gm = 58 uS at P_i = 10 uA, a time constant of
31 ns.

A full-range step up from the zero-excess state ends with E at 25 uA: about
30 ns for E to slew 0.33 V with 20 uA, then 4.2 times 23 ns, or about 130 ns
in all. A step back down into the zero-excess state ends with E at 5 uA and
IIN at 10 uA, and its tail is set by E: 4.2 times 59 ns is about 250 ns, less
the part of the swing that E crosses at larger current. The stage_fold
testbench on the extracted layout at tt gives 149 ns up and 205 ns down. The
steps from code 0 and code 63 to the centres of codes 31 and 32 take 105 ns to
222 ns (the testbench places them relative to the fold of its own run). None
of these is near the 16 ns a stage may take, and the stage's
settling rows stay open: the first cut keeps the large devices that the
matching budget asks for, and the pedestal that would make them fast would
exceed the supply budget. Closing both needs the sizer's joint search.

Mismatch of the fold
~~~~~~~~~~~~~~~~~~~~

The fold moves with the mismatch of the four current ratios that meet at R.
The per-device current error is (gm/ID) sigma(VT) combined with
sigma(beta)/beta, with the kit's mismatch coefficients (7 mV um and 0.5% um
for NMOS, 4.5 mV um and 0.4% um for PMOS) and gm/ID from the operating point.

=========================== ================================== ========== ==========
Ratio                       Devices                            Ratio      Weight at
                                                               sigma      the fold
=========================== ================================== ========== ==========
x2 input mirror             MN2 against MN12A + MN12B, 200 um2 0.27%      40 uA
                            at gm/ID 4.4
Wilson copy to R            MP4 against MP2, 300 um2 at gm/ID  0.15%      40 uA
                            3.9
I_max/2 copy                MN4 against MNR, 200 um2 at gm/ID  0.31%      20 uA
                            4.4
Pedestal sinks              MNP1 + MNP2 against the VBN diode, 0.35%      20 uA
                            200 um2 at gm/ID 5.8
=========================== ================================== ========== ==========

The sum in quadrature is 154 nA at the stage input, a sigma of 0.25 LSB for
the stage 1 fold. Ten seeds of ``signoff sim signoff/stage.toml stage_fold
--corner tt --samples 10`` on the extracted layout gave a sigma of 0.22 LSB
(from -0.50 LSB to +0.21 LSB). Over the same seeds the bit stayed within
0.010 LSB of the fold, and the transfer error ran from 0.09 LSB to 0.74 LSB.
A stage 1 fold sigma of 0.25 LSB alone uses nearly the whole mismatch share of the
0.75 LSB Monte Carlo limit at the MSB codes, before stage 2 is counted, so the
first cut does not meet the matching budget either: the device areas would
have to grow several times, which would slow the stage further.

Checks against the hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every kind of figure that the stage_fold post script reports is compared at
one point with the hand calculation by tests/test_stage_hand.py, which runs
the testbench on the schematic at tt. A figure must lie within a factor of 0.6
to 1.4 of the hand value (supply and headroom within 10%), which catches a
factor of two and a swapped sense. The residue error at zero input is the hand
calculation of the x2 input mirror term alone: WIN - IIN = 0.58 V at 10 uA
gives 73 ppm of 2 P_i, or +1.46 nA on the residue. The saturation margin of
the replica of MN12A is also compared with the margin that the model reports
for MN12A inside the stage, point by point. A second run with the I_max/2
reference 0.5% high checks that the fold moves by 0.5% of I_max/2 (0.16 LSB)
and that the bit moves with it.

=============================== ========== ==========
Figure                          Hand       Testbench
=============================== ========== ==========
Fold error                      +0.0013    +0.0010
                                LSB        LSB
Residue error at I_in = 0       +0.0023    +0.0024
                                LSB        LSB
Supply at full scale            205 uA     205 uA
Regulator headroom              1430 mV    1431 mV
Margin of MN12A at I_max        70 mV      77 mV
Fold shift, reference 0.5% high +0.16 LSB  +0.161 LSB
Bit offset, reference 0.5% high 0          0.0015 LSB
Settling, full-range steps      250 ns     207 ns
=============================== ========== ==========

Measured figures
----------------

The figures below come from ``signoff run signoff/stage.toml`` on the
extracted layout (capacitance only) at the three locked corners.

================= ============== ========== ========== ========== ======
Row               Limit          tt         ss         ff         Status
================= ============== ========== ========== ========== ======
transfer_error    at most 0.1    0.0123     0.0211     0.0079     met
                  LSB
fold_error        at most 0.05   0.0010     0.0010     0.0010     met
                  LSB
bit_offset        at most 0.05   0.0015     0.0015     0.0016     met
                  LSB
saturation        at least 50    77         96         60         met
                  mV
opamp_headroom    at least 200   1431       1427       1426       met
                  mV
supply            at most 300    205        205        205        met
                  uA
settling          at most 16 ns  205        219        183        open
settling_fold     at most 16 ns  222        247        202        open
================= ============== ========== ========== ========== ======

The reasons for the limits are written beside each row in the stage's
sign-off configuration.
