import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from chafold import deck_run
from chafold.kit import KitError, get_kit
from chafold.wells import Junction, WellsError, add_wells, capacitance, read_junction, read_wells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wells"
KIT = get_kit("ihp-sg13g2")

SIMPLE = Junction(
    area_f_um2=1e-16, area_grading=0.5, area_potential_v=1.0,
    edge_f_um=2e-16, edge_grading=0.25, edge_potential_v=0.5,
    corner_f_um=4e-16, corner_grading=0.5, corner_potential_v=0.5, corner_um=10.0,
    source="tests/test_wells.py",
)

# edits laid over a run-time copy of the kit's diodes.lib: text, replacement
EDITS = {
    "missing_grading": (r"(?m)^\+mj=0\.3874\s*$", ""),
    "garbled_area": (r"(?m)^\+cj=70\.13e-18\s*$", "+cj=70.13e-1o8"),
    "other_scaling": (r"(?m)^\+scaling=1e-6\s*$", "+scaling=1e-3"),
    "corner_without_length": (r"pj=mf\*14\.4", "pj=mf*len"),
}


def kit_copy(tmp_path, name=None):
    folder = tmp_path / "models"
    folder.mkdir()
    path = folder / "diodes.lib"
    shutil.copy(KIT.ngspice_models / "diodes.lib", path)
    if name:
        pattern, replacement = EDITS[name]
        text = path.read_text()
        start = text.index(".subckt ddnwpsub")
        edited = text[:start] + re.sub(pattern, replacement, text[start:], count=1)
        assert edited != text, f"the edit {name} did not change diodes.lib"
        path.write_text(edited)
    return folder


def cell_text():
    return (CASES / "cell.spice").read_text()


def test_real_kit_junction_matches_its_file():
    text = (KIT.ngspice_models / "diodes.lib").read_text()
    area_model = text[text.index(".model doutcaparea_mod"):]
    junction = read_junction(KIT)
    assert junction.area_f_um2 == float(re.search(r"\+cj=(\S+)", area_model).group(1))
    assert junction.area_grading == float(re.search(r"\+mj=(\S+)", area_model).group(1))
    assert junction.edge_f_um == pytest.approx(float(re.search(r"cjsw='\((\d+\.\d+)-", area_model).group(1)) * 1e-18)
    assert junction.corner_um == 14.4
    assert "diodes.lib" in junction.source


def test_capacitance_by_hand():
    # 100 um2, 40 um of edge and the corner length of 10 um
    assert capacitance(SIMPLE, 100.0, 40.0) == pytest.approx(100e-16 + 80e-16 + 40e-16)
    # at 3 V: area (1 + 3)^-0.5, edge (1 + 6)^-0.25, corner (1 + 6)^-0.5
    expected = 100e-16 / 2 + 80e-16 / 7**0.25 + 40e-16 / 7**0.5
    assert capacitance(SIMPLE, 100.0, 40.0, 3.0) == pytest.approx(expected)


def test_capacitance_falls_with_reverse_bias_and_refuses_forward_bias():
    assert capacitance(SIMPLE, 10.0, 20.0, 0.0) > capacitance(SIMPLE, 10.0, 20.0, 1.0)
    with pytest.raises(WellsError):
        capacitance(SIMPLE, 10.0, 20.0, -1e-9)
    with pytest.raises(WellsError):
        capacitance(SIMPLE, 0.0, 20.0)


@pytest.mark.parametrize("name", sorted(EDITS))
def test_edited_kit_fails(tmp_path, name):
    with pytest.raises(KitError):
        read_junction(KIT, kit_copy(tmp_path, name))


def test_unedited_copy_reads_like_the_kit(tmp_path):
    assert read_junction(KIT, kit_copy(tmp_path)).area_f_um2 == read_junction(KIT).area_f_um2


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(KitError):
        read_junction(KIT, tmp_path)


def test_one_capacitor_for_each_inner_well_net():
    cell, wells = read_wells(CASES / "cell.wells.json")
    text = add_wells(cell_text(), cell, wells, SIMPLE)
    added = [line.split() for line in text.splitlines() if line.lower().startswith("cwell_")]
    assert [words[:3] for words in added] == [["cwell_s1", "s1", "VSS"], ["cwell_r", "r", "VSS"]]
    both = capacitance(SIMPLE, 100.0, 40.0) + capacitance(SIMPLE, 50.0, 30.0)
    assert float(added[0][3]) == pytest.approx(both, rel=1e-5)
    assert float(added[1][3]) == pytest.approx(capacitance(SIMPLE, 25.0, 20.0), rel=1e-5)
    lines = text.splitlines()
    assert lines.index(" ".join(added[-1])) == lines.index(".ends wells_cell") - 1


def test_voltages_set_the_bias():
    cell, wells = read_wells(CASES / "cell.wells.json")
    text = add_wells(cell_text(), cell, wells, SIMPLE, voltages={"s1": 3.0, "R": 1.0})
    values = {words[0]: float(words[3]) for words in map(str.split, text.splitlines()) if words[:1] and words[0].startswith("cwell_")}
    assert values["cwell_r"] == pytest.approx(capacitance(SIMPLE, 25.0, 20.0, 1.0), rel=1e-5)
    with pytest.raises(WellsError):
        add_wells(cell_text(), cell, wells, SIMPLE, voltages={"S1": 3.0})


