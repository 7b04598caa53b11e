fold_model: stage 1 fold point of one folder stage from a DC sweep
* written by python -m chafold fold-bench from the design file of fold6_stage_a
.param i_max=47.7318u i_ped=5.9091u

* supplies; the bench bias runs from its own supply so that vdd carries the stage alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* residue input swept in DC, the stage's I_max/2 reference and the bias buses
iin vddb iin dc {i_ped}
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

.control
* A DC point that fails to converge must stop the sweep short rather than fall back
* to the transient operating point, which can return a wrong point without an error.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
dc iin 5.9091u 32.16159u 4.77318u
let residue = i(vout) - 5.9091e-6
wrdata fold_dc.txt residue
.endc
.end
