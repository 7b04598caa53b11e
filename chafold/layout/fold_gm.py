"""The transconductor cell fold_gm, and the frame and matched groups that it shares with fold_ref."""

import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from chafold import stage
from chafold.layout.arrays import mirror_array
from chafold.layout.blocks import LayoutError, Unit, block_width, build_block
from chafold.layout.centroid import Device, mirror_centroid
from chafold.layout.channels import channel_height, draw_channel, draw_risers
from chafold.layout.devices import Terminal
from chafold.layout.fold_stage import BLOCK_GAP, BUS_PITCH, BUS_WIDTH, CHANNEL_START, COLUMN_GAP, COLUMN_LEFT, \
    LABEL_INSET, PAD_SIZE, PIN_LENGTH, RAIL_VIAS, RAIL_WIDTH, RING_CLEARANCE, RISER_PITCH, STAGE_RING, \
    STRAP_WIDTH, STUB_END, WIDTH_GRID, buses
from chafold.layout.pcells import PCells
from chafold.layout.resistors import Resistor, channel_tracks, resistor_array
from chafold.layout.rings import draw_ring
from chafold.layout.tech import get_tech
from chafold.layout.wells import drawn_wells
from chafold.layout.wires import Canvas

RAILS = ("VSS", "VDD")
ROW_LIMIT = 150.0

# The resistors of both cells share one plan: A is the R of fold_gm, B and C
# are the two units of R of fold_ref, each drawn as two units in series. Each
# cell draws the whole plan with the other cell's units as dummies on VSS,
# because each cell is checked alone against its own netlist and cannot hold
# a resistor of the other. The two arrays are alike unit for unit.
RESISTOR_ROWS = ("BAC", "CAB")
RESISTOR_PLAN = {"A": ("fold_gm", "RX"), "B": ("fold_ref", "RX1"), "C": ("fold_ref", "RX2")}

# matched pairs and loads alike in fold_gm and fold_ref, each letter one device
AMPLIFIER_ARRAYS = {
    "pair_n1": ({"A": "MNA1P", "B": "MNA1M"}, ("ABBA", "AB")),
    "load_n1": ({"A": "MNA1L", "B": "MNA1O", "C": "MNA1K", "D": "MNA1J"}, ("ABCD",)),
    "load_p1": ({"A": "MPA1L", "B": "MPA1O"}, ("ABBA", "AB")),
    "pair_p1": ({"A": "MPA1P", "B": "MPA1M"}, ("ABBA", "AB")),
    "pair_p2": ({"A": "MPA2P", "B": "MPA2M"}, ("ABBA", "AB")),
    "load_n2": ({"A": "MNA2L", "B": "MNA2O"}, ("ABBA", "AB")),
}

# matched groups of plain mirror arrays in fold_gm
GM_ARRAYS = {
    **AMPLIFIER_ARRAYS,
    "sources_p": ({"A": "MPA1T1", "B": "MPA1T2", "C": "MPA2T1", "D": "MPA2T2", "E": "MPY1", "F": "MPY2",
                   "G": "MPO1", "H": "MPO2"}, ("ACEGHFDB",)),
    "sinks_n": ({"A": "MNS1", "B": "MNO", "C": "MNS2"}, ("ABC",)),
}

# common-centroid mirror on GP: the reference first, then its copies
GM_CENTROID = ("MPP1", "MPP2", "MPK")


@dataclass
class Edges:
    """Where the ports leave the cell.

    through runs on Metal3 across the whole cell at the stage's bus heights,
    left and right end at their edge on Metal3, and top leaves upward on
    Metal4 in the order given.
    """

    through: tuple
    left: tuple
    right: tuple = ()
    top: tuple = ()


@dataclass
class Placed:
    block: object
    metal1: list
    metal2: list


def frame_height(designs):
    """fold_gm and fold_ref take their own height, so no frame is shared."""
    return None


def by_name(design):
    return {device.name: device for device in design["circuit"].DEVICES}


def _unit(device, size):
    return Unit(device.name, device.kind, size["w_um"], size["l_um"], size["ng"],
                (device.drain, device.gate, device.source))


def plain_rows(pcells, tech, name, devices, sizes, rail):
    """Ringed one-row blocks of devices in order, each no wider than ROW_LIMIT unless one device is."""
    rows = []
    for device in devices:
        unit = _unit(device, sizes[device.name])
        if rows and block_width(pcells, tech, [[*rows[-1], unit]]) <= ROW_LIMIT:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [build_block(pcells, tech, f"{name}_{index + 1}", [row], rail) for index, row in enumerate(rows)]


