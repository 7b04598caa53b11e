Front end
=========

The front end turns the input voltage into the input current of stage 1
(fold_gm) and gives every stage its copy of I_max/2 (fold_ref). Both cells
hold the same loops. OA1 forces node X to its input through a cascoded
PMOS pass device, an rppd resistor runs from X to node Y, and a flipped
follower holds Y at VREFN with OA2 setting its gate. ``python -m chafold
frontend --bits 6`` sizes both cells from the stage design files and writes
designs/sized/fold6_gm.json and designs/sized/fold6_ref.json, and ``python -m
chafold netlist`` writes their netlists. The topology tables are in
chafold.frontend and the sizing equations in chafold.frontend_sizing.

Transconductor fold_gm
----------------------

Ports
~~~~~

====== ========== ==============================================================
Port   Direction  Description
====== ========== ==============================================================
VIN    analog in  Input, 0.5 V to 2.0 V, gates only
VREFN  analog in  Bottom of the input range, gates only
IOUT   current    (VIN - VREFN)/(2R) + P_i, sourced into stage 1's IIN
       out
VBN    bias       NMOS bus, P_i in a unit of MNP1's size
VBP    bias       PMOS bus, P_i in two units of MPE's size
VCN    bias       Gate of the NMOS cascode of the output sink
VCP    bias       Gate of the PMOS cascodes
VDD    supply     3.3 V
VSS    supply     Ground and substrate
====== ========== ==============================================================

Circuit
~~~~~~~

The pass device MPP1 and MPP2 (two units) carries (VIN - VREFN)/R + I_s
through its cascodes MPPC1 and MPPC2 into X. R (RX) runs from X to Y, and the
standing current I_s = 2 P_i leaves X through MNS1 and MNS2, two units of the
stage's pedestal sink on VBN. MPY1 and MPY2 source P_i into Y, so that MNY
keeps conducting when VIN falls below VREFN. The copy MPK with its cascode
MPKC takes half of the pass current into IOUT. MNO with MNOC removes I_s/2
(one VBN unit) and MPO1, MPO2 with MPOC1, MPOC2 add P_i (two MPE units with
MPEC cascodes on VCP), so IOUT carries (VIN - VREFN)/(2R) + P_i. Because I_s/2
equals P_i here, the sink and the source carry the same current, and their
mismatch is an offset of the converter.

I_s must exceed 4 LSB/R, 2.98 uA at R = 31.43 kOhm. The two VBN units give
11.82 uA and keep the pass device at 8.8 uA or more over the whole sweep.

The pass device's gate is driven by OA1, not by a diode, so the copy is a
cascode mirror rather than a Wilson mirror. A Wilson input would also need
two source-gate drops below VDD, while at VIN = VREFP + 4 LSB and VDD = 3.0 V
only 0.91 V is left above X for the pass device and its cascode. The output
pedestal source and sink are cascoded copies of the stage's own pedestal
devices. MNS1 and MNS2 are not cascoded, because X falls to 0.41 V at the
bottom of the sweep and a VCN cascode needs about 0.6 V. Their output
conductance raises I_s with X, which adds to the gain and is seen as the
gain error in the table below.

OA1 has an NMOS pair (MNA1P, MNA1M on the VBN unit MNA1T) and a PMOS pair
in its own well (MPA1P, MPA1M on the VBP units MPA1T1 and MPA1T2). The PMOS
pair's drains sit on the NMOS diodes MNA1L and MNA1K, because its source lies
one VSG above VIN while the output GP sits one pass-device VSG below VDD.
MNA1O sinks from GP and MNA1J sinks from the diode LP1 of the PMOS load
MPA1L, MPA1O, so both pairs are summed in one output. The first cut tied the
PMOS pair's drain to GP directly, and the tt operating point held X 152 mV
above VIN because that drain could not rise above the pair's source.

Y is held by a flipped follower. The follower MNYF runs from YA to Y with its
gate on GY and carries a constant current P_i from the two VBP units MPYF1 and
MPYF2. YA drives the shunt device MNY, which sinks the resistor current, P_i
from MPY1 and MPY2 and the follower current from Y. The local loop through MNY
and MNYF keeps Y a low impedance up to tens of MHz, whatever OA2 does. OA2 is a
PMOS pair (MPA2P, MPA2M) with the mirror load MNA2L, MNA2O and sets the
follower gate GY so that Y sits at VREFN. Y rises with GY, so OA2 takes Y on
MPA2M, the device on its output side, and VREFN on MPA2P. GY lies one follower
VGS above Y (1.26 V at tt), so the pair sits in the VDD well, where the body
effect lifts the tail node TP2 to 2.10 V and leaves MPA2M saturated. The MOS
capacitors MPA1C (GP to VDD), MPYC (YA to VDD) and MNA2C (GY to VSS)
complete the compensation.

