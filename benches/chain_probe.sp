chain_probe: DC transfer and step settling of six folder stages in a chain
* written by python -m chafold chain-bench from the design file of fold6_stage_a (make benches)
.param i_max=47.7318u i_ped=5.9091u
.param lsb_drive={i_max/128}
.param level_low={0.5*lsb_drive} level_high={63.5*lsb_drive} level_31={31.5*lsb_drive} level_32={32.5*lsb_drive}

* the run folder holds the schematic or the extracted stage as fold6_stage_a.spice
.include fold6_stage_a.spice

* supplies, with the bench bias on its own so that vdd carries the stages alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* r0 on the pedestal into stage 1, one I_max/2 reference a stage, the bias buses of stage_fold
iin vddb iinm dc {i_ped} pwl(0 {i_ped+level_low} 0.0995u {i_ped+level_low} 0.1005u {i_ped+level_high} 1.5995u {i_ped+level_high} 1.6005u {i_ped+level_low} 3.0995u {i_ped+level_low} 3.1005u {i_ped+level_31} 4.5995u {i_ped+level_31} 4.6005u {i_ped+level_low} 6.0995u {i_ped+level_low} 6.1005u {i_ped+level_32} 7.5995u {i_ped+level_32} 7.6005u {i_ped+level_high} 9.0995u {i_ped+level_high} 9.1005u {i_ped+level_31} 10.5995u {i_ped+level_31} 10.6005u {i_ped+level_high} 12.0995u {i_ped+level_high} 12.1005u {i_ped+level_32})
vinm iinm in1 0
iref1 vddb iref1 {i_max/2}
iref2 vddb iref2 {i_max/2}
iref3 vddb iref3 {i_max/2}
iref4 vddb iref4 {i_max/2}
iref5 vddb iref5 {i_max/2}
iref6 vddb iref6 {i_max/2}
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

* stage k drives G[6-k] and meters its residue into the next input diode
xs1 in1 out1 g5 iref1 vcn vcp vbn vbp vdd 0 fold6_stage_a
vout1 out1 in2 0
xs2 in2 out2 g4 iref2 vcn vcp vbn vbp vdd 0 fold6_stage_a
vout2 out2 in3 0
xs3 in3 out3 g3 iref3 vcn vcp vbn vbp vdd 0 fold6_stage_a
vout3 out3 in4 0
xs4 in4 out4 g2 iref4 vcn vcp vbn vbp vdd 0 fold6_stage_a
vout4 out4 in5 0
xs5 in5 out5 g1 iref5 vcn vcp vbn vbp vdd 0 fold6_stage_a
vout5 out5 in6 0
xs6 in6 out6 g0 iref6 vcn vcp vbn vbp vdd 0 fold6_stage_a
vout6 out6 ld 0

* input of the next stage as the load of stage 6, as in stage_fold
xld ldd ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldc ld vcn ldd 0 sg13_hv_nmos w=40.992u l=1u ng=5
xlda ldx ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldb ldx ld 0 0 sg13_hv_nmos w=40.992u l=16.81u ng=5
xldca lw vcn ldx 0 sg13_hv_nmos w=40.992u l=1u ng=5
xldcb lw vcn ldx 0 sg13_hv_nmos w=40.992u l=1u ng=5
vlw lw 0 {vdd-1.8372}

.control
* The transient operating point that ngspice tries after source stepping drives iin
* with its waveform instead of its sweep value. With a constant input it ended with a
* stage 1 residue 0.4 uA away from that of the next sweep point. It is turned off by
* its zero step.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
set sweep_from = 4.42330788574e-06
set t_1 = 1
set t_63 = 1
set t_31 = 1
set t_32 = 1
set t_33 = 1

* The sweep starts again from a fresh operating point where it stops, and a point
* that fails from scratch as well is passed over, 64 times at most. On the
* schematic at tt the sweep stopped just past several transitions.
shell date "+chain_clock dc_start %s.%N"
repeat 65
let skip = $sweep_from + 0.0116532714844e-6
set skip_from = "$&skip"
dc iin $sweep_from 3.126661875e-05 0.0116532714844e-6
if length(i(vinm)) > 0
let r0 = i(vinm) - 5.9091e-6
wrdata chain_dc.txt r0 v(vdd) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6)
set appendwrite
unset wr_vecnames

* transitions of this run, each the first sweep point at or past its code less half a step
let b5 = (v(g5) gt v(vdd)/2)
let b4 = b5 ne (v(g4) gt v(vdd)/2)
let b3 = b4 ne (v(g3) gt v(vdd)/2)
let b2 = b3 ne (v(g2) gt v(vdd)/2)
let b1 = b2 ne (v(g1) gt v(vdd)/2)
let b0 = b1 ne (v(g0) gt v(vdd)/2)
let code = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + 1*b0
let reached = code ge 1
let first = vecmin(reached*r0 + (1-reached)) - 0.00582663574e-6
if first < $t_1
  set t_1 = "$&first"
end
let reached = code ge 63
let first = vecmin(reached*r0 + (1-reached)) - 0.00582663574e-6
if first < $t_63
  set t_63 = "$&first"
end
let reached = code ge 31
let first = vecmin(reached*r0 + (1-reached)) - 0.00582663574e-6
if first < $t_31
  set t_31 = "$&first"
end
let reached = code ge 32
let first = vecmin(reached*r0 + (1-reached)) - 0.00582663574e-6
if first < $t_32
  set t_32 = "$&first"
end
let reached = code ge 33
let first = vecmin(reached*r0 + (1-reached)) - 0.00582663574e-6
if first < $t_33
  set t_33 = "$&first"
end

let resume = vecmax(i(vinm)) + 0.0116532714844e-6
if resume > 3.126661875e-05
break
end
set sweep_from = "$&resume"
echo chain_restart $sweep_from
else
echo chain_skip $sweep_from
if $skip_from > 3.126661875e-05
break
end
set sweep_from = "$skip_from"
end
end
shell date "+chain_clock dc_end %s.%N"
rusage totiter
unset appendwrite
set wr_vecnames
echo t_1 = $t_1 t_63 = $t_63
if $t_1 < 0.5
  let moved = $t_1 - 0.186452344e-6
  alterparam level_low = $&moved
end
if $t_63 < 0.5
  let moved = $t_63 + 0.186452344e-6
  alterparam level_high = $&moved
end
if $t_32 < 0.5
  let moved = ($t_31 + $t_32)/2
  alterparam level_31 = $&moved
end
if $t_33 < 0.5
  let moved = ($t_32 + $t_33)/2
  alterparam level_32 = $&moved
end
reset

shell date "+chain_clock tran_start %s.%N"
tran 0.5n 13.6u
shell date "+chain_clock tran_end %s.%N"
rusage tranpoints traniter
let r0 = i(vinm) - 5.9091e-6
wrdata chain_tran.txt r0 v(vdd) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6)
.endc
.end
