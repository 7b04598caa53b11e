"""The folder stage cell fold_stage."""

import math
from collections import defaultdict

import klayout.db as db

from chafold import stage
from chafold.layout.arrays import mirror_array
from chafold.layout.blocks import LayoutError, Unit, build_block
from chafold.layout.channels import channel_height, draw_channel, draw_risers
from chafold.layout.pcells import PCells
from chafold.layout.rings import draw_ring
from chafold.layout.tech import get_tech
from chafold.layout.wires import Canvas


# frame
HEIGHT = 160.0
WIDTH_GRID = 0.05
COLUMN_LEFT = 2.3
RISER_PITCH = 0.45
COLUMN_GAP = 2.0
BLOCK_GAP = 3.2
CHANNEL_START = 0.6

# ptap ring just inside the frame edge; blocks keep their wells clear of it
STAGE_RING = 0.75
RING_CLEARANCE = 2.0

# ports at the cell edges; every other port but the rails is a bias bus
LEFT, RIGHT, TOP, BOTTOM = "IIN", "IOUT", "BIT", "IREF"
RAILS = ("VSS", "VDD")

# Metal3 rails at both edges, bias buses and the residue track above VSS
RAIL_WIDTH = 2.0
RAIL_VIAS = (-0.4, 0.4)
BUS_WIDTH = 0.3
BUS_PITCH = 0.6
STUB_END = 0.25

# Metal4 pins and their via stacks
STRAP_WIDTH = 0.3
PAD_SIZE = 0.4

# pin shapes and labels
PIN_LENGTH = 0.5
LABEL_INSET = 0.1

# mirror arrays, each letter one device; a pattern that cannot split every
# device into whole fingers gives way to the next one
ARRAYS = {
    "input_mirror": ({"A": "MN2", "B": "MN12A", "C": "MN12B"}, ("BAC",)),
    "sink_mirror": ({"A": "MNR", "B": "MN4", "C": "MNP1", "D": "MNP2"}, ("CABDDBAC", "CABD")),
    "excess_mirror": ({"A": "MN6", "B": "MN7", "C": "MN8"}, ("BAC",)),
    "wilson_bottom": ({"A": "MP2", "B": "MP4", "C": "MP6"}, ("ABCCBA", "BAC")),
}


def buses():
    """{bias bus: y}, then the y of the residue track IIN to IOUT."""
    names = [port for port in stage.PORTS if port not in (LEFT, RIGHT, TOP, BOTTOM, *RAILS)]
    ys = {name: RAIL_WIDTH + BUS_PITCH * (slot + 1) for slot, name in enumerate(names)}
    return ys, RAIL_WIDTH + BUS_PITCH * (len(names) + 1)


def _unit(device, size):
    return Unit(device.name, device.kind, size["w_um"], size["l_um"], size["ng"],
                (device.drain, device.gate, device.source))


def _bands(pcells, tech, design):
    ground, supply = RAILS
    sizes = design["devices"]
    devices = stage.DEVICES
    by_role = defaultdict(list)
    for device in devices:
        by_role[device.role].append(device)
    for role, (letters, _) in ARRAYS.items():
        if {d.name for d in by_role[role]} != set(letters.values()):
            raise LayoutError(f"the {role} array places {', '.join(sorted(letters.values()))}, "
                              f"but {stage.CELL} has {', '.join(sorted(d.name for d in by_role[role]))} in it")
    for device in devices:
        if device.kind == "nmos" and device.bulk != ground:
            raise LayoutError(f"{device.name}: an NMOS bulk must be {ground}, the substrate")

    def array(role, rail):
        letters, patterns = ARRAYS[role]
        return mirror_array(pcells, tech, f"{stage.CELL}_{role}", by_role[role], sizes, letters, patterns, rail)

    arrayed = {device.name for role in ARRAYS for device in by_role[role]}
    plain_nmos = [d for d in devices if d.kind == "nmos" and d.name not in arrayed]
    own_wells = [d for d in devices if d.kind == "pmos" and d.bulk != supply]
    plain_pmos = [d for d in devices if d.kind == "pmos" and d.bulk == supply and d.name not in arrayed]

    wells = [build_block(pcells, tech, f"{stage.CELL}_{d.name.lower()}_well", [[_unit(d, sizes[d.name])]], d.bulk)
             for d in own_wells]
    return [
        [array("input_mirror", ground)],
        [array("sink_mirror", ground)],
        [array("excess_mirror", ground)],
        [build_block(pcells, tech, f"{stage.CELL}_nmos", [[_unit(d, sizes[d.name]) for d in plain_nmos]], ground)],
        [*wells, build_block(pcells, tech, f"{stage.CELL}_pmos", [[_unit(d, sizes[d.name]) for d in plain_pmos]], supply)],
        [array("wilson_bottom", supply)],
    ]


def _riser_nets(bands):
    """Nets that leave one channel, ports first.

    The left pin takes the first slot and a rail the second, so that the left
    pin's Metal3 stub ends clear of the right pin's riser.
    """
    seen = defaultdict(int)
    for band in bands:
        for net in {t.net for block in band for t in block.terminals}:
            seen[net] += 1
    nets = [LEFT, RAILS[0], RIGHT, RAILS[1], TOP, BOTTOM, *buses()[0]]
    nets += sorted(net for net, count in seen.items() if count > 1 and net not in nets)
    return nets


