import json
import math
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from chafold.cli import main
from chafold.design import load_design
from chafold.layout import LayoutError, build_layout, chain_height
from chafold.layout import fold_stage
from chafold.layout.arrays import array_rows, fold, mirror_units, row_count
from chafold.layout.blocks import Unit, block_width
from chafold.layout.pcells import PCells
from chafold.layout.tech import get_tech
from chafold.layout.wells import drawn_wells

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "fold_stage.json"
LARGE = ROOT / "tests" / "cases" / "layout_tracking_large.json"
SMALL = ROOT / "tests" / "cases" / "layout_tracking_small.json"
METALS = ("metal1", "metal2", "metal3", "metal4")
EDGE_PINS = {"IIN": "left", "IOUT": "right", "BIT": "top", "IREF": "bottom"}


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def built(design):
    return build_layout(design), get_tech(design["kit"])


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


@pytest.fixture(scope="module")
def small():
    return load_design(SMALL)


@pytest.fixture(scope="module")
def large():
    return load_design(LARGE)


@pytest.fixture(scope="module")
def height(small, large):
    return chain_height([small, large])


def wire_under(built, top, name, labels):
    layout, tech = built
    (metal, point), = [(metal, point) for text, metal, point in labels if text == name]
    wires = db.Region(top.begin_shapes_rec(layout.layer(*tech.layers[metal]))).merged()
    spot = db.Box(db.DBox(point, point).enlarged(0.001, 0.001).to_itype(layout.dbu))
    touched = wires.interacting(db.Region(spot))
    assert not touched.is_empty(), f"{name} is labelled off its metal"
    return touched.bbox().to_dtype(layout.dbu)


def cell_names(layout):
    return {cell.name for cell in layout.each_cell()}


# pins

def test_top_cell_takes_the_design_name(built, design):
    layout, _ = built
    assert [cell.name for cell in layout.top_cells()] == [design["name"]]


@pytest.mark.parametrize("port", load_design(DESIGN)["circuit"].PORTS)
def test_port_has_one_label_on_metal(built, top, labels, port):
    assert [text for text, _, _ in labels].count(port) == 1
    wire_under(built, top, port, labels)


@pytest.mark.parametrize("port, side", EDGE_PINS.items())
def test_edge_pin_reaches_its_edge(built, top, labels, port, side):
    frame = top.dbbox()
    wire = wire_under(built, top, port, labels)
    assert getattr(wire, side) == pytest.approx(getattr(frame, side), abs=1e-6)


@pytest.mark.parametrize("port", [p for p in load_design(DESIGN)["circuit"].PORTS if p not in EDGE_PINS])
def test_rail_or_bus_spans_full_width(built, top, labels, port):
    frame = top.dbbox()
    wire = wire_under(built, top, port, labels)
    assert (wire.left, wire.right) == pytest.approx((frame.left, frame.right), abs=1e-6)


# names and devices

def test_every_cell_name_starts_with_the_top_name(small):
    layout = build_layout(small)
    names = cell_names(layout)
    assert small["name"] in names
    assert all(name.startswith(f"{small['name']}_") for name in names - {small["name"]})


def test_two_classes_share_one_gds_without_a_clash(tmp_path, small, large):
    written = {}
    for design in (small, large):
        layout = build_layout(design)
        written[design["name"]] = len(list(layout.each_cell()))
        layout.write(str(tmp_path / f"{design['name']}.gds"))
    joined = db.Layout()
    for name in written:
        joined.read(str(tmp_path / f"{name}.gds"))
    assert sorted(cell.name for cell in joined.top_cells()) == sorted(written)
    assert len(list(joined.each_cell())) == sum(written.values())


def test_blocks_reach_every_net_of_the_design_circuit(small):
    plan = fold_stage._plans(small)[0]
    nets = {t.net for band in plan.bands for block in band for t in block.terminals}
    wanted = set()
    for device in small["circuit"].DEVICES:
        wanted |= {device.drain, device.gate, device.source, device.bulk}
    assert nets == wanted
    assert {"GN", "LE", "BN", "BB"} <= nets


