import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chafold import bias, bias_sizing, gmid
from chafold.design import DesignError, load_design
from chafold.kit import read_mismatch

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "designs" / "sized" / "fold6_stage_a.json"
DESIGN = ROOT / "designs" / "sized" / "fold6_bias.json"
CORNER = ("tt", 27)
VDD = 3.3
WITHIN = 0.1


def close(measured, hand, within=WITHIN):
    return abs(measured / hand - 1) < within


# topology

def test_every_internal_net_has_a_drain_and_a_gate_or_source():
    nets = {}
    for device in bias.DEVICES:
        for role, net in (("drain", device.drain), ("gate", device.gate), ("source", device.source)):
            nets.setdefault(net, set()).add(role)
    for net, roles in nets.items():
        if net not in bias.PORTS:
            assert "drain" in roles and len(roles) > 1, net
    assert {device.bulk for device in bias.DEVICES} <= {"VDD", "VSS"}
    assert len({device.name for device in bias.DEVICES}) == len(bias.DEVICES)


def test_ibias_branch_takes_no_gate_from_a_bus():
    # a bus on the gate of the IBIAS branch would allow a state with no current
    branch = [device for device in bias.DEVICES if device.role in ("reference", "reference_cascode")]
    assert branch and all(device.gate in ("IBIAS", "NB") for device in branch)


def test_unknown_structure_is_refused():
    for structure in ("buffered", "classes_ac", "classes_"):
        with pytest.raises(KeyError):
            bias.circuit(structure)


def test_each_class_has_its_own_pedestal_buses():
    circuit = bias.circuit("classes_ab")
    assert circuit.PORTS == ("IBIAS", "VBN_A", "VBP_A", "VBN_B", "VBP_B", "VCN", "VCP", "VDD", "VSS")
    gates = {device.name: device.gate for device in circuit.DEVICES}
    assert gates["MNVB_B"] == "VBN_B" and gates["MPB1_B"] == "VBP_B"
    # every VBN stack and the VCN source hang on the first class's VBP
    assert gates["MPN1_B"] == gates["MPN1_A"] == gates["MPK"] == "VBP_A"


def test_design_loader_knows_the_cell():
    design = load_design(DESIGN)
    assert design["circuit"].CLASSES == bias.CLASSES


# sizing

@pytest.fixture(scope="module")
def design():
    return bias_sizing.read_bias(DESIGN)


def test_committed_design_file_is_current(design):
    committed = json.loads(DESIGN.read_text())
    assert bias_sizing.design_data(STAGE.relative_to(ROOT)) == committed
    assert committed["generator"].startswith("written by python -m chafold.bias_sizing")


def test_mirror_fingers_give_the_pedestal_from_ibias(design):
    sizes = design["devices"]
    for name in ("MNO2", "MNO1_A", "MNO1_B", "MNO1_C"):
        ratio = sizes[name]["ng"] / sizes["MNB"]["ng"]
        assert abs(ratio * design["ibias_ua"] / design["i_ped_ua"] - 1) < bias_sizing.RATIO_TOLERANCE
        assert sizes[name]["w_um"] / sizes[name]["ng"] == pytest.approx(sizes["MNB"]["w_um"] / sizes["MNB"]["ng"], 1e-3)


def test_class_stacks_are_the_class_devices(design):
    for c in bias.CLASSES:
        own = load_design(ROOT / "designs" / "sized" / f"fold6_stage_{c}.json")["devices"]
        s = c.upper()
        for replica, device in (("MNVB", "MNP1"), ("MNVBC", "MNCP1"), ("MPB1", "MPE"), ("MPBC2", "MPEC")):
            assert design["devices"][f"{replica}_{s}"] == own[device]


def test_class_list_comes_from_the_stage_files(tmp_path):
    for c in ("a", "c"):
        shutil.copy(ROOT / "designs" / "sized" / f"fold6_stage_{c}.json", tmp_path)
    with pytest.raises(bias_sizing.BiasError, match="leading classes"):
        bias_sizing.class_designs(tmp_path / "fold6_stage_a.json")
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.class_designs(tmp_path / "fold6_stage_c.json")
    shutil.copy(ROOT / "designs" / "sized" / "fold6_stage_b.json", tmp_path)
    assert tuple(bias_sizing.class_designs(tmp_path / "fold6_stage_a.json")) == bias.CLASSES


