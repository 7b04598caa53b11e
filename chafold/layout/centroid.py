"""Common-centroid patterns, track channels and the interdigitated MOS mirror array."""

from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from chafold.layout.arrays import dummy
from chafold.layout.blocks import LayoutError, Unit, build_block
from chafold.layout.channels import END_CAP, RISER_MIN_LENGTH, RISER_WIDTH, STUB_WIDTH, TRACK_END, TRACK_MIN_LENGTH, \
    TRACK_PITCH, TRACK_WIDTH
from chafold.layout.devices import Terminal
from chafold.layout.wires import Canvas

MOST_OUTPUTS = 8

# channel tracks beside a block, risers to the left of it
CHANNEL_MARGIN = 0.8
RISER_GAP = 1.0
RISER_PITCH = 0.45
RISER_REACH = 0.6


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    units: int
    finger_width: float = None


@dataclass(frozen=True)
class PlacedUnit:
    name: str
    group: str
    row: int
    box: db.DBox


@dataclass
class Array:
    name: str
    cell: db.Cell
    outer: db.DBox
    terminals: list
    tie: Terminal
    units: list
    well: str = None


def spread(counts):
    """The letters of counts in one sequence, each letter's places spread evenly along it."""
    order = list(counts)
    keys = [((k + 0.5) / count, order.index(letter), letter) for letter, count in counts.items() for k in range(count)]
    return "".join(letter for *_, letter in sorted(keys))


