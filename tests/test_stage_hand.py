import os
import shutil
import subprocess

import numpy as np
import pytest

from chafold.design import load_design
from chafold.netlist import netlist_text
from chafold.stage_bench import bench_text
from chafold.stage_post import dc_figures, ideal_residue, read_table, step_figures
from tests.test_stage_post import DESIGN

# hand figures of the stage description (sections Currents, Node voltages,
# Saturation margins, Systematic fold error and Settling), tt 27 C, 3.3 V
HAND_FOLD_ERROR_LSB = 0.0013
HAND_RESIDUE_ERROR_AT_ZERO_LSB = 0.0023
HAND_SUPPLY_UA = 205
HAND_REGULATOR_HEADROOM_MV = 1430
HAND_MN12_MARGIN_MV = 70
HAND_SETTLE_NS = 250

# a reference 0.5% high moves the fold by 0.5% of I_max/2, or 0.16 LSB
REFERENCE_SCALE = 1.005
HAND_REFERENCE_FOLD_SHIFT_LSB = 0.005 * 20 / 0.625

WITHIN = (0.6, 1.4)
DUT_MARGIN = "@n.xdut.xmn12a.nsg13_hv_nmos[vsat]"
REPLICA_MARGIN = "@n.xr_mn12a.nsg13_hv_nmos[vsat]"


def ratio_ok(measured, hand):
    return WITHIN[0] < measured / hand < WITHIN[1]


def simulate(folder, transient=False, reference_scale=1.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = load_design(DESIGN)
    kit = design["kit"]
    init = (kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "fold_stage.spice").write_text(netlist_text(design))
    deck = bench_text(design, transient=transient)
    deck = deck.replace("iref vddb iref {i_max/2}", f"iref vddb iref {{{reference_scale}*i_max/2}}")
    deck = deck.replace("wrdata stage_dc.txt", f"wrdata stage_dut.txt {DUT_MARGIN}\nwrdata stage_dc.txt")
    deck = deck.replace("save all ", f"save all {DUT_MARGIN} ")
    lines = deck.split("\n")
    lines[1:1] = [f".lib {kit.corner_lib} mos_tt", ".include fold_stage.spice", ".param vdd=3.3", ".temp 27"]
    (folder / "stage.sp").write_text("\n".join(lines))
    environment = dict(os.environ, PDK=kit.name)
    run = subprocess.run(
        ["ngspice", "-b", "stage.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600
    )
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    dc_table = read_table(folder / "stage_dc.txt", ["residue", "v(bit)", "supply"])
    fine_table = read_table(folder / "stage_fine.txt", ["residue", "v(bit)"])
    figures, _ = dc_figures(dc_table, fine_table, design["i_max_ua"] * 1e-6, design["i_ped_ua"] * 1e-6, 3.3)
    return design, folder, dc_table, figures


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("stage_tt"))


def test_fold_error_matches_hand_calculation(typical):
    _, _, _, figures = typical
    assert ratio_ok(figures["fold_error_lsb"], HAND_FOLD_ERROR_LSB)


def test_residue_error_at_zero_input_matches_hand_calculation(typical):
    design, _, table, _ = typical
    i_max = design["i_max_ua"] * 1e-6
    drive = table["_scale"] - design["i_ped_ua"] * 1e-6
    error = (table["residue"] - ideal_residue(2 * drive, i_max)) / (i_max / 64)
    assert ratio_ok(error[0], HAND_RESIDUE_ERROR_AT_ZERO_LSB)


def test_supply_matches_hand_calculation(typical):
    _, _, _, figures = typical
    assert abs(figures["supply_ua"] / HAND_SUPPLY_UA - 1) < 0.1


def test_regulator_headroom_matches_hand_calculation(typical):
    _, _, _, figures = typical
    assert abs(figures["opamp_headroom_mv"] / HAND_REGULATOR_HEADROOM_MV - 1) < 0.1


def test_replica_margin_equals_the_device_in_the_stage(typical):
    _, folder, table, _ = typical
    dut = read_table(folder / "stage_dut.txt", [DUT_MARGIN])
    assert np.allclose(dut[DUT_MARGIN.lower()], table[REPLICA_MARGIN.lower()], atol=1e-4)
    assert ratio_ok(table[REPLICA_MARGIN.lower()][-1] * 1e3, HAND_MN12_MARGIN_MV)


def test_reference_step_moves_fold_and_bit_together(tmp_path):
    _, _, _, figures = simulate(tmp_path, reference_scale=REFERENCE_SCALE)
    assert ratio_ok(figures["fold_error_lsb"], HAND_REFERENCE_FOLD_SHIFT_LSB)
    assert abs(figures["bit_offset_lsb"]) < 0.1 * HAND_REFERENCE_FOLD_SHIFT_LSB


def test_settling_matches_hand_calculation(tmp_path):
    design, _, dc_table, _ = simulate(tmp_path, transient=True)
    tran_table = read_table(tmp_path / "stage_tran.txt", ["residue", "v(bit)", "i(vinm)"])
    settling, _ = step_figures(dc_table, tran_table, design["i_max_ua"] * 1e-6, design["i_ped_ua"] * 1e-6, 3.3)
    assert ratio_ok(settling["settle_ns"], HAND_SETTLE_NS)
