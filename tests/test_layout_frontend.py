import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from chafold import stage
from chafold.design import load_design
from chafold.kit import get_kit
from chafold.layout import BUILDERS, build_layout, build_layout_wells
from chafold.layout import fold_gm as gm_layout
from chafold.layout.blocks import LayoutError
from chafold.layout.centroid import Device, centroid_pattern, mirror_centroid, spread
from chafold.layout.devices import Terminal
from chafold.layout.fold_ref import copy_names
from chafold.layout.fold_stage import buses
from chafold.layout.pcells import PCells
from chafold.layout.resistors import Resistor, resistor_array, unit_nets, unit_shape
from chafold.layout.tech import get_tech
from chafold.layout.wires import Canvas
from chafold.sizing import sheet_resistance

ROOT = Path(__file__).resolve().parents[1]
PROBES = ROOT / "build" / "frontend_layout"
KIT = get_kit("ihp-sg13g2")
TECH = get_tech(KIT)

# fold_gm's R in two units and fold_ref's 2R in four, at the sizer's rppd width
SPAN_V = 1.5
I_MAX_UA = 47.7318
RPPD_W_UM = 0.5
RESISTOR_ROWS = ["BAB", "BAB"]
RESISTORS = {"A": Resistor("RGM", ("XGM", "YGM")), "B": Resistor("RREF", ("XREF", "YREF"))}

# Each probe mirror is (kind, finger width, length, fingers, devices, gate, source, rail, rows).
# The last one has the kit's least width and length and an odd reference in the middle of its row.
MIRRORS = {
    "n": ("nmos", 2.0, 2.0, 2, [Device("MREF", "G", 4), *(Device(f"MO{k}", f"D{k}", 2) for k in range(1, 5))],
          "G", "S", "VSS", 2),
    "p": ("pmos", 1.5, 3.0, 1, [Device("MPREF", "GP", 2), *(Device(f"MPO{k}", f"DP{k}", 2) for k in range(1, 9))],
          "GP", "SP", "VDD", 1),
    "least": ("nmos", 0.3, 0.45, 1, [Device("MLREF", "GL", 1), *(Device(f"MLO{k}", f"DL{k}", 2) for k in range(1, 4))],
              "GL", "SL", "VSS", 1),
}

PIN_LENGTH = 0.8


def unit_length():
    """Length of one half of R, rounded to the 10 nm that keeps both heads on the grid."""
    resistance = SPAN_V / (I_MAX_UA * 1e-6)
    return round(resistance * RPPD_W_UM / sheet_resistance(KIT, "res_typ") / 2, 2)


# probe cells

def pin(canvas, terminal, metal1=False):
    """A Metal3 pin with its label over a terminal on Metal2, or on Metal1 through a Via1 pad."""
    x, y = terminal.x, terminal.y
    if metal1:
        canvas.via1(x, y)
        canvas.square("metal2", x, y, 0.4)
    canvas.via2(x, y)
    canvas.vbar("metal3", x, y - PIN_LENGTH / 2, y + PIN_LENGTH / 2, 0.2)
    canvas.box("metal3.pin", x - 0.1, y - PIN_LENGTH / 2, x + 0.1, y + PIN_LENGTH / 2)
    canvas.label("metal3.label", terminal.net, x, y)


def rppd_probe(name="rppd_probe"):
    pcells = PCells(KIT, name)
    array = resistor_array(pcells, TECH, f"{name}_array", RPPD_W_UM, unit_length(), RESISTOR_ROWS, RESISTORS,
                           "VSS", "VSS")
    top = Canvas(pcells.layout, pcells.layout.create_cell(name), TECH)
    top.place(array.cell, 0, 0)
    ports = ("XGM", "YGM", "XREF", "YREF", "VSS")
    for terminal in array.terminals:
        if terminal.net in ports:
            pin(top, terminal)
    return pcells.layout, array, ports


