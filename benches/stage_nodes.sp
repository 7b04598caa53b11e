stage_nodes: driving-point admittance of the signal nodes of one folder stage
.param i_max=40u i_ped=10u r0=0
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt

* fold_stage.spice is looked up in the run folder, which holds a copy of either
* the schematic or the extracted netlist
.include fold_stage.spice

* supplies; the bench bias runs from its own supply so that vdd carries the stage alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* residue r0 on the pedestal, the stage's I_max/2 reference and the bias buses of stage_fold
iin vddb iinm dc {i_ped+r0}
vinm iinm iin 0
iref vddb iref {i_max/2}
ibn vddb vbn {i_ped}
xbn bnd vbn 0 0 sg13_hv_nmos w=20u l=10u ng=2
xbnc vbn vcn bnd 0 sg13_hv_nmos w=20u l=1u ng=2
ibp vbp 0 {i_ped}
xbp1 bpd vbp vddb vddb sg13_hv_pmos w=10u l=10u ng=1
xbp2 bpd vbp vddb vddb sg13_hv_pmos w=10u l=10u ng=1
xbpc1 vbp vcp bpd vddb sg13_hv_pmos w=10u l=1u ng=1
xbpc2 vbp vcp bpd vddb sg13_hv_pmos w=10u l=1u ng=1
icp vcp 0 {i_ped}
xcp vcp vcp vddb vddb sg13_hv_pmos w=5u l=10u ng=1
icn vddb vcn {i_max/2}
xcn vcn vcn 0 0 sg13_hv_nmos w=6u l=10u ng=2

* next stage input diode as the load
vout iout ld 0
xld ldd ld 0 0 sg13_hv_nmos w=20u l=10u ng=2
xldc ld vcn ldd 0 sg13_hv_nmos w=20u l=1u ng=2

xdut iin iout bit iref vcn vcp vbn vbp vdd 0 fold_stage

* test currents, switched on one at a time
ia_iin 0 iin dc 0 ac 0
ia_iout 0 iout dc 0 ac 0
ia_din 0 xdut.din dc 0 ac 0
ia_dx2 0 xdut.dx2 dc 0 ac 0
ia_win 0 xdut.win dc 0 ac 0
ia_vgp 0 xdut.vgp dc 0 ac 0
ia_s1 0 xdut.s1 dc 0 ac 0
ia_s5 0 xdut.s5 dc 0 ac 0
ia_r 0 xdut.r dc 0 ac 0
ia_a 0 xdut.a dc 0 ac 0
ia_e 0 xdut.e dc 0 ac 0
ia_x6 0 xdut.x6 dc 0 ac 0
ia_x78 0 xdut.x78 dc 0 ac 0
ia_l 0 xdut.l dc 0 ac 0
ia_y6 0 xdut.y6 dc 0 ac 0
ia_y78 0 xdut.y78 dc 0 ac 0

* holds, raised to 1 F to keep the other signal nodes still for the local figures
ch_iin iin 0 1e-21
ch_iout iout 0 1e-21
ch_din xdut.din 0 1e-21
ch_dx2 xdut.dx2 0 1e-21
ch_win xdut.win 0 1e-21
ch_vgp xdut.vgp 0 1e-21
ch_s1 xdut.s1 0 1e-21
ch_s5 xdut.s5 0 1e-21
ch_r xdut.r 0 1e-21
ch_a xdut.a 0 1e-21
ch_e xdut.e 0 1e-21
ch_x6 xdut.x6 0 1e-21
ch_x78 xdut.x78 0 1e-21
ch_l xdut.l 0 1e-21
ch_y6 xdut.y6 0 1e-21
ch_y78 xdut.y78 0 1e-21

.control
set wr_singlescale
set wr_vecnames
foreach r0 0 10 20
  alterparam r0 = {$r0}u
  reset

  * operating point
  op
  foreach node iin iout
    let level = v({$node})
    echo "v_{$node}_{$r0} = $&level"
  end
  foreach node din dx2 win vgp s1 s5 r a e x6 x78 l y6 y78
    let level = v(xdut.{$node})
    echo "v_{$node}_{$r0} = $&level"
  end

  * admittance tables and low-frequency conductance
  foreach node iin iout
    alter ia_{$node} acmag = 1
    ac dec 20 1 10g
    let y = 1/v({$node})
    let g = real(y[0])
    echo "g_{$node}_{$r0} = $&g"
    wrdata y_{$node}_{$r0}.txt real(y) imag(y)
    alter ia_{$node} acmag = 0
  end
  foreach node din dx2 win vgp s1 s5 r a e x6 x78 l y6 y78
    alter ia_{$node} acmag = 1
    ac dec 20 1 10g
    let y = 1/v(xdut.{$node})
    let g = real(y[0])
    echo "g_{$node}_{$r0} = $&g"
    wrdata y_{$node}_{$r0}.txt real(y) imag(y)
    alter ia_{$node} acmag = 0
  end

  * local conductance and capacitance with the other signal nodes held
  foreach node iin iout din dx2 win vgp s1 s5 r a e x6 x78 l y6 y78
    alter ch_{$node} = 1
  end
  foreach node iin iout
    alter ch_{$node} = 1e-21
    alter ia_{$node} acmag = 1
    ac lin 1 1meg 1meg
    let y = 1/v({$node})
    let g = real(y)
    let c = imag(y)/(2*pi*frequency)
    echo "held_g_{$node}_{$r0} = $&g"
    echo "held_c_{$node}_{$r0} = $&c"
    alter ia_{$node} acmag = 0
    alter ch_{$node} = 1
  end
  foreach node din dx2 win vgp s1 s5 r a e x6 x78 l y6 y78
    alter ch_{$node} = 1e-21
    alter ia_{$node} acmag = 1
    ac lin 1 1meg 1meg
    let y = 1/v(xdut.{$node})
    let g = real(y)
    let c = imag(y)/(2*pi*frequency)
    echo "held_g_{$node}_{$r0} = $&g"
    echo "held_c_{$node}_{$r0} = $&c"
    alter ia_{$node} acmag = 0
    alter ch_{$node} = 1
  end
end
.endc
.end
