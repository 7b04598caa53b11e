* excerpt of the fold_stage netlist that signoff run signoff/stage.toml extracted (stage.extract/netlists/fold_stage.spice)
.subckt fold_stage IIN IOUT BIT IREF VCN VCP VBN VBP VDD VSS
X0 VSS IIN dx2 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X1 VDD vgp s5 VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=5u pre_layout=0
X9 r win vgp vgp sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X10 VDD a r VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X33 a VBP VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X51 s1 win win s1 sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X66 IOUT win s5 s5 sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X67 r a e r sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X68 VDD win VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=12u pre_layout=0
X77 BIT a VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X89 BIT a VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X117 dx2 VCN win VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X139 win win s1 s1 sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
Cw9 BIT a 2.74689e-14
Cw17 BIT r 2.2563e-16
Cw21 BIT win 1.5749e-16
.ends fold_stage
