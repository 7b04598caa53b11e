import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from chafold import stage
from chafold.design import load_design
from chafold.loop_bench import (
    LOOPS,
    POINTS,
    PROBE,
    LoopBenchError,
    ac_deck,
    figures,
    main,
    prepare,
    read_loop_gain,
    run_deck,
    split_net,
)
from chafold.netlist import netlist_text
from chafold.loop_post import LoopDataError, Margins, margins, response

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loops"
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}

# gates that each break moves, as the stage description lists them
PLAIN_GATES = {
    "wilson": {"MP1", "MP3", "MP5", "MPCW"},
    "clamp": {"MP5R", "MNCL", "MNI", "MPI"},
    "regulator_6": {"MNA6"},
    "regulator_78": {"MNA78"},
    "input_diode": {"MN2", "MN12A", "MN12B"},
    "excess_diode": {"MN6", "MN7", "MN8"},
    "reference_diode": {"MNR", "MN4"},
}
TRACKING_GATES = dict(PLAIN_GATES, clamp={"MP5R", "MPFN", "MNCA", "MNI"}, excess_diode={"MN6", "MN7", "MN8", "MNSE"})

# loop_regulator_6_zero_{v,i}.txt are the tables of the regulator_6 loop at
# r = 0 that python -m chafold.loop_bench wrote for build/lead/fold6_stage_a.json
# (schematic, tt), where it printed these margins
CASE_LOOP, CASE_POINT = "regulator_6", "zero"
CASE_PHASE_MARGIN_DEG = 60.5991
CASE_GAIN_MARGIN_DB = 19.371
CASE_CROSSOVER_MHZ = 21.6178


def schematic(devices):
    lines = [f".subckt fold_stage {' '.join(stage.PORTS)}"]
    for device in devices:
        model = "sg13_hv_nmos" if device.kind == "nmos" else "sg13_hv_pmos"
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {model} w=1u l=1u ng=1")
    lines.append(".ends fold_stage")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("devices, expected", [(stage.PLAIN, PLAIN_GATES), (stage.TRACKING, TRACKING_GATES)])
def test_every_break_moves_the_listed_gates(devices, expected):
    for loop, net in LOOPS:
        _, moved = split_net(schematic(devices), "fold_stage", net, MODELS)
        assert {name[1:] for name in moved} == expected[loop], loop


def test_break_rewrites_gates_only():
    text, _ = split_net(schematic(stage.PLAIN), "fold_stage", "WIN", MODELS)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XMP1"][1:4] == ["WIN", PROBE, "S1"]
    assert lines["XMNC12A"][1] == "WIN"
    assert f"vloop WIN {PROBE} dc 0 ac 1" in text
    assert text.rstrip().endswith(".ends fold_stage")


def test_break_of_the_extracted_netlist_matches_nets_in_any_case():
    netlist = (CASES / "extracted_stage.spice").read_text()
    text, moved = split_net(netlist, "FOLD_STAGE", "WIN", MODELS)
    assert moved == ["X9", "X51", "X66", "X68", "X139"]
    assert "Cw21 BIT win 1.5749e-16" in text
    assert "X117 dx2 VCN win VSS" in text
    _, moved = split_net(netlist, "fold_stage", "A", MODELS)
    assert moved == ["X10", "X67", "X77", "X89"]


def test_continued_device_line_is_split():
    netlist = ".subckt cell D G VSS\nX1 D G VSS VSS\n+ sg13_hv_nmos w=1u l=1u\nR1 D G 1k\n.ends cell\n"
    _, moved = split_net(netlist, "cell", "G", MODELS)
    assert moved == ["X1"]


@pytest.mark.parametrize(
    "netlist, net, message",
    [
        (".subckt other A\nX1 A A 0 0 sg13_hv_nmos\n.ends\n", "A", "subcircuits named"),
        (".subckt fold_stage A\nX1 A B 0 0 sg13_hv_nmos\n.ends\n", "A", "no gate"),
        (".subckt fold_stage B\nX1 B A 0 0 sg13_hv_nmos\n.ends\n", "A", "gates only"),
        (f".subckt fold_stage A\nX1 {PROBE} A 0 0 sg13_hv_nmos\n.ends\n", "A", PROBE),
        (".subckt fold_stage A\nX1 A A 0 0 sg13_hv_nmos\n", "A", ".ends"),
    ],
)
def test_break_that_cannot_be_made_fails(netlist, net, message):
    with pytest.raises(LoopBenchError, match=message):
        split_net(netlist, "fold_stage", net, MODELS)


