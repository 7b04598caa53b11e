N-well junctions
================

The top devices of the Wilson mirror (MP1, MP3, MP5), the pass device MP5R
and the follower MPFN each sit in an n-well tied to their own source. In
fold6_stage_a these wells are on the nets S1, VGP, S5, R and GN. Each well
forms a junction with the p substrate, which is VSS, so it loads its net with
a depletion capacitance to ground. The other PMOS wells are on VDD.

Extraction
----------

The extracted netlist that signoff writes (Magic, ``parasitics = "c"``) holds
no capacitance between an n-well and the substrate. The extraction section of
the kit's Magic technology (libs.tech/magic/ihp-sg13g2-extract.tech) sets no
area or perimeter capacitance for nwell and marks the values for wells as
still to be found. The capacitance that the extraction gives from a well net
to VSS is that of its wiring alone.

Two checks confirm this. In the first-cut extraction
(build/signoff/stage.extract/netlists/fold_stage.spice) the nets s1, vgp,
s5 and r have 2.85, 3.58, 1.94 and 8.57 fF to VSS. Their wells in
build/gds/fold_stage.gds are 150.1 um2 with 50.0 um of edge (s1, vgp, s5)
and 108.9 um2 with 44.4 um (r), for which the kit data below gives 39.7 fF
and 34.2 fF at 0 V. Two test cells were then drawn by
build/wells/probe/probe.py, each with one pmosHV (W = 10 um, L = 1 um) in a
well tied to its source W. They differ only in the size of the well and of
the ptap ring around it. ``signoff run build/wells/probe/probe.toml --only
drc,lvs,pex -j 2 --out build/wells/signoff`` passed both and gave:

=============== ========= ======== ================= ==================
Cell            Well um2  Edge um  Extracted W-VSS   Kit data at 0 V
=============== ========= ======== ================= ==================
wells_small     88.3      41.7     0.66 fF           31.5 fF
wells_large     2521.9    201.7    1.07 fF           277.5 fF
=============== ========= ======== ================= ==================

A well 28 times larger adds 0.4 fF, which is the larger ptap ring.

Kit data
--------

The kit has no model of the plain n-well to substrate junction, and its
process specification (libs.doc/doc/SG13G2_os_process_spec.pdf, Rev. 1.2)
gives junction capacitances for the source and drain diffusions only. The
nearest data is the isolation well model ``.subckt ddnwpsub NWell bn`` in
libs.tech/ngspice/models/diodes.lib, an NWell ring over nBuLay. Its
capacitance is carried by two diodes from the substrate to the well:
doutcaparea (area ``mf*abus`` in um2, perimeter ``mf*pbs`` in um) and
doutcapcorner (a fixed perimeter of 14.4 um for each well). Several of their
parameters depend on ``xds``, the width of a PWell block around the well. The
stage draws none, so they are read at xd = 0.

=================== =============== ============ ==================
Term                Capacitance     Grading      Built-in potential
=================== =============== ============ ==================
Area (doutcaparea)  70.13 aF/um2    mj 0.3874    vj 0.3357 V
Edge (doutcaparea)  471.30 aF/um    mjsw 0.2843  php 0.6372 V
Corner (14.4 um)    389.84 aF/um    mjsw 0.3029  php 0.5100 V
=================== =============== ============ ==================

``chafold.wells.read_junction`` reads these values from diodes.lib at run
time. It fails when the file, the subcircuit, a model, a parameter or the
scaling of the subcircuit is missing or cannot be read. A well with area A
and edge P, with the substrate V below it, has::

    C(V) = cj A (1 + V/vj)^-mj + cjsw P (1 + V/php)^-mjsw + cjsw_c 14.4 um (1 + V/php_c)^-mjsw_c

which is the depletion charge of the two diodes in ngspice. ngspice running
ddnwpsub itself (build/wells/kitcheck/kitcheck.sp) for the S1 well of
fold6_stage_a, drawn as a rectangle of 21.1 um by 14.63 um, gave 60.94,
39.42 and 35.30 fF at 0, 1.4 and 2.2 V, the same as the formula to four
digits. The temperature dependence of the model is not applied, so the
values are those at 27 C.

The nBuLay bottom and its sidewall make ddnwpsub a deeper junction than a
plain n-well, so its edge term is probably larger than that of the stage
wells. The stand-in should be read as an upper estimate.

Wells report
------------

``python -m chafold layout DESIGN -o OUT.gds --wells OUT.wells.json`` also
writes the n-wells that the generator drew. Each well is the merged NWell of
one block, and takes the net of the block's ntap ring. The generator stops
when the wells of two blocks touch or when NWell lies outside every block.