The offset of OA1 changes from that of the NMOS pair to that of the PMOS pair
across the range where both conduct (about 1.1 V to 1.7 V at ss -40 C). The
change is spread over that range, so it lands in the INL as a step of up to
the offset difference and in the DNL only as its slope. The pairs and loads
are sized for a sigma of the difference of LSB/15 (1.56 mV), so three sigma
gives 0.2 LSB of INL.

Reference fold_ref
------------------

Ports
~~~~~

============== ========== ======================================================
Port           Direction  Description
============== ========== ======================================================
VREFP          analog in  Top of the input range, gates only
VREFN          analog in  Bottom of the input range, gates only
IREF1 to IREFn current    I_max/2 of stage k sourced into its IREF (n = 4 to 7,
               out        a generator argument)
VBN, VBP, VCN, bias       As in fold_gm
VCP
VDD, VSS       supply     As in fold_gm
============== ========== ======================================================

Circuit
~~~~~~~

fold_ref holds fold_gm's loops driven by VREFP, with 2R made of the two units
RX1 and RX2 in series, so that the one-unit pass device MPP carries I_max/2
and tracks R. The copies MPC1 to MPCn with their cascodes MPCC1 to MPCCn share
the gate GP and form one array with the dummies MPD1 and MPD2 at its ends,
drawn common-centroid with MPP. The op-amps, MNYF and MNY have the sizes of
fold_gm. The Y side (OA2, MNYF, MPYF1, MPYF2 and MNY) is that of fold_gm
without MPY1 and MPY2, and the compensation capacitors are sized for each
cell. The standing current is left out, because the replica works at VREFP
only, where the pass current is I_max/2 and every loop is alive.

A copy for a stage class whose I_max differs from class a has the unit's
fingers and length, with the finger width scaled by the ratio and rounded to
the 5 nm grid. The rounding leaves a systematic error of at most half a grid
step over the finger width, -0.023% for class a, +0.002% for class b and
+0.027% for class c at 6 bits, which the narrow-width effect of the models
adds to (see the copy table below).

Sizing
------

The table lists each size and the budget term it answers to. The numbers are
those of the 6-bit design files.

=================== ============================================ ================================
Devices             Equation                                     Result
=================== ============================================ ================================
RX, RX1, RX2        R = 1.5 V / I_max less the two rppd heads    0.5 x 61.609 um, 31.43 kOhm
                    (35 ohm um each), over the width that the
                    sheet resistance sees (drawn width, 6 nm
                    weff offset and 6 nm xw of the model card)
MPP1, MPP2, MPK,    copy spread: sigma of one unit at most the   sigma 0.163%, gm/ID 5.25,
MPP, MPC1 to MPCn   stage budget's reference copy (MN4 of class  52.33 x 4.118 um
                    a) and the gain row's rest (0.214%); least
                    gm/ID whose pass device and cascode keep
                    50 mV at VIN = VREFP + 4 LSB, VDD = 3.0 V,
                    ss -40 C
cascodes            unit width, 1 um
MNA1P, MNA1M,       offset step (INL), and the OA1 loop's        gm/ID 8.39 at 2.95 uA
MPA1P, MPA1M        unity-gain target
OA1 loads           offset share equal to the pairs'
MPA2P, MPA2M, OA2   offset of the converter (sigma of LSB/3),    gm/ID 4.0, 1.096 x 1.271 um
loads               at the least gm/ID of the range
MNYF                gm/ID 20 at P_i, 1 um                        35.504 x 1 um
MNY                 highest gm/ID from 10 down whose VGS at its  gm/ID 6.0, 11.675 x 1 um
                    least current leaves MNYF 0.1 V over its
                    VDSAT at tt
MPA1C               55 degrees in the OA1 model of GP, X and     617.87 x 10 um (fold_gm),
                    the mirror nodes LP1, LN1, LM1               647.77 x 10 um (fold_ref)
MPYC                60 degrees in the follower loop at full      5.465 x 10 um (fold_gm),
                    scale, against the pole of Y on the          3.94 x 10 um (fold_ref)
                    follower's gm
