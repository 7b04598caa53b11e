"""Common-centroid mirror arrays with end dummies and dummy rows."""

from collections import Counter

from chafold.layout.blocks import UNIT_GAP, LayoutError, Unit, build_block
from chafold.layout.devices import footprint


# Dummy rows keep the unit's length and pitch but take narrower fingers,
# because their width adds to the stage height twice for every array.
DUMMY_ROW_FINGER = 2.0


def choose_pattern(patterns, letters, sizes):
    """The first pattern whose letters split every device into whole fingers."""
    for pattern in patterns:
        counts = Counter(pattern)
        if set(counts) != set(letters):
            raise LayoutError(f"pattern {pattern} does not use exactly the letters {''.join(sorted(letters))}")
        if all(sizes[letters[letter]]["ng"] % count == 0 for letter, count in counts.items()):
            return pattern
    raise LayoutError(f"no pattern of {', '.join(patterns)} splits {', '.join(letters.values())} into whole fingers")


def _dummy(unit, name):
    return Unit(name, unit.kind, unit.width / unit.fingers, unit.length, 1)


def _dummy_row(pcells, reference, span, name):
    finger = min(reference.width / reference.fingers, DUMMY_ROW_FINGER)
    one = footprint(pcells, reference.kind, finger, reference.length, 1)
    two = footprint(pcells, reference.kind, 2 * finger, reference.length, 2)
    pitch = two.width - one.width
    fingers = max(1, int((span - one.width) / pitch) + 1)
    return [Unit(name, reference.kind, fingers * finger, reference.length, fingers)]


def mirror_units(devices, sizes, letters, pattern):
    """The array row in pattern order, each letter one part of its device."""
    counts, seen, units = Counter(pattern), Counter(), []
    by_name = {device.name: device for device in devices}
    for letter in pattern:
        device, size = by_name[letters[letter]], sizes[letters[letter]]
        seen[letter] += 1
        parts = counts[letter]
        name = device.name if parts == 1 else f"{device.name}_{seen[letter]}"
        units.append(Unit(name, device.kind, size["w_um"] / parts, size["l_um"], size["ng"] // parts,
                          (device.drain, device.gate, device.source)))
    return units


def mirror_array(pcells, tech, name, devices, sizes, letters, patterns, rail):
    """A ringed block: dummy row, array row between two end dummies, dummy row."""
    pattern = choose_pattern(patterns, letters, sizes)
    units = mirror_units(devices, sizes, letters, pattern)
    row = [_dummy(units[0], f"{name}_dummy_left"), *units, _dummy(units[-1], f"{name}_dummy_right")]
    span = sum(footprint(pcells, u.kind, u.width, u.length, u.fingers).width for u in row) + UNIT_GAP * (len(row) - 1)
    rows = [
        _dummy_row(pcells, units[0], span, f"{name}_dummy_below"),
        row,
        _dummy_row(pcells, units[0], span, f"{name}_dummy_above"),
    ]
    return build_block(pcells, tech, name, rows, rail)
