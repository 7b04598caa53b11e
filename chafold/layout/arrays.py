"""Common-centroid mirror arrays with end dummies and dummy rows, folded into rows."""

from collections import Counter

from chafold.layout.blocks import LayoutError, Unit, block_width, build_block


def choose_pattern(patterns, letters, sizes):
    """The first pattern whose letters split every device into whole fingers."""
    for pattern in patterns:
        counts = Counter(pattern)
        if set(counts) != set(letters):
            raise LayoutError(f"pattern {pattern} does not use exactly the letters {''.join(sorted(letters))}")
        if all(sizes[letters[letter]]["ng"] % count == 0 for letter, count in counts.items()):
            return pattern
    raise LayoutError(f"no pattern of {', '.join(patterns)} splits {', '.join(letters.values())} into whole fingers")


def dummy(unit, name, fingers=None):
    """A dummy with the finger width and length of unit."""
    count = unit.fingers if fingers is None else fingers
    return Unit(name, unit.kind, unit.width / unit.fingers * count, unit.length, count)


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


def fold(units, count):
    """The units split over count rows, each row in the same order.

    A unit whose fingers do not divide by count gives its extra fingers to the
    first rows, so the rows differ by one finger at most.
    """
    rows = []
    for row in range(count):
        parts = []
        for unit in units:
            fingers = unit.fingers // count + (1 if row < unit.fingers % count else 0)
            parts.append(Unit(f"{unit.name}_r{row + 1}" if count > 1 else unit.name, unit.kind,
                              unit.width / unit.fingers * fingers, unit.length, fingers, unit.nets))
        rows.append(parts)
    return rows


def array_rows(name, units):
    """Dummy row, array row between two end dummies, dummy row.

    Each dummy row repeats the array row unit by unit, so that every device
    is flanked by dummies of its own finger width and length.
    """
    row = [dummy(units[0], f"{name}_dummy_left", 1), *units, dummy(units[-1], f"{name}_dummy_right", 1)]
    below = [dummy(unit, f"{name}_dummy_below_{index}") for index, unit in enumerate(row)]
    above = [dummy(unit, f"{name}_dummy_above_{index}") for index, unit in enumerate(row)]
    return [below, row, above]


def row_count(pcells, tech, units, limit):
    """The fewest rows whose widest block is no wider than limit, or the most rows the fingers allow."""
    most = min(unit.fingers for unit in units)
    for count in range(1, most + 1):
        if block_width(pcells, tech, array_rows("probe", fold(units, count)[0])) <= limit:
            return count
    return most


def mirror_array(pcells, tech, name, devices, sizes, letters, patterns, rail, limit):
    """Ringed blocks of one mirror group, one for each row of the folded array."""
    units = mirror_units(devices, sizes, letters, choose_pattern(patterns, letters, sizes))
    rows = fold(units, row_count(pcells, tech, units, limit))
    return [build_block(pcells, tech, f"{name}_{index + 1}", array_rows(f"{name}_{index + 1}", row), rail)
            for index, row in enumerate(rows)]