def test_array_short_of_a_device_stops(small):
    circuit = small["circuit"]
    devices = tuple(d for d in circuit.DEVICES if d.name != "MN12B")
    short = dict(small, circuit=SimpleNamespace(CELL=circuit.CELL, PORTS=circuit.PORTS, DEVICES=devices))
    with pytest.raises(LayoutError, match="the input_mirror array places MN12A, MN12B, MN2"):
        build_layout(short)


# frame height

def test_chain_height_is_the_greatest_need_rounded_up(small, large, height):
    needs = [fold_stage.needed_height(design) for design in (small, large)]
    assert needs[0] != needs[1]
    expected = math.ceil(max(needs) / fold_stage.HEIGHT_GRID) * fold_stage.HEIGHT_GRID
    assert height == expected
    assert chain_height([large, small]) == expected


def test_height_on_the_grid_stays():
    assert fold_stage._round(213.0) == 213.0
    assert fold_stage._round(213.001) == 214.0


def test_chain_stages_abut_at_one_height(small, large, height):
    for design in (small, large):
        layout = build_layout(design, height)
        frame = layout.top_cells()[0].dbbox()
        assert frame.bottom == 0 and frame.top == pytest.approx(height)
        if design is large:
            assert frame.width() <= fold_stage.ASPECT * frame.height()


def test_need_picks_least_area_within_the_aspect_in_either_order():
    square = SimpleNamespace(height=100.0, width=150.0)
    tall = SimpleNamespace(height=300.0, width=60.0)
    flat = SimpleNamespace(height=50.0, width=250.0)
    for plans in ([square, tall, flat], [flat, tall, square]):
        assert fold_stage._need(plans) == 100.0


def test_need_takes_the_least_ratio_when_no_plan_is_shaped():
    wide = SimpleNamespace(height=10.0, width=100.0)
    wider = SimpleNamespace(height=10.0, width=300.0)
    for plans in ([wide, wider], [wider, wide]):
        assert fold_stage._need(plans) == 10.0


def test_design_taller_than_the_frame_stops(small):
    least = min(plan.height for plan in fold_stage._plans(small))
    build_layout(small, math.ceil(least))
    with pytest.raises(LayoutError, match=f"needs {least:.1f} um, more than the frame height"):
        build_layout(small, math.floor(least * 10) / 10 - 0.1)


def test_chain_of_two_kinds_of_cell_stops(small):
    other = dict(small, cell="fold_gm")
    with pytest.raises(LayoutError, match="one kind of cell"):
        chain_height([small, other])


def test_cli_frame_builds_at_the_chain_height(tmp_path, height):
    output = tmp_path / "small.gds"
    assert main(["layout", str(SMALL), "-o", str(output), "--frame", str(LARGE)]) == 0
    layout = db.Layout()
    layout.read(str(output))
    assert layout.top_cell().dbbox().height() == pytest.approx(height)


@pytest.mark.parametrize("frame", ["missing.json", "garbled.json"])
def test_cli_refuses_a_bad_frame_design(tmp_path, capsys, frame):
    (tmp_path / "garbled.json").write_text("{\"kit\": ")
    output = tmp_path / "small.gds"
    assert main(["layout", str(SMALL), "-o", str(output), "--frame", str(tmp_path / frame)]) != 0
    assert frame in capsys.readouterr().err
    assert not output.exists()


# wells

def test_cli_wells_report_matches_the_drawn_nwell(tmp_path, small):
    output, report = tmp_path / "small.gds", tmp_path / "small.wells.json"
    assert main(["layout", str(SMALL), "-o", str(output), "--wells", str(report)]) == 0
    wells = json.loads(report.read_text())
    assert wells["cell"] == small["name"]
    assert wells["written_by"].startswith("python -m chafold layout ")
    layout = db.Layout()
    layout.read(str(output))
    drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(31, 0))).merged()
    assert len(wells["wells"]) == drawn.count()
    assert sum(well["area_um2"] for well in wells["wells"]) == pytest.approx(drawn.area() * layout.dbu**2)
    assert sum(well["perimeter_um"] for well in wells["wells"]) == pytest.approx(drawn.perimeter() * layout.dbu)
    bulks = {device.bulk for device in small["circuit"].DEVICES if device.kind == "pmos"}
    assert {well["net"] for well in wells["wells"]} == bulks
    tied = [well["net"] for well in wells["wells"] if well["net"] != "VDD"]
    assert sorted(tied) == sorted(bulks - {"VDD"})


