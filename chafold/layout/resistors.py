"""Arrays of rppd units in rows, joined by a wiring plan, inside a ptap ring."""

from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from chafold.layout.blocks import RING_MARGIN, LayoutError
from chafold.layout.centroid import Array, PlacedUnit, draw_risers, draw_tracks, riser_columns
from chafold.layout.channels import TRACK_PITCH, TRACK_WIDTH
from chafold.layout.devices import Terminal
from chafold.layout.rings import draw_ring
from chafold.layout.tech import get_tech
from chafold.layout.wires import Canvas

# salicide block to salicide block of neighbouring units
UNIT_GAP = 0.6

# Metal1 head of a unit to the nearest channel track
HEAD_CLEARANCE = 0.4


@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple


@dataclass(frozen=True)
class Shape:
    cell: object
    outline: db.DBox
    bottom: float
    top: float
    foot: float
    head: float
    x: float


def unit_shape(pcells, width, length):
    """The rppd variant with its outline, the centre x of its heads and the y of their Metal1 edges and centres."""
    cell = pcells.rppd(width, length)
    layers = get_tech(pcells.kit).layers
    heads = sorted((shape.dbox for shape in cell.each_shape(pcells.layout.layer(*layers["metal1"])) if shape.is_box()),
                   key=lambda box: box.bottom)
    if len(heads) != 2:
        raise LayoutError(f"the rppd PCell of w={width:g} l={length:g} gave {len(heads)} Metal1 heads, not 2")
    low, high = heads
    return Shape(cell, cell.dbbox(), low.bottom, high.top, low.center().y, high.center().y, low.center().x)


def unit_nets(rows, resistors, dummy_net=None):
    """(bottom net, top net) of every unit, row by row, as the wiring plan joins them.

    The units of one resistor follow each other in row order, left to right,
    joined in series through the nets NAME_1, NAME_2 and so on. Each unit
    turns so that it starts where the one before it ended when both share a
    channel, which keeps most joins inside one channel. A letter that the plan
    maps to None is a dummy unit with both heads on dummy_net.
    """
    counts = Counter("".join(rows))
    unknown = sorted(set(counts) - set(resistors))
    if unknown:
        raise LayoutError(f"the rows use {', '.join(unknown)}, which the wiring plan does not name")
    unused = sorted(set(resistors) - set(counts))
    if unused:
        raise LayoutError(f"the wiring plan names {', '.join(unused)}, which no row uses")

    seen, last, nets = Counter(), {}, []
    for row_index, row in enumerate(rows):
        row_nets = []
        for letter in row:
            resistor, count = resistors[letter], counts[letter]
            if resistor is None:
                if dummy_net is None:
                    raise LayoutError(f"{letter} is a dummy unit, and the plan names no dummy net")
                row_nets.append((dummy_net, dummy_net))
                continue
            seen[letter] += 1
            step = seen[letter]
            start = resistor.ends[0] if step == 1 else f"{resistor.name}_{step - 1}"
            end = resistor.ends[1] if step == count else f"{resistor.name}_{step}"
            if last.get(letter) == row_index + 1:
                row_nets.append((end, start))
                last[letter] = row_index
            else:
                row_nets.append((start, end))
                last[letter] = row_index + 1
        nets.append(row_nets)
    return nets


def channel_tracks(rows, resistors, dummy_net):
    """The number of tracks that each channel of the rows needs, bottom channel first."""
    ends = [[(dummy_net, dummy_net), *row, (dummy_net, dummy_net)] for row in unit_nets(rows, resistors, dummy_net)]
    counts = []
    for index in range(len(rows) + 1):
        below = {top for _, top in ends[index - 1]} if index else set()
        above = {bottom for bottom, _ in ends[index]} if index < len(rows) else set()
        counts.append(len(below) + len(above))
    return counts