def copy_case(folder, keep=None, garble=None):
    for run in ("v", "i"):
        name = f"loop_{CASE_LOOP}_{CASE_POINT}_{run}.txt"
        lines = (CASES / name).read_text().splitlines()
        if keep is not None:
            lines = lines[:keep]
        if garble is not None and run == "i":
            lines[garble] = lines[garble].replace("e", "x", 1)
        (folder / name).write_text("\n".join(lines) + "\n")


def test_recorded_tables_give_the_recorded_margins(tmp_path):
    copy_case(tmp_path)
    freq, loop_gain = read_loop_gain(tmp_path, CASE_LOOP, CASE_POINT)
    result = margins(freq, *response(loop_gain))
    assert result.phase_margin_deg == pytest.approx(CASE_PHASE_MARGIN_DEG, abs=1e-3)
    assert result.gain_margin_db == pytest.approx(CASE_GAIN_MARGIN_DB, abs=1e-3)
    assert result.crossover_hz / 1e6 == pytest.approx(CASE_CROSSOVER_MHZ, rel=1e-5)


def test_missing_table_fails(tmp_path):
    copy_case(tmp_path)
    (tmp_path / f"loop_{CASE_LOOP}_{CASE_POINT}_i.txt").unlink()
    with pytest.raises(LoopDataError):
        read_loop_gain(tmp_path, CASE_LOOP, CASE_POINT)


def test_short_table_fails(tmp_path):
    copy_case(tmp_path, keep=12)
    with pytest.raises(LoopDataError):
        read_loop_gain(tmp_path, CASE_LOOP, CASE_POINT)


def test_garbled_table_fails(tmp_path):
    copy_case(tmp_path, garble=40)
    with pytest.raises(LoopDataError):
        read_loop_gain(tmp_path, CASE_LOOP, CASE_POINT)


def test_tables_of_unequal_frequencies_fail(tmp_path):
    copy_case(tmp_path)
    name = tmp_path / f"loop_{CASE_LOOP}_{CASE_POINT}_i.txt"
    lines = name.read_text().splitlines()
    name.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(LoopDataError):
        read_loop_gain(tmp_path, CASE_LOOP, CASE_POINT)


def result(phase, gain):
    return Margins(phase, gain, 1e6, 1e7)


@pytest.mark.parametrize("first, second", [((50.0, 20.0), (40.0, 12.0)), ((40.0, 12.0), (50.0, 20.0))])
def test_worst_loop_and_point_are_picked_in_either_order(first, second):
    results = {("wilson", "zero"): result(*first), ("clamp", "full"): result(*second)}
    values, worst_phase, worst_gain = figures(results, {})
    assert values["phase_margin_deg"] == 40.0
    assert values["gain_margin_db"] == 12.0
    expected = ("wilson", "zero") if first[0] < second[0] else ("clamp", "full")
    assert worst_phase == expected and worst_gain == expected
    assert values["pm_wilson_zero"] == first[0] and values["gm_clamp_full"] == second[1]


def test_least_phase_and_gain_margins_may_come_from_different_loops():
    results = {("wilson", "zero"): result(40.0, 30.0), ("clamp", "full"): result(70.0, 11.0)}
    values, worst_phase, worst_gain = figures(results, {})
    assert (values["phase_margin_deg"], values["gain_margin_db"]) == (40.0, 11.0)
    assert worst_phase == ("wilson", "zero") and worst_gain == ("clamp", "full")


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = main([str(ROOT / "designs" / "fold_stage.json"), "--netlist", str(tmp_path / "none.spice"),
                 "--header", str(tmp_path / "none.spice"), "--run", str(tmp_path)])
    assert code != 0
    assert "cannot read" in capsys.readouterr().err


