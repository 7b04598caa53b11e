stage_fold: DC transfer, margins and step settling of one folder stage
* written by python -m chafold bench from the design file of fold6_stage_a
.param i_max=47.7318u i_ped=5.9091u
.param fold_drive={i_max/4} lsb_drive={i_max/128}

* supplies; the bench bias runs from its own supply so that vdd carries the stage alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* residue input swept in DC, the stage's I_max/2 reference and the bias buses
iin vddb iinm dc {i_ped}
vinm iinm iin 0
iref vddb iref {i_max/2}
ibn vddb vbn {i_ped}
xbn bnd vbn 0 0 sg13_hv_nmos w=87.244u l=10.722u ng=9
xbnc vbn vcn bnd 0 sg13_hv_nmos w=87.244u l=1u ng=9
ibp vbp 0 {i_ped}
xbp1 bpd vbp vddb vddb sg13_hv_pmos w=11.81u l=8.345u ng=2
xbp2 bpd vbp vddb vddb sg13_hv_pmos w=11.81u l=8.345u ng=2
xbpc1 vbp vcp bpd vddb sg13_hv_pmos w=11.81u l=1u ng=2
xbpc2 vbp vcp bpd vddb sg13_hv_pmos w=11.81u l=1u ng=2
icp vcp 0 {i_ped}
xcp vcp vcp vddb vddb sg13_hv_pmos w=5.88u l=8.345u ng=1
icn vddb vcn {i_max/2}
xcn vcn vcn 0 0 sg13_hv_nmos w=15.508u l=16.81u ng=2

* input steps on a source of their own, zero at time 0 and in the DC sweeps
istep vddb iinm dc 0 pwl(0 0 0.0995u 0 0.1005u {i_max/2} 2.0995u {i_max/2} 2.1005u 0 4.0995u 0 4.1005u {fold_drive+lsb_drive/2} 6.0995u {fold_drive+lsb_drive/2} 6.1005u 0 8.0995u 0 8.1005u {fold_drive-lsb_drive/2} 10.0995u {fold_drive-lsb_drive/2} 10.1005u {i_max/2} 12.0995u {i_max/2} 12.1005u {fold_drive+lsb_drive/2} 14.0995u {fold_drive+lsb_drive/2} 14.1005u {i_max/2} 16.0995u {i_max/2} 16.1005u {fold_drive-lsb_drive/2} 18.0995u {fold_drive-lsb_drive/2} 18.1005u 0 20.0995u 0 20.1005u {7*i_max/16} 22.0995u {7*i_max/16} 22.1005u {i_max/2} 24.0995u {i_max/2} 24.1005u {5*i_max/16} 26.0995u {5*i_max/16} 26.1005u {i_max/2} 28.0995u {i_max/2} 28.1005u {7*i_max/16} 30.0995u {7*i_max/16} 30.1005u 0 32.0995u 0 32.1005u {5*i_max/16})

* next stage input with its x2 copy as the load, with a meter
vout iout ld 0
xld ldd ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldc ld vcn ldd 0 sg13_hv_nmos w=40.992u l=1u ng=5
xlda ldx ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldb ldx ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldca lw vcn ldx 0 sg13_hv_nmos w=40.992u l=1u ng=5
xldcb lw vcn ldx 0 sg13_hv_nmos w=40.992u l=1u ng=5
vlw lw 0 {vdd-1.8372}

xdut iin iout bit iref vcn vcp vbn vbp vdd 0 fold6_stage_a

