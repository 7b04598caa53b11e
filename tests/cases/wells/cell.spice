* wells_cell: written by hand for tests/test_wells.py, with the net spellings of an extraction
.subckt wells_cell IN OUT VDD VSS
X0 out in s1 s1 sg13_hv_pmos w=2u l=1u
X1 s1 in VDD VDD sg13_hv_pmos w=2u l=1u
X2 out in VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 s1 VSS 1e-15
R1 r VSS 1k
X3 r in s1 s1 sg13_hv_pmos
+ w=2u l=1u
.ends wells_cell
