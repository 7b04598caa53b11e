"""Rows of devices inside one guard ring, drawn as a cell of their own."""

from dataclasses import dataclass

import klayout.db as db

from chafold.design import DesignError
from chafold.layout.devices import BAR_WIDTH, POLY_BOTTOM, Terminal, draw_mos, footprint
from chafold.layout.rings import draw_ring
from chafold.layout.wires import Canvas

UNIT_GAP = 1.0
ROW_GAP = 0.8
RING_MARGIN = 1.0


class LayoutError(DesignError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    nets: tuple = None


@dataclass
class Block:
    name: str
    cell: db.Cell
    outer: db.DBox
    terminals: list
    well: str = None

    def shifted(self, dx, dy):
        return [Terminal(t.net, t.x + dx, t.y + dy) for t in self.terminals]


def row_span(pcells, row):
    shapes = [footprint(pcells, u.kind, u.width, u.length, u.fingers) for u in row]
    return sum(shape.width for shape in shapes) + UNIT_GAP * (len(row) - 1)


def block_width(pcells, tech, rows):
    """Outer width of the ringed block that build_block draws around rows."""
    return max(row_span(pcells, row) for row in rows) + 2 * (RING_MARGIN + tech.tap_width)


def build_block(pcells, tech, name, rows, rail):
    """Stack rows bottom to top, centre them, and ring them.

    rail is the net of the ring, which ties every dummy in the rows. Every row
    holds devices of one kind; the first row sets the ring's tap. A dummy sits
    at either end of a row, or the whole row is dummies.
    """
    layout = pcells.layout
    canvas = Canvas(layout, layout.create_cell(name), tech)
    kind = rows[0][0].kind

    widths = [row_span(pcells, row) for row in rows]
    span = max(widths)

    placed_rows, y = [], 0.0
    for row, row_width in zip(rows, widths):
        x = canvas.snap((span - row_width) / 2)
        placed, top = [], y
        for unit in row:
            if unit.kind != kind:
                raise LayoutError(f"{name}: {unit.name} is {unit.kind} in a {kind} block")
            shape = footprint(pcells, unit.kind, unit.width, unit.length, unit.fingers)
            device = draw_mos(canvas, pcells, unit.name, unit.kind, unit.width, unit.length, unit.fingers,
                              x, canvas.snap(y - POLY_BOTTOM), unit.nets)
            placed.append((unit, device))
            top = max(top, device.box.top)
            x = canvas.snap(x + shape.width + UNIT_GAP)
        placed_rows.append(placed)
        y = canvas.snap(top + ROW_GAP)

    content = db.DBox()
    for placed in placed_rows:
        for _, device in placed:
            content += device.box
    inner = db.DBox(*(canvas.snap(v) for v in (content.left - RING_MARGIN, content.bottom - RING_MARGIN,
                                               content.right + RING_MARGIN, content.top + RING_MARGIN)))
    ring = draw_ring(canvas, inner, "ptap" if kind == "nmos" else "ntap", rail)

    # dummies onto the ring
    reach = inner.left - tech.tap_width / 2, inner.right + tech.tap_width / 2
    terminals = [ring.tie]
    for placed in placed_rows:
        if all(unit.nets is None for unit, _ in placed):
            canvas.hbar("metal1", reach[0], reach[1], placed[0][1].bar[2], BAR_WIDTH)
            continue
        for index, (unit, device) in enumerate(placed):
            if unit.nets is not None:
                terminals += device.terminals
                continue
            left, right, bar_y = device.bar
            first, last = index == 0, index == len(placed) - 1
            if not (first or last):
                raise LayoutError(f"{name}: dummy {unit.name} sits inside its row")
            if first:
                canvas.hbar("metal1", reach[0], right, bar_y, BAR_WIDTH)
            if last:
                canvas.hbar("metal1", left, reach[1], bar_y, BAR_WIDTH)

    return Block(name, canvas.cell, ring.outer, terminals, rail if kind == "pmos" else None)
