"""MOS wrappers around the kit PCells: gate bar, strip pads and terminals."""

from dataclasses import dataclass, field

import klayout.db as db

from chafold.layout.tech import get_tech

# gate bar below the active area, relative to its bottom edge
POLY_BOTTOM = -0.50
POLY_TOP = -0.18
BAR_Y = -0.34
BAR_WIDTH = 0.21
BAR_END = 0.15
BAR_MIN_LENGTH = 0.45

# Via1 pad at the foot of every source and drain strip, tall enough to
# meet the Metal1 minimum area on a finger of the minimum width
PAD_HEIGHT = 0.43
PAD_WIDTH = 0.21
VIA_Y = 0.145
STRIP_WIDTH = 0.16


@dataclass(frozen=True)
class Terminal:
    net: str
    x: float
    y: float


@dataclass(frozen=True)
class Footprint:
    cell: object
    width: float
    height: float
    top: float
    strips: tuple
    gates: tuple


@dataclass
class Placed:
    name: str
    box: db.DBox
    bar: tuple
    terminals: list = field(default_factory=list)


def footprint(pcells, kind, width, length, fingers):
    """The PCell variant with its active size, strip centres and gate spans."""
    key = (kind, round(width, 3), round(length, 3), fingers)
    if key not in pcells.footprints:
        pcells.footprints[key] = _measure(pcells, kind, width, length, fingers)
    return pcells.footprints[key]


def _measure(pcells, kind, width, length, fingers):
    cell = pcells.mos(kind, width, length, fingers)
    layout, layers = pcells.layout, get_tech(pcells.kit).layers
    activ = cell.dbbox_per_layer(layout.layer(*layers["activ"]))
    metal = [shape.dbox for shape in cell.each_shape(layout.layer(*layers["metal1"])) if shape.is_box()]
    gates = [shape.dbox for shape in cell.each_shape(layout.layer(*layers["gatpoly"])) if shape.is_box()]
    if len(metal) != fingers + 1 or len(gates) != fingers:
        raise ValueError(f"{kind} PCell with ng={fingers} gave {len(metal)} strips and {len(gates)} gates")
    strips = tuple(sorted(box.center().x for box in metal))
    spans = tuple(sorted((box.left, box.right) for box in gates))
    return Footprint(cell, activ.width(), activ.height(), max(box.top for box in gates), strips, spans)


def draw_mos(canvas, pcells, name, kind, width, length, fingers, x, y, nets=None):
    """Place one device with its active area's lower left corner at (x, y).

    nets is (drain, gate, source). A device without nets is a dummy: its
    strips are joined to the gate bar on Metal1, and the caller joins the bar
    to the rail.
    """
    shape = footprint(pcells, kind, width, length, fingers)
    canvas.place(shape.cell, x, y)

    # gate bar
    canvas.box("gatpoly", x + shape.gates[0][0], y + POLY_BOTTOM, x + shape.gates[-1][1], y + POLY_TOP)
    centres = [canvas.snap(x + (left + right) / 2) for left, right in shape.gates]
    for centre in centres:
        canvas.contact(centre, y + BAR_Y)
    if nets is None:
        half = STRIP_WIDTH / 2
        left, right = x + shape.strips[0] - half, x + shape.strips[-1] + half
        for strip in shape.strips:
            canvas.box("metal1", x + strip - half, y + BAR_Y, x + strip + half, y + half)
    else:
        left, right = centres[0] - BAR_END, centres[-1] + BAR_END
        if right - left < BAR_MIN_LENGTH:
            middle = (left + right) / 2
            left, right = middle - BAR_MIN_LENGTH / 2, middle + BAR_MIN_LENGTH / 2
    canvas.hbar("metal1", left, right, y + BAR_Y, BAR_WIDTH)

    placed = Placed(name, db.DBox(x, y + POLY_BOTTOM, x + shape.width, y + shape.top), (left, right, y + BAR_Y))
    if nets is None:
        return placed

    # strip pads
    drain, gate, source = nets
    for index, strip in enumerate(shape.strips):
        centre = canvas.snap(x + strip)
        canvas.box("metal1", centre - PAD_WIDTH / 2, y, centre + PAD_WIDTH / 2, y + PAD_HEIGHT)
        placed.terminals.append(Terminal(source if index % 2 == 0 else drain, centre, y + VIA_Y))
    placed.terminals.append(Terminal(gate, centres[0], y + BAR_Y))
    return placed
