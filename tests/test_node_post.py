import re
from pathlib import Path

import numpy as np
import pytest

from chafold import node_post
from tests.cases import node_tables as tables

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stage_nodes.sp"
NODE = ("E", 0)
TAG = "e_0"


def run(argv, capsys):
    code = node_post.main([str(item) for item in argv])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    values["_notes"] = [line for line in captured.out.splitlines() if line.startswith("note:")]
    return code, values, captured.err


def figures(folder, capsys, *options):
    code, values, _ = run([folder, *options], capsys)
    assert code == 0
    return values


def fails(argv, capsys):
    code, _, err = run(argv, capsys)
    assert code == 2
    assert err.startswith("chafold.node_post:")


def test_single_pole_node(tmp_path, capsys):
    tables.write_run(tmp_path)
    values = figures(tmp_path, capsys)
    assert values[f"{TAG}_g_us"] == pytest.approx(tables.CONDUCTANCE * 1e6)
    assert values[f"{TAG}_c_lf_pf"] == pytest.approx(tables.CAPACITANCE * 1e12)
    assert values[f"{TAG}_c_pf"] == pytest.approx(tables.CAPACITANCE * 1e12)
    tau_ns = tables.CAPACITANCE / tables.CONDUCTANCE * 1e9
    assert values[f"{TAG}_tau_ns"] == pytest.approx(tau_ns)
    assert values[f"{TAG}_tau_pole_ns"] == pytest.approx(tau_ns, rel=0.01)
    assert values[f"{TAG}_pole_mhz"] == pytest.approx(1e3 / (2 * np.pi * tau_ns), rel=0.01)
    assert values[f"{TAG}_band_mhz"] < node_post.BAND_TOP_HZ * 1e-6


def test_every_node_and_residue_is_reported(tmp_path, capsys):
    tables.write_run(tmp_path)
    values = figures(tmp_path, capsys)
    for node in node_post.NODES:
        for residue in node_post.RESIDUES_UA:
            assert f"{node.lower()}_{residue:g}_c_pf" in values


def test_decade_just_inside_flatness(tmp_path, capsys):
    tables.write_run(tmp_path, {NODE: tables.ramp(0.99 * node_post.FLATNESS)})
    values = figures(tmp_path, capsys)
    assert f"{TAG}_c_lf_pf" in values
    assert f"{TAG}_c_pf" in values


def test_decade_just_past_flatness(tmp_path, capsys):
    tables.write_run(tmp_path, {NODE: tables.ramp(1.01 * node_post.FLATNESS)})
    values = figures(tmp_path, capsys)
    assert f"{TAG}_c_lf_pf" not in values
    assert f"{TAG}_c_pf" not in values
    assert "note: E at r0 0 uA: no flat decade" in values["_notes"]


def test_decade_ending_just_below_band_top():
    frequency, admittance = tables.top_decade_only(0.99 * node_post.BAND_TOP_HZ)
    figures, _ = node_post.node_figures(frequency, admittance)
    assert figures["c_pf"] == pytest.approx(tables.CAPACITANCE * 1e12)


def test_decade_ending_just_above_band_top():
    frequency, admittance = tables.top_decade_only(1.01 * node_post.BAND_TOP_HZ)
    figures, notes = node_post.node_figures(frequency, admittance)
    assert "c_pf" not in figures
    assert "no flat decade" in notes


