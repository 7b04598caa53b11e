gm_step: full-scale input steps of the transconductor
* written by python -m chafold.frontend_bench gm_step designs/sized/fold6_gm.json --bias designs/sized/fold6_bias.json --deck benches/gm_step.sp
.param i_max=47.7318u i_ped=5.9091u

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vin vin 0 dc 0.5 pwl(0 0.5 0.0995u 0.5 0.1005u 2 2.0995u 2 2.1005u 0.5)
vrefp vrefp 0 2
vrefn vrefn 0 0.5

* bias buses from fold6_bias, metered in its VDD
ibias vddb ibias 1e-05
vbiasm vddb vddbias 0
xbias ibias vbn vbp vbn_b vbp_b vbn_c vbp_c vcn vcp vddbias 0 fold6_bias
* gate load of the chain on the buses, drawn in the testbench so that a committed deck holds it
.subckt fold6_bias_load VBN_A VBP_A VBN_B VBP_B VBN_C VBP_C VCN VCP VDD VSS
Xs1_MNC2 VSS VCN VSS VSS sg13_hv_nmos w=40.992u l=1u ng=5
Xs1_MNC12A VSS VCN VSS VSS sg13_hv_nmos w=40.992u l=1u ng=5
Xs1_MNC12B VSS VCN VSS VSS sg13_hv_nmos w=40.992u l=1u ng=5
Xs1_MNCR VSS VCN VSS VSS sg13_hv_nmos w=295.289u l=1u ng=30
Xs1_MNC4 VSS VCN VSS VSS sg13_hv_nmos w=295.289u l=1u ng=30
Xs1_MNCP1 VSS VCN VSS VSS sg13_hv_nmos w=87.244u l=1u ng=9
Xs1_MNCP2 VSS VCN VSS VSS sg13_hv_nmos w=87.244u l=1u ng=9
Xs2_MNC2 VSS VCN VSS VSS sg13_hv_nmos w=40.992u l=1u ng=5
Xs2_MNC12A VSS VCN VSS VSS sg13_hv_nmos w=40.992u l=1u ng=5
Xs2_MNC12B VSS VCN VSS VSS sg13_hv_nmos w=40.992u l=1u ng=5
Xs2_MNCR VSS VCN VSS VSS sg13_hv_nmos w=295.289u l=1u ng=30
Xs2_MNC4 VSS VCN VSS VSS sg13_hv_nmos w=295.289u l=1u ng=30
Xs2_MNCP1 VSS VCN VSS VSS sg13_hv_nmos w=87.244u l=1u ng=9
Xs2_MNCP2 VSS VCN VSS VSS sg13_hv_nmos w=87.244u l=1u ng=9
Xs3_MNC2 VSS VCN VSS VSS sg13_hv_nmos w=33.914u l=1u ng=4
Xs3_MNC12A VSS VCN VSS VSS sg13_hv_nmos w=33.886u l=1u ng=4
Xs3_MNC12B VSS VCN VSS VSS sg13_hv_nmos w=33.886u l=1u ng=4
Xs3_MNCR VSS VCN VSS VSS sg13_hv_nmos w=208.608u l=1u ng=21
Xs3_MNC4 VSS VCN VSS VSS sg13_hv_nmos w=208.608u l=1u ng=21
Xs3_MNCP1 VSS VCN VSS VSS sg13_hv_nmos w=61.736u l=1u ng=7
Xs3_MNCP2 VSS VCN VSS VSS sg13_hv_nmos w=61.736u l=1u ng=7
Xs4_MNC2 VSS VCN VSS VSS sg13_hv_nmos w=17.991u l=1u ng=2
Xs4_MNC12A VSS VCN VSS VSS sg13_hv_nmos w=17.976u l=1u ng=2
Xs4_MNC12B VSS VCN VSS VSS sg13_hv_nmos w=17.976u l=1u ng=2
Xs4_MNCR VSS VCN VSS VSS sg13_hv_nmos w=109.707u l=1u ng=11
Xs4_MNC4 VSS VCN VSS VSS sg13_hv_nmos w=109.707u l=1u ng=11
Xs4_MNCP1 VSS VCN VSS VSS sg13_hv_nmos w=32.771u l=1u ng=4
Xs4_MNCP2 VSS VCN VSS VSS sg13_hv_nmos w=32.771u l=1u ng=4
Xs5_MNC2 VSS VCN VSS VSS sg13_hv_nmos w=17.991u l=1u ng=2
Xs5_MNC12A VSS VCN VSS VSS sg13_hv_nmos w=17.976u l=1u ng=2
Xs5_MNC12B VSS VCN VSS VSS sg13_hv_nmos w=17.976u l=1u ng=2
Xs5_MNCR VSS VCN VSS VSS sg13_hv_nmos w=109.707u l=1u ng=11
Xs5_MNC4 VSS VCN VSS VSS sg13_hv_nmos w=109.707u l=1u ng=11
Xs5_MNCP1 VSS VCN VSS VSS sg13_hv_nmos w=32.771u l=1u ng=4
Xs5_MNCP2 VSS VCN VSS VSS sg13_hv_nmos w=32.771u l=1u ng=4
Xs6_MNC2 VSS VCN VSS VSS sg13_hv_nmos w=17.991u l=1u ng=2
Xs6_MNC12A VSS VCN VSS VSS sg13_hv_nmos w=17.976u l=1u ng=2
Xs6_MNC12B VSS VCN VSS VSS sg13_hv_nmos w=17.976u l=1u ng=2
Xs6_MNCR VSS VCN VSS VSS sg13_hv_nmos w=109.707u l=1u ng=11
Xs6_MNC4 VSS VCN VSS VSS sg13_hv_nmos w=109.707u l=1u ng=11
Xs6_MNCP1 VSS VCN VSS VSS sg13_hv_nmos w=32.771u l=1u ng=4
Xs6_MNCP2 VSS VCN VSS VSS sg13_hv_nmos w=32.771u l=1u ng=4
Xs1_MNP1 VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs1_MNP2 VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs1_MNSFB VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs1_MNSEB VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs2_MNP1 VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs2_MNP2 VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs2_MNSFB VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs2_MNSEB VSS VBN_A VSS VSS sg13_hv_nmos w=87.244u l=10.722u ng=9
Xs1_MPE VDD VBP_A VDD VDD sg13_hv_pmos w=11.81u l=8.345u ng=2
Xs1_MPA6 VDD VBP_A VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs1_MPA78 VDD VBP_A VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs1_MPFNB VDD VBP_A VDD VDD sg13_hv_pmos w=11.81u l=8.345u ng=2
Xs1_MPCS VDD VBP_A VDD VDD sg13_hv_pmos w=11.81u l=8.345u ng=2
Xs1_MPIB VDD VBP_A VDD VDD sg13_hv_pmos w=7.994u l=8.345u ng=1
Xs2_MPE VDD VBP_A VDD VDD sg13_hv_pmos w=11.81u l=8.345u ng=2
Xs2_MPA6 VDD VBP_A VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs2_MPA78 VDD VBP_A VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs2_MPFNB VDD VBP_A VDD VDD sg13_hv_pmos w=11.81u l=8.345u ng=2
Xs2_MPCS VDD VBP_A VDD VDD sg13_hv_pmos w=11.81u l=8.345u ng=2
Xs2_MPIB VDD VBP_A VDD VDD sg13_hv_pmos w=7.994u l=8.345u ng=1
Xs1_MPEC VDD VCP VDD VDD sg13_hv_pmos w=11.81u l=1u ng=2
Xs2_MPEC VDD VCP VDD VDD sg13_hv_pmos w=11.81u l=1u ng=2
Xs3_MPEC VDD VCP VDD VDD sg13_hv_pmos w=6.807u l=1u ng=1
Xs4_MPEC VDD VCP VDD VDD sg13_hv_pmos w=3.771u l=1u ng=1
Xs5_MPEC VDD VCP VDD VDD sg13_hv_pmos w=3.771u l=1u ng=1
Xs6_MPEC VDD VCP VDD VDD sg13_hv_pmos w=3.771u l=1u ng=1
Xs3_MNP1 VSS VBN_B VSS VSS sg13_hv_nmos w=61.736u l=7.699u ng=7
Xs3_MNP2 VSS VBN_B VSS VSS sg13_hv_nmos w=61.736u l=7.699u ng=7
Xs3_MNSFB VSS VBN_B VSS VSS sg13_hv_nmos w=61.736u l=7.699u ng=7
Xs3_MNSEB VSS VBN_B VSS VSS sg13_hv_nmos w=61.736u l=7.699u ng=7
Xs3_MPE VDD VBP_B VDD VDD sg13_hv_pmos w=6.807u l=4.822u ng=1
Xs3_MPA6 VDD VBP_B VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs3_MPA78 VDD VBP_B VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs3_MPFNB VDD VBP_B VDD VDD sg13_hv_pmos w=6.807u l=4.822u ng=1
Xs3_MPCS VDD VBP_B VDD VDD sg13_hv_pmos w=6.807u l=4.822u ng=1
Xs3_MPIB VDD VBP_B VDD VDD sg13_hv_pmos w=4.608u l=4.822u ng=1
Xs4_MNP1 VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs4_MNP2 VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs4_MNSFB VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs4_MNSEB VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs5_MNP1 VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs5_MNP2 VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs5_MNSFB VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs5_MNSEB VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs6_MNP1 VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs6_MNP2 VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs6_MNSFB VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs6_MNSEB VSS VBN_C VSS VSS sg13_hv_nmos w=32.771u l=4.225u ng=4
Xs4_MPE VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs4_MPA6 VDD VBP_C VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs4_MPA78 VDD VBP_C VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs4_MPFNB VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs4_MPCS VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs4_MPIB VDD VBP_C VDD VDD sg13_hv_pmos w=2.553u l=2.811u ng=1
Xs5_MPE VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs5_MPA6 VDD VBP_C VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs5_MPA78 VDD VBP_C VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs5_MPFNB VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs5_MPCS VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs5_MPIB VDD VBP_C VDD VDD sg13_hv_pmos w=2.553u l=2.811u ng=1
Xs6_MPE VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs6_MPA6 VDD VBP_C VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs6_MPA78 VDD VBP_C VDD VDD sg13_hv_pmos w=5u l=20u ng=1
Xs6_MPFNB VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs6_MPCS VDD VBP_C VDD VDD sg13_hv_pmos w=3.771u l=2.811u ng=1
Xs6_MPIB VDD VBP_C VDD VDD sg13_hv_pmos w=2.553u l=2.811u ng=1
.ends fold6_bias_load
xbiasload vbn vbp vbn_b vbp_b vbn_c vbp_c vcn vcp vddb 0 fold6_bias_load

* stage 1 input as the load, with a meter
vout iout ld 0
xld ldd ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldc ld vcn ldd 0 sg13_hv_nmos w=40.992u l=1u ng=5
xlda ldx ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldb ldx ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldca lw vcn ldx 0 sg13_hv_nmos w=40.992u l=1u ng=5
xldcb lw vcn ldx 0 sg13_hv_nmos w=40.992u l=1u ng=5
vlw lw 0 {vdd-1.8372}

xdut vin vrefn iout vbn vbp vcn vcp vdd 0 fold6_gm

.control
* a failed operating point must stop the run rather than fall back to a transient one
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
dc vin 0.5 2.375 0.75
let iout = i(vout)
wrdata gm_step_dc.txt iout
tran 0.1n 4.1u 0 1n
let iout = i(vout)
wrdata gm_step_tran.txt iout v(vin)
.endc
.end