* replicas for the saturation margin of each stage device
bg_mn2 rg_mn2 0 v=v(iin)
bd_mn2 rd_mn2 0 v=v(xdut.din)
bb_mn2 rb_mn2 0 v=0
xr_mn2 rd_mn2 rg_mn2 0 rb_mn2 sg13_hv_nmos w=40.992u l=16.81u ng=5
bg_mn12a rg_mn12a 0 v=v(iin)
bd_mn12a rd_mn12a 0 v=v(xdut.dx2)
bb_mn12a rb_mn12a 0 v=0
xr_mn12a rd_mn12a rg_mn12a 0 rb_mn12a sg13_hv_nmos w=40.992u l=16.81u ng=5
bg_mn12b rg_mn12b 0 v=v(iin)
bd_mn12b rd_mn12b 0 v=v(xdut.dx2)
bb_mn12b rb_mn12b 0 v=0
xr_mn12b rd_mn12b rg_mn12b 0 rb_mn12b sg13_hv_nmos w=40.992u l=16.81u ng=5
bg_mnc2 rg_mnc2 0 v=v(vcn)-v(xdut.din)
bd_mnc2 rd_mnc2 0 v=v(iin)-v(xdut.din)
bb_mnc2 rb_mnc2 0 v=-v(xdut.din)
xr_mnc2 rd_mnc2 rg_mnc2 0 rb_mnc2 sg13_hv_nmos w=40.992u l=1u ng=5
bg_mnc12a rg_mnc12a 0 v=v(vcn)-v(xdut.dx2)
bd_mnc12a rd_mnc12a 0 v=v(xdut.win)-v(xdut.dx2)
bb_mnc12a rb_mnc12a 0 v=-v(xdut.dx2)
xr_mnc12a rd_mnc12a rg_mnc12a 0 rb_mnc12a sg13_hv_nmos w=40.992u l=1u ng=5
bg_mnc12b rg_mnc12b 0 v=v(vcn)-v(xdut.dx2)
bd_mnc12b rd_mnc12b 0 v=v(xdut.win)-v(xdut.dx2)
bb_mnc12b rb_mnc12b 0 v=-v(xdut.dx2)
xr_mnc12b rd_mnc12b rg_mnc12b 0 rb_mnc12b sg13_hv_nmos w=40.992u l=1u ng=5
bg_mp2 rg_mp2 0 v=v(xdut.vgp)-v(vdd)
bd_mp2 rd_mp2 0 v=v(xdut.s1)-v(vdd)
bb_mp2 rb_mp2 0 v=v(vdd)-v(vdd)
xr_mp2 rd_mp2 rg_mp2 0 rb_mp2 sg13_hv_pmos w=135.543u l=7.957u ng=14
bg_mp4 rg_mp4 0 v=v(xdut.vgp)-v(vdd)
bd_mp4 rd_mp4 0 v=v(xdut.vgp)-v(vdd)
bb_mp4 rb_mp4 0 v=v(vdd)-v(vdd)
xr_mp4 rd_mp4 rg_mp4 0 rb_mp4 sg13_hv_pmos w=135.543u l=7.957u ng=14
bg_mp6 rg_mp6 0 v=v(xdut.vgp)-v(vdd)
bd_mp6 rd_mp6 0 v=v(xdut.s5)-v(vdd)
bb_mp6 rb_mp6 0 v=v(vdd)-v(vdd)
xr_mp6 rd_mp6 rg_mp6 0 rb_mp6 sg13_hv_pmos w=135.543u l=7.957u ng=14
bg_mp1 rg_mp1 0 v=v(xdut.win)-v(xdut.s1)
bd_mp1 rd_mp1 0 v=v(xdut.win)-v(xdut.s1)
bb_mp1 rb_mp1 0 v=v(xdut.s1)-v(xdut.s1)
xr_mp1 rd_mp1 rg_mp1 0 rb_mp1 sg13_hv_pmos w=90.362u l=1u ng=10
bg_mp3 rg_mp3 0 v=v(xdut.win)-v(xdut.vgp)
bd_mp3 rd_mp3 0 v=v(xdut.r)-v(xdut.vgp)
bb_mp3 rb_mp3 0 v=v(xdut.vgp)-v(xdut.vgp)
xr_mp3 rd_mp3 rg_mp3 0 rb_mp3 sg13_hv_pmos w=90.362u l=1u ng=10
bg_mp5 rg_mp5 0 v=v(xdut.win)-v(xdut.s5)
bd_mp5 rd_mp5 0 v=v(iout)-v(xdut.s5)
bb_mp5 rb_mp5 0 v=v(xdut.s5)-v(xdut.s5)
xr_mp5 rd_mp5 rg_mp5 0 rb_mp5 sg13_hv_pmos w=90.362u l=1u ng=10
bg_mnr rg_mnr 0 v=v(iref)
bd_mnr rd_mnr 0 v=v(xdut.dr)
bb_mnr rb_mnr 0 v=0
xr_mnr rd_mnr rg_mnr 0 rb_mnr sg13_hv_nmos w=295.289u l=9.047u ng=30
bg_mn4 rg_mn4 0 v=v(iref)
bd_mn4 rd_mn4 0 v=v(xdut.d4)
bb_mn4 rb_mn4 0 v=0
xr_mn4 rd_mn4 rg_mn4 0 rb_mn4 sg13_hv_nmos w=295.289u l=9.047u ng=30
bg_mnp1 rg_mnp1 0 v=v(vbn)
bd_mnp1 rd_mnp1 0 v=v(xdut.dp)
bb_mnp1 rb_mnp1 0 v=0
xr_mnp1 rd_mnp1 rg_mnp1 0 rb_mnp1 sg13_hv_nmos w=87.244u l=10.722u ng=9
bg_mnp2 rg_mnp2 0 v=v(vbn)
bd_mnp2 rd_mnp2 0 v=v(xdut.dp)
bb_mnp2 rb_mnp2 0 v=0
xr_mnp2 rd_mnp2 rg_mnp2 0 rb_mnp2 sg13_hv_nmos w=87.244u l=10.722u ng=9
bg_mncr rg_mncr 0 v=v(vcn)-v(xdut.dr)
bd_mncr rd_mncr 0 v=v(iref)-v(xdut.dr)
bb_mncr rb_mncr 0 v=-v(xdut.dr)
xr_mncr rd_mncr rg_mncr 0 rb_mncr sg13_hv_nmos w=295.289u l=1u ng=30
bg_mnc4 rg_mnc4 0 v=v(vcn)-v(xdut.d4)
bd_mnc4 rd_mnc4 0 v=v(xdut.r)-v(xdut.d4)
bb_mnc4 rb_mnc4 0 v=-v(xdut.d4)
xr_mnc4 rd_mnc4 rg_mnc4 0 rb_mnc4 sg13_hv_nmos w=295.289u l=1u ng=30
bg_mncp1 rg_mncp1 0 v=v(vcn)-v(xdut.dp)
bd_mncp1 rd_mncp1 0 v=v(xdut.r)-v(xdut.dp)
bb_mncp1 rb_mncp1 0 v=-v(xdut.dp)
xr_mncp1 rd_mncp1 rg_mncp1 0 rb_mncp1 sg13_hv_nmos w=87.244u l=1u ng=9
bg_mncp2 rg_mncp2 0 v=v(vcn)-v(xdut.dp)
bd_mncp2 rd_mncp2 0 v=v(xdut.r)-v(xdut.dp)
bb_mncp2 rb_mncp2 0 v=-v(xdut.dp)
xr_mncp2 rd_mncp2 rg_mncp2 0 rb_mncp2 sg13_hv_nmos w=87.244u l=1u ng=9
bg_mpe rg_mpe 0 v=v(vbp)-v(vdd)
bd_mpe rd_mpe 0 v=v(xdut.ep)-v(vdd)
bb_mpe rb_mpe 0 v=v(vdd)-v(vdd)
xr_mpe rd_mpe rg_mpe 0 rb_mpe sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mpec rg_mpec 0 v=v(vcp)-v(xdut.ep)
bd_mpec rd_mpec 0 v=v(xdut.e)-v(xdut.ep)
bb_mpec rb_mpec 0 v=v(vdd)-v(xdut.ep)
xr_mpec rd_mpec rg_mpec 0 rb_mpec sg13_hv_pmos w=11.81u l=1u ng=2
bg_mn6 rg_mn6 0 v=v(xdut.e)
bd_mn6 rd_mn6 0 v=v(xdut.x6)
bb_mn6 rb_mn6 0 v=0
xr_mn6 rd_mn6 rg_mn6 0 rb_mn6 sg13_hv_nmos w=78.383u l=19.036u ng=8
bg_mn7 rg_mn7 0 v=v(xdut.e)
bd_mn7 rd_mn7 0 v=v(xdut.x78)
bb_mn7 rb_mn7 0 v=0
xr_mn7 rd_mn7 rg_mn7 0 rb_mn7 sg13_hv_nmos w=78.383u l=19.036u ng=8
bg_mn8 rg_mn8 0 v=v(xdut.e)
bd_mn8 rd_mn8 0 v=v(xdut.x78)
bb_mn8 rb_mn8 0 v=0
xr_mn8 rd_mn8 rg_mn8 0 rb_mn8 sg13_hv_nmos w=78.383u l=19.036u ng=8
bg_mnc6 rg_mnc6 0 v=v(xdut.y6)-v(xdut.x6)
bd_mnc6 rd_mnc6 0 v=v(xdut.e)-v(xdut.x6)
bb_mnc6 rb_mnc6 0 v=-v(xdut.x6)
xr_mnc6 rd_mnc6 rg_mnc6 0 rb_mnc6 sg13_hv_nmos w=78.383u l=1u ng=8
bg_mnc7 rg_mnc7 0 v=v(xdut.y78)-v(xdut.x78)
bd_mnc7 rd_mnc7 0 v=v(iout)-v(xdut.x78)
bb_mnc7 rb_mnc7 0 v=-v(xdut.x78)
xr_mnc7 rd_mnc7 rg_mnc7 0 rb_mnc7 sg13_hv_nmos w=78.383u l=1u ng=8
bg_mnc8 rg_mnc8 0 v=v(xdut.y78)-v(xdut.x78)
bd_mnc8 rd_mnc8 0 v=v(iout)-v(xdut.x78)
bb_mnc8 rb_mnc8 0 v=-v(xdut.x78)
xr_mnc8 rd_mnc8 rg_mnc8 0 rb_mnc8 sg13_hv_nmos w=78.383u l=1u ng=8
bg_mna6 rg_mna6 0 v=v(xdut.x6)
bd_mna6 rd_mna6 0 v=v(xdut.y6)
bb_mna6 rb_mna6 0 v=0
xr_mna6 rd_mna6 rg_mna6 0 rb_mna6 sg13_hv_nmos w=40u l=2u ng=4
bg_mna78 rg_mna78 0 v=v(xdut.x78)
bd_mna78 rd_mna78 0 v=v(xdut.y78)
bb_mna78 rb_mna78 0 v=0
xr_mna78 rd_mna78 rg_mna78 0 rb_mna78 sg13_hv_nmos w=40u l=2u ng=4
bg_mpa6 rg_mpa6 0 v=v(vbp)-v(vdd)
bd_mpa6 rd_mpa6 0 v=v(xdut.y6)-v(vdd)
bb_mpa6 rb_mpa6 0 v=v(vdd)-v(vdd)
xr_mpa6 rd_mpa6 rg_mpa6 0 rb_mpa6 sg13_hv_pmos w=5u l=20u ng=1
bg_mpa78 rg_mpa78 0 v=v(vbp)-v(vdd)
bd_mpa78 rd_mpa78 0 v=v(xdut.y78)-v(vdd)
bb_mpa78 rb_mpa78 0 v=v(vdd)-v(vdd)
xr_mpa78 rd_mpa78 rg_mpa78 0 rb_mpa78 sg13_hv_pmos w=5u l=20u ng=1
bg_mpfn rg_mpfn 0 v=v(xdut.a)-v(xdut.gn)
bd_mpfn rd_mpfn 0 v=-v(xdut.gn)
bb_mpfn rb_mpfn 0 v=v(xdut.gn)-v(xdut.gn)
xr_mpfn rd_mpfn rg_mpfn 0 rb_mpfn sg13_hv_pmos w=10u l=1u ng=1
bg_mpfnb rg_mpfnb 0 v=v(vbp)-v(vdd)
bd_mpfnb rd_mpfnb 0 v=v(xdut.gn)-v(vdd)
bb_mpfnb rb_mpfnb 0 v=v(vdd)-v(vdd)
xr_mpfnb rd_mpfnb rg_mpfnb 0 rb_mpfnb sg13_hv_pmos w=11.81u l=8.345u ng=2
bg_mnsf rg_mnsf 0 v=v(xdut.r)-v(xdut.l)
bd_mnsf rd_mnsf 0 v=v(vdd)-v(xdut.l)
bb_mnsf rb_mnsf 0 v=-v(xdut.l)
xr_mnsf rd_mnsf rg_mnsf 0 rb_mnsf sg13_hv_nmos w=4u l=1u ng=1
bg_mnsfb rg_mnsfb 0 v=v(vbn)
bd_mnsfb rd_mnsfb 0 v=v(xdut.l)
bb_mnsfb rb_mnsfb 0 v=0
xr_mnsfb rd_mnsfb rg_mnsfb 0 rb_mnsfb sg13_hv_nmos w=87.244u l=10.722u ng=9
bg_mnse rg_mnse 0 v=v(xdut.e)-v(xdut.le)
bd_mnse rd_mnse 0 v=v(vdd)-v(xdut.le)
bb_mnse rb_mnse 0 v=-v(xdut.le)
xr_mnse rd_mnse rg_mnse 0 rb_mnse sg13_hv_nmos w=40u l=1u ng=4