============== ==================================================
Key            Content
============== ==================================================
cell           top cell name
written_by     the command that wrote the file
wells          one entry for each well, with the keys below
net            net of the well (the block's ntap ring)
block          block cell that holds the well
area_um2       area of the well
perimeter_um   edge length of the well
box_um         bounding box (left, bottom, right, top)
============== ==================================================

Stand-in
--------

``chafold.wells.add_wells`` takes the text of a netlist, the cell name, the
wells of a report and the junction data. Inside the cell's subcircuit it
places one capacitor ``cwell_NET`` from each well net that is not a port of
the cell to VSS, the sum over the wells of that net. Nets are matched
without regard to case, so one report serves the schematic (S1) and the
extraction (s1). A netlist without the cell, a cell without a VSS port, a
report net that the cell lacks and an existing ``cwell_`` element of the same
name all fail.

The stand-in is sized at 0 V. A fixed value must hold for every corner and
input point of a run and for the transient, and 0 V gives the largest
capacitance that a reverse-biased junction can have. At the DC voltages of
fold6_stage_a the capacitance is 57 to 68 percent of that. ``add_wells``
takes the voltages of the nets as an option.

``python3 -m chafold.deck_run DECK --wells REPORT --post COMMAND`` runs a
committed deck as a signoff command bench. It reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR, writes the netlist with the wells as
cell_wells.spice and the run deck run.sp into $SIGNOFF_DIR, and runs
``ngspice -b`` there with one thread (log run.log). Any ngspice error or a
non-zero exit fails the run. The post command then runs from the project
root with SIGNOFF_DIR set, as a deck bench's post does, and its figure and
note lines are printed. A post command that fails or prints no figure fails
the run. The stage configuration runs stage_fold this way, and stage_loops
takes the same report with ``--wells``.

The wells of fold6_stage_a
--------------------------

The figures of this section and the next are of the class a design as it was
sized during the work (I_max = 58.85 uA, P_i = 10.49 uA), before the last
change of the sizer's regulator and margin model; the signed-off design has
other sizes and was not measured again this way.

The layout and report were written by ``python -m chafold layout
designs/sized/fold6_stage_a.json -o build/wells/fold6_stage_a.gds --frame
designs/sized/fold6_stage_b.json designs/sized/fold6_stage_c.json --wells
build/wells/fold6_stage_a.wells.json``. The wiring capacitance comes from
``signoff run build/wells/wells.toml --only lvs,pex -j 2 --out
build/wells/signoff`` (50 devices and 10 ports match, 5034 fF of wiring).
The DC voltages are operating points of the schematic in the stage_fold bench
at tt (build/wells/dc/wells_dc.sp), at the fold (r = I_max/4), with the
range over r = 0 to I_max/2 in parentheses.

===== ========= ======== ===================== ========= ========= ============ ============
Net   Area um2  Edge um  DC voltage V          C at 0 V  C at DC   Wiring to    All wiring
                                                                   VSS          of the net
===== ========= ======== ===================== ========= ========= ============ ============
S1    308.7     71.5     2.29 (2.19 to 2.43)   60.9 fF   34.9 fF   6.3 fF       134.6 fF
VGP   308.7     71.5     2.29 (2.19 to 2.43)   60.9 fF   34.9 fF   17.1 fF      527.8 fF
S5    308.7     71.5     2.29 (2.19 to 2.43)   60.9 fF   34.9 fF   4.2 fF       163.6 fF
R     150.1     50.0     1.23 (1.23 to 1.52)   39.7 fF   27.0 fF   23.1 fF      170.0 fF
GN    88.3      41.7     2.13 (1.52 to 2.28)   31.5 fF   19.2 fF   17.7 fF      98.3 fF
===== ========= ======== ===================== ========= ========= ============ ============

The VDD wells (3163.8 um2 and 13924.6 um2) are left out, because VDD is a
port.

Effect on the benches
---------------------

``signoff sim build/wells/wells.toml stage_fold stage_fold_wells --corner tt
-j 2 --out build/wells/signoff_sim`` ran the committed benches/stage_fold.sp
on the extraction with and without the wells (8 min 40 s), in a
configuration that held the plain deck bench and the same deck through
chafold.deck_run as stage_fold_wells. The DC figures
are identical. The slowest settling went from 638.3 ns to 637.3 ns
(settle_ns) and from 695.7 ns to 698.7 ns (settle_fold_ns), node A from
638.3 ns to 659.7 ns and node E from 564.3 ns to 607.7 ns. The transfer
error of 3.25 LSB and fold error of 2.94 LSB in both runs come from the deck,
which had been written for an earlier sizing (I_max = 58.19 uA) than the
netlist it ran on, so only the differences between the two runs count.

``python -m chafold.loop_bench designs/sized/fold6_stage_a.json`` on the
same extraction at tt, once with cell_wells.spice (build/wells/loops, 5 min
each), gave the least phase margin 59.09 and 59.52 degrees (Wilson at the
fold) and the least gain margin 16.25 and 16.26 dB. The clamp phase margin
at the fold went from 82.67 to 81.49 degrees, and the Wilson step ringing
from 8.40 to 8.43 percent.

Not run: the ss and ff corners, the stand-in at the DC voltages, and either
bench on the first cut.

Pending row
-----------

The missing extraction of the wells is listed in signoff/pending as
chafold:wells, with a reason that starts with 'tool:'.
