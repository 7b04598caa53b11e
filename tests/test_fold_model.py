import json
import shlex
import tomllib

import numpy as np
import pytest

from chafold import fold_model, stage_bench
from chafold.cli import main as chafold_main
from chafold.design import load_design
from chafold.stage_post import FALLING_FIT, RISING_FIT
from tests.test_stage_post import ROOT

CASE = ROOT / "tests" / "cases" / "fold_model" / "fold6_stage_a.json"
DATA = json.loads(CASE.read_text())
SIGMA = DATA["fold_sigma_lsb"]
I_MAX = DATA["i_max_ua"] * 1e-6
I_PED = DATA["i_ped_ua"] * 1e-6
LSB = I_MAX / 64


def bench():
    config = tomllib.loads((ROOT / "signoff" / "fold6.toml").read_text())
    return next(entry for entry in config["bench"] if entry["name"] == "stage_fold")


@pytest.fixture
def design_file(tmp_path):
    path = tmp_path / "fold6_stage_a.json"
    path.write_text(CASE.read_text())
    return path


def residue_of(stage_input, fold, rising=1.0, falling=-1.0):
    return np.where(stage_input <= fold, rising * (stage_input - fold), falling * (stage_input - fold)) + fold


def write_table(folder, fold=I_MAX / 2, drive=None, **slopes):
    if drive is None:
        start, stop, step = fold_model.sweep(DATA)
        drive = np.linspace(start, stop, round((stop - start) / step) + 1)
    residue = residue_of(2 * (drive - I_PED), fold, **slopes)
    rows = [f" {x:.8e}  {y:.8e} " for x, y in zip(drive, residue)]
    path = folder / fold_model.TABLE
    path.write_text("\n".join([" i-sweep         residue        ", *rows]) + "\n")
    return path