MNA2C               OA2 crossover at a tenth of the follower     9.08 x 10 um (fold_gm),
                    loop's least crossover                       2.0 x 10 um (fold_ref)
MNOC                one finger of MNCP1                          9.695 x 1 um
tails, I_s, P_i     units of MNP1, MNCP1, MPE and MPEC of class
                    a, MPYF1 and MPYF2 as MPE units
=================== ============================================ ================================

OA1 is sized from a model of its loop gain broken at GP. The NMOS pair
reaches GP directly and through the LP1 mirror, and the PMOS pair through
LN1 and through LM1 then LP1, so each mirror adds a pole at its diode's gm
over the gates and drains on its node (LP1 12.3 MHz, LN1 and LM1 5.6 MHz)
and a zero near twice that pole. GP carries the dominant pole and X the
resistor-node pole. X holds the cascode and sink junctions, half of the rppd
and half of the gate capacitance of OA1's inputs (0.33 pF), because the pair's
tail node follows X. The first model left out the input gates, which are the
largest part of X in fold_ref, and gave 65 degrees where gm_loop measured 43
degrees for fold_ref. With the gates the model lands within 2.3 degrees of
gm_loop at tt, and the corners take up to 5 degrees more, so MPA1C is the
least MOS capacitance that gives 55 degrees in the model at VREFN, mid-range
and VREFP (VREFP only for fold_ref).

The hand figure of the loop at mid-range is fc = (gm_n + gm_p) gm_pass R /
(2 pi C_GP), 2.76 MHz with gm_n = gm_p = 24.8 uS, gm_pass = 214 uS and the
model's C_GP = 19.2 pF. The model with its mirror poles gives 2.50 MHz and
61.3 degrees, and gm_loop at tt gives 1.76 MHz and 63.0 degrees. The model's
crossovers run 30% to 45% high at every point, because the tables give the
MOS capacitor's gate capacitance at a lower bias than it sees on GP.

GP must swing by the change of the pass unit's VSG between the ends of the
range (0.25 V) on OA1's tail current (5.9 uA), which takes 0.81 us on the
model's 19.2 pF. The sizer's settling estimate of fold_gm is this slew plus
ln(128) time constants at the lowest crossover, 1.9 us.

The follower loop runs from YA through MNY into Y and back through MNYF,
which works in common gate. MNYF's source conductance (gm_F = 123 uS) and R
share MNY's current at Y, MNYF taking gm_F / (gm_F + 1/R) = 0.79 of it, and
set the second pole of the loop on the capacitance of Y (291 MHz). The
crossover is that share of MNY's gm over the capacitance on YA, so it is
highest at full scale (375 uS) and lowest at the bottom of the range
(113 uS). MPYC makes YA 0.28 pF, which puts the full-scale crossover at
168 MHz (60 degrees against the Y pole) and the lowest at 51 MHz. gm_loop at
tt gives 135.6 MHz at VREFP and 56.6 MHz at VREFN. MPYC and MNA2C are sized
at their own gate bias (VSG 2.58 V and VGS 1.26 V at tt), taken at the
highest bias the tables hold where the bias lies above them. OA2 sees Y
through the follower at unity gain, so its loop is its pair's gm over the
capacitance of GY, placed at a tenth of the follower loop's lowest crossover
(5.1 MHz in the model, 3.5 MHz in gm_loop).

The shunt device MNY carries from 8.8 uA (VIN = VREFN - 4 LSB) to 62.5 uA
(VREFP + 4 LSB) in fold_gm. Its VGS at the least current sets YA and with it
MNYF's drain. At gm/ID 6 this leaves MNYF 0.105 V over its VDSAT at tt, and
gm_lin measures 107 mV of margin for MNYF at tt.

Loop and bench results
----------------------

The figures below were made on the schematic netlists of the 6-bit design
files (written by chafold.netlist into build/frontend_oa2/final.spice) with
the stand-in bias of the stage testbench, by

``python -m chafold.frontend_bench BENCH designs/sized/fold6_gm.json
--netlist build/frontend_oa2/final.spice --header
build/frontend_oa2/header_CORNER.spice --run build/frontend_oa2/g_BENCH_CORNER``

