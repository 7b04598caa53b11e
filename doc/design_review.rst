Design review findings
======================

The converter's plan was reviewed before transistor design, a second reading
of the plan and its specification added four cases, and a review of the
built first-cut stage added five findings. Each finding is
kept here with the case that showed it, its severity, the fix, and the test,
run or open row that covers it. An open row is a line of the sign-off pending
list and stays printed until its test exists and passes.

First review
------------

==== ============================ ======================================== ======== ======================================== =============================================
ID   Finding                      Failing case                             Severity Fix                                      Covered by
==== ============================ ======================================== ======== ======================================== =============================================
R1   A full-scale step settles    The step ends with 0.156 uA in the       critical A pedestal in every signal branch,       stage_fold rows settling and settling_fold
     far too slowly               stage 1 input diode; the first-cut x2             removed by matched sinks. The stage      (open: 205 ns to 247 ns on the extracted
                                  mirror alone needs about 420 ns for the           carries P_i = 10 uA at its interface     layout); fold6:spec:settling (open, no
                                  LSB to become final.                              and P_e = 5 uA in the excess mirror.     settle bench); the sizer's settling model
                                                                                                                             against stage_fold at two pedestals
                                                                                                                             (tests/test_prediction.py)
R2   Error referral gives stage 2 At codes 31 and 32 stage 2 works at the  critical DNL at a fold counts stage k and stage   the referral and the weight of every ratio
     half its real weight         top of its range; a 1% error of its               k+1 top-of-range errors; stages 1 and 2  against the numpy chain
                                  reference copy gives 0.32 LSB of DNL.             sized alike.                             (tests/test_folding.py); the MSB sigma row
                                                                                                                             against lin_mc stays open with
                                                                                                                             fold6:spec:dnl_mc
R3   The x2 excess mirror loses   With a diode m_n6 and an op-amp          major    The x2 copy is held by regulated         stage_fold rows opamp_headroom (1426 mV
     regulation                   controlled cascode the op-amp sits at             cascodes on both sides of the mirror     worst) and saturation (60 mV worst) at
                                  the rail over the top quarter of every            (see the stage description for why the   every corner, on the extracted layout
                                  range.                                            op-amp does not drive the common gate).
R4   Drain-voltage differences    The uncascoded I_max/2 sink sees 2.0 V   critical The I_max/2 sink, the pedestal sinks     stage_fold rows transfer_error (0.021 LSB
     give 0.77 LSB of INL         against 0.9 V on its diode.                       and the x2 input mirror are cascoded     worst) and fold_error (0.0010 LSB) at every
                                                                                    with equal current densities.            corner; tests/test_stage_hand.py against the
                                                                                                                             hand calculation; the sizer's systematic
                                                                                                                             fold error against stage_fold
                                                                                                                             (tests/test_prediction.py, a listed miss)
R5   The binding ramp measures    The stage 1 fold node, about 4 MOhm at   critical The bit comes from the clamp amplifier   stage_fold row bit_offset (0.0016 LSB
     lag                          the fold, lags its DC crossing by about           of the rectifier node, which has its     worst); the lin_ramp against lin_dc row and
                                  1 us on a 15 mV/us ramp.                          own gain.                                the half-rate run (open with fold6:spec:dnl)
R6   Missing transitions crash    With the stage 1 excess mirror at unity  major    Sweeps 4 LSB past both ends; a missing   open with fold6:spec:dnl and
     the DNL figure               ratio T_63 never occurs.                          code has DNL -1; missing end             chafold:fault:doubling_unity: the
                                                                                    transitions fall back to nominal ones.   linearity post script and its traces come
                                                                                                                             with lin_dc
R7   Settling endpoints and the   The centre of code 63 lies half an LSB   major    Steps between T_1 - LSB/2 and T_63 +     open with fold6:spec:settling; the stage's
     final code are ill defined   from T_63, so the DC code there is 62.            LSB/2 from the bench's own DC sweeps,    own settling figure takes its final value
                                                                                    final code from DC, a window of at       from the DC sweep and fails a step that
                                                                                    least 1 us.                              never settles (tests/test_stage_post.py)
R8   The gray fit absorbs a       A swapped stage 1 comparator gives       major    Fit bounds and a per-bit comparison;     open with fold6:spec:gray,
     swapped stage 1 comparator   63 - code, which a free fit maps back.            swaps planted in stages 1 and 3.         chafold:fault:comparator_swap_1 and
                                                                                                                             chafold:fault:comparator_swap_3
R9   Slow, cold and low supply    At ss, -40 C and 3.0 V the Wilson input  major    Wilson top devices in source-tied        stage_fold at ss -40 C 3.0 V on the
     collapses the stack          falls to 0.25 V at full scale.                    n-wells (built, worth about 0.4 V).      schematic: still misses (MP3 margin
                                                                                                                             -221 mV, transfer error 0.36 LSB), listed as
                                                                                                                             chafold:crossing:ss_cold_3v0
R10  The CI time budget does not  fold7, the faults, fold4, fold5 and the  major    A measured projection for every          the projection in the verification
     add up                       stage benches need more than 60 minutes.          configuration, kept under 45 minutes.    description
==== ============================ ======================================== ======== ======================================== =============================================

Second review of the plan
-------------------------

The four cases below were found by reading the plan. Each held for the plan as
it was written.