@pytest.mark.parametrize("lower, upper", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_band_is_the_highest_flat_decade(tmp_path, capsys, lower, upper):
    tables.write_run(tmp_path, {NODE: tables.two_bands(lower, upper)})
    values = figures(tmp_path, capsys)
    assert values[f"{TAG}_c_pf"] == pytest.approx(upper * 1e12)
    assert values[f"{TAG}_c_lf_pf"] == pytest.approx(lower * 1e12)


def test_pole_just_reached(tmp_path, capsys):
    tables.write_run(tmp_path, {NODE: tables.rising_magnitude(1.01 * node_post.POLE_RISE)})
    assert f"{TAG}_pole_mhz" in figures(tmp_path, capsys)


def test_pole_just_missed(tmp_path, capsys):
    tables.write_run(tmp_path, {NODE: tables.rising_magnitude(0.99 * node_post.POLE_RISE)})
    values = figures(tmp_path, capsys)
    assert f"{TAG}_pole_mhz" not in values
    assert "note: E at r0 0 uA: no pole" in values["_notes"]


@pytest.mark.parametrize("extracted, schematic", [(2.1e-12, 1.8e-12), (1.8e-12, 2.1e-12)])
def test_wiring_capacitance_sign_and_size(tmp_path, capsys, extracted, schematic):
    tables.write_run(tmp_path / "extracted", {NODE: tables.single_pole(capacitance=extracted)})
    tables.write_run(tmp_path / "schematic", {NODE: tables.single_pole(capacitance=schematic)})
    values = figures(tmp_path / "extracted", capsys, "--schematic", tmp_path / "schematic")
    assert values[f"{TAG}_wiring_pf"] == pytest.approx((extracted - schematic) * 1e12)
    assert values[f"{TAG}_wiring_lf_pf"] == pytest.approx((extracted - schematic) * 1e12)


def test_wiring_needs_the_same_sweep(tmp_path, capsys):
    tables.write_run(tmp_path / "extracted")
    tables.write_run(tmp_path / "schematic", frequency=tables.FREQUENCY * 1.1)
    fails([tmp_path / "extracted", "--schematic", tmp_path / "schematic"], capsys)


def test_netlist_capacitors_summed_by_net(tmp_path, capsys):
    tables.write_run(tmp_path)
    netlist = tmp_path / "cells.spice"
    tables.write_netlist(netlist, [("e", "VSS", "1.5e-15"), ("IIN", "E", "0.5f"), ("e", "e", "1pF")])
    values = figures(tmp_path, capsys, "--netlist", netlist)
    assert values["e_netlist_pf"] == pytest.approx(1.002)
    assert values["iin_netlist_pf"] == pytest.approx(0.0005)
    assert values["win_netlist_pf"] == 0


@pytest.mark.parametrize("value", ["1.5x", "p", "1..5f"])
def test_garbled_capacitor_fails(tmp_path, capsys, value):
    tables.write_run(tmp_path)
    netlist = tmp_path / "cells.spice"
    tables.write_netlist(netlist, [("e", "VSS", value)])
    fails([tmp_path, "--netlist", netlist], capsys)


def test_netlist_without_capacitors_fails(tmp_path, capsys):
    tables.write_run(tmp_path)
    netlist = tmp_path / "cells.spice"
    tables.write_netlist(netlist, [])
    fails([tmp_path, "--netlist", netlist], capsys)


def test_missing_netlist_fails(tmp_path, capsys):
    tables.write_run(tmp_path)
    fails([tmp_path, "--netlist", tmp_path / "absent.spice"], capsys)


def test_missing_table_fails(tmp_path, capsys):
    tables.write_run(tmp_path)
    node_post.table_path(tmp_path, "WIN", 10).unlink()
    fails([tmp_path], capsys)


def test_garbled_table_fails(tmp_path, capsys):
    tables.write_run(tmp_path)
    path = node_post.table_path(tmp_path, "VGP", 20)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails([tmp_path], capsys)


def test_wrong_columns_fail(tmp_path, capsys):
    tables.write_run(tmp_path)
    path = node_post.table_path(tmp_path, "IIN", 0)
    tables.write_table(path, tables.FREQUENCY, tables.single_pole(), names=("frequency", "real(z)", "imag(z)"))
    fails([tmp_path], capsys)


def test_short_table_fails(tmp_path, capsys):
    tables.write_run(tmp_path)
    path = node_post.table_path(tmp_path, "IIN", 0)
    tables.write_table(path, tables.FREQUENCY[:2], tables.single_pole()[:2])
    fails([tmp_path], capsys)


def test_falling_frequency_fails(tmp_path, capsys):
    tables.write_run(tmp_path)
    path = node_post.table_path(tmp_path, "IIN", 0)
    tables.write_table(path, tables.FREQUENCY[::-1], tables.single_pole())
    fails([tmp_path], capsys)


def test_deck_matches_the_post_script():
    deck = DECK.read_text()
    assert deck.splitlines()[0].startswith("stage_nodes:")
    for node in node_post.NODES:
        assert re.search(rf"^ia_{node.lower()} 0 ", deck, re.MULTILINE), node
    loop = re.search(r"^foreach r0 (.+)$", deck, re.MULTILINE)
    assert tuple(int(word) for word in loop[1].split()) == node_post.RESIDUES_UA
    sweep = re.findall(r"^\s*ac dec (\d+) (\S+) (\S+)$", deck, re.MULTILINE)
    assert sweep and set(sweep) == {("20", "1", "10g")}
    assert tables.FREQUENCY.size == 201
