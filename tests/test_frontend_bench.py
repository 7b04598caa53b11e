import contextlib
import io
import re
import shlex
import shutil
from pathlib import Path

import numpy as np
import pytest

from chafold import frontend_bench as bench
from chafold import frontend_post as post
from chafold.design import load_design
from chafold.loop_bench import run_deck
from chafold.sizing import sheet_resistance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "frontend"
STANDIN = CASES / "standin.spice"
STANDIN_GM = CASES / "standin_gm.json"
STANDIN_REF = CASES / "standin_ref.json"
BIAS = ROOT / "designs" / "sized" / "fold6_bias.json"
STAGE = ROOT / "designs" / "sized" / "fold6_stage_a.json"
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}

# drawn rppd of the stand-in and its ideal OA1 (standin.spice)
RESISTOR_W_UM, RESISTOR_L_UM = 2.0, 241.8
OA1_GM, OA1_C = 100e-6, 20e-12


def standin():
    return STANDIN.read_text()


def with_bias(netlist, name="fold6_bias"):
    return netlist + f"\n.subckt {name} IBIAS VBN_A VBP_A VBN_B VBP_B VCN VCP VDD VSS\n" \
                     "XM1 VBN_A VBN_A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n"


def header(folder, res="res_typ"):
    kit = load_design(STAGE)["kit"]
    path = folder / "header.spice"
    path.write_text(f".lib {kit.ngspice_models / 'cornerMOShv.lib'} mos_tt\n"
                    f".lib {kit.ngspice_models / 'cornerRES.lib'} {res}\n.temp 27\n.param vdd=3.3\n")
    return path


def test_replicas_leave_out_capacitors_dummies_and_named_devices():
    netlist = ".subckt cell A B VDD VSS\nXC1 VDD A VDD VDD sg13_hv_pmos w=1u l=1u\nXM1 B A VSS VSS sg13_hv_nmos w=1u l=1u\n" \
              "XM2 A A VSS VSS sg13_hv_nmos w=1u l=1u\nXR1 A B VSS rppd w=1u l=1u\n.ends cell\n"
    devices = bench.mos_devices(netlist, "cell", MODELS)
    assert [device[0] for device in devices] == ["C1", "M1", "M2"]
    assert [device[0] for device in bench.saturated(devices)] == ["M1", "M2"]
    assert [device[0] for device in bench.saturated(devices, ["m2"])] == ["M1"]


def test_replica_probes_ports_and_inner_nets():
    lines = bench.replica_lines([("MP1", "sg13_hv_pmos", "X", "GP", "VDD", "VDD", "w=1u l=1u ng=1")], ["X2", "VDD", "VSS"])
    assert "bg_mp1 rg_mp1 0 v=v(xdut.gp)-v(vdd)" in lines
    assert "bd_mp1 rd_mp1 0 v=v(xdut.x)-v(vdd)" in lines
    lines = bench.replica_lines([("MN1", "sg13_hv_nmos", "Y", "GY", "VSS", "VSS", "w=1u l=1u ng=1")], ["VSS"])
    assert "bb_mn1 rb_mn1 0 v=0" in lines


def test_deck_names_its_command_and_title():
    stage = load_design(STAGE)
    text = bench.gm_lin_text(standin(), stage, "fold_gm", None, "python -m chafold.frontend_bench gm_lin x.json")
    lines = text.splitlines()
    assert lines[0].startswith("gm_lin: ")
    assert lines[1] == "* written by python -m chafold.frontend_bench gm_lin x.json"
    assert "xdut vin vrefn iout vbn vbp vcn vcp vdd 0 fold_gm" in lines
    assert sum(line.startswith("xr_") for line in lines) == 4
    assert "stand-in bias" in text


def test_bias_cell_is_found_by_its_design_name():
    bias = bench.bias_of(BIAS)
    assert bias["name"] == "fold6_bias" and bias["ibias"] == pytest.approx(10e-6)
    text = bench.gm_step_text(with_bias(standin()), load_design(STAGE), "fold_gm", bias, "test")
    assert "xbias ibias vbn vbp vbn_b vbp_b vcn vcp vddbias 0 fold6_bias" in text
    assert "ibias vddb ibias 1e-05" in text
    assert "icn vddb vcn" not in text


def test_bias_cell_missing_from_the_netlist_fails():
    bias = {"name": "fold6_bias", "ibias": 10e-6}
    with pytest.raises(bench.FrontendBenchError, match="0 subcircuits named fold6_bias"):
        bench.gm_step_text(with_bias(standin(), "fold_bias"), load_design(STAGE), "fold_gm", bias, "test")