def rppd_schematic(name="rppd_probe"):
    lines = [f"* {name}: rppd array of fold_gm's R and fold_ref's 2R, written by tests/test_layout_frontend.py",
             f".subckt {name} XGM YGM XREF YREF VSS"]
    for row_index, row in enumerate(unit_nets(RESISTOR_ROWS, RESISTORS)):
        for column, (bottom, top) in enumerate(row):
            lines.append(f"XR{row_index + 1}_{column + 1} {bottom} {top} VSS rppd "
                         f"w={RPPD_W_UM:g}u l={unit_length():g}u")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def mirror_probe(name="mirror_probe"):
    pcells = PCells(KIT, name)
    top = Canvas(pcells.layout, pcells.layout.create_cell(name), TECH)
    arrays, y = {}, 0.0
    for side, (kind, width, length, fingers, devices, gate, source, rail, rows) in MIRRORS.items():
        array = mirror_centroid(pcells, TECH, f"{name}_{side}", kind, width, length, fingers, devices, gate, source,
                                rail, rows)
        lift = top.snap(y - array.cell.dbbox().bottom)
        top.place(array.cell, 0, lift)
        for terminal in array.terminals:
            pin(top, Terminal(terminal.net, terminal.x, terminal.y + lift))
        pin(top, Terminal(array.tie.net, array.tie.x, array.tie.y + lift), metal1=True)
        arrays[side] = array
        y = lift + array.cell.dbbox().top + 6.0
    box = top.cell.dbbox()
    top.box("thickox", box.left - 1, box.bottom - 1, box.right + 1, box.top + 1)
    return pcells.layout, arrays


def mirror_schematic(name="mirror_probe"):
    ports, lines = [], []
    for kind, width, length, fingers, devices, gate, source, rail, _ in MIRRORS.values():
        ports += [gate, source, *(device.drain for device in devices[1:])]
        model = {"nmos": KIT.nmos_model, "pmos": KIT.pmos_model}[kind]
        for device in devices:
            lines.append(f"X{device.name} {device.drain} {gate} {source} {rail} {model} "
                         f"w={width * fingers * device.units:g}u l={length:g}u ng={fingers * device.units}")
    return "\n".join([f"* {name}: NMOS and PMOS centroid mirrors, written by tests/test_layout_frontend.py",
                      f".subckt {name} {' '.join(ports)} VSS VDD", *lines, f".ends {name}"]) + "\n"


def configuration(name):
    return f"""kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
res = "wcs"
vdd = 3.3
temp = 85

[[corner]]
name = "ff"
process = "ff"
res = "bcs"
vdd = 3.3
temp = -40

[[cell]]
name = "{name}"
layout = "build/frontend_layout/{name}.gds"
schematic = "build/frontend_layout/{name}.spice"
parasitics = "c"
"""


@pytest.fixture(scope="module")
def resistors():
    return rppd_probe()


@pytest.fixture(scope="module")
def mirrors():
    return mirror_probe()


def instance_boxes(cell):
    return [instance.dbbox() for instance in cell.each_inst()]