def test_vcn_source_is_i_max_over_two_in_units_of_mpe(design):
    stage = load_design(STAGE)
    ratio = design["devices"]["MPK"]["w_um"] / stage["devices"]["MPE"]["w_um"]
    assert ratio * stage["i_ped_ua"] / 2 == pytest.approx(stage["i_max_ua"] / 2, rel=1e-3)


def test_pedestal_sigma_from_the_kit_coefficients(design):
    record = design["sizing"]
    assert math.hypot(record["copy_sigma"], record["mirror_sigma"]) <= bias_sizing.PEDESTAL_SIGMA * (1 + 1e-9)

    # hand: two NMOS devices of the sized area at the gm/ID that the tables give them
    mismatch = read_mismatch(design["kit"])
    size = design["devices"]["MNO1_A"]
    gm_id = float(gmid.point("nmos", *CORNER, size["l_um"], design["i_ped_ua"] * 1e-6 / size["w_um"]).gm_id)
    unit = (gm_id * mismatch.nmos_avt_vum) ** 2 + mismatch.nmos_abeta_um**2
    reference = design["devices"]["MNB"]
    sigma = math.sqrt(unit / (size["w_um"] * size["l_um"]) + unit / (reference["w_um"] * reference["l_um"]))
    assert close(sigma, record["mirror_sigma"], 0.15)


def test_fingers_for_ratios():
    assert bias_sizing.fingers_for(13 / 22) == (22, 13)
    assert bias_sizing.fingers_for(1 / 40) == (40, 1)
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.fingers_for(1 / 41)
    for garbled in (0, -0.5, math.nan, math.inf, "0.5", None):
        with pytest.raises(bias_sizing.BiasError):
            bias_sizing.fingers_for(garbled)


def test_length_for_area_refuses_an_area_past_the_longest_table():
    longest = gmid.L_UM[-1]
    current = 5e-6
    reachable = longest * current / bias_sizing.density_at("nmos", longest, 8.0)
    assert bias_sizing.length_for_area("nmos", 8.0, current, 0.99 * reachable) < longest
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.length_for_area("nmos", 8.0, current, 1.01 * reachable)


def test_pedestal_sigma_under_the_copy_alone_is_refused(monkeypatch):
    stage = load_design(STAGE)
    mismatch = read_mismatch(stage["kit"])
    monkeypatch.setattr(bias_sizing, "PEDESTAL_SIGMA", 0.002)
    with pytest.raises(bias_sizing.BiasError, match="pmos copy"):
        bias_sizing.size_cell({"a": stage}, mismatch)


def test_zero_ibias_is_refused():
    stage = load_design(STAGE)
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.size_cell({"a": stage}, read_mismatch(stage["kit"]), ibias_ua=0.0)


def test_classes_of_another_pedestal_or_none_are_refused():
    stage = load_design(STAGE)
    mismatch = read_mismatch(stage["kit"])
    other = dict(stage, i_ped_ua=stage["i_ped_ua"] * 1.01)
    for stages in ({"a": stage, "b": other}, {"a": other, "b": stage}, {}, stage):
        with pytest.raises(bias_sizing.BiasError):
            bias_sizing.size_cell(stages, mismatch)


@pytest.mark.parametrize("change", ["missing", "garbled", "cell", "device", "finger"])
def test_bad_design_files_are_refused(tmp_path, change):
    path = tmp_path / "bias.json"
    data = json.loads(DESIGN.read_text())
    if change == "missing":
        path = tmp_path / "none.json"
    elif change == "garbled":
        path.write_text(DESIGN.read_text()[:200])
    else:
        if change == "cell":
            data["cell"] = "fold_stage"
        elif change == "device":
            del data["devices"]["MPK"]
        else:
            data["devices"]["MNB"]["ng"] = 1000
        path.write_text(json.dumps(data))
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.read_bias(path)


def test_netlist_repeats_no_instance_with_a_multiplier(design):
    text = bias_sizing.cell_netlist(design)
    assert text.count("\nX") == len(bias.DEVICES)
    assert " m=" not in text
    assert text.splitlines()[1] == ".subckt fold6_bias IBIAS VBN_A VBP_A VBN_B VBP_B VBN_C VBP_C VCN VCP VDD VSS"