==== ============================================ ============================================ =============================================
Case Finding                                      What was run                                 Status
==== ============================================ ============================================ =============================================
1    A step to a code beside a fold waits for the The stage_fold steps from code 0 and code    Fixed in the stage: R is clamped on both
     one-sided rectifier node to charge, about    63 to the centres of codes 31 and 32 (stage  sides, and the step from code 0 to code 32
     0.6 us, while the settling row only steps    1 alone, extracted layout).                  settles in 133 ns at tt with no extra wait.
     to the end codes.                                                                         The converter's settle bench must step to
                                                                                               the codes beside every fold (open with
                                                                                               fold6:spec:settling).
2    A bit taken from the one-sided excess sees   stage_fold at tt on the schematic with the   Fixed: the bit is the sign of I_in -
     only residual mismatch below the fold, so it I_max/2 reference 0.5% high and 0.5% low.    I_max/2 at the clamped node R. The fold
     sticks at 1 or switches late.                                                             moved by +0.161 and -0.159 LSB and the bit
                                                                                               followed it within 0.0016 LSB. The bit
                                                                                               offset under mismatch is not budgeted yet
                                                                                               (open with chafold:sizer).
3    Matching and settling are budgeted on        stage_fold with P_i = 10 uA and 20 uA at tt  The sizer closes mismatch, settling, supply
     different devices and do not close           (schematic), and ten mismatch seeds at tt    and headroom on one device set
     together.                                    (extracted); ``python -m chafold size        (tests/test_sizing.py, tests/test_sizer.py,
                                                  --bits 6`` for both structures.              tests/test_grid.py). Its verdict, in the
                                                                                               sizing description, is that no point of
                                                                                               either structure meets the settling budget
                                                                                               within the other rows, so
                                                                                               fold6:spec:settling and the stage settling
                                                                                               rows stay open.
4    PMOS op-amp inputs lose headroom at 3.0 V.   gm_lin over VREFN - 4 LSB to VREFP + 4 LSB   OA1 of fold_gm and fold_ref has NMOS and
                                                  at ss -40 C and 3.0 V on the schematic       PMOS pairs (the front-end description); the
                                                  (INL 0.040 LSB, least margin 140 mV in       pairs switch off by design at the range
                                                  MPP1); on the extracted cells at tt, ss and  ends and are left out of the margin check.
                                                  ff in signoff/frontend.toml. The crossing    Open: the crossing on the extracted cells
                                                  was not run on the extracted cells.          (chafold:crossing rows).
==== ============================================ ============================================ =============================================

Review of the first-cut folder stage
------------------------------------

A reading of the built stage with loop-gain and transient runs found five
faults. The stage's second cut (the tracking structure of the stage
description) answers them, and the sizer prices the ones that set its
figures.

==== ============================================ ======== ============================================ =============================================
ID   Finding                                      Severity Fix                                          Covered by
==== ============================================ ======== ============================================ =============================================
S1   The rectifier clamp loop has almost no       critical The clamp amplifier MNCS with its load at    stage_loops rows phase_margin and gain_margin
     phase margin over the excess half of the              P_e, the split drive of MP5R and MNCL, the   at tt, ss and ff on the extracted layout at
     range (-0.1 degrees at tt, I_in = 30 uA)              MOS capacitor MNCA on A; MPCW scaled with    I_in = 0, the fold, mid-excess and full
                                                           the Wilson and the regulator loads at 5/20   scale, with a ringing transient at the worst
                                                           um                                           point (58.1 degrees, 16.1 dB least)
S2   stage_fold cannot see S1: no step ends at    major    Steps to a quarter and three quarters of the stage_fold step list, bands of A and E,
     mid-excess, the settling figure reads only            excess, A and E in the settling figure, the  load_lines and bias_lines
     the residue and BIT, the extraction holds             next stage's input and x2 copy as the load,  (tests/test_stage_post.py); the wells
     no well capacitance and the load is one               the wells' junction capacitance added by     stand-in (tests/test_wells.py) with the
     input gate                                            chafold.wells                                pending row chafold:wells
S3   The bit slews through the clamp's dead zone  major    Split drive: MNCL driven through the PMOS    the sizer's slew term of A (0.6 V in the
     at node A on 5 uA (102 ns)                            follower MPFN, which shrinks the swing of A  tracking structure); stage_fold's
                                                           across the fold to about 0.46 V              settle_fold_ns and settle_a_ns at every
                                                                                                        corner; stage:spec:settling_fold stays open
S4   Settling is set by heavily loaded matched    major    Every lever the sizer can price. At its      the sizer's settling model with plain,
     gates at pedestal current (E 2.05 pF on 34            least-area point the buffered structure is   buffered and tracking nodes, compared with
     uS, IIN 1.9 pF on 58 uS)                              slower than plain diodes, so the design      stage_fold at two pedestals
                                                           files hold diode-driven gates                (tests/test_prediction.py); three settling
                                                                                                        attempts in the stage description;
                                                                                                        stage:spec:settling stays open
S5   The rectifier runs out of headroom when hot  major    R's trip level is VGS(MNCS) - VGS(MNSE)      stage_fold rows rectifier_pass and
     (A at 0.09 V at ff 85 C 3.0 V)                        above E, two NMOS on one source node         clamp_floor at tt, ss and ff on the extracted
                                                                                                        layout and at the 3.0 V crossings
                                                                                                        (verification description);
                                                                                                        tests/test_stage_hand.py against the hand
                                                                                                        level
==== ============================================ ======== ============================================ =============================================