def test_each_cell_has_its_own_supply():
    stage = load_design(STAGE)
    bias = {"name": "fold6_bias", "ibias": 10e-6}
    text = bench.ref_copies_text(with_bias(standin()), stage, [stage] * 3, bias, "test", "fold_gm", "fold_ref")
    assert "xdut vin vrefn iout vbn vbp vcn vcp vdd 0 fold_gm" in text
    assert "xref vrefp vrefn iref1 iref2 iref3 vbn vbp vcn vcp vddr 0 fold_ref" in text
    assert "let ref_supply = -i(vddr)" in text and "let bias_supply = i(vbiasm)" in text


@pytest.mark.parametrize("content, message", [('{"cell": "fold_ref", "name": "x"}', "not a fold_gm"),
                                              ('{"cell": "fold_gm"}', "names no subcircuit"),
                                              ('{"cell": "fold_gm", ', "not valid JSON")])
def test_bad_design_file_fails(tmp_path, content, message):
    path = tmp_path / "gm.json"
    path.write_text(content)
    with pytest.raises(bench.FrontendBenchError, match=message):
        bench.design_cell(path, "fold_gm")


def test_cell_names_come_from_the_design_files():
    args = bench.parse(["ref_copies", "designs/sized/fold6_gm.json"])
    text = bench.deck_text(args, bench.design_netlists(args), "test")
    assert re.search(r"^xdut .* fold6_gm$", text, re.M)
    assert re.search(r"^xref vrefp vrefn iref1 .* fold6_ref$", text, re.M)


def test_loop_deck_drives_the_reference_and_loads_its_copies():
    stage = load_design(STAGE)
    netlist = standin()
    cells, notes = bench.broken_cells(netlist, "fold_gm", "fold_ref", [("oa1", "GP")], MODELS)
    text = bench.loop_text(netlist + cells, stage, [stage] * 3, None, "test", "fold_gm", "fold_ref", [("oa1", "GP")])
    ref = text[text.index(".subckt bench_ref_oa1"):text.index(".ends bench_ref_oa1")]
    assert "xdut vrefp vrefn iref1 iref2 iref3 vbn vbp vcn vcp vddr 0 fold_ref_oa1" in ref
    assert ref.count("viref") == 3
    # the reference has one operating point, so its tables are written at VREFP only
    assert "wrdata loop_ref_oa1_vrefp_v.txt" in text and "loop_ref_oa1_mid" not in text
    assert "wrdata loop_gm_oa1_mid_v.txt" in text
    assert any(note.startswith("fold_ref oa1: broken at GP") for note in notes)


def test_missing_cell_fails():
    with pytest.raises(bench.FrontendBenchError, match="0 subcircuits"):
        bench.gm_lin_text(standin(), load_design(STAGE), "nokit_gm", None, "test")


def test_copy_ports_must_match_the_copy_designs():
    stage = load_design(STAGE)
    with pytest.raises(bench.FrontendBenchError, match="IREF ports"):
        bench.ref_copies_text(standin(), stage, [stage, stage], None, "test", "fold_gm", "fold_ref")


@pytest.mark.parametrize("name", bench.BENCHES)
def test_committed_deck_is_current(name):
    committed = (ROOT / "benches" / f"{name}.sp").read_text()
    command = committed.splitlines()[1]
    prefix = "* written by python -m chafold.frontend_bench "
    assert command.startswith(prefix)
    argv = shlex.split(command[len(prefix):])
    args = bench.parse(argv)
    assert args.bench == name and args.deck == f"benches/{name}.sp"
    assert committed == bench.deck_text(args, bench.design_netlists(args), bench.command_source(argv))


def integrator(phase_margin_deg, crossover_hz=1e6):
    """T = wc / s times a pole that leaves the given phase margin at wc."""
    freq = np.logspace(3, 10, 281)
    pole = crossover_hz / np.tan(np.radians(90 - phase_margin_deg))
    s = 2j * np.pi * freq
    gain = 2 * np.pi * crossover_hz * abs(1 + 1j * crossover_hz / pole) / s / (1 + s / (2 * np.pi * pole))
    return freq, gain


@pytest.mark.parametrize("gm_pm, ref_pm", [(44.9, 60.0), (60.0, 44.9)])
def test_least_phase_margin_is_taken_over_both_cells(monkeypatch, gm_pm, ref_pm):
    loops = {("gm_oa1", point): gm_pm if point == "mid" else 70.0 for point, _ in bench.LOOP_POINTS}
    loops["ref_oa1", "vrefp"] = ref_pm
    monkeypatch.setattr(bench, "read_loop_gain", lambda folder, loop, point: integrator(loops[loop, point]))
    values, notes = bench.loop_values("unused", [("oa1", "GP")])
    assert values["phase_margin_deg"] == pytest.approx(44.9, abs=0.2)
    assert values["phase_margin_deg"] < 45
    worst = "gm_oa1 at mid" if gm_pm < ref_pm else "ref_oa1 at vrefp"
    assert f"least phase margin: {worst}" in notes