with ``--loop oa1=GP --loop oa2=GY --loop fvf=YA`` for gm_loop and the
``--unsaturated`` list below for gm_lin. The headers load mos_tt with
res_typ at 27 C, mos_ss with res_wcs at 85 C, mos_ff with res_bcs at -40 C,
and mos_ss with res_wcs at -40 C and 3.0 V. gm_loop measures fold_gm at
VREFN, mid-range and VREFP and fold_ref at VREFP in the same run. Where the
phase of OA2's loop gain never reaches -180 degrees, the bench reports the
loop gain at its top as the gain margin, and the table gives the phase
crossing as none.

===================== ========= ========= ========= ===========
gm_loop, fold_gm      tt        ss        ff        ss -40 C,
                                                    3.0 V
===================== ========= ========= ========= ===========
OA1 PM at VREFN       78.1      78.2      77.5      75.5
OA1 PM at mid-range   63.0      64.7      60.3      55.8
OA1 PM at VREFP       57.3      59.4      54.1      52.0
OA1 least GM (dB)     14.5      15.2      13.4      13.8
OA1 lowest fc (MHz)   0.55      0.49      0.65      0.75
OA2 PM, least         88.4      88.4      88.3      88.3
OA2 fc (MHz)          3.51      3.18      3.93      4.03
OA2 -180 crossing     none      none      none      none
follower PM at VREFN  75.6      76.1      74.8      74.5
follower PM at VREFP  63.9      66.0      60.9      61.3
follower least GM     16.7      17.7      15.2      15.5
(dB)
follower fc (MHz)     57 to 136 51 to 115 63 to 162 66 to 155
===================== ========= ========= ========= ===========

===================== ========= ========= ========= ===========
gm_loop, fold_ref     tt        ss        ff        ss -40 C,
at VREFP                                            3.0 V
===================== ========= ========= ========= ===========
OA1 PM                56.8      59.4      53.0      50.7
OA1 GM (dB)           14.5      15.3      13.3      13.7
OA2 PM                83.1      83.2      82.9      82.7
OA2 -180 crossing     none      none      none      none
follower PM           64.7      66.3      62.3      63.0
follower GM (dB)      17.4      18.2      16.2      16.5
===================== ========= ========= ========= ===========

Every loop of both cells meets 45 degrees and 10 dB at every corner and input
level, and no loop gain crosses -180 degrees above 0 dB. Against the previous
design, OA1 of fold_gm lost up to 3.8 degrees (78.2 against 82.0 at VREFN at
ss, 52.0 against 53.2 at VREFP at ss -40 C 3.0 V) and gained 0.3 dB to 0.6 dB
of gain margin. OA1 of fold_ref rose from 43.4 to 56.8 degrees at tt with the
larger MPA1C.

Loop of Y
~~~~~~~~~

The previous design held Y by OA2 through MNY alone and measured OA2 at 38
degrees at VREFN with a -180 degree crossing near 3 MHz. Its loop gain at
VREFN at tt rises to a peak of 34.5 dB at 2 MHz while its phase climbs by 180
degrees, which is the mark of a pair of right-half-plane poles rather than a
resonance. These poles belong to the circuit with OA2's loop open. Breaking
at GY makes MNY a current source, so Y and with it X become high-impedance
nodes, and OA1 then sees two integrators (GP and X) with the zero of R and
Y's capacitance far above its crossover. To check this, OA1's loop was
measured with MNY's gate held at its operating level through 1 GOhm and 1 F
(edited netlist in build/frontend_oa2, gm_loop deck of the previous design
from build/frontend_loops/final). OA1 then had -18.9, -14.1 and -10.9
degrees at VREFN, mid-range and VREFP at tt. A loop
gain with poles in the right half plane always crosses -180 degrees with gain
above 0 dB, so no choice of OA2's speed or of MNA2C could meet the rule, and
OA1 must stay stable with OA2 open. The fix therefore gives Y a low impedance
of its own. The flipped follower does that with a local loop, and OA2 only
trims its DC level.

The variants were run at tt on edited netlists in build/frontend_oa2, with the
loops measured on that deck and the margins by gm_lin. Each row gives the
least phase margins over VREFN, mid-range and VREFP. The 8 um variant was also
run at ss, ff and ss -40 C 3.0 V, where it kept OA1 at 50.4 degrees or more,
OA2 at 89.8 and the follower at 71.9.

============================== ========== ========== ========== =============
Variant                        OA1 PM     OA2 PM     follower   least margin
                                                     PM         (gm_lin)
