Layout of the folder stage
==========================

The folder stage is drawn by ``chafold.layout.build_layout`` from the design
file and the stage topology in ``chafold/stage.py``. The design file's
structure key chooses the circuit (plain for the first cut, tracking for the
second), and every device of that circuit is placed. Every transistor is an
nmosHV or pmosHV PCell of the kit library SG13_dev, loaded into a standalone
``klayout.db`` layout. The generator reads W, L and the finger count of each
device from the design file, so the same code draws every stage of a chain
whatever the sizer chooses. ``make`` writes the first cut to
build/gds/fold_stage.gds.

Stage frame
-----------

The stages of a chain abut left to right in one row, so every class of a
chain is drawn at one frame height. Each design is drawn with 16 row-width
limits, from 40 um up by a factor of 1.25 to 1137 um. A limit bounds the
width of every block row and every band (see Placement), so a lower limit
gives a narrower and taller stage. The height that a design needs is that of
its drawing of least area among those no more than twice as wide as high. The
frame height of a chain is the greatest need of its classes, rounded up to
1 um, and each class is then drawn as narrow as that height allows. The width
follows the device sizes and is rounded up to 0.05 um.

A design drawn alone takes its own rounded need. The other classes of its
chain are given with ``--frame``::

    python -m chafold layout designs/sized/fold6_stage_a.json -o build/gds/fold6_stage_a.gds \
        --frame designs/sized/fold6_stage_b.json designs/sized/fold6_stage_c.json

The Makefile rule of build/gds/foldN_stage_X.gds passes the other classes of
designs/sized/foldN_stage_*.json in this way. The generator stops with an
error naming the least height it needs when no drawing of a design fits the
given height.

A ptap ring on VSS runs 0.75 um inside the frame edge and encloses the whole
stage. ThickGateOx covers the frame from edge to edge, so that it merges with
the next stage without a gap.

Cell names
----------

The top cell takes the design's name (fold_stage by default, fold6_stage_a for
class a of the 6-bit chain). Every other cell name starts with the top cell's
name and an underscore, so the cells of several classes can be read into one
GDS file without a clash. The PCell variants are copied into static cells and
named after their parameters (for example fold6_stage_a_nmos_w77p574_l8p033_ng8
for W = 77.574 um, L = 8.033 um and eight fingers). A block cell is named
after its group and its place in the group (fold6_stage_a_wilson_bottom_2,
fold6_stage_a_nmos_1, fold6_stage_a_s1_well_1).

Pins
----

Every port is labelled once in the top cell, on the label purpose (25) of
its metal, where its wire meets the cell edge. A pin shape on the pin purpose
(2) covers the last 0.5 um of the wire. Positions are in um from the lower
left corner, and H is the frame height.

======  =========  ======  ===============  ===========================
Port    Metal      Edge    Position         Wire
======  =========  ======  ===============  ===========================
IIN     Metal3     left    y = 5.0          0.3 um stub to its riser
IOUT    Metal3     right   y = 5.0          0.3 um track from its riser
BIT     Metal4     top     x = 4.1          0.3 um strap
IREF    Metal4     bottom  x = 4.55         0.3 um strap
VSS     Metal3     left    y = 0 to 2       rail across the width
VDD     Metal3     left    y = H - 2 to H   rail across the width
VCN     Metal3     left    y = 2.6          0.3 um bus across the width
VCP     Metal3     left    y = 3.2          0.3 um bus across the width
VBN     Metal3     left    y = 3.8          0.3 um bus across the width
VBP     Metal3     left    y = 4.4          0.3 um bus across the width
======  =========  ======  ===============  ===========================

IIN and IOUT share one Metal3 track, so the residue output of one stage meets
the input of the next when the cells abut. Every port of ``stage.PORTS`` that
is neither an edge pin nor a rail becomes a bus, 0.6 um above the previous
one, and the residue track follows the last bus. A new bias port therefore
moves the residue track up by 0.6 um. The x positions of BIT and IREF come
from fixed riser slots and do not change with the device sizes.

Metals
------

Metal1 carries the device strips, the gate bars, the ring straps and the
horizontal routing tracks. Metal2 carries the vertical stubs from each
terminal to its track and the risers that join tracks of different
channels. Metal3 holds the rails, the bias buses and the residue track.
Metal4 is used only for the BIT and IREF straps, which cross the Metal3
buses. Metal5 and the top metals are left free.

Placement
---------

Devices are grouped into blocks, and every block sits inside its own closed
guard ring of tap diffusion with contacts and a Metal1 strap. An NMOS block
has a ptap ring on VSS. A PMOS block has an ntap ring in an n-well that
covers the block, tied to the block's bulk net. Devices are chosen for their
blocks by kind and bulk alone, in the order of the circuit, so a new role
needs no change to the generator.

=====  ==============================================  ===========================
Order  Blocks                                          Ring
=====  ==============================================  ===========================
1      input_mirror, sink_mirror and excess_mirror,    ptap, VSS
       one block for each array row
2      every other NMOS, in one-row blocks             ptap, VSS
3      PMOS whose bulk is not VDD, in one-row blocks   ntap, on the bulk net
       for each bulk net (S1, VGP, S5, R and GN in
       the tracking structure)