def test_unreadable_header_fails(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(schematic(stage.PLAIN))
    code = main([str(ROOT / "designs" / "fold_stage.json"), "--netlist", str(netlist),
                 "--header", str(tmp_path / "none.spice"), "--run", str(tmp_path)])
    assert code != 0
    assert "cannot read" in capsys.readouterr().err


# hand calculation of the input diode loop at the fold on the stage 1
# schematic at tt: the loop runs from the gates on IIN through MN2 and its
# cascode MNC2 back to IIN, where nothing but the cascode drain and the gates
# load the node, so T = gm2 / (s C_iin) with C_iin the gate capacitance of MN2,
# MN12A and MN12B plus the drain capacitance of MNC2. The cascode source DIN
# adds the pole (gm + gmb of MNC2) / C_din, and the drain transcapacitance of
# the long MN2 a right half plane zero at gm2 / cdg2.
HAND_DESIGN = "designs/sized/fold6_stage_a.json"
HAND_LOOP, HAND_NET, HAND_POINT = "input_diode", "IIN", "fold"
HAND_CROSSOVER_RATIO = (0.7, 1.4)
HAND_PHASE_MARGIN_DEG = 5.0
GATES = ("mn2", "mn12a", "mn12b")
OP_TERMS = ("gm", "gmb", "cgg", "cgsol", "cgdol", "cgs", "cjs", "cjd", "cdg")


def op_vector(device, term):
    return f"@n.xdut.x{device}.nsg13_hv_nmos[{term}]"


def hand_figures(op):
    gate = sum(op["cgg", name] + op["cgsol", name] + op["cgdol", name] for name in GATES)
    c_iin = gate + op["cjd", "mnc2"] + op["cgdol", "mnc2"]
    c_din = op["cjd", "mn2"] + op["cgdol", "mn2"] + op["cgs", "mnc2"] + op["cgsol", "mnc2"] + op["cjs", "mnc2"]
    crossover = op["gm", "mn2"] / c_iin
    cascode_pole = (op["gm", "mnc2"] + op["gmb", "mnc2"]) / c_din
    zero = op["gm", "mn2"] / op["cdg", "mn2"]
    lag = np.arctan(crossover / cascode_pole) + np.arctan(crossover / zero)
    return crossover / (2 * np.pi), 90 - np.degrees(lag)


@pytest.fixture(scope="module")
def input_diode_at_fold(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("loops_tt")
    design = load_design(ROOT / HAND_DESIGN)
    kit = design["kit"]
    header = folder / "header.spice"
    header.write_text(f".lib {kit.corner_lib} mos_tt\n.param vdd=3.3\n.temp 27\n")
    models = {kit.nmos_model, kit.pmos_model}
    cell, _ = split_net(netlist_text(design), design["name"], HAND_NET, models)
    (folder / "cell.spice").write_text(cell)
    points = [entry for entry in POINTS if entry[0] == HAND_POINT]
    deck = ac_deck(design, HAND_LOOP, HAND_NET, header, "cell.spice", HAND_DESIGN, points)
    vectors = [op_vector(name, term) for name in GATES + ("mnc2",) for term in OP_TERMS]
    deck = deck.replace(".endc\n", "op\n" + "".join(f"print {vector}\n" for vector in vectors) + ".endc\n")
    environment = prepare(folder, design)
    run_deck(folder, "hand.sp", deck, environment)

    printed = {}
    for line in (folder / "hand.log").read_text().splitlines():
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    op = {(term, name): printed[op_vector(name, term)] for name in GATES + ("mnc2",) for term in OP_TERMS}
    freq, loop_gain = read_loop_gain(folder, HAND_LOOP, HAND_POINT)
    return margins(freq, *response(loop_gain)), hand_figures(op)


def test_input_diode_crossover_matches_hand_calculation(input_diode_at_fold):
    measured, (crossover_hz, _) = input_diode_at_fold
    ratio = measured.crossover_hz / crossover_hz
    assert HAND_CROSSOVER_RATIO[0] < ratio < HAND_CROSSOVER_RATIO[1]


def test_input_diode_phase_margin_matches_hand_calculation(input_diode_at_fold):
    measured, (_, phase_margin_deg) = input_diode_at_fold
    assert abs(measured.phase_margin_deg - phase_margin_deg) < HAND_PHASE_MARGIN_DEG


def test_ngspice_error_fails_the_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "bad alter\nr1 a 0 1k\ni1 0 a 1m\n.control\nalter @nothing[dc] = 1\nop\n.endc\n.end\n"
    with pytest.raises(LoopBenchError):
        run_deck(tmp_path, "bad.sp", deck, {"PATH": os.environ["PATH"]})
