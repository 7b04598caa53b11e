* Direct ngspice operating points of devices off the gm/ID table grid, the
* fixture that tests/test_gmid.py holds the tables against.  Made with
*   cd tests/cases && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   PDK=ihp-sg13g2 ngspice -b gmid_op.sp && rm .spiceinit
* which rewrites gmid_op.txt.  Each device sits at |VDS| = 0.5 V; a 1 mV sweep
* of its gate finds the gate voltage of the target current, and the operating
* point there is recorded with the current it gives.  tt, 27 C.
.lib cornerMOShv.lib mos_tt
.temp 27

* a: nmos W=20 L=10 ng=2, 20 uA, VSB 0
vda da 0 0.5
vga ga 0 0
xa da ga 0 0 sg13_hv_nmos w=20u l=10u ng=2

* b: nmos W=20 L=3 ng=2, 20 uA, VSB 0.25
vdb db 0 0.5
vgb gb 0 0
vbb 0 bb 0.25
xb db gb 0 bb sg13_hv_nmos w=20u l=3u ng=2

* c: pmos W=20 L=10 ng=2, 20 uA, VSB 0
vdc 0 dc 0.5
vgc 0 gc 0
xc dc gc 0 0 sg13_hv_pmos w=20u l=10u ng=2

* d: pmos W=20 L=1.5 ng=2, 5 uA, VSB 0.25
vdd 0 dd 0.5
vgd 0 gd 0
vbd bd 0 0.25
xd dd gd 0 bd sg13_hv_pmos w=20u l=1.5u ng=2

.control
set num_threads=1
save @n.xa.nsg13_hv_nmos[ids] @n.xb.nsg13_hv_nmos[ids] @n.xc.nsg13_hv_pmos[ids] @n.xd.nsg13_hv_pmos[ids]
dc vga 0.2 2.2 1m
meas dc vgs_a when @n.xa.nsg13_hv_nmos[ids]=20u
set vgs_a = $&vgs_a
dc vgb 0.2 2.2 1m
meas dc vgs_b when @n.xb.nsg13_hv_nmos[ids]=20u
set vgs_b = $&vgs_b
dc vgc 0.2 2.2 1m
meas dc vgs_c when @n.xc.nsg13_hv_pmos[ids]=20u
set vgs_c = $&vgs_c
dc vgd 0.2 2.2 1m
meas dc vgs_d when @n.xd.nsg13_hv_pmos[ids]=5u
set vgs_d = $&vgs_d
alter vga dc = $vgs_a
alter vgb dc = $vgs_b
alter vgc dc = $vgs_c
alter vgd dc = $vgs_d
save all
op
echo "# made by ngspice -b gmid_op.sp (see that deck); tt 27 C, |VDS| = 0.5 V; magnitudes" > gmid_op.txt
echo "device kind w_um l_um ng vsb_v id_a vgs_v gm_a_v vdsat_v" >> gmid_op.txt
echo "a nmos 20 10 2 0 $&@n.xa.nsg13_hv_nmos[ids] $&v(ga) $&@n.xa.nsg13_hv_nmos[gm] $&@n.xa.nsg13_hv_nmos[vdss]" >> gmid_op.txt
echo "b nmos 20 3 2 0.25 $&@n.xb.nsg13_hv_nmos[ids] $&v(gb) $&@n.xb.nsg13_hv_nmos[gm] $&@n.xb.nsg13_hv_nmos[vdss]" >> gmid_op.txt
echo "c pmos 20 10 2 0 $&@n.xc.nsg13_hv_pmos[ids] $&v(gc) $&@n.xc.nsg13_hv_pmos[gm] $&@n.xc.nsg13_hv_pmos[vdss]" >> gmid_op.txt
echo "d pmos 20 1.5 2 0.25 $&@n.xd.nsg13_hv_pmos[ids] $&v(gd) $&@n.xd.nsg13_hv_pmos[gm] $&@n.xd.nsg13_hv_pmos[vdss]" >> gmid_op.txt
.endc
.end
