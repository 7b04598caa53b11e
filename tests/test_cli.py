import json

import pytest

from chafold.cli import main
from tests.test_stage_post import DESIGN


def run(tmp_path, design, capsys):
    output = tmp_path / "out" / "fold_stage.spice"
    code = main(["netlist", str(design), "-o", str(output)])
    return code, output, capsys.readouterr().err


def test_netlist_is_written(tmp_path, capsys):
    code, output, _ = run(tmp_path, DESIGN, capsys)
    assert code == 0
    assert output.read_text().startswith("* fold_stage")


def test_missing_design_is_refused(tmp_path, capsys):
    code, output, error = run(tmp_path, tmp_path / "absent.json", capsys)
    assert code != 0
    assert "cannot read design file" in error
    assert not output.exists()


def test_garbled_design_is_refused(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(DESIGN.read_text()[:-40])
    code, output, error = run(tmp_path, garbled, capsys)
    assert code != 0
    assert "not valid JSON" in error
    assert not output.exists()


def test_unknown_kit_is_refused(tmp_path, capsys):
    data = json.loads(DESIGN.read_text())
    data["kit"] = "nokit"
    design = tmp_path / "nokit.json"
    design.write_text(json.dumps(data))
    code, output, error = run(tmp_path, design, capsys)
    assert code != 0
    assert "unknown kit 'nokit'" in error
    assert not output.parent.exists() or not any(output.parent.iterdir())


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda data: data["devices"].pop("MN2"), "no size for MN2"),
        (lambda data: data["devices"].update(MNX={"w_um": 1.0, "l_um": 1.0, "ng": 1}), "MNX not in fold_stage"),
        (lambda data: data["devices"]["MN2"].update(ng=0), "MN2.ng"),
        (lambda data: data["devices"]["MN2"].update(l_um=0.4), "under the kit"),
        (lambda data: data.update(i_max_ua=-40), "i_max_ua"),
        (lambda data: data.pop("i_ped_ua"), "missing key 'i_ped_ua'"),
    ],
)
def test_inconsistent_design_is_refused(tmp_path, capsys, change, message):
    data = json.loads(DESIGN.read_text())
    change(data)
    design = tmp_path / "design.json"
    design.write_text(json.dumps(data))
    code, output, error = run(tmp_path, design, capsys)
    assert code != 0
    assert message in error
    assert not output.exists()


@pytest.mark.parametrize("command, name", [("layout", "fold_stage.gds"), ("bench", "stage_fold.sp")])
def test_other_commands_refuse_an_unknown_kit(tmp_path, capsys, command, name):
    data = json.loads(DESIGN.read_text())
    data["kit"] = "nokit"
    design = tmp_path / "nokit.json"
    design.write_text(json.dumps(data))
    output = tmp_path / "out" / name
    assert main([command, str(design), "-o", str(output)]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not output.exists()