def centre(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def array_centre(boxes):
    frame = db.DBox()
    for box in boxes:
        frame += box
    return frame.center().x, frame.center().y


# patterns

def test_one_row_is_a_palindrome_with_the_odd_group_in_the_middle():
    assert centroid_pattern({"A": 1, "B": 2}, 1) == ["BAB"]
    assert centroid_pattern({"A": 2, "B": 4}, 1) == ["BABBAB"]
    assert centroid_pattern({"A": 3, "B": 2}, 1) == ["ABABA"]


def test_two_rows_are_point_symmetric():
    first, second = centroid_pattern({"A": 4, "B": 2, "C": 2}, 2)
    assert second == first[::-1]
    assert Counter(first) == {"A": 2, "B": 1, "C": 1}


@pytest.mark.parametrize("counts, rows", [({"A": 1, "B": 1}, 1), ({"A": 2, "B": 3}, 2), ({"A": 2}, 3),
                                           ({"A": 0, "B": 2}, 1)])
def test_pattern_that_cannot_centre_stops(counts, rows):
    with pytest.raises(LayoutError):
        centroid_pattern(counts, rows)


def test_spread_interleaves_in_either_order():
    assert spread({"A": 2, "B": 2}) == "ABAB"
    assert spread({"B": 2, "A": 2}) == "BABA"
    assert Counter(spread({"A": 1, "B": 3})) == {"A": 1, "B": 3}


# wiring plan

def test_series_units_chain_from_end_to_end():
    nets = unit_nets(["BAB", "BAB"], RESISTORS)
    chains = {}
    for row in nets:
        for letter, pair in zip("BAB", row):
            chains.setdefault(letter, []).append(pair)
    for letter, pairs in chains.items():
        ends = Counter(net for pair in pairs for net in pair)
        first, last = RESISTORS[letter].ends
        assert ends[first] == ends[last] == 1
        assert all(count == 2 for net, count in ends.items() if net not in (first, last))
        assert len(pairs) == {"A": 2, "B": 4}[letter]


def test_single_units_keep_their_own_ends():
    plan = {"A": Resistor("R1", ("P", "Q")), "B": Resistor("R2", ("U", "V"))}
    assert unit_nets(["AB"], plan) == [[("P", "Q"), ("U", "V")]]


@pytest.mark.parametrize("rows", [["BAC"], ["BB"]])
def test_plan_and_rows_that_disagree_stop(rows):
    with pytest.raises(LayoutError):
        unit_nets(rows, RESISTORS)


def test_rows_of_two_lengths_stop():
    with pytest.raises(LayoutError, match="one length"):
        resistor_array(PCells(KIT, "uneven"), TECH, "uneven", RPPD_W_UM, 2.0, ["BAB", "BA"], RESISTORS, "VSS", "VSS")


# rppd array geometry

def test_unit_length_follows_the_sheet_resistance():
    assert sheet_resistance(KIT, "res_typ") == 260.0
    assert unit_length() == pytest.approx(1.5 / 47.7318e-6 * 0.5 / 260.0 / 2, abs=0.005)
    assert unit_length() == pytest.approx(30.22)
    assert unit_shape(PCells(KIT, "probe"), RPPD_W_UM, unit_length()).head > unit_length()


def test_rppd_array_holds_every_unit_and_its_dummies(resistors):
    layout, array, _ = resistors
    boxes = instance_boxes(array.cell)
    assert len(boxes) == len(array.units) == sum(len(row) + 2 for row in RESISTOR_ROWS)
    drawn = sorted((round(box.left, 3), round(box.bottom, 3)) for box in boxes)
    listed = sorted((round(unit.box.left, 3), round(unit.box.bottom, 3)) for unit in array.units)
    assert drawn == listed
    assert Counter(unit.group for unit in array.units) == {"RGM": 2, "RREF": 4, None: 4}


def test_rppd_rows_end_in_dummies(resistors):
    _, array, _ = resistors
    for row in range(len(RESISTOR_ROWS)):
        units = sorted((unit for unit in array.units if unit.row == row), key=lambda unit: unit.box.left)
        assert units[0].group is None and units[-1].group is None
        assert all(unit.group is not None for unit in units[1:-1])


def test_rppd_groups_share_the_array_centre(resistors):
    _, array, _ = resistors
    middle = array_centre(instance_boxes(array.cell))
    for group in ("RGM", "RREF"):
        found = centre([unit.box for unit in array.units if unit.group == group])
        assert found == pytest.approx(middle, abs=TECH.grid)


def test_rppd_array_sits_inside_its_ring(resistors):
    layout, array, _ = resistors
    inside = array.outer.enlarged(-TECH.tap_width, -TECH.tap_width)
    assert all(unit.box.inside(inside) for unit in array.units)
    taps = list(db.Region(array.cell.begin_shapes_rec(layout.layer(*TECH.layers["activ"]))).merged().each())
    assert len(taps) == 1 and taps[0].holes() == 1


def test_rppd_ports_are_labelled(resistors):
    layout, _, ports = resistors
    top = layout.cell("rppd_probe")
    texts = {shape.text_string for shape in top.shapes(layout.layer(*TECH.layers["metal3.label"])).each()}
    assert texts == set(ports)


# mirror array geometry

@pytest.mark.parametrize("side", MIRRORS)
def test_mirror_holds_every_unit_with_full_size_dummies(mirrors, side):
    array, devices, rows = mirrors[1][side], MIRRORS[side][4], MIRRORS[side][8]
    assert Counter(unit.group for unit in array.units) == {d.name: d.units for d in devices}
    boxes = instance_boxes(next(array.cell.each_inst()).cell)
    per_row = sum(d.units for d in devices) // rows + 2
    assert len(boxes) == per_row * (rows + 2)
    assert len({(round(box.width(), 3), round(box.height(), 3)) for box in boxes}) == 1


@pytest.mark.parametrize("side", MIRRORS)
def test_mirror_rows_end_in_dummies(mirrors, side):
    array = mirrors[1][side]
    boxes = instance_boxes(next(array.cell.each_inst()).cell)
    for row in {unit.row for unit in array.units}:
        bottom = next(unit.box.bottom for unit in array.units if unit.row == row)
        lefts = sorted(box.left for box in boxes if box.bottom == pytest.approx(bottom))
        units = sorted(unit.box.left for unit in array.units if unit.row == row)
        assert lefts[0] < units[0] and lefts[-1] > units[-1]
        assert len(lefts) == len(units) + 2


@pytest.mark.parametrize("side", MIRRORS)
def test_mirror_groups_share_the_array_centre(mirrors, side):
    array, devices = mirrors[1][side], MIRRORS[side][4]
    middle = array_centre(instance_boxes(next(array.cell.each_inst()).cell))
    for device in devices:
        found = centre([unit.box for unit in array.units if unit.group == device.name])
        assert found == pytest.approx(middle, abs=TECH.grid)


@pytest.mark.parametrize("outputs", [0, 9])
def test_mirror_outside_one_to_eight_outputs_stops(outputs):
    devices = [Device("MREF", "G", 2), *(Device(f"MO{k}", f"D{k}", 2) for k in range(outputs))]
    with pytest.raises(LayoutError, match=f"1 to 8 outputs, not {outputs}"):
        mirror_centroid(PCells(KIT, "probe"), TECH, "probe", "nmos", 1.0, 1.0, 1, devices, "G", "S", "VSS")


def test_mirror_exposes_gate_source_and_every_drain(mirrors):
    arrays = mirrors[1]
    assert [t.net for t in arrays["n"].terminals] == ["G", "S", "D1", "D2", "D3", "D4"]
    assert [t.net for t in arrays["p"].terminals] == ["GP", "SP", *(f"DP{k}" for k in range(1, 9))]
    assert arrays["p"].well == "VDD" and arrays["n"].well is None


def test_odd_reference_takes_the_middle_of_its_row(mirrors):
    units = sorted(mirrors[1]["least"].units, key=lambda unit: unit.box.left)
    assert units[len(units) // 2].group == "MLREF"


# probe files for signoff

def test_probe_cells_are_written_for_signoff(resistors, mirrors):
    PROBES.mkdir(parents=True, exist_ok=True)
    resistors[0].write(str(PROBES / "rppd_probe.gds"))
    mirrors[0].write(str(PROBES / "mirror_probe.gds"))
    (PROBES / "rppd_probe.spice").write_text(rppd_schematic())
    (PROBES / "mirror_probe.spice").write_text(mirror_schematic())
    for name in ("rppd_probe", "mirror_probe"):
        (PROBES / f"{name}.toml").write_text(configuration(name))
        layout = db.Layout()
        layout.read(str(PROBES / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]


def test_separate_units_keep_their_own_terminals():
    plan = {"A": Resistor("R1", ("P", "Q")), "B": Resistor("R2", ("U", "V"))}
    array = resistor_array(PCells(KIT, "apart"), TECH, "apart", RPPD_W_UM, 4.0, ["AB"], plan, "VDUM", "VSS")
    assert sorted(t.net for t in array.terminals) == ["P", "Q", "U", "V", "VDUM"]
    assert array.tie.net == "VSS"
    assert [unit.group for unit in sorted(array.units, key=lambda unit: unit.box.left)] == [None, "R1", "R2", None]


# fold_gm and fold_ref cells

DESIGNS = ROOT / "designs" / "sized"


@pytest.fixture(scope="module")
def gm():
    design = load_design(DESIGNS / "fold6_gm.json")
    return design, build_layout(design)


@pytest.fixture(scope="module")
def ref():
    design = load_design(DESIGNS / "fold6_ref.json")
    return design, build_layout(design)


def labels(layout, layer):
    top = layout.top_cell()
    return {shape.text_string: shape.text.position().to_dtype(layout.dbu)
            for shape in top.shapes(layout.layer(*TECH.layers[layer])).each() if shape.is_text()}


def placed_units(layout, suffix):
    """Every rppd or device instance of the one child cell named ...suffix, in top cell coordinates."""
    top = layout.top_cell()
    holder = next(inst for inst in top.each_inst() if inst.cell.name.endswith(suffix))
    return holder, [inst.dbbox().transformed(holder.dcplx_trans) for inst in holder.cell.each_inst()]


def test_frontend_cells_are_registered():
    assert {"fold_gm", "fold_ref"} <= set(BUILDERS)


@pytest.mark.parametrize("which", ["gm", "ref"])
def test_cell_has_one_top_cell_with_every_port_labelled(request, which):
    design, layout = request.getfixturevalue(which)
    assert [cell.name for cell in layout.top_cells()] == [design["name"]]
    found = set(labels(layout, "metal3.label")) | set(labels(layout, "metal4.label"))
    assert found == set(design["circuit"].PORTS)


@pytest.mark.parametrize("which", ["gm", "ref"])
def test_pins_lie_on_the_cell_edge(request, which):
    design, layout = request.getfixturevalue(which)
    box = layout.top_cell().dbbox()
    for layer in ("metal3.pin", "metal4.pin"):
        for shape in layout.top_cell().shapes(layout.layer(*TECH.layers[layer])).each():
            pin_box = shape.dbbox()
            assert min(abs(pin_box.left - box.left), abs(pin_box.right - box.right),
                       abs(pin_box.top - box.top)) < TECH.grid


def test_iout_meets_the_stage_input(gm):
    _, layout = gm
    iout = labels(layout, "metal3.label")["IOUT"]
    width = layout.top_cell().dbbox().right
    assert iout.y == pytest.approx(buses(stage.PORTS)[1])
    assert iout.x == pytest.approx(width - 0.1)


def test_bias_buses_run_at_the_stage_heights(gm, ref):
    stage_buses = buses(stage.PORTS)[0]
    for _, layout in (gm, ref):
        found = labels(layout, "metal3.label")
        for net in ("VBN", "VBP", "VCN", "VCP"):
            assert found[net].y == pytest.approx(stage_buses[net])


def test_reference_outputs_leave_the_top_in_stage_order(ref):
    design, layout = ref
    found = labels(layout, "metal4.label")
    names = [f"IREF{k}" for k in range(1, design["stages"] + 1)]
    xs = [found[name].x for name in names]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    height = layout.top_cell().dbbox().top
    assert all(found[name].y == pytest.approx(height - 0.1) for name in names)


def check_thick_oxide(layout):
    top = layout.top_cell()
    gates = db.Region(top.begin_shapes_rec(layout.layer(*TECH.layers["gatpoly"]))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*TECH.layers["activ"])))
    oxide = db.Region(top.begin_shapes_rec(layout.layer(*TECH.layers["thickox"])))
    assert not gates.is_empty()
    assert (gates - oxide).is_empty()


def tap_rings(layout):
    """The closed tap rings drawn in the top cell itself."""
    taps = db.Region(layout.top_cell().shapes(layout.layer(*TECH.layers["activ"]))).merged()
    return [polygon for polygon in taps.each() if polygon.holes() == 1]


@pytest.mark.parametrize("which", ["gm", "ref"])
def test_thick_oxide_covers_every_gate(request, which):
    check_thick_oxide(request.getfixturevalue(which)[1])


@pytest.mark.parametrize("which", ["gm", "ref"])
def test_cell_ring_is_closed(request, which):
    _, layout = request.getfixturevalue(which)
    rings = tap_rings(layout)
    assert len(rings) == 1
    assert rings[0].bbox().to_dtype(layout.dbu).width() == pytest.approx(layout.top_cell().dbbox().width() - 2 * 0.75)


def test_both_cells_draw_the_same_resistor_array(gm, ref):
    _, gm_boxes = placed_units(gm[1], "_rppd")
    _, ref_boxes = placed_units(ref[1], "_rppd")
    assert len(gm_boxes) == len(ref_boxes) == sum(len(row) + 2 for row in gm_layout.RESISTOR_ROWS)
    origin = [min(box.left for box in boxes) for boxes in (gm_boxes, ref_boxes)], \
        [min(box.bottom for box in boxes) for boxes in (gm_boxes, ref_boxes)]
    shapes = [sorted((round(box.left - left, 3), round(box.bottom - bottom, 3), round(box.width(), 3),
                      round(box.height(), 3)) for box in boxes)
              for boxes, left, bottom in zip((gm_boxes, ref_boxes), *origin)]
    assert shapes[0] == shapes[1]


def test_resistor_plan_centres_every_resistor():
    for letter in gm_layout.RESISTOR_PLAN:
        places = [(row_index, column) for row_index, row in enumerate(gm_layout.RESISTOR_ROWS)
                  for column, found in enumerate(row) if found == letter]
        rows = sum(p[0] for p in places) / len(places)
        columns = sum(p[1] for p in places) / len(places)
        assert (rows, columns) == ((len(gm_layout.RESISTOR_ROWS) - 1) / 2, (len(gm_layout.RESISTOR_ROWS[0]) - 1) / 2)


def test_resistor_units_follow_the_design(gm):
    design, layout = gm
    holder, _ = placed_units(layout, "_rppd")
    lengths = {cell.name for cell in layout.each_cell() if "_rppd_w" in cell.name}
    half = round(design["devices"]["RX"]["l_um"] / 2, 2)
    assert lengths == {f"{design['name']}_rppd_w0p5_l{half:g}".replace(".", "p")}


def test_copy_array_is_common_centroid_with_full_size_dummies(ref):
    design, layout = ref
    holder, boxes = placed_units(layout, "_centroid")
    devices = next(inst for inst in holder.cell.each_inst())
    row = sorted((inst.dbbox() for inst in devices.cell.each_inst()), key=lambda box: (box.bottom, box.left))
    bottoms = sorted({round(box.bottom, 3) for box in row})
    assert len(bottoms) == 3
    middle = [box for box in row if round(box.bottom, 3) == bottoms[1]]
    assert len(middle) == 2 * len(copy_names(design)) + 2
    tallest = max(box.height() for box in row)
    assert all(box.height() == pytest.approx(tallest, abs=0.05) for box in row)
    assert all(box.width() == pytest.approx(middle[0].width(), abs=0.05) for box in row)


def test_gm_cell_refuses_a_shared_frame(gm):
    design, _ = gm
    with pytest.raises(LayoutError, match="own height"):
        build_layout(design, 100.0)


def test_unequal_reference_units_stop(tmp_path):
    data = json.loads((DESIGNS / "fold6_ref.json").read_text())
    data["devices"]["RX2"]["l_um"] *= 1.5
    path = tmp_path / "fold6_ref.json"
    path.write_text(json.dumps(data))
    with pytest.raises(LayoutError, match="differ in size"):
        build_layout(load_design(path))


def test_dummy_letter_without_a_dummy_net_stops():
    with pytest.raises(LayoutError, match="no dummy net"):
        unit_nets(["AB"], {"A": Resistor("R1", ("P", "Q")), "B": None})


def test_dummy_letter_takes_the_dummy_net():
    assert unit_nets(["AB"], {"A": Resistor("R1", ("P", "Q")), "B": None}, "VSS") == [[("P", "Q"), ("VSS", "VSS")]]


def test_right_edge_takes_one_port():
    with pytest.raises(LayoutError, match="one port at most"):
        gm_layout.bus_heights(gm_layout.Edges(through=(), left=(), right=("IOUT", "VIN")))


def test_wells_of_the_cells_carry_their_nets():
    design = load_design(DESIGNS / "fold6_gm.json")
    _, wells = build_layout_wells(design)
    assert {well.net for well in wells} == {"VDD", "TP1"}
