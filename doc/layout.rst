Layout of the folder stage
==========================

The folder stage cell fold_stage is drawn by ``chafold.layout.build_layout``
from the design file and the stage topology in ``chafold/stage.py``. Every
transistor is an nmosHV or pmosHV PCell of the kit library SG13_dev, loaded
into a standalone ``klayout.db`` layout. The generator reads W, L and the
finger count of each device from the design file, so the same code draws
every stage of a chain whatever the sizer chooses. ``make`` writes the result
to build/gds/fold_stage.gds.

Stage frame
-----------

The frame has a fixed height of 160 um so that stages abut left to right in
one row. The width follows the device sizes. For designs/fold_stage.json it
is 144.3 um, which gives 23088 um2. The generator stops with an error naming
the height it needs when the devices of a design do not fit the frame.

A ptap ring on VSS runs 0.75 um inside the frame edge and encloses the whole
stage. ThickGateOx covers the frame from edge to edge, so that it merges with
the next stage without a gap.

Pins
----

Every port is labelled once in the top cell, on the label purpose (25) of
its metal, where its wire meets the cell edge. A pin shape on the pin purpose
(2) covers the last 0.5 um of the wire. Positions are in um from the lower
left corner.

======  =========  ======  ===============  ===========================
Port    Metal      Edge    Position         Wire
======  =========  ======  ===============  ===========================
IIN     Metal3     left    y = 5.0          0.3 um stub to its riser
IOUT    Metal3     right   y = 5.0          0.3 um track from its riser
BIT     Metal4     top     x = 4.1          0.3 um strap
IREF    Metal4     bottom  x = 4.55         0.3 um strap
VSS     Metal3     left    y = 0 to 2       rail across the width
VDD     Metal3     left    y = 158 to 160   rail across the width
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
covers the block, tied to the block's bulk net. Blocks form six bands, and
each band has its routing channel below it.

====  ==============================================  ===========================
Band  Blocks                                          Ring
====  ==============================================  ===========================
1     input_mirror array (MN2, MN12A, MN12B)          ptap, VSS
2     sink_mirror array (MNR, MN4, MNP1, MNP2)        ptap, VSS
3     excess_mirror array (MN6, MN7, MN8)             ptap, VSS
4     every other NMOS in one row                     ptap, VSS
5     MP1, MP3, MP5 and MP5R in wells of their own,   ntap, on each device's bulk,
      then every other PMOS on VDD in one row         ntap, VDD
6     wilson_bottom array (MP2, MP4, MP6)             ntap, VDD
====  ==============================================  ===========================

MP1, MP3, MP5 and MP5R each sit in an n-well tied to their own source (S1,
VGP, S5 and R). The ntap ring of such a well reaches the source track through
its own stub, so the source and the well are joined by metal. All other PMOS
share n-wells on VDD. NMOS bulks are the substrate, which the rings tie to
VSS. Wells of different nets are at least 1.96 um apart, across a block gap of
3.2 um or a channel of at least 3.2 um.

Mirror arrays
-------------

Each mirror group is one row of units in a common-centroid order, with a
dummy device at each end and a dummy row above and below. A letter of the
pattern stands for one device, and a device whose letter appears twice is
split into two halves in parallel. The first pattern that splits every device
of the group into whole fingers is used.

==============  ======================================  ========  ========
Group           Letters                                 Pattern   Fallback
==============  ======================================  ========  ========
input_mirror    A MN2, B MN12A, C MN12B                 BAC
sink_mirror     A MNR, B MN4, C MNP1, D MNP2            CABDDBAC  CABD
excess_mirror   A MN6, B MN7, C MN8                     BAC
wilson_bottom   A MP2, B MP4, C MP6                     ABCCBA    BAC
==============  ======================================  ========  ========

An end dummy has one finger with the width and length of a finger of its
neighbour. A dummy row has the length and finger pitch of the row's first
unit and spans the row. Its fingers are at most 2 um wide, because the dummy
rows add to the stage height twice for every array. The source, drain and
gate of every dummy are joined on Metal1 and strapped to the ring, so each
dummy has all its terminals on the rail and is dropped by the LVS match.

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

The figures below come from ``signoff run signoff/stage.toml --only
drc,lvs,pex -v`` on the layout of designs/fold_stage.json.

=====  ===================================================  ======
Check  Result                                               Time
=====  ===================================================  ======
drc    no violation                                         6 s
lvs    41 devices and 10 ports match                        1 s
pex    1506 fF of wiring capacitance                        1 s
=====  ===================================================  ======

Two stages abutted left to right also pass the kit's DRC deck (run_drc.py,
main and maximal rules). ``tests/test_layout.py`` checks the top cell name,
one label on metal for each port, the edge of each edge pin and the full
width of the rails and buses.