def matched_arrays(pcells, tech, design, table):
    """Blocks of every matched group of table, each in its own ring on the bulk of its devices."""
    devices, sizes = by_name(design), design["devices"]
    blocks = []
    for role, (letters, patterns) in table.items():
        group = [devices[name] for name in letters.values()]
        if len({(device.kind, device.bulk) for device in group}) != 1:
            raise LayoutError(f"{design['name']}: the {role} array mixes kinds or bulks")
        blocks += mirror_array(pcells, tech, f"{design['name']}_{role}", group, sizes, letters, patterns,
                               group[0].bulk, ROW_LIMIT)
    return blocks


def centroid_mirror(pcells, tech, design, role, names):
    """A one-row common-centroid mirror of names, the reference first, each device in two units.

    The row is a palindrome of units. Two rows of units with their dummy rows
    put the middle of a PMOS array more than 20 um from its ntap ring (LU.a)
    at the fold6 widths, so the array stays one row high.
    """
    devices, sizes = by_name(design), design["devices"]
    group = [devices[name] for name in names]
    first = group[0]
    if any((d.kind, d.gate, d.source, d.bulk) != (first.kind, first.gate, first.source, first.bulk) for d in group):
        raise LayoutError(f"{design['name']}: the {role} mirror needs one kind, gate, source and bulk")
    fingers = {sizes[d.name]["ng"] for d in group}
    lengths = {sizes[d.name]["l_um"] for d in group}
    if len(fingers) != 1 or len(lengths) != 1 or fingers.pop() % 2:
        raise LayoutError(f"{design['name']}: the {role} mirror needs one even finger count and one length")
    units = [Device(d.name, d.drain, 2, sizes[d.name]["w_um"] / sizes[d.name]["ng"]) for d in group]
    size = sizes[first.name]
    return mirror_centroid(pcells, tech, f"{design['name']}_{role}", first.kind, units[0].finger_width,
                           size["l_um"], size["ng"] // 2, units, first.gate, first.source, first.bulk, rows=1)


def resistors(pcells, tech, design):
    """The shared rppd plan with this cell's resistors wired and the other cell's units as dummies on VSS."""
    cell, sizes = design["cell"], design["devices"]
    devices = by_name(design)
    own = {letter: name for letter, (owner, name) in RESISTOR_PLAN.items() if owner == cell}
    if not own:
        raise LayoutError(f"the rppd plan holds no resistor of {cell}")
    counts = {letter: sum(row.count(letter) for row in RESISTOR_ROWS) for letter in own}
    shapes = {(sizes[name]["w_um"], sizes[name]["l_um"] / counts[letter]) for letter, name in own.items()}
    if len(shapes) != 1:
        raise LayoutError(f"{design['name']}: the units of {', '.join(own.values())} differ in size")
    width, length = shapes.pop()
    plan = {letter: None for letter in RESISTOR_PLAN}
    for letter, name in own.items():
        plan[letter] = Resistor(name, (devices[name].plus, devices[name].minus))

    # Each channel keeps as many tracks as the wiring of either cell needs, so
    # that both cells place their units alike. Units are rounded to 10 nm,
    # which keeps both heads of the PCell on the grid.
    return resistor_array(pcells, tech, f"{design['name']}_rppd", width, round(length, 2), list(RESISTOR_ROWS),
                          plan, RAILS[0], RAILS[0], shared_tracks())


def shared_tracks():
    """Track slots of each channel of the rppd plan, the greater need of the two cells' wirings.

    Every resistor takes ends of its own here, which can only add tracks.
    """
    needs = []
    for cell in {owner for owner, _ in RESISTOR_PLAN.values()}:
        plan = {letter: Resistor(name, (f"{name}_A", f"{name}_B")) if owner == cell else None
                for letter, (owner, name) in RESISTOR_PLAN.items()}
        needs.append(channel_tracks(list(RESISTOR_ROWS), plan, RAILS[0]))
    return [max(counts) for counts in zip(*needs)]


def terminal_nets(device):
    if device.kind == "rppd":
        return device.plus, device.minus
    return device.drain, device.gate, device.source


def plain_devices(design, placed):
    """The NMOS, then the PMOS devices on VDD, that no array places, without the netlist's dummies."""
    rest = [d for d in design["circuit"].DEVICES
            if d.kind in ("nmos", "pmos") and d.name not in placed and d.role != "dummy"]
    for device in rest:
        if device.kind == "nmos" and device.bulk != RAILS[0]:
            raise LayoutError(f"{device.name}: an NMOS bulk must be {RAILS[0]}, the substrate")
        if device.kind == "pmos" and device.bulk != RAILS[1]:
            raise LayoutError(f"{device.name}: a PMOS outside an array must sit on {RAILS[1]}")
    return [d for d in rest if d.kind == "nmos"], [d for d in rest if d.kind == "pmos"]


def cell_blocks(pcells, tech, design, arrays, centroid):
    """The NMOS blocks, then the resistor array, then the PMOS blocks."""
    name, sizes = design["name"], design["devices"]
    devices = by_name(design)
    matched = matched_arrays(pcells, tech, design, arrays)
    mirror = centroid_mirror(pcells, tech, design, "centroid", centroid)
    placed = {n for letters, _ in arrays.values() for n in letters.values()} | set(centroid)
    nmos, pmos = plain_devices(design, placed)
    nmos_arrays = [b for b in matched if b.well is None]
    pmos_arrays = [b for b in matched if b.well is not None]
    real = {net for device in devices.values() for net in terminal_nets(device)} | set(RAILS)
    rppd = resistors(pcells, tech, design)
    return [
        *(Placed(b, b.terminals, []) for b in nmos_arrays),
        *(Placed(b, b.terminals, []) for b in plain_rows(pcells, tech, f"{name}_nmos", nmos, sizes, RAILS[0])),
        Placed(rppd, [rppd.tie], [t for t in rppd.terminals if t.net in real]),
        *(Placed(b, b.terminals, []) for b in plain_rows(pcells, tech, f"{name}_pmos", pmos, sizes, RAILS[1])),
        *(Placed(b, b.terminals, []) for b in pmos_arrays),
        Placed(mirror, [mirror.tie], mirror.terminals),
    ]


def _shelves(items):
    """Blocks in order, left to right in bands no wider than ROW_LIMIT or the widest block."""
    limit = max(ROW_LIMIT, *(item.block.outer.width() for item in items))
    bands, width = [], 0.0
    for item in items:
        size = item.block.outer.width()
        if bands and width + BLOCK_GAP + size <= limit:
            bands[-1].append(item)
            width += BLOCK_GAP + size
        else:
            bands.append([item])
            width = size
    return bands


def _moved(terminals, dx, dy):
    return [Terminal(t.net, t.x + dx, t.y + dy) for t in terminals]


def bus_heights(edges):
    """{net: y} of the Metal3 buses: the stage's own heights for its buses and its residue, then the rest."""
    stage_buses, residue = buses(stage.PORTS)
    heights = {net: stage_buses[net] for net in edges.through if net in stage_buses}
    if edges.right:
        heights[edges.right[0]] = residue
    if len(edges.right) > 1:
        raise LayoutError("one port at most leaves on the right edge, where the stage's residue input lies")
    y = residue
    for net in [*(n for n in edges.through if n not in heights), *edges.left]:
        y += BUS_PITCH
        heights[net] = y
    return heights


def riser_columns(nets, edges):
    """{net: x} of the riser column; a top port takes two pitches so that the Metal4 straps keep their space."""
    risers, x = {}, COLUMN_LEFT
    for net in nets:
        if net in edges.top and risers:
            x += RISER_PITCH
        risers[net] = x
        x += RISER_PITCH
    return risers


def draw_cell(design, items, edges, heights=None):
    """Bands of the placed blocks over the bus rows, a riser column, rails, a ptap ring and the pins.

    heights are the {net: y} of the Metal3 buses, by default those of
    bus_heights. Returns the layout and its n-wells.
    """
    tech = get_tech(design["kit"])
    layout = items[0].block.cell.layout()
    top = Canvas(layout, layout.create_cell(design["name"]), tech)
    bands = _shelves(items)
    if heights is None:
        heights = bus_heights(edges)

    seen = defaultdict(int)
    for band in bands:
        for net in {t.net for item in band for t in (*item.metal1, *item.metal2)}:
            seen[net] += 1
    ports = [*edges.right, *RAILS, *edges.left, *edges.through, *edges.top]
    nets = list(dict.fromkeys([*ports, *sorted(net for net, count in seen.items() if count > 1)]))
    risers = riser_columns(nets, edges)
    left = top.snap(max(risers.values()) + COLUMN_GAP)

    # bands and their channels, bottom up
    points, placed = defaultdict(list), []
    y, right = max(heights.values()) + CHANNEL_START, left
    for band in bands:
        base = top.snap(y + channel_height([t for item in band for t in (*item.metal1, *item.metal2)]))
        x, metal1, metal2 = left, [], []
        for item in band:
            outer = item.block.outer
            dx, dy = top.snap(x - outer.left), top.snap(base - outer.bottom)
            top.place(item.block.cell, dx, dy)
            metal1 += _moved(item.metal1, dx, dy)
            metal2 += _moved(item.metal2, dx, dy)
            placed.append((item.block, dx, dy))
            x = top.snap(x + outer.width() + BLOCK_GAP)
        right = max(right, x - BLOCK_GAP)
        for net, track in draw_channel(top, metal1, base, risers, metal2).items():
            points[net].append(track)
        y = base + max(item.block.outer.height() for item in band)

    margin = RING_CLEARANCE + tech.tap_width + STAGE_RING
    width = math.ceil((right + margin) / WIDTH_GRID) * WIDTH_GRID
    height = math.ceil((y + margin) / WIDTH_GRID) * WIDTH_GRID

    # cell ring on VSS, tied where the VSS riser crosses it
    inset = STAGE_RING + tech.tap_width
    ring = draw_ring(top, db.DBox(inset, inset, width - inset, height - inset), "ptap", RAILS[0])
    top.via1(risers[RAILS[0]], ring.tie.y)
    points[RAILS[0]].append(ring.tie.y)

    _draw_edges(top, edges, heights, width, height, risers, points)
    draw_risers(top, risers, points)
    top.box("thickox", 0, 0, width, height)

    # PCell variants that were measured and never placed are dropped
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    return layout, drawn_wells(layout, top.cell, placed, top.index("nwell"))


def _draw_edges(top, edges, heights, width, height, risers, points):
    for net, y in zip(RAILS, (RAIL_WIDTH / 2, height - RAIL_WIDTH / 2)):
        top.hbar("metal3", 0, width, y, RAIL_WIDTH)
        for offset in RAIL_VIAS:
            top.via2(risers[net], y + offset)
            points[net].append(y + offset)
        pin(top, "metal3", net, 0, y, RAIL_WIDTH, "left")

    for net, y in heights.items():
        if net in edges.through:
            top.hbar("metal3", 0, width, y, BUS_WIDTH)
        elif net in edges.left:
            top.hbar("metal3", 0, risers[net] + STUB_END, y, BUS_WIDTH)
        else:
            top.hbar("metal3", risers[net] - STUB_END, width, y, BUS_WIDTH)
        top.via2(risers[net], y)
        points[net].append(y)
        if net in edges.right:
            pin(top, "metal3", net, width, y, BUS_WIDTH, "right")
        else:
            pin(top, "metal3", net, 0, y, BUS_WIDTH, "left")

    # top ports up on Metal4 from the highest point of their riser
    for net in edges.top:
        x, y = risers[net], max(points[net])
        top.via2(x, y)
        top.square("metal3", x, y, PAD_SIZE)
        top.via3(x, y)
        top.vbar("metal4", x, y - PAD_SIZE / 2, height, STRAP_WIDTH)
        pin(top, "metal4", net, x, height, STRAP_WIDTH, "top")


def pin(top, metal, net, x, y, width, side):
    """A pin shape over the wire's last stretch and the port's label just inside the edge."""
    inward = {"left": (1, 0), "right": (-1, 0), "top": (0, -1)}[side]
    ends = (x, x + inward[0] * PIN_LENGTH) if inward[0] else (x - width / 2, x + width / 2)
    spans = (y, y + inward[1] * PIN_LENGTH) if inward[1] else (y - width / 2, y + width / 2)
    top.box(f"{metal}.pin", min(ends), min(spans), max(ends), max(spans))
    top.label(f"{metal}.label", net, x + inward[0] * LABEL_INSET, y + inward[1] * LABEL_INSET)


def draw_gm(design, height=None):
    """fold_gm at its own height, with IOUT on the right edge at the height of the stage's residue input."""
    if height is not None:
        raise LayoutError("fold_gm takes its own height and shares no frame")
    pcells = PCells(design["kit"], design["name"])
    tech = get_tech(design["kit"])
    items = cell_blocks(pcells, tech, design, GM_ARRAYS, GM_CENTROID)
    return draw_cell(design, items, Edges(through=("VBN", "VBP", "VCN", "VCP"), left=("VIN", "VREFN"),
                                          right=("IOUT",)))