4      every other PMOS, in one-row blocks             ntap, VDD
5      wilson_bottom, one block for each array row     ntap, VDD
=====  ==============================================  ===========================

A one-row block takes devices in order until the next one would make it wider
than the row-width limit. A device that is wider on its own gets a block of
its own. The blocks are then set left to right into bands no wider than the
limit, and each band has its routing channel below it. NMOS blocks fill the
lower bands and PMOS blocks the upper ones, and no band holds both.

The ntap ring of a well on a bulk other than VDD reaches the track of that net
through its own stub, so the source and the well of MP1, MP3, MP5, MP5R and
MPFN are joined by metal. NMOS bulks are the substrate, which the rings tie to
VSS. Wells of different nets are at least 1.96 um apart, across a block gap of
3.2 um or a channel of at least 3.2 um.

Mirror arrays
-------------

Each mirror group is one or more rows of units in a common-centroid order. A
letter of the pattern stands for one device, and a device whose letter appears
twice is split into two halves in parallel. The first pattern that splits
every device of the group into whole fingers is used.

==============  ======================================  ========  ========
Group           Letters                                 Pattern   Fallback
==============  ======================================  ========  ========
input_mirror    A MN2, B MN12A, C MN12B                 BAC
sink_mirror     A MNR, B MN4, C MNP1, D MNP2            CABDDBAC  CABD
excess_mirror   A MN6, B MN7, C MN8                     BAC
wilson_bottom   A MP2, B MP4, C MP6                     ABCCBA    BAC
==============  ======================================  ========  ========

A group whose row would be wider than the row-width limit is folded into the
fewest rows that keep every row within it, and into no more rows than the
unit with the fewest fingers has fingers. Every row repeats the pattern, and
each unit spreads its fingers over the rows. When the fingers of a unit do not
divide by the row count, the first rows take one finger more. Every row is a
block of its own with its own channel, because the stubs of a row cannot
cross the devices of another.

Every row has a dummy device at each end and a dummy row above and below. An
end dummy has one finger with the width and length of a finger of its
neighbour. A dummy row repeats the array row unit by unit, end dummies
included, so that every unit has dummies of its own finger width and length
above and below it. The source, drain and gate of every dummy are joined on
Metal1 and strapped to the ring, so each dummy has all its terminals on the
rail and is dropped by the LVS match.

Routing
-------

Every source and drain strip has a Via1 pad at its foot, and every device has
a poly bar below its fingers with contacts and a Metal1 bar. Each of these
terminals drops on a Metal2 stub, across the guard ring, to the Metal1 track
of its net in the channel below the band. A channel has one track for each
net of its band at a pitch of 0.44 um. Nets that appear in more than one
channel, and every port, have a Metal2 riser in a column between the left
edge and the blocks. A track reaches its riser through a Via1, and a riser
reaches its rail or bus through a Via2.

Verification
------------

The figures below come from ``signoff run build/layout/layout_check.toml
--only drc,lvs,pex -v -j 2``. That configuration is signoff/stage.toml without
its benches and specs, with four cells whose layouts and schematics were
written by ``python -m chafold layout`` and ``python -m chafold netlist`` into
build/layout/. The first cut is drawn from designs/fold_stage.json alone. The
three classes come from the provisional designs build/lead/fold6_stage_a.json,
fold6_stage_b.json and fold6_stage_c.json of the tracking structure, each
drawn with the other two given to ``--frame``.

=============  ================  =========  ============  ===================  =========
Cell           Frame (um)        Area um2   drc           lvs                  pex (fF)
=============  ================  =========  ============  ===================  =========
fold_stage     144.30 x 213      30736      no violation  41 devices match     1630
fold6_stage_a  255.80 x 522      133528     no violation  50 devices match     6392
fold6_stage_b  207.95 x 522      108550     no violation  50 devices match     4326
fold6_stage_c  97.75 x 522       51026      no violation  50 devices match     2487
=============  ================  =========  ============  ===================  =========

All ten ports of every cell match. The checks took 26 s (drc), 28 s (lvs)
and 28 s (pex) for the four cells. Class a sets the chain height, with its
mirror arrays folded into two or three rows. Drawn alone, class b would be
356.50 um by 213 um and class c 173.55 um by 227 um. The first cut grew from
23088 um2 to 30736 um2 because its dummy rows now have the full finger width
of the units they flank.

The same run on the working-tree files designs/sized/fold6_stage_a.json,
fold6_stage_b.json and fold6_stage_c.json gave a chain height of 278 um, with
widths of 376.05 um, 257.25 um and 110.50 um. All three were clean in drc, lvs
and pex.

The kit's DRC deck (run_drc.py, main and maximal rules, density rules off)
found no violation on two first-cut stages abutted left to right, nor on the
provisional chain row a, a, b, c (817.3 um by 522 um). Density and antenna
rules were not run, and neither were the benches of signoff/stage.toml on the
new layouts.

``tests/test_layout.py`` checks the top cell name, one label on metal for each
port, the edge of each edge pin and the full width of the rails and buses. It
also reads two classes into one layout without a name clash, checks that the
blocks reach every net of the design's circuit, that the chain height is the
greatest need rounded up, that a design stops when the frame is lower than it
needs, and that dummies and folded rows keep the finger width, length and
finger count of their devices.
