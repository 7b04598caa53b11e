"""The bias cell fold_bias, drawn in the frame of fold_gm from the topology of chafold.bias."""

from collections import Counter, defaultdict

from chafold import bias, stage
from chafold.layout.arrays import mirror_array
from chafold.layout.blocks import LayoutError
from chafold.layout.centroid import Device, pattern_array, spread
from chafold.layout.fold_gm import ROW_LIMIT, Edges, Placed, draw_cell
from chafold.layout.fold_stage import BUS_PITCH, buses
from chafold.layout.pcells import PCells
from chafold.layout.tech import get_tech

RAILS = ("VSS", "VDD")

# roles of the IBIAS mirror, the diode first, then its outputs
MIRROR_ROLES = ("reference", "reference_out")


def frame_height(designs):
    """fold_bias takes its own height, so no frame is shared."""
    return None


def _finger_width(size):
    return round(size["w_um"] / size["ng"], 4)


def matched_groups(design):
    """The devices outside the IBIAS mirror in groups of one kind, gate and length, in netlist order.

    Devices alike in all three are copies of one another whatever their role,
    and a device with no copy in the cell is a group of its own.
    """
    sizes = design["devices"]
    groups = defaultdict(list)
    for device in design["circuit"].DEVICES:
        if device.role in MIRROR_ROLES:
            continue
        if device.kind not in ("nmos", "pmos"):
            raise LayoutError(f"{device.name}: fold_bias holds MOS devices only, not {device.kind}")
        if device.bulk != RAILS[device.kind == "pmos"]:
            raise LayoutError(f"{device.name}: the {device.kind} bulk must be {RAILS[device.kind == 'pmos']}")
        groups[(device.kind, device.gate, sizes[device.name]["l_um"])].append(device)
    return list(groups.values())


def group_patterns(group, sizes):
    """A mirrored row of letters when every device splits in two, else one letter a device."""
    letters = "".join(chr(ord("A") + index) for index in range(len(group)))
    if all(sizes[device.name]["ng"] % 2 == 0 for device in group):
        return letters + letters[::-1], letters
    return (letters,)


def mirror_devices(design):
    """The IBIAS mirror diode, then its outputs in netlist order."""
    devices = [d for d in design["circuit"].DEVICES if d.role in MIRROR_ROLES]
    references = [d for d in devices if d.role == MIRROR_ROLES[0]]
    if len(references) != 1:
        raise LayoutError(f"{design['name']}: the IBIAS mirror needs one reference, not {len(references)}")
    reference = references[0]
    outputs = [d for d in devices if d is not reference]
    if reference.drain != reference.gate or not outputs:
        raise LayoutError(f"{design['name']}: the IBIAS mirror needs a diode and at least one output")
    return [reference, *outputs]