def run_post(design_file, folder, capsys):
    code = fold_model.main([str(design_file), "--run", str(folder)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, captured.err


def refused(design_file, folder, capsys, message):
    code, values, error = run_post(design_file, folder, capsys)
    assert code != 0
    assert values == {}
    assert message in error


# deck

def test_committed_deck_matches_its_writer():
    design = shlex.split(bench()["post"])[-1]
    committed = (ROOT / bench()["deck"]).read_text()
    assert committed == fold_model.bench_text(load_design(ROOT / design))


def test_cli_writes_the_deck(tmp_path):
    output = tmp_path / "fold_model.sp"
    assert chafold_main(["fold-bench", str(CASE), "-o", str(output)]) == 0
    assert output.read_text() == fold_model.bench_text(load_design(CASE))


def test_deck_is_dc_only_on_a_plain_source():
    deck = fold_model.bench_text(load_design(CASE)).splitlines()
    assert "iin vddb iin dc {i_ped}" in deck
    assert not any(line.split()[0] in ("tran", ".tran") for line in deck if line.split())
    assert not any("pwl" in line or "sin(" in line or "pulse" in line for line in deck)
    sweeps = [line.split() for line in deck if line.startswith("dc ")]
    assert len(sweeps) == 1 and sweeps[0][1] == "iin"


def test_deck_biases_and_loads_as_stage_fold():
    design = load_design(CASE)
    deck = fold_model.bench_text(design).splitlines()
    for line in stage_bench.bias_lines(design) + stage_bench.load_lines(design):
        assert line in deck


def test_transient_fallback_is_off_before_the_sweep():
    deck = fold_model.bench_text(load_design(CASE)).splitlines()
    sweep = next(k for k, line in enumerate(deck) if line.startswith("dc "))
    assert "optran 1 1 1 0 10u 0" in deck[:sweep]


def test_each_fit_window_holds_two_points_and_none_on_its_edges():
    start, stop, step = fold_model.sweep(DATA)
    fractions = 2 * (np.arange(start, stop + step / 2, step) - I_PED) / I_MAX
    for lower, upper in (RISING_FIT, FALLING_FIT):
        inside = fractions[(fractions > lower) & (fractions < upper)]
        assert inside.size >= 2
        assert np.min(np.abs(np.subtract.outer(fractions, [lower, upper]))) > 0.01


# fold error against a fold placed by hand

def test_fold_placed_by_hand(design_file, tmp_path, capsys):
    # sides of slope 0.98 and -1.04 meet at 29.4 uA, 0.3031 uA above
    # I_max/2 = 29.0969 uA, which is 0.33334 LSB of 0.909278 uA and 2.1562
    # times the predicted 0.1546 LSB
    write_table(tmp_path, fold=29.4e-6, rising=0.98, falling=-1.04)
    code, values, _ = run_post(design_file, tmp_path, capsys)
    assert code == 0
    assert values["fold_error_lsb"] == pytest.approx(0.33334, abs=1e-4)
    assert values["fold_ratio"] == pytest.approx(2.1562, abs=1e-3)


@pytest.mark.parametrize("shift", [0.4, -0.4])
def test_fold_error_keeps_its_sign(design_file, tmp_path, capsys, shift):
    write_table(tmp_path, fold=I_MAX / 2 + shift * LSB)
    code, values, _ = run_post(design_file, tmp_path, capsys)
    assert code == 0
    assert values["fold_error_lsb"] == pytest.approx(shift, abs=1e-5)
    assert values["fold_ratio"] == pytest.approx(shift / SIGMA, abs=1e-4)


def test_run_folder_comes_from_signoff_dir(design_file, tmp_path, capsys, monkeypatch):
    write_table(tmp_path, fold=I_MAX / 2 + 0.1 * LSB)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fold_model.main([str(design_file)]) == 0
    assert "fold_error_lsb = 0.1" in capsys.readouterr().out


# fold outside the gap of the fit windows

@pytest.mark.parametrize("edge", [RISING_FIT[1], FALLING_FIT[0]])
def test_fold_just_inside_the_gap_is_taken(design_file, tmp_path, capsys, edge):
    fold = edge * I_MAX * (0.999 if edge > 0.5 else 1.001)
    write_table(tmp_path, fold=fold)
    code, values, _ = run_post(design_file, tmp_path, capsys)
    assert code == 0
    assert values["fold_error_lsb"] == pytest.approx((fold - I_MAX / 2) / LSB, abs=1e-4)


@pytest.mark.parametrize("edge", [RISING_FIT[1], FALLING_FIT[0]])
def test_fold_just_past_the_gap_is_refused(design_file, tmp_path, capsys, edge):
    write_table(tmp_path, fold=edge * I_MAX * (1.001 if edge > 0.5 else 0.999))
    refused(design_file, tmp_path, capsys, "outside the gap")


def test_residue_without_fold_is_refused(design_file, tmp_path, capsys):
    write_table(tmp_path, fold=2 * I_MAX)
    refused(design_file, tmp_path, capsys, "does not rise and fall")


# predicted sigma

def test_design_without_predicted_sigma_is_refused(design_file, tmp_path, capsys):
    data = json.loads(design_file.read_text())
    del data["fold_sigma_lsb"]
    design_file.write_text(json.dumps(data))
    write_table(tmp_path)
    refused(design_file, tmp_path, capsys, "no fold_sigma_lsb")


@pytest.mark.parametrize("sigma", [0, -0.2, "0.25", True, None])
def test_unusable_predicted_sigma_is_refused(design_file, tmp_path, capsys, sigma):
    data = json.loads(design_file.read_text())
    data["fold_sigma_lsb"] = sigma
    design_file.write_text(json.dumps(data))
    write_table(tmp_path)
    refused(design_file, tmp_path, capsys, "fold_sigma_lsb")


# missing, short or garbled table

def test_missing_table_is_refused(design_file, tmp_path, capsys):
    refused(design_file, tmp_path, capsys, "cannot read")


def test_empty_table_is_refused(design_file, tmp_path, capsys):
    (tmp_path / fold_model.TABLE).write_text("")
    refused(design_file, tmp_path, capsys, "empty")


def test_sweep_stopped_one_point_short_is_refused(design_file, tmp_path, capsys):
    path = write_table(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    refused(design_file, tmp_path, capsys, "failed to converge")


def test_sweep_with_a_missing_point_is_refused(design_file, tmp_path, capsys):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    refused(design_file, tmp_path, capsys, "not in steps")


def test_sweep_from_another_start_is_refused(design_file, tmp_path, capsys):
    start, stop, step = fold_model.sweep(DATA)
    write_table(tmp_path, drive=np.linspace(start + 0.51 * step, stop, 6))
    refused(design_file, tmp_path, capsys, "failed to converge")


def test_garbled_number_is_refused(design_file, tmp_path, capsys):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(design_file, tmp_path, capsys, "not a number")


def test_value_that_is_not_finite_is_refused(design_file, tmp_path, capsys):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = f"{lines[3].split()[0]}  nan"
    path.write_text("\n".join(lines) + "\n")
    refused(design_file, tmp_path, capsys, "not finite")


def test_table_without_residue_is_refused(design_file, tmp_path, capsys):
    path = write_table(tmp_path)
    path.write_text(path.read_text().replace("residue", "current", 1))
    refused(design_file, tmp_path, capsys, "lacks the columns")
