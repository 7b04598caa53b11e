gm_lin: DC transfer, saturation margins and supply of the transconductor
* written by python -m chafold.frontend_bench gm_lin designs/sized/fold6_gm.json --bias designs/sized/fold6_bias.json --unsaturated MNA1T --unsaturated MNA1P --unsaturated MNA1M --unsaturated MPA1T1 --unsaturated MPA1T2 --unsaturated MPA1P --unsaturated MPA1M --deck benches/gm_lin.sp
.param i_max=47.7318u i_ped=5.9091u

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vin vin 0 dc 1.25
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

* replicas for the saturation margin of each device
bg_mpa1l rg_mpa1l 0 v=v(xdut.lp1)-v(vdd)
bd_mpa1l rd_mpa1l 0 v=v(xdut.lp1)-v(vdd)
bb_mpa1l rb_mpa1l 0 v=v(vdd)-v(vdd)
xr_mpa1l rd_mpa1l rg_mpa1l 0 rb_mpa1l sg13_hv_pmos w=8.557u l=4.057u ng=1
bg_mpa1o rg_mpa1o 0 v=v(xdut.lp1)-v(vdd)
bd_mpa1o rd_mpa1o 0 v=v(xdut.gp)-v(vdd)
bb_mpa1o rb_mpa1o 0 v=v(vdd)-v(vdd)
xr_mpa1o rd_mpa1o rg_mpa1o 0 rb_mpa1o sg13_hv_pmos w=8.557u l=4.057u ng=1
bg_mna1l rg_mna1l 0 v=v(xdut.ln1)
bd_mna1l rd_mna1l 0 v=v(xdut.ln1)
bb_mna1l rb_mna1l 0 v=0
xr_mna1l rd_mna1l rg_mna1l 0 rb_mna1l sg13_hv_nmos w=7.231u l=11.531u ng=1
bg_mna1o rg_mna1o 0 v=v(xdut.ln1)
bd_mna1o rd_mna1o 0 v=v(xdut.gp)
bb_mna1o rb_mna1o 0 v=0
xr_mna1o rd_mna1o rg_mna1o 0 rb_mna1o sg13_hv_nmos w=7.231u l=11.531u ng=1
bg_mna1k rg_mna1k 0 v=v(xdut.lm1)
bd_mna1k rd_mna1k 0 v=v(xdut.lm1)
bb_mna1k rb_mna1k 0 v=0
xr_mna1k rd_mna1k rg_mna1k 0 rb_mna1k sg13_hv_nmos w=7.231u l=11.531u ng=1
bg_mna1j rg_mna1j 0 v=v(xdut.lm1)
bd_mna1j rd_mna1j 0 v=v(xdut.lp1)
bb_mna1j rb_mna1j 0 v=0
xr_mna1j rd_mna1j rg_mna1j 0 rb_mna1j sg13_hv_nmos w=7.231u l=11.531u ng=1
bg_mpp1 rg_mpp1 0 v=v(xdut.gp)-v(vdd)
bd_mpp1 rd_mpp1 0 v=v(xdut.px)-v(vdd)
bb_mpp1 rb_mpp1 0 v=v(vdd)-v(vdd)
xr_mpp1 rd_mpp1 rg_mpp1 0 rb_mpp1 sg13_hv_pmos w=52.332u l=4.118u ng=6
bg_mpp2 rg_mpp2 0 v=v(xdut.gp)-v(vdd)
bd_mpp2 rd_mpp2 0 v=v(xdut.px)-v(vdd)
bb_mpp2 rb_mpp2 0 v=v(vdd)-v(vdd)
xr_mpp2 rd_mpp2 rg_mpp2 0 rb_mpp2 sg13_hv_pmos w=52.332u l=4.118u ng=6
bg_mpk rg_mpk 0 v=v(xdut.gp)-v(vdd)
bd_mpk rd_mpk 0 v=v(xdut.kx)-v(vdd)
bb_mpk rb_mpk 0 v=v(vdd)-v(vdd)
xr_mpk rd_mpk rg_mpk 0 rb_mpk sg13_hv_pmos w=52.332u l=4.118u ng=6
bg_mppc1 rg_mppc1 0 v=v(vcp)-v(xdut.px)
bd_mppc1 rd_mppc1 0 v=v(xdut.x)-v(xdut.px)
bb_mppc1 rb_mppc1 0 v=v(vdd)-v(xdut.px)
xr_mppc1 rd_mppc1 rg_mppc1 0 rb_mppc1 sg13_hv_pmos w=52.332u l=1u ng=6
bg_mppc2 rg_mppc2 0 v=v(vcp)-v(xdut.px)
bd_mppc2 rd_mppc2 0 v=v(xdut.x)-v(xdut.px)
bb_mppc2 rb_mppc2 0 v=v(vdd)-v(xdut.px)
xr_mppc2 rd_mppc2 rg_mppc2 0 rb_mppc2 sg13_hv_pmos w=52.332u l=1u ng=6
bg_mpkc rg_mpkc 0 v=v(vcp)-v(xdut.kx)
bd_mpkc rd_mpkc 0 v=v(iout)-v(xdut.kx)
bb_mpkc rb_mpkc 0 v=v(vdd)-v(xdut.kx)
xr_mpkc rd_mpkc rg_mpkc 0 rb_mpkc sg13_hv_pmos w=52.332u l=1u ng=6
bg_mns1 rg_mns1 0 v=v(vbn)
bd_mns1 rd_mns1 0 v=v(xdut.x)
bb_mns1 rb_mns1 0 v=0
xr_mns1 rd_mns1 rg_mns1 0 rb_mns1 sg13_hv_nmos w=87.244u l=10.722u ng=9
bg_mns2 rg_mns2 0 v=v(vbn)
bd_mns2 rd_mns2 0 v=v(xdut.x)
bb_mns2 rb_mns2 0 v=0
xr_mns2 rd_mns2 rg_mns2 0 rb_mns2 sg13_hv_nmos w=87.244u l=10.722u ng=9
bg_mpa2p rg_mpa2p 0 v=v(vrefn)-v(xdut.tp2)
bd_mpa2p rd_mpa2p 0 v=v(xdut.ln2)-v(xdut.tp2)
bb_mpa2p rb_mpa2p 0 v=v(vdd)-v(xdut.tp2)
xr_mpa2p rd_mpa2p rg_mpa2p 0 rb_mpa2p sg13_hv_pmos w=1.096u l=1.271u ng=1
bg_mpa2m rg_mpa2m 0 v=v(xdut.y)-v(xdut.tp2)
bd_mpa2m rd_mpa2m 0 v=v(xdut.gy)-v(xdut.tp2)
bb_mpa2m rb_mpa2m 0 v=v(vdd)-v(xdut.tp2)
xr_mpa2m rd_mpa2m rg_mpa2m 0 rb_mpa2m sg13_hv_pmos w=1.096u l=1.271u ng=1
bg_mpa2t1 rg_mpa2t1 0 v=v(vbp)-v(vdd)
bd_mpa2t1 rd_mpa2t1 0 v=v(xdut.tp2)-v(vdd)
bb_mpa2t1 rb_mpa2t1 0 v=v(vdd)-v(vdd)
xr_mpa2t1 rd_mpa2t1 rg_mpa2t1 0 rb_mpa2t1 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mpa2t2 rg_mpa2t2 0 v=v(vbp)-v(vdd)
bd_mpa2t2 rd_mpa2t2 0 v=v(xdut.tp2)-v(vdd)
bb_mpa2t2 rb_mpa2t2 0 v=v(vdd)-v(vdd)
xr_mpa2t2 rd_mpa2t2 rg_mpa2t2 0 rb_mpa2t2 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mna2l rg_mna2l 0 v=v(xdut.ln2)
bd_mna2l rd_mna2l 0 v=v(xdut.ln2)
bb_mna2l rb_mna2l 0 v=0
xr_mna2l rd_mna2l rg_mna2l 0 rb_mna2l sg13_hv_nmos w=2.077u l=3.528u ng=1
bg_mna2o rg_mna2o 0 v=v(xdut.ln2)
bd_mna2o rd_mna2o 0 v=v(xdut.gy)
bb_mna2o rb_mna2o 0 v=0
xr_mna2o rd_mna2o rg_mna2o 0 rb_mna2o sg13_hv_nmos w=2.077u l=3.528u ng=1
bg_mnyf rg_mnyf 0 v=v(xdut.gy)-v(xdut.y)
bd_mnyf rd_mnyf 0 v=v(xdut.ya)-v(xdut.y)
bb_mnyf rb_mnyf 0 v=-v(xdut.y)
xr_mnyf rd_mnyf rg_mnyf 0 rb_mnyf sg13_hv_nmos w=35.504u l=1u ng=4
bg_mpyf1 rg_mpyf1 0 v=v(vbp)-v(vdd)
bd_mpyf1 rd_mpyf1 0 v=v(xdut.ya)-v(vdd)
bb_mpyf1 rb_mpyf1 0 v=v(vdd)-v(vdd)
xr_mpyf1 rd_mpyf1 rg_mpyf1 0 rb_mpyf1 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mpyf2 rg_mpyf2 0 v=v(vbp)-v(vdd)
bd_mpyf2 rd_mpyf2 0 v=v(xdut.ya)-v(vdd)
bb_mpyf2 rb_mpyf2 0 v=v(vdd)-v(vdd)
xr_mpyf2 rd_mpyf2 rg_mpyf2 0 rb_mpyf2 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mny rg_mny 0 v=v(xdut.ya)
bd_mny rd_mny 0 v=v(xdut.y)
bb_mny rb_mny 0 v=0
xr_mny rd_mny rg_mny 0 rb_mny sg13_hv_nmos w=11.675u l=1u ng=2
bg_mpy1 rg_mpy1 0 v=v(vbp)-v(vdd)
bd_mpy1 rd_mpy1 0 v=v(xdut.y)-v(vdd)
bb_mpy1 rb_mpy1 0 v=v(vdd)-v(vdd)
xr_mpy1 rd_mpy1 rg_mpy1 0 rb_mpy1 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mpy2 rg_mpy2 0 v=v(vbp)-v(vdd)
bd_mpy2 rd_mpy2 0 v=v(xdut.y)-v(vdd)
bb_mpy2 rb_mpy2 0 v=v(vdd)-v(vdd)
xr_mpy2 rd_mpy2 rg_mpy2 0 rb_mpy2 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mno rg_mno 0 v=v(vbn)
bd_mno rd_mno 0 v=v(xdut.ox)
bb_mno rb_mno 0 v=0
xr_mno rd_mno rg_mno 0 rb_mno sg13_hv_nmos w=87.244u l=10.722u ng=9
bg_mnoc rg_mnoc 0 v=v(vcn)-v(xdut.ox)
bd_mnoc rd_mnoc 0 v=v(iout)-v(xdut.ox)
bb_mnoc rb_mnoc 0 v=-v(xdut.ox)
xr_mnoc rd_mnoc rg_mnoc 0 rb_mnoc sg13_hv_nmos w=9.695u l=1u ng=1
bg_mpo1 rg_mpo1 0 v=v(vbp)-v(vdd)
bd_mpo1 rd_mpo1 0 v=v(xdut.op)-v(vdd)
bb_mpo1 rb_mpo1 0 v=v(vdd)-v(vdd)
xr_mpo1 rd_mpo1 rg_mpo1 0 rb_mpo1 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mpo2 rg_mpo2 0 v=v(vbp)-v(vdd)
bd_mpo2 rd_mpo2 0 v=v(xdut.op)-v(vdd)
bb_mpo2 rb_mpo2 0 v=v(vdd)-v(vdd)
xr_mpo2 rd_mpo2 rg_mpo2 0 rb_mpo2 sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mpoc1 rg_mpoc1 0 v=v(vcp)-v(xdut.op)
bd_mpoc1 rd_mpoc1 0 v=v(iout)-v(xdut.op)
bb_mpoc1 rb_mpoc1 0 v=v(vdd)-v(xdut.op)
xr_mpoc1 rd_mpoc1 rg_mpoc1 0 rb_mpoc1 sg13_hv_pmos w=11.81u l=1u ng=2
bg_mpoc2 rg_mpoc2 0 v=v(vcp)-v(xdut.op)
bd_mpoc2 rd_mpoc2 0 v=v(iout)-v(xdut.op)
bb_mpoc2 rb_mpoc2 0 v=v(vdd)-v(xdut.op)
xr_mpoc2 rd_mpoc2 rg_mpoc2 0 rb_mpoc2 sg13_hv_pmos w=11.81u l=1u ng=2