============================== ========== ========== ========== =============
previous, OA2 on MNY           59.5       38.3       (none)     MPP1 140 mV
follower, no MPYC, MNY 37.65   55.5       105.4      43.4       not run
um, MNYF 10 um
as above, MPYC 10 x 10 um      55.7       105.3      71.0       MPA2M -38 mV
as above, MPYC 30 x 10 um      56.0       105.1      79.4       not run
MPYC 10 x 10 um, MNYF 40 um    not run    not run    not run    MPA2M 38 mV
OA2 pair in the VDD well,      not run    not run    not run    MNYF 4 mV
MNYF 10 um
OA2 pair in the VDD well,      not run    not run    not run    MNYF 33 mV
MNYF 40 um
as above, MNY 8 um             55.8       89.8       74.1       MPP1 140 mV
as above, MNY 4 um             not run    not run    not run    MNY 85 mV
============================== ========== ========== ========== =============

With the pair in its own well, GY (1.32 V) came within 0.29 V of the tail
node (1.61 V) and MPA2M left saturation, so Y settled at 0.483 V. The VDD
well lifts the tail node to 2.10 V. A lower gm/ID of MNY raises YA and gives
MNYF its drain voltage, and the sizing equations above land near the 8 um
variant (11.675 um at gm/ID 6). The previous design was also run with a
larger MNA2C (4 pF and 12 pF), which made both loops worse. Damping X with a
capacitor at Y was estimated by hand only. It needs the zero of R and that
capacitor below OA1's crossover with Y open, about 17 pF at VREFN, so it was
not run.

OA2's output sits 0.34 V above its mirror diode (GY at 1.26 V against LN2
at 0.92 V), which leaves a systematic offset. A DC sweep on the gm_lin deck
at tt (ysweep.sp in the run folder g_gm_lin_tt) holds Y at 0.4971 V, 2.9 mV
below VREFN, and within 0.02 mV from VREFN to VREFP. The same sweep on the
previous design (base_gm_lin_tt) moved Y by 1.6 mV, because GY followed
MNY's VGS. That drift had reduced the span by 0.11% and hid part of the gain
error, which is why the tt gain error below rose from +0.18 to +0.24 LSB.

Transfer, margins and settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================== ========= ========= ========= ===========
gm_lin and gm_step   tt        ss        ff        ss -40 C,
                                                   3.0 V
==================== ========= ========= ========= ===========
gain error (LSB)     +0.24     -6.22     +8.03     -4.96
offset (LSB)         0.140     0.105     0.184     0.140
INL (LSB)            0.033     0.029     0.040     0.040
least margin (mV)    107       68        111       140
least margin device  MNYF      MNOC      MPP1      MPP1
cell supply (uA)     104.3     99.1      110.5     92.9
supply with stage 1  135.7     127.9     145.0     121.5
(uA)
settling (ns)        921       983       832       713
==================== ========= ========= ========= ===========

The margins leave out OA1's pairs and tails (``--unsaturated`` MNA1T,
MNA1P, MNA1M, MPA1T1, MPA1T2, MPA1P, MPA1M), which switch off by design at
the ends of the range. The gain error follows the rppd corner, which fold_ref
tracks. The follower adds P_i (5.9 uA) to the supply of each cell.

The startup bench (supply ramp with VIN fixed) was run at tt and at ss -40 C
3.0 V. Both runs settle, with IOUT the last signal to reach its final value
at 1.64 us, 0.64 us after the ramp. It was not run at ss and ff.

The settling of gm_step misses the 20 ns share by a factor of 36 to 49. GP
must slew 0.25 V on OA1's 5.9 uA tail into about 20 pF, and OA1 crosses over
at 0.49 MHz to 0.75 MHz at VREFN, below the 5.6 MHz mirror poles of its long
loads. The follower loop does not enter this path, and the figures lie within
3% of the previous design's (935, 1005, 840 and 713 ns). A faster GP needs
more tail current or a smaller MPA1C with faster mirrors in OA1, which costs
current or the offset rows, so it was not done. The sizer's estimate (1.9 us)
is about twice the measured settling.

ref_copies gives a largest copy error against the transconductor's full
scale, over res_typ, res_wcs and res_bcs, of 0.24% (tt), 0.19% (ss), 0.32%
(ff) and 0.32% (ss -40 C 3.0 V), at most 0.10 LSB at the input. The cell's
own supply at res_typ is 53.6 uA (tt), 53.3 uA (ss), 53.8 uA (ff) and
49.0 uA (ss -40 C 3.0 V). With fold_gm this is 158 uA at tt, within the
0.2 mA share before fold_bias, which has not been added.