.control
* The transient operating point that ngspice tries when a DC point fails to converge
* runs the sources along their waveforms and returns a wrong point without an error.
* Its zero step turns it off, so that a failing point stops the sweep short.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
save all @n.xr_mn2.nsg13_hv_nmos[vsat] @n.xr_mn12a.nsg13_hv_nmos[vsat] @n.xr_mn12b.nsg13_hv_nmos[vsat] @n.xr_mnc2.nsg13_hv_nmos[vsat] @n.xr_mnc12a.nsg13_hv_nmos[vsat] @n.xr_mnc12b.nsg13_hv_nmos[vsat] @n.xr_mp2.nsg13_hv_pmos[vsat] @n.xr_mp4.nsg13_hv_pmos[vsat] @n.xr_mp6.nsg13_hv_pmos[vsat] @n.xr_mp1.nsg13_hv_pmos[vsat] @n.xr_mp3.nsg13_hv_pmos[vsat] @n.xr_mp5.nsg13_hv_pmos[vsat] @n.xr_mnr.nsg13_hv_nmos[vsat] @n.xr_mn4.nsg13_hv_nmos[vsat] @n.xr_mnp1.nsg13_hv_nmos[vsat] @n.xr_mnp2.nsg13_hv_nmos[vsat] @n.xr_mncr.nsg13_hv_nmos[vsat] @n.xr_mnc4.nsg13_hv_nmos[vsat] @n.xr_mncp1.nsg13_hv_nmos[vsat] @n.xr_mncp2.nsg13_hv_nmos[vsat] @n.xr_mpe.nsg13_hv_pmos[vsat] @n.xr_mpec.nsg13_hv_pmos[vsat] @n.xr_mn6.nsg13_hv_nmos[vsat] @n.xr_mn7.nsg13_hv_nmos[vsat] @n.xr_mn8.nsg13_hv_nmos[vsat] @n.xr_mnc6.nsg13_hv_nmos[vsat] @n.xr_mnc7.nsg13_hv_nmos[vsat] @n.xr_mnc8.nsg13_hv_nmos[vsat] @n.xr_mna6.nsg13_hv_nmos[vsat] @n.xr_mna78.nsg13_hv_nmos[vsat] @n.xr_mpa6.nsg13_hv_pmos[vsat] @n.xr_mpa78.nsg13_hv_pmos[vsat] @n.xr_mpfn.nsg13_hv_pmos[vsat] @n.xr_mpfnb.nsg13_hv_pmos[vsat] @n.xr_mnsf.nsg13_hv_nmos[vsat] @n.xr_mnsfb.nsg13_hv_nmos[vsat] @n.xr_mnse.nsg13_hv_nmos[vsat]
* each sweep ends half a step past its last point, so that rounding of the step cannot drop it
dc iin 17.4691453u 18.2158869u 0.00186452344u
let residue = i(vout) - 5.9091e-6
wrdata stage_fine.txt residue v(bit)
dc iin 5.9091u 29.7936452u 0.0372904687u
let residue = i(vout) - 5.9091e-6
let supply = -i(vdd)
wrdata stage_dc.txt residue v(bit) supply v(xdut.y6) v(xdut.y78) v(xdut.a) v(xdut.e) v(xdut.r) @n.xr_mn2.nsg13_hv_nmos[vsat] @n.xr_mn12a.nsg13_hv_nmos[vsat] @n.xr_mn12b.nsg13_hv_nmos[vsat] @n.xr_mnc2.nsg13_hv_nmos[vsat] @n.xr_mnc12a.nsg13_hv_nmos[vsat] @n.xr_mnc12b.nsg13_hv_nmos[vsat] @n.xr_mp2.nsg13_hv_pmos[vsat] @n.xr_mp4.nsg13_hv_pmos[vsat] @n.xr_mp6.nsg13_hv_pmos[vsat] @n.xr_mp1.nsg13_hv_pmos[vsat] @n.xr_mp3.nsg13_hv_pmos[vsat] @n.xr_mp5.nsg13_hv_pmos[vsat] @n.xr_mnr.nsg13_hv_nmos[vsat] @n.xr_mn4.nsg13_hv_nmos[vsat] @n.xr_mnp1.nsg13_hv_nmos[vsat] @n.xr_mnp2.nsg13_hv_nmos[vsat] @n.xr_mncr.nsg13_hv_nmos[vsat] @n.xr_mnc4.nsg13_hv_nmos[vsat] @n.xr_mncp1.nsg13_hv_nmos[vsat] @n.xr_mncp2.nsg13_hv_nmos[vsat] @n.xr_mpe.nsg13_hv_pmos[vsat] @n.xr_mpec.nsg13_hv_pmos[vsat] @n.xr_mn6.nsg13_hv_nmos[vsat] @n.xr_mn7.nsg13_hv_nmos[vsat] @n.xr_mn8.nsg13_hv_nmos[vsat] @n.xr_mnc6.nsg13_hv_nmos[vsat] @n.xr_mnc7.nsg13_hv_nmos[vsat] @n.xr_mnc8.nsg13_hv_nmos[vsat] @n.xr_mna6.nsg13_hv_nmos[vsat] @n.xr_mna78.nsg13_hv_nmos[vsat] @n.xr_mpa6.nsg13_hv_pmos[vsat] @n.xr_mpa78.nsg13_hv_pmos[vsat] @n.xr_mpfn.nsg13_hv_pmos[vsat] @n.xr_mpfnb.nsg13_hv_pmos[vsat] @n.xr_mnsf.nsg13_hv_nmos[vsat] @n.xr_mnsfb.nsg13_hv_nmos[vsat] @n.xr_mnse.nsg13_hv_nmos[vsat]
* fold of this run: first sweep point with the bit high, less half a step
let high = v(bit) gt v(vdd)/2
let fold_at = vecmin(high*i(vinm) + (1-high)) - 0.0186452e-6
if fold_at < 0.5
  let shifted = fold_at - 5.9091e-6
  alterparam fold_drive = $&shifted
  reset
end
tran 1n 34.1u
let residue = i(vout) - 5.9091e-6
wrdata stage_tran.txt residue v(bit) i(vinm) v(xdut.a) v(xdut.e)
.endc
.end