.control
* a failed operating point must stop the run rather than fall back to a transient one
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
save all @n.xr_mpa1l.nsg13_hv_pmos[vsat] @n.xr_mpa1o.nsg13_hv_pmos[vsat] @n.xr_mna1l.nsg13_hv_nmos[vsat] @n.xr_mna1o.nsg13_hv_nmos[vsat] @n.xr_mna1k.nsg13_hv_nmos[vsat] @n.xr_mna1j.nsg13_hv_nmos[vsat] @n.xr_mpp1.nsg13_hv_pmos[vsat] @n.xr_mpp2.nsg13_hv_pmos[vsat] @n.xr_mpk.nsg13_hv_pmos[vsat] @n.xr_mppc1.nsg13_hv_pmos[vsat] @n.xr_mppc2.nsg13_hv_pmos[vsat] @n.xr_mpkc.nsg13_hv_pmos[vsat] @n.xr_mns1.nsg13_hv_nmos[vsat] @n.xr_mns2.nsg13_hv_nmos[vsat] @n.xr_mpa2p.nsg13_hv_pmos[vsat] @n.xr_mpa2m.nsg13_hv_pmos[vsat] @n.xr_mpa2t1.nsg13_hv_pmos[vsat] @n.xr_mpa2t2.nsg13_hv_pmos[vsat] @n.xr_mna2l.nsg13_hv_nmos[vsat] @n.xr_mna2o.nsg13_hv_nmos[vsat] @n.xr_mnyf.nsg13_hv_nmos[vsat] @n.xr_mpyf1.nsg13_hv_pmos[vsat] @n.xr_mpyf2.nsg13_hv_pmos[vsat] @n.xr_mny.nsg13_hv_nmos[vsat] @n.xr_mpy1.nsg13_hv_pmos[vsat] @n.xr_mpy2.nsg13_hv_pmos[vsat] @n.xr_mno.nsg13_hv_nmos[vsat] @n.xr_mnoc.nsg13_hv_nmos[vsat] @n.xr_mpo1.nsg13_hv_pmos[vsat] @n.xr_mpo2.nsg13_hv_pmos[vsat] @n.xr_mpoc1.nsg13_hv_pmos[vsat] @n.xr_mpoc2.nsg13_hv_pmos[vsat]
* the sweep ends half a step past its last point, so that rounding of the step cannot drop it
dc vin 0.40625 2.09411621 0.000732421875
let iout = i(vout)
let supply = -i(vdd)
let bias_supply = i(vbiasm)
wrdata gm_lin.txt iout supply bias_supply @n.xr_mpa1l.nsg13_hv_pmos[vsat] @n.xr_mpa1o.nsg13_hv_pmos[vsat] @n.xr_mna1l.nsg13_hv_nmos[vsat] @n.xr_mna1o.nsg13_hv_nmos[vsat] @n.xr_mna1k.nsg13_hv_nmos[vsat] @n.xr_mna1j.nsg13_hv_nmos[vsat] @n.xr_mpp1.nsg13_hv_pmos[vsat] @n.xr_mpp2.nsg13_hv_pmos[vsat] @n.xr_mpk.nsg13_hv_pmos[vsat] @n.xr_mppc1.nsg13_hv_pmos[vsat] @n.xr_mppc2.nsg13_hv_pmos[vsat] @n.xr_mpkc.nsg13_hv_pmos[vsat] @n.xr_mns1.nsg13_hv_nmos[vsat] @n.xr_mns2.nsg13_hv_nmos[vsat] @n.xr_mpa2p.nsg13_hv_pmos[vsat] @n.xr_mpa2m.nsg13_hv_pmos[vsat] @n.xr_mpa2t1.nsg13_hv_pmos[vsat] @n.xr_mpa2t2.nsg13_hv_pmos[vsat] @n.xr_mna2l.nsg13_hv_nmos[vsat] @n.xr_mna2o.nsg13_hv_nmos[vsat] @n.xr_mnyf.nsg13_hv_nmos[vsat] @n.xr_mpyf1.nsg13_hv_pmos[vsat] @n.xr_mpyf2.nsg13_hv_pmos[vsat] @n.xr_mny.nsg13_hv_nmos[vsat] @n.xr_mpy1.nsg13_hv_pmos[vsat] @n.xr_mpy2.nsg13_hv_pmos[vsat] @n.xr_mno.nsg13_hv_nmos[vsat] @n.xr_mnoc.nsg13_hv_nmos[vsat] @n.xr_mpo1.nsg13_hv_pmos[vsat] @n.xr_mpo2.nsg13_hv_pmos[vsat] @n.xr_mpoc1.nsg13_hv_pmos[vsat] @n.xr_mpoc2.nsg13_hv_pmos[vsat]
.endc
.end
