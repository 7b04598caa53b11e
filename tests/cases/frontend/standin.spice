* stand-in for fold_gm and fold_ref with an ideal op-amp, for the bench tests only
* OA1 is a transconductance into a capacitor on GP, with a resistor to VDD for
* its DC gain. The pass device and its copies are kit PMOS devices and R is a
* kit rppd. OA2 is replaced by a source that holds Y at VREFN, and the
* standing current is an ideal sink. XMNA1O is switched off (gate on VSS) and
* only puts a drain on GP, where the loop break of gm_loop looks for a driver.
.param sgm=100u sro=10meg scomp=20p

.subckt fold_gm VIN VREFN IOUT VBN VBP VCN VCP VDD VSS
ga1 GP VSS VIN X {sgm}
ra1 GP VDD {sro}
ca1 GP VSS {scomp}
XMNA1O GP VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMPP1 X GP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPP2 X GP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPK IOUT GP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XRX X Y VSS rppd w=2u l=241.8u
is X VSS 11.8182u
vy Y VREFN 0
io IOUT VSS 5.9091u
ip VDD IOUT 5.9091u
.ends fold_gm

.subckt fold_ref VREFP VREFN IREF1 IREF2 IREF3 VBN VBP VCN VCP VDD VSS
ga1 GP VSS VREFP X {sgm}
ra1 GP VDD {sro}
ca1 GP VSS {scomp}
XMNA1O GP VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMPP X GP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPC1 IREF1 GP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPC2 IREF2 GP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPC3 IREF3 GP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XRX1 X M VSS rppd w=2u l=241.8u
XRX2 M Y VSS rppd w=2u l=241.8u
vy Y VREFN 0
.ends fold_ref