def well_blocks(tech, offsets, wells=("A", "B")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    nwell = layout.layer(*tech.layers["nwell"])
    placed = []
    for index, (dx, net) in enumerate(zip(offsets, wells)):
        cell = layout.create_cell(f"block_{index}")
        cell.shapes(nwell).insert(db.DBox(0, 0, 10, 10))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(dx, 0))))
        placed.append((SimpleNamespace(name=cell.name, cell=cell, well=net), dx, 0.0))
    return layout, top, placed, nwell


def test_wells_apart_are_reported_each_with_its_net(small):
    layout, top, placed, nwell = well_blocks(get_tech(small["kit"]), (0.0, 12.0))
    wells = drawn_wells(layout, top, placed, nwell)
    assert [(well.net, well.area_um2, well.perimeter_um) for well in wells] == [("A", 100.0, 40.0), ("B", 100.0, 40.0)]
    assert wells[1].box_um == (12.0, 0.0, 22.0, 10.0)


@pytest.mark.parametrize("offsets, nets", [((0.0, 10.0), ("A", "B")), ((0.0, 5.0), ("A", "A")), ((0.0, 12.0), ("A", None))])
def test_touching_or_netless_wells_stop(small, offsets, nets):
    layout, top, placed, nwell = well_blocks(get_tech(small["kit"]), offsets, nets)
    with pytest.raises(LayoutError):
        drawn_wells(layout, top, placed, nwell)


def test_nwell_outside_the_blocks_stops(small):
    layout, top, placed, nwell = well_blocks(get_tech(small["kit"]), (0.0, 12.0))
    top.shapes(nwell).insert(db.DBox(30, 0, 31, 1))
    with pytest.raises(LayoutError, match="outside"):
        drawn_wells(layout, top, placed, nwell)


# dummies

def test_dummies_take_the_finger_width_and_length_of_their_neighbours():
    units = [Unit("A", "nmos", 30.0, 8.0, 3, ("D", "G", "S")), Unit("B", "nmos", 50.0, 9.5, 5, ("D", "G", "S"))]
    below, row, above = array_rows("probe", units)
    assert row[0].width == row[0].fingers * 10.0 and row[0].length == 8.0
    assert row[-1].width == row[-1].fingers * 10.0 and row[-1].length == 9.5
    for dummies in (below, above):
        assert [(u.width, u.length, u.fingers) for u in dummies] == [(u.width, u.length, u.fingers) for u in row]
        assert all(u.nets is None for u in dummies)


# folded arrays

def test_fold_keeps_the_order_and_every_finger():
    units = [Unit("B", "nmos", 70.0, 8.0, 7, ("D", "G", "S")), Unit("A", "nmos", 50.0, 8.0, 5, ("D", "G", "S"))]
    rows = fold(units, 3)
    assert [[u.name for u in row] for row in rows] == [["B_r1", "A_r1"], ["B_r2", "A_r2"], ["B_r3", "A_r3"]]
    assert [sum(row[0].fingers for row in rows), sum(row[1].fingers for row in rows)] == [7, 5]
    assert [row[0].fingers for row in rows] == [3, 2, 2]
    assert all(u.width == pytest.approx(10.0 * u.fingers) for row in rows for u in row)


def test_row_count_folds_just_past_the_limit(small):
    pcells, tech = PCells(small["kit"], "probe"), get_tech(small["kit"])
    letters, patterns = fold_stage.ARRAYS["input_mirror"]
    devices = [d for d in small["circuit"].DEVICES if d.role == "input_mirror"]
    units = mirror_units(devices, small["devices"], letters, patterns[0])
    one_row = block_width(pcells, tech, array_rows("probe", units))
    assert row_count(pcells, tech, units, one_row) == 1
    assert row_count(pcells, tech, units, one_row - 0.01) == 2


def test_row_count_stops_at_one_finger_a_row(small):
    pcells, tech = PCells(small["kit"], "probe"), get_tech(small["kit"])
    units = [Unit("A", "nmos", 20.0, 4.0, 2, ("D", "G", "S")), Unit("B", "nmos", 30.0, 4.0, 3, ("D", "G", "S"))]
    assert row_count(pcells, tech, units, 1.0) == 2