==================== =========== ========== ==========
Copy at tt, res_typ  class a     class b    class c
==================== =========== ========== ==========
current (uA)         23.909      23.915     23.921
against full scale   -0.202%     -0.176%    -0.151%
==================== =========== ========== ==========

Hand checks
~~~~~~~~~~~

The hand calculation of IOUT at VIN = 1.25 V at tt, (VIN - VREFN)/(2R) +
P_i = 17.84 uA, compares with 17.95 uA from gm_lin, and the hand value of a
class a copy, I_max/2 = 23.87 uA, with 23.91 uA from ref_copies. The pass
unit's saturation margin at the top of the range, 51 mV by hand at ss -40 C
3.0 V, compares with 140 mV simulated, a miss of a factor of 2.7, because
the hand calculation holds VCP at its tt level while the testbench's VCP
diode follows the corner. The loop models are compared with gm_loop in the
sizing section above.

Not yet run: Monte Carlo of the copies and of OA2's offset, the cells with
fold_bias in place of the stand-in bias, and the extracted layout.

Layout
------

``python -m chafold layout`` draws each cell from its design file
(chafold.layout.fold_gm, fold_ref and fold_bias). R of fold_gm and the two
units of 2R of fold_ref are each two rppd units of R/2 in series, placed in
the same array in both cells (rows BAC over CAB, with every row ended by
dummies), so that every resistor is common-centroid in its cell and the
units of the two cells are drawn alike. fold_ref's pass device and its
copies form one common-centroid row with full-size dummies (two rows broke
the latch-up distance to the n-well tap ring), and the IBIAS mirror of
fold_bias is drawn point-symmetric in two rows. Every matched group has
dummies, every group sits in its own tap ring, a ptap ring runs around each
cell and ThickGateOx covers it. The bias buses run through on Metal3 at the
heights of the stage's buses, IOUT of fold_gm leaves at the height of stage
1's IIN, and fold_ref's IREF1 to IREF6 leave the top edge in stage order.

============ ================ ======================================
Cell         Area (um2)       Signoff (``signoff run signoff/frontend.toml``)
============ ================ ======================================
fold6_gm     128,160          drc, lvs and pex pass
fold6_ref    111,530          drc, lvs and pex pass
fold6_bias   72,812           drc, lvs and pex pass
============ ================ ======================================

The cascode rows of fold_gm and fold_ref have no dummies, and the cells take
their own height, so only the bottom rail, the bias buses and IOUT line up
with the stage frame. MPA1C, the compensation capacitor of OA1, sets the
width of fold_gm.

Extracted cells
---------------

``signoff run signoff/frontend.toml`` (23 December 2026) ran the five
testbenches on the three extracted cells together (capacitance only), with
fold6_bias making the buses. It took 13 min 21 s on this 8-core machine and
48 min 43 s of CPU time, 12 to 16 minutes of it a corner in gm_loop.

======================= ========== ========== ========== ========== ======
Figure                  Limit      tt         ss         ff         Status
======================= ========== ========== ========== ========== ======
INL (LSB)               0.1        0.033      0.029      0.040      met
Saturation margin (mV)  50         107        69         112        met
Phase margin (deg)      45         43.5       46.2       39.4       open
Gain margin (dB)        10         10.6       11.4       9.5        open
Settling (ns)           20         969        1045       993        open
Copy error (LSB)        0.1        0.070      0.053      0.096      met
Start-up (us)                      4.71       5.00       4.47       met
Gain error (LSB)                   -0.03      -6.43      7.67
fold_gm supply (uA)                135.4      127.7      144.6
fold_bias supply (uA)              65.2       65.2       65.2
======================= ========== ========== ========== ========== ======

The least phase margin is that of OA1 of fold_gm at VREFP, and the least gain
margin that of OA1 of fold_ref at VREFP, at every corner. Both fall by 9 to 15
degrees from the schematic, because the wiring of the extracted cells adds to
GP and X capacitance that the sizing model of OA1's loop does not hold. The
gain error follows the rppd corner, which fold_ref's copies track (copy
error above). The fold_gm supply includes IOUT, and fold_bias's excludes
IBIAS. With fold_ref's core (53.5 uA at tt) the three cells draw about 254 uA
at tt besides the copies of I_max/2, against the 0.2 mA that the sizer
gives the front end.

.. include:: frontend_bias.rst
