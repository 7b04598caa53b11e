import os
import shutil
import subprocess

import pytest

from chafold.design import load_design
from chafold.netlist import netlist_text
from chafold.stage_bench import bench_text
from chafold.stage_post import dc_figures, read_table
from tests.test_stage_post import DESIGN

# systematic fold error of doc/stage.rst (section Systematic fold error), tt, 3.3 V
HAND_FOLD_ERROR_LSB = 0.0013


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("stage_tt")
    design = load_design(DESIGN)
    kit = design["kit"]
    shutil.copy(kit.root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "fold_stage.spice").write_text(netlist_text(design))
    deck = bench_text(design, transient=False).split("\n")
    deck[1:1] = [f".lib {kit.corner_lib} mos_tt", ".include fold_stage.spice", ".param vdd=3.3", ".temp 27"]
    (folder / "stage.sp").write_text("\n".join(deck))
    environment = dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", "stage.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300
    )
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return design, folder


def test_fold_error_matches_hand_calculation(typical_run):
    design, folder = typical_run
    figures, _ = dc_figures(
        read_table(folder / "stage_dc.txt", ["residue", "v(bit)", "supply"]),
        read_table(folder / "stage_fine.txt", ["residue", "v(bit)"]),
        design["i_max_ua"] * 1e-6,
        design["i_ped_ua"] * 1e-6,
        3.3,
    )
    assert 0.6 < figures["fold_error_lsb"] / HAND_FOLD_ERROR_LSB < 1.4
