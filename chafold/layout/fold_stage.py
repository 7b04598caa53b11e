"""The folder stage cell and its frame height."""

import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from chafold.layout.arrays import mirror_array
from chafold.layout.blocks import LayoutError, Unit, block_width, build_block
from chafold.layout.channels import channel_height, draw_channel, draw_risers
from chafold.layout.pcells import PCells
from chafold.layout.rings import draw_ring
from chafold.layout.tech import get_tech
from chafold.layout.wells import drawn_wells
from chafold.layout.wires import Canvas


# frame
HEIGHT_GRID = 1.0
WIDTH_GRID = 0.05
COLUMN_LEFT = 2.3
RISER_PITCH = 0.45
COLUMN_GAP = 2.0
BLOCK_GAP = 3.2
CHANNEL_START = 0.6

# Every design is drawn with each of these row-width limits. Its own height is
# that of the least area no more than ASPECT times as wide as high, and at a
# given height the narrowest drawing that fits is kept.
LIMITS = tuple(40.0 * 1.25 ** step for step in range(16))
ASPECT = 2.0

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


@dataclass
class Plan:
    limit: float
    layout: db.Layout
    bands: list
    bases: list
    risers: dict
    height: float
    width: float


def buses(ports):
    """{bias bus: y}, then the y of the residue track IIN to IOUT."""
    names = [port for port in ports if port not in (LEFT, RIGHT, TOP, BOTTOM, *RAILS)]
    ys = {name: RAIL_WIDTH + BUS_PITCH * (slot + 1) for slot, name in enumerate(names)}
    return ys, RAIL_WIDTH + BUS_PITCH * (len(names) + 1)


def _unit(device, size):
    return Unit(device.name, device.kind, size["w_um"], size["l_um"], size["ng"],
                (device.drain, device.gate, device.source))


def _rows(pcells, tech, name, devices, sizes, rail, limit):
    """Ringed one-row blocks of devices in order, each no wider than limit unless one device is."""
    rows = []
    for device in devices:
        unit = _unit(device, sizes[device.name])
        if rows and block_width(pcells, tech, [[*rows[-1], unit]]) <= limit:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [build_block(pcells, tech, f"{name}_{index + 1}", [row], rail) for index, row in enumerate(rows)]


def _groups(pcells, tech, design, limit):
    """The NMOS blocks bottom up, then the PMOS blocks."""
    ground, supply = RAILS
    name, sizes, devices = design["name"], design["devices"], design["circuit"].DEVICES
    by_role = defaultdict(list)
    for device in devices:
        by_role[device.role].append(device)
    for role, (letters, _) in ARRAYS.items():
        if {d.name for d in by_role[role]} != set(letters.values()):
            raise LayoutError(f"the {role} array places {', '.join(sorted(letters.values()))}, "
                              f"but {name} has {', '.join(sorted(d.name for d in by_role[role]))} in it")
        if len({d.kind for d in by_role[role]}) != 1:
            raise LayoutError(f"the {role} array mixes NMOS and PMOS")
    for device in devices:
        if device.kind == "nmos" and device.bulk != ground:
            raise LayoutError(f"{device.name}: an NMOS bulk must be {ground}, the substrate")

    def array(role):
        letters, patterns = ARRAYS[role]
        rail = ground if by_role[role][0].kind == "nmos" else supply
        return mirror_array(pcells, tech, f"{name}_{role}", by_role[role], sizes, letters, patterns, rail, limit)

    arrayed = {device.name for role in ARRAYS for device in by_role[role]}
    plain = [d for d in devices if d.name not in arrayed]
    nmos = [d for d in plain if d.kind == "nmos"]
    pmos = [d for d in plain if d.kind == "pmos" and d.bulk == supply]
    wells = []
    for bulk in dict.fromkeys(d.bulk for d in plain if d.kind == "pmos" and d.bulk != supply):
        owners = [d for d in plain if d.kind == "pmos" and d.bulk == bulk]
        wells += _rows(pcells, tech, f"{name}_{bulk.lower()}_well", owners, sizes, bulk, limit)
    nmos_arrays = [role for role in ARRAYS if by_role[role][0].kind == "nmos"]
    pmos_arrays = [role for role in ARRAYS if by_role[role][0].kind == "pmos"]
    return [
        [*(block for role in nmos_arrays for block in array(role)),
         *_rows(pcells, tech, f"{name}_nmos", nmos, sizes, ground, limit)],
        [*wells, *_rows(pcells, tech, f"{name}_pmos", pmos, sizes, supply, limit),
         *(block for role in pmos_arrays for block in array(role))],
    ]


def _shelves(blocks, limit):
    """Blocks in order, left to right in bands no wider than limit."""
    bands, width = [], 0.0
    for block in blocks:
        if bands and width + BLOCK_GAP + block.outer.width() <= limit:
            bands[-1].append(block)
            width += BLOCK_GAP + block.outer.width()
        else:
            bands.append([block])
            width = block.outer.width()
    return bands


def _riser_nets(bands, ports):
    """Nets that leave one channel, ports first.

    The left pin takes the first slot and a rail the second, so that the left
    pin's Metal3 stub ends clear of the right pin's riser.
    """
    seen = defaultdict(int)
    for band in bands:
        for net in {t.net for block in band for t in block.terminals}:
            seen[net] += 1
    nets = [LEFT, RAILS[0], RIGHT, RAILS[1], TOP, BOTTOM, *buses(ports)[0]]
    nets += sorted(net for net, count in seen.items() if count > 1 and net not in nets)
    return nets