def build_stage(design):
    kit = design["kit"]
    tech = get_tech(kit)
    pcells = PCells(kit)
    layout = pcells.layout
    top = Canvas(layout, layout.create_cell(stage.CELL), tech)

    bands = _bands(pcells, tech, design)
    risers = {net: COLUMN_LEFT + RISER_PITCH * slot for slot, net in enumerate(_riser_nets(bands))}
    blocks_left = top.snap(max(risers.values()) + COLUMN_GAP)
    points = defaultdict(list)

    # bands and their channels, bottom up
    y, right = buses()[1] + CHANNEL_START, blocks_left
    for band in bands:
        x, placed = blocks_left, []
        height = channel_height([t for block in band for t in block.terminals])
        base = top.snap(y + height)
        for block in band:
            dx, dy = top.snap(x - block.outer.left), top.snap(base - block.outer.bottom)
            top.place(block.cell, dx, dy)
            placed += block.shifted(dx, dy)
            x = top.snap(x + block.outer.width() + BLOCK_GAP)
        right = max(right, x - BLOCK_GAP)
        tracks = draw_channel(top, placed, base, risers)
        for net, track in tracks.items():
            points[net].append(track)
        y = base + max(block.outer.height() for block in band)

    margin = RING_CLEARANCE + tech.tap_width + STAGE_RING
    if y + margin > HEIGHT:
        raise LayoutError(f"{stage.CELL} needs {y + margin:.1f} um, more than the frame height {HEIGHT:g} um")
    width = math.ceil((right + margin) / WIDTH_GRID) * WIDTH_GRID

    # stage ring on VSS, tied where the VSS riser crosses it
    inset = STAGE_RING + tech.tap_width
    ring = draw_ring(top, db.DBox(inset, inset, width - inset, HEIGHT - inset), "ptap", RAILS[0])
    top.via1(risers[RAILS[0]], ring.tie.y)
    points[RAILS[0]].append(ring.tie.y)

    _draw_frame(top, width, risers, points)
    draw_risers(top, risers, points)
    top.box("thickox", 0, 0, width, HEIGHT)
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    return layout


def _draw_frame(top, width, risers, points):
    for net, y in zip(RAILS, (RAIL_WIDTH / 2, HEIGHT - RAIL_WIDTH / 2)):
        top.hbar("metal3", 0, width, y, RAIL_WIDTH)
        for offset in RAIL_VIAS:
            top.via2(risers[net], y + offset)
            points[net].append(y + offset)
        _pin(top, "metal3", net, 0, y, RAIL_WIDTH, "left")
    bias, residue = buses()
    for net, y in bias.items():
        top.hbar("metal3", 0, width, y, BUS_WIDTH)
        top.via2(risers[net], y)
        points[net].append(y)
        _pin(top, "metal3", net, 0, y, BUS_WIDTH, "left")

    # residue in and out on one Metal3 track
    top.hbar("metal3", 0, risers[LEFT] + STUB_END, residue, BUS_WIDTH)
    top.hbar("metal3", risers[RIGHT] - STUB_END, width, residue, BUS_WIDTH)
    for net in (LEFT, RIGHT):
        top.via2(risers[net], residue)
        points[net].append(residue)
    _pin(top, "metal3", LEFT, 0, residue, BUS_WIDTH, "left")
    _pin(top, "metal3", RIGHT, width, residue, BUS_WIDTH, "right")

    # bit up and reference down on Metal4 across the buses
    up, down = risers[TOP], risers[BOTTOM]
    high, low = max(points[TOP]), min(points[BOTTOM])
    for x, y in ((up, high), (down, low)):
        top.via2(x, y)
        top.square("metal3", x, y, PAD_SIZE)
        top.via3(x, y)
    top.vbar("metal4", up, high - PAD_SIZE / 2, HEIGHT, STRAP_WIDTH)
    top.vbar("metal4", down, 0, low + PAD_SIZE / 2, STRAP_WIDTH)
    _pin(top, "metal4", TOP, up, HEIGHT, STRAP_WIDTH, "top")
    _pin(top, "metal4", BOTTOM, down, 0, STRAP_WIDTH, "bottom")


def _pin(top, metal, net, x, y, width, side):
    """A pin shape over the wire's last stretch and the port's label just inside the edge."""
    inward = {"left": (1, 0), "right": (-1, 0), "bottom": (0, 1), "top": (0, -1)}[side]
    ends = (x, x + inward[0] * PIN_LENGTH) if inward[0] else (x - width / 2, x + width / 2)
    spans = (y, y + inward[1] * PIN_LENGTH) if inward[1] else (y - width / 2, y + width / 2)
    top.box(f"{metal}.pin", min(ends), min(spans), max(ends), max(spans))
    top.label(f"{metal}.label", net, x + inward[0] * LABEL_INSET, y + inward[1] * LABEL_INSET)