def test_netlist_without_the_cell_fails():
    cell, wells = read_wells(CASES / "cell.wells.json")
    with pytest.raises(WellsError):
        add_wells(cell_text().replace("wells_cell", "other_cell"), cell, wells, SIMPLE)
    with pytest.raises(WellsError):
        add_wells(cell_text().replace(".ends wells_cell", ""), cell, wells, SIMPLE)


def test_report_net_missing_from_the_cell_fails():
    cell, wells = read_wells(CASES / "cell.wells.json")
    with pytest.raises(WellsError, match="GN"):
        add_wells(cell_text(), cell, [*wells, ("GN", 10.0, 20.0)], SIMPLE)


def test_cell_without_ground_fails():
    cell, wells = read_wells(CASES / "cell.wells.json")
    with pytest.raises(WellsError):
        add_wells(cell_text().replace("VSS", "GND"), cell, wells, SIMPLE)


@pytest.mark.parametrize("text", [
    "",
    "{\"cell\": \"wells_cell\"}",
    "{\"cell\": \"wells_cell\", \"wells\": []}",
    "{\"cell\": \"wells_cell\", \"wells\": [{\"net\": \"S1\", \"area_um2\": 1.0}]}",
    "{\"cell\": \"wells_cell\", \"wells\": [{\"net\": \"S1\", \"area_um2\": \"x\", \"perimeter_um\": 4.0}]}",
    "{\"cell\": \"wells_cell\", \"wells\": [{\"net\": \"S1\", \"area_um2\": -1.0, \"perimeter_um\": 4.0}]}",
])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "garbled.wells.json"
    path.write_text(text)
    with pytest.raises(WellsError):
        read_wells(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(WellsError):
        read_wells(tmp_path / "none.wells.json")


def ngspice_folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_augmented_netlist_runs_in_ngspice(tmp_path):
    folder = ngspice_folder(tmp_path)
    cell, wells = read_wells(CASES / "trivial.wells.json")
    (folder / "cell.spice").write_text(add_wells((CASES / "trivial.spice").read_text(), cell, wells, read_junction(KIT)))
    (folder / "op.sp").write_text(
        "wells_op: operating point of the trivial cell with its well\n"
        ".include cell.spice\nvtop top 0 2\nx1 top 0 wells_trivial\n"
        ".control\nop\nprint v(x1.w)\n.endc\n.end\n"
    )
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"v\(x1\.w\)\s*=\s*1\.0+e\+00", done.stdout), done.stdout
    assert "error" not in (done.stdout + done.stderr).lower()


def run_bench(tmp_path, monkeypatch, deck_body, post):
    folder = ngspice_folder(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=2\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("wells_bench: trivial bench of the stand-in runner\n" + deck_body)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "trivial.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    argv = [str(deck), "--wells", str(CASES / "trivial.wells.json"), "--post", post]
    return deck_run.main(argv), folder


def test_runner_passes_the_post_figures(tmp_path, monkeypatch, capsys):
    body = "vtop top 0 {vdd}\nx1 top 0 wells_trivial\n.control\nop\nwrdata middle.txt v(x1.w)\n.endc\n.end\n"
    post = f"{sys.executable} -c \"print('chatter'); print('middle_v = 1.0'); print('note: read')\""
    code, folder = run_bench(tmp_path, monkeypatch, body, post)
    assert code == 0, capsys.readouterr().err
    assert capsys.readouterr().out.splitlines() == ["middle_v = 1.0", "note: read"]
    deck = (folder / deck_run.DECK).read_text().splitlines()
    assert deck[0].startswith("wells_bench: trivial bench")
    assert deck[1].startswith(".include ") and deck[1].endswith("header.spice")
    assert deck[2] == f".include {deck_run.NETLIST}"
    assert (folder / "middle.txt").is_file()
    assert "cwell_w w VSS" in (folder / deck_run.NETLIST).read_text()


def test_runner_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    body = "vtop top 0 {vdd}\nx1 top 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    code, _ = run_bench(tmp_path, monkeypatch, body, f"{sys.executable} -c \"print('v = 1')\"")
    assert code != 0


def test_runner_fails_on_a_failing_or_silent_post(tmp_path, monkeypatch):
    body = "vtop top 0 {vdd}\nx1 top 0 wells_trivial\n.control\nop\n.endc\n.end\n"
    code, _ = run_bench(tmp_path, monkeypatch, body, f"{sys.executable} -c \"import sys; sys.exit(3)\"")
    assert code != 0
    (tmp_path / "again").mkdir()
    code, _ = run_bench(tmp_path / "again", monkeypatch, body, f"{sys.executable} -c \"print('note: nothing')\"")
    assert code != 0


def test_runner_needs_the_signoff_folders(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert deck_run.main([str(CASES / "trivial.spice"), "--wells", str(CASES / "trivial.wells.json"), "--post", "true"]) != 0