def test_bus_gates_of_the_chain():
    counts = {bus: entries[0] for bus, entries in bias_sizing.bus_summary(bias_sizing.chain_stages(6)).items()}
    assert counts == {"VBN_A": 8, "VBP_A": 12, "VBN_B": 4, "VBP_B": 6, "VBN_C": 12, "VBP_C": 18, "VCN": 42, "VCP": 6}


# chain figures

def test_common_pedestal_error_leaves_dnl_and_a_stage_error_does_not():
    stages = bias_sizing.chain_stages(6)
    for _, dnl, inl in bias_sizing.pedestal_sensitivity(stages).values():
        assert dnl < 1e-3 and inl < 1e-3
    # A 1% sink error in stage 2 alone moves its folds by 2 P_i 1%, 2^N / 2 times that over I_max in LSB.
    # Stage 3 sees the same move in the residue, so the code beside the fold changes by twice the move.
    errors = [0, 0.01, 0, 0, 0, 0]
    dnl, _ = bias_sizing.class_linearity(stages, errors, [0] * 6)
    i_max, pedestal = stages[0]["i_max_ua"], stages[0]["i_ped_ua"]
    hand = 2 * (2 * pedestal * 0.01 / i_max * 2**6 / 2)
    assert 1 / 1.5 < dnl / hand < 1.5


# start-up measurement

def _trace(tmp_path, columns, rows):
    path = tmp_path / "startup.txt"
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settle_time_of_an_exponential_matches_hand():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    value = 1.2 * (1 - np.exp(-time / tau))
    assert bias_sizing.settle_time(time, value, 0.0) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_just_inside_and_just_past_the_band():
    time = np.linspace(0, 10e-6, 101)
    for offset, expected_late in ((0.0099, False), (0.0101, True)):
        value = np.ones_like(time)
        value[:10] = 0.0
        value[40] = 1 + offset
        settled = bias_sizing.settle_time(time, value, 0.0)
        assert bool(settled > time[40]) == expected_late


def test_settle_time_takes_the_last_excursion_in_either_order():
    time = np.linspace(0, 10e-6, 101)
    for first, second in ((1.5, 1.02), (1.02, 1.5)):
        value = np.ones_like(time)
        value[20], value[50] = first, second
        assert bias_sizing.settle_time(time, value, 0.0) > time[50]


def test_settle_time_from_a_moving_rail():
    time = np.linspace(0, 10e-6, 101)
    vdd = np.minimum(time / 1e-6, 1.0) * 3.3
    bus = vdd - np.where(time < 3e-6, 0.0, 1.0)
    assert 2.9e-6 <= bias_sizing.settle_time(time, bus, vdd) <= 3e-6


@pytest.mark.parametrize("case", ["drift", "order", "rail", "short"])
def test_settle_time_refuses_traces_without_a_final_value(case):
    time = np.linspace(0, 10e-6, 101)
    value = np.ones_like(time)
    if case == "drift":
        value = 1 + 0.05 * time / time[-1]
    elif case == "order":
        time = time[::-1].copy()
    elif case == "rail":
        value = np.zeros_like(time)
    else:
        time, value = time[:2], value[:2]
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.settle_time(time, value, 0.0)