def test_missing_loop_table_fails(tmp_path):
    with pytest.raises(bench.LoopDataError):
        bench.loop_values(tmp_path, [("oa1", "GP")])


def test_resistor_corner_is_swapped_in_the_header(tmp_path):
    text = header(tmp_path).read_text()
    assert "cornerRES.lib res_wcs" in bench.with_resistor_corner(text, "res_wcs")
    with pytest.raises(bench.FrontendBenchError):
        bench.with_resistor_corner(".lib models.lib mos_tt\n", "res_wcs")


def test_stage_copies_follow_the_class_files():
    names = [path.name for path in bench.stage_copies(STAGE)]
    assert names == ["fold6_stage_a.json"] * 2 + ["fold6_stage_b.json"] + ["fold6_stage_c.json"] * 3


def test_missing_netlist_fails(tmp_path, capsys):
    code = bench.main(["gm_lin", str(STANDIN_GM), "--netlist", str(tmp_path / "none.spice"),
                       "--header", str(header(tmp_path)), "--run", str(tmp_path)])
    assert code == 2 and "cannot read" in capsys.readouterr().err


def test_ngspice_failure_fails_the_bench(tmp_path, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text(standin().replace("XMPK IOUT GP VDD VDD sg13_hv_pmos", "XMPK IOUT GP VDD VDD nokit_pmos"))
    code = bench.main(["gm_lin", str(STANDIN_GM), "--netlist", str(broken), "--header", str(header(tmp_path)),
                       "--run", str(tmp_path)])
    assert code == 2


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    results = {}
    for name, extra in (("gm_lin", ["--unsaturated", "MNA1O"]), ("gm_loop", ["--loop", "oa1=GP", *["--copy", str(STAGE)] * 3]),
                        ("ref_copies", ["--copy", str(STAGE)] * 3)):
        folder = tmp_path_factory.mktemp(name)
        buffer = io.StringIO()
        with contextlib.redirect_stdout(buffer):
            code = bench.main([name, str(STANDIN_GM), "--ref", str(STANDIN_REF), "--netlist", str(STANDIN), "--header", str(header(folder)),
                               "--run", str(folder), *extra])
        assert code == 0, name
        results[name] = (folder, figures(buffer.getvalue()))
    return results


def test_transconductance_matches_the_drawn_resistor(runs):
    # 1/(2R) with R = rsh L / W of the stand-in's rppd at res_typ
    kit = load_design(STAGE)["kit"]
    resistance = sheet_resistance(kit, "res_typ") * RESISTOR_L_UM / RESISTOR_W_UM
    _, values = runs["gm_lin"]
    assert values["transconductance_us"] == pytest.approx(1e6 / (2 * resistance), rel=0.03)


def test_stand_in_keeps_its_devices_saturated(runs):
    _, values = runs["gm_lin"]
    assert values["sat_margin_mv"] > 50


def test_loop_crossover_matches_gm_over_c(runs):
    # OA1 drives the pass pair into X, which R holds to the source at VREFN,
    # so T = sgm gm_pass R / (s C) above the pole of ra1 and ca1
    folder, values = runs["gm_loop"]
    stage = load_design(STAGE)
    _, lines = bench._common(standin(), stage, "fold_gm", None, vin="vin vin 0 dc 1.25")
    vectors = [f"@n.xdut.{name}.nsg13_hv_pmos[gm]" for name in ("xmpp1", "xmpp2")]
    deck = "\n".join(["hand: pass device gm", *lines, ".control", "op", *(f"print {v}" for v in vectors),
                      ".endc", ".end"])
    deck = bench.with_includes(deck, folder / "header.spice", STANDIN)
    environment = bench.prepare(folder, stage["kit"])
    run_deck(folder, "hand.sp", deck, environment)
    printed = dict(re.findall(r"^\s*(@\S+)\s*=\s*(\S+)", (folder / "hand.log").read_text(), re.M))
    gm_pass = sum(float(printed[vector]) for vector in vectors)
    resistance = sheet_resistance(stage["kit"], "res_typ") * RESISTOR_L_UM / RESISTOR_W_UM
    crossover = OA1_GM * gm_pass * resistance / (2 * np.pi * OA1_C)
    assert 0.7 < values["fc_gm_oa1_mid_mhz"] * 1e6 / crossover < 1.4
    assert values["pm_gm_oa1_mid"] > 45


def test_copies_follow_the_full_scale(runs):
    _, values = runs["ref_copies"]
    for corner in post.RES_CORNERS:
        assert values[f"full_scale_{corner}_ua"] > 0
    # the stand-in copies carry I_max/2 of its 2R replica, which tracks the 1/(2R) of the transconductor
    assert values["copy_error_pct"] < 2
    assert values["full_scale_res_wcs_ua"] < values["full_scale_res_typ_ua"] < values["full_scale_res_bcs_ua"]