def centroid_pattern(counts, rows):
    """Rows of letters in which every letter's centroid is the centre of the rows.

    One row is a palindrome, so at most one letter may have an odd count, and
    it takes the middle place. Two rows are point-symmetric (the second row is
    the first reversed), so every count must be even.
    """
    if any(count < 1 for count in counts.values()):
        raise LayoutError(f"every group needs at least one unit, not {dict(counts)}")
    odd = [letter for letter, count in counts.items() if count % 2]
    if rows == 1:
        if len(odd) > 1:
            raise LayoutError(f"one row cannot centre {', '.join(odd)}: only one group may have an odd unit count")
        half = spread({letter: count // 2 for letter, count in counts.items() if count // 2})
        return [half + "".join(odd) + half[::-1]]
    if rows == 2:
        if odd:
            raise LayoutError(f"two rows cannot centre {', '.join(odd)}: every unit count must be even")
        first = spread({letter: count // 2 for letter, count in counts.items()})
        return [first, first[::-1]]
    raise LayoutError(f"a centroid array has one or two rows, not {rows}")


def draw_tracks(canvas, terminals, tracks, risers):
    """A Metal1 track at tracks[net] for each net, a Metal2 stub from each terminal to it.

    Every track reaches its net's riser x in risers, with a Via1 there.
    """
    for net, y in tracks.items():
        own = [terminal for terminal in terminals if terminal.net == net]
        xs = [terminal.x for terminal in own] + [risers[net]]
        left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
        if right - left < TRACK_MIN_LENGTH:
            middle = (left + right) / 2
            left, right = middle - TRACK_MIN_LENGTH / 2, middle + TRACK_MIN_LENGTH / 2
        canvas.hbar("metal1", left, right, y, TRACK_WIDTH)
        canvas.via1(risers[net], y)
        for terminal in own:
            canvas.via1(terminal.x, terminal.y)
            canvas.via1(terminal.x, y)
            low, high = sorted((terminal.y, y))
            canvas.vbar("metal2", terminal.x, low - END_CAP, high + END_CAP, STUB_WIDTH)


def draw_risers(canvas, risers, tracks):
    """A Metal2 riser for each net through all its tracks and RISER_REACH above the highest.

    Returns the exposed end of each riser as a Terminal, where a Via2 fits.
    """
    ends = []
    for net, x in risers.items():
        ys = [y for track, y in tracks if track == net]
        bottom, top = min(ys) - END_CAP, max(ys) + RISER_REACH + END_CAP
        top = max(top, bottom + RISER_MIN_LENGTH)
        canvas.vbar("metal2", x, bottom, top, RISER_WIDTH)
        ends.append(Terminal(net, x, canvas.snap(top - END_CAP)))
    return ends


def riser_columns(nets, right):
    """{net: x} for the risers of nets, one pitch apart, the first one RISER_GAP left of right."""
    return {net: right - RISER_GAP - RISER_PITCH * slot for slot, net in enumerate(nets)}


def _rows_by_height(terminals, rows):
    """The device terminals split into rows, bottom up, each row at two heights (strip pads and gate bar)."""
    heights = sorted({round(terminal.y, 4) for terminal in terminals})
    if len(heights) != 2 * rows:
        raise LayoutError(f"a {rows}-row array gave terminals at {len(heights)} heights")
    return [[t for t in terminals if round(t.y, 4) in heights[2 * row:2 * row + 2]] for row in range(rows)]


def mirror_centroid(pcells, tech, name, kind, finger_width, length, fingers, devices, gate, source, rail, rows=1):
    """A ringed common-centroid mirror with its gate, source and drain tracks and risers.

    devices are Device entries, the reference first. Each unit is one device
    of fingers fingers, each finger_width wide unless the Device gives its
    own. Each row ends in a full-size dummy, and a row of dummies lies above
    and below, all tied to the ring on rail. The tracks of row 1 lie below the
    ring and those of row 2 above it.
    """
    if not 2 <= len(devices) <= MOST_OUTPUTS + 1:
        outputs = max(len(devices) - 1, 0)
        raise LayoutError(f"{name}: a mirror has a reference and 1 to {MOST_OUTPUTS} outputs, not {outputs}")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"{name}: device names repeat in {', '.join(names)}")
    letters = {chr(ord("A") + index): device for index, device in enumerate(devices)}
    pattern = centroid_pattern({letter: device.units for letter, device in letters.items()}, rows)
    return pattern_array(pcells, tech, name, kind, finger_width, length, fingers, letters, pattern, gate, source,
                         rail)


def pattern_array(pcells, tech, name, kind, finger_width, length, fingers, letters, pattern, gate, source, rail):
    """The ringed mirror of mirror_centroid with the rows of letters given, each letter a Device of letters.

    The tracks of the lowest row lie below the ring and those of any other
    row above it.
    """
    seen, unit_rows = Counter(), []
    for row in pattern:
        units = []
        for letter in row:
            device = letters[letter]
            seen[letter] += 1
            width = finger_width if device.finger_width is None else device.finger_width
            units.append(Unit(f"{device.name}_{seen[letter]}", kind, width * fingers, length, fingers,
                              (device.drain, gate, source)))
        unit_rows.append([dummy(units[0], f"{name}_dummy_left_{len(unit_rows) + 1}"), *units,
                          dummy(units[-1], f"{name}_dummy_right_{len(unit_rows) + 1}")])
    below = [dummy(unit, f"{name}_dummy_below_{index}") for index, unit in enumerate(unit_rows[0])]
    above = [dummy(unit, f"{name}_dummy_above_{index}") for index, unit in enumerate(unit_rows[-1])]
    block = build_block(pcells, tech, f"{name}_devices", [below, *unit_rows, above], rail)

    layout = pcells.layout
    canvas = Canvas(layout, layout.create_cell(name), tech)
    canvas.place(block.cell, 0, 0)
    tie, *terminals = block.terminals
    nets = list(dict.fromkeys([gate, source, *(device.drain for device in letters.values())]))
    risers = riser_columns(nets, block.outer.left)

    # lowest row to tracks below the ring, the others to tracks above it
    tracks = []
    for index, row in enumerate(_rows_by_height(terminals, len(pattern))):
        used = [net for net in nets if any(terminal.net == net for terminal in row)]
        if index == 0:
            ys = {net: block.outer.bottom - CHANNEL_MARGIN - TRACK_WIDTH / 2 - TRACK_PITCH * slot
                  for slot, net in enumerate(used)}
        else:
            ys = {net: block.outer.top + CHANNEL_MARGIN + TRACK_WIDTH / 2 + TRACK_PITCH * slot
                  for slot, net in enumerate(used)}
        ys = {net: canvas.snap(y) for net, y in ys.items()}
        draw_tracks(canvas, row, ys, risers)
        tracks += ys.items()
    ends = draw_risers(canvas, risers, tracks)

    units = _placed_units(block, letters, pattern)
    outer = canvas.cell.dbbox()
    return Array(name, canvas.cell, outer, ends, tie, units, rail if kind == "pmos" else None)


def _placed_units(block, letters, pattern):
    """Every unit of the pattern with the box of its device, matched to the instances of the block by place."""
    instances = sorted((instance.dbbox() for instance in block.cell.each_inst()),
                       key=lambda box: (box.bottom, box.left))
    bottoms = sorted({round(box.bottom, 4) for box in instances})
    rows = [[box for box in instances if round(box.bottom, 4) == bottom] for bottom in bottoms[1:-1]]
    placed = []
    for index, (row, boxes) in enumerate(zip(pattern, rows)):
        seen = Counter()
        for letter, box in zip(row, boxes[1:-1]):
            seen[letter] += 1
            placed.append(PlacedUnit(f"{letters[letter].name}_{seen[letter]}", letters[letter].name, index, box))
    return placed
