import json
from collections import Counter
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from chafold import bias, stage
from chafold.design import load_design
from chafold.kit import get_kit
from chafold.layout import BUILDERS, build_layout
from chafold.layout.blocks import LayoutError
from chafold.layout.fold_bias import bus_heights, centroid_offsets, ibias_mirror, matched_groups, mirror_devices, \
    mirror_pattern
from chafold.layout.fold_stage import buses
from chafold.layout.pcells import PCells
from chafold.layout.tech import get_tech
from tests.test_layout_frontend import check_thick_oxide, labels, tap_rings

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sized" / "fold6_bias.json"
KIT = get_kit("ihp-sg13g2")
TECH = get_tech(KIT)


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def layout(design):
    return build_layout(design)


@pytest.fixture(scope="module")
def mirror(design):
    # the PCell library owns the layout, so it is kept alive with the array
    pcells = PCells(design["kit"], design["name"])
    return pcells, ibias_mirror(pcells, TECH, design)


def cut_design(tmp_path, classes):
    """The fold6 design cut down to the first stage classes, as the sizer would write it for them."""
    data = json.loads(DESIGN.read_text())
    circuit = bias.circuit(bias.structure_name(bias.CLASSES[:classes]))
    data["structure"] = circuit.STRUCTURE
    data["devices"] = {device.name: data["devices"][device.name] for device in circuit.DEVICES}
    path = tmp_path / f"fold6_bias_{classes}.json"
    path.write_text(json.dumps(data))
    return load_design(path)


# centroid pattern

def test_pattern_keeps_every_finger_and_rows_of_one_length():
    counts = {"A": 22, "B": 13, "C": 13, "D": 13, "E": 13}
    pattern = mirror_pattern(counts)
    assert len(pattern) == 2 and len(pattern[0]) == len(pattern[1]) == 37
    assert Counter("".join(pattern)) == counts


def test_even_groups_sit_on_the_centre_and_odd_ones_next_to_it():
    counts = {"A": 22, "B": 13, "C": 13, "D": 13, "E": 13}
    offsets = centroid_offsets(mirror_pattern(counts))
    assert offsets["A"] == pytest.approx((0.0, 0.0))
    for letter in "BCDE":
        dx, dy = offsets[letter]
        assert abs(dx) <= 1 / 13 + 1e-12 and abs(dy) == pytest.approx(0.5 / 13)


def test_two_odd_groups_fill_the_middle_of_both_rows():
    pattern = mirror_pattern({"A": 4, "B": 3, "C": 2, "D": 5})
    assert len(pattern[0]) == len(pattern[1]) == 7
    assert pattern[0][3] == "B" and pattern[1][3] == "D"


@pytest.mark.parametrize("counts", [{"A": 4, "B": 3}, {"A": 22, "B": 13, "C": 13, "D": 13}, {"A": 3, "B": 3, "C": 3}])
def test_odd_count_of_odd_groups_makes_the_lower_row_one_longer(counts):
    lower, upper = mirror_pattern(counts)
    assert len(lower) == len(upper) + 1
    assert Counter(lower + upper) == counts
    for letter, (dx, dy) in centroid_offsets([lower, upper]).items():
        assert abs(dx) * counts[letter] <= 2 and abs(dy) * counts[letter] <= 0.5


def test_group_without_a_finger_stops():
    with pytest.raises(LayoutError):
        mirror_pattern({"A": 0, "B": 2})


@pytest.mark.parametrize("pattern", [["ABBA", "AB"], ["ABBA", "AAABBA"], []])
def test_offsets_of_rows_two_apart_or_missing_stop(pattern):
    with pytest.raises(LayoutError):
        centroid_offsets(pattern)


def test_rows_one_apart_are_centred_on_each_other():
    assert centroid_offsets(["ABA", "BB"]) == {"A": (0.0, -0.5), "B": (0.0, 1 / 6)}


# grouping

def test_copies_of_the_first_vbp_stack_form_one_group(design):
    groups = {tuple(device.name for device in group) for group in matched_groups(design)}
    copies = ("MPB1_A", "MPB2_A", "MPN1_A", "MPN2_A", "MPN1_B", "MPN2_B", "MPN1_C", "MPN2_C", "MPK")
    assert copies in groups
    assert ("MPB1_B", "MPB2_B") in groups and ("MNVB_A",) in groups


def test_groups_split_on_length_and_gate():
    devices = (stage.Device("M1", "pmos", "D1", "G", "VDD", "VDD", "copy"),
               stage.Device("M2", "pmos", "D2", "G", "VDD", "VDD", "copy"),
               stage.Device("M3", "pmos", "D3", "H", "VDD", "VDD", "copy"))
    sizes = {"M1": {"w_um": 2.0, "l_um": 1.0, "ng": 1}, "M2": {"w_um": 2.0, "l_um": 2.0, "ng": 1},
             "M3": {"w_um": 2.0, "l_um": 1.0, "ng": 1}}
    design = {"devices": sizes, "circuit": SimpleNamespace(DEVICES=devices)}
    assert [[device.name for device in group] for group in matched_groups(design)] == [["M1"], ["M2"], ["M3"]]


