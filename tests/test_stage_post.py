import tomllib
from pathlib import Path

import pytest

from chafold import stage_post
from tests.cases import stage_traces as traces

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "fold_stage.json"
LSB = traces.I_MAX / 64


def limits():
    config = tomllib.loads((ROOT / "signoff" / "stage.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row for row in config["spec"]}


def figures(folder, capsys):
    code = stage_post.main([str(DESIGN), "--run", str(folder), "--vdd", str(traces.VDD)])
    out = capsys.readouterr().out
    assert code == 0
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    values["_notes"] = [line for line in out.splitlines() if line.startswith("note:")]
    return values


def past_max(name, amount=0.01):
    return limits()[name]["max"] * (1 + amount)


def test_clean_trace_meets_every_row(tmp_path, capsys):
    traces.write_run(tmp_path)
    values = figures(tmp_path, capsys)
    for name, row in limits().items():
        if "max" in row:
            assert values[name] <= row["max"], name
        if "min" in row:
            assert values[name] >= row["min"], name


def test_transfer_error_just_past_limit(tmp_path, capsys):
    traces.write_run(tmp_path, error=past_max("transfer_error_lsb") * LSB)
    assert figures(tmp_path, capsys)["transfer_error_lsb"] > limits()["transfer_error_lsb"]["max"]


def test_transfer_error_just_inside_limit(tmp_path, capsys):
    traces.write_run(tmp_path, error=-0.99 * limits()["transfer_error_lsb"]["max"] * LSB)
    assert figures(tmp_path, capsys)["transfer_error_lsb"] <= limits()["transfer_error_lsb"]["max"]


@pytest.mark.parametrize("low, high", [(0.05, -0.08), (-0.08, 0.05)])
def test_transfer_error_takes_largest_magnitude(tmp_path, capsys, low, high):
    def error(drive):
        return low * LSB * (drive < traces.I_MAX / 4) + high * LSB * (drive >= traces.I_MAX / 4)

    traces.write_run(tmp_path, error=error)
    assert figures(tmp_path, capsys)["transfer_error_lsb"] == pytest.approx(0.08, rel=1e-3)


@pytest.mark.parametrize("sense", [1, -1])
def test_fold_error_sign_and_size(tmp_path, capsys, sense):
    shift = sense * past_max("fold_error_abs_lsb")
    traces.write_run(tmp_path, fold_shift=shift * LSB)
    values = figures(tmp_path, capsys)
    assert values["fold_error_lsb"] == pytest.approx(shift, rel=1e-3)
    assert values["fold_error_abs_lsb"] > limits()["fold_error_abs_lsb"]["max"]


@pytest.mark.parametrize("sense", [1, -1])
def test_bit_offset_just_past_limit(tmp_path, capsys, sense):
    shift = sense * past_max("bit_offset_abs_lsb", 0.05)
    traces.write_run(tmp_path, bit_shift=shift * LSB)
    values = figures(tmp_path, capsys)
    assert values["bit_offset_lsb"] == pytest.approx(shift, abs=0.01)
    assert values["bit_offset_abs_lsb"] > limits()["bit_offset_abs_lsb"]["max"]


@pytest.mark.parametrize("margins", [(0.049, 0.3), (0.3, 0.049)])
def test_saturation_takes_smallest_device(tmp_path, capsys, margins):
    traces.write_run(tmp_path, margins=margins)
    values = figures(tmp_path, capsys)
    assert values["sat_margin_mv"] == pytest.approx(49)
    assert values["sat_margin_mv"] < limits()["sat_margin_mv"]["min"]
    worst = traces.DEVICES[margins.index(0.049)]
    assert any(worst in note for note in values["_notes"])


@pytest.mark.parametrize(
    "regulators",
    [
        ((0.19, 2.0), (1.0, 2.0)),
        ((1.0, 2.0), (0.19, 2.0)),
        ((1.0, traces.VDD - 0.19), (1.0, 2.0)),
        ((1.0, 2.0), (1.0, traces.VDD - 0.19)),
    ],
)
def test_headroom_takes_nearest_rail(tmp_path, capsys, regulators):
    traces.write_run(tmp_path, regulators=regulators)
    values = figures(tmp_path, capsys)
    assert values["opamp_headroom_mv"] == pytest.approx(190)
    assert values["opamp_headroom_mv"] < limits()["opamp_headroom_mv"]["min"]


def test_supply_just_past_limit(tmp_path, capsys):
    traces.write_run(tmp_path, supply=past_max("supply_ua") * 1e-6)
    assert figures(tmp_path, capsys)["supply_ua"] > limits()["supply_ua"]["max"]


def test_full_step_just_past_settling_limit(tmp_path, capsys):
    late = limits()["settle_ns"]["max"] + 1
    traces.write_run(tmp_path, settle_ns={0: late, 1: 3.0})
    values = figures(tmp_path, capsys)
    assert values["settle_ns"] == pytest.approx(late, abs=0.6)
    assert values["settle_ns"] > limits()["settle_ns"]["max"]


def test_full_step_just_inside_settling_limit(tmp_path, capsys):
    traces.write_run(tmp_path, settle_ns={0: limits()["settle_ns"]["max"] - 1})
    assert figures(tmp_path, capsys)["settle_ns"] <= limits()["settle_ns"]["max"]


@pytest.mark.parametrize("slow, other", [(2, 4), (4, 2)])
def test_fold_steps_take_the_slowest(tmp_path, capsys, slow, other):
    traces.write_run(tmp_path, settle_ns={slow: 30.0, other: 10.0})
    values = figures(tmp_path, capsys)
    assert values["settle_fold_ns"] == pytest.approx(30, abs=0.6)
    assert values["settle_ns"] < 10


def test_fold_steps_follow_a_shifted_fold(tmp_path, capsys):
    traces.write_run(tmp_path, fold_shift=0.6 * LSB, settle_ns={2: 12.0})
    values = figures(tmp_path, capsys)
    assert values["settle_fold_ns"] == pytest.approx(12, abs=0.6)


def test_step_that_never_settles_fails_with_a_note(tmp_path, capsys):
    traces.write_run(tmp_path, unsettled=(1,))
    values = figures(tmp_path, capsys)
    assert values["settle_ns"] > limits()["settle_ns"]["max"]
    assert any("did not settle" in note for note in values["_notes"])


def refused(folder, capsys, *extra):
    code = stage_post.main([str(DESIGN), "--run", str(folder), *extra])
    return code == 2, capsys.readouterr().err


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    (tmp_path / "stage_tran.txt").unlink()
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "cannot read" in error


def test_garbled_number_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    edit_line(tmp_path / "stage_dc.txt", 5, lambda line: line.replace("e", "x", 1))
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "not a number" in error


def test_missing_column_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    edit_line(tmp_path / "stage_dc.txt", 0, lambda line: line.replace("supply", "supplied"))
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "lacks the columns" in error


def test_short_file_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / "stage_fine.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "too few" in error


def test_unknown_supply_is_refused(tmp_path, capsys, monkeypatch):
    traces.write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    failed, error = refused(tmp_path, capsys)
    assert failed and "supply is unknown" in error


def test_residue_without_fold_fails_fold_error(tmp_path, capsys):
    traces.write_run(tmp_path, fold_shift=traces.I_MAX)
    values = figures(tmp_path, capsys)
    assert values["fold_error_abs_lsb"] == pytest.approx(32)
    assert any("does not rise and fall" in note for note in values["_notes"])


def test_bit_edge_outside_the_fine_window_comes_from_the_coarse_sweep(tmp_path, capsys):
    traces.write_run(tmp_path, bit_shift=3 * LSB)
    values = figures(tmp_path, capsys)
    assert values["bit_offset_lsb"] == pytest.approx(3, abs=0.1)


def test_bit_that_never_switches_fails(tmp_path, capsys):
    traces.write_run(tmp_path, bit_shift=traces.I_MAX)
    values = figures(tmp_path, capsys)
    assert values["bit_offset_abs_lsb"] == pytest.approx(32)
    assert values["bit_offset_abs_lsb"] > limits()["bit_offset_abs_lsb"]["max"]