def test_startup_figures_read_each_bus_from_its_rail(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    vdd = np.full_like(time, 3.3)
    step = lambda at: np.where(time < at, 0.0, 1.0)
    steps = {"vbn_a": 5e-6, "vbn_b": 4e-6, "vcn": 3e-6, "vbp_a": 2e-6, "vcp": 1e-6}
    rows = np.column_stack([time, *(0.7 * step(steps["vbn_a"]), 0.7 * step(steps["vbn_b"]), 1.3 * step(steps["vcn"])),
                            vdd - step(steps["vbp_a"]), vdd - 1.4 * step(steps["vcp"]), vdd])
    columns = ["time", "v(vbn_a)", "v(vbn_b)", "v(vcn)", "v(vbp_a)", "v(vcp)", "v(vdd)"]
    path = _trace(tmp_path, columns, rows)
    figures = bias_sizing.startup_figures(path, classes=("a",))
    assert set(figures) == {"vbn_a", "vcn", "vbp_a", "vcp"}
    for bus in figures:
        assert steps[bus] - 1e-8 <= figures[bus] <= steps[bus] + 1e-8
    with pytest.raises(bias_sizing.BiasError, match="vbn_c"):
        bias_sizing.startup_figures(path)


@pytest.mark.parametrize("case", ["missing", "short", "garbled", "column"])
def test_startup_trace_faults_are_refused(tmp_path, case):
    columns = ["time", *(f"v({bus})" for group in bias_sizing.trace_buses() for bus in group), "v(vdd)"]
    rows = [[k * 1e-6, 0.7, 0.7, 0.7, 1.3, 2.2, 2.2, 2.2, 1.8, 3.3] for k in range(5)]
    path = _trace(tmp_path, columns, rows)
    if case == "missing":
        path = tmp_path / "none.txt"
    elif case == "short":
        path.write_text("\n".join(path.read_text().splitlines()[:2]))
    elif case == "garbled":
        path.write_text(path.read_text().replace("7.000000000e-01", "seven", 1))
    else:
        path.write_text(path.read_text().replace("v(vcp)", "v(vcq)"))
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.startup_figures(path)
    assert bias_sizing.main(["startup", str(path)]) == 2


def test_hand_startup_refuses_a_zero_current():
    assert bias_sizing.hand_startup(10e-12, 1.0, 10e-6) == pytest.approx(1e-6)
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.hand_startup(10e-12, 1.0, 0.0)


# run logs and decks

def test_read_figures():
    text = "note: x\nvbn_v = 0.67\nvcn_v = 1.31\n"
    assert bias_sizing.read_figures(text, ["vbn_v", "vcn_v"]) == {"vbn_v": 0.67, "vcn_v": 1.31}
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.read_figures(text, ["vbn_v", "vcp_drop_v"])
    for garbled in ("vbn_v = abc\n", "vbn_v = nan\n"):
        with pytest.raises(bias_sizing.BiasError):
            bias_sizing.read_figures(garbled, ["vbn_v"])


def test_stage_deck_swaps_the_bench_bias_once(design):
    from chafold.stage_bench import bench_text, bias_lines

    stage = load_design(STAGE)
    deck = bench_text(stage)
    text = bias_sizing.stage_text(deck, stage, design, "bias.spice")
    assert "xbias ibias vbn vbp vbn_b vbp_b vbn_c vbp_c vcn vcp vddb 0 fold6_bias" in text
    assert not any(line in text.splitlines() for line in bias_lines(stage))
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.stage_text(text, stage, design, "bias.spice")
    doubled = deck + "\n".join(bias_lines(stage)) + "\n"
    with pytest.raises(bias_sizing.BiasError):
        bias_sizing.stage_text(doubled, stage, design, "bias.spice")


def test_stage_deck_of_class_b_takes_its_own_buses(design):
    from chafold.stage_bench import bench_text

    stage = load_design(ROOT / "designs" / "sized" / "fold6_stage_b.json")
    text = bias_sizing.stage_text(bench_text(stage), stage, design, "bias.spice")
    assert "xbias ibias vbn_a vbp_a vbn vbp vbn_c vbp_c vcn vcp vddb 0 fold6_bias" in text
    stage = dict(stage, stage_class="d")
    with pytest.raises(bias_sizing.BiasError, match="class d"):
        bias_sizing.stage_text(bench_text(stage), stage, design, "bias.spice")


# simulation against hand calculation at tt

def _run(folder, design, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = design["kit"]
    init = (kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    stages = bias_sizing.chain_stages(6)
    netlist = bias_sizing.cell_netlist(design) + bias_sizing.load_text(stages, kit, f"{design['name']}_load")
    (folder / "bias.spice").write_text(netlist)
    if kind == "levels":
        deck = bias_sizing.levels_text(design, stages, "bias.spice")
    else:
        deck = bias_sizing.startup_text(design, stages, "bias.spice")
    lines = deck.splitlines()
    lines[1:1] = [f".lib {kit.corner_lib} mos_tt", f".param vdd={VDD}", ".temp 27"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK=kit.name)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout, stages


@pytest.fixture(scope="module")
def levels(tmp_path_factory, design):
    output, stages = _run(tmp_path_factory.mktemp("levels"), design, "levels")
    names = bias_sizing.level_names(design, stages)
    return {name.removeprefix("res_typ_"): value
            for name, value in bias_sizing.read_figures(output, names).items() if name.startswith("res_typ_")}


def _vgs(kind, size, current):
    return float(gmid.point(kind, *CORNER, size["l_um"], current / size["w_um"]).vgs)


def test_bus_levels_match_the_tables(design, levels):
    stage = load_design(STAGE)
    vcn, vcp_below_vdd = bias_sizing.bus_levels(stage)
    pedestal = stage["i_ped_ua"] * 1e-6
    assert abs(levels["vcn_v"] - vcn) < 0.02
    assert abs(levels["vcp_drop_v"] - vcp_below_vdd) < 0.02
    for c in bias.CLASSES:
        own = load_design(ROOT / "designs" / "sized" / f"fold6_stage_{c}.json")["devices"]
        assert close(levels[f"vbn_{c}_v"], _vgs("nmos", own["MNP1"], pedestal))
        assert close(levels[f"vbp_{c}_drop_v"], _vgs("pmos", own["MPE"], pedestal / 2))


def test_supply_matches_hand(design, levels):
    # IBIAS, the VCP diode, a VBP and a VBN stack for each class, and the VCN diode
    hand = design["ibias_ua"] + (1 + 2 * len(bias.CLASSES)) * design["i_ped_ua"] + design["i_max_ua"] / 2
    assert close(levels["supply_ua"], hand, 0.02)


def test_every_class_sink_is_at_the_pedestal(levels):
    # the tables put the sink of class c 16% low on the VBN of class a, which this cell avoids
    for c in bias.CLASSES:
        assert abs(levels[f"sink_{c}_error"]) < 0.002
        assert abs(levels[f"source_{c}_error"]) < 0.002


def test_chain_figures_of_the_cell_are_under_a_thousandth_lsb(levels):
    stages = bias_sizing.chain_stages(6)
    figures = {f"{case}_{name}": value for name, value in levels.items() for case in bias_sizing.LEVEL_CASES}
    for dnl, inl in bias_sizing.chain_figures(figures, stages).values():
        assert dnl < 1e-3 and inl < 1e-3
    del figures["res_wcs_sink_c_error"]
    with pytest.raises(bias_sizing.BiasError, match="sink_c"):
        bias_sizing.chain_figures(figures, stages)


def test_startup_time_matches_hand(tmp_path, design, levels):
    _run(tmp_path, design, "startup")
    figures = bias_sizing.startup_figures(tmp_path / "startup.txt")
    trace = bias_sizing.read_trace(tmp_path / "startup.txt")
    # one operating point: the ramp ends where the DC solution lies
    for c in bias.CLASSES:
        assert abs(trace[f"vbn_{c}"][-1] - levels[f"vbn_{c}_v"]) < 1e-3
    assert abs(trace["vcn"][-1] - levels["vcn_v"]) < 1e-3
    capacitance = bias_sizing.bus_summary(bias_sizing.chain_stages(6))["VBN_A"][2]
    hand = bias_sizing.hand_startup(capacitance, levels["vbn_a_v"], design["i_ped_ua"] * 1e-6)
    assert 1 / 1.5 < figures["vbn_a"] / hand < 1.5


def test_chain_stages_refuse_a_bad_chain(tmp_path):
    for bits in (0, -1, True, 6.0):
        with pytest.raises(bias_sizing.BiasError):
            bias_sizing.chain_stages(bits)
    with pytest.raises(DesignError):
        bias_sizing.chain_stages(6, tmp_path)


def test_command_line_fails_on_an_unwritable_output(tmp_path):
    output = tmp_path / "none" / "bias.json"
    assert bias_sizing.main(["size", str(STAGE), "-o", str(output)]) == 2
    assert bias_sizing.main(["netlist", str(tmp_path / "none.json"), "-o", str(tmp_path / "bias.spice")]) == 2


def test_class_linearity_needs_one_error_a_stage():
    stages = bias_sizing.chain_stages(6)
    for sink in ([0.0] * 5, [0.0] * 7, [0.0] * 5 + [math.nan]):
        with pytest.raises(bias_sizing.BiasError):
            bias_sizing.class_linearity(stages, sink, [0.0] * 6)
