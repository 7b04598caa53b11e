"""The n-wells of a drawn cell, each with its net, area and perimeter."""

import json
from dataclasses import asdict, dataclass

import klayout.db as db

from chafold.layout.blocks import LayoutError


@dataclass(frozen=True)
class Well:
    net: str
    block: str
    area_um2: float
    perimeter_um: float
    box_um: tuple


def drawn_wells(layout, top, placed, nwell):
    """Every n-well of the blocks placed in top, as (block, dx, dy) with offsets in um.

    A block's well takes the net of its ntap ring. The wells must be all the
    NWell of top, and no two blocks may share one.
    """
    dbu = layout.dbu
    wells, union = [], db.Region()
    for block, dx, dy in placed:
        region = db.Region(block.cell.begin_shapes_rec(nwell)).merged()
        if region.is_empty():
            continue
        if block.well is None:
            raise LayoutError(f"{block.name} draws NWell but has no well net")
        region.move(round(dx / dbu), round(dy / dbu))
        union += region
        for polygon in region.each():
            box = polygon.bbox()
            wells.append(Well(
                block.well, block.name, round(polygon.area() * dbu**2, 4), round(polygon.perimeter() * dbu, 4),
                tuple(round(value * dbu, 4) for value in (box.left, box.bottom, box.right, box.top)),
            ))
    merged = union.merged()
    if merged.count() != len(wells):
        raise LayoutError(f"{top.name}: the wells of two blocks touch")
    drawn = db.Region(top.begin_shapes_rec(nwell)).merged()
    if (drawn ^ merged).area() != 0:
        raise LayoutError(f"{top.name} has NWell outside the wells of its blocks")
    return wells


def wells_text(cell, wells, command):
    report = {"cell": cell, "written_by": command, "wells": [asdict(well) for well in wells]}
    return json.dumps(report, indent=1) + "\n"