def mirror_pattern(counts):
    """Two rows of single-finger units, every letter's centroid at the middle or next to it.

    The paired units of each letter are point-symmetric. A letter with an odd
    count keeps one unit over, and the units over fill the middle of both
    rows. A letter's centroid then lies off the middle by at most two columns
    and half a row, divided by its count. With an odd number of units over,
    the lower row is one unit longer.
    """
    if any(count < 1 for count in counts.values()):
        raise LayoutError(f"every device of the mirror needs at least one finger, not {dict(counts)}")
    first = spread({letter: count // 2 for letter, count in counts.items() if count // 2})
    over = [letter for letter, count in counts.items() if count % 2]
    half = len(first) // 2
    lower = first[:half] + "".join(over[0::2]) + first[half:]
    upper = (first[:half] + "".join(over[1::2]) + first[half:])[::-1]
    return [lower, upper]


def centroid_offsets(pattern):
    """{letter: (dx, dy)} of each letter's centroid from the middle, in unit columns and rows.

    Rows are centred on one another, as build_block places them.
    """
    if not pattern or max(map(len, pattern)) - min(map(len, pattern)) > 1:
        raise LayoutError("the rows of a centroid pattern differ by more than one unit")
    sums, counts = defaultdict(lambda: [0.0, 0.0]), Counter()
    for row, letters in enumerate(pattern):
        for column, letter in enumerate(letters):
            sums[letter][0] += column - (len(letters) - 1) / 2
            sums[letter][1] += row - (len(pattern) - 1) / 2
            counts[letter] += 1
    return {letter: (x / counts[letter], y / counts[letter]) for letter, (x, y) in sums.items()}


def ibias_mirror(pcells, tech, design):
    """The IBIAS mirror as a ringed two-row array of single-finger units with full-size dummies.

    The diode and its outputs differ in finger count (22 and 13 for fold6),
    so every finger is drawn as a unit of its own.
    """
    name, sizes = design["name"], design["devices"]
    devices = mirror_devices(design)
    first = devices[0]
    if any((d.kind, d.gate, d.source, d.bulk) != (first.kind, first.gate, first.source, first.bulk)
           for d in devices):
        raise LayoutError(f"{name}: the IBIAS mirror needs one kind, gate, source and bulk")
    if len({sizes[d.name]["l_um"] for d in devices}) != 1 or len({_finger_width(sizes[d.name]) for d in devices}) != 1:
        raise LayoutError(f"{name}: the IBIAS mirror needs one length and one finger width")
    size = sizes[first.name]
    width = size["w_um"] / size["ng"]

    letters = {chr(ord("A") + index): Device(device.name, device.drain, sizes[device.name]["ng"])
               for index, device in enumerate(devices)}
    pattern = mirror_pattern({letter: device.units for letter, device in letters.items()})
    return pattern_array(pcells, tech, f"{name}_mirror", first.kind, width, size["l_um"], 1, letters, pattern,
                         first.gate, first.source, first.bulk)


def cell_blocks(pcells, tech, design):
    """The IBIAS mirror, the NMOS arrays, then the PMOS arrays, every array with its dummies."""
    name, sizes = design["name"], design["devices"]
    mirror = ibias_mirror(pcells, tech, design)
    arrays = {"nmos": [], "pmos": []}
    for group in matched_groups(design):
        kind = group[0].kind
        letters = {chr(ord("A") + index): device.name for index, device in enumerate(group)}
        label = f"{name}_{group[0].role}_{len(arrays[kind]) + 1}"
        arrays[kind] += mirror_array(pcells, tech, label, group, sizes, letters, group_patterns(group, sizes),
                                     group[0].bulk, ROW_LIMIT)
    return [
        Placed(mirror, [mirror.tie], mirror.terminals),
        *(Placed(block, block.terminals, []) for block in (*arrays["nmos"], *arrays["pmos"])),
    ]


def bus_heights(design):
    """{port: y} of the Metal3 buses and the IBIAS stub.

    The buses of the first stage class take the stage's own heights. The
    other classes' buses and IBIAS lie above the stage's residue track, which
    stays free so that the residue can pass the cell.
    """
    circuit = design["circuit"]
    stage_buses, residue = buses(stage.PORTS)
    heights = {}
    for name, y in stage_buses.items():
        port = bias.bus(name, circuit.CLASSES[0])
        if port not in circuit.PORTS:
            raise LayoutError(f"{design['name']}: no port {port} for the stage bus {name}")
        heights[port] = y
    y = residue
    for port in circuit.PORTS:
        if port not in heights and port not in RAILS:
            y += BUS_PITCH
            heights[port] = y
    return heights


def draw_bias(design, height=None):
    """fold_bias at its own height, with IBIAS as a stub on the left edge and every bus running through."""
    if height is not None:
        raise LayoutError("fold_bias takes its own height and shares no frame")
    pcells = PCells(design["kit"], design["name"])
    tech = get_tech(design["kit"])
    items = cell_blocks(pcells, tech, design)
    heights = bus_heights(design)
    through = tuple(port for port in heights if port != "IBIAS")
    return draw_cell(design, items, Edges(through=through, left=("IBIAS",)), heights)
