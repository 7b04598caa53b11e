from pathlib import Path

import klayout.db as db
import pytest

from chafold import stage
from chafold.design import load_design
from chafold.layout import build_layout
from chafold.layout.tech import get_tech

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "fold_stage.json"
METALS = ("metal1", "metal2", "metal3", "metal4")
EDGE_PINS = {"IIN": "left", "IOUT": "right", "BIT": "top", "IREF": "bottom"}


@pytest.fixture(scope="module")
def built():
    design = load_design(DESIGN)
    layout = build_layout(design)
    return layout, get_tech(design["kit"])


@pytest.fixture(scope="module")
def top(built):
    layout, _ = built
    return layout.top_cells()[0]


@pytest.fixture(scope="module")
def labels(built, top):
    layout, tech = built
    numbers = {tech.layers[metal][0]: metal for metal in METALS}
    found = []
    for index in layout.layer_indexes():
        metal = numbers.get(layout.get_info(index).layer)
        for shape in top.shapes(index).each():
            if metal and shape.is_text():
                found.append((shape.text_string, metal, shape.text_dpos))
    return found


def wire_under(built, top, name, labels):
    layout, tech = built
    (metal, point), = [(metal, point) for text, metal, point in labels if text == name]
    wires = db.Region(top.begin_shapes_rec(layout.layer(*tech.layers[metal]))).merged()
    spot = db.Box(db.DBox(point, point).enlarged(0.001, 0.001).to_itype(layout.dbu))
    touched = wires.interacting(db.Region(spot))
    assert not touched.is_empty(), f"{name} is labelled off its metal"
    return touched.bbox().to_dtype(layout.dbu)


def test_build_gives_top_cell_fold_stage(built):
    layout, _ = built
    assert [cell.name for cell in layout.top_cells()] == [stage.CELL]


@pytest.mark.parametrize("port", stage.PORTS)
def test_port_has_one_label_on_metal(built, top, labels, port):
    assert [text for text, _, _ in labels].count(port) == 1
    wire_under(built, top, port, labels)


@pytest.mark.parametrize("port, side", EDGE_PINS.items())
def test_edge_pin_reaches_its_edge(built, top, labels, port, side):
    frame = top.dbbox()
    wire = wire_under(built, top, port, labels)
    assert getattr(wire, side) == pytest.approx(getattr(frame, side), abs=1e-6)


@pytest.mark.parametrize("port", [p for p in stage.PORTS if p not in EDGE_PINS])
def test_rail_or_bus_spans_full_width(built, top, labels, port):
    frame = top.dbbox()
    wire = wire_under(built, top, port, labels)
    assert (wire.left, wire.right) == pytest.approx((frame.left, frame.right), abs=1e-6)