def resistor_array(pcells, tech, name, width, length, rows, resistors, dummy_net, rail, least_tracks=None):
    """Rows of rppd units of one width and length with a dummy at each end, channels between them, in a ptap ring.

    rows are strings of letters, bottom row first, and resistors maps each
    letter to a Resistor whose units join in series between its two ends, or
    to None for a dummy unit inside the rows. A letter used once is a single
    two-terminal unit. Every net has a Metal2 riser left of the units, and the
    riser's upper end is the net's terminal. The dummies' net reaches the ring
    on Metal1 when it is the ring's rail. least_tracks, one count a channel
    from the bottom, reserves track slots so that arrays of different wiring
    place their units alike.
    """
    if not rows or len({len(row) for row in rows}) != 1:
        raise LayoutError(f"{name}: the rows must be of one length, not {', '.join(rows) or 'none'}")
    nets = unit_nets(rows, resistors, dummy_net)
    shape = unit_shape(pcells, width, length)
    layout = pcells.layout
    canvas = Canvas(layout, layout.create_cell(name), tech)
    pitch = canvas.snap(shape.outline.width() + UNIT_GAP)
    columns = len(rows[0]) + 2

    # heads of each row, dummies at both ends
    ends = [[(dummy_net, dummy_net), *row, (dummy_net, dummy_net)] for row in nets]

    # Units of neighbouring rows share their columns, so each channel keeps the
    # tracks of the row below under those of the row above to avoid crossing stubs.
    channels = []
    for index in range(len(rows) + 1):
        below = list(dict.fromkeys(top for _, top in ends[index - 1])) if index else []
        above = list(dict.fromkeys(bottom for bottom, _ in ends[index])) if index < len(rows) else []
        channels.append((below, above))

    order = list(dict.fromkeys(net for row in ends for pair in row for net in pair))
    risers = riser_columns(order, 0.0)

    y, origins, tracks, placed = 0.0, [], [], []
    for index, (below, above) in enumerate(channels):
        count = max(len(below) + len(above), least_tracks[index] if least_tracks else 0)
        start = y + HEAD_CLEARANCE + TRACK_WIDTH / 2
        heights = [canvas.snap(start + TRACK_PITCH * slot) for slot in range(count)]
        lower, upper = dict(zip(below, heights)), dict(zip(above, heights[count - len(above):]))
        tracks.append((lower, upper))
        y = canvas.snap(start + TRACK_PITCH * (count - 1) + TRACK_WIDTH / 2 + HEAD_CLEARANCE)
        if index < len(rows):
            origin = canvas.snap(y - shape.bottom)
            origins.append(origin)
            y = canvas.snap(origin + shape.top)

    # units, with their heads as terminals of the channel below and above
    heads = [([], []) for _ in channels]
    for row_index, (row, origin) in enumerate(zip(ends, origins)):
        for column, (bottom, top) in enumerate(row):
            x = canvas.snap(column * pitch - shape.outline.left + UNIT_GAP / 2)
            canvas.place(shape.cell, x, origin)
            centre = canvas.snap(x + shape.x)
            heads[row_index][1].append(Terminal(bottom, centre, canvas.snap(origin + shape.foot)))
            heads[row_index + 1][0].append(Terminal(top, centre, canvas.snap(origin + shape.head)))
            resistor = None if column in (0, columns - 1) else resistors[rows[row_index][column - 1]]
            group = None if resistor is None else resistor.name
            placed.append(PlacedUnit(f"{name}_{row_index + 1}_{column}", group, row_index,
                                     shape.outline.moved(db.DVector(x, origin))))

    for (lower, upper), (tops, bottoms) in zip(tracks, heads):
        draw_tracks(canvas, tops, lower, risers)
        draw_tracks(canvas, bottoms, upper, risers)
    all_tracks = [pair for lower, upper in tracks for pair in (*lower.items(), *upper.items())]
    terminals = draw_risers(canvas, risers, all_tracks)

    content = canvas.cell.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    inner = db.DBox(*(canvas.snap(v) for v in (content.left, content.bottom, content.right, content.top)))
    ring = draw_ring(canvas, inner, "ptap", rail)

    # dummy tracks onto the ring's left side
    if dummy_net == rail:
        strap = inner.left - tech.tap_width / 2
        for net, y in all_tracks:
            if net == rail:
                canvas.hbar("metal1", strap, risers[net], y, TRACK_WIDTH)

    return Array(name, canvas.cell, ring.outer, terminals, ring.tie, placed)