def _plan(pcells, design, limit):
    """Blocks drawn for one row-width limit, with their band positions and the frame they need."""
    tech = get_tech(design["kit"])
    ports = design["circuit"].PORTS
    bands = [band for group in _groups(pcells, tech, design, limit) for band in _shelves(group, limit)]
    risers = {net: COLUMN_LEFT + RISER_PITCH * slot for slot, net in enumerate(_riser_nets(bands, ports))}

    def snap(value):
        return round(value / tech.grid) * tech.grid

    left = snap(max(risers.values()) + COLUMN_GAP)
    y, right, bases = buses(ports)[1] + CHANNEL_START, left, []
    for band in bands:
        base = snap(y + channel_height([t for block in band for t in block.terminals]))
        bases.append(base)
        x = left
        for block in band:
            x = snap(x + block.outer.width() + BLOCK_GAP)
        right = max(right, x - BLOCK_GAP)
        y = base + max(block.outer.height() for block in band)

    margin = RING_CLEARANCE + tech.tap_width + STAGE_RING
    width = math.ceil((right + margin) / WIDTH_GRID) * WIDTH_GRID
    return Plan(limit, pcells.layout, bands, bases, risers, y + margin, width)


def _plans(design):
    """A plan for every limit, all drawn into one layout."""
    pcells = PCells(design["kit"], design["name"])
    return [_plan(pcells, design, limit) for limit in LIMITS]


def _need(plans):
    shaped = [plan for plan in plans if plan.width <= ASPECT * plan.height]
    if shaped:
        return min(shaped, key=lambda plan: plan.width * plan.height).height
    return min(plans, key=lambda plan: plan.width / plan.height).height


def _round(height):
    return math.ceil(round(height / HEIGHT_GRID, 6)) * HEIGHT_GRID


def needed_height(design):
    """The frame height that the design needs on its own, before rounding."""
    return _need(_plans(design))


def frame_height(designs):
    """The frame height of a chain: the greatest need of its designs, rounded up to HEIGHT_GRID."""
    return _round(max(needed_height(design) for design in designs))


def draw_stage(design, height=None):
    """The stage drawn at height, by default its own rounded need, as narrow as that height allows.

    Returns the layout and its n-wells.
    """
    name = design["name"]
    plans = _plans(design)
    if height is None:
        height = _round(_need(plans))
    fits = [plan for plan in plans if plan.height <= height]
    if not fits:
        least = min(plan.height for plan in plans)
        raise LayoutError(f"{name} needs {least:.1f} um, more than the frame height {height:g} um")
    plan = min(fits, key=lambda plan: (plan.width, plan.height))

    # Every plan drew its blocks under the same names, and the layout gave the
    # later ones a suffix. The other plans' blocks are dropped before the kept
    # ones take their names back.
    kept = [block for band in plan.bands for block in band]
    for other in plans:
        if other is not plan:
            for band in other.bands:
                for block in band:
                    plan.layout.delete_cell(block.cell.cell_index())
    for block in kept:
        block.cell.name = block.name

    tech = get_tech(design["kit"])
    layout, risers, width = plan.layout, plan.risers, plan.width
    top = Canvas(layout, layout.create_cell(name), tech)
    left = top.snap(max(risers.values()) + COLUMN_GAP)
    points = defaultdict(list)
    blocks = []

    # bands and their channels, bottom up
    for band, base in zip(plan.bands, plan.bases):
        x, placed = left, []
        for block in band:
            dx, dy = top.snap(x - block.outer.left), top.snap(base - block.outer.bottom)
            top.place(block.cell, dx, dy)
            placed += block.shifted(dx, dy)
            blocks.append((block, dx, dy))
            x = top.snap(x + block.outer.width() + BLOCK_GAP)
        for net, track in draw_channel(top, placed, base, risers).items():
            points[net].append(track)

    # stage ring on VSS, tied where the VSS riser crosses it
    inset = STAGE_RING + tech.tap_width
    ring = draw_ring(top, db.DBox(inset, inset, width - inset, height - inset), "ptap", RAILS[0])
    top.via1(risers[RAILS[0]], ring.tie.y)
    points[RAILS[0]].append(ring.tie.y)

    _draw_frame(top, design["circuit"].PORTS, width, height, risers, points)
    draw_risers(top, risers, points)
    top.box("thickox", 0, 0, width, height)
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    return layout, drawn_wells(layout, top.cell, blocks, top.index("nwell"))


def _draw_frame(top, ports, width, height, risers, points):
    for net, y in zip(RAILS, (RAIL_WIDTH / 2, height - RAIL_WIDTH / 2)):
        top.hbar("metal3", 0, width, y, RAIL_WIDTH)
        for offset in RAIL_VIAS:
            top.via2(risers[net], y + offset)
            points[net].append(y + offset)
        _pin(top, "metal3", net, 0, y, RAIL_WIDTH, "left")
    bias, residue = buses(ports)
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
    top.vbar("metal4", up, high - PAD_SIZE / 2, height, STRAP_WIDTH)
    top.vbar("metal4", down, 0, low + PAD_SIZE / 2, STRAP_WIDTH)
    _pin(top, "metal4", TOP, up, height, STRAP_WIDTH, "top")
    _pin(top, "metal4", BOTTOM, down, 0, STRAP_WIDTH, "bottom")


def _pin(top, metal, net, x, y, width, side):
    """A pin shape over the wire's last stretch and the port's label just inside the edge."""
    inward = {"left": (1, 0), "right": (-1, 0), "bottom": (0, 1), "top": (0, -1)}[side]
    ends = (x, x + inward[0] * PIN_LENGTH) if inward[0] else (x - width / 2, x + width / 2)
    spans = (y, y + inward[1] * PIN_LENGTH) if inward[1] else (y - width / 2, y + width / 2)
    top.box(f"{metal}.pin", min(ends), min(spans), max(ends), max(spans))
    top.label(f"{metal}.label", net, x + inward[0] * LABEL_INSET, y + inward[1] * LABEL_INSET)