def test_pmos_off_the_supply_stops():
    device = stage.Device("M1", "pmos", "D", "G", "S", "NW", "copy")
    design = {"devices": {"M1": {"w_um": 2.0, "l_um": 1.0, "ng": 1}}, "circuit": SimpleNamespace(DEVICES=(device,))}
    with pytest.raises(LayoutError):
        matched_groups(design)


def test_every_device_is_drawn_once(design):
    grouped = [device.name for group in matched_groups(design) for device in group]
    mirrored = [device.name for device in mirror_devices(design)]
    assert sorted(grouped + mirrored) == sorted(device.name for device in design["circuit"].DEVICES)


def test_mirror_without_its_reference_stops(design):
    devices = tuple(replace(device, role="reference_out") if device.role == "reference" else device
                    for device in design["circuit"].DEVICES)
    broken = {**design, "circuit": SimpleNamespace(**{**vars(design["circuit"]), "DEVICES": devices})}
    with pytest.raises(LayoutError):
        mirror_devices(broken)


# IBIAS mirror

def test_mirror_holds_one_unit_a_finger(design, mirror):
    _, mirror = mirror
    counts = Counter(unit.group for unit in mirror.units)
    assert counts == {device.name: design["devices"][device.name]["ng"] for device in mirror_devices(design)}


def test_mirror_groups_centre_within_one_pitch_over_their_count(design, mirror):
    _, mirror = mirror
    boxes = [unit.box for unit in mirror.units]
    middle = db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                     max(b.right for b in boxes), max(b.top for b in boxes)).center()
    pitch = sorted({round(b.left, 4) for b in boxes if b.bottom == boxes[0].bottom})
    column = pitch[1] - pitch[0]
    for name, count in Counter(unit.group for unit in mirror.units).items():
        own = [unit.box.center() for unit in mirror.units if unit.group == name]
        x = sum(point.x for point in own) / count
        assert abs(x - middle.x) <= column / count + 1e-3


def test_mirror_rows_end_in_full_size_dummies(mirror):
    _, mirror = mirror
    holder = next(inst for inst in mirror.cell.each_inst() if inst.cell.name.endswith("_mirror_devices"))
    instances = list(holder.cell.each_inst())
    rows = Counter(round(inst.dbbox().bottom, 3) for inst in instances)
    assert len(rows) == 4 and set(rows.values()) == {39}
    assert len({(round(inst.dbbox().width(), 3), round(inst.dbbox().height(), 3)) for inst in instances}) == 1


# cell

def test_bias_cell_is_registered():
    assert bias.CELL in BUILDERS


def test_cell_has_one_top_cell_with_every_port_labelled(design, layout):
    assert [cell.name for cell in layout.top_cells()] == [design["name"]]
    assert set(labels(layout, "metal3.label")) == set(design["circuit"].PORTS)


def test_first_class_buses_run_at_the_stage_heights(design, layout):
    found = labels(layout, "metal3.label")
    for name, y in buses(stage.PORTS)[0].items():
        assert found[bias.bus(name, design["circuit"].CLASSES[0])].y == pytest.approx(y)


def test_other_buses_keep_clear_of_the_residue_track(design, layout):
    residue = buses(stage.PORTS)[1]
    found = labels(layout, "metal3.label")
    heights = [point.y for port, point in found.items() if port not in ("VDD", "VSS")]
    assert len(set(round(y, 4) for y in heights)) == len(heights)
    assert all(abs(y - residue) > 0.3 for y in heights)


def test_pins_lie_on_the_left_edge(layout):
    box = layout.top_cell().dbbox()
    shapes = list(layout.top_cell().shapes(layout.layer(*TECH.layers["metal3.pin"])).each())
    assert shapes and all(abs(shape.dbbox().left - box.left) < TECH.grid for shape in shapes)


def test_ibias_stops_short_of_the_right_edge(layout):
    y = labels(layout, "metal3.label")["IBIAS"].y
    top = layout.top_cell()
    metal3 = db.Region(top.shapes(layout.layer(*TECH.layers["metal3"]))).merged()
    probe = db.DBox(0, y - 0.01, top.dbbox().right, y + 0.01).to_itype(layout.dbu)
    reach = max(polygon.bbox().right for polygon in (metal3 & db.Region(probe)).each()) * layout.dbu
    assert reach < top.dbbox().width() / 4


def test_thick_oxide_covers_every_gate(layout):
    check_thick_oxide(layout)


def test_cell_ring_is_closed(layout):
    assert len(tap_rings(layout)) == 1


@pytest.mark.parametrize("classes", [1, 2])
def test_shorter_chain_cell_draws_with_its_own_ports(tmp_path, classes):
    design = cut_design(tmp_path, classes)
    layout = build_layout(design)
    assert set(labels(layout, "metal3.label")) == set(design["circuit"].PORTS)
    assert bus_heights(design)["VBN_A"] == pytest.approx(buses(stage.PORTS)[0]["VBN"])


def test_shared_frame_height_is_refused(design):
    with pytest.raises(LayoutError):
        BUILDERS[bias.CELL][0](design, 100.0)
